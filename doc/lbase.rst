Cascode base inductance
=======================

Written by ``make lbase`` (benches/lbase.py): the quiet bench with a wire inductance in
series with every cascode base on vcas and every vcas decoupling return, on the netlists
that signoff/notary_feed.toml simulates. Each figure is the strongest output line after
the supply step; stable_ph is the largest inductance up to which every line stays under
-40 dBm.

=======  ==========  ==========  ===========  ===========  =========
Corner   30 pH, dBm  60 pH, dBm  100 pH, dBm  200 pH, dBm  stable_ph
=======  ==========  ==========  ===========  ===========  =========
tt       -81.052     -81.056     -81.051      -3.2506      100
ss_hot   -78.771     -78.77      -78.772      -4.4437      100
ss_cold  -78.842     -78.84      -78.842      -3.2367      100
ff_cold  -82.786     -82.779     -8.5248      -5.2865      60
=======  ==========  ==========  ===========  ===========  =========
