v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -120 0 1 {name=p1 lab=vcc}
C {iopin.sym} -200 120 0 1 {name=p2 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cdec[1:0] model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
N -200 -120 0 -120 {}
N 0 -120 0 -30 {}
N 0 30 0 120 {}
N -200 120 0 120 {}
T {beside the output buffer, 2.7 pF,
0.5 ohm at 116 GHz for its
even-order supply current} 40 -10 0 0 0.2 0.2 {}
