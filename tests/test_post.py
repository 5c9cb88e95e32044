import math

import numpy as np
import pytest

from notaryfeed import post


def test_tran_figures_of_known_sines(case):
    result = post.tran(case("post", "tran_known"))
    assert result["pout_dbm"] == pytest.approx(10 * math.log10(0.1**2 / 200 / 1e-3), abs=0.01)
    assert result["imbalance_db"] == pytest.approx(6.02, abs=0.01)
    assert result["phase_deg"] == pytest.approx(5.0, abs=0.05)
    assert result["tap_dbm"] == pytest.approx(-10.0, abs=0.01)
    assert result["margin_db"] == pytest.approx(result["pout_dbm"] + 4.0, abs=1e-6)


def test_supply_counts_vcc_and_the_pin_only(case):
    result = post.tran(case("post", "tran_known"))
    assert result["supply_mw"] == pytest.approx(90.0 + 2.0 * 0.5, abs=0.01)


def test_pin_voltage_is_the_highest_over_the_measured_cycles(case):
    result = post.tran(case("post", "tran_known"))
    assert result["iref_v"] == pytest.approx(2.05, abs=1e-3)


def test_unit_current_and_vcas(case):
    result = post.tran(case("post", "tran_known"))
    assert result["ce_unit_ma"] == pytest.approx(16.0 / 26, abs=1e-6)
    assert result["ce_unit_driven_ma"] == pytest.approx((16.0 - 1.2) / 26, abs=1e-6)
    assert result["vcas_v"] == pytest.approx(1.78, abs=1e-6)


def test_tran_imbalance_sign_follows_the_copies(case):
    result = post.tran(case("post", "tran_swapped"))
    assert result["imbalance_db"] == pytest.approx(-6.02, abs=0.01)
    assert result["phase_deg"] == pytest.approx(-5.0, abs=0.05)


def test_tran_inverted_copy_reads_minus_99(case):
    assert post.tran(case("post", "tran_inverted"))["margin_db"] == -99.0


def test_truncated_run_prints_no_figure(case, capsys):
    assert post.main(["tran", case("post", "tran_truncated")]) == 1
    assert "=" not in capsys.readouterr().out


@pytest.mark.parametrize("name", ["tran_missing", "tran_no_pin_current", "tran_no_pin_voltage", "tran_no_tail"])
def test_missing_vector_prints_no_figure(case, capsys, name):
    assert post.main(["tran", case("post", name)]) == 1
    assert capsys.readouterr().out == ""


def test_settle_time_reads_the_last_excursion():
    time = np.linspace(0, 500e-9, 501)
    current = np.where(time < 120e-9, 0.0, 0.05)
    current[300] = 0.06
    assert post.settle_time(time, current, 0.05) == pytest.approx(301e-9)


def test_settle_time_of_a_current_still_outside_is_none():
    time = np.linspace(0, 500e-9, 501)
    assert post.settle_time(time, 0.04 + 0 * time, 0.05) is None


def test_quiet_reads_the_strongest_pin(case):
    assert post.quiet(case("post", "quiet_known"))["idle_dbm"] == pytest.approx(-30.0, abs=0.1)


def test_copies_of_known_sines():
    time = np.arange(0, 1e-9, 0.05e-12)
    wave = np.sin(2 * np.pi * 58e9 * time)
    vectors = {"time": time, "i_p": 0.2 * wave, "i_n": -0.2 * wave, "q_p": 0.1 * wave, "q_n": -0.1 * wave,
               "tap": 0.1 * wave}
    found = post.copies(vectors)
    assert found["i"] == pytest.approx(10 * np.log10(0.4 ** 2 / 200 / 1e-3), abs=1e-3)
    assert found["i"] - found["q"] == pytest.approx(6.0206, abs=1e-3)
    assert found["tap"] == pytest.approx(10 * np.log10(0.1 ** 2 / 100 / 1e-3), abs=1e-3)
