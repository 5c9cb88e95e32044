startup: vcc ramps in 100 ns, with the reference first and 200 ns late
.include spice/notary_feed.spice
.include benches/fixture.spice
* gear integration, because the late reference's arrival stops the trapezoidal run at hot corners
.option method=gear
.param vstart={vdd} istart=0.5m idelay=1p
vvcc vcc_pad 0 pwl(0 {vstart} 100n {vdd})
xbond vcc_pad vcc bond_wire
vvio vio 0 {vio}
xref vio iref bench_ref start={istart} delay={idelay}
xsource in_p in_n carrier pin=-300
xdut in_p in_n i_p i_n q_p q_n tap iref vcc 0 notary_feed
xload_ip i_p port_load
xload_in i_n port_load
xload_qp q_p port_load
xload_qn q_n port_load
xload_tap tap port_load
.control
set num_threads=1
op
write startup_op.raw i(vvcc)
alterparam vstart=0
alterparam istart=0
reset
tran 0.5n 800n 0 1n
write startup_first.raw
alterparam idelay=200n
reset
tran 0.5n 800n 0 1n
write startup_late.raw
.endc
.end
