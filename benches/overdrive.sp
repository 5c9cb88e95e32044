overdrive: carrier at 58 GHz, -1 dBm, every node kept for the collector-emitter peaks
.include spice/notary_feed.spice
.include benches/fixture.spice
vvcc vcc_pad 0 {vdd}
xbond vcc_pad vcc bond_wire
vvio vio 0 {vio}
xref vio iref bench_ref
xsource in_p in_n carrier pin=-1
xdut in_p in_n i_p i_n q_p q_n tap iref vcc 0 notary_feed
xload_ip i_p port_load
xload_in i_n port_load
xload_qp q_p port_load
xload_qn q_n port_load
xload_tap tap port_load
.control
set num_threads=1
tran 0.25p 1n
write overdrive.raw
.endc
.end
