| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Carrier margin of the weakest output over its floor, typical corner | at least 0 | 5.8143 | dB | tt | 5.8143 | 5.8143 | met on the schematic |
| Carrier margin of the weakest output over its floor | at least 0 | 2.1629 | dB | ss_hot | 2.1629 | 7.3502 | met on the schematic |
| Output power of each copy at 58 GHz with -3 dBm input, differential | at least -4 | -1.8371 | dBm | ss_hot | -1.8371 | 3.3502 | met on the schematic |
| Amplitude imbalance between the I and Q copies, untrimmed | at least -0.3, at most 0.3 | 0.21636 | dB | tt, 3sigma of 30 samples | -0.20137 | 0.21636 | met on the schematic |
| Phase mismatch between the I and Q copies, untrimmed | at least -2, at most 2 | -1.7534 | deg | tt, 3sigma of 30 samples | -1.7534 | 1.3936 | met on the schematic |
| Isolation between splitter outputs at 58 GHz, output buffers attached | at most -15 | -17.971 | dB | ss_hot | -25.557 | -17.971 | met on the schematic |
| Output return loss from 56.5 to 60 GHz | at most -7 | -8.4357 | dB | ss_hot | -11.681 | -8.4357 | met on the schematic |
| PLL tap power at 58 GHz into 50 ohm | at least -10 | -6.4797 | dBm | ss_hot | -6.4797 | 1.8476 | met on the schematic |
| Supply power with the carrier at -3 dBm | at most 105 | 98.592 | mW | tt | 98.592 | 98.592 | met on the schematic |
| Model minus extracted transistors, output power at 58 GHz | at least -0.5, at most 0.5 | 0.21456 | dB | ff_cold | 0.09779 | 0.21456 | met on the schematic |
| Phase margin of the beta-helper loop in the bias mirror | at least 45 | 68.565 | deg | ff_cold | 68.565 | 77.443 | met on the schematic |
| Strongest output line with the carrier off, after a supply step | at most -40 | -78.675 | dBm | ss_hot | -82.676 | -78.675 | met on the schematic |
| Supply current settled after the supply ramps up | at most 500 | 228.34 | ns | ss_cold | 219.4 | 228.34 | met on the schematic |
| Output flatness from 56.5 to 60 GHz while the input rises from -5 to -1 dBm | at most 1.5 | 2.6404 | dB | ss_hot | 1.2142 | 2.6404 | missed on the schematic (stretch) |
| Isolation between splitter outputs at 58 GHz | at most -20 | -17.971 | dB | ss_hot | -25.557 | -17.971 | missed on the schematic (stretch) |
| Highest collector-emitter voltage of any npn13G2 at -1 dBm input (model vce_max) | at most 1.6 | 1.4065 | V | ff_cold | 1.136 | 1.4065 | met on the schematic |
| Highest collector-emitter voltage of any npn13G2 in both start-up orders | at most 1.6 | 1.4315 | V | ff_cold | 1.3593 | 1.4315 | met on the schematic |
| Strongest output line with the carrier off, with 30 pH in every cascode base and decoupling return | at most -40 | -78.673 | dBm | ss_hot | -82.679 | -78.673 | met on the schematic |
| Output power of the weaker copy with -5 dBm in, the low end of the drive range | at least -4 | -2.9087 | dBm | ss_hot | -2.9087 | 2.9176 | met on the schematic |
| PLL tap power with -5 dBm in | at least -10 | -7.5389 | dBm | ss_hot | -7.5389 | 1.3971 | met on the schematic |
| Output power of the weaker copy with every drawn line's inductance estimate doubled | at least -4 | -4.6557 | dBm | ss_hot | -4.6557 | 2.0764 | missed on the schematic |
| PLL tap power with every drawn line's inductance estimate doubled | at least -10 | -8.1012 | dBm | ss_hot | -8.1012 | -3.7098 | met on the schematic |
| Output return loss from 56.5 to 60 GHz with every drawn line's inductance estimate doubled | at most -7 | -4.8042 | dB | ss_hot | -8.2823 | -4.8042 | missed on the schematic |
| Least real part of each copy's differential output impedance from 1 to 300 GHz | at least 0 | 0.80607 | ohm | ff_cold | 0.80607 | 2.0494 | met on the schematic |
| Highest iref pin voltage with the carrier on, against the 2.2 V source compliance of the datasheet | at most 2.2 | 2.098 | V | ss_cold | 1.8812 | 2.098 | met on the schematic |
