Mismatch budget
===============

The mismatch budget predicts the spread of amplitude imbalance and phase mismatch (I minus Q)
from the output buffers and isolation networks, one class of matched device at a time. One
instance of each class is moved by one sigma of the kit's mismatch draw, up and then down, while
every other device stays nominal, and the whole circuit's tran bench (58 GHz, -3 dBm) reads both
figures. A class's figure is half the difference between the two moves. A device with more than
one draw (rppd draws its sheet resistance, width and length) is moved for each draw, and its
figure is the root sum of squares. The predicted sigma is the root sum of squares of every
instance's figure, that is of each class's figure times the square root of its count, and a
class's share is its part of that sum. The prediction assumes independent draws and small
changes, and counts only the classes listed.

In the extracted layout, core is one flat subcircuit with renamed devices, so each class is
found by the nets at its device terminals. A CE unit, for example, is an npn13G2 whose base is
ib_p, ib_n, qb_p or qb_n, and a cascode unit is one whose base is vcas and whose collector is an
ic or qc net. The device moved is one of the I buffer's p half wherever the nets show the side,
and only its line is changed. The vcas decoupling capacitors of the two buffers share their
nets, and the bias mirror's own vcas capacitor is told from them by its size. Devices of the
bias mirror are never moved. In the schematic, the classes are found by instance name in outbuf
and isonet, and the device is moved in a renamed copy of outbuf that only xbuf_i uses. A kit
device that fits no class or more than one, or a class with no device, stops the budget.

The table below comes from the extracted layout of core and the schematics of inbuf, wilk and
tapbuf, at tt (1.8 V, 27 C). ``make budget`` writes this page, here on commit a6f177d.

=========================  =====  ============  ===========  ===============  ===========
Class                      Count  dB a sigma    deg a sigma  Amplitude share  Phase share
=========================  =====  ============  ===========  ===============  ===========
CE unit                    52     0.0117        0.070        88.2 %           95.6 %
cascode unit               20     0.0032        0.016        2.5 %            2.0 %
collector shunt rppd       4      0.0098        0.008        4.7 %            0.1 %
base termination rppd      4      0.0052        0.019        1.3 %            0.5 %
emitter ballast rppd       52     0.0022        0.000        3.2 %            0.0 %
emitter bypass cmim        26     0.0000        0.000        0.0 %            0.0 %
vcas decoupling cmim       20     0.0000        0.000        0.0 %            0.0 %
input match cmim           4      0.0011        0.033        0.1 %            1.6 %
output block cmim          4      0.0002        0.011        0.0 %            0.2 %
isolation rppd             2      0.0000        0.000        0.0 %            0.0 %
isolation cmim             2      0.0000        0.000        0.0 %            0.0 %
Predicted sigma (3 sigma)         0.090 (0.27)  0.51 (1.54)
=========================  =====  ============  ===========  ===============  ===========
