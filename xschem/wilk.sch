v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -560 -30 0 1 {name=p1 lab=in}
C {iopin.sym} 720 -140 0 0 {name=p2 lab=a}
C {iopin.sym} 720 60 0 0 {name=p3 lab=b}
C {iopin.sym} -560 240 0 1 {name=p4 lab=vss}
C {capa.sym} -420 60 0 0 {name=Cwire_in value=3f}
C {sg13g2_pr/cap_cmim.sym} -220 60 0 0 {name=Cshunt[1:0] w=4.935e-6 l=4.935e-6 model=cap_cmim m=1 spiceprefix=X}
C {coil.sym} 100 -140 3 0 {name=L1 l=194p}
C {sg13g2_pr/cap_cmim.sym} 360 -80 0 0 {name=C3 w=5.035e-6 l=5.035e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 360 -20 0 0 {name=l1 lab=vss}
C {coil.sym} 100 60 3 0 {name=L2 l=194p}
C {sg13g2_pr/cap_cmim.sym} 360 130 0 0 {name=C4 w=5.035e-6 l=5.035e-6 model=cap_cmim m=1 spiceprefix=X}
N -560 -30 0 -30 {}
N -420 -30 -420 30 {}
N -220 -30 -220 30 {}
N -560 240 360 240 {}
N -420 90 -420 240 {}
N -220 90 -220 240 {}
N 0 -140 0 60 {}
N 0 -140 70 -140 {}
N 130 -140 360 -140 {}
N 360 -140 720 -140 {}
N 360 -140 360 -110 {}
N 360 -50 360 -20 {}
N 0 60 70 60 {}
N 130 60 360 60 {}
N 360 60 720 60 {}
N 360 60 360 100 {}
N 360 160 360 240 {}
T {wire estimate} -400 100 0 0 0.2 0.2 {}
T {half the common port shunt each,
less the wire load} -200 100 0 0 0.2 0.2 {}
T {70.7 ohm at 58 GHz} 50 -125 0 0 0.2 0.2 {}
T {70.7 ohm at 58 GHz} 480 -90 0 0 0.2 0.2 {}
T {70.7 ohm at 58 GHz} 50 75 0 0 0.2 0.2 {}
T {70.7 ohm at 58 GHz} 480 120 0 0 0.2 0.2 {}
