title
.include cells.spice
xdut a b vcc 0 top
.control
run
.endc
