Node readings
=============

Written by ``make nodes`` (benches/nodes.py): a 1 A AC current into the node, carrier off,
at tt on the netlists that signoff/notary_feed.toml simulates: the extracted core and the
schematics of the undrawn cells.

======================================  ============  =====================  ===============
Node                                    Im(Z)=0, GHz  abs(Z) at 58 GHz, ohm  Y at 58 GHz, mS
======================================  ============  =====================  ===============
inbuf collector, 181 pH                 52.3          41.4                   22.7 + j8.22
inbuf collector, 95 pH                  62.1          41.0                   23.8 + j-5.49
outbuf mid node, differential, no coil  none          24.9                   40.0 + j3.36
======================================  ============  =====================  ===============

With 95 pH at the inbuf collectors, sparam reads iso_db = -15.3 dB at ff_cold.

Carrier levels at tt with -3 dBm in, from the tran deck with the inner nodes saved:

=======================  ================  ====
Node, positive side      Carrier, mV peak  Vt
=======================  ================  ====
carrier pin in_p         146               5.6
input buffer base        151               5.9
input buffer output o_p  347               13.4
splitter output a_p      207               8.0
output buffer base       61                2.4
output buffer mid node   115               4.4
output buffer collector  382               14.8
output i_p               279               10.8
tap buffer base          156               6.0
tap buffer collector     402               15.6
output tap               302               11.7
=======================  ================  ====
