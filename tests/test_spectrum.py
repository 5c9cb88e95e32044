import math

import numpy as np
import pytest

from notaryfeed import spectrum

F = 58e9


def sine(amplitude, phase_deg, frequency=F, stop=1e-9, step=0.25e-12):
    time = np.arange(0, stop + step / 2, step)
    return time, amplitude * np.cos(2 * np.pi * frequency * time + math.radians(phase_deg))


@pytest.mark.parametrize("amplitude,phase", [(0.2, 0.0), (0.05, 30.0), (1.3, -120.0), (0.4, 179.0)])
def test_fundamental_amplitude_and_phase(amplitude, phase):
    time, value = sine(amplitude, phase)
    line = spectrum.fundamental(time, value, F)
    assert abs(line) == pytest.approx(amplitude, rel=1e-3)
    assert math.degrees(np.angle(line)) == pytest.approx(phase, abs=0.1)


def test_uneven_time_steps_are_resampled():
    time, _ = sine(1.0, 0.0)
    rng = np.random.default_rng(5)
    time = np.sort(time + rng.uniform(-0.1e-12, 0.1e-12, time.size))
    value = 0.3 * np.sin(2 * np.pi * F * time)
    line = spectrum.fundamental(time, value, F)
    assert abs(line) == pytest.approx(0.3, rel=2e-3)
    assert math.degrees(np.angle(line)) == pytest.approx(-90.0, abs=0.3)


def test_harmonics_do_not_leak_into_the_fundamental():
    time, value = sine(0.2, 10.0)
    value = value + 0.1 * np.cos(2 * 2 * np.pi * F * time) + 0.05
    assert abs(spectrum.fundamental(time, value, F)) == pytest.approx(0.2, rel=1e-3)


def test_strongest_line_finds_the_carrier_and_a_subharmonic():
    time, value = sine(0.2, 0.0)
    assert spectrum.strongest_line(time, value, F) == 10
    _, sub = sine(0.5, 0.0, frequency=F / 2)
    assert spectrum.strongest_line(time, value + sub, F) == 5


def test_too_short_a_waveform_fails():
    time, value = sine(0.2, 0.0, stop=100e-12)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.fundamental(time, value, F)


def test_time_that_does_not_rise_fails():
    time, value = sine(0.2, 0.0)
    time[100] = time[99]
    with pytest.raises(spectrum.SpectrumError):
        spectrum.fundamental(time, value, F)


def test_line_spectrum_reads_a_known_line():
    time, value = sine(0.01, 0.0, frequency=97e9, stop=2e-9, step=0.5e-12)
    frequencies, lines = spectrum.line_spectrum(time, value, 1e9, 200e9, 1e9)
    assert frequencies[np.argmax(lines)] == pytest.approx(97e9)
    assert lines.max() == pytest.approx(0.01, rel=2e-2)
