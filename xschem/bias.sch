v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=iref}
C {iopin.sym} -400 -380 0 0 {name=p9 lab=gate}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vb_in}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=vb_tap}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vb_i}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vb_q}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vcas}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vcc}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vcas}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=mid}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {reference cascode, q2 sees the rf units' vce} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=mid}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=base}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {reference unit, 0.5 mA} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R1 w=2e-6 l=2.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 600 30 0 0 {name=l10 lab=vss}
T {ballast 389 ohm, puts the lines where a 100 ohm unit runs 1.4 mA} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R2 w=0.5e-6 l=27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l11 lab=feed}
C {lab_pin.sym} 900 30 0 0 {name=l12 lab=base}
T {base feed 14 k, same drop as the lines at 1/3.8 of their base current} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 250 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 20 220 0 0 {name=l13 lab=iref}
C {lab_pin.sym} -20 250 0 0 {name=l14 lab=iref}
C {lab_pin.sym} 20 280 0 0 {name=l15 lab=vcas}
C {lab_pin.sym} 20 250 0 0 {name=l16 lab=vss}
T {clamp, holds iref a vbe above vcas while vcc is off} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 250 0 0 {name=M3 l=0.45e-6 w=12e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=l17 lab=iref}
C {lab_pin.sym} 280 250 0 0 {name=l18 lab=iref}
C {lab_pin.sym} 320 280 0 0 {name=l19 lab=mid}
C {lab_pin.sym} 320 250 0 0 {name=l20 lab=vss}
T {clamp across q1, vce under 1.4 V while the loop takes over} 340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 250 0 0 {name=M1 l=0.45e-6 w=200e-6 ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l21 lab=vcc}
C {lab_pin.sym} 580 250 0 0 {name=l22 lab=gate}
C {lab_pin.sym} 620 280 0 0 {name=l23 lab=feed}
C {lab_pin.sym} 620 250 0 0 {name=l24 lab=vss}
T {follower, gate 1.93 to 2.17 V at 0.57 mA} 640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 250 0 0 {name=R3 w=1e-6 l=7.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 220 0 0 {name=l25 lab=feed}
C {lab_pin.sym} 900 280 0 0 {name=l26 lab=vss}
T {follower sink 2.1 k, 0.5 mA} 940 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 250 0 0 {name=C1 model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 220 0 0 {name=l27 lab=gate}
C {lab_pin.sym} 1200 280 0 0 {name=l28 lab=vss}
T {4 pF, dominant pole of the follower loop} 1240 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=R4 w=1e-6 l=2.12e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 0 {name=l29 lab=feed}
C {lab_pin.sym} 0 530 0 0 {name=l30 lab=vb_in}
T {feed 618 ohm, 6 units} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 500 0 0 {name=R5 w=1e-6 l=4.49e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 470 0 0 {name=l31 lab=feed}
C {lab_pin.sym} 300 530 0 0 {name=l32 lab=vb_tap}
T {feed 1.23 k, 3 units} 340 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 500 0 0 {name=R6 w=1e-6 l=1.16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 470 0 0 {name=l33 lab=feed}
C {lab_pin.sym} 600 530 0 0 {name=l34 lab=vb_i}
T {feed 370 ohm, 10 units} 640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 500 0 0 {name=R7 w=1e-6 l=1.16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 470 0 0 {name=l35 lab=feed}
C {lab_pin.sym} 900 530 0 0 {name=l36 lab=vb_q}
T {feed 370 ohm, 10 units} 940 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 500 0 0 {name=R8 w=2e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 470 0 0 {name=l37 lab=vcc}
C {lab_pin.sym} 1200 530 0 0 {name=l38 lab=vcas}
T {vcas feed 200 ohm, 15 to 40 mV drop} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 750 0 0 {name=C2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 720 0 0 {name=l39 lab=vb_in}
C {lab_pin.sym} 0 780 0 0 {name=l40 lab=vss}
T {2 pF line decoupling} 40 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 750 0 0 {name=C3 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 720 0 0 {name=l41 lab=vb_tap}
C {lab_pin.sym} 300 780 0 0 {name=l42 lab=vss}
T {2 pF line decoupling} 340 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 750 0 0 {name=C4 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 720 0 0 {name=l43 lab=vb_i}
C {lab_pin.sym} 600 780 0 0 {name=l44 lab=vss}
T {2 pF line decoupling} 640 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 750 0 0 {name=C5 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 720 0 0 {name=l45 lab=vb_q}
C {lab_pin.sym} 900 780 0 0 {name=l46 lab=vss}
T {2 pF line decoupling} 940 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 750 0 0 {name=C6 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 720 0 0 {name=l47 lab=vcas}
C {lab_pin.sym} 1200 780 0 0 {name=l48 lab=vss}
T {2 pF vcas decoupling} 1240 790 0 0 0.2 0.2 {}
T {mos junction areas are left at zero, so the kit wrapper computes as, ad, ps and pd} -400 900 0 0 0.25 0.25 {}
T {m3 carries part of the reference current at ss_cold, which q2 still sinks in full} -400 930 0 0 0.25 0.25 {}
C {capa.sym} 0 1100 0 0 {name=Cwire_iref value=5f}
C {lab_pin.sym} 0 1070 0 0 {name=l49 lab=iref}
C {lab_pin.sym} 0 1130 0 0 {name=l50 lab=vss}
C {capa.sym} 300 1100 0 0 {name=Cwire_feed value=10f}
C {lab_pin.sym} 300 1070 0 0 {name=l51 lab=feed}
C {lab_pin.sym} 300 1130 0 0 {name=l52 lab=vss}
C {capa.sym} 600 1100 0 0 {name=Cwire_mid value=2f}
C {lab_pin.sym} 600 1070 0 0 {name=l53 lab=mid}
C {lab_pin.sym} 600 1130 0 0 {name=l54 lab=vss}
