import pytest

from notaryfeed import netlist

DECK = """title
.include cells.spice
xdut a b vcc 0 top
.control
run
.endc
"""

CELLS = """* cells
.subckt top a b vcc vss
x1 a mid vss stage
x2 mid b vss stage
.ends top
.subckt stage in out vss
XQ1 out in e vss npn13G2 Nx=1
XR1 e vss vss rppd w=1e-6 l=1e-6
XQ2 out
+ in vss vss npn13G2 Nx=1
.ends stage
"""


def test_flattened_terminals(case_path):
    with open(case_path("cells.spice"), "w") as handle:
        handle.write(CELLS)
    with open(case_path("run.sp"), "w") as handle:
        handle.write(DECK)
    found = netlist.npn_terminals(case_path("run.sp"))
    assert ("xdut.x1.xq1", "xdut.mid", "xdut.x1.e") in found
    assert ("xdut.x2.xq2", "b", "0") in found
    assert len(found) == 4


def test_port_count_mismatch_fails(case_path):
    with open(case_path("bad.sp"), "w") as handle:
        handle.write(CELLS + "xdut a b top\n")
    with pytest.raises(netlist.NetlistError):
        netlist.npn_terminals(case_path("bad.sp"))


def test_netlist_without_transistors_fails(case_path):
    with open(case_path("empty.sp"), "w") as handle:
        handle.write("title\nr1 a 0 1k\n")
    with pytest.raises(netlist.NetlistError):
        netlist.npn_terminals(case_path("empty.sp"))
