Verilog-A model
===============

model/notary_feed.va is a behavioural model of the whole macro for a user's ngspice deck. It has
the macro's ports, compiles with OpenVAF and is continuous-time only (ddt and tanh, no events or
delays). Its parameters are fitted at each corner by the model bench from block runs of the
transistor circuit, and model/cards.spice holds the fits of the four corners as model cards.

.. code-block:: spice

   .control
   pre_osdi notary_feed.osdi
   .endc
   .include model/cards.spice
   nlo in_p in_n i_p i_n q_p q_n tap iref vcc vss notary_feed_tt

``make model`` compiles build/model/notary_feed.osdi.

Equations
---------

With the differential input voltage v at the input port, at a carrier frequency f,

.. math::

   r = \frac{n\,v}{1 + jq(f/f_0 - f_0/f)}, \qquad n = |1 + jq(f_c/f_0 - f_0/f_c)|

   u = u_{sat} \tanh(g_f r / u_{sat})

   a_{i,q} = t\,u\,e^{\pm j\varphi/2} + \mathit{iso}\cdot\mathit{rev}\cdot v_{q,i}

   y_{i,q} = 10^{\pm \Delta/40}\, y_{sat} \tanh(g\,a_{i,q} / y_{sat})

   y_t = t_{sat} \tanh(g_t u / t_{sat})

r is the input after the second-order resonance of the whole chain, scaled to unity at fc
(58 GHz), where every gain is stated. u is the carrier at the splitter input, compressed in the
input buffer, and t carries it to the splitter ports. The resonance is held on two internal nodes,
r in phase and s in quadrature, and both are compressed, so that the phase offset φ between the
copies can be built after the compression, exact at fc. The isolation iso between the splitter
outputs couples each copy's drive to what the other copy's output pushes back through its buffer
(rev). Δ is the amplitude imbalance, applied after the output compression. Each output side is a
current y/(2 rout) into its port, and the tap a current y_t/rtap.

Each port is rin, rout or rtap to vss in parallel with a capacitance, or, where the transistor
port is inductive, with an inductance in series with a 10 pF dc block (cblock). The vcc pin draws
the constant icc, and the iref pin is the resistance riref.

Fitting
-------

The model bench (notaryfeed/model.py, bench model of signoff/notary_feed.toml) runs at each corner
on the cells core, inbuf, wilk and tapbuf, through the corner's header and netlist:

=====  ===========================================================  ==========================
Run    Circuit                                                      Parameters
=====  ===========================================================  ==========================
front  inbuf and tapbuf with the core for bias, the splitters       rin, lin, gf, usat, gt,
       replaced by 50 ohm a side (and 25 ohm once), carrier at -9,  tsat, rtap, ctap, ltap, icc,
       -5, -3 and -1 dBm, AC at the input, splitter and tap ports   riref
split  both splitters with their wires into the core, from 50 ohm   t, iso, splitter impedance,
       at +2 dBm, AC at the splitter input and a port               a core point
core   the core with its coils, each copy from 50 ohm at -12, -3    g, ysat, imbalance, phase,
       and 0 dBm, AC at the splitter ports and the outputs          rout, lout, rev
=====  ===========================================================  ==========================

The input buffer's output is moved from its 50 ohm test load onto the splitters. Its output
impedance at -3 dBm comes from its two loads, and the splitters' input impedance from the split
run, which hardly moves with the level. The split run drives the core's ports between its -3 and
0 dBm levels, so the core's curve takes it as a fourth point. The compression curves are fitted
in dB to the tanh fundamental. The input buffer's and the tap's curves pass through the -3 dBm
point, and the levels of the specified range (-5 to -1 dBm, or the splitter-port levels they
give) weigh twenty times the others. The resonance is fitted to the product of the small-signal
responses of the three runs from 52 to 64 GHz, less the model's own output divider.

The bench then simulates the tran bench's circuit twice at 58 GHz and -3 dBm: once on transistors
and once with the fitted model in the macro's place. It prints pout_error_db (model minus
transistors, the weaker copy on transistors), flatness_db (the spread of either copy's power over
56.5 to 60 GHz and -5 to -1 dBm, model), and pout_model_dbm, pout_transistors_dbm, tap_error_db,
f0_ghz, q and fit_error_db for the record.

The block runs are shorter than the whole circuit's 1 ns. The split and core runs and the
front's -9 dBm run stop at 0.3 ns, when the last ten cycles after the 100 ps envelope have
settled. The other front runs stop at 0.4 ns: their figures still drift as the units heat, and
the output impedance from the ratio of the two -3 dBm runs magnifies that drift. Against 1 ns
block runs at the earlier levels (split at -2 and +2 dBm, core at -12, -5, -3, -1 and 0 dBm) this
moves pout_error_db by +0.008 to +0.020 dB, tap_error_db by +0.009 to +0.052 dB and flatness_db
by -0.001 to +0.049 dB over the four corners (both benches by signoff sim at the four corners,
on the thirteen-unit design). The front, core and split decks and the whole
circuit run as separate ngspice processes, three at a time. A run costs 2 to 3 minutes of CPU
and about a minute and a half of wall time, against 6 to 7 minutes of one core with the 1 ns
block runs.

Limits of the model
-------------------

The resonance comes from small-signal responses. Placed ahead of the input buffer's compression it
lost 0.44 dB across the band at tt and -3 dBm against 0.31 dB on transistors on the design of
commit f2b35f1, so the model's flatness figure is slightly pessimistic. That comparison was not
repeated on the present design. Outside the specified input range the
fitted curves are not held to the transistors. The tap shares the input's resonance and has none
of its own. The supply current does not follow the drive level. The model follows neither
supply nor temperature, so each card holds only at its own corner's supply and temperature.
