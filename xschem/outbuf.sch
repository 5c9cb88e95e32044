v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=in_p}
C {iopin.sym} -400 -760 0 0 {name=p2 lab=in_n}
C {iopin.sym} -400 -720 0 0 {name=p3 lab=b_p}
C {iopin.sym} -400 -680 0 0 {name=p4 lab=b_n}
C {iopin.sym} -400 -640 0 0 {name=p5 lab=m_p}
C {iopin.sym} -400 -600 0 0 {name=p6 lab=m_n}
C {iopin.sym} -400 -560 0 0 {name=p7 lab=c_p}
C {iopin.sym} -400 -520 0 0 {name=p8 lab=c_n}
C {iopin.sym} -400 -480 0 0 {name=p9 lab=out_p}
C {iopin.sym} -400 -440 0 0 {name=p10 lab=out_n}
C {iopin.sym} -400 -400 0 0 {name=p11 lab=tail}
C {iopin.sym} -400 -360 0 0 {name=p12 lab=vb}
C {iopin.sym} -400 -320 0 0 {name=p13 lab=vcas}
C {iopin.sym} -400 -280 0 0 {name=p14 lab=vcc}
C {iopin.sym} -400 -240 0 0 {name=p15 lab=vss}
C {sg13g2_pr/npn13G2.sym} 260 -800 0 0 {name=Qcas_p1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 -830 0 0 {name=l1 lab=c_p}
C {lab_pin.sym} 240 -800 0 0 {name=l2 lab=vcas}
C {lab_pin.sym} 280 -770 0 0 {name=l3 lab=m_p}
C {lab_pin.sym} 280 -800 0 0 {name=l4 lab=vss}
T {cascode unit nx=1, one per ce unit, junction c on the collector} 290 -825 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 -660 0 0 {name=Cvcas_p1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 -690 0 0 {name=l5 lab=vcas}
C {lab_pin.sym} 260 -630 0 0 {name=l6 lab=vss}
T {vcas return at the base, 600 fF} 290 -685 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 260 -520 0 0 {name=Qamp_p1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 -550 0 0 {name=l7 lab=m_p}
C {lab_pin.sym} 240 -520 0 0 {name=l8 lab=b_p}
C {lab_pin.sym} 280 -490 0 0 {name=l9 lab=e_p1}
C {lab_pin.sym} 280 -520 0 0 {name=l10 lab=vss}
T {ce unit, nx=1 near 1.4 mA, 6 a side average the area draw} 290 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 -380 0 0 {name=Rballast_p1 w=2e-6 l=0.41e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -410 0 0 {name=l11 lab=e_p1}
C {lab_pin.sym} 260 -350 0 0 {name=l12 lab=tail}
T {ballast 88 ohm, about 125 mV at 1.4 mA} 290 -405 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 260 800 0 0 {name=Qcas_n1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 770 0 0 {name=l13 lab=c_n}
C {lab_pin.sym} 240 800 0 0 {name=l14 lab=vcas}
C {lab_pin.sym} 280 830 0 0 {name=l15 lab=m_n}
C {lab_pin.sym} 280 800 0 0 {name=l16 lab=vss}
T {cascode unit nx=1, one per ce unit, junction c on the collector} 290 775 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 660 0 0 {name=Cvcas_n1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 630 0 0 {name=l17 lab=vcas}
C {lab_pin.sym} 260 690 0 0 {name=l18 lab=vss}
T {vcas return at the base, 600 fF} 290 635 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 260 520 0 0 {name=Qamp_n1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 490 0 0 {name=l19 lab=m_n}
C {lab_pin.sym} 240 520 0 0 {name=l20 lab=b_n}
C {lab_pin.sym} 280 550 0 0 {name=l21 lab=e_n1}
C {lab_pin.sym} 280 520 0 0 {name=l22 lab=vss}
T {ce unit, nx=1 near 1.4 mA, 6 a side average the area draw} 290 495 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 380 0 0 {name=Rballast_n1 w=2e-6 l=0.41e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 350 0 0 {name=l23 lab=e_n1}
C {lab_pin.sym} 260 410 0 0 {name=l24 lab=tail}
T {ballast 88 ohm, about 125 mV at 1.4 mA} 290 355 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=Cbypass_1 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l25 lab=e_p1}
C {lab_pin.sym} 260 30 0 0 {name=l26 lab=e_n1}
T {ballast bypass 294 fF, differential only} 290 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 -800 0 0 {name=Qcas_p2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 -830 0 0 {name=l27 lab=c_p}
C {lab_pin.sym} 500 -800 0 0 {name=l28 lab=vcas}
C {lab_pin.sym} 540 -770 0 0 {name=l29 lab=m_p}
C {lab_pin.sym} 540 -800 0 0 {name=l30 lab=vss}
T {cascode unit nx=1, one per ce unit, junction c on the collector} 550 -825 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 -660 0 0 {name=Cvcas_p2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -690 0 0 {name=l31 lab=vcas}
C {lab_pin.sym} 520 -630 0 0 {name=l32 lab=vss}
T {vcas return at the base, 600 fF} 550 -685 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 -520 0 0 {name=Qamp_p2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 -550 0 0 {name=l33 lab=m_p}
C {lab_pin.sym} 500 -520 0 0 {name=l34 lab=b_p}
C {lab_pin.sym} 540 -490 0 0 {name=l35 lab=e_p2}
C {lab_pin.sym} 540 -520 0 0 {name=l36 lab=vss}
T {ce unit, nx=1 near 1.4 mA, 6 a side average the area draw} 550 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 -380 0 0 {name=Rballast_p2 w=2e-6 l=0.41e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -410 0 0 {name=l37 lab=e_p2}
C {lab_pin.sym} 520 -350 0 0 {name=l38 lab=tail}
T {ballast 88 ohm, about 125 mV at 1.4 mA} 550 -405 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 800 0 0 {name=Qcas_n2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 770 0 0 {name=l39 lab=c_n}
C {lab_pin.sym} 500 800 0 0 {name=l40 lab=vcas}
C {lab_pin.sym} 540 830 0 0 {name=l41 lab=m_n}
C {lab_pin.sym} 540 800 0 0 {name=l42 lab=vss}
T {cascode unit nx=1, one per ce unit, junction c on the collector} 550 775 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 660 0 0 {name=Cvcas_n2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 630 0 0 {name=l43 lab=vcas}
C {lab_pin.sym} 520 690 0 0 {name=l44 lab=vss}
T {vcas return at the base, 600 fF} 550 635 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 520 0 0 {name=Qamp_n2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 490 0 0 {name=l45 lab=m_n}
C {lab_pin.sym} 500 520 0 0 {name=l46 lab=b_n}
C {lab_pin.sym} 540 550 0 0 {name=l47 lab=e_n2}
C {lab_pin.sym} 540 520 0 0 {name=l48 lab=vss}
T {ce unit, nx=1 near 1.4 mA, 6 a side average the area draw} 550 495 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 380 0 0 {name=Rballast_n2 w=2e-6 l=0.41e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 350 0 0 {name=l49 lab=e_n2}
C {lab_pin.sym} 520 410 0 0 {name=l50 lab=tail}
T {ballast 88 ohm, about 125 mV at 1.4 mA} 550 355 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=Cbypass_2 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l51 lab=e_p2}
C {lab_pin.sym} 520 30 0 0 {name=l52 lab=e_n2}
T {ballast bypass 294 fF, differential only} 550 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 780 -800 0 0 {name=Qcas_p3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 -830 0 0 {name=l53 lab=c_p}
C {lab_pin.sym} 760 -800 0 0 {name=l54 lab=vcas}
C {lab_pin.sym} 800 -770 0 0 {name=l55 lab=m_p}
C {lab_pin.sym} 800 -800 0 0 {name=l56 lab=vss}
T {cascode unit nx=1, one per ce unit, junction c on the collector} 810 -825 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 -660 0 0 {name=Cvcas_p3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 -690 0 0 {name=l57 lab=vcas}
C {lab_pin.sym} 780 -630 0 0 {name=l58 lab=vss}
T {vcas return at the base, 600 fF} 810 -685 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 780 -520 0 0 {name=Qamp_p3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 -550 0 0 {name=l59 lab=m_p}
C {lab_pin.sym} 760 -520 0 0 {name=l60 lab=b_p}
C {lab_pin.sym} 800 -490 0 0 {name=l61 lab=e_p3}
C {lab_pin.sym} 800 -520 0 0 {name=l62 lab=vss}
T {ce unit, nx=1 near 1.4 mA, 6 a side average the area draw} 810 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 -380 0 0 {name=Rballast_p3 w=2e-6 l=0.41e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -410 0 0 {name=l63 lab=e_p3}
C {lab_pin.sym} 780 -350 0 0 {name=l64 lab=tail}
T {ballast 88 ohm, about 125 mV at 1.4 mA} 810 -405 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 780 800 0 0 {name=Qcas_n3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 770 0 0 {name=l65 lab=c_n}
C {lab_pin.sym} 760 800 0 0 {name=l66 lab=vcas}
C {lab_pin.sym} 800 830 0 0 {name=l67 lab=m_n}
C {lab_pin.sym} 800 800 0 0 {name=l68 lab=vss}
T {cascode unit nx=1, one per ce unit, junction c on the collector} 810 775 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 660 0 0 {name=Cvcas_n3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 630 0 0 {name=l69 lab=vcas}
C {lab_pin.sym} 780 690 0 0 {name=l70 lab=vss}
T {vcas return at the base, 600 fF} 810 635 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 780 520 0 0 {name=Qamp_n3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 490 0 0 {name=l71 lab=m_n}
C {lab_pin.sym} 760 520 0 0 {name=l72 lab=b_n}
C {lab_pin.sym} 800 550 0 0 {name=l73 lab=e_n3}
C {lab_pin.sym} 800 520 0 0 {name=l74 lab=vss}
T {ce unit, nx=1 near 1.4 mA, 6 a side average the area draw} 810 495 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 380 0 0 {name=Rballast_n3 w=2e-6 l=0.41e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 350 0 0 {name=l75 lab=e_n3}
C {lab_pin.sym} 780 410 0 0 {name=l76 lab=tail}
T {ballast 88 ohm, about 125 mV at 1.4 mA} 810 355 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 0 0 0 {name=Cbypass_3 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l77 lab=e_p3}
C {lab_pin.sym} 780 30 0 0 {name=l78 lab=e_n3}
T {ballast bypass 294 fF, differential only} 810 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 -800 0 0 {name=Qcas_p4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 -830 0 0 {name=l79 lab=c_p}
C {lab_pin.sym} 1020 -800 0 0 {name=l80 lab=vcas}
C {lab_pin.sym} 1060 -770 0 0 {name=l81 lab=m_p}
C {lab_pin.sym} 1060 -800 0 0 {name=l82 lab=vss}
T {cascode unit nx=1, one per ce unit, junction c on the collector} 1070 -825 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 -660 0 0 {name=Cvcas_p4 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -690 0 0 {name=l83 lab=vcas}
C {lab_pin.sym} 1040 -630 0 0 {name=l84 lab=vss}
T {vcas return at the base, 600 fF} 1070 -685 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 -520 0 0 {name=Qamp_p4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 -550 0 0 {name=l85 lab=m_p}
C {lab_pin.sym} 1020 -520 0 0 {name=l86 lab=b_p}
C {lab_pin.sym} 1060 -490 0 0 {name=l87 lab=e_p4}
C {lab_pin.sym} 1060 -520 0 0 {name=l88 lab=vss}
T {ce unit, nx=1 near 1.4 mA, 6 a side average the area draw} 1070 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 -380 0 0 {name=Rballast_p4 w=2e-6 l=0.41e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -410 0 0 {name=l89 lab=e_p4}
C {lab_pin.sym} 1040 -350 0 0 {name=l90 lab=tail}
T {ballast 88 ohm, about 125 mV at 1.4 mA} 1070 -405 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 800 0 0 {name=Qcas_n4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 770 0 0 {name=l91 lab=c_n}
C {lab_pin.sym} 1020 800 0 0 {name=l92 lab=vcas}
C {lab_pin.sym} 1060 830 0 0 {name=l93 lab=m_n}
C {lab_pin.sym} 1060 800 0 0 {name=l94 lab=vss}
T {cascode unit nx=1, one per ce unit, junction c on the collector} 1070 775 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 660 0 0 {name=Cvcas_n4 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 630 0 0 {name=l95 lab=vcas}
C {lab_pin.sym} 1040 690 0 0 {name=l96 lab=vss}
T {vcas return at the base, 600 fF} 1070 635 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 520 0 0 {name=Qamp_n4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 490 0 0 {name=l97 lab=m_n}
C {lab_pin.sym} 1020 520 0 0 {name=l98 lab=b_n}
C {lab_pin.sym} 1060 550 0 0 {name=l99 lab=e_n4}
C {lab_pin.sym} 1060 520 0 0 {name=l100 lab=vss}
T {ce unit, nx=1 near 1.4 mA, 6 a side average the area draw} 1070 495 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 380 0 0 {name=Rballast_n4 w=2e-6 l=0.41e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 350 0 0 {name=l101 lab=e_n4}
C {lab_pin.sym} 1040 410 0 0 {name=l102 lab=tail}
T {ballast 88 ohm, about 125 mV at 1.4 mA} 1070 355 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=Cbypass_4 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l103 lab=e_p4}
C {lab_pin.sym} 1040 30 0 0 {name=l104 lab=e_n4}
T {ballast bypass 294 fF, differential only} 1070 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1300 -800 0 0 {name=Qcas_p5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 -830 0 0 {name=l105 lab=c_p}
C {lab_pin.sym} 1280 -800 0 0 {name=l106 lab=vcas}
C {lab_pin.sym} 1320 -770 0 0 {name=l107 lab=m_p}
C {lab_pin.sym} 1320 -800 0 0 {name=l108 lab=vss}
T {cascode unit nx=1, one per ce unit, junction c on the collector} 1330 -825 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -660 0 0 {name=Cvcas_p5 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -690 0 0 {name=l109 lab=vcas}
C {lab_pin.sym} 1300 -630 0 0 {name=l110 lab=vss}
T {vcas return at the base, 600 fF} 1330 -685 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1300 -520 0 0 {name=Qamp_p5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 -550 0 0 {name=l111 lab=m_p}
C {lab_pin.sym} 1280 -520 0 0 {name=l112 lab=b_p}
C {lab_pin.sym} 1320 -490 0 0 {name=l113 lab=e_p5}
C {lab_pin.sym} 1320 -520 0 0 {name=l114 lab=vss}
T {ce unit, nx=1 near 1.4 mA, 6 a side average the area draw} 1330 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 -380 0 0 {name=Rballast_p5 w=2e-6 l=0.41e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -410 0 0 {name=l115 lab=e_p5}
C {lab_pin.sym} 1300 -350 0 0 {name=l116 lab=tail}
T {ballast 88 ohm, about 125 mV at 1.4 mA} 1330 -405 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1300 800 0 0 {name=Qcas_n5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 770 0 0 {name=l117 lab=c_n}
C {lab_pin.sym} 1280 800 0 0 {name=l118 lab=vcas}
C {lab_pin.sym} 1320 830 0 0 {name=l119 lab=m_n}
C {lab_pin.sym} 1320 800 0 0 {name=l120 lab=vss}
T {cascode unit nx=1, one per ce unit, junction c on the collector} 1330 775 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 660 0 0 {name=Cvcas_n5 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 630 0 0 {name=l121 lab=vcas}
C {lab_pin.sym} 1300 690 0 0 {name=l122 lab=vss}
T {vcas return at the base, 600 fF} 1330 635 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1300 520 0 0 {name=Qamp_n5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 490 0 0 {name=l123 lab=m_n}
C {lab_pin.sym} 1280 520 0 0 {name=l124 lab=b_n}
C {lab_pin.sym} 1320 550 0 0 {name=l125 lab=e_n5}
C {lab_pin.sym} 1320 520 0 0 {name=l126 lab=vss}
T {ce unit, nx=1 near 1.4 mA, 6 a side average the area draw} 1330 495 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 380 0 0 {name=Rballast_n5 w=2e-6 l=0.41e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 350 0 0 {name=l127 lab=e_n5}
C {lab_pin.sym} 1300 410 0 0 {name=l128 lab=tail}
T {ballast 88 ohm, about 125 mV at 1.4 mA} 1330 355 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=Cbypass_5 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l129 lab=e_p5}
C {lab_pin.sym} 1300 30 0 0 {name=l130 lab=e_n5}
T {ballast bypass 294 fF, differential only} 1330 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1560 -800 0 0 {name=Qcas_p6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1580 -830 0 0 {name=l131 lab=c_p}
C {lab_pin.sym} 1540 -800 0 0 {name=l132 lab=vcas}
C {lab_pin.sym} 1580 -770 0 0 {name=l133 lab=m_p}
C {lab_pin.sym} 1580 -800 0 0 {name=l134 lab=vss}
T {cascode unit nx=1, one per ce unit, junction c on the collector} 1590 -825 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 -660 0 0 {name=Cvcas_p6 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 -690 0 0 {name=l135 lab=vcas}
C {lab_pin.sym} 1560 -630 0 0 {name=l136 lab=vss}
T {vcas return at the base, 600 fF} 1590 -685 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1560 -520 0 0 {name=Qamp_p6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1580 -550 0 0 {name=l137 lab=m_p}
C {lab_pin.sym} 1540 -520 0 0 {name=l138 lab=b_p}
C {lab_pin.sym} 1580 -490 0 0 {name=l139 lab=e_p6}
C {lab_pin.sym} 1580 -520 0 0 {name=l140 lab=vss}
T {ce unit, nx=1 near 1.4 mA, 6 a side average the area draw} 1590 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 -380 0 0 {name=Rballast_p6 w=2e-6 l=0.41e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 -410 0 0 {name=l141 lab=e_p6}
C {lab_pin.sym} 1560 -350 0 0 {name=l142 lab=tail}
T {ballast 88 ohm, about 125 mV at 1.4 mA} 1590 -405 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1560 800 0 0 {name=Qcas_n6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1580 770 0 0 {name=l143 lab=c_n}
C {lab_pin.sym} 1540 800 0 0 {name=l144 lab=vcas}
C {lab_pin.sym} 1580 830 0 0 {name=l145 lab=m_n}
C {lab_pin.sym} 1580 800 0 0 {name=l146 lab=vss}
T {cascode unit nx=1, one per ce unit, junction c on the collector} 1590 775 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 660 0 0 {name=Cvcas_n6 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 630 0 0 {name=l147 lab=vcas}
C {lab_pin.sym} 1560 690 0 0 {name=l148 lab=vss}
T {vcas return at the base, 600 fF} 1590 635 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1560 520 0 0 {name=Qamp_n6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1580 490 0 0 {name=l149 lab=m_n}
C {lab_pin.sym} 1540 520 0 0 {name=l150 lab=b_n}
C {lab_pin.sym} 1580 550 0 0 {name=l151 lab=e_n6}
C {lab_pin.sym} 1580 520 0 0 {name=l152 lab=vss}
T {ce unit, nx=1 near 1.4 mA, 6 a side average the area draw} 1590 495 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 380 0 0 {name=Rballast_n6 w=2e-6 l=0.41e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 350 0 0 {name=l153 lab=e_n6}
C {lab_pin.sym} 1560 410 0 0 {name=l154 lab=tail}
T {ballast 88 ohm, about 125 mV at 1.4 mA} 1590 355 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 0 0 0 {name=Cbypass_6 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 0 {name=l155 lab=e_p6}
C {lab_pin.sym} 1560 30 0 0 {name=l156 lab=e_n6}
T {ballast bypass 294 fF, differential only} 1590 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 -700 0 0 {name=Rterm_p w=13.3e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 -730 0 0 {name=l157 lab=b_p}
C {lab_pin.sym} 1920 -670 0 0 {name=l158 lab=vb}
T {base termination 15 ohm, drive near 2 vt after the match} 1950 -725 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1920 -560 0 0 {name=Cmatch_p model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 -590 0 0 {name=l159 lab=in_p}
C {lab_pin.sym} 1920 -530 0 0 {name=l160 lab=vss}
T {l-match shunt 74 fF, 50 ohm down to the base} 1950 -585 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2220 -700 0 0 {name=Rload_p w=2e-6 l=0.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2220 -730 0 0 {name=l161 lab=c_p}
C {lab_pin.sym} 2220 -670 0 0 {name=l162 lab=vcc}
T {collector shunt 120 ohm, holds s22 with 50 ohm} 2250 -725 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2220 -560 0 0 {name=Cblock_p model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2220 -590 0 0 {name=l163 lab=out_p}
C {lab_pin.sym} 2220 -530 0 0 {name=l164 lab=c_p}
T {dc block 600 fF, bottom plate on the collector} 2250 -585 0 0 0.2 0.2 {}
C {capa.sym} 2520 -700 0 0 {name=Cwire_b_p value=3f}
C {lab_pin.sym} 2520 -730 0 0 {name=l165 lab=b_p}
C {lab_pin.sym} 2520 -670 0 0 {name=l166 lab=vss}
T {wire estimate} 2550 -725 0 0 0.2 0.2 {}
C {capa.sym} 2520 -560 0 0 {name=Cwire_m_p value=3f}
C {lab_pin.sym} 2520 -590 0 0 {name=l167 lab=m_p}
C {lab_pin.sym} 2520 -530 0 0 {name=l168 lab=vss}
T {wire estimate} 2550 -585 0 0 0.2 0.2 {}
C {capa.sym} 2520 -420 0 0 {name=Cwire_c_p value=4f}
C {lab_pin.sym} 2520 -450 0 0 {name=l169 lab=c_p}
C {lab_pin.sym} 2520 -390 0 0 {name=l170 lab=vss}
T {wire estimate} 2550 -445 0 0 0.2 0.2 {}
C {capa.sym} 2520 -280 0 0 {name=Cwire_out_p value=2f}
C {lab_pin.sym} 2520 -310 0 0 {name=l171 lab=out_p}
C {lab_pin.sym} 2520 -250 0 0 {name=l172 lab=vss}
T {wire estimate} 2550 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 300 0 0 {name=Rterm_n w=13.3e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 270 0 0 {name=l173 lab=b_n}
C {lab_pin.sym} 1920 330 0 0 {name=l174 lab=vb}
T {base termination 15 ohm, drive near 2 vt after the match} 1950 275 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1920 440 0 0 {name=Cmatch_n model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 410 0 0 {name=l175 lab=in_n}
C {lab_pin.sym} 1920 470 0 0 {name=l176 lab=vss}
T {l-match shunt 74 fF, 50 ohm down to the base} 1950 415 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2220 300 0 0 {name=Rload_n w=2e-6 l=0.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2220 270 0 0 {name=l177 lab=c_n}
C {lab_pin.sym} 2220 330 0 0 {name=l178 lab=vcc}
T {collector shunt 120 ohm, holds s22 with 50 ohm} 2250 275 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2220 440 0 0 {name=Cblock_n model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2220 410 0 0 {name=l179 lab=out_n}
C {lab_pin.sym} 2220 470 0 0 {name=l180 lab=c_n}
T {dc block 600 fF, bottom plate on the collector} 2250 415 0 0 0.2 0.2 {}
C {capa.sym} 2520 300 0 0 {name=Cwire_b_n value=3f}
C {lab_pin.sym} 2520 270 0 0 {name=l181 lab=b_n}
C {lab_pin.sym} 2520 330 0 0 {name=l182 lab=vss}
T {wire estimate} 2550 275 0 0 0.2 0.2 {}
C {capa.sym} 2520 440 0 0 {name=Cwire_m_n value=3f}
C {lab_pin.sym} 2520 410 0 0 {name=l183 lab=m_n}
C {lab_pin.sym} 2520 470 0 0 {name=l184 lab=vss}
T {wire estimate} 2550 415 0 0 0.2 0.2 {}
C {capa.sym} 2520 580 0 0 {name=Cwire_c_n value=4f}
C {lab_pin.sym} 2520 550 0 0 {name=l185 lab=c_n}
C {lab_pin.sym} 2520 610 0 0 {name=l186 lab=vss}
T {wire estimate} 2550 555 0 0 0.2 0.2 {}
C {capa.sym} 2520 720 0 0 {name=Cwire_out_n value=2f}
C {lab_pin.sym} 2520 690 0 0 {name=l187 lab=out_n}
C {lab_pin.sym} 2520 750 0 0 {name=l188 lab=vss}
T {wire estimate} 2550 695 0 0 0.2 0.2 {}
C {capa.sym} 2820 0 0 0 {name=Cwire_tail value=5f}
C {lab_pin.sym} 2820 -30 0 0 {name=l189 lab=tail}
C {lab_pin.sym} 2820 30 0 0 {name=l190 lab=vss}
T {wire estimate} 2850 -25 0 0 0.2 0.2 {}
