v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -60 0 1 {name=p1 lab=in_p}
C {iopin.sym} -200 760 0 1 {name=p2 lab=in_n}
C {iopin.sym} -200 -160 0 1 {name=p3 lab=b_p}
C {iopin.sym} -200 660 0 1 {name=p4 lab=b_n}
C {iopin.sym} 1640 -240 0 0 {name=p5 lab=m_p}
C {iopin.sym} 1640 580 0 0 {name=p6 lab=m_n}
C {iopin.sym} 1640 -400 0 0 {name=p7 lab=c_p}
C {iopin.sym} 1640 420 0 0 {name=p8 lab=c_n}
C {iopin.sym} 1640 -540 0 0 {name=p9 lab=out_p}
C {iopin.sym} 1640 280 0 0 {name=p10 lab=out_n}
C {iopin.sym} 1640 860 0 0 {name=p11 lab=tail}
C {iopin.sym} -200 40 0 1 {name=p12 lab=vb}
C {iopin.sym} -200 -320 0 1 {name=p13 lab=vcas}
C {iopin.sym} -200 -560 0 1 {name=p14 lab=vcc}
C {iopin.sym} -200 980 0 1 {name=p15 lab=vss}
C {lab_pin.sym} -60 160 0 0 {name=l1 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -60 0 0 0 {name=Cmatch_p w=8e-6 l=8e-6 model=cap_cmim m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 200 -100 0 0 {name=Rterm_p w=34e-6 l=0.515e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -50 0 0 {name=l2 lab=vb}
C {capa.sym} 420 -60 0 0 {name=Cwire_b_p value=3f}
C {sg13g2_pr/npn13G2.sym} 740 -160 0 0 {name=Qamp_p[12:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 810 -160 0 1 {name=l3 lab=vss}
C {sg13g2_pr/rppd.sym} 760 -40 0 0 {name=Rballast_p[12:0] w=1.5e-6 l=1.16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 760 -100 0 0 {name=l4 lab=e_p[12:0]}
C {lab_pin.sym} 760 20 0 0 {name=l5 lab=tail}
C {sg13g2_pr/npn13G2.sym} 740 -320 0 0 {name=Qcas_p[4:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 810 -320 0 1 {name=l6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 560 -260 0 0 {name=Cvcas_p[4:0] w=20e-6 l=20e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 560 -210 0 0 {name=l7 lab=vss}
C {capa.sym} 1400 -180 0 0 {name=Cwire_m_p value=3f}
C {lab_pin.sym} 1400 -130 0 0 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 760 -480 2 0 {name=Rload_p w=6e-6 l=2.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {capa.sym} 1150 -340 0 0 {name=Cwire_c_p value=4f}
C {lab_pin.sym} 1150 -290 0 0 {name=l9 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 -470 0 0 {name=Cblock_p w=8e-6 l=8e-6 model=cap_cmim m=1 spiceprefix=X}
C {capa.sym} 1480 -480 0 0 {name=Cwire_out_p value=2f}
C {lab_pin.sym} 1480 -430 0 0 {name=l10 lab=vss}
C {lab_pin.sym} -140 260 0 0 {name=l11 lab=vcc}
C {lab_pin.sym} 480 500 0 0 {name=l12 lab=vcas}
C {sg13g2_pr/cap_cmim.sym} -60 820 0 0 {name=Cmatch_n w=8e-6 l=8e-6 model=cap_cmim m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 200 720 0 0 {name=Rterm_n w=34e-6 l=0.515e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 770 0 0 {name=l13 lab=vb}
C {capa.sym} 420 760 0 0 {name=Cwire_b_n value=3f}
C {sg13g2_pr/npn13G2.sym} 740 660 0 0 {name=Qamp_n[12:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 810 660 0 1 {name=l14 lab=vss}
C {sg13g2_pr/rppd.sym} 760 780 0 0 {name=Rballast_n[12:0] w=1.5e-6 l=1.16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 760 720 0 0 {name=l15 lab=e_n[12:0]}
C {capa.sym} 1000 920 0 0 {name=Cwire_tail value=5f}
C {sg13g2_pr/npn13G2.sym} 740 500 0 0 {name=Qcas_n[4:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 810 500 0 1 {name=l16 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 560 560 0 0 {name=Cvcas_n[4:0] w=20e-6 l=20e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 560 610 0 0 {name=l17 lab=vss}
C {capa.sym} 1400 640 0 0 {name=Cwire_m_n value=3f}
C {lab_pin.sym} 1400 690 0 0 {name=l18 lab=vss}
C {sg13g2_pr/rppd.sym} 760 340 2 0 {name=Rload_n w=6e-6 l=2.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {capa.sym} 1150 480 0 0 {name=Cwire_c_n value=4f}
C {lab_pin.sym} 1150 530 0 0 {name=l19 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 350 0 0 {name=Cblock_n w=8e-6 l=8e-6 model=cap_cmim m=1 spiceprefix=X}
C {capa.sym} 1480 340 0 0 {name=Cwire_out_n value=2f}
C {lab_pin.sym} 1480 390 0 0 {name=l20 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1060 -40 0 0 {name=Cbypass[12:0] w=9e-6 l=9e-6 model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1060 20 0 0 {name=l21 lab=e_n[12:0]}
N -200 -560 760 -560 {}
N -200 -320 720 -320 {}
N -60 160 420 160 {}
N -200 -60 -60 -60 {}
N -60 -60 -60 -30 {}
N -60 30 -60 160 {}
N 200 -70 200 -50 {}
N 420 -30 420 160 {}
N -200 -160 720 -160 {}
N 200 -160 200 -130 {}
N 420 -160 420 -90 {}
N 760 -160 810 -160 {}
N 760 -130 760 -70 {bus=true}
N 760 -10 760 20 {}
N 760 -290 760 -190 {}
N 760 -240 1640 -240 {}
N 760 -320 810 -320 {}
N 560 -320 560 -290 {}
N 560 -230 560 -210 {}
N 1400 -240 1400 -210 {}
N 1400 -150 1400 -130 {}
N 760 -560 760 -510 {}
N 760 -450 760 -350 {}
N 760 -400 1300 -400 {}
N 1300 -400 1640 -400 {}
N 1150 -400 1150 -370 {}
N 1150 -310 1150 -290 {}
N 1300 -440 1300 -400 {}
N 1300 -500 1300 -540 {}
N 1300 -540 1640 -540 {}
N 1480 -540 1480 -510 {}
N 1480 -450 1480 -430 {}
N -140 260 760 260 {}
N 480 500 720 500 {}
N -200 980 1000 980 {}
N -200 760 -60 760 {}
N -60 760 -60 790 {}
N -60 850 -60 980 {}
N 200 750 200 770 {}
N 420 790 420 980 {}
N -200 660 720 660 {}
N 200 660 200 690 {}
N 420 660 420 730 {}
N 760 660 810 660 {}
N 760 690 760 750 {bus=true}
N 760 810 760 860 {}
N 760 860 1640 860 {}
N 1000 860 1000 890 {}
N 1000 950 1000 980 {}
N 760 530 760 630 {}
N 760 580 1640 580 {}
N 760 500 810 500 {}
N 560 500 560 530 {}
N 560 590 560 610 {}
N 1400 580 1400 610 {}
N 1400 670 1400 690 {}
N 760 260 760 310 {}
N 760 370 760 470 {}
N 760 420 1300 420 {}
N 1300 420 1640 420 {}
N 1150 420 1150 450 {}
N 1150 510 1150 530 {}
N 1300 380 1300 420 {}
N 1300 320 1300 280 {}
N 1300 280 1640 280 {}
N 1480 280 1480 310 {}
N 1480 370 1480 390 {}
N 760 -100 1060 -100 {bus=true}
N 1060 -100 1060 -70 {bus=true}
N 1060 -10 1060 20 {bus=true}
T {input match shunt with the
22 pH coil and its 30 pH line} -45 40 0 0 0.2 0.2 {}
T {the match coil from in_p
to b_p is outside the cell} -185 -120 0 0 0.2 0.2 {}
T {base termination 6 ohm, keeps
the ce units' input capacitance
off the phase} 215 -45 0 0 0.2 0.2 {}
T {wire estimate} 435 -35 0 0 0.2 0.2 {}
T {ce unit, thirteen a side near 0.6 mA, the
count that balances phase against amplitude
mismatch at this side current (make draws)} 860 -166 0 0 0.2 0.2 {}
T {ballast 246 ohm,
about 148 mV at 0.6 mA} 775 5 0 0 0.2 0.2 {}
T {cascode unit, five a side near 1.6 mA,
with the mid coil and the load tuning
their phase term is near its null} 860 -326 0 0 0.2 0.2 {}
T {vcas return beside each cascode base, 600 fF} 400 -365 0 0 0.2 0.2 {}
T {wire estimate} 1415 -160 0 0 0.2 0.2 {}
T {collector shunt 100 ohm, the dc block and
the load coil lift the 50 ohm port to it, and
at this tuning the cascode units' collector
capacitance leaves the phase nearly alone} 800 -510 0 0 0.2 0.2 {}
T {wire estimate} 1165 -320 0 0 0.2 0.2 {}
T {dc block to the mixer,
about 100 fF, the series arm
of the output match} 1160 -470 0 0 0.2 0.2 {}
T {wire estimate} 1495 -460 0 0 0.2 0.2 {}
T {input match shunt with the
22 pH coil and its 30 pH line} -45 860 0 0 0.2 0.2 {}
T {the match coil from in_n
to b_n is outside the cell} -185 700 0 0 0.2 0.2 {}
T {base termination 6 ohm, keeps
the ce units' input capacitance
off the phase} 215 775 0 0 0.2 0.2 {}
T {wire estimate} 435 785 0 0 0.2 0.2 {}
T {ce unit, thirteen a side near 0.6 mA, the
count that balances phase against amplitude
mismatch at this side current (make draws)} 860 654 0 0 0.2 0.2 {}
T {ballast 246 ohm,
about 148 mV at 0.6 mA} 775 825 0 0 0.2 0.2 {}
T {wire estimate} 1015 945 0 0 0.2 0.2 {}
T {cascode unit, five a side near 1.6 mA,
with the mid coil and the load tuning
their phase term is near its null} 860 494 0 0 0.2 0.2 {}
T {vcas return beside each cascode base, 600 fF} 400 455 0 0 0.2 0.2 {}
T {wire estimate} 1415 660 0 0 0.2 0.2 {}
T {collector shunt 100 ohm, the dc block and
the load coil lift the 50 ohm port to it, and
at this tuning the cascode units' collector
capacitance leaves the phase nearly alone} 800 310 0 0 0.2 0.2 {}
T {wire estimate} 1165 500 0 0 0.2 0.2 {}
T {dc block to the mixer,
about 100 fF, the series arm
of the output match} 1160 350 0 0 0.2 0.2 {}
T {wire estimate} 1495 360 0 0 0.2 0.2 {}
T {ballast bypass, differential
only, one per p/n pair} 1075 0 0 0 0.2 0.2 {}
