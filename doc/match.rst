Output buffer input match
=========================

Written by ``make match`` (benches/match.py): the benches below once at ss_hot, with no
mismatch samples, on the extracted core with the match capacitor redrawn at each size and
the series coil (in series with its drawn line) at each value.

=======  ========  =============  ============  =================  ==============  ==================
Cap, um  Coil, pH  tran.pout_dbm  tran.tap_dbm  lowdrive.pout_dbm  lines.pout_dbm  sparam_lines.rl_db
=======  ========  =============  ============  =================  ==============  ==================
7.5      16        -1.7624        -3.0268       -2.8241            -3.0086         -5.107
7.5      22        -1.6048        -3.8708       -2.6791            -3.4263         -5.1139
7.5      28        -1.5874        -5.0409       -2.6709            -3.9133         -5.125
7.5      36        -1.7604        -6.8152       -2.8397            -4.6189         -5.1423
8        16        -1.4227        -3.3706       -2.485             -3.0861         -5.0863
8        22        -1.3121        -4.4694       -2.3819            -3.6384         -5.1011
8        28        -1.3576        -5.7509       -2.4344            -4.2374         -5.1178
8        36        -1.6856        -7.0389       -2.7141            -5.063          -5.14
8.5      16        -1.1353        -3.8061       -2.1919            -3.3747         -5.0746
8.5      22        -1.0879        -5.0087       -2.1503            -4.0506         -5.096
8.5      28        -1.2623        -6.0376       -2.3018            -4.7474         -5.117
8.5      36        -1.7732        -6.2002       -2.7776            -5.6879         -5.1422
=======  ========  =============  ============  =================  ==============  ==================
