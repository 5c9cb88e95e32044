v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=cp}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=cn}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=tap}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vb}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vcas}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vcc}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=2.7e-6 l=2.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=cp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=base}
T {coupler 11 fF, adds 0.24 + j3.2 mS at cp} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R1 w=1e-6 l=1.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=vb}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=base}
T {base feed 500 ohm, 4 mV drop at tt} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C9 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l5 lab=vb}
C {lab_pin.sym} 600 30 0 0 {name=l6 lab=vss}
T {0.5 pF, ac ground for the base feed} 640 40 0 0 0.2 0.2 {}
C {capa.sym} 900 0 0 0 {name=Cwire_base value=2f}
C {lab_pin.sym} 900 -30 0 0 {name=l7 lab=base}
C {lab_pin.sym} 900 30 0 0 {name=l8 lab=vss}
T {estimated wire} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C2 model=cap_cmim w=2.7e-6 l=2.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l9 lab=cn}
C {lab_pin.sym} 1200 30 0 0 {name=l10 lab=dummy}
T {dummy coupler, same as c1} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=R2 w=1e-6 l=0.79e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l11 lab=dummy}
C {lab_pin.sym} 1500 30 0 0 {name=l12 lab=vss}
T {dummy load 275 ohm} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C3 model=cap_cmim w=4.7e-6 l=4.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l13 lab=dummy}
C {lab_pin.sym} 1800 30 0 0 {name=l14 lab=vss}
T {dummy load 33 fF, with r2 the buffer input at tt} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 250 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 220 0 0 {name=l15 lab=mid}
C {lab_pin.sym} -20 250 0 0 {name=l16 lab=base}
C {lab_pin.sym} 20 280 0 0 {name=l17 lab=e1}
C {lab_pin.sym} 20 250 0 0 {name=l18 lab=vss}
T {ce unit, 1.32 mA} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 250 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 220 0 0 {name=l19 lab=mid}
C {lab_pin.sym} 280 250 0 0 {name=l20 lab=base}
C {lab_pin.sym} 320 280 0 0 {name=l21 lab=e2}
C {lab_pin.sym} 320 250 0 0 {name=l22 lab=vss}
T {ce unit, 1.32 mA} 340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 250 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 220 0 0 {name=l23 lab=mid}
C {lab_pin.sym} 580 250 0 0 {name=l24 lab=base}
C {lab_pin.sym} 620 280 0 0 {name=l25 lab=e3}
C {lab_pin.sym} 620 250 0 0 {name=l26 lab=vss}
T {ce unit, 1.32 mA} 640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 250 0 0 {name=R3 w=4e-6 l=1.377e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 220 0 0 {name=l27 lab=e1}
C {lab_pin.sym} 900 280 0 0 {name=l28 lab=vss}
T {ballast 107 ohm, 1.32 mA from the line} 940 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 250 0 0 {name=R4 w=4e-6 l=1.377e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 220 0 0 {name=l29 lab=e2}
C {lab_pin.sym} 1200 280 0 0 {name=l30 lab=vss}
T {ballast 107 ohm} 1240 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 250 0 0 {name=R5 w=4e-6 l=1.377e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 220 0 0 {name=l31 lab=e3}
C {lab_pin.sym} 1500 280 0 0 {name=l32 lab=vss}
T {ballast 107 ohm} 1540 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 500 0 0 {name=C4 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l33 lab=e1}
C {lab_pin.sym} 0 530 0 0 {name=l34 lab=vss}
T {ballast bypass 0.6 pF, 4.6 ohm at 58 GHz} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 500 0 0 {name=C5 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 470 0 0 {name=l35 lab=e2}
C {lab_pin.sym} 300 530 0 0 {name=l36 lab=vss}
T {ballast bypass 0.6 pF} 340 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 500 0 0 {name=C6 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 470 0 0 {name=l37 lab=e3}
C {lab_pin.sym} 600 530 0 0 {name=l38 lab=vss}
T {ballast bypass 0.6 pF} 640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 500 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 470 0 0 {name=l39 lab=col}
C {lab_pin.sym} 880 500 0 0 {name=l40 lab=vcas}
C {lab_pin.sym} 920 530 0 0 {name=l41 lab=mid}
C {lab_pin.sym} 920 500 0 0 {name=l42 lab=vss}
T {cascode unit} 940 540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 500 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 470 0 0 {name=l43 lab=col}
C {lab_pin.sym} 1180 500 0 0 {name=l44 lab=vcas}
C {lab_pin.sym} 1220 530 0 0 {name=l45 lab=mid}
C {lab_pin.sym} 1220 500 0 0 {name=l46 lab=vss}
T {cascode unit} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 500 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 470 0 0 {name=l47 lab=col}
C {lab_pin.sym} 1480 500 0 0 {name=l48 lab=vcas}
C {lab_pin.sym} 1520 530 0 0 {name=l49 lab=mid}
C {lab_pin.sym} 1520 500 0 0 {name=l50 lab=vss}
T {cascode unit} 1540 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 750 0 0 {name=C7 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 720 0 0 {name=l51 lab=vcas}
C {lab_pin.sym} 0 780 0 0 {name=l52 lab=vss}
T {0.94 pF cascode base decoupling beside the units} 40 790 0 0 0.2 0.2 {}
C {coil.sym} 300 750 0 0 {name=L1 l=180p}
C {lab_pin.sym} 300 720 0 0 {name=l53 lab=vcc}
C {lab_pin.sym} 300 780 0 0 {name=l54 lab=col}
T {tunes the collector node at 58 GHz} 340 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 750 0 0 {name=C8 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 720 0 0 {name=l55 lab=col}
C {lab_pin.sym} 600 780 0 0 {name=l56 lab=tap}
T {38 fF series match, about 200 ohm at the collector, dc block} 640 790 0 0 0.2 0.2 {}
C {capa.sym} 900 750 0 0 {name=Cwire_col value=3f}
C {lab_pin.sym} 900 720 0 0 {name=l57 lab=col}
C {lab_pin.sym} 900 780 0 0 {name=l58 lab=vss}
T {estimated wire} 940 790 0 0 0.2 0.2 {}
