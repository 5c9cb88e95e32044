Design failures
===============

Each entry gives what failed, its cause and the fix. The entries up to the bias follower come
from block benches of the first circuit that are not kept in the project. From the output
buffer's mismatch on, the figures come from whole-circuit runs, on the schematic unless the
entry says extracted. ``make attempts``, ``make nodes`` and ``make budget`` repeat those of the
attempts, the node readings and the budget. The others are marked (design run): they come from
runs of intermediate netlists that no target repeats.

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

Output buffer amplitude imbalance 0.79 dB and phase mismatch 2.3 deg at 3 sigma
   The first buffer had six Nx=1 CE units a side at 1.38 mA. The kit's area draw scales each
   unit's re and rb, which then exceed its 1/gm, so one unit moved a copy by 0.05 dB a sigma.
   Each CE unit's base-collector capacitance and each cascode unit's collector capacitance moved
   it by about 0.1 deg. Four recorded attempts followed. ``make attempts`` reruns each of them
   on the schematic and writes its figures to the attempts page (doc/attempts.rst). The
   schematic core carries no wire estimates since the core was drawn, and the last attempt's
   100 pH load coils suit the extracted collector lines, so its schematic copies read lower
   than the extracted ones.

   1. Twelve CE units a side near 0.75 mA with six cascodes, 15 ohm termination and the first
      circuit's other blocks. The budget's amplitude term fell to 0.36 dB at 3 sigma, but the
      30 samples still gave 0.43 dB and 2.54 deg, the tap missed -10 dBm at ss_hot
      (-10.83 dBm) and the supply came to 100.2 mW.
   2. Twenty-four units a side near 0.45 mA. The amplitude fell to 0.16 dB, and the phase rose
      to 2.34 deg, because every instance's base-collector capacitance is drawn on its own,
      so that term grows with the square root of the count. A unit's phase term comes mostly
      from cjep, cjc and cbco, with the mid node swinging about twice the base, and not from
      the base node's input capacitance. The tap fell to -12.07 dBm at ss_hot.
   3. Sixteen units a side near 0.52 mA, five cascodes and a 7 ohm termination, with a
      temperature-rising bias reference (rsil ballast), a four-unit input buffer and a 3.8 um
      tap coupler for the corners. Copies and tap held at ss_hot (-2.93 and -8.46 dBm). The
      budget predicted 0.24 dB and 1.81 deg, the 30 samples gave 0.32 dB and 2.29 deg.
   4. The same buffer with a 6 ohm termination, 320 ohm ballasts (0.47 mA a unit) and a
      five-unit input buffer, whose extra drive pays for the lower termination. The schematic
      gives 0.26 dB and 1.74 deg from the 30 samples, and the extracted core 0.26 dB and
      1.93 deg in the sign-off run, both within the limits with little margin.

Collector tank of the input buffer below 58 GHz
   The 255 pH collector coil put the node's reactance to zero near 49 GHz. Retuned to 95 pH
   (55.6 GHz with five units), the coil also moved the output impedance that the splitters
   see, and iso_db fell to -12.1 dB at ff_cold. The coil is 181 pH, with the reason beside it,
   and ``make nodes`` gives both readings.

Mid-cascode coil without a job
   At 500 pH the coil moved the mid node by about 1 %. Without a coil the node reads
   45.9 + j10.3 mS differentially at 58 GHz on the extracted core, so the cascode inputs set
   it. On the schematic a 400 pH coil, near resonance, raised the cascode units' phase term
   from 0.015 to 0.043 deg a sigma (design run). 1 nH cancels a quarter of the susceptance
   and stays within the phase budget.

Tap buffer cascode at 1.58 V with the larger coupler
   The 3.8 um coupler raised the tap by 4 dB at ss_hot, and at ff_cold with -1 dBm in the tap
   cascode reached 1.58 V against the 1.6 V limit (design run). A 150 pH collector coil in place of
   180 pH brought it to 1.49 V and left the tap at -7.7 dBm at ss_hot.

