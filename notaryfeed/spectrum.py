import numpy as np


class SpectrumError(ValueError):
    pass


def last_cycles(time, value, frequency, cycles=10, points=64):
    """The last whole cycles resampled onto a uniform grid of points per cycle."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size != value.size or time.size < 2:
        raise SpectrumError("waveform too short")
    if np.any(np.diff(time) <= 0):
        raise SpectrumError("time does not rise")
    period = 1.0 / frequency
    start = time[-1] - cycles * period
    if start < time[0]:
        raise SpectrumError(f"waveform holds fewer than {cycles} cycles")
    if np.count_nonzero(time >= start) < cycles * 8:
        raise SpectrumError("too few samples a cycle")
    grid = start + np.arange(cycles * points) * (period / points)
    return grid, np.interp(grid, time, value)


def fundamental(time, value, frequency, cycles=10):
    """Peak amplitude and phase (cosine reference at t = 0) of the carrier."""
    grid, samples = last_cycles(time, value, frequency, cycles)
    line = np.fft.rfft(samples)[cycles] * 2.0 / samples.size
    return line * np.exp(-2j * np.pi * frequency * grid[0])


def strongest_line(time, value, frequency, cycles=10):
    """Index of the strongest line in multiples of frequency/cycles, DC left out."""
    _, samples = last_cycles(time, value, frequency, cycles)
    magnitude = np.abs(np.fft.rfft(samples))
    magnitude[0] = 0.0
    return int(np.argmax(magnitude))


def line_spectrum(time, value, start, stop, resolution):
    """Peak amplitude of each line from start to stop over the span 1/resolution at the end."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    span = 1.0 / resolution
    if time.size < 2 or time[-1] - time[0] < span:
        raise SpectrumError("waveform shorter than the analysis span")
    count = int(round(4 * stop / resolution))
    grid = time[-1] - span + np.arange(count) * (span / count)
    samples = np.interp(grid, time, value)
    lines = np.fft.rfft(samples) * 2.0 / count
    frequencies = np.arange(lines.size) * resolution
    keep = (frequencies >= start - resolution / 2) & (frequencies <= stop + resolution / 2)
    return frequencies[keep], np.abs(lines[keep])
