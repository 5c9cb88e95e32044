| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Carrier margin of the weakest output over its floor, typical corner | at least 0 | 3.5504 | dB | tt | 3.5504 | 3.5504 | met on the schematic |
| Carrier margin of the weakest output over its floor | at least 0 | 0.70475 | dB | ss_hot | 0.70475 | 3.8754 | met on the schematic |
| Output power of each copy at 58 GHz with -3 dBm input, differential | at least -4 | -3.2952 | dBm | ss_hot | -3.2952 | -0.12458 | met on the schematic |
| Amplitude imbalance between the I and Q copies, untrimmed | at least -0.3, at most 0.3 | 0.2594 | dB | tt, 3sigma of 30 samples | -0.21217 | 0.2594 | met on the schematic |
| Phase mismatch between the I and Q copies, untrimmed | at least -2, at most 2 | -1.9271 | deg | tt, 3sigma of 30 samples | -1.9271 | 1.7539 | met on the schematic |
| Isolation between splitter outputs at 58 GHz, output buffers attached | at most -15 | -19.689 | dB | ss_hot | -31.827 | -19.689 | met on the schematic |
| Output return loss from 56.5 to 60 GHz | at most -7 | -7.7872 | dB | ss_cold | -8.9853 | -7.7872 | met on the schematic |
| PLL tap power at 58 GHz into 50 ohm | at least -10 | -7.7456 | dBm | ss_hot | -7.7456 | -2.3363 | met on the schematic |
| Supply power with the carrier at -3 dBm | at most 105 | 99.352 | mW | tt | 99.352 | 99.352 | met on the schematic |
| Model minus extracted transistors, output power at 58 GHz | at least -0.5, at most 0.5 | 0.15737 | dB | ff_cold | 0.063042 | 0.15737 | met on the schematic |
| Phase margin of the beta-helper loop in the bias mirror | at least 45 | 68.121 | deg | ff_cold | 68.121 | 84.155 | met on the schematic |
| Strongest output line with the carrier off, after a supply step | at most -40 | -117.35 | dBm | ff_cold | -119.42 | -117.35 | met on the schematic |
| Supply current settled after the supply ramps up | at most 500 | 228.51 | ns | ss_cold | 219.95 | 228.51 | met on the schematic |
| Output flatness from 56.5 to 60 GHz while the input rises from -5 to -1 dBm | at most 1.5 | 2.3742 | dB | ss_hot | 1.5954 | 2.3742 | missed on the schematic (stretch) |
| Isolation between splitter outputs at 58 GHz | at most -20 | -19.689 | dB | ss_hot | -31.827 | -19.689 | missed on the schematic (stretch) |
| Highest collector-emitter voltage of any npn13G2 at -1 dBm input (model vce_max) | at most 1.6 | 1.4594 | V | ff_cold | 1.2238 | 1.4594 | met on the schematic |
| Highest collector-emitter voltage of any npn13G2 in both start-up orders | at most 1.6 | 1.4307 | V | ff_cold | 1.3607 | 1.4307 | met on the schematic |
| Strongest output line with the carrier off, with 30 pH in every cascode base and decoupling return | at most -40 | -99.032 | dBm | tt | -104.35 | -99.032 | met on the schematic |
| Highest iref pin voltage with the carrier on, against the 2.2 V source compliance of the datasheet | at most 2.2 | 2.111 | V | ss_cold | 1.8746 | 2.111 | met on the schematic |
