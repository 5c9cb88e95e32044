tran: carrier at 58 GHz, -3 dBm
.param pin=-3 lines=1
.include benches/transient.spice
.end
