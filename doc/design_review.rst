Design review
=============

The plan was reviewed before any circuit existed, and a second reading of the plan later added
three cases (14 to 16). The first circuit was then read and run at every corner (17 to 26), and
the changed plan that answered it was reviewed by one reviewer who had no part in it and had
only the specification and the changed plan (27 to 33). The drawn core and the model were then
signed off again and run as an RF user would run them, one change at a time (34 to 41), and the
plan changed for them (output match, bias law, supply network, feed lines) was reviewed by one
more reviewer with only the specification and the changed plan (42 to 47). The signed-off
design was then read for its mismatch margin over fresh draws, its sign-off time and a bare
machine, and the plan changed for them was reviewed once more (48 to 53). Each row gives the failing case, its
severity, the fix taken and the bench row, run or test that now covers it. Rows marked *open*
stand in ``signoff/pending`` with their reason.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The splitters' common port was a cascode collector of several hundred ohm. A Wilkinson
       isolates only from a matched common port: iso_db reads -28 dB from 50 ohm, -17 dB from
       100 ohm and -3 dB from a current source.
     - serious
     - The input buffer's output is resistively back-terminated and matched, 35 to 80 ohm at
       every corner, and its level is -3 dBm differential.
     - ``sparam`` iso_db at every corner (row isolation); fault ``isonet_wide`` (isonet
       resistor at a quarter)
   * - 2
     - Supply power was budgeted quiescent, while every CE stage rectifies its drive (17 % more
       current at a base swing of 2 Vt, 34 % at 3 Vt), which gave 103 to 131 mW.
     - serious
     - The budget counts driven currents. The output buffers' bases swing about 1.6 Vt; the
       input buffer is driven into compression on purpose (case 19).
     - ``tran`` supply_mw at tt with the carrier on (row supply_power)
   * - 3
     - The phase budget counted only diffusion capacitance. The area draw of each npn13G2 also
       moves its junction capacitances, which gave 2.9 to 4 deg at 3 sigma.
     - serious
     - Separately drawn Nx=1 units under ballast and cascode units drawn apart. The unit count
       and current were later changed (case 18).
     - ``tran`` imbalance_db and phase_deg, 30 fixed-seed samples at tt (rows
       amplitude_imbalance, phase_mismatch)
   * - 4
     - The reference unit was not cascoded, so its collector-emitter voltage reached 1.65 to
       1.97 V against the model's vce_max of 1.6 V.
     - serious
     - The reference is cascoded from vcas and iref comes from the 3.3 V rail with a stated
       compliance of 2.2 V.
     - ``overdrive`` vce_peak_v over every npn13G2, reference included, every corner (row
       overdrive_vce)
   * - 5
     - With iref present and vcc at 0 the operating point had no solution, and a bias that
       never started passed because settling was read against its own final value.
     - serious
     - ``startup`` runs with iref first and 200 ns late and prints no settle_ns when the final
       supply current is more than 5 % from the operating point of the same deck.
     - ``startup`` settle_ns at every corner (row startup)
   * - 6
     - The beta-helper loop had about 6 deg of phase margin at ff_cold.
     - serious
     - The follower sinks about 0.5 mA, the decoupling sits behind the base-feed resistors and a
       gate capacitor makes the dominant pole.
     - ``loop`` pm_deg at every corner, return ratio from a voltage and a current injection at
       the follower gate (row bias_loop_stability)
   * - 7
     - The -7 dB return loss caps each output side's shunt resistance near 126 ohm, so at 6 mA a
       side a copy reached only -0.7 dBm at full swing.
     - serious
     - 7 mA a side, a -1 dBm target and an output match with little transformation.
     - ``tran`` pout_dbm at every corner (row output_power); ``sparam`` rl_db (row return_loss)
   * - 8
     - The configuration of kind models runs no DRC or LVS and refuses a fault that names lvs,
       and a halved unit count moves the refitted model with the transistors.
     - serious
     - The layout fault goes into the core's own configuration of kind analog; the model fault
       is a top-level wiring slip that no block run sees.
     - fault ``core_bias_wrong_line`` in signoff/core.toml (fails lvs); fault
       ``split_input_on_o_p`` in signoff/notary_feed.toml (fails spec:model_agreement). The
       planned slip, the input buffer's cascode bases on vb_in (``inbuf_cascode_on_base``),
       stops ngspice's whole-circuit transient at its first step through a fault of ngspice's
       VBIC in saturation (doc/failures.rst), so it is *open* as a fault that is not caught
   * - 9
     - The tap buffer is single-ended, so an emitter-to-emitter ballast bypass does not exist.
     - minor
     - Its ballast is bypassed to vss.
     - ``tran`` tap_dbm (row tap_power)
   * - 10
     - A Wilkinson arm with Q 15 coils loses 0.57 to 0.59 dB.
     - minor
     - The level plan uses 0.6 dB.
     - ``tran`` pout_dbm
   * - 11
     - A cascode base inductance above about 20 pH gives negative resistance near 100 GHz at
       ff_cold, and a capacitance-only extraction cannot show it.
     - minor
     - Every cascode base is decoupled by a cap_cmim beside the device.
     - ``quiet`` idle_dbm at every corner (row quiet) and ``lbase`` (case 16)
   * - 12
     - A unit's thermal time constant is about 5 ns, so a 1 ns transient reads power before the
       extra dissipation has settled.
     - minor
     - A make target runs 10 ns once at tt and records the drift.
     - ``make drift`` (doc/drift.rst): -0.048 dB on both copies and -0.061 dB on the tap from 1
       to 10 ns at tt, extracted core
   * - 13
     - A sigma from 30 samples carries about 13 % standard error.
     - minor
     - The design targets 0.2 dB and 1.5 deg.
     - the mismatch rows
   * - 14
     - With vcc and vcas at 0 V and iref arriving first from a 3.6 V rail, the reference
       cascode's base-collector junction is reverse-biased and clamps nothing. The pin rises
       toward the rail, and when vcc ramps the cascode sees about 3 V collector-emitter.
     - serious
     - An npn13G2 diode (Nx=10) from iref to vcas holds the pin about a Vbe above vcas while
       vcc is off, and an hv nmos diode from iref to the reference cascode's emitter keeps the
       cascode under 1.4 V while the loop takes over. The startup bench reads every npn13G2's
       collector-emitter peak in both orders.
     - ``startup`` vce_peak_v over every npn13G2 in both orders, every corner (row
       startup_vce)
   * - 15
     - A supply step excites the pseudo-differential buffers in common mode, while idle_dbm read
       only the differential outputs, so a common-mode oscillation of -10 dBm a pin passed.
     - serious
     - idle_dbm is the strongest line of each pin on its own (i_p, i_n, q_p, q_n, tap), and the
       bench adds a 10 ps, 50 mV kick on one input side to the supply step.
     - ``quiet`` idle_dbm at every corner (row quiet)
   * - 16
     - No run holds the cascode base inductance that the plan says destabilises the cascodes.
       Drawn decoupling returns of 30 um can reach 15 to 30 pH, and the quiet bench simulates
       0 pH on schematic and extraction alike.
     - serious
     - The bench lbase repeats the quiet run with a wire inductance in series with every
       cascode base on vcas and with the return of every vcas decoupling cap (62 places), at
       30, 60, 100 and 200 pH, at every corner. Its largest quiet value (stable_ph) is the layout
       limit for each of those paths. On the extracted core ff_cold oscillates at 100 pH and
       holds at 60 pH, and the drawn paths are 6.3 um (base to plate) and 6.6 um (plate to tie).
     - ``lbase`` idle_dbm at 30 pH at every corner (row quiet_base_inductance) and stable_ph

