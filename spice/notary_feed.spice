* feed brings out the follower gate and the splitter outputs for the loop and sparam benches
* lines scales every drawn feed line's estimate, for the doubled-inductance bench
.subckt notary_feed in_p in_n i_p i_n q_p q_n tap iref vcc vss lines=1
xfeed in_p in_n i_p i_n q_p q_n tap iref iref a_p a_n b_p b_n vcc vss feed lines={lines}
.ends notary_feed

.subckt feed in_p in_n i_p i_n q_p q_n tap iref gate a_p a_n b_p b_n vcc vss lines=1
xin in_p in_n o_p o_n vb_in vcas vcc vss inbuf
xsplit_p o_p a_p b_p vss wilk
xsplit_n o_n a_n b_n vss wilk
xtap o_p o_n tap vb_tap vcas vcc vss tapbuf
xbuffers a_p a_n b_p b_n i_p i_n q_p q_n iref gate vb_in vb_tap vcas vcc vss buffers lines={lines}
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
.subckt buffers a_p a_n b_p b_n i_p i_n q_p q_n iref gate vb_in vb_tap vcas vcc vss lines=1
xcore a_p a_n b_p b_n ib_p ib_n im_p im_n ic_p ic_n i_p i_n itail
+ qb_p qb_n qm_p qm_n qc_p qc_n q_p q_n qtail iref gate vb_in vb_tap vcas vcc vss core

* each coil is sized with its drawn feed line in series (build/layout/lines.spice)
* match: 22 ph with the 30 ph line and the 8 um shunt gives about the most gain at ss_hot and
* holds the copies over -4 dbm there with the lines doubled (make match)
* mid: the node is set by the cascode inputs (make nodes), and the coil with its lines cancels
* about a quarter of its susceptance; a coil that resonates it raised the cascode units' phase
* term about threefold in a budget run
* load: 50 ph and the 28.5 ph line, against the collector's 68 ff, 100 ohm shunt and 100 ff dc
* block, give return loss below -8 db at every corner with the cascode units' phase term near
* its null
* tail: the 49 ph line already carries most of the common-mode inductance that 40 ph gave
xmatch_ip a_p lb_ip coil l=22p
xmatch_in a_n lb_in coil l=22p
xmid_i lm_ip lm_in coil l=0.925n
xload_ip lc_ip vcc coil l=50p
xload_in lc_in vcc coil l=50p
xtail_i lt_i vss coil l=10p
xmatch_qp b_p lb_qp coil l=22p
xmatch_qn b_n lb_qn coil l=22p
xmid_q lm_qp lm_qn coil l=0.925n
xload_qp lc_qp vcc coil l=50p
xload_qn lc_qn vcc coil l=50p
xtail_q lt_q vss coil l=10p

* drawn feed lines from each coil port to its row, estimated from the layout (build/layout/lines.spice)
lline_b_ip lb_ip ib_p {lines*line_match}
lline_b_in lb_in ib_n {lines*line_match}
lline_m_ip lm_ip im_p {lines*line_mid}
lline_m_in lm_in im_n {lines*line_mid}
lline_c_ip lc_ip ic_p {lines*line_load}
lline_c_in lc_in ic_n {lines*line_load}
lline_t_i lt_i itail {lines*line_tail}
lline_b_qp lb_qp qb_p {lines*line_match}
lline_b_qn lb_qn qb_n {lines*line_match}
lline_m_qp lm_qp qm_p {lines*line_mid}
lline_m_qn lm_qn qm_n {lines*line_mid}
lline_c_qp lc_qp qc_p {lines*line_load}
lline_c_qn lc_qn qc_n {lines*line_load}
lline_t_q lt_q qtail {lines*line_tail}
.ends buffers
