Crossed corners
===============

Written by ``make crossed`` (benches/crossed.py): the benches tran, sparam, loop, quiet,
startup and overdrive, once at each corner of signoff/crossed.toml with no mismatch
samples, on the netlists that signoff/notary_feed.toml simulates.

====================  ============  ==========  ======================  ======================  =============  ========  =========
Figure                ss_cold_high  ff_hot_low  slow_hbt_fast_passives  fast_hbt_slow_passives  fast_caps_hot  skew_hot  skew_cold
====================  ============  ==========  ======================  ======================  =============  ========  =========
tran.pout_dbm         1.9723        1.0548      -3.4596                 4.6952                  -1.2074        -3.3608   1.0811
tran.tap_dbm          -1.5883       0.50087     -3.9133                 2.0169                  -3.0622        -5.44     -2.3211
tran.margin_db        5.9723        5.0548      0.54042                 8.6952                  2.7926         0.63923   5.0811
tran.supply_mw        101.94        94.286      83.937                  116.98                  86.166         83.945    89.168
tran.iref_v           2.098         1.7565      1.971                   1.9034                  1.9974         1.971     2.0981
sparam.rl_db          -9.0573       -11.767     -13.056                 -8.6201                 -9.7489        -11.541   -9.0623
sparam.iso_db         -20.147       -29.415     -34.483                 -21.14                  -23.171        -23.477   -20.09
loop.pm_deg           72.478        68.261      75.236                  70.163                  76.689         76.112    74.411
quiet.idle_dbm        -78.856       -82.2       -81.833                 -79.153                 -82.095        -80.645   -78.842
startup.settle_ns     226.54        220.38      221.6                   224.18                  223.25         225.82    227.92
startup.vce_peak_v    1.4383        1.3992      1.4081                  1.4308                  1.4076         1.4089    1.3593
overdrive.vce_peak_v  1.239         1.2132      1.1339                  1.3781                  1.1781         1.1035    1.2768
====================  ============  ==========  ======================  ======================  =============  ========  =========
