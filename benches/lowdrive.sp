lowdrive: carrier at 58 GHz, -5 dBm, the low end of the drive range
.param pin=-5 lines=1
.include benches/transient.spice
.end
