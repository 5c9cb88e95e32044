Crossed corners
===============

Written by ``make crossed`` (benches/crossed.py): the benches tran, sparam, loop, quiet,
startup and overdrive, once at each corner of benches/crossed.toml with no mismatch
samples, on the netlists that signoff/notary_feed.toml simulates.

====================  ============  ==========  ======================  ======================  ========  =========
Figure                ss_cold_high  ff_hot_low  slow_hbt_fast_passives  fast_hbt_slow_passives  skew_hot  skew_cold
====================  ============  ==========  ======================  ======================  ========  =========
tran.pout_dbm         -1.3537       -0.14539    -5.3296                 2.0044                  -4.2173   -3.6751
tran.tap_dbm          -5.3961       -2.2182     -7.7644                 -0.80784                -8.117    -7.3856
tran.margin_db        2.6463        3.8546      -1.3296                 6.0045                  -0.21729  0.32489
tran.supply_mw        95.676        102.23      93.389                  102.72                  111.21    71.077
tran.iref_v           2.1114        1.819       2.032                   1.9173                  2.1058    2.0571
sparam.rl_db          -7.7497       -9.0473     -9.9196                 -7.3247                 -9.7961   -7.7767
sparam.iso_db         -20.088       -25.932     -28.385                 -21.73                  -20.031   -20.066
loop.pm_deg           72.516        70.854      78.765                  70.427                  85.482    71.745
quiet.idle_dbm        -119.21       -117.53     -116.59                 -119.6                  -115.05   -120.08
startup.settle_ns     226.09        221.94      222.22                  225.09                  221.76    227.35
startup.vce_peak_v    1.439         1.3993      1.4084                  1.4313                  1.4088    1.3552
overdrive.vce_peak_v  1.2836        1.4021      1.1645                  1.5483                  1.2321    1.2294
====================  ============  ==========  ======================  ======================  ========  =========
