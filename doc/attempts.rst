Design attempts
===============

Written by ``make attempts`` (benches/attempts/run.py). Each attempt is the committed
design with the sed edits of its folder in benches/attempts, simulated on the schematic:
tran at tt with the 30 fixed-seed mismatch samples, tran at ss_hot, and the mismatch
budget at tt.

=====================  ====================  ===================  ============  ====================  =================  =======================
Attempt                Copy tt / ss_hot dBm  Tap tt / ss_hot dBm  Supply tt mW  Imbalance 3 sigma dB  Phase 3 sigma deg  Budget 3 sigma dB / deg
=====================  ====================  ===================  ============  ====================  =================  =======================
1-twelve-units         1.51 / -2.14          -6.18 / -10.83       100.2         0.432                 2.54               0.36 / 2.24
2-twenty-four-units    2.42 / -1.62          -6.25 / -12.07       102.4         0.163                 2.34               0.15 / 2.35
3-sixteen-units-7-ohm  -0.10 / -2.93         -4.49 / -8.46        98.4          0.323                 2.29               0.24 / 1.81
final                  -1.34 / -3.80         -3.50 / -7.39        99.3          0.259                 1.74               0.25 / 1.67
=====================  ====================  ===================  ============  ====================  =================  =======================
