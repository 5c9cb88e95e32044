v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=in}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=a}
C {iopin.sym} -200 -320 0 0 {name=p3 lab=b}
C {iopin.sym} -200 -280 0 0 {name=p4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=4.935e-6 l=4.935e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=in}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
T {half the common port shunt, less wire load} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C2 model=cap_cmim w=4.935e-6 l=4.935e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=in}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=vss}
T {half the common port shunt, less wire load} 230 40 0 0 0.2 0.2 {}
C {coil.sym} 400 0 0 0 {name=L1 l=194p}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=in}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=a}
T {70.7 ohm at 58 ghz} 430 40 0 0 0.2 0.2 {}
C {coil.sym} 600 0 0 0 {name=L2 l=194p}
C {lab_pin.sym} 600 -30 0 0 {name=l7 lab=in}
C {lab_pin.sym} 600 30 0 0 {name=l8 lab=b}
T {70.7 ohm at 58 ghz} 630 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C3 model=cap_cmim w=5.035e-6 l=5.035e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=a}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=vss}
T {70.7 ohm at 58 ghz} 830 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C4 model=cap_cmim w=5.035e-6 l=5.035e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l11 lab=b}
C {lab_pin.sym} 1000 30 0 0 {name=l12 lab=vss}
T {70.7 ohm at 58 ghz} 1030 40 0 0 0.2 0.2 {}
C {capa.sym} 1200 0 0 0 {name=Cwire_in value=3f}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 lab=in}
C {lab_pin.sym} 1200 30 0 0 {name=l14 lab=vss}