Return loss -4.7 dB on the extracted core
   The drawn collector lines add about 48 fF to each output collector, and with the 200 pH
   load coil the return loss fell to -4.7 dB at ss_cold and the copies lost 0.9 dB at tt (design run).
   A 100 pH coil resonates the added capacitance, and a 90 ohm collector shunt in place of
   105 ohm brings the return loss to -7.8 dB at ss_cold, at a cost of 0.5 dB of output.

Operating points lost at ss_hot
   With the rsil reference the loop deck found no operating point at ss_hot (timestep too small
   in the transient fallback), and on the extracted core the startup deck stopped at 210 ns,
   just after the late reference arrives, with a timestep too small in an input buffer unit
   (design runs). A 1 Tohm shunt on every node (the ngspice option rshunt, set for every run of
   the configuration) mends the loop deck and ss_hot. The crossed corner skew_hot still
   stopped the startup deck, and gear integration in that deck mends it there too.

Copies under -4 dBm at two crossed corners
   ``make crossed`` gave -5.33 dBm with the HBTs at wcs and the resistors and capacitors at bcs,
   hot at 1.71 V, because the rppd base terminations and collector shunts fall 10 % and the tuned
   networks move up with the capacitors. It gave -4.22 dBm at ss_hot with the reference's rsil at
   wcs against the units' rppd at bcs, because every mirrored current rose about 27 % and the
   cascodes ran past ikf. The reference ballast is now the CE unit's own rppd, so one resistor
   type sets every mirror ratio, and the output match and the input buffer make up the gain that
   the rsil step gave hot (below). signoff/crossed.toml gives -3.73 and -3.76 dBm at those
   corners.

Copies short at -5 dBm and at the crossed corners without the rsil step
   With the reference on rppd the currents are flat with temperature and a copy lost about
   1.1 dB at ss_hot, with -3.30 dBm to spare before. The 90 ohm collector shunt took a third of
   each output stage's signal current. Each attempt below is on the extracted core, and its
   budget is the CE and cascode classes of ``make budget`` (design runs). Attempts 1 to 3 ran
   with provisional line estimates (match 20, load 15, mid and tail 10 pH), attempt 1 from an
   ideal supply, and attempts 4 and 5 with the bond wire, 4 first on the provisional estimates.

   1. A 150 ohm shunt with a 47 fF DC block, so that the block and the load coil lift the 50 ohm
      port to the shunt. A copy at ss_hot rose to -1.76 dBm, and
      -2.70 dBm with -5 dBm in, but the 30 samples gave 0.33 dB and 2.75 deg. The budget put
      the CE units' term at 0.096 deg a sigma against 0.064 deg before: the higher collector
      impedance raises the cascode's input impedance, so the CE units' mid node swings more and
      their base-collector capacitance weighs more.
   2. The old 90 ohm shunt and 600 fF block with the input buffer's units at 1.1 mA: 1.62 deg
      predicted, but -4.21 dBm at ss_hot, which misses the binding row.
   3. A 115 ohm shunt and a 100 fF block with seven cascode units a side: the CE term fell to
      0.066 deg, but the added collector capacitance moved the output match off the cascode
      units' null (0.063 to 0.082 deg a unit) and the return loss to -5.5 to -6.8 dB.
   4. The same shunt with five cascode units: 1.71 deg predicted, 1.84 deg from the 30 samples,
      -2.80 dBm at ss_hot. On the drawn feed lines the collector gained 20 fF and the return loss
      fell to -6.5 dB, and a 6 um block that mends it raised the phase to 2.30 deg predicted.
   5. A 100 ohm shunt, an 8 um block and a 50 pH load coil, with the input buffer's units near
      1.5 mA and its back-termination raised to 83 ohm: 1.81 deg predicted, 1.75 deg from the
      sign-off's 30 samples, -1.84 dBm at ss_hot, -2.91 dBm with -5 dBm in, -8.44 dB of return
      loss, 98.6 mW at tt. This is the design.

   The larger input-buffer drive first took the tap cascode to 1.97 V at ff_cold with -1 dBm in.
   A 4 um coupler and an 8 um tap DC block, which transforms the tap load less, hold it at
   1.41 V.

