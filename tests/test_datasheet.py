import pytest

from notaryfeed import datasheet

VALUES = """row,where,value,unit,netlist
output_power,tt,-0.45,dBm,schematic
output_power,ss_hot,-3.3,dBm,schematic
output_power,ss_cold,-1.99,dBm,schematic
output_power,ff_cold,-0.12,dBm,schematic
amplitude_imbalance,"tt, 3sigma of 30 samples",-0.212,dB,schematic
amplitude_imbalance,"tt, 3sigma of 30 samples",0.258,dB,schematic
flatness,tt,2.5,dB,schematic
"""


def test_table_takes_least_typical_and_greatest(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    text = datasheet.table(*datasheet.read_values(str(path)))
    line = next(line for line in text.splitlines() if line.startswith("output_power"))
    assert line.split()[2:9] == ["-0.45", "-3.3", "-1.99", "-0.12", "-3.3", "-0.45", "-0.12"]
    mismatch = next(line for line in text.splitlines() if line.startswith("amplitude_imbalance"))
    assert mismatch.split()[2:5] == ["-0.212", "0.023", "0.258"]
    assert "3sigma of 30 samples" in text
    assert "model" in next(line for line in text.splitlines() if line.startswith("flatness"))


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.replace("-3.3", "n/a"))
    with pytest.raises(ValueError):
        datasheet.read_values(str(path))


def test_missing_values_fail(tmp_path):
    assert datasheet.main([str(tmp_path / "values.csv"), str(tmp_path / "page.rst")]) == 1
