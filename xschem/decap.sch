v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -120 0 1 {name=p1 lab=vcc}
C {iopin.sym} -200 120 0 1 {name=p2 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cdec[1:0] model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 300 -60 0 0 {name=Cdamp[5:0] model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_wire.sym} 300 -10 0 0 {name=l1 lab=damp}
C {sg13g2_pr/rppd.sym} 300 60 0 0 {name=Rdamp w=10e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N -200 -120 300 -120 {}
N 0 -120 0 -30 {}
N 0 30 0 120 {}
N -200 120 300 120 {}
N 300 -120 300 -90 {}
N 300 -30 300 30 {}
N 300 90 300 120 {}
T {beside the output buffer, 2.7 pF,
0.5 ohm at 116 GHz for its
even-order supply current} 40 -10 0 0 0.2 0.2 {}
T {damped branch, 8.1 pF through 20 ohm,
10 ohm with the second cell, about 1.7 times
sqrt(L/C) of the 0.5 nH bond wire against
the macro's 14 pF of plain decoupling} 340 -40 0 0 0.2 0.2 {}