Phase mismatch held only on the sign-off draw
   The sixteen-unit buffer read 1.75 deg on the sign-off draw but 1.99 deg pooled over 210
   samples, so about half of fresh draws of 30 would fail the 2 deg row, while amplitude pooled
   0.22 dB. The CE units carry about 90 % of the phase variance. More cascode units raise the
   cascode term (1.53, 1.81 and 2.17 deg for 5, 8 and 10 units, schematic buffer), so margin was
   moved from amplitude to phase with fewer CE units at the same side current. The aim was phase
   at most 1.8 deg and amplitude at most 0.27 dB, each pooled over the sign-off draw and four more
   draws of 30 at tt (``make draws``). Three attempts on the extracted core, the first two design
   runs of the draws:

   ==========================================================  ===============  ============
   Attempt                                                      Amplitude, dB    Phase, deg
   ==========================================================  ===============  ============
   sixteen units, 0.49 mA, 7 um match shunt, 36 pH coil         0.22 (210)       1.99 (210)
   1. fourteen units, 0.54 mA, 8 um shunt, 36 pH coil           0.267            1.953
   2. thirteen units, 0.57 mA, 8 um shunt, 36 pH coil           0.293            1.621
   3. thirteen units, 0.60 mA, 8 um shunt, 22 pH coil           0.276            1.663
   ==========================================================  ===============  ============

   Fourteen units left the phase where it was. Thirteen units meet the phase aim and cost a third
   more amplitude spread, as the single-unit runs had measured. The third attempt restores the
   side current (246 ohm ballasts) and retunes the match for its gain (``make match``), and
   lands: its budget puts 88 % of the amplitude variance and 96 % of the phase variance on the
   CE units (``make budget``), and the passives that could still be drawn larger hold under
   10 % of the amplitude variance. The amplitude aim is missed by 0.006 dB, one draw of the five
   (seed 6151) reads 0.309 dB, and the sign-off draw reads 0.277 dB and 1.469 deg. The row
   phase_draws stands in signoff/pending.

Isolation fault that the redrawn core could not draw
   The planted isonet fault typed the isolation resistor ten times too wide. In the redrawn
   core a 40 um rppd reaches the match capacitors beside it and shorts the gate and vcc ports
   to the substrate, so the core could not be extracted and the fault would not have been
   caught. The slip is now four times too wide (16 um), which the core draws, and iso_db reads
   -7.5 dB at tt against the -15 dB limit (design run).

Copies and return loss with the line estimates doubled
   Doubling every line estimate adds 32 pH to each match coil and 28.5 pH to each load coil. At
   ss_hot the weaker copy then reads -4.66 dBm and the return loss -4.80 dB. The same run on
   three other output matches (design runs at ss_hot): a 115 ohm shunt with an 8 um block gives
   -4.19 dBm and -3.74 dB, but -6.5 dB of return loss with the estimates as drawn; with a 6 um
   block -4.34 dBm and -3.43 dB; a 90 ohm shunt -4.94 dBm and -5.44 dB. The 6 ohm base node
   makes the input match steep in its series inductance, and the return loss moves about 0.13 dB
   a picohenry of load line. Shorter lines need the coils to land nearer the rows than the
   core's edge allows. Both rows stand in signoff/pending.

   The thirteen-unit buffer's smaller base-row capacitance takes a smaller match coil. With the
   8 um shunt and 22 pH (``make match``) a copy reads -3.64 dBm at ss_hot with the estimates
   doubled, which meets the row, and -1.31 dBm as drawn. The return loss with the estimates
   doubled reads -5.10 dB at ss_hot and stays open, because the load coil and its line were not
   changed.

