v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=a}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=b}
C {iopin.sym} -200 -320 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=4e-6 l=1.43e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=a}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=b}
T {2 z0 raised for the coil loss} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=a}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=b}
T {phase trim for q 15 coils and source} 230 40 0 0 0.2 0.2 {}
