import math
import os

import numpy as np
import pytest

from conftest import write_raw
from notaryfeed import post

F = 58e9


def carrier(time, amplitude, phase_deg):
    return amplitude * np.cos(2 * np.pi * F * time + math.radians(phase_deg))


def tran_case(folder, i_amp=0.2, q_amp=0.1, q_phase=-5.0, tap_amp=0.1, q_sign=1.0):
    time = np.arange(0, 1e-9, 0.25e-12)
    vectors = {
        "time": time,
        "v(i_p)": carrier(time, i_amp / 2, 0.0),
        "v(i_n)": -carrier(time, i_amp / 2, 0.0),
        "v(q_p)": q_sign * carrier(time, q_amp / 2, q_phase),
        "v(q_n)": -q_sign * carrier(time, q_amp / 2, q_phase),
        "v(tap)": carrier(time, tap_amp, 40.0),
        "v(vcc)": 1.8 + 0 * time,
        "v(vio)": 3.3 + 0 * time,
        "i(vvcc)": -0.05 + 0 * time,
        "i(vvio)": -0.5e-3 + 0 * time,
    }
    os.makedirs(folder, exist_ok=True)
    write_raw(os.path.join(folder, "tran.raw"), vectors)
    return folder


def test_tran_figures_of_known_sines(case_path):
    result = post.tran(tran_case(case_path("tran_known")))
    assert result["pout_dbm"] == pytest.approx(10 * math.log10(0.1**2 / 200 / 1e-3), abs=0.01)
    assert result["imbalance_db"] == pytest.approx(6.02, abs=0.01)
    assert result["phase_deg"] == pytest.approx(5.0, abs=0.05)
    assert result["tap_dbm"] == pytest.approx(-10.0, abs=0.01)
    assert result["supply_mw"] == pytest.approx(90.0 + 1.65, abs=0.01)
    assert result["margin_db"] == pytest.approx(result["pout_dbm"] + 4.0, abs=1e-6)


def test_tran_imbalance_sign_follows_the_copies(case_path):
    result = post.tran(tran_case(case_path("tran_swapped"), i_amp=0.1, q_amp=0.2, q_phase=5.0))
    assert result["imbalance_db"] == pytest.approx(-6.02, abs=0.01)
    assert result["phase_deg"] == pytest.approx(-5.0, abs=0.05)


def test_tran_inverted_copy_reads_minus_99(case_path):
    result = post.tran(tran_case(case_path("tran_inverted"), q_sign=-1.0, q_phase=0.0))
    assert result["margin_db"] == -99.0


def test_truncated_run_prints_no_figure(case_path, capsys):
    folder = tran_case(case_path("tran_truncated"))
    path = os.path.join(folder, "tran.raw")
    with open(path, "rb") as handle:
        data = handle.read()
    with open(path, "wb") as handle:
        handle.write(data[: len(data) // 2])
    assert post.main(["tran", folder]) == 1
    assert "=" not in capsys.readouterr().out


def test_missing_vector_prints_no_figure(case_path, capsys):
    folder = case_path("tran_missing")
    os.makedirs(folder, exist_ok=True)
    time = np.arange(0, 1e-9, 0.25e-12)
    write_raw(os.path.join(folder, "tran.raw"), {"time": time, "v(i_p)": carrier(time, 0.1, 0)})
    assert post.main(["tran", folder]) == 1
    assert capsys.readouterr().out == ""


def test_settle_time_reads_the_last_excursion():
    time = np.linspace(0, 500e-9, 501)
    current = np.where(time < 120e-9, 0.0, 0.05)
    current[300] = 0.06
    assert post.settle_time(time, current, 0.05) == pytest.approx(301e-9)


def test_settle_time_of_a_current_still_outside_is_none():
    time = np.linspace(0, 500e-9, 501)
    assert post.settle_time(time, 0.04 + 0 * time, 0.05) is None


def test_quiet_reads_the_strongest_pin(case_path):
    folder = case_path("quiet_known")
    os.makedirs(folder, exist_ok=True)
    time = np.arange(0, 2e-9, 0.5e-12)
    quiet_line = 0.01 * np.cos(2 * np.pi * 100e9 * time)
    vectors = {"time": time}
    for pin in post.PINS:
        vectors[pin] = 0 * time
    vectors["v(i_n)"] = quiet_line
    write_raw(os.path.join(folder, "quiet.raw"), vectors)
    assert post.quiet(folder)["idle_dbm"] == pytest.approx(-30.0, abs=0.1)
