v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -340 -500 0 1 {name=p1 lab=iref}
C {iopin.sym} -340 -580 0 1 {name=p2 lab=gate}
C {iopin.sym} 2080 -140 0 0 {name=p3 lab=vb_in}
C {iopin.sym} 2080 30 0 0 {name=p4 lab=vb_tap}
C {iopin.sym} 2080 200 0 0 {name=p5 lab=vb_i}
C {iopin.sym} 2080 370 0 0 {name=p6 lab=vb_q}
C {iopin.sym} 2080 -520 0 0 {name=p7 lab=vcas}
C {iopin.sym} -340 -660 0 1 {name=p8 lab=vcc}
C {iopin.sym} -340 560 0 1 {name=p9 lab=vss}
C {capa.sym} -200 -440 0 0 {name=Cwire_iref value=5f}
C {sg13g2_pr/npn13G2.sym} 20 -390 0 0 {name=Q3 Nx=10 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 40 -330 0 0 {name=l1 lab=vcas}
C {lab_pin.sym} 90 -390 0 1 {name=l2 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -260 0 1 {name=M3 l=0.45e-6 w=12e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 160 -205 0 0 {name=l3 lab=vss}
C {sg13g2_pr/npn13G2.sym} 380 -320 0 0 {name=Q1 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 340 -320 0 0 {name=l4 lab=vcas}
C {lab_pin.sym} 450 -320 0 1 {name=l5 lab=vss}
C {sg13g2_pr/npn13G2.sym} 420 -140 0 1 {name=Q2 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_wire.sym} 400 -240 0 0 {name=l6 lab=mid}
C {capa.sym} 250 -100 0 0 {name=Cwire_mid value=2f}
C {lab_pin.sym} 330 -140 0 0 {name=l7 lab=vss}
C {sg13g2_pr/rppd.sym} 400 -20 0 0 {name=R1 w=1.5e-6 l=1.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 400 -80 0 0 {name=l8 lab=tail}
C {sg13g2_pr/rppd.sym} 560 -200 0 0 {name=R2 w=0.5e-6 l=27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 500 -140 0 0 {name=l9 lab=base}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 -400 0 0 {name=M1 l=0.45e-6 w=200e-6 ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -355 0 1 {name=l10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 760 -520 0 0 {name=C1 w=51.6e-6 l=51.6e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 760 -470 0 0 {name=l11 lab=vss}
C {lab_wire.sym} 700 -260 0 0 {name=l12 lab=feed}
C {sg13g2_pr/rppd.sym} 1150 -200 0 0 {name=R3 w=1e-6 l=7.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {capa.sym} 1320 -200 0 0 {name=Cwire_feed value=10f}
C {sg13g2_pr/rppd.sym} 1560 -200 0 0 {name=R4 w=1e-6 l=2.12e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1860 -80 0 0 {name=C2 w=36.5e-6 l=36.5e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1860 -30 0 0 {name=l13 lab=vss}
C {sg13g2_pr/rppd.sym} 1560 -30 0 0 {name=R5 w=1e-6 l=4.49e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1860 90 0 0 {name=C3 w=36.5e-6 l=36.5e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1860 140 0 0 {name=l14 lab=vss}
C {sg13g2_pr/rppd.sym} 1560 140 0 0 {name=R6 w=1e-6 l=1.16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1860 260 0 0 {name=C4 w=36.5e-6 l=36.5e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1860 310 0 0 {name=l15 lab=vss}
C {sg13g2_pr/rppd.sym} 1560 310 0 0 {name=R7 w=1e-6 l=1.16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1860 430 0 0 {name=C5 w=36.5e-6 l=36.5e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1860 480 0 0 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 1560 -600 0 0 {name=R8 w=2e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1860 -460 0 0 {name=C6 w=36.5e-6 l=36.5e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1860 -410 0 0 {name=l17 lab=vss}
N -340 -660 1560 -660 {}
N -340 560 1320 560 {}
N -340 -500 400 -500 {}
N -200 -500 -200 -470 {}
N -200 -410 -200 560 {}
N 40 -420 40 -500 {}
N 0 -390 -20 -390 {}
N -20 -390 -20 -500 {}
N 40 -360 40 -330 {}
N 40 -390 90 -390 {}
N 220 -290 220 -500 {}
N 260 -260 290 -260 {}
N 290 -260 290 -500 {}
N 220 -260 212 -260 {}
N 212 -260 212 -205 {}
N 212 -205 160 -205 {}
N 400 -350 400 -500 {}
N 360 -320 340 -320 {}
N 400 -320 450 -320 {}
N 400 -290 400 -170 {}
N 220 -230 220 -190 {}
N 220 -190 400 -190 {}
N 250 -190 250 -130 {}
N 250 -70 250 560 {}
N 400 -140 330 -140 {}
N 400 -110 400 -50 {}
N 400 10 400 560 {}
N 560 -170 560 -140 {}
N 560 -140 440 -140 {}
N -340 -580 900 -580 {}
N 900 -580 900 -400 {}
N 900 -400 960 -400 {}
N 1000 -430 1000 -660 {}
N 1000 -400 1008 -400 {}
N 1008 -400 1008 -355 {}
N 1008 -355 1060 -355 {}
N 760 -580 760 -550 {}
N 760 -490 760 -470 {}
N 560 -230 560 -260 {}
N 560 -260 1450 -260 {}
N 1000 -370 1000 -260 {}
N 1150 -260 1150 -230 {}
N 1150 -170 1150 560 {}
N 1320 -260 1320 -230 {}
N 1320 -170 1320 560 {}
N 1450 -260 1450 250 {}
N 1450 -260 1560 -260 {}
N 1560 -260 1560 -230 {}
N 1560 -170 1560 -140 {}
N 1560 -140 2080 -140 {}
N 1860 -140 1860 -110 {}
N 1860 -50 1860 -30 {}
N 1450 -90 1560 -90 {}
N 1560 -90 1560 -60 {}
N 1560 0 1560 30 {}
N 1560 30 2080 30 {}
N 1860 30 1860 60 {}
N 1860 120 1860 140 {}
N 1450 80 1560 80 {}
N 1560 80 1560 110 {}
N 1560 170 1560 200 {}
N 1560 200 2080 200 {}
N 1860 200 1860 230 {}
N 1860 290 1860 310 {}
N 1450 250 1560 250 {}
N 1560 250 1560 280 {}
N 1560 340 1560 370 {}
N 1560 370 2080 370 {}
N 1860 370 1860 400 {}
N 1860 460 1860 480 {}
N 1560 -660 1560 -630 {}
N 1560 -570 1560 -520 {}
N 1560 -520 2080 -520 {}
N 1860 -520 1860 -490 {}
N 1860 -430 1860 -410 {}
T {wire estimate} -185 -415 0 0 0.2 0.2 {}
T {clamp, holds iref a vbe above
vcas while vcc is off} -150 -300 0 0 0.2 0.2 {}
T {clamp across q1, vce under 1.4 V
while the loop takes over} 120 -170 0 0 0.2 0.2 {}
T {reference cascode, q2
sees the rf units' vce} 500 -330 0 0 0.2 0.2 {}
T {wire estimate} 265 -75 0 0 0.2 0.2 {}
T {reference ballast, the ce unit's own rppd,
so the mirror ratio holds when the kit
moves rsil and rppd apart} 415 32 0 0 0.2 0.2 {}
T {reference unit, 0.5 mA} 450 -110 0 0 0.2 0.2 {}
T {base feed 14 k, same drop as the
lines at 1/3.8 of their base current} 575 -150 0 0 0.2 0.2 {}
T {follower, gate 1.93 to
2.17 V at 0.57 mA} 1110 -420 0 0 0.2 0.2 {}
T {4 pF, dominant pole
of the follower loop} 775 -470 0 0 0.2 0.2 {}
T {follower sink
2.1 k, 0.5 mA} 1165 -155 0 0 0.2 0.2 {}
T {wire estimate} 1335 -175 0 0 0.2 0.2 {}
T {feed 618 ohm,
6 units} 1690 -215 0 0 0.2 0.2 {}
T {2 pF line decoupling} 1875 -45 0 0 0.2 0.2 {}
T {feed 1.23 k,
3 units} 1690 -45 0 0 0.2 0.2 {}
T {2 pF line decoupling} 1875 125 0 0 0.2 0.2 {}
T {feed 370 ohm,
10 units} 1690 125 0 0 0.2 0.2 {}
T {2 pF line decoupling} 1875 295 0 0 0.2 0.2 {}
T {feed 370 ohm,
10 units} 1690 295 0 0 0.2 0.2 {}
T {2 pF line decoupling} 1875 465 0 0 0.2 0.2 {}
T {vcas feed 200 ohm,
15 to 40 mV drop} 1575 -555 0 0 0.2 0.2 {}
T {2 pF vcas decoupling} 1875 -425 0 0 0.2 0.2 {}
T {mos junction areas are left at zero, so the kit wrapper computes as, ad, ps and pd} -320 380 0 0 0.25 0.25 {}
T {m3 carries part of the reference current at ss_cold, which q2 still sinks in full} -320 410 0 0 0.25 0.25 {}
