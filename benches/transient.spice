.include spice/notary_feed.spice
.include benches/fixture.spice
vvcc vcc_pad 0 {vdd}
xbond vcc_pad vcc bond_wire
vvio vio 0 {vio}
xref vio iref_source bench_ref
* ammeter at the pin, so that supply_mw counts the pin and not the bench mirror
viref iref_source iref dc 0
xsource in_p in_n carrier pin={pin}
xdut in_p in_n i_p i_n q_p q_n tap iref vcc 0 notary_feed lines={lines}
xload_ip i_p port_load
xload_in i_n port_load
xload_qp q_p port_load
xload_qn q_n port_load
xload_tap tap port_load
.control
set num_threads=1
save v(i_p) v(i_n) v(q_p) v(q_n) v(tap) v(vcc) v(iref) i(vvcc) i(viref) v(xdut.xfeed.vcas) l.xdut.xfeed.xbuffers.lline_t_i#branch l.xdut.xfeed.xbuffers.lline_t_q#branch
tran 0.25p 1n
write tran.raw v(i_p) v(i_n) v(q_p) v(q_n) v(tap) v(vcc) v(iref) i(vvcc) i(viref) v(xdut.xfeed.vcas) l.xdut.xfeed.xbuffers.lline_t_i#branch l.xdut.xfeed.xbuffers.lline_t_q#branch
.endc
