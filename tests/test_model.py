import math
import os

import numpy as np
import pytest

from conftest import ROOT
from notaryfeed import fit, model, raw

FREQUENCY = np.linspace(50e9, 66e9, 33)
TRUE = {"gf": 1.8, "usat": 0.4, "t": 1.3, "g": 2.8, "ysat": 2.1, "imbalance": 0.2, "phase": 1.5,
        "f0": 56e9, "q": 2.5, "gt": 0.7, "tsat": 0.45, "rtap": 30.0, "rout": 91.0, "zo": 40.0}


def runs():
    """Block runs of a known macro: a 40 ohm input buffer into a 50 ohm splitter, so the splitter run
    and the 50 ohm test load agree."""
    vin = 0.3 * 10 ** ((np.array(model.FRONT_DBM) - model.OPERATING_DBM) / 20) + 0j
    u = fit.compressed(np.abs(vin), TRUE["gf"], TRUE["usat"]) + 0j
    source = u * (50 + TRUE["zo"]) / 50
    tap_load = 1 / TRUE["rtap"] + model.load_admittance(model.CARRIER_HZ)
    front = {
        "vin": vin, "u50": u, "u_low": source[model.FRONT_DBM.index(model.OPERATING_DBM)] * 25 / (25 + TRUE["zo"]),
        "tap": fit.compressed(np.abs(u), TRUE["gt"], TRUE["tsat"]) / (TRUE["rtap"] * tap_load),
        "zin": 45 + 10j, "icc": 0.05, "viref": 2.0, "iiref": 0.5e-3,
        "frequency": FREQUENCY, "front50": np.ones(FREQUENCY.size), "zo": np.full(FREQUENCY.size, TRUE["zo"] + 0j),
        "ztap": np.full(FREQUENCY.size, TRUE["rtap"] + 0j),
    }
    split = {
        "u": np.array([0.2, 0.4, 0.6]), "zw_large": np.full(3, 50 + 0j), "t_large": np.full(3, TRUE["t"] + 0j),
        "frequency": FREQUENCY, "zw": np.full(FREQUENCY.size, 50 + 0j), "t": np.ones(FREQUENCY.size), "iso": 0.02,
    }
    drive = 0.45 * 10 ** (np.array(model.CORE_DBM) / 20)
    loaded = TRUE["rout"] * (1 / TRUE["rout"] + model.load_admittance(model.CARRIER_HZ))
    turn = np.exp(1j * math.radians(TRUE["phase"] / 2))
    scale = 10 ** (TRUE["imbalance"] / 40)
    y = fit.compressed(drive, TRUE["g"], TRUE["ysat"])
    divider = 1 / (TRUE["rout"] * (1 / TRUE["rout"] + model.load_admittance(FREQUENCY)))
    core = {
        "a_i": drive + 0j, "a_q": drive + 0j, "v_i": scale * y * turn / loaded, "v_q": y / turn / scale / loaded,
        "icc": np.full(drive.size, 0.035), "frequency": FREQUENCY,
        "c": fit.resonance(FREQUENCY, TRUE["f0"], TRUE["q"]) * divider,
        "zout": np.full(FREQUENCY.size, 2 * TRUE["rout"] + 0j), "rev": 0.005,
    }
    return front, split, core


def test_parameters_recover_a_known_macro():
    values, errors = model.parameters(*runs())
    for name in ("gf", "usat", "t", "g", "ysat", "f0", "q", "gt", "tsat", "rtap", "rout"):
        assert values[name] == pytest.approx(TRUE[name], rel=1e-2), name
    assert values["imbalance"] == pytest.approx(TRUE["imbalance"], abs=1e-3)
    assert values["phase"] == pytest.approx(TRUE["phase"], abs=1e-3)
    assert values["lin"] > 0 and values["cin"] == 0
    assert values["riref"] == pytest.approx(4000)
    assert max(errors.values()) < 0.01


def test_parameters_refuse_runs_of_other_sweeps():
    front, split, core = runs()
    split["frequency"] = split["frequency"] * 1.01
    with pytest.raises(fit.FitError):
        model.parameters(front, split, core)


def test_missing_run_fails(tmp_path):
    with pytest.raises(OSError):
        model.read_front(str(tmp_path))


def test_garbled_run_fails(tmp_path):
    (tmp_path / "split_0.raw").write_text("Title: split\nNo. Variables: 2\nNo. Points: 4\nVariables:\n")
    with pytest.raises(raw.RawError):
        model.read_split(str(tmp_path))


def test_failed_simulation_fails(tmp_path):
    with pytest.raises(model.RunError):
        model.simulate(str(tmp_path), "broken", "broken\nr1 a 0 nosuchmodel_value\n.tran 1n 1\n.end\n")


def test_model_card_lists_every_value():
    card = model.model_card("macro", {"gf": 1.5, "q": 2.25})
    assert card == ".model macro notary_feed gf=1.5 q=2.25"


def carrier_vectors(amplitude, icc):
    time = np.arange(0, 0.3e-9, 0.25e-12)
    wave = amplitude / 2 * np.cos(2 * np.pi * model.CARRIER_HZ * time)
    vectors = {"time": time, "i(vvcc)": -icc + 0 * time}
    for name in "abiq":
        vectors[f"v({name}_p)"], vectors[f"v({name}_n)"] = wave, -wave
    return vectors


def test_split_runs_are_core_points(monkeypatch):
    runs = {f"core_{index}": carrier_vectors(0.1 * (index + 1), 0.030 + index * 1e-3) for index in range(len(model.CORE_DBM))}
    runs |= {f"split_{index}": carrier_vectors(0.25, 0.040) for index in range(len(model.SPLIT_DBM))}
    sweep = {"frequency": FREQUENCY + 0j, **{f"v({name}_{side})": np.full(FREQUENCY.size, 1.0 if side == "p" else -1.0) + 0j
                                            for name in "ai" for side in "pn"}}
    runs |= {"core_in": sweep, "core_out": sweep}
    monkeypatch.setattr(model, "read", lambda folder, name: runs[name])
    core = model.read_core("unused")
    points = len(model.CORE_DBM) + len(model.SPLIT_DBM)
    assert core["a_i"].size == core["v_q"].size == core["icc"].size == points
    assert abs(core["a_i"][-1]) == pytest.approx(0.25, rel=1e-3)
    assert core["icc"][0] == pytest.approx(0.030) and core["icc"][-1] == pytest.approx(0.040)


def test_whole_run_is_the_tran_bench_run():
    with open(os.path.join(ROOT, "benches", "transient.spice")) as handle:
        bench = [line for line in handle.read().splitlines() if line.startswith("tran ")]
    _, text = model.whole_deck(ROOT, "header.spice", "cells.spice")
    assert bench == [model.TRAN]
    assert model.TRAN in text.splitlines() and ".param pin=-3 lines=1" in text


def test_block_runs_read_cycles_after_the_envelope():
    window = 10 / model.CARRIER_HZ
    for tran in (model.FRONT_TRAN, model.BLOCK_TRAN):
        stop = float(tran.split()[-1].rstrip("n")) * 1e-9
        assert 100e-12 + window < stop < 1e-9


def test_failed_deck_among_several_fails(tmp_path):
    decks = [("broken", "broken\nr1 a 0 nosuchmodel_value\n.tran 1n 1\n.end\n"), ("fine", "fine\nr1 a 0 1\n.end\n")]
    with pytest.raises(model.RunError):
        model.simulate_all(str(tmp_path), decks)
