import pytest

from notaryfeed import lbase

CELLS = """.subckt outbuf c b vcas vcc vss
XQ1 m b e vss npn13G2 Nx=1
XQ2 c vcas m vss npn13G2 Nx=1
XC1 vcas vss cap_cmim w=20e-6 l=20e-6 m=1
XC2 c vcc cap_cmim w=20e-6 l=20e-6 m=1
XC3 vss vcas cap_cmim w=20e-6 l=20e-6 m=1
.ends outbuf
"""


def test_cascode_base_and_decoupling_returns_get_wire_inductance():
    text, count = lbase.add_base_inductance(CELLS)
    assert count == 3
    assert "XQ2 c vcas_base1 m vss npn13G2 Nx=1" in text
    assert "lwire_base1 vcas_base1 vcas {lwire}" in text
    assert "XC1 vcas vss_return2 cap_cmim" in text
    assert "XC3 vss_return3 vcas cap_cmim" in text
    assert "XQ1 m b e vss npn13G2 Nx=1" in text
    assert "XC2 c vcc cap_cmim" in text


def test_netlist_without_cascodes_fails():
    with pytest.raises(ValueError):
        lbase.add_base_inductance(".subckt x a b\nr1 a b 1k\n.ends x\n")


def test_continued_instance_lines_are_read_whole():
    text, count = lbase.add_base_inductance(".subckt cas c vcas e vss\nXQ1 c\n+ vcas e vss npn13G2 Nx=1\n.ends cas\n")
    assert count == 1
    assert "XQ1 c vcas_base1 e vss npn13G2 Nx=1" in text


def test_sign_off_holds_the_estimate_and_the_layout_limit(monkeypatch):
    monkeypatch.delenv("LBASE_PH", raising=False)
    assert lbase.wire_values() == (30, 60)


def test_sweep_from_the_environment(monkeypatch):
    monkeypatch.setenv("LBASE_PH", "30,60,100,200")
    assert lbase.wire_values() == (30, 60, 100, 200)


@pytest.mark.parametrize("text", ["60,100", "60,30", "30,6O"])
def test_sweep_without_the_estimate_or_out_of_order_or_garbled_fails(monkeypatch, text):
    monkeypatch.setenv("LBASE_PH", text)
    with pytest.raises(ValueError):
        lbase.wire_values()
