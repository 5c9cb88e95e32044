Mismatch draws
==============

Written by ``make draws`` (benches/draws.py): the tran bench at tt with 30 mismatch samples,
on the sign-off's own draw and on two more fixed seeds, on the netlists that
signoff/notary_feed.toml simulates (core extracted, inbuf, wilk and tapbuf from their
schematics). Each figure is the row's 3 sigma about the mean, as the sign-off reads it.

==================  ===============================  ===========================
Draw of 30 samples  amplitude_imbalance 3 sigma, dB  phase_mismatch 3 sigma, deg
==================  ===============================  ===========================
sign-off draw       0.216                            1.753
seed 2027           0.246                            2.075
seed 4099           0.265                            2.184
==================  ===============================  ===========================
