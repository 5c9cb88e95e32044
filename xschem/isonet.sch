v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -80 0 1 {name=p1 lab=a}
C {iopin.sym} 720 80 0 0 {name=p2 lab=b}
C {iopin.sym} -200 160 0 1 {name=p3 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=4e-6 l=1.43e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=C1 model=cap_cmim w=1.58e-6 l=1.58e-6 m=1 spiceprefix=X}
N -200 -80 0 -80 {}
N 0 -80 0 -30 {}
N 0 -80 360 -80 {}
N 360 -80 360 -30 {}
N 0 30 0 80 {}
N 0 80 360 80 {}
N 360 30 360 80 {}
N 360 80 720 80 {}
T {2 z0 raised for the coil loss} 130 -10 0 0 0.2 0.2 {}
T {phase trim for q 15 coils and source} 480 -10 0 0 0.2 0.2 {}
