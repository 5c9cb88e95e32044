Crossed corners
===============

Written by ``make crossed`` (benches/crossed.py): the benches tran, sparam, loop, quiet,
startup and overdrive, once at each corner of signoff/crossed.toml with no mismatch
samples, on the netlists that signoff/notary_feed.toml simulates.

====================  ============  ==========  ======================  ======================  =============  ========  =========
Figure                ss_cold_high  ff_hot_low  slow_hbt_fast_passives  fast_hbt_slow_passives  fast_caps_hot  skew_hot  skew_cold
====================  ============  ==========  ======================  ======================  =============  ========  =========
tran.pout_dbm         1.6807        1.0926      -3.7251                 4.7015                  -1.5929        -3.7555   0.77258
tran.tap_dbm          -3.1786       -0.22034    -4.905                  0.87761                 -4.0432        -7.4595   -3.9488
tran.margin_db        5.6807        5.0926      0.27487                 8.7014                  2.4071         0.24446   4.7726
tran.supply_mw        101.53        94.38       84.993                  115.14                  86.562         84.926    89.234
tran.iref_v           2.0978        1.7564      1.9709                  1.9033                  1.9971         1.9709    2.098
sparam.rl_db          -8.7857       -11.867     -12.328                 -8.5059                 -9.2954        -11.14    -8.7931
sparam.iso_db         -18.063       -27.289     -32.379                 -19.046                 -20.948        -21.594   -18.009
loop.pm_deg           72.417        68.207      75.114                  70.148                  76.526         76.004    74.35
quiet.idle_dbm        -78.771       -82.09      -81.775                 -79.01                  -81.963        -80.614   -78.757
startup.settle_ns     226.41        220.71      221.81                  224.16                  222.94         225.94    228.34
startup.vce_peak_v    1.4385        1.3999      1.409                   1.4305                  1.4076         1.4089    1.3593
overdrive.vce_peak_v  1.2251        1.1784      1.1569                  1.3278                  1.1997         1.1045    1.2763
====================  ============  ==========  ======================  ======================  =============  ========  =========
