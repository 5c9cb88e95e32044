v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -60 0 1 {name=p1 lab=cp}
C {iopin.sym} -700 270 0 1 {name=p2 lab=cn}
C {iopin.sym} 1120 -160 0 0 {name=p3 lab=tap}
C {iopin.sym} -700 160 0 1 {name=p4 lab=vb}
C {iopin.sym} -700 -180 0 1 {name=p5 lab=vcas}
C {iopin.sym} -700 -420 0 1 {name=p6 lab=vcc}
C {iopin.sym} -700 540 0 1 {name=p7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -400 -30 0 0 {name=C1 w=4e-6 l=4e-6 model=cap_cmim m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 100 60 2 0 {name=R1 w=1e-6 l=1.648e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -60 220 0 0 {name=C9 w=18e-6 l=18e-6 model=cap_cmim m=1 spiceprefix=X}
C {capa.sym} 240 250 0 0 {name=Cwire_base value=2f}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Qamp[2:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_wire.sym} 330 0 0 0 {name=l1 lab=base}
C {lab_pin.sym} 470 0 0 1 {name=l2 lab=vss}
C {sg13g2_pr/rppd.sym} 420 130 0 0 {name=Rballast[2:0] w=4e-6 l=1.379e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 700 130 0 0 {name=Cbypass[2:0] w=20e-6 l=20e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_wire.sym} 600 60 0 0 {name=l3 lab=e[2:0]}
C {sg13g2_pr/npn13G2.sym} 400 -180 0 0 {name=Qcas[2:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_wire.sym} 420 -90 0 0 {name=l4 lab=mid}
C {lab_pin.sym} 470 -180 0 1 {name=l5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -100 -120 0 0 {name=C7 w=25e-6 l=25e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} -100 -70 0 0 {name=l6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 -330 0 0 {name=Cdec[1:0] w=30e-6 l=30e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 200 -360 0 0 {name=l10 lab=vcc}
C {lab_pin.sym} 200 -300 0 0 {name=l11 lab=vss}
C {coil.sym} 420 -330 0 0 {name=L1 l=150p}
C {sg13g2_pr/cap_cmim.sym} 800 -220 0 0 {name=C8 w=8e-6 l=8e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_wire.sym} 520 -250 0 0 {name=l7 lab=col}
C {capa.sym} 640 -190 0 0 {name=Cwire_col value=3f}
C {lab_pin.sym} 640 -140 0 0 {name=l8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -560 300 0 0 {name=C2 w=4e-6 l=4e-6 model=cap_cmim m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -460 430 0 0 {name=R2 w=1e-6 l=7.893e-07 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -220 430 0 0 {name=C3 w=4.7e-6 l=4.7e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_wire.sym} -330 370 0 0 {name=l9 lab=dummy}
N -700 -420 420 -420 {}
N -700 540 700 540 {}
N -700 -60 -400 -60 {}
N 100 90 100 160 {}
N 100 160 -700 160 {}
N -60 160 -60 190 {}
N -60 250 -60 540 {}
N 240 280 240 540 {}
N -400 0 100 0 {}
N 100 0 380 0 {}
N 100 0 100 30 {}
N 240 0 240 220 {}
N 420 0 470 0 {}
N 420 30 420 100 {bus=true}
N 420 60 700 60 {bus=true}
N 700 60 700 100 {bus=true}
N 420 160 420 540 {}
N 700 160 700 540 {}
N -700 -180 380 -180 {}
N 420 -150 420 -30 {}
N 420 -180 470 -180 {}
N -100 -180 -100 -150 {}
N -100 -90 -100 -70 {}
N 420 -420 420 -360 {}
N 420 -300 420 -210 {}
N 420 -250 800 -250 {}
N 800 -190 800 -160 {}
N 800 -160 1120 -160 {}
N 640 -250 640 -220 {}
N 640 -160 640 -140 {}
N -700 270 -560 270 {}
N -560 330 -560 370 {}
N -560 370 -220 370 {}
N -220 370 -220 400 {}
N -460 370 -460 400 {}
N -460 460 -460 540 {}
N -220 460 -220 540 {}
T {coupler 4 um square, about 25 fF,
sized for the tap at ss_hot with -5 dBm in} -385 15 0 0 0.2 0.2 {}
T {base feed from vb,
about 500 ohm} 135 50 0 0 0.2 0.2 {}
T {vb decoupling} -45 285 0 0 0.2 0.2 {}
T {wire estimate} 255 275 0 0 0.2 0.2 {}
T {ce unit near 1.1 mA} 520 -6 0 0 0.2 0.2 {}
T {ballast 107 ohm} 435 180 0 0 0.2 0.2 {}
T {ballast bypass
to vss, 600 fF} 715 165 0 0 0.2 0.2 {}
T {cascode unit} 520 -186 0 0 0.2 0.2 {}
T {vcas decoupling} 0 -135 0 0 0.2 0.2 {}
T {collector coil 150 pH} 500 -345 0 0 0.2 0.2 {}
T {output dc block 8 um, about 100 fF,
transforms the load little, so the cascode
stays under 1.4 V peak at ff_cold with -1 dBm in} 900 -245 0 0 0.2 0.2 {}
T {wire estimate} 655 -165 0 0 0.2 0.2 {}
T {dummy coupler, keeps
o_n loaded like o_p} -460 285 0 0 0.2 0.2 {}
T {dummy load with c3} -445 475 0 0 0.2 0.2 {}
T {with r2 the tap base's
input admittance} -205 465 0 0 0.2 0.2 {}
T {supply decoupling beside the collector
coil, 2.7 pF, 1 ohm at 58 GHz, because
the single-ended tap returns its whole
carrier current through vcc} 0 -400 0 0 0.2 0.2 {}
