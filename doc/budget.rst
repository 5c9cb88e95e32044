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
tapbuf, at tt (1.8 V, 27 C). ``make budget`` writes this page.

=========================  =====  ============  ===========  ===============  ===========
Class                      Count  dB a sigma    deg a sigma  Amplitude share  Phase share
=========================  =====  ============  ===========  ===============  ===========
CE unit                    64     0.0072        0.072        68.2 %           91.1 %
cascode unit               20     0.0065        0.035        17.2 %           6.6 %
collector shunt rppd       4      0.0099        0.011        8.0 %            0.1 %
base termination rppd      4      0.0058        0.023        2.7 %            0.6 %
emitter ballast rppd       64     0.0017        0.000        3.8 %            0.0 %
emitter bypass cmim        32     0.0000        0.000        0.0 %            0.0 %
vcas decoupling cmim       20     0.0000        0.000        0.0 %            0.0 %
input match cmim           4      0.0010        0.037        0.1 %            1.5 %
output block cmim          4      0.0002        0.010        0.0 %            0.1 %
isolation rppd             2      0.0000        0.000        0.0 %            0.0 %
isolation cmim             2      0.0000        0.000        0.0 %            0.0 %
Predicted sigma (3 sigma)         0.070 (0.21)  0.60 (1.81)
=========================  =====  ============  ===========  ===============  ===========
