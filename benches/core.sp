core: both output buffers alone at 58 GHz, driven at the splitter ports through their match
.include spice/notary_feed.spice
.include benches/fixture.spice
vvcc vcc_pad 0 {vdd}
xbond vcc_pad vcc bond_wire
vvio vio 0 {vio}
xref vio ref bench_ref
viref ref iref 0

* one 50 ohm carrier a copy, dc-blocked into the splitter ports
xsource_i sa_p sa_n carrier pin=-6.6
xsource_q sb_p sb_n carrier pin=-6.6
cdc_ap sa_p a_p 10p
cdc_an sa_n a_n 10p
cdc_bp sb_p b_p 10p
cdc_bn sb_n b_n 10p

xdut a_p a_n b_p b_n i_p i_n q_p q_n iref iref vb_in vb_tap vcas vcc 0 buffers

xload_ip i_p port_load
xload_in i_n port_load
xload_qp q_p port_load
xload_qn q_n port_load

.control
set num_threads=1
save v(i_p) v(i_n) v(q_p) v(q_n) v(vcc) v(iref) i(vvcc) i(viref)
tran 0.25p 1n

* fundamental of each copy over the last ten cycles
let omega = 2 * pi * 58e9
let last = length(time) - 1
let span = 10 / 58e9
let window = time ge (time[last] - span)
let vi = (v(i_p) - v(i_n)) * window
let vq = (v(q_p) - v(q_n)) * window
let ci = integ(vi * cos(omega * time))
let si = integ(vi * sin(omega * time))
let cq = integ(vq * cos(omega * time))
let sq = integ(vq * sin(omega * time))
let energy = integ((v(iref) * i(viref) - v(vcc) * i(vvcc)) * window)

* differential power into the two 50 ohm loads of a copy
let amp_i = 2 * sqrt(ci[last]^2 + si[last]^2) / span
let amp_q = 2 * sqrt(cq[last]^2 + sq[last]^2) / span
let dbm_i = 10 * log10(amp_i^2 / 200 / 1e-3)
let dbm_q = 10 * log10(amp_q^2 / 200 / 1e-3)
let pout_dbm = dbm_i
if dbm_q < dbm_i
  let pout_dbm = dbm_q
end
let imbalance_db = dbm_i - dbm_q
let supply_mw = energy[last] / span * 1e3
echo "pout_dbm = $&pout_dbm"
echo "imbalance_db = $&imbalance_db"
echo "supply_mw = $&supply_mw"
.endc
.end
