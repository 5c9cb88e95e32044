sparam_lines: output return loss and splitter isolation with every drawn line estimate doubled
.param lines=2
.include benches/smallsignal.spice
.end
