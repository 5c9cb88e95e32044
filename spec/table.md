| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Carrier margin of the weakest output over its floor, typical corner | at least 0 | 5.8994 | dB | tt | 5.8994 | 5.8994 | met on the schematic |
| Carrier margin of the weakest output over its floor | at least 0 | 2.6879 | dB | ss_hot | 2.6879 | 7.1754 | met on the schematic |
| Output power of each copy at 58 GHz with -3 dBm input, differential | at least -4 | -1.3121 | dBm | ss_hot | -1.3121 | 3.1754 | met on the schematic |
| Amplitude imbalance between the I and Q copies, untrimmed | at least -0.3, at most 0.3 | 0.27719 | dB | tt, 3sigma of 30 samples | -0.26912 | 0.27719 | met on the schematic |
| Phase mismatch between the I and Q copies, untrimmed | at least -2, at most 2 | 1.4689 | deg | tt, 3sigma of 30 samples | -1.4419 | 1.4689 | met on the schematic |
| Isolation between splitter outputs at 58 GHz, output buffers attached | at most -15 | -20.012 | dB | ss_hot | -27.711 | -20.012 | met on the schematic |
| Output return loss from 56.5 to 60 GHz | at most -7 | -8.7022 | dB | ss_hot | -11.568 | -8.7022 | met on the schematic |
| PLL tap power at 58 GHz into 50 ohm | at least -10 | -4.4694 | dBm | ss_hot | -4.4694 | 2.3551 | met on the schematic |
| Supply power with the carrier at -3 dBm | at most 105 | 98.549 | mW | tt | 98.549 | 98.549 | met on the schematic |
| Model minus extracted transistors, output power at 58 GHz | at least -0.5, at most 0.5 | 0.22855 | dB | ff_cold | 0.10698 | 0.22855 | met on the schematic |
| Phase margin of the beta-helper loop in the bias mirror | at least 45 | 68.581 | deg | ff_cold | 68.581 | 77.593 | met on the schematic |
| Strongest output line with the carrier off, after a supply step | at most -40 | -78.772 | dBm | ss_hot | -82.78 | -78.772 | met on the schematic |
| Supply current settled after the supply ramps up | at most 500 | 227.92 | ns | ss_cold | 219.12 | 227.92 | met on the schematic |
| Output flatness from 56.5 to 60 GHz while the input rises from -5 to -1 dBm | at most 1.5 | 2.6001 | dB | ss_hot | 1.1087 | 2.6001 | missed on the schematic (stretch) |
| Isolation between splitter outputs at 58 GHz | at most -20 | -20.012 | dB | ss_hot | -27.711 | -20.012 | met on the schematic (stretch) |
| Highest collector-emitter voltage of any npn13G2 at -1 dBm input (model vce_max) | at most 1.6 | 1.4274 | V | ff_cold | 1.1405 | 1.4274 | met on the schematic |
| Highest collector-emitter voltage of any npn13G2 in both start-up orders | at most 1.6 | 1.4302 | V | ff_cold | 1.3593 | 1.4302 | met on the schematic |
| Strongest output line with the carrier off, with 30 pH in every cascode base and decoupling return | at most -40 | -78.771 | dBm | ss_hot | -82.786 | -78.771 | met on the schematic |
| Output power of the weaker copy with -5 dBm in, the low end of the drive range | at least -4 | -2.3819 | dBm | ss_hot | -2.3819 | 2.7207 | met on the schematic |
| PLL tap power with -5 dBm in | at least -10 | -5.4368 | dBm | ss_hot | -5.4368 | 1.9605 | met on the schematic |
| Output power of the weaker copy with every drawn line's inductance estimate doubled | at least -4 | -3.6384 | dBm | ss_hot | -3.6384 | 2.3851 | met on the schematic |
| PLL tap power with every drawn line's inductance estimate doubled | at least -10 | -6.0911 | dBm | ss_hot | -6.0911 | -2.0716 | met on the schematic |
| Output return loss from 56.5 to 60 GHz with every drawn line's inductance estimate doubled | at most -7 | -5.1011 | dB | ss_hot | -8.9714 | -5.1011 | missed on the schematic |
| Least real part of each copy's differential output impedance from 1 to 300 GHz | at least 0 | 0.68839 | ohm | ff_cold | 0.68839 | 2.0634 | met on the schematic |
| Highest iref pin voltage with the carrier on, against the 2.2 V source compliance of the datasheet | at most 2.2 | 2.0981 | V | ss_cold | 1.8813 | 2.0981 | met on the schematic |