Feed lines of the drawn core in no bench
   Magic extracts capacitance only, and each match coil landed at the core's edge with an
   85 um Metal4 strip to a 175 um base row fed from one end, about 265 pH that no bench saw.
   The core is redrawn so that each port sits on the edge over the middle of its half and a
   straight trunk runs to a feed bar that taps its row at four points, no unit more than 22 um
   from a tap. The layout script writes each line's straight-bar estimate to
   build/layout/lines.spice (match 32.0 pH, load 28.5 pH, mid 37.7 pH, tail 51.0 pH), the top
   level puts them in series with the coils, and the coils are retuned around them. Drawing it
   met five rule and netlist faults:

   1. Magic centres its TopVia1 array with a 0.15 um border, which left under 0.42 um of
      enclosure (TV1.d) on some box sizes. Via areas are now whole numbers of 0.84 um pitches.
   2. A 2.0 um via box got no TopVia2 cut, so the mid port floated (LVS, and -9.7 dBm). Via feet
      are now at least 2.2 um.
   3. The decoupling's TopMetal2 exceeded 30 um (Slt.c.TM2) and the wide-line spacing (TM2.bR).
      It is now one strip a column, 5 um apart, with Metal5 only where units sit (Slt.c.M5).
   4. The DC block's plate split the top row's vss plane, which left caps tied to vss only
      through the substrate (LVS). A Metal4 line now joins the cascodes' ties.
   5. Two-level feed trees on neighbouring metals added about 16 fF base to mid and 16 fF base
      to tail, and the core bench fell to -8.2 dBm at ss_hot. One-level bars on separate
      metals, a vcas shield under the match trunk and wider trunk spacing give -6.1 dBm.

   The bars' capacitance raised each collector from 48 to 68 fF and each base from 84 to 96 fF,
   so the drawn core alone reads 0.2 to 0.6 dB lower than the old one (``signoff run
   signoff/core.toml``), and the output match was retuned (below).

TopMetal1 notch beside the larger match shunt
   The 8 um match shunt, placed where the 7 um one was, brought its top plate 1.2 um from the
   splitter port's strip on both sides of the link between them, a notch under the 1.64 um of
   TM1.b. The shunt is now placed from its size, its plate 1.7 um from the strip.

Centre unit shorted to the tail with thirteen units
   The Metal4 strip that joins both halves' tail across the axis runs down the row's centre,
   between two units when the count is even. With thirteen it landed on the centre unit's
   emitter stack, and LVS found that unit's ballast shorted in both buffers. The strip moves half
   a pitch over when the count is odd.

Supply fed from an ideal source
   The benches fed vcc from an ideal source and the macro had no decoupling, so that source was
   the AC ground between every block. With 0.5 nH and 0.2 ohm of bond wire, vcc carried 35 mV
   of carrier at tt and the tap fell 1.1 dB. Every bench now feeds vcc through the wire, and the
   macro has 2.7 pF beside each stage that draws RF current (input buffer, tap buffer, each
   output buffer). With that plain decoupling alone the wire rang near 1.9 GHz (27 ohm peak) and
   quiet read -39.2 dBm at ss_hot and -39.4 dBm at ss_cold, still ringing in the last
   nanosecond, and the carrier's turn-on read supply power 0.85 mW high at tt (design runs). A
   damped branch of 16.2 pF through 10 ohm, about 1.5 times sqrt(L/C), takes the peak to about
   9 ohm and quiet to -63.5 dBm, and the tap then loses at most 0.16 dB against an ideal supply
   (schematic core, ss_hot). The wire's DC drop, 12 mV at 58 mA, costs 0.1 dB of copy at
   ss_hot, which no decoupling recovers.

Base termination and first ballast under the rppd length rule
   A 0.41 um ballast and a 0.485 um termination are shorter than the kit's 0.5 um minimum
   (Rppd.e), so the drawn core could not pass DRC and LVS together. Every rppd in the core is
   now at least 0.5 um long.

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

Model splitter and input buffer 0.6 dB apart on their own (model run)
   The first split run left out the 4 fF wire loads that the top level puts on o, a and b, so the
   splitter's voltage gain read 1.28 against 1.37 in the whole circuit, and the input buffer's
   output moved onto the splitters read 0.6 dB high. The two errors cancelled in the copies and
   showed only in the tap (0.65 dB). The wire loads are now the subcircuit wires, which the top
   level and the split run both instantiate.

Model 0.48 dB high at ff_cold (model run)
   At ff_cold the input buffer compresses softly over the whole input range, so a tanh fitted
   evenly from -15 to +1 dBm missed the -3 dBm point by 0.24 dB, and the core's fit stopped
   below the operating level at the splitter ports. The input buffer's and tap's curves now pass
   through the -3 dBm point, the levels from -5 to -1 dBm weigh twenty times the others, and the
   core run reaches 0 dBm.

