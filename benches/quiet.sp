quiet: carrier off, 50 mV supply step and a kick on one input side
.include spice/notary_feed.spice
.include benches/fixture.spice
vvcc vcc_pad 0 pwl(0 {vdd} 50p {vdd} 60p {vdd+0.05})
xbond vcc_pad vcc bond_wire
vvio vio 0 {vio}
xref vio iref bench_ref
xsource in_p in_n carrier pin=-300 kick=0.05
xdut in_p in_n i_p i_n q_p q_n tap iref vcc 0 notary_feed
xload_ip i_p port_load
xload_in i_n port_load
xload_qp q_p port_load
xload_qn q_n port_load
xload_tap tap port_load
.control
set num_threads=1
save v(i_p) v(i_n) v(q_p) v(q_n) v(tap)
tran 0.5p 2n
write quiet.raw v(i_p) v(i_n) v(q_p) v(q_n) v(tap)
.endc
.end
