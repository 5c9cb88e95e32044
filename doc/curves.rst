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
54            1.71     -0.93        1.20          2.60
55            1.83     -0.96        1.23          2.80
56            1.90     -1.04        1.22          2.97
57            1.92     -1.16        1.17          3.11
58            1.90     -1.31        1.08          3.18
59            1.85     -1.49        0.98          3.21
60            1.77     -1.71        0.84          3.22
61            1.67     -1.93        0.69          3.19
62            1.53     -2.15        0.51          3.15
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
-11         -2.86      -2.86      -4.30        -7.20          -7.20          -10.03
-9          -1.27      -1.27      -2.89        -5.42          -5.42          -8.29
-7          0.08       0.08       -1.82        -3.79          -3.80          -6.75
-5          1.16       1.16       -0.97        -2.38          -2.38          -5.44
-3          1.90       1.90       -0.40        -1.31          -1.31          -4.47
-1          2.38       2.38       0.07         -0.57          -0.57          -3.80
+1          2.64       2.64       0.37         -0.07          -0.07          -3.34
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
50              -6.49     -6.49     -6.38         -6.38         -6.26          -6.26          -6.54          -6.54
50.5            -6.77     -6.77     -6.63         -6.63         -6.50          -6.50          -6.84          -6.84
51              -7.06     -7.06     -6.89         -6.89         -6.75          -6.75          -7.16          -7.16
51.5            -7.36     -7.36     -7.14         -7.14         -7.00          -7.00          -7.49          -7.49
52              -7.66     -7.66     -7.39         -7.39         -7.25          -7.25          -7.84          -7.84
52.5            -7.97     -7.97     -7.64         -7.64         -7.49          -7.49          -8.20          -8.20
53              -8.28     -8.28     -7.88         -7.88         -7.74          -7.74          -8.57          -8.57
53.5            -8.59     -8.59     -8.11         -8.11         -7.98          -7.98          -8.96          -8.96
54              -8.91     -8.91     -8.33         -8.33         -8.21          -8.21          -9.37          -9.37
54.5            -9.22     -9.22     -8.52         -8.52         -8.42          -8.42          -9.79          -9.79
55              -9.52     -9.52     -8.70         -8.70         -8.62          -8.63          -10.22         -10.22
55.5            -9.81     -9.81     -8.85         -8.85         -8.81          -8.81          -10.66         -10.66
56              -10.09    -10.09    -8.98         -8.98         -8.96          -8.96          -11.11         -11.11
56.5            -10.34    -10.34    -9.07         -9.07         -9.09          -9.09          -11.57         -11.57
57              -10.56    -10.56    -9.12         -9.12         -9.19          -9.19          -12.02         -12.02
57.5            -10.75    -10.75    -9.14         -9.14         -9.26          -9.26          -12.47         -12.47
58              -10.89    -10.89    -9.12         -9.12         -9.29          -9.29          -12.90         -12.90
58.5            -10.99    -10.99    -9.06         -9.06         -9.28          -9.28          -13.30         -13.30
59              -11.04    -11.04    -8.97         -8.97         -9.24          -9.24          -13.66         -13.66
59.5            -11.03    -11.03    -8.85         -8.85         -9.17          -9.17          -13.96         -13.96
60              -10.98    -10.98    -8.70         -8.70         -9.06          -9.06          -14.19         -14.19
60.5            -10.88    -10.88    -8.53         -8.53         -8.93          -8.93          -14.34         -14.34
61              -10.74    -10.74    -8.34         -8.34         -8.77          -8.77          -14.39         -14.39
61.5            -10.55    -10.55    -8.13         -8.13         -8.59          -8.59          -14.35         -14.35
62              -10.34    -10.34    -7.91         -7.91         -8.39          -8.39          -14.22         -14.22
62.5            -10.10    -10.10    -7.68         -7.68         -8.18          -8.18          -14.00         -14.00
63              -9.84     -9.84     -7.44         -7.44         -7.95          -7.95          -13.72         -13.72
63.5            -9.56     -9.56     -7.20         -7.20         -7.72          -7.72          -13.39         -13.39
64              -9.27     -9.27     -6.96         -6.96         -7.48          -7.48          -13.02         -13.02
64.5            -8.98     -8.98     -6.72         -6.72         -7.25          -7.25          -12.62         -12.62
65              -8.68     -8.68     -6.49         -6.49         -7.01          -7.01          -12.21         -12.21
65.5            -8.39     -8.39     -6.25         -6.25         -6.77          -6.77          -11.80         -11.80
66              -8.10     -8.10     -6.03         -6.03         -6.53          -6.53          -11.38         -11.38
==============  ========  ========  ============  ============  =============  =============  =============  =============
