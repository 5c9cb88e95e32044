Mismatch draws
==============

Written by ``make draws`` (benches/draws.py): the tran bench at tt with 30 mismatch samples,
on the sign-off's own draw and on four more fixed seeds, on the netlists that
signoff/notary_feed.toml simulates (core extracted, inbuf, wilk and tapbuf from their
schematics). Each figure is the mean moved by three sample sigmas, as the sign-off reads
its 3sigma rows; the last row pools every sample of the five draws. This page was
written on commit a6f177d.

===================  ===============================  ===========================
Draw of 30 samples   amplitude_imbalance 3 sigma, dB  phase_mismatch 3 sigma, deg
===================  ===============================  ===========================
sign-off draw        0.277                            1.469
seed 2027            0.291                            1.863
seed 4099            0.272                            1.533
seed 6151            0.309                            1.912
seed 8209            0.247                            1.545
pooled, 150 samples  0.276                            1.663
===================  ===============================  ===========================
