import math

COPY_FLOOR_DBM = -4.0
TAP_FLOOR_DBM = -10.0
INVERTED = -99.0


def dbm(peak_volts, ohms):
    """Power of a sine of this peak voltage across a resistance, in dBm."""
    power = abs(peak_volts) ** 2 / (2.0 * ohms)
    if power <= 0:
        return -math.inf
    return 10.0 * math.log10(power / 1e-3)


def wrap_degrees(angle):
    wrapped = math.fmod(angle + 180.0, 360.0)
    if wrapped <= 0:
        wrapped += 360.0
    return wrapped - 180.0


def phase_difference(first, second):
    """Phase of first minus second, complex amplitudes, wrapped into (-180, 180]."""
    return wrap_degrees(math.degrees(math.atan2(first.imag, first.real) - math.atan2(second.imag, second.real)))


def weakest(values):
    """Name and value of the smallest figure."""
    if not values:
        raise ValueError("no figures to compare")
    name = min(values, key=lambda key: values[key])
    return name, values[name]


def margin(copies_dbm, tap_dbm, phase_deg, carrier_first):
    """Least carrier power over its floor, or INVERTED when a copy or the tap is not a clean carrier."""
    if abs(phase_deg) > 90.0 or not all(carrier_first.values()):
        return INVERTED
    over = {name: power - COPY_FLOOR_DBM for name, power in copies_dbm.items()}
    over["tap"] = tap_dbm - TAP_FLOOR_DBM
    return weakest(over)[1]
