.include spice/notary_feed.spice
.include benches/fixture.spice
vvcc vcc_pad 0 {vdd}
xbond vcc_pad vcc bond_wire
vvio vio 0 {vio}
xref vio iref bench_ref
xsource in_p in_n carrier pin=-300
xdut in_p in_n i_p i_n q_p q_n tap iref iref a_p a_n b_p b_n vcc 0 feed lines={lines}
xload_ip i_p port_load
xload_in i_n port_load
xload_qp q_p port_load
xload_qn q_n port_load
xload_tap tap port_load
iport_ip 0 i_p dc 0 ac 0
iport_in i_n 0 dc 0 ac 0
iport_qp 0 q_p dc 0 ac 0
iport_qn q_n 0 dc 0 ac 0
iinj_ap 0 a_p dc 0 ac 0
iinj_bp 0 b_p dc 0 ac 0
iinj_an 0 a_n dc 0 ac 0
iinj_bn 0 b_n dc 0 ac 0
.control
set num_threads=1

* differential s22 of each copy at 100 ohm
* the loads come back out of the measured admittance, 100 ohm and 10 fF across a copy, because
* the mixer's 20 fF a side is load and not chip
alter @iport_ip[acmag] = 1
alter @iport_in[acmag] = 1
ac lin 15 56.5g 60g
let zchip = 1/(1/(v(i_p) - v(i_n)) - 1/100 - j(2*pi*frequency*10e-15))
let rl_i = vecmax(db((zchip - 100)/(zchip + 100)))
alter @iport_ip[acmag] = 0
alter @iport_in[acmag] = 0
alter @iport_qp[acmag] = 1
alter @iport_qn[acmag] = 1
ac lin 15 56.5g 60g
let zchip = 1/(1/(v(q_p) - v(q_n)) - 1/100 - j(2*pi*frequency*10e-15))
let rl_q = vecmax(db((zchip - 100)/(zchip + 100)))
alter @iport_qp[acmag] = 0
alter @iport_qn[acmag] = 0

* isolation: current into one splitter output, voltage at the other output of the same splitter
alter @iinj_ap[acmag] = 1
ac lin 1 58g 58g
let iso_ap = db(v(b_p)/v(a_p))
alter @iinj_ap[acmag] = 0
alter @iinj_bp[acmag] = 1
ac lin 1 58g 58g
let iso_bp = db(v(a_p)/v(b_p))
alter @iinj_bp[acmag] = 0
alter @iinj_an[acmag] = 1
ac lin 1 58g 58g
let iso_an = db(v(b_n)/v(a_n))
alter @iinj_an[acmag] = 0
alter @iinj_bn[acmag] = 1
ac lin 1 58g 58g
let iso_bn = db(v(a_n)/v(b_n))

let rl = max(ac1.rl_i, ac2.rl_q)
let iso = max(max(ac3.iso_ap, ac4.iso_bp), max(ac5.iso_an, iso_bn))
echo "rl_db = $&rl"
echo "iso_db = $&iso"

* each copy's port stays passive: least real part of its own impedance from 1 to 300 ghz
alter @iinj_bn[acmag] = 0
alter @iport_ip[acmag] = 1
alter @iport_in[acmag] = 1
ac dec 40 1g 300g
let zwide = 1/(1/(v(i_p) - v(i_n)) - 1/100 - j(2*pi*frequency*10e-15))
let zre_i = vecmin(real(zwide))
alter @iport_ip[acmag] = 0
alter @iport_in[acmag] = 0
alter @iport_qp[acmag] = 1
alter @iport_qn[acmag] = 1
ac dec 40 1g 300g
let zwide = 1/(1/(v(q_p) - v(q_n)) - 1/100 - j(2*pi*frequency*10e-15))
let zre = min(ac7.zre_i, vecmin(real(zwide)))
echo "zout_re_min_ohm = $&zre"
.endc