Review of the first circuit
---------------------------

The landed schematic was read cell by cell and run at every corner, one model parameter or one
instance changed at a time.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - A copy lost 3.56 dB from tt to ss_hot (-5.45 dBm) and the tap 3.92 dB (-10.39 dBm). At
       1.38 mA an Nx=1 unit's re and rb exceed its 1/gm and rise 27 % at HBT wcs, so 20 %
       more current bought only 0.65 dB for 11.9 mW.
     - serious
     - Sixteen CE units a side at 0.47 mA, where gain follows current, and a bias reference
       whose rsil ballast makes every mirrored current rise with temperature. A five-unit
       input buffer and a 3.8 um tap coupler add drive.
     - ``tran`` at every corner on the extracted core (rows output_power, tap_power,
       function); ``make attempts``
   * - 18
     - The CE units carried 97.5 % of the amplitude variance (0.74 dB at 3 sigma). The phase
       (2.54 deg) came 45 % from the CE units and 53 % from the cascode units, and the first
       repair route (twelve units at 0.7 mA) still failed by single-unit runs.
     - serious
     - Sixteen units a side at 0.47 mA, five cascodes, a 6 ohm base termination, 90 ohm
       collector shunts 6 um wide. Four attempts are recorded in the design failures.
     - ``tran`` 30 samples at tt on the extracted core (rows amplitude_imbalance,
       phase_mismatch); ``make budget`` (doc/budget.rst); ``make attempts``
   * - 19
     - The input buffer's bases swung 165 mV a side (6.4 Vt), 2.9 dB into compression, while
       the plan and row 2 said 1.5 to 2 Vt.
     - serious
     - The input buffer stays in compression on purpose, because it flattens the copies'
       level against input power. Its cell text, the README's level plan and row 2 now say so,
       and the supply figure is read with the carrier on.
     - ``tran`` supply_mw at tt (row supply_power); the README's level plan
   * - 20
     - The input buffer's collector tank crossed zero reactance at 48.9 GHz, against its own
       comment.
     - minor
     - Kept below 58 GHz on purpose (181 pH), because the same coil sets the output impedance
       that the splitters need. The reason stands beside the coil.
     - ``make nodes`` (doc/nodes.rst): 52.3 GHz at 181 pH, 62.1 GHz and iso_db -15.3 dB at
       ff_cold at 95 pH
   * - 21
     - The 500 pH mid-cascode coil moved the mid node's admittance by about 1 %.
     - minor
     - Sized from the simulated mid-node admittance (45.9 + j10.3 mS differential on the
       extracted core): 1 nH cancels a quarter of the susceptance within the phase budget,
       where a resonating coil tripled the cascode units' phase term.
     - ``make nodes``; ``make budget``
   * - 22
     - rl_db counted the mixer's 20 fF as chip and read -9.97 dB at tt where the differential
       S22 of the chip alone is -8.33 dB.
     - serious
     - rl_db takes 100 ohm and 10 fF across a copy out of the measured admittance. An
       ngspice ``.sp`` analysis gave the same -8.33 dB on the first circuit.
     - ``sparam`` rl_db at every corner (row return_loss)
   * - 23
     - supply_mw counted the bench mirror's own branches from vio.
     - minor
     - vcc's power plus the iref pin's own (v(iref) times the pin current).
     - ``tran`` supply_mw (row supply_power); tests/test_post.py
   * - 24
     - The iref pin reached 2.157 V at ss_cold against a 2.2 V compliance.
     - minor
     - A project row holds the pin at every corner.
     - ``tran`` iref_v (row iref_compliance)
   * - 25
     - Every xschem cell was a grid of devices joined by labels, with no wires.
     - minor
     - Redrawn with wires, signal flow left to right and instance arrays on bus nets. Before
       any resizing, netgen matched each redrawn cell's netlist to its previous one (circuits
       match uniquely, no property errors, same port order), and the tran figures at tt were
       unchanged.
     - reading; the comparison was run once and is not repeated in CI
   * - 26
     - tests/cases was ignored by git, so the test inputs were not kept.
     - minor
     - Committed, written by tests/make_cases.py.
     - tests/test_cases.py

