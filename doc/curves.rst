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
54            1.91     -1.12        1.18          3.00
55            1.94     -1.25        1.12          3.17
56            1.93     -1.42        1.06          3.27
57            1.89     -1.62        0.94          3.33
58            1.81     -1.84        0.77          3.35
59            1.69     -2.08        0.59          3.35
60            1.54     -2.29        0.41          3.32
61            1.36     -2.52        0.23          3.25
62            1.18     -2.71        0.06          3.16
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
-11         -3.04      -3.04      -5.82        -7.75          -7.75          -12.36
-9          -1.45      -1.45      -4.30        -5.97          -5.97          -10.58
-7          -0.10      -0.10      -3.07        -4.32          -4.32          -8.93
-5          1.00       1.00       -2.15        -2.91          -2.91          -7.54
-3          1.81       1.81       -1.46        -1.84          -1.84          -6.48
-1          2.31       2.31       -0.95        -1.09          -1.09          -5.73
+1          2.60       2.60       -0.55        -0.56          -0.56          -5.18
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
50              -6.57     -6.57     -6.52         -6.52         -6.37          -6.37          -6.60          -6.60
50.5            -6.86     -6.86     -6.78         -6.78         -6.62          -6.62          -6.91          -6.91
51              -7.15     -7.15     -7.04         -7.04         -6.88          -6.88          -7.24          -7.24
51.5            -7.45     -7.45     -7.30         -7.30         -7.13          -7.13          -7.58          -7.58
52              -7.76     -7.76     -7.56         -7.56         -7.39          -7.39          -7.93          -7.93
52.5            -8.08     -8.08     -7.81         -7.81         -7.64          -7.64          -8.30          -8.30
53              -8.39     -8.39     -8.05         -8.05         -7.89          -7.89          -8.69          -8.69
53.5            -8.71     -8.71     -8.27         -8.27         -8.12          -8.12          -9.08          -9.08
54              -9.02     -9.02     -8.48         -8.48         -8.34          -8.34          -9.50          -9.50
54.5            -9.32     -9.32     -8.66         -8.66         -8.55          -8.55          -9.92          -9.92
55              -9.61     -9.61     -8.81         -8.81         -8.73          -8.73          -10.35         -10.35
55.5            -9.88     -9.88     -8.94         -8.94         -8.89          -8.89          -10.80         -10.80
56              -10.12    -10.12    -9.02         -9.02         -9.02          -9.02          -11.24         -11.24
56.5            -10.34    -10.34    -9.07         -9.07         -9.11          -9.11          -11.68         -11.68
57              -10.51    -10.51    -9.09         -9.09         -9.17          -9.17          -12.11         -12.11
57.5            -10.64    -10.64    -9.06         -9.06         -9.20          -9.20          -12.52         -12.52
58              -10.73    -10.73    -9.00         -9.00         -9.18          -9.18          -12.90         -12.90
58.5            -10.76    -10.76    -8.90         -8.90         -9.13          -9.13          -13.23         -13.23
59              -10.74    -10.74    -8.77         -8.77         -9.05          -9.05          -13.50         -13.50
59.5            -10.67    -10.67    -8.62         -8.62         -8.94          -8.94          -13.69         -13.69
60              -10.56    -10.56    -8.44         -8.44         -8.79          -8.79          -13.80         -13.80
60.5            -10.40    -10.40    -8.24         -8.24         -8.63          -8.63          -13.82         -13.83
61              -10.20    -10.20    -8.02         -8.02         -8.44          -8.44          -13.76         -13.76
61.5            -9.98     -9.98     -7.80         -7.80         -8.24          -8.24          -13.60         -13.60
62              -9.73     -9.73     -7.57         -7.57         -8.02          -8.02          -13.37         -13.37
62.5            -9.47     -9.47     -7.34         -7.34         -7.80          -7.80          -13.08         -13.08
63              -9.19     -9.19     -7.10         -7.10         -7.57          -7.57          -12.75         -12.75
63.5            -8.90     -8.90     -6.86         -6.86         -7.33          -7.33          -12.38         -12.38
64              -8.61     -8.61     -6.63         -6.63         -7.10          -7.10          -11.99         -11.99
64.5            -8.32     -8.32     -6.40         -6.40         -6.86          -6.86          -11.59         -11.59
65              -8.03     -8.03     -6.17         -6.17         -6.63          -6.63          -11.18         -11.18
65.5            -7.75     -7.75     -5.95         -5.95         -6.40          -6.40          -10.78         -10.78
66              -7.47     -7.47     -5.74         -5.74         -6.18          -6.18          -10.38         -10.38
==============  ========  ========  ============  ============  =============  =============  =============  =============
