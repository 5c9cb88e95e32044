import pytest

from notaryfeed import netlist


def test_flattened_terminals(case):
    found = netlist.npn_terminals(case("netlist", "run.sp"))
    assert ("xdut.x1.xq1", "xdut.mid", "xdut.x1.e") in found
    assert ("xdut.x2.xq2", "b", "0") in found
    assert len(found) == 4


def test_port_count_mismatch_fails(case):
    with pytest.raises(netlist.NetlistError):
        netlist.npn_terminals(case("netlist", "bad.sp"))


def test_netlist_without_transistors_fails(case):
    with pytest.raises(netlist.NetlistError):
        netlist.npn_terminals(case("netlist", "empty.sp"))
