v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=in_p}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=in_n}
C {iopin.sym} -200 -320 0 0 {name=p3 lab=out_p}
C {iopin.sym} -200 -280 0 0 {name=p4 lab=out_n}
C {iopin.sym} -200 -240 0 0 {name=p5 lab=vb}
C {iopin.sym} -200 -200 0 0 {name=p6 lab=vcas}
C {iopin.sym} -200 -160 0 0 {name=p7 lab=vcc}
C {iopin.sym} -200 -120 0 0 {name=p8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=mid_p}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=base_p}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=emitter_p1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {ce unit, 1.3 ma, three a side} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=mid_p}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=base_p}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=emitter_p2}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {ce unit, 1.3 ma, three a side} 230 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=mid_p}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=base_p}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=emitter_p3}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
T {ce unit, 1.3 ma, three a side} 430 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=mid_n}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=base_n}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=emitter_n1}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
T {ce unit, 1.3 ma, three a side} 630 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=mid_n}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=base_n}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=emitter_n2}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
T {ce unit, 1.3 ma, three a side} 830 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=mid_n}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=base_n}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=emitter_n3}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
T {ce unit, 1.3 ma, three a side} 1030 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=collector_p}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=vcas}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=mid_p}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vss}
T {cascode unit, drawn apart like the ce} 1230 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 0 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=collector_p}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=vcas}
C {lab_pin.sym} 1420 30 0 0 {name=l31 lab=mid_p}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vss}
T {cascode unit, drawn apart like the ce} 1430 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=collector_p}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=vcas}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=mid_p}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vss}
T {cascode unit, drawn apart like the ce} 30 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 170 0 0 {name=l37 lab=collector_n}
C {lab_pin.sym} 180 200 0 0 {name=l38 lab=vcas}
C {lab_pin.sym} 220 230 0 0 {name=l39 lab=mid_n}
C {lab_pin.sym} 220 200 0 0 {name=l40 lab=vss}
T {cascode unit, drawn apart like the ce} 230 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 200 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 170 0 0 {name=l41 lab=collector_n}
C {lab_pin.sym} 380 200 0 0 {name=l42 lab=vcas}
C {lab_pin.sym} 420 230 0 0 {name=l43 lab=mid_n}
C {lab_pin.sym} 420 200 0 0 {name=l44 lab=vss}
T {cascode unit, drawn apart like the ce} 430 240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 200 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 170 0 0 {name=l45 lab=collector_n}
C {lab_pin.sym} 580 200 0 0 {name=l46 lab=vcas}
C {lab_pin.sym} 620 230 0 0 {name=l47 lab=mid_n}
C {lab_pin.sym} 620 200 0 0 {name=l48 lab=vss}
T {cascode unit, drawn apart like the ce} 630 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 200 0 0 {name=R1 w=4e-6 l=1.37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 170 0 0 {name=l49 lab=emitter_p1}
C {lab_pin.sym} 800 230 0 0 {name=l50 lab=vss}
T {ballast, 141 mv at 1.3 ma} 830 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 200 0 0 {name=R2 w=4e-6 l=1.37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 170 0 0 {name=l51 lab=emitter_p2}
C {lab_pin.sym} 1000 230 0 0 {name=l52 lab=vss}
T {ballast, 141 mv at 1.3 ma} 1030 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=R3 w=4e-6 l=1.37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 170 0 0 {name=l53 lab=emitter_p3}
C {lab_pin.sym} 1200 230 0 0 {name=l54 lab=vss}
T {ballast, 141 mv at 1.3 ma} 1230 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 200 0 0 {name=R4 w=4e-6 l=1.37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 170 0 0 {name=l55 lab=emitter_n1}
C {lab_pin.sym} 1400 230 0 0 {name=l56 lab=vss}
T {ballast, 141 mv at 1.3 ma} 1430 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R5 w=4e-6 l=1.37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l57 lab=emitter_n2}
C {lab_pin.sym} 0 430 0 0 {name=l58 lab=vss}
T {ballast, 141 mv at 1.3 ma} 30 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=R6 w=4e-6 l=1.37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 370 0 0 {name=l59 lab=emitter_n3}
C {lab_pin.sym} 200 430 0 0 {name=l60 lab=vss}
T {ballast, 141 mv at 1.3 ma} 230 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=C1 model=cap_cmim w=18.205e-6 l=18.205e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l61 lab=emitter_p1}
C {lab_pin.sym} 400 430 0 0 {name=l62 lab=emitter_n1}
T {ballast bypass, 2.7 ohm an emitter at 58 ghz} 430 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=C2 model=cap_cmim w=18.205e-6 l=18.205e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l63 lab=emitter_p2}
C {lab_pin.sym} 600 430 0 0 {name=l64 lab=emitter_n2}
T {ballast bypass, 2.7 ohm an emitter at 58 ghz} 630 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 400 0 0 {name=C3 model=cap_cmim w=18.205e-6 l=18.205e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l65 lab=emitter_p3}
C {lab_pin.sym} 800 430 0 0 {name=l66 lab=emitter_n3}
T {ballast bypass, 2.7 ohm an emitter at 58 ghz} 830 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 400 0 0 {name=C4 model=cap_cmim w=14.09e-6 l=14.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 370 0 0 {name=l67 lab=vcas}
C {lab_pin.sym} 1000 430 0 0 {name=l68 lab=vss}
T {cascode base decoupling, 9 ohm at 58 ghz} 1030 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=C5 model=cap_cmim w=14.09e-6 l=14.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l69 lab=vcas}
C {lab_pin.sym} 1200 430 0 0 {name=l70 lab=vss}
T {cascode base decoupling, 9 ohm at 58 ghz} 1230 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 400 0 0 {name=C6 model=cap_cmim w=14.09e-6 l=14.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 370 0 0 {name=l71 lab=vcas}
C {lab_pin.sym} 1400 430 0 0 {name=l72 lab=vss}
T {cascode base decoupling, 9 ohm at 58 ghz} 1430 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C7 model=cap_cmim w=14.09e-6 l=14.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l73 lab=vcas}
C {lab_pin.sym} 0 630 0 0 {name=l74 lab=vss}
T {cascode base decoupling, 9 ohm at 58 ghz} 30 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 600 0 0 {name=C8 model=cap_cmim w=14.09e-6 l=14.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 570 0 0 {name=l75 lab=vcas}
C {lab_pin.sym} 200 630 0 0 {name=l76 lab=vss}
T {cascode base decoupling, 9 ohm at 58 ghz} 230 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=C9 model=cap_cmim w=14.09e-6 l=14.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l77 lab=vcas}
C {lab_pin.sym} 400 630 0 0 {name=l78 lab=vss}
T {cascode base decoupling, 9 ohm at 58 ghz} 430 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=R7 w=2.85e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 0 {name=l79 lab=base_p}
C {lab_pin.sym} 600 630 0 0 {name=l80 lab=vb}
T {base termination, sets 160 mv drive} 630 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=R8 w=2.85e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 0 {name=l81 lab=base_n}
C {lab_pin.sym} 800 630 0 0 {name=l82 lab=vb}
T {base termination, sets 160 mv drive} 830 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 600 0 0 {name=C10 model=cap_cmim w=18.205e-6 l=18.205e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l83 lab=in_p}
C {lab_pin.sym} 1000 630 0 0 {name=l84 lab=feed_p}
T {input dc block, 5.5 ohm in the match} 1030 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=C11 model=cap_cmim w=18.205e-6 l=18.205e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l85 lab=in_n}
C {lab_pin.sym} 1200 630 0 0 {name=l86 lab=feed_n}
T {input dc block, 5.5 ohm in the match} 1230 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 600 0 0 {name=C12 model=cap_cmim w=4.16e-6 l=4.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 570 0 0 {name=l87 lab=in_p}
C {lab_pin.sym} 1400 630 0 0 {name=l88 lab=vss}
T {match shunt, 50 ohm side} 1430 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=C13 model=cap_cmim w=4.16e-6 l=4.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l89 lab=in_n}
C {lab_pin.sym} 0 830 0 0 {name=l90 lab=vss}
T {match shunt, 50 ohm side} 30 840 0 0 0.2 0.2 {}
C {coil.sym} 200 800 0 0 {name=L1 l=144p}
C {lab_pin.sym} 200 770 0 0 {name=l91 lab=feed_p}
C {lab_pin.sym} 200 830 0 0 {name=l92 lab=base_p}
T {match series arm, tunes out the base} 230 840 0 0 0.2 0.2 {}
C {coil.sym} 400 800 0 0 {name=L2 l=144p}
C {lab_pin.sym} 400 770 0 0 {name=l93 lab=feed_n}
C {lab_pin.sym} 400 830 0 0 {name=l94 lab=base_n}
T {match series arm, tunes out the base} 430 840 0 0 0.2 0.2 {}
C {coil.sym} 600 800 0 0 {name=L3 l=255p}
C {lab_pin.sym} 600 770 0 0 {name=l95 lab=vcc}
C {lab_pin.sym} 600 830 0 0 {name=l96 lab=collector_p}
T {collector tank, left inductive for the coupler} 630 840 0 0 0.2 0.2 {}
C {coil.sym} 800 800 0 0 {name=L4 l=255p}
C {lab_pin.sym} 800 770 0 0 {name=l97 lab=vcc}
C {lab_pin.sym} 800 830 0 0 {name=l98 lab=collector_n}
T {collector tank, left inductive for the coupler} 830 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 800 0 0 {name=R9 w=2.93e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 770 0 0 {name=l99 lab=vcc}
C {lab_pin.sym} 1000 830 0 0 {name=l100 lab=collector_p}
T {back termination, 55 to 60 ohm out} 1030 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 800 0 0 {name=R10 w=2.93e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 770 0 0 {name=l101 lab=vcc}
C {lab_pin.sym} 1200 830 0 0 {name=l102 lab=collector_n}
T {back termination, 55 to 60 ohm out} 1230 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 800 0 0 {name=C14 model=cap_cmim w=14.09e-6 l=14.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 770 0 0 {name=l103 lab=collector_p}
C {lab_pin.sym} 1400 830 0 0 {name=l104 lab=out_p}
T {output dc block, 9 ohm series} 1430 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=C15 model=cap_cmim w=14.09e-6 l=14.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l105 lab=collector_n}
C {lab_pin.sym} 0 1030 0 0 {name=l106 lab=out_n}
T {output dc block, 9 ohm series} 30 1040 0 0 0.2 0.2 {}
C {capa.sym} 200 1000 0 0 {name=Cwire_collector_p value=3f}
C {lab_pin.sym} 200 970 0 0 {name=l107 lab=collector_p}
C {lab_pin.sym} 200 1030 0 0 {name=l108 lab=vss}
C {capa.sym} 400 1000 0 0 {name=Cwire_base_p value=3f}
C {lab_pin.sym} 400 970 0 0 {name=l109 lab=base_p}
C {lab_pin.sym} 400 1030 0 0 {name=l110 lab=vss}
C {capa.sym} 600 1000 0 0 {name=Cwire_collector_n value=3f}
C {lab_pin.sym} 600 970 0 0 {name=l111 lab=collector_n}
C {lab_pin.sym} 600 1030 0 0 {name=l112 lab=vss}
C {capa.sym} 800 1000 0 0 {name=Cwire_base_n value=3f}
C {lab_pin.sym} 800 970 0 0 {name=l113 lab=base_n}
C {lab_pin.sym} 800 1030 0 0 {name=l114 lab=vss}
