lines: carrier at 58 GHz, -3 dBm, every drawn line estimate doubled
.param pin=-3 lines=2
.include benches/transient.spice
.end
