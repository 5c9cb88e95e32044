Design failures
===============

Each entry gives what failed, its cause and the fix. The figures come from block benches run on
the schematic at 58 GHz while each cell was designed. Those benches are not kept in the project,
so only the whole-circuit figures of the README can be reproduced from it.

Input buffer output 8 dB short
   A 6 ohm base termination left the three-unit sides with about 52 mS of transconductance at
   58 GHz, a third of Ic/Vt, and the splitter outputs read -17.8 dBm. The termination was raised
   to 70 ohm (a base node near 40 ohm) and the input match recomputed, for about 160 mV of base
   drive.

Input buffer 0.9 to 2 dB short at the corners
   A 57 ohm back-termination took too much of the signal current. At 68 ohm the level rose by
   about 0.9 dB while the output impedance stayed 54 to 61 ohm.

Splitter isolation -19.5 dB at ff_cold
   The common port sees an inductive source (53 + j11 ohm) and Q 15 coils, which a plain
   100 ohm isonet does not balance. A 110 ohm resistor with 4 fF across it gives -22 dB.

Output buffer 4 dB short with five units a side
   An Nx=1 unit has re of 28.5 ohm and rbi of 82 ohm, both above its 1/gm, so a five-unit side
   gave about 0.09 S instead of 0.27 S, and -5.7 dBm with a 10 ohm base termination. Six units
   at 1.4 mA, a 15 ohm termination, a 120 ohm collector shunt, a 600 fF DC block and a 500 pH
   mid-cascode coil bring tt to -2.2 dBm in the block bench. The cell draws 16.7 mA, not 14 mA.

Output buffer base bias pulled to 0.82 V
   The input match gives a DC path from the splitter through the series coil and the base
   termination. The input buffer's output is DC-blocked, so the splitter carries no DC.

Output buffer amplitude imbalance 0.79 dB at 3 sigma (limit 0.3 dB), open
   The kit's area draw also scales re and rb of each unit, which dominate its emitter
   impedance, and the plan's budget counted the current draw only. A unit moves the gain by
   about 0.05 dB. Twelve units a side at 0.58 mA gave 0.36 dB at 3 sigma in a block bench, at
   a cost in phase. The mismatch rows stay open.

Output buffer phase mismatch 2.3 deg at 3 sigma (limit 2 deg), open
   Each cascode unit's junction capacitance sits on the 33 ohm collector node (about 0.1 deg a
   unit) and each CE unit's input capacitance on the 15 ohm base node (about 0.1 deg a unit).
   A 10 ohm base termination gave 0.41 deg sigma but -5.5 dBm out.

Bias follower too narrow
   At 10 to 120 um the follower's Vgs with body effect put the iref pin at 2.2 to 2.3 V at
   ss_cold, above the 2.2 V compliance. At 200 um it sits at 1.93 to 2.16 V.

Reference cascode overstressed when iref arrives first
   With vcc at 0 the reference cascode's base-collector junction is reverse-biased, so the pin
   rose toward vio and the cascode reached 3 V collector-emitter once vcc ramped. A diode from
   iref to vcas (an Nx=10 npn13G2) alone still let the cascode reach 1.56 to 1.67 V at hand-over.
   An hv nmos diode from iref to the cascode's emitter keeps it under 1.4 V. It carries
   0.06 to 0.39 mA of the reference current in normal operation, which leaves the mirrored
   currents unchanged because the reference unit still sinks all of iref.

Clamps that could not conduct enough
   The kit's dpantenna diodes and an hv pmos clamp (200 um needs 0.88 V at 0.25 mA when cold)
   were too weak in forward conduction.

Tap buffer cascode at 1.79 V
   The first tap output match (270 pH, 18 fF) presented about 600 ohm to the collector. 180 pH
   and 38 fF (about 200 ohm) keep the cascode at or under 1.29 V at every corner.

Tap dummy coupler unbalanced
   The first dummy (330 ohm, 13 fF) loaded cn with 0.55 + j2.47 mS against 0.24 + j3.16 mS at
   cp. 275 ohm with 33 fF, sized from the simulated input impedance, balances it at tt.