Review of the changed plan
--------------------------

The reviewer rebuilt each block from the kit's models in small decks of its own. Its figures
below are its own runs, not the project's.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - Read without a reference cascode (the changed plan did not repeat it), the reference
       unit sees 1.65 to 2.25 V collector-emitter.
     - serious
     - None needed: the reference is cascoded from vcas since the first circuit (case 4).
     - ``overdrive`` and ``startup`` vce_peak_v over every npn13G2 (rows overdrive_vce,
       startup_vce)
   * - 28
     - The phase row is not reached by the unit count. Every instance's base-collector
       capacitance is drawn on its own, so the CE term grows with the square root of the count:
       1.46 / 1.77 / 1.98 deg at 12 / 16 / 24 units, while the amplitude falls 0.36 / 0.23 /
       0.06 dB.
     - serious
     - A lower base termination (6 ohm) paid for by more input-buffer drive. The budget gives
       1.71 deg on the schematic and the 30 samples 1.93 deg on the extracted core, inside
       2 deg with little margin.
     - ``tran`` 30 samples (row phase_mismatch); ``make budget``
   * - 29
     - The mirror ratio and the power budget disagreed (0.61 mA a unit from a 290 ohm ballast,
       about 109 mW).
     - serious
     - 320 ohm ballasts (0.47 mA), and supply power read at -3 dBm with every current
       counted. The specification sets supply power at -3 dBm, so no -1 dBm power row is run.
     - ``tran`` supply_mw at tt (row supply_power)
   * - 30
     - The kit's corners move rsil and rppd together, so no run skews the reference's rsil
       against the units' rppd (0.85 mA a unit and 1.2 times ikf in a cascode hot).
     - minor
     - Mended by row 38: the reference ballast is now the units' own rppd.
     - signoff/crossed.toml: skew_hot and skew_cold
   * - 31
     - rsil makes ss_hot a candidate worst corner of the iref pin, with a narrow follower.
     - minor
     - The follower is 200 um wide; the pin is held at every corner.
     - ``tran`` iref_v at every corner (row iref_compliance)
   * - 32
     - rsil spreads the reference's transconductance, 19 % more loop gain at ff_cold.
     - minor
     - None needed beyond the existing compensation.
     - ``loop`` pm_deg at every corner (row bias_loop_stability)
   * - 33
     - The 1 nH mid coil does not null the cascode units' phase term, as first claimed.
     - minor
     - The reason beside the coil was corrected (case 21).
     - ``make budget``
   * - 34
     - The extraction is capacitance only, so no bench saw the drawn lines' inductance: an 85 um
       strip and a 175 um base row fed from one end, about 265 pH at each match coil. 40 pH more
       in the match coil took a copy at ss_hot from -3.30 to -6.20 dBm.
     - serious
     - Core redrawn with every coil port over the middle of its half and a trunk to a feed bar
       that taps its row at four points. The layout script writes each line's straight-bar
       estimate (match 32.0, load 28.5, mid 37.7, tail 51.0 pH) and the top level puts it in
       series with its coil in every bench; the coils were retuned around them. With every
       estimate doubled the thirteen-unit buffer's weaker copy reads -3.64 dBm at ss_hot, met,
       and the return loss -5.10 dB, *open* (doc/failures.rst).
     - ``tran`` and ``sparam`` at every corner with the estimates; rows doubled_lines_output,
       doubled_lines_tap, doubled_lines_return_loss
   * - 35
     - The copies missed -4 dBm at the low end of the drive range (-4.32 dBm at ss_hot with
       -5 dBm in), and no transistor run of CI drove below -3 dBm.
     - serious
     - The output match lifts the 50 ohm port to a 100 ohm collector shunt through a 100 fF DC
       block, and the input buffer's units run near 1.5 mA with an 83 ohm back-termination.
       -2.91 dBm a copy and -7.54 dBm of tap at ss_hot with -5 dBm in.
     - ``lowdrive`` at every corner (rows low_drive_output, low_drive_tap)
   * - 36
     - The phase row held by about 10 %, and about one fresh 30-sample draw in four would have
       exceeded 2 deg.
     - serious
     - The output match is tuned where the cascode units' collector-capacitance term is near its
       null. The margin was then rebalanced (row 48).
     - ``tran`` 30 samples (rows amplitude_imbalance, phase_mismatch); ``make draws``;
       ``make budget``
   * - 37
     - vcc came from an ideal source and the macro had no decoupling, so that source was the AC
       ground between blocks. With 0.5 nH and 0.2 ohm of bond wire the tap fell 1.1 dB at tt.
     - serious
     - Every bench feeds vcc through the bond wire. 2.7 pF beside each stage that draws RF current
       and 16.2 pF through 10 ohm that damps the wire's resonance. The tap loses at most 0.16 dB
       against an ideal supply.
     - every bench; ``quiet`` and ``lbase`` at every corner (rows quiet,
       quiet_base_inductance)
   * - 38
     - Two crossed corners missed the output power (-5.33 dBm HBT wcs against passives bcs, hot;
       -4.22 dBm rsil wcs against rppd bcs at ss_hot), and the mirror ratio depended on two
       resistor types that the kit moves independently.
     - serious
     - The reference ballast is the CE unit's own rppd, so one resistor type sets every mirror
       ratio, and the gain that the rsil step gave hot comes from the output match and the input
       buffer. -3.73 and -3.76 dBm at those corners.
     - signoff/crossed.toml (seven corners, rows function, output_power, tap_power,
       return_loss, isolation)
   * - 39
     - The bias as run differed from the bias as written (0.535 mA a CE unit at tt, 0.604 mA at
       ss_hot, against 0.47 mA).
     - minor
     - With one resistor type the unit current is flat, 0.492 mA at tt and 0.488 mA at ss_hot,
       and the cells, the README and the budget state the currents of the operating point.
     - ``tran`` prints ce_unit_ma, ce_unit_driven_ma and vcas_v at every corner
   * - 40
     - ss_hot and ff_cold printed the kit's rppd vmax warning for many core resistors.
     - minor
     - Harmless: the voltage is end to body, the card's vmax is the model's default, and the
       warnings come from ngspice's first Newton attempt at the operating point, which diverges
       before gmin stepping converges (doc/failures.rst).
     - ``tran`` logs at ss_hot and ff_cold
   * - 41
     - The fault inbuf_cascode_on_base was not caught: the whole-circuit transient stops at its
       initial time point.
     - serious
     - The stop comes from ngspice's VBIC in saturation (doc/failures.rst), which no correct deck
       avoids. The fault now aims at the start-up bench, which runs through from an unpowered
       supply and reads the input buffer's cascodes at 1.77 V collector to emitter at tt.
     - the faults check of signoff/notary_feed.toml (row startup_vce)
   * - 42
     - Return loss with the line estimates doubled was in no row; a 15 pH rise of the load line
       moves it by about 2 dB.
     - serious
     - A row on return loss with the estimates doubled. It reads -5.10 dB at ss_hot and is
       *open* with row 34.
     - ``sparam_lines`` at every corner (row doubled_lines_return_loss)
   * - 43
     - The -5 dBm row held by 0.1 dB at ss_hot on the plan's provisional line estimates.
     - serious
     - More input-buffer current and back-termination after the estimates were final: 1.09 dB
       of margin.
     - ``lowdrive`` at ss_hot (row low_drive_output)
   * - 44
     - No crossed corner moved the capacitors against the resistors, which detunes the output
       match (about -7.2 dB of return loss by one block run).
     - minor
     - Corner fast_caps_hot added to signoff/crossed.toml: -9.30 dB of return loss.
     - signoff/crossed.toml
   * - 45
     - The kit's RF MIM model puts a 30 um decoupling capacitor's self-resonance at 30.9 GHz, so
       at 58 GHz it is 0.67 + j4.9 ohm, while the benches see a plain cap_cmim.
     - minor
     - Not taken. The benches keep the cap_cmim model, which is the kit's device for the drawn
       capacitors. The tap buffer returns its carrier current through the decoupling beside it,
       so its figure carries this uncertainty; it holds 2.5 dB above its floor with -5 dBm in.
     - ``tran`` and ``lowdrive`` tap_dbm at every corner
   * - 46
     - The decoupling's bookkeeping did not add up (10.8 pF of plain decoupling, not 14 pF).
     - minor
     - The comments give 10.8 pF and 1.5 times sqrt(L/C).
     - ``quiet`` at every corner
   * - 47
     - A unit whose ballast drops less than the reference's follows the bipolars' corner: an
       82 ohm ballast mirrored from the 160 mV reference moves 9 % at slow bipolars against fast
       passives.
     - minor
     - No change. The input buffer's current only sets its drive into compression, and the
       crossed configuration holds the copies and the tap at that corner.
     - signoff/crossed.toml

