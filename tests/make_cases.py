#!/usr/bin/env python3
# Generates every input file that the tests read, into tests/cases/. The files are committed,
# so run this after changing a case and commit what it writes.
import math
import os
import sys

import numpy as np

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
F = 58e9


def write_raw(path, vectors, binary=True):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = [
        "Title: case",
        "Date: none",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    table = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    with open(path, "wb") as handle:
        if binary:
            handle.write(("\n".join(lines) + "\nBinary:\n").encode())
            handle.write(table.astype("<f8").tobytes())
        else:
            handle.write(("\n".join(lines) + "\nValues:\n").encode())
            for row_index, row in enumerate(table):
                handle.write(f" {row_index}".encode())
                for value in row:
                    handle.write(f"\t{value:.12e}\n".encode())
    return path


def carrier(time, amplitude, phase_deg):
    return amplitude * np.cos(2 * np.pi * F * time + math.radians(phase_deg))


def raw_vectors():
    time = np.linspace(0, 1e-9, 101)
    return {"time": time, "v(a)": np.sin(time * 1e10), "i(vvcc)": -0.05 + 0 * time}


def tran_vectors(i_amp=0.2, q_amp=0.1, q_phase=-5.0, tap_amp=0.1, q_sign=1.0):
    time = np.arange(0, 0.2e-9, 0.25e-12)
    return {
        "time": time,
        "v(i_p)": carrier(time, i_amp / 2, 0.0),
        "v(i_n)": -carrier(time, i_amp / 2, 0.0),
        "v(q_p)": q_sign * carrier(time, q_amp / 2, q_phase),
        "v(q_n)": -q_sign * carrier(time, q_amp / 2, q_phase),
        "v(tap)": carrier(time, tap_amp, 40.0),
        "v(vcc)": 1.8 + 0 * time,
        "i(vvcc)": -0.05 + 0 * time,
        "v(iref)": 2.0 + 0 * time,
        "i(viref)": 0.5e-3 + 0 * time,
        "v(xdut.xfeed.vcas)": 1.78 + 0 * time,
        "i(l.xdut.xfeed.xbuffers.lline_t_i)": -0.016 + 0.0008 * (time > 20e-12),
        "i(l.xdut.xfeed.xbuffers.lline_t_q)": -0.016 + 0.0016 * (time > 20e-12),
    }


def tran_known():
    """The pin at 2.0 V with a 50 mV ripple at twice the carrier and a 2.4 V hump before the
    measured cycles, and the bench mirror's rail and the pad side of the bond wire, which
    supply_mw must leave out."""
    vectors = tran_vectors()
    time = vectors["time"]
    vectors["v(iref)"] = 2.0 + 0.05 * np.cos(4 * np.pi * F * time) + 0.4 * (time < 20e-12)
    vectors["v(vcc_pad)"] = 1.81 + 0 * time
    vectors["v(vio)"] = 3.3 + 0 * time
    vectors["i(vvio)"] = -1e-3 + 0 * time
    return vectors


def without(vectors, name):
    return {key: value for key, value in vectors.items() if key != name}


NETLIST_DECK = """title
.include cells.spice
xdut a b vcc 0 top
.control
run
.endc
"""

NETLIST_CELLS = """* cells
.subckt top a b vcc vss
x1 a mid vss stage
x2 mid b vss stage
.ends top
.subckt stage in out vss
XQ1 out in e vss npn13G2 Nx=1
XR1 e vss vss rppd w=1e-6 l=1e-6
XQ2 out
+ in vss vss npn13G2 Nx=1
.ends stage
"""


def write_text(path, text):
    with open(path, "w") as handle:
        handle.write(text)
    return path


def truncated(path, keep):
    with open(path, "rb") as handle:
        data = handle.read()
    with open(path, "wb") as handle:
        handle.write(data[:keep(len(data))])
    return path


def write_all(folder=CASES):
    """Every case file under folder; returns their paths relative to folder."""
    written = []

    def path(*parts):
        os.makedirs(os.path.join(folder, *parts[:-1]), exist_ok=True)
        written.append(os.path.join(*parts))
        return os.path.join(folder, *parts)

    # raw reader
    write_raw(path("raw", "round_trip_binary.raw"), raw_vectors(), binary=True)
    write_raw(path("raw", "round_trip_ascii.raw"), raw_vectors(), binary=False)
    truncated(write_raw(path("raw", "truncated.raw"), raw_vectors()), lambda size: size - 20)
    write_text(path("raw", "header_only.raw"), "Title: case\nNo. Variables: 2\n")
    garbled = write_raw(path("raw", "garbled.raw"), raw_vectors(), binary=False)
    with open(garbled) as handle:
        text = handle.read()
    write_text(garbled, text.replace("e-01", "x-01", 3))
    with_nan = raw_vectors()
    with_nan["v(a)"][50] = np.nan
    write_raw(path("raw", "nan.raw"), with_nan)

    # netlist reader
    write_text(path("netlist", "cells.spice"), NETLIST_CELLS)
    write_text(path("netlist", "run.sp"), NETLIST_DECK)
    write_text(path("netlist", "bad.sp"), NETLIST_CELLS + "xdut a b top\n")
    write_text(path("netlist", "empty.sp"), "title\nr1 a 0 1k\n")

    # bench figures
    write_raw(path("post", "tran_known", "tran.raw"), tran_known())
    write_raw(path("post", "tran_swapped", "tran.raw"), tran_vectors(i_amp=0.1, q_amp=0.2, q_phase=5.0))
    write_raw(path("post", "tran_inverted", "tran.raw"), tran_vectors(q_sign=-1.0, q_phase=0.0))
    truncated(write_raw(path("post", "tran_truncated", "tran.raw"), tran_vectors()), lambda size: size // 2)
    time = tran_vectors()["time"]
    write_raw(path("post", "tran_missing", "tran.raw"), {"time": time, "v(i_p)": carrier(time, 0.1, 0)})
    write_raw(path("post", "tran_no_pin_current", "tran.raw"), without(tran_vectors(), "i(viref)"))
    write_raw(path("post", "tran_no_pin_voltage", "tran.raw"), without(tran_vectors(), "v(iref)"))
    write_raw(path("post", "tran_no_tail", "tran.raw"), without(tran_vectors(), "i(l.xdut.xfeed.xbuffers.lline_t_q)"))

    # 1 ns span on the line spectrum's own 1.25 ps grid, so that no interpolation blurs the line
    time = np.arange(1001) * 1.25e-12
    quiet = {"time": time}
    for pin in ("v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)", "v(tap)"):
        quiet[pin] = 0 * time
    quiet["v(i_n)"] = 0.01 * np.cos(2 * np.pi * 100e9 * time)
    write_raw(path("post", "quiet_known", "quiet.raw"), quiet)
    return written


if __name__ == "__main__":
    for name in write_all(sys.argv[1] if len(sys.argv) > 1 else CASES):
        print(name)
