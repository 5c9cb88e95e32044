Datasheet curves
================

The curves show how the output power of the I and Q copies follows the carrier frequency and the
input level, and how well each copy's output is matched to its 100 ohm differential load. They
were made by ``make curves`` (benches/curves.py). The target runs ``signoff sim
signoff/notary_feed.toml tran`` and ``signoff sim signoff/notary_feed.toml sparam`` once at each
corner (tt, ss_hot, ss_cold, ff_cold) with no mismatch samples, then writes variant decks into
those run folders, with the carrier's frequency or level changed on the source line or the AC
sweep widened, and runs them with ngspice. The core is simulated from its extracted layout, and
inbuf, wilk and tapbuf from their schematics. The carrier is driven through the 50 ohm sources of
benches/fixture.spice, and every output sees its 50 ohm and 20 fF port load.

Output power against frequency
------------------------------

.. figure:: pout_frequency.png

   Output power of the weaker copy with -3 dBm in, differential into the two 50 ohm loads.

Output power is read from the carrier line of the last ten cycles of a 1 ns transient, and the
weaker of the I and Q copies is given. The copy floor is -4 dBm.

============  =======  ===========  ============  ============
Carrier, GHz  tt, dBm  ss_hot, dBm  ss_cold, dBm  ff_cold, dBm
============  =======  ===========  ============  ============
54            -0.16    -2.67        -1.58         -0.10
55            -0.22    -2.83        -1.68         -0.08
56            -0.29    -2.99        -1.78         -0.08
57            -0.37    -3.15        -1.88         -0.09
58            -0.45    -3.30        -1.99         -0.12
59            -0.54    -3.44        -2.08         -0.16
60            -0.64    -3.58        -2.17         -0.21
61            -0.73    -3.72        -2.30         -0.25
62            -0.83    -3.86        -2.42         -0.31
============  =======  ===========  ============  ============

Output power against input power
--------------------------------

.. figure:: pout_pin.png

   Output power of the I and Q copies and the tap at 58 GHz.

A copy is read differentially into 100 ohm, and the tap into its 50 ohm load. The floors are
-4 dBm for a copy and -10 dBm for the tap.

==========  =========  =========  ===========  =============  =============  ===============
Input, dBm  I tt, dBm  Q tt, dBm  tap tt, dBm  I ss_hot, dBm  Q ss_hot, dBm  tap ss_hot, dBm
==========  =========  =========  ===========  =============  =============  ===============
-11         -5.36      -5.36      -8.95        -9.18          -9.19          -13.76
-9          -3.71      -3.71      -7.27        -7.36          -7.36          -11.92
-7          -2.43      -2.43      -5.94        -5.68          -5.68          -10.22
-5          -1.33      -1.33      -4.82        -4.32          -4.32          -8.81
-3          -0.45      -0.45      -3.91        -3.29          -3.30          -7.75
-1          0.28       0.28       -3.10        -2.61          -2.61          -7.02
+1          0.77       0.77       -2.47        -2.15          -2.15          -6.54
==========  =========  =========  ===========  =============  =============  ===============

Output return loss
------------------

.. figure:: return_loss.png

   Differential output return loss of each copy, the chip alone.

Return loss is computed as in benches/sparam.sp. An AC current drives a copy's two pins in
antiphase with the port loads in place, and 100 ohm and 10 fF across the copy are taken back out
of the measured admittance, because the mixer's 20 fF a side is load and not chip. The limit is
-7 dB from 56.5 to 60 GHz.

==============  ========  ========  ============  ============  =============  =============  =============  =============
Frequency, GHz  I tt, dB  Q tt, dB  I ss_hot, dB  Q ss_hot, dB  I ss_cold, dB  Q ss_cold, dB  I ff_cold, dB  Q ff_cold, dB
==============  ========  ========  ============  ============  =============  =============  =============  =============
50              -6.72     -6.73     -6.54         -6.54         -6.40          -6.41          -7.10          -7.10
50.5            -6.86     -6.86     -6.66         -6.67         -6.52          -6.53          -7.24          -7.25
51              -6.99     -6.99     -6.79         -6.79         -6.64          -6.65          -7.39          -7.39
51.5            -7.12     -7.12     -6.91         -6.91         -6.76          -6.77          -7.53          -7.54
52              -7.25     -7.25     -7.03         -7.03         -6.88          -6.88          -7.68          -7.69
52.5            -7.37     -7.38     -7.15         -7.15         -6.99          -7.00          -7.83          -7.84
53              -7.50     -7.51     -7.26         -7.27         -7.11          -7.11          -7.98          -7.98
53.5            -7.63     -7.63     -7.37         -7.38         -7.22          -7.22          -8.13          -8.13
54              -7.75     -7.76     -7.48         -7.48         -7.32          -7.33          -8.27          -8.28
54.5            -7.87     -7.88     -7.58         -7.59         -7.43          -7.43          -8.42          -8.43
55              -7.99     -7.99     -7.68         -7.68         -7.52          -7.53          -8.56          -8.57
55.5            -8.10     -8.11     -7.77         -7.77         -7.62          -7.62          -8.71          -8.71
56              -8.21     -8.22     -7.85         -7.86         -7.71          -7.71          -8.85          -8.86
56.5            -8.31     -8.32     -7.93         -7.93         -7.79          -7.79          -8.99          -8.99
57              -8.41     -8.42     -8.00         -8.00         -7.86          -7.87          -9.12          -9.13
57.5            -8.50     -8.51     -8.06         -8.06         -7.93          -7.94          -9.25          -9.26
58              -8.59     -8.59     -8.11         -8.11         -7.99          -8.00          -9.38          -9.38
58.5            -8.66     -8.67     -8.15         -8.15         -8.04          -8.05          -9.50          -9.50
59              -8.73     -8.74     -8.18         -8.19         -8.09          -8.09          -9.61          -9.62
59.5            -8.79     -8.80     -8.21         -8.21         -8.12          -8.13          -9.72          -9.73
60              -8.84     -8.85     -8.22         -8.22         -8.15          -8.15          -9.82          -9.83
60.5            -8.88     -8.89     -8.22         -8.22         -8.17          -8.17          -9.91          -9.92
61              -8.91     -8.92     -8.21         -8.21         -8.17          -8.18          -9.99          -10.00
61.5            -8.94     -8.94     -8.19         -8.19         -8.17          -8.17          -10.07         -10.07
62              -8.95     -8.95     -8.16         -8.17         -8.16          -8.16          -10.13         -10.14
62.5            -8.95     -8.95     -8.13         -8.13         -8.14          -8.14          -10.18         -10.19
63              -8.94     -8.94     -8.08         -8.08         -8.10          -8.11          -10.22         -10.23
63.5            -8.92     -8.92     -8.02         -8.02         -8.06          -8.07          -10.25         -10.26
64              -8.88     -8.89     -7.96         -7.96         -8.02          -8.02          -10.27         -10.28
64.5            -8.84     -8.85     -7.89         -7.89         -7.96          -7.96          -10.28         -10.28
65              -8.79     -8.79     -7.81         -7.81         -7.89          -7.89          -10.27         -10.28
65.5            -8.73     -8.73     -7.72         -7.72         -7.82          -7.82          -10.25         -10.26
66              -8.66     -8.66     -7.63         -7.63         -7.74          -7.74          -10.22         -10.23
==============  ========  ========  ============  ============  =============  =============  =============  =============
