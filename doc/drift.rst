Power drift under drive
=======================

A unit's thermal time constant is about 5 ns, so the 1 ns transient of the sign-off benches reads
power before the self-heating under drive has settled. This run reads the copies, the tap and
the supply current until 10 ns to show how far they move.

``make drift`` (benches/drift.py) writes this page. It takes the deck that
``signoff sim signoff/notary_feed.toml tran --corner tt --samples 0`` leaves, the tran bench at
tt (58 GHz, -3 dBm in, 1.8 V, 27 C), and lengthens its transient to 10 ns at the same
0.25 ps step. The figures come from the extracted core with inbuf, wilk and tapbuf on the
schematic. Each is read over the ten carrier cycles that end at the time given. Copy power is
differential into the two 50 ohm loads, tap power is into 50 ohm, and the vcc current is the
mean over those cycles.

========  ===========  ===========  ========  ===============
Time, ns  I copy, dBm  Q copy, dBm  Tap, dBm  vcc current, mA
========  ===========  ===========  ========  ===============
1         1.900        1.899        -0.399    54.574
2         1.860        1.859        -0.447    54.245
5         1.813        1.813        -0.505    53.994
10        1.829        1.828        -0.504    54.068
========  ===========  ===========  ========  ===============

From 1 to 10 ns the I copy changes by -0.071 dB, the Q copy by -0.071 dB
and the tap by -0.105 dB, and the vcc current changes by -0.93 %.
