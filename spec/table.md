| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Carrier margin of the weakest output over its floor, typical corner | at least 0 | 2.1138 | dB | tt | 2.1138 | 2.1138 | met on the schematic |
| Carrier margin of the weakest output over its floor | at least 0 | -1.446 | dB | ss_hot | -1.446 | 4.6124 | missed on the schematic |
| Output power of each copy at 58 GHz with -3 dBm input, differential | at least -4 | -5.446 | dBm | ss_hot | -5.446 | 0.61242 | missed on the schematic |
| Amplitude imbalance between the I and Q copies, untrimmed | at least -0.3, at most 0.3 | 0.73877 | dB | tt, 3sigma of 30 samples | -0.70782 | 0.73877 | missed on the schematic |
| Phase mismatch between the I and Q copies, untrimmed | at least -2, at most 2 | 2.5412 | deg | tt, 3sigma of 30 samples | -2.3578 | 2.5412 | missed on the schematic |
| Isolation between splitter outputs at 58 GHz, output buffers attached | at most -15 | -21.577 | dB | ss_hot | -30.363 | -21.577 | met on the schematic |
| Output return loss from 56.5 to 60 GHz | at most -7 | -9.1895 | dB | ss_cold | -10.762 | -9.1895 | met on the schematic |
| PLL tap power at 58 GHz into 50 ohm | at least -10 | -10.392 | dBm | ss_hot | -10.392 | -3.532 | missed on the schematic |
| Supply power with the carrier at -3 dBm | at most 105 | 89.094 | mW | tt | 89.094 | 89.094 | met on the schematic |
| Model minus extracted transistors, output power at 58 GHz | at least -0.5, at most 0.5 |  | dB |  |  |  | not measured |
| Phase margin of the beta-helper loop in the bias mirror | at least 45 | 74.171 | deg | ff_cold | 74.171 | 83.786 | met on the schematic |
| Strongest output line with the carrier off, after a supply step | at most -40 | -107.99 | dBm | ff_cold | -110.1 | -107.99 | met on the schematic |
| Supply current settled after the supply ramps up | at most 500 | 222.51 | ns | ss_cold | 215.39 | 222.51 | met on the schematic |
| Output flatness from 56.5 to 60 GHz while the input rises from -5 to -1 dBm | at most 1.5 |  | dB |  |  |  | not measured (stretch) |
| Isolation between splitter outputs at 58 GHz | at most -20 | -21.577 | dB | ss_hot | -30.363 | -21.577 | met on the schematic (stretch) |
| Highest collector-emitter voltage of any npn13G2 at -1 dBm input (model vce_max) | at most 1.6 | 1.3573 | V | ff_cold | 1.17 | 1.3573 | met on the schematic |
| Highest collector-emitter voltage of any npn13G2 in both start-up orders | at most 1.6 | 1.4305 | V | ff_cold | 1.3644 | 1.4305 | met on the schematic |
| Strongest output line with the carrier off, with 30 pH in every cascode base and decoupling return | at most -40 | -108 | dBm | ff_cold | -108.99 | -108 | met on the schematic |
