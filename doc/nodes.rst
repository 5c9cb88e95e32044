Node readings
=============

Written by ``make nodes`` (benches/nodes.py): a 1 A AC current into the node, carrier off,
at tt on the netlists that signoff/notary_feed.toml simulates: the extracted core and the
schematics of the undrawn cells.

======================================  ============  =====================  ===============
Node                                    Im(Z)=0, GHz  abs(Z) at 58 GHz, ohm  Y at 58 GHz, mS
======================================  ============  =====================  ===============
inbuf collector, 181 pH                 49.8          36.2                   23.9 + j13.76
inbuf collector, 95 pH                  58.0          40.0                   25.0 + j0.06
outbuf mid node, differential, no coil  none          24.0                   40.9 + j7.49
======================================  ============  =====================  ===============

With 95 pH at the inbuf collectors, sparam reads iso_db = -12.8 dB at ff_cold.

Carrier levels at tt with -3 dBm in, from the tran deck with the inner nodes saved:

=======================  ================  ====
Node, positive side      Carrier, mV peak  Vt
=======================  ================  ====
carrier pin in_p         146               5.6
input buffer base        151               5.8
input buffer output o_p  287               11.1
splitter output a_p      259               10.0
output buffer base       55                2.1
output buffer mid node   113               4.4
output buffer collector  378               14.6
output i_p               277               10.7
tap buffer base          127               4.9
tap buffer collector     356               13.8
output tap               267               10.3
=======================  ================  ====
