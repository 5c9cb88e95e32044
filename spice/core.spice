* drawn core: both output buffers, both isolation networks, the bias mirror, the supply decoupling
.subckt core a_p a_n b_p b_n ib_p ib_n im_p im_n ic_p ic_n i_p i_n itail
+ qb_p qb_n qm_p qm_n qc_p qc_n q_p q_n qtail iref gate vb_in vb_tap vcas vcc vss
xbias iref gate vb_in vb_tap vb_i vb_q vcas vcc vss bias
xbuf_i a_p a_n ib_p ib_n im_p im_n ic_p ic_n i_p i_n itail vb_i vcas vcc vss outbuf
xbuf_q b_p b_n qb_p qb_n qm_p qm_n qc_p qc_n q_p q_n qtail vb_q vcas vcc vss outbuf
xiso_p a_p b_p vss isonet
xiso_n a_n b_n vss isonet
xdec_i vcc vss decap
xdec_q vcc vss decap
.ends core