Model power falling three times too fast with frequency (model run)
   With the fitted resonance after the input buffer's compression, the model lost 0.94 dB across
   56.5 to 60 GHz at tt against 0.31 dB on transistors, because the compression of the real input
   buffer flattens the frequency response that the small-signal runs show. The resonance now sits
   ahead of the compression, on both phases so that the copies can still be turned after it.

Fault on the input buffer's cascode bases stops the whole-circuit transient
   With the input buffer's cascode bases on vb_in, its CE units sit at 0.13 V collector to
   emitter with 0.92 V on their base-emitter junctions, so their base-collector junctions conduct
   at about 0.84 V. The operating point converges, but the whole-circuit transient stops at its
   initial time point at every corner ("timestep too small", at a CE unit). The cause is
   ngspice's VBIC. Its load routine stamps the current of the epi charge Qbcx (the kit's qco,
   1e-18 C) without the conductance-times-voltage term that its other charges carry, so a
   transient step adds a current of about dQbcx/dVbcx times Vbcx over the step length. While the
   base-collector junction is reverse-biased that term is nil; once the junction conducts it
   grows as the step shrinks, so a run with short first steps stops and a run with long ones
   carries a false current. Gear integration, 100 iterations a time point and a gmin of 1e-9
   stop the same way. One npn13G2 held in saturation by two sources shows it:

   .. code-block:: spice

      * npn13G2 held in saturation by two sources
      .lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
      vb b 0 0.9
      vc c 0 0.115
      xq c b 0 0 npn13G2
      .control
      set num_threads=1
      op
      print i(vb)
      tran 0.25p 20p
      .endc
      .end

   The base current of a correct run stays at its operating-point value, because nothing moves.

   ======================================  ==================  ==================================
   Case                                    Operating point     Transient
   ======================================  ==================  ==================================
   as above                                3.95 uA             stops at the initial time point
   tran 1p 100p                            3.95 uA             65.4 uA
   tran 10p 1n                             3.95 uA             37.0 uA
   tran 100p 10n                           3.95 uA             15.2 uA
   vc at 1.0 V                             2.74 uA             2.74 uA
   a copy of the kit's card with qco 0     3.95 uA             3.95 uA
   ======================================  ==================  ==================================

   With the input buffer's units on that copy of the card, the whole circuit with the fault runs
   at tt and gives -21.7 dBm a copy, -25.4 dBm at the tap and a margin of -17.7 dB, and without
   the fault -0.449 dBm against -0.450 dBm on the kit's card, so qco matters only where a
   base-collector junction conducts (design runs). No correct deck avoids the stop, because the
   kit's card is the one to simulate, and the AC benches do not see the slip (return loss
   -8.31 dB and isolation -32.5 dB at tt against -8.31 and -31.8 dB without it, loop phase margin
   74.8 deg against 71.7 deg). Aimed at model_agreement, the fault reran the model bench at four
   corners, about 12 minutes of CPU, before each run stopped. It now aims at the start-up bench,
   whose transient starts from an unpowered supply with gear integration and runs through: the
   input buffer's cascodes, their bases a Vbe under vcc less the slip, read 1.77 V collector to
   emitter at tt against 1.42 V without it, over the 1.6 V of startup_vce. The negative splitter
   fed from o_p is the top-level slip that the model's agreement row catches.

rppd vmax warnings at ss_hot and ff_cold
   The tran bench prints the kit's rppd warning "V(i1,c) voltage is greater than specified by
   vmax" (or i2) for 72 resistors at ss_hot (the 64 CE ballasts, the four base terminations, both
   isolation resistors and two bias resistors) and 9 at ff_cold, and none at tt or ss_cold.
   V(i1,c) is the voltage from a resistor's end to its body terminal, the substrate, and not the
   voltage across the body. The kit's card sets no vmax, so r3_cmc's default of 9.9e9 V applies:
   a lone rppd prints nothing with 1e9 V from end to body and prints with 2e10 V. Every rppd and
   rsil body is on vss, and every node of the converged operating point lies between 0 and 3 V,
   so no converged point comes near. The warnings come from ngspice's first Newton attempt at the
   operating point, which diverges at these corners before gmin stepping converges (an
   operating-point run alone prints the same 156 lines at ss_hot). tt takes the same fallback
   without so large an iterate and ss_cold converges at once. The warnings are harmless.
