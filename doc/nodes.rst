Node readings
=============

Written by ``make nodes`` (benches/nodes.py): a 1 A AC current into the node, carrier off,
at tt on the netlists that signoff/notary_feed.toml simulates: the extracted core and the
schematics of the undrawn cells.

======================================  ============  =====================  ===============
Node                                    Im(Z)=0, GHz  abs(Z) at 58 GHz, ohm  Y at 58 GHz, mS
======================================  ============  =====================  ===============
inbuf collector, 181 pH                 47.7          25.1                   35.8 + j17.36
inbuf collector, 95 pH                  55.6          27.1                   36.8 + j3.68
outbuf mid node, differential, no coil  none          21.3                   45.9 + j10.26
======================================  ============  =====================  ===============

With 95 pH at the inbuf collectors, sparam reads iso_db = -12.1 dB at ff_cold.

Carrier levels at tt with -3 dBm in, from the tran deck with the inner nodes saved:

=======================  ================  ====
Node, positive side      Carrier, mV peak  Vt
=======================  ================  ====
carrier pin in_p         146               5.7
input buffer base        154               6.0
input buffer output o_p  173               6.7
splitter output a_p      235               9.1
output buffer base       43                1.6
output buffer mid node   81                3.1
output buffer collector  221               8.6
output i_p               212               8.2
tap buffer base          69                2.7
tap buffer collector     421               16.3
output tap               202               7.8
=======================  ================  ====
