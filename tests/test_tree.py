import os
import subprocess

import pytest

from notaryfeed import tree


def test_copy_takes_every_source(tmp_path):
    root = tmp_path / "root"
    for item in tree.SOURCES:
        if item == "Makefile":
            (root / item).parent.mkdir(parents=True, exist_ok=True)
            (root / item).write_text("all:\n")
        else:
            (root / item).mkdir(parents=True)
            (root / item / "cell.txt").write_text(item)
    (root / "build").mkdir()
    folder = tree.copy(str(root), str(tmp_path / "copy"))
    assert sorted(os.listdir(folder)) == sorted(tree.SOURCES)
    assert (tmp_path / "copy" / "xschem" / "cell.txt").read_text() == "xschem"


def test_edit_changes_the_file(tmp_path):
    target = tmp_path / "inbuf.sch"
    target.write_text("coil l=181p\n")
    tree.edit(str(target), "s/l=181p/l=95p/")
    assert target.read_text() == "coil l=95p\n"


def test_edit_that_changes_nothing_fails(tmp_path):
    target = tmp_path / "inbuf.sch"
    target.write_text("coil l=181p\n")
    with pytest.raises(RuntimeError):
        tree.edit(str(target), "s/l=255p/l=95p/")


SIM_OUTPUT = """tran tt: pout_dbm=-0.44955, imbalance_db=-0.00057, supply_mw=99.352
tran tt mismatch: pout_dbm=-0.83683..0.19656(sigma 0.208), imbalance_db=-0.12..0.19(sigma 0.0786)
sparam ff_cold: ngspice: Error: Transient op failed
"""


def test_figures_of_one_run():
    found = tree.figures(SIM_OUTPUT, "tran", "tt")
    assert found == {"pout_dbm": "-0.44955", "imbalance_db": "-0.00057", "supply_mw": "99.352"}


def test_figures_of_a_failed_or_missing_run_are_none():
    assert tree.figures(SIM_OUTPUT, "sparam", "ff_cold") is None
    assert tree.figures(SIM_OUTPUT, "tran", "ss_hot") is None


def test_environment_points_at_the_run_spice_folder(tmp_path):
    folder = tmp_path / "spec" / "tran" / "tt"
    assert tree.environment(str(folder))["SPICE_USERINIT_DIR"] == str(tmp_path / "spice")


def test_configuration_adds_its_includes(tmp_path):
    (tmp_path / "cells.toml").write_text('[[cell]]\nname = "core"\nlayout = "core.gds"\n[spice]\noptions = "x"\n')
    (tmp_path / "top.toml").write_text('include = ["cells.toml"]\n[[cell]]\nname = "inbuf"\n[[bench]]\nname = "tran"\n')
    found = tree.configuration("top.toml", str(tmp_path))
    assert [cell["name"] for cell in found["cell"]] == ["core", "inbuf"]
    assert found["spice"] == {"options": "x"}
    assert [bench["name"] for bench in found["bench"]] == ["tran"]


def test_configuration_of_a_missing_include_fails(tmp_path):
    (tmp_path / "top.toml").write_text('include = "absent.toml"\n')
    with pytest.raises(OSError):
        tree.configuration("top.toml", str(tmp_path))


ROWS = """row output_power, met on the schematic: -3.29525 dBm (at least -4) at ss_hot
row phase_mismatch, missed on the schematic: -2.752507 deg (at least -2, at most 2) at tt, 3sigma of 30 samples
row amplitude_imbalance, met: 1.5e-01 dB (at least -0.3, at most 0.3) at tt
"""


def test_row_value_reads_each_row():
    assert tree.row_value(ROWS, "output_power") == -3.29525
    assert tree.row_value(ROWS, "phase_mismatch") == -2.752507
    assert tree.row_value(ROWS, "amplitude_imbalance") == 0.15


def test_row_value_of_a_missing_row_fails():
    with pytest.raises(ValueError):
        tree.row_value(ROWS, "tap_power")


def test_revision_names_the_commit_and_marks_a_changed_source(tmp_path):
    def git(*arguments):
        subprocess.run(["git", *arguments], cwd=tmp_path, check=True, capture_output=True)

    git("init", "-q")
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "core.spice").write_text(".subckt core a\n.ends core\n")
    git("add", "spice")
    git("-c", "user.name=test", "-c", "user.email=test@localhost", "commit", "-q", "-m", "core")
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=tmp_path, capture_output=True, text=True).stdout.strip()
    assert tree.revision(str(tmp_path)) == head
    (tmp_path / "spice" / "core.spice").write_text(".subckt core a b\n.ends core\n")
    assert tree.revision(str(tmp_path)) == f"{head} with uncommitted changes"
