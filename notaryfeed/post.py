import argparse
import os
import sys

import numpy as np

from . import figures, netlist, raw, spectrum

CARRIER_HZ = 58e9
LOAD_OHMS = 50.0
COPIES = {"i": ("v(i_p)", "v(i_n)"), "q": ("v(q_p)", "v(q_n)")}
PINS = ("v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)", "v(tap)")
TAILS = ("i(l.xdut.xfeed.xbuffers.lline_t_i)", "i(l.xdut.xfeed.xbuffers.lline_t_q)")
VCAS = "v(xdut.xfeed.vcas)"
CE_UNITS_PER_BUFFER = 26


def lookup(vectors, name):
    """A vector as the raw file holds it, complex for an AC run."""
    for key in (name, name[2:-1] if name.startswith("v(") else name):
        if key in vectors:
            return np.asarray(vectors[key])
    raise KeyError(f"vector {name} missing")


def vector(vectors, name):
    return np.real(lookup(vectors, name))


def carrier(vectors, plus, minus=None, frequency=CARRIER_HZ):
    """Complex carrier amplitude of a node, or of the difference of two, over the last cycles."""
    time = vector(vectors, "time")
    wave = vector(vectors, plus)
    if minus:
        wave = wave - vector(vectors, minus)
    return spectrum.fundamental(time, wave, frequency)


def mean_last_cycles(vectors, name, frequency=CARRIER_HZ):
    time = vector(vectors, "time")
    return float(np.mean(spectrum.last_cycles(time, vector(vectors, name), frequency)[1]))


def copies(vectors, frequency=CARRIER_HZ):
    """Output power of each copy and the tap, in dBm."""
    result = {}
    for name, (plus, minus) in COPIES.items():
        result[name] = figures.dbm(carrier(vectors, plus, minus, frequency), 2 * LOAD_OHMS)
    result["tap"] = figures.dbm(carrier(vectors, "v(tap)", frequency=frequency), LOAD_OHMS)
    return result


def tran(folder):
    vectors = raw.read(os.path.join(folder, "tran.raw"))
    time = vector(vectors, "time")
    amplitude = {}
    carrier_first = {}
    for name, (plus, minus) in COPIES.items():
        wave = vector(vectors, plus) - vector(vectors, minus)
        amplitude[name] = spectrum.fundamental(time, wave, CARRIER_HZ)
        carrier_first[name] = spectrum.strongest_line(time, wave, CARRIER_HZ) == 10
    tap_wave = vector(vectors, "v(tap)")
    tap = spectrum.fundamental(time, tap_wave, CARRIER_HZ)
    carrier_first["tap"] = spectrum.strongest_line(time, tap_wave, CARRIER_HZ) == 10

    copies = {name: figures.dbm(value, 2 * LOAD_OHMS) for name, value in amplitude.items()}
    tap_dbm = figures.dbm(tap, LOAD_OHMS)
    phase = figures.phase_difference(amplitude["i"], amplitude["q"])

    grid, _ = spectrum.last_cycles(time, tap_wave, CARRIER_HZ)

    def on_grid(name):
        return np.interp(grid, time, vector(vectors, name))

    # a ce unit's share of its buffer's tail current, at the operating point and driven
    quiescent = np.mean([abs(vector(vectors, name)[0]) for name in TAILS])
    driven = np.mean([abs(np.mean(on_grid(name))) for name in TAILS])

    pin_volts = on_grid("v(iref)")
    power = np.mean(pin_volts * on_grid("i(viref)")) - np.mean(on_grid("v(vcc)") * on_grid("i(vvcc)"))

    return {
        "pout_dbm": figures.weakest(copies)[1],
        "imbalance_db": copies["i"] - copies["q"],
        "phase_deg": phase,
        "tap_dbm": tap_dbm,
        "supply_mw": power * 1e3,
        "iref_v": float(pin_volts.max()),
        "ce_unit_ma": float(quiescent) / CE_UNITS_PER_BUFFER * 1e3,
        "ce_unit_driven_ma": float(driven) / CE_UNITS_PER_BUFFER * 1e3,
        "vcas_v": float(np.mean(on_grid(VCAS))),
        "margin_db": figures.margin(copies, tap_dbm, phase, carrier_first),
    }


def quiet(folder, name="quiet.raw"):
    vectors = raw.read(os.path.join(folder, name))
    time = vector(vectors, "time")
    strongest = {}
    for pin in PINS:
        _, lines = spectrum.line_spectrum(time, vector(vectors, pin), 1e9, 200e9, 1e9)
        strongest[pin] = figures.dbm(lines.max(), LOAD_OHMS)
    return {"idle_dbm": max(strongest.values())}


def vce_peak(vectors, terminals):
    peak = -np.inf
    for _, collector, emitter in terminals:
        volts = vector(vectors, f"v({collector})")
        if emitter != "0":
            volts = volts - vector(vectors, f"v({emitter})")
        peak = max(peak, float(volts.max()))
    return peak


def overdrive(folder):
    terminals = netlist.npn_terminals(os.path.join(folder, "run.sp"))
    vectors = raw.read(os.path.join(folder, "overdrive.raw"))
    return {"vce_peak_v": vce_peak(vectors, terminals)}


def settle_time(time, current, target, band=0.02):
    outside = np.nonzero(np.abs(current - target) > band * abs(target))[0]
    if outside.size == 0:
        return float(time[0])
    if outside[-1] == time.size - 1:
        return None
    return float(time[outside[-1] + 1])


def startup(folder):
    operating = raw.read(os.path.join(folder, "startup_op.raw"))
    target = float(vector(operating, "i(vvcc)")[0])
    terminals = netlist.npn_terminals(os.path.join(folder, "run.sp"))
    settle = []
    peak = -np.inf
    for order in ("first", "late"):
        vectors = raw.read(os.path.join(folder, f"startup_{order}.raw"))
        time = vector(vectors, "time")
        current = vector(vectors, "i(vvcc)")
        peak = max(peak, vce_peak(vectors, terminals))
        if abs(current[-1] - target) > 0.05 * abs(target):
            settle.append(None)
            continue
        settle.append(settle_time(time, current, target))
    result = {"vce_peak_v": peak}
    if None not in settle:
        result["settle_ns"] = max(settle) * 1e9
    return result


BENCHES = {"tran": tran, "quiet": quiet, "overdrive": overdrive, "startup": startup}


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of a notary-feed bench run")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args(argv)
    try:
        result = BENCHES[arguments.bench](arguments.folder)
    except (OSError, KeyError, ValueError) as error:
        print(f"{arguments.bench}: no figures: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
