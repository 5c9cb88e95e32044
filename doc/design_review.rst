Design review
=============

The plan was reviewed before any circuit existed, and a second reading of the plan later added
three cases (14 to 16). Each row gives the failing case, its severity, the fix taken and the
bench row or test that now covers it. Rows marked *open* stand in ``signoff/pending`` with their
reason.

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
       resistor at a tenth)
   * - 2
     - Supply power was budgeted quiescent, while every CE stage rectifies its drive (17 % more
       current at a base swing of 2 Vt, 34 % at 3 Vt), which gave 103 to 131 mW.
     - serious
     - Every base is driven near 1.5 to 2 Vt and the budget counts driven currents.
     - ``tran`` supply_mw at tt with the carrier on (row supply_power)
   * - 3
     - The phase budget counted only diffusion capacitance. The area draw of each npn13G2 also
       moves its junction capacitances, which gave 2.9 to 4 deg at 3 sigma.
     - serious
     - Separately drawn Nx=1 units at 1 to 1.5 mA under ballast, cascode units drawn apart, base
       node terminated near 10 ohm, collector node at 35 to 50 ohm.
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
     - *open*: the drawn core and the model do not exist yet, and both faults are pending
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
     - *open*: the 10 ns run is not built yet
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
       cascode base on vcas and with the return of every vcas decoupling cap (42 places), at
       30, 60, 100 and 200 pH, at every corner. Its largest quiet value (stable_ph) is the layout
       limit for each of those paths; ff_cold oscillates at 200 pH and holds at 100 pH.
     - ``lbase`` idle_dbm at 30 pH at every corner (row quiet_base_inductance) and stable_ph
