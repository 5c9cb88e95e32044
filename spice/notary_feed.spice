* feed brings out the follower gate and the splitter outputs for the loop and sparam benches
.subckt notary_feed in_p in_n i_p i_n q_p q_n tap iref vcc vss
xfeed in_p in_n i_p i_n q_p q_n tap iref iref a_p a_n b_p b_n vcc vss feed
.ends notary_feed

.subckt feed in_p in_n i_p i_n q_p q_n tap iref gate a_p a_n b_p b_n vcc vss
xin in_p in_n o_p o_n vb_in vcas vcc vss inbuf
xsplit_p o_p a_p b_p vss wilk
xsplit_n o_n a_n b_n vss wilk
xtap o_p o_n tap vb_tap vcas vcc vss tapbuf
xbuffers a_p a_n b_p b_n i_p i_n q_p q_n iref gate vb_in vb_tap vcas vcc vss buffers
xwires o_p o_n a_p a_n b_p b_n vss wires
.ends feed

* wire loads between undrawn cells
.subckt wires o_p o_n a_p a_n b_p b_n vss
cwire_o_p o_p vss 4f
cwire_o_n o_n vss 4f
cwire_a_p a_p vss 4f
cwire_a_n a_n vss 4f
cwire_b_p b_p vss 4f
cwire_b_n b_n vss 4f
.ends wires

* the drawn core with the output buffers' coils, which sit outside it
.subckt buffers a_p a_n b_p b_n i_p i_n q_p q_n iref gate vb_in vb_tap vcas vcc vss
xcore a_p a_n b_p b_n ib_p ib_n im_p im_n ic_p ic_n i_p i_n itail
+ qb_p qb_n qm_p qm_n qc_p qc_n q_p q_n qtail iref gate vb_in vb_tap vcas vcc vss core

* the mid node is 45.9 + j10.3 ms differential at 58 ghz without its coil (make nodes), so the
* cascode inputs set it; 1 nh cancels a quarter of the susceptance, while a coil that resonates
* it raised the cascode units' phase term about threefold in a budget run
* 100 ph at the collector resonates the drawn collector line with the 90 ohm shunt, for the
* return loss at ss_cold
xmatch_ip a_p ib_p coil l=80p
xmatch_in a_n ib_n coil l=80p
xmid_i im_p im_n coil l=1n
xload_ip ic_p vcc coil l=100p
xload_in ic_n vcc coil l=100p
xtail_i itail vss coil l=40p
xmatch_qp b_p qb_p coil l=80p
xmatch_qn b_n qb_n coil l=80p
xmid_q qm_p qm_n coil l=1n
xload_qp qc_p vcc coil l=100p
xload_qn qc_n vcc coil l=100p
xtail_q qtail vss coil l=40p
.ends buffers
