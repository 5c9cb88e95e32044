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

The table below comes from the schematic netlists of core, inbuf, wilk and tapbuf,
at tt (1.8 V, 27 C). ``make budget`` writes this page.

=========================  =====  ============  ===========  ===============  ===========
Class                      Count  dB a sigma    deg a sigma  Amplitude share  Phase share
=========================  =====  ============  ===========  ===============  ===========
CE unit                    24     0.0485        0.094        96.9 %           46.0 %
cascode unit               24     0.0005        0.101        0.0 %            53.1 %
collector shunt rppd       4      0.0165        0.005        1.9 %            0.0 %
base termination rppd      4      0.0110        0.003        0.8 %            0.0 %
emitter ballast rppd       24     0.0029        0.001        0.4 %            0.0 %
emitter bypass cmim        12     0.0000        0.001        0.0 %            0.0 %
vcas decoupling cmim       24     0.0000        0.000        0.0 %            0.0 %
input match cmim           4      0.0002        0.030        0.0 %            0.8 %
output block cmim          4      0.0000        0.001        0.0 %            0.0 %
isolation rppd             2      0.0000        0.000        0.0 %            0.0 %
isolation cmim             2      0.0000        0.000        0.0 %            0.0 %
Predicted sigma (3 sigma)         0.242 (0.72)  0.68 (2.03)
=========================  =====  ============  ===========  ===============  ===========
