loop: beta-helper loop of the bias mirror broken at the follower gate (two-injection return ratio)
.include spice/notary_feed.spice
.include benches/fixture.spice
vvcc vcc_pad 0 {vdd}
xbond vcc_pad vcc bond_wire
vvio vio 0 {vio}
xref vio iref bench_ref
xsource in_p in_n carrier pin=-300
xdut in_p in_n i_p i_n q_p q_n tap iref gate a_p a_n b_p b_n vcc 0 feed
xload_ip i_p port_load
xload_in i_n port_load
xload_qp q_p port_load
xload_qn q_n port_load
xload_tap tap port_load
vinj gate iref dc 0 ac 1
iinj 0 gate dc 0 ac 0
.control
set num_threads=1
ac dec 40 1k 200g
let tv = -v(iref)/v(gate)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1k 200g
let ti = i(vinj)/(1 - i(vinj))
let tv = ac1.tv
let loop_gain = (tv*ti - 1)/(tv + ti + 2)
let gain_db = db(loop_gain)
let phase_deg = cph(loop_gain)*180/pi
meas ac unity_hz when gain_db=0 cross=last
meas ac phase_at_unity find phase_deg at=unity_hz
let pm = 180 + phase_at_unity
let dc_gain = gain_db[0]
echo "pm_deg = $&pm"
echo "unity_hz = $&unity_hz"
echo "dc_gain_db = $&dc_gain"
.endc
.end
