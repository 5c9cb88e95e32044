sparam: output return loss and splitter isolation at the operating point
.param lines=1
.include benches/smallsignal.spice
.end
