import math

import numpy as np
import pytest

from notaryfeed import fit


def test_tanh_fundamental_limits():
    small, large = fit.tanh_fundamental([1e-3, 50.0])
    assert small == pytest.approx(1e-3, rel=1e-4)
    assert large == pytest.approx(4 / math.pi, rel=2e-2)


def test_compression_recovers_gain_and_saturation():
    drive = np.array([0.05, 0.15, 0.3, 0.45, 0.6])
    gain, sat, error = fit.compression(drive, fit.compressed(drive, 2.4, 0.7))
    assert gain == pytest.approx(2.4, rel=1e-3)
    assert sat == pytest.approx(0.7, rel=1e-3)
    assert error < 1e-3


def test_compression_takes_points_in_any_order():
    drive = np.array([0.6, 0.05, 0.3, 0.15])
    gain, sat, _ = fit.compression(drive, fit.compressed(drive, 1.5, 0.4))
    assert (gain, sat) == (pytest.approx(1.5, rel=1e-3), pytest.approx(0.4, rel=1e-3))


def test_band_pass_recovers_centre_and_q():
    frequency = np.linspace(52e9, 64e9, 13)
    response = 3.0 * fit.resonance(frequency, 59e9, 2.2)
    f0, q, peak, error = fit.band_pass(frequency, response)
    assert f0 == pytest.approx(59e9, rel=1e-4)
    assert q == pytest.approx(2.2, rel=1e-3)
    assert peak == pytest.approx(3.0, rel=1e-3)
    assert error < 1e-3


def test_band_pass_centre_below_the_band():
    frequency = np.linspace(52e9, 64e9, 13)
    f0, q, _, _ = fit.band_pass(frequency, fit.resonance(frequency, 50e9, 2.6))
    assert f0 == pytest.approx(50e9, rel=1e-3)
    assert q == pytest.approx(2.6, rel=1e-2)


@pytest.mark.parametrize("drive, response", [
    ([0.1, 0.2], [0.2, 0.3]),
    ([0.1, 0.2, float("nan")], [0.2, 0.3, 0.4]),
    ([0.1, 0.2, 0.0], [0.2, 0.3, 0.4]),
    ([0.1, 0.2, 0.3], [0.2, 0.3]),
])
def test_compression_refuses_bad_runs(drive, response):
    with pytest.raises(fit.FitError):
        fit.compression(drive, response)


def test_port_inductive_and_capacitive():
    frequency, block = 58e9, 10e-12
    for impedance in (30 + 20j, 60 - 25j):
        resistance, capacitance, inductance = fit.port(impedance, frequency, block)
        admittance = fit.port_admittance(frequency, resistance, capacitance, inductance, block)
        assert 1 / admittance == pytest.approx(impedance, rel=1e-9)
        assert (inductance > 0) == (impedance.imag > 0)
        assert (capacitance > 0) == (impedance.imag < 0)


def test_port_without_resistance_fails():
    with pytest.raises(fit.FitError):
        fit.port(-5 + 30j, 58e9, 10e-12)


def test_compression_weights_favour_the_specified_levels():
    drive = np.array([0.05, 0.15, 0.3, 0.45, 0.6])
    response = fit.compressed(drive, 2.4, 0.7) * np.array([1.3, 1.0, 1.0, 1.0, 1.0])
    plain, _, _ = fit.compression(drive, response)
    weighted, _, _ = fit.compression(drive, response, [1e-4, 1, 1, 1, 1])
    assert abs(weighted / 2.4 - 1) < 0.01 < abs(plain / 2.4 - 1)


def test_compression_refuses_bad_weights():
    drive = np.array([0.05, 0.15, 0.3])
    with pytest.raises(fit.FitError):
        fit.compression(drive, fit.compressed(drive, 2.4, 0.7), [0, 0, 0])


def test_anchored_compression_passes_through_its_point():
    drive = np.array([0.05, 0.15, 0.3, 0.45, 0.6])
    response = fit.compressed(drive, 2.4, 0.7) * np.array([1.0, 1.0, 1.05, 1.0, 1.0])
    gain, sat, _ = fit.compression(drive, response, anchor=2)
    assert fit.compressed(drive[2:3], gain, sat)[0] == pytest.approx(response[2], rel=1e-6)
    exact, _, _ = fit.compression(drive, fit.compressed(drive, 2.4, 0.7), anchor=2)
    assert exact == pytest.approx(2.4, rel=1e-3)
