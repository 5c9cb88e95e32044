import math

import numpy as np

ANGLES = np.linspace(0.0, math.pi, 721)
STEPS = 200


class FitError(ValueError):
    pass


def tanh_fundamental(x):
    """Fundamental amplitude of tanh(x sin(wt)), so that sat * tanh(g v / sat) driven with a sine of
    peak v gives sat * tanh_fundamental(g v / sat) at the carrier."""
    x = np.atleast_1d(np.asarray(x, dtype=float))
    wave = np.tanh(np.outer(x, np.sin(ANGLES))) * np.sin(ANGLES)
    return np.trapezoid(wave, ANGLES, axis=1) * 2.0 / math.pi


def compressed(drive, gain, sat):
    """Carrier amplitude out of sat * tanh(gain * v / sat) for carrier amplitudes drive in."""
    return sat * tanh_fundamental(gain * np.asarray(drive, dtype=float) / sat)


def resonance(frequency, f0, q):
    """Second-order band-pass, unity at f0."""
    frequency = np.asarray(frequency, dtype=float)
    return 1.0 / (1.0 + 1j * q * (frequency / f0 - f0 / frequency))


def least_squares(residual, start):
    """Levenberg-Marquardt with a numerical Jacobian, a fixed number of steps at most."""
    x = np.asarray(start, dtype=float)
    r = residual(x)
    cost = float(r @ r)
    damping = 1e-3
    for _ in range(STEPS):
        jacobian = np.empty((r.size, x.size))
        for column in range(x.size):
            step = 1e-6 * max(abs(x[column]), 1.0)
            shifted = x.copy()
            shifted[column] += step
            jacobian[:, column] = (residual(shifted) - r) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        accepted = False
        while damping < 1e12:
            delta = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = residual(x + delta)
            if float(trial @ trial) < cost:
                x, r, cost = x + delta, trial, float(trial @ trial)
                damping = max(damping / 3.0, 1e-9)
                accepted = True
                break
            damping *= 4.0
        if not accepted or np.max(np.abs(delta)) < 1e-10:
            break
    return x, math.sqrt(cost / r.size)


def _checked(values, name, count=2):
    values = np.asarray(values)
    if values.ndim != 1 or values.size < count:
        raise FitError(f"{name}: {count} points or more needed")
    if not np.all(np.isfinite(values)):
        raise FitError(f"{name}: values that are not numbers")
    return values


def inverse_fundamental(value):
    """x with tanh_fundamental(x) = value, for 0 <= value < 4/pi."""
    if not 0 <= value < 4.0 / math.pi:
        raise FitError(f"no compression reaches {value:.4g} of its saturation")
    low, high = 0.0, 1.0
    while tanh_fundamental(high)[0] < value:
        high *= 2.0
    for _ in range(60):
        middle = 0.5 * (low + high)
        if tanh_fundamental(middle)[0] < value:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def compression(drive, response, weights=None, anchor=None):
    """Gain and saturation of sat * tanh(gain * v / sat) from carrier amplitudes in and out, fitted in
    dB with the weights given. With anchor, the index of one point, the curve passes through that
    point and only the saturation is fitted. Returns gain, sat and the weighted rms error in dB."""
    drive = np.abs(_checked(drive, "drive", 3))
    response = np.abs(_checked(response, "response", 3))
    weights = np.ones(drive.size) if weights is None else _checked(weights, "weights", 3)
    if not drive.size == response.size == weights.size:
        raise FitError("drive, response and weights differ in length")
    if np.any(weights < 0) or not np.any(weights > 0):
        raise FitError("weights must be positive")
    if np.any(drive <= 0) or np.any(response <= 0):
        raise FitError("a carrier amplitude is zero")
    weights = np.sqrt(weights / weights.mean())

    def error(gain, sat):
        return weights * 20.0 * np.log10(compressed(drive, gain, sat) / response)

    if anchor is None:
        order = np.argsort(drive)
        start = [math.log(response[order[0]] / drive[order[0]]), math.log(response[order[-1]])]
        x, rms = least_squares(lambda x: error(math.exp(x[0]), math.exp(x[1])), start)
        return math.exp(x[0]), math.exp(x[1]), rms

    # sat is kept above the anchor's response, so that the curve can reach it
    floor = response[anchor] * math.pi / 4.0

    def through_anchor(z):
        sat = floor * (1.0 + math.exp(z))
        return inverse_fundamental(response[anchor] / sat) * sat / drive[anchor], sat

    x, rms = least_squares(lambda x: error(*through_anchor(x[0])), [0.0])
    gain, sat = through_anchor(x[0])
    return gain, sat, rms


def band_pass(frequency, response):
    """Centre frequency, q and peak of a second-order band-pass fitted in dB to a magnitude response.
    Returns f0, q, peak and the rms error in dB."""
    frequency = _checked(frequency, "frequency", 4)
    magnitude = np.abs(_checked(response, "response", 4))
    if frequency.size != magnitude.size:
        raise FitError("frequency and response differ in length")
    if np.any(magnitude <= 0):
        raise FitError("a response is zero")
    peak = int(np.argmax(magnitude))
    start = [math.log(frequency[peak]), math.log(2.0), math.log(magnitude[peak])]

    def residual(x):
        model = math.exp(x[2]) * np.abs(resonance(frequency, math.exp(x[0]), math.exp(x[1])))
        return 20.0 * np.log10(model / magnitude)

    x, error = least_squares(residual, start)
    return math.exp(x[0]), math.exp(x[1]), math.exp(x[2]), error


def port(impedance, frequency, block):
    """Resistance, capacitance and inductance of a port with this impedance at this frequency: r in
    parallel with c, or, when the port is inductive, with l in series with the dc block."""
    admittance = 1.0 / complex(impedance)
    if admittance.real <= 0:
        raise FitError(f"port impedance {impedance:.4g} has no positive resistance")
    omega = 2.0 * math.pi * frequency
    if admittance.imag >= 0:
        return 1.0 / admittance.real, admittance.imag / omega, 0.0
    return 1.0 / admittance.real, 0.0, (-1.0 / admittance.imag + 1.0 / (omega * block)) / omega


def port_admittance(frequency, resistance, capacitance, inductance, block):
    """Admittance of such a port."""
    omega = 2.0 * math.pi * np.asarray(frequency, dtype=float)
    admittance = 1.0 / resistance + 1j * omega * capacitance
    if inductance > 0:
        admittance = admittance + 1.0 / (1j * omega * inductance + 1.0 / (1j * omega * block))
    return admittance
