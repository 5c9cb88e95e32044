v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 1 {name=p1 lab=in_p}
C {iopin.sym} -200 440 0 1 {name=p2 lab=in_n}
C {iopin.sym} 1600 -280 0 0 {name=p3 lab=out_p}
C {iopin.sym} 1600 360 0 0 {name=p4 lab=out_n}
C {iopin.sym} -200 20 0 1 {name=p5 lab=vb}
C {iopin.sym} -200 -300 0 1 {name=p6 lab=vcas}
C {iopin.sym} -200 -480 0 1 {name=p7 lab=vcc}
C {iopin.sym} -200 720 0 1 {name=p8 lab=vss}
C {lab_pin.sym} -100 80 0 0 {name=l1 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -100 -140 0 0 {name=Cmatch_p w=4.16e-6 l=4.16e-6 model=cap_cmim m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 80 -170 0 0 {name=Cdc_p w=18.205e-6 l=18.205e-6 model=cap_cmim m=1 spiceprefix=X}
C {coil.sym} 300 -140 3 0 {name=Lmatch_p l=144p}
C {lab_wire.sym} 268 -140 0 0 {name=l2 lab=feed_p}
C {sg13g2_pr/rppd.sym} 420 -80 0 0 {name=Rterm_p w=2.85e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -20 0 0 {name=l3 lab=vb}
C {capa.sym} 600 -60 0 0 {name=Cwire_base_p value=3f}
C {sg13g2_pr/npn13G2.sym} 740 -140 0 0 {name=Qamp_p[4:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_wire.sym} 510 -140 0 0 {name=l4 lab=base_p}
C {lab_pin.sym} 810 -140 0 1 {name=l5 lab=vss}
C {sg13g2_pr/rppd.sym} 760 -20 0 0 {name=Rballast_p[4:0] w=4e-6 l=0.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 760 -80 0 0 {name=l6 lab=e_p[4:0]}
C {sg13g2_pr/npn13G2.sym} 740 -300 0 0 {name=Qcas_p[4:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_wire.sym} 760 -220 0 0 {name=l7 lab=mid_p}
C {lab_pin.sym} 810 -300 0 1 {name=l8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 560 -240 0 0 {name=Cvcas_p[2:0] w=14.09e-6 l=14.09e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 560 -190 0 0 {name=l9 lab=vss}
C {coil.sym} 760 -420 0 0 {name=Ltank_p l=181p}
C {sg13g2_pr/rppd.sym} 1000 -420 0 0 {name=Rback_p w=2.4e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 880 -360 0 0 {name=l10 lab=collector_p}
C {capa.sym} 1160 -300 0 0 {name=Cwire_collector_p value=3f}
C {lab_pin.sym} 1160 -250 0 0 {name=l11 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 -330 0 0 {name=Cout_p w=14.09e-6 l=14.09e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} -140 160 0 0 {name=l12 lab=vcc}
C {lab_pin.sym} 480 340 0 0 {name=l13 lab=vcas}
C {sg13g2_pr/cap_cmim.sym} -100 500 0 0 {name=Cmatch_n w=4.16e-6 l=4.16e-6 model=cap_cmim m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 80 470 0 0 {name=Cdc_n w=18.205e-6 l=18.205e-6 model=cap_cmim m=1 spiceprefix=X}
C {coil.sym} 300 500 3 0 {name=Lmatch_n l=144p}
C {lab_wire.sym} 268 500 0 0 {name=l14 lab=feed_n}
C {sg13g2_pr/rppd.sym} 420 560 0 0 {name=Rterm_n w=2.85e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 620 0 0 {name=l15 lab=vb}
C {capa.sym} 600 580 0 0 {name=Cwire_base_n value=3f}
C {sg13g2_pr/npn13G2.sym} 740 500 0 0 {name=Qamp_n[4:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_wire.sym} 510 500 0 0 {name=l16 lab=base_n}
C {lab_pin.sym} 810 500 0 1 {name=l17 lab=vss}
C {sg13g2_pr/rppd.sym} 760 620 0 0 {name=Rballast_n[4:0] w=4e-6 l=0.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 760 560 0 0 {name=l18 lab=e_n[4:0]}
C {sg13g2_pr/npn13G2.sym} 740 340 0 0 {name=Qcas_n[4:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_wire.sym} 760 420 0 0 {name=l19 lab=mid_n}
C {lab_pin.sym} 810 340 0 1 {name=l20 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 560 400 0 0 {name=Cvcas_n[2:0] w=14.09e-6 l=14.09e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 560 450 0 0 {name=l21 lab=vss}
C {coil.sym} 760 220 0 0 {name=Ltank_n l=181p}
C {sg13g2_pr/rppd.sym} 1000 220 0 0 {name=Rback_n w=2.4e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 880 280 0 0 {name=l22 lab=collector_n}
C {capa.sym} 1160 340 0 0 {name=Cwire_collector_n value=3f}
C {lab_pin.sym} 1160 390 0 0 {name=l23 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 310 0 0 {name=Cout_n w=14.09e-6 l=14.09e-6 model=cap_cmim m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 -420 0 0 {name=Cdec[1:0] w=30e-6 l=30e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 200 -450 0 0 {name=l25 lab=vcc}
C {lab_pin.sym} 200 -390 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 -420 0 0 {name=Cdamp[11:0] w=30e-6 l=30e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 400 -450 0 0 {name=l27 lab=vcc}
C {sg13g2_pr/rppd.sym} 400 -360 0 0 {name=Rdamp w=20e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -330 0 0 {name=l28 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 -20 0 0 {name=Cbypass[4:0] w=18.205e-6 l=18.205e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1040 30 0 0 {name=l24 lab=e_n[4:0]}
N -200 -480 1000 -480 {}
N -200 -300 720 -300 {}
N -100 80 760 80 {}
N -100 -200 -100 -170 {}
N -100 -110 -100 80 {}
N -200 -200 80 -200 {}
N 80 -140 270 -140 {}
N 420 -50 420 -20 {}
N 600 -30 600 80 {}
N 330 -140 720 -140 {}
N 420 -140 420 -110 {}
N 600 -140 600 -90 {}
N 760 -140 810 -140 {}
N 760 -110 760 -50 {bus=true}
N 760 10 760 80 {}
N 760 -270 760 -170 {}
N 760 -300 810 -300 {}
N 560 -300 560 -270 {}
N 560 -210 560 -190 {}
N 760 -480 760 -450 {}
N 760 -390 760 -330 {}
N 1000 -480 1000 -450 {}
N 1000 -390 1000 -360 {}
N 760 -360 1400 -360 {}
N 1160 -360 1160 -330 {}
N 1160 -270 1160 -250 {}
N 1400 -300 1400 -280 {}
N 1400 -280 1600 -280 {}
N -140 160 1000 160 {}
N 480 340 720 340 {}
N -200 720 760 720 {}
N -100 440 -100 470 {}
N -100 530 -100 720 {}
N -200 440 80 440 {}
N 80 500 270 500 {}
N 420 590 420 620 {}
N 600 610 600 720 {}
N 330 500 720 500 {}
N 420 500 420 530 {}
N 600 500 600 550 {}
N 760 500 810 500 {}
N 760 530 760 590 {bus=true}
N 760 650 760 720 {}
N 760 370 760 470 {}
N 760 340 810 340 {}
N 560 340 560 370 {}
N 560 430 560 450 {}
N 760 160 760 190 {}
N 760 250 760 310 {}
N 1000 160 1000 190 {}
N 1000 250 1000 280 {}
N 760 280 1400 280 {}
N 1160 280 1160 310 {}
N 1160 370 1160 390 {}
N 1400 340 1400 360 {}
N 1400 360 1600 360 {}
N 760 -80 1040 -80 {bus=true}
N 1040 -80 1040 -50 {bus=true}
N 1040 10 1040 30 {bus=true}
T {input match to 50 ohm} -85 -95 0 0 0.2 0.2 {}
T {input dc block,
part of the match} 95 -125 0 0 0.2 0.2 {}
T {input match
to 50 ohm} 265 -125 0 0 0.2 0.2 {}
T {base termination 70 ohm,
the bases are driven about
6 vt at -3 dBm, so the stage
limits and flattens the level} 435 -15 0 0 0.2 0.2 {}
T {wire estimate} 615 -35 0 0 0.2 0.2 {}
T {ce unit near 1.5 mA, five a side} 860 -146 0 0 0.2 0.2 {}
T {ballast 62 ohm} 775 25 0 0 0.2 0.2 {}
T {cascode unit, one per ce unit} 860 -306 0 0 0.2 0.2 {}
T {vcas decoupling} 470 -345 0 0 0.2 0.2 {}
T {collector coil 181 pH, tuned below
58 GHz on purpose because it also
sets the 35 to 80 ohm output that the
splitters need for isolation; at 95 pH
(real near 62 GHz) iso_db is -15.3 dB} 530 -465 0 0 0.2 0.2 {}
T {collector shunt 83 ohm, the
back-termination of the splitters} 1150 -430 0 0 0.2 0.2 {}
T {wire estimate} 1175 -260 0 0 0.2 0.2 {}
T {output dc block} 1415 -265 0 0 0.2 0.2 {}
T {input match to 50 ohm} -85 545 0 0 0.2 0.2 {}
T {input dc block,
part of the match} 95 515 0 0 0.2 0.2 {}
T {input match
to 50 ohm} 265 515 0 0 0.2 0.2 {}
T {base termination 70 ohm,
the bases are driven about
6 vt at -3 dBm, so the stage
limits and flattens the level} 435 625 0 0 0.2 0.2 {}
T {wire estimate} 615 605 0 0 0.2 0.2 {}
T {ce unit near 1.5 mA, five a side} 860 494 0 0 0.2 0.2 {}
T {ballast 62 ohm} 775 665 0 0 0.2 0.2 {}
T {cascode unit, one per ce unit} 860 334 0 0 0.2 0.2 {}
T {vcas decoupling} 470 295 0 0 0.2 0.2 {}
T {collector coil 181 pH, tuned below
58 GHz on purpose because it also
sets the 35 to 80 ohm output that the
splitters need for isolation; at 95 pH
(real near 62 GHz) iso_db is -15.3 dB} 530 175 0 0 0.2 0.2 {}
T {collector shunt 83 ohm, the
back-termination of the splitters} 1150 210 0 0 0.2 0.2 {}
T {wire estimate} 1175 380 0 0 0.2 0.2 {}
T {output dc block} 1415 375 0 0 0.2 0.2 {}
T {ballast bypass,
differential only} 1055 15 0 0 0.2 0.2 {}
T {supply decoupling, one 1.35 pF unit
beside each collector coil for the
rectified and even-order current} 240 -440 0 0 0.2 0.2 {}
T {bond wire damping, 16.2 pF through
10 ohm, about 1.5 times sqrt(L/C) of the
0.5 nH wire against the macro's 10.8 pF
of plain decoupling} 440 -400 0 0 0.2 0.2 {}