Review of the mismatch margin and the sign-off time
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 48
     - The phase row held only on its draw: 1.75 deg on the sign-off's 30 samples, 2.08, 2.18,
       2.00 and 1.96 deg on further draws, 1.99 deg pooled over 210 samples, so about half of
       fresh draws of 30 would fail. Amplitude pooled 0.22 dB.
     - serious
     - Thirteen CE units a side at the same side current (0.60 mA a unit, 246 ohm ballasts),
       the input match retuned to an 8 um shunt and a 22 pH coil. Pooled over the sign-off draw
       and four more draws of 30: 1.663 deg and 0.276 dB, the amplitude aim of 0.27 dB missed
       after three recorded attempts, *open* as phase_draws (doc/failures.rst).
     - ``make draws`` (doc/draws.rst); ``tran`` 30 samples (rows amplitude_imbalance,
       phase_mismatch)
   * - 49
     - More cascode units, the lever first named, raise the phase spread: 1.53, 1.81 and
       2.17 deg for 5, 8 and 10 units a side, because the load coil sets five units at the
       cascode term's null.
     - serious
     - Five cascode units kept. The CE units' count was the lever, and the budget of the landed
       design puts 96 % of the phase variance and 88 % of the amplitude variance on them.
     - ``make budget`` (doc/budget.rst)
   * - 50
     - Sign-off took 26.5 minutes and 141 CPU-minutes on 8 cores, 7.1 tran benches of CPU. The
       fault on the input buffer's cascode bases reran the model bench at four corners before
       ngspice stopped it, and the model bench stood twice on the critical path.
     - serious
     - The fault aims at the start-up bench, where it is now caught. The model bench runs its
       block decks shorter, at fewer levels and in parallel, within 0.02 dB of its former
       agreement. The lbase bench holds 30 and 60 pH, and ``make lbase`` sweeps on to 200 pH.
     - clean-clone ``.ci/run``
   * - 51
     - With only the system python3 on PATH, ``make test`` stopped at pip install with
       "externally-managed-environment".
     - serious
     - make builds a virtual environment under build/ with the system python3 and runs every
       Python step, the sign-off's post and command scripts too, from it.
     - clean-clone ``.ci/run`` with PATH=/usr/local/bin:/usr/bin:/bin and an empty HOME
   * - 52
     - The fewer-units lever costs gain and amplitude: twelve units at the same current lose
       about 1.2 dB at ss_hot, which the crossed corners could not spare.
     - serious
     - Thirteen units at the same side current with the match retuned gain 0.5 dB at ss_hot
       (-1.31 dBm) and hold every crossed corner (-3.46 dBm at worst, bipolars slow against passives fast), at the amplitude
       spread of row 48.
     - ``tran`` at every corner; signoff/crossed.toml
   * - 53
     - Three phase aims stood in the plan, and five draws each under 1.9 deg happen only about
       23 % of the time at a true 1.75 deg.
     - minor
     - One aim and one rule: 3 sigma pooled over five draws of 30 at tt, at most 1.8 deg and
       0.27 dB.
     - ``make draws`` (doc/draws.rst)
