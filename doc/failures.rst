Design failures
===============

Each entry gives what failed, its cause and the fix. Figures are from block benches at 58 GHz on
the schematic unless stated otherwise.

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
