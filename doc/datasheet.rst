notary-feed datasheet
=====================

notary-feed is a 58 GHz LO distribution macro on IHP SG13G2. It takes a VCO's differential
carrier, isolates the VCO behind a cascode input buffer, splits each polarity in a lumped-element
Wilkinson splitter and drives two matched differential copies into the I and Q mixers. A
capacitive coupler on the input buffer's output feeds a single-ended tap buffer for the PLL
divider. One bias mirror sets every stage's current from a 0.5 mA reference through rppd
ballasts alone. The macro carries its own supply decoupling and contains no logic.

.. code-block:: text

                            coupler             tapbuf
                        +----||---------------->[>]------------------> tap
                        |
     in_p ---->+-------+| o_p    +--------+ a_p  +------------+
               | inbuf |+------->| wilk p |----->|            |------> i_p, i_n
     in_n ---->+-------+| o_n    +--------+ b_p  | outbuf i   |
                        |          isonet p      | outbuf q   |
                        |        +--------+ a_n  |            |------> q_p, q_n
                        +------->| wilk n |----->|            |
                        | dummy  +--------+ b_n  +------------+
                        +--||--load  isonet n
     iref -->[ bias ]--> vb lines to every stage, vcas to every cascode base

The core (both output buffers, both isolation networks, the bias mirror and the decoupling beside
the buffers) is drawn and extracted. The input buffer, the splitters and the tap buffer are never
drawn and are simulated from their schematics with estimated wire loads. Coils are lumped models
with a Q of 15 at 60 GHz outside the core, and each drawn line from a coil port to its row is in
every simulation as an inductance estimated from its length and width.

Ports
-----

==========  =========  =============================================================
Port        Direction  Description
==========  =========  =============================================================
in_p, in_n  input      VCO carrier, 50 ohm a side, AC-coupled inside
i_p, i_n    output     I-path copy, DC-blocked, for 50 ohm a side with 20 fF
q_p, q_n    output     Q-path copy, same load
tap         output     PLL divider tap, DC-blocked, for 50 ohm with 20 fF
iref        input      0.5 mA reference current; the pin rises to 2.2 V at most
vcc         supply     1.71 to 1.89 V through a bond wire of 0.5 nH and 0.2 ohm or less
vss         ground
==========  =========  =============================================================

Operating conditions
--------------------

=====================  ======================================================
Condition              Range
=====================  ======================================================
Supply vcc             1.71 to 1.89 V
Temperature            -20 to 85 C
Carrier                56.5 to 60 GHz, -5 to -1 dBm from 50 ohm a side
Output load            50 ohm a side in parallel with 20 fF (mixer input)
Tap load               50 ohm in parallel with 20 fF (divider input)
Reference              0.5 mA into iref from a source with 2.2 V of compliance
Supply lead            0.5 nH and 0.2 ohm of bond wire, as simulated
=====================  ======================================================

The corners are tt (1.8 V, 27 C), ss_hot (1.71 V, 85 C), ss_cold (1.71 V, -20 C), both with
resistors, capacitors and bipolars at worst-case speed, and ff_cold (1.89 V, -20 C, best case).

Figures
-------

.. include:: figures.rst

Every figure of this table comes from one ``signoff run signoff/notary_feed.toml``, the one that
``.ci/run`` made on a clean clone of commit fabeb8f, with the carrier at 58 GHz and -3 dBm unless
the row says otherwise. Min, Typ and Max are the least figure, the tt figure and the greatest
figure over the four corners. The amplitude and phase rows give the mean of 30 fixed-seed
mismatch samples at tt as Typ, and that mean less and plus 3 sigma as Min and Max, untrimmed.
"extracted core" means the core from its extracted layout with inbuf, wilk and tapbuf from their
schematics, every drawn feed line's inductance estimate in series with its coil and vcc fed
through the bond wire. The flatness row is the Verilog-A model's, and model_agreement is the
model minus the transistors. ``make figures`` writes the table from that run's values.

Every binding row is met at every corner. The mismatch rows read 0.277 dB and 1.469 deg on the
sign-off's draw of 30 samples, and 0.276 dB and 1.663 deg pooled over that draw and four more
(doc/draws.rst), where one draw of the five reads 0.309 dB, so a fresh draw can exceed the
amplitude row. low_drive_output and low_drive_tap hold the copies and the tap with -5 dBm in.
With every feed-line estimate doubled the weaker copy reads -3.64 dBm and the return loss
-5.10 dB at ss_hot, the latter under its limit. The isolation row and its stretch limit of
-20 dB are met, and the flatness row, a stretch row of the model, reads 2.60 dB against 1.5 dB.
The drawn core alone (``signoff run signoff/core.toml``) gives -4.43 dBm at ss_hot against its
-7 dBm floor, with both copies driven at the splitter ports with -6.6 dBm each from 50 ohm. At
the seven crossed corners of signoff/crossed.toml the weaker copy reads -3.46 dBm at worst
(bipolars slow against passives fast, hot) and the tap -5.44 dBm.

Curves
------

The curves come from ``make curves`` (doc/curves.rst holds their numbers), a transistor run at each
corner on the extracted core.

.. figure:: pout_frequency.png

   Output power of the weaker copy against carrier frequency, -3 dBm in.

Power falls slowly with frequency, from 56 to 60 GHz by 0.13 dB at tt and 0.67 dB at ss_hot,
where it stays 2.29 dB above the -4 dBm floor at 60 GHz. At ff_cold it rises 0.25 dB.

.. figure:: pout_pin.png

   Output power of the copies and the tap against input power at 58 GHz, tt and ss_hot.

The input buffer compresses on purpose, so the copies rise 1.22 dB at tt while the input rises
4 dB from -5 to -1 dBm. The tap at ss_hot reaches its -10 dBm floor at -11 dBm in, outside the
specified drive range.

.. figure:: return_loss.png

   Differential output return loss of each copy, the chip alone.

Return loss is best near 59 GHz at tt and falls toward the band's upper edge at the slow
corners, to -8.70 dB at 60 GHz at ss_hot.

.. figure:: core_layout.png

   The drawn core, 625 by 128.4 um.

Drift under drive
-----------------

A unit's thermal time constant is about 5 ns, while the sign-off transient lasts 1 ns.
``make drift`` (doc/drift.rst) runs the tran bench to 10 ns at tt on the extracted core: both
copies fall 0.071 dB and the tap 0.105 dB from 1 to 10 ns, and the supply current falls 0.93 %.

Model
-----

model/notary_feed.va is a Verilog-A model of the whole macro for a user's deck (doc/model.rst), and
model/cards.spice holds its fits at the four corners (doc/model_fit.rst). In the same run as the
table, the model reads 0.11 to 0.23 dB above the extracted transistors at 58 GHz and -3 dBm
(row model_agreement), and in the runs of ``make cards`` its tap reads 0.01 dB below to 0.16 dB
above. The model is fitted for the
specified input range. It follows neither supply nor temperature, so each card holds only at its
own corner's supply and temperature.
