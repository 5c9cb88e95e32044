"""Datasheet curves from variant decks in the tran and sparam run folders of each corner."""
import concurrent.futures
import os
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from notaryfeed import figures, post, raw, rst, spectrum, tree

RUN = "build/signoff/notary_feed.sim.{bench}/spec/{bench}/{corner}"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
PIN_CORNERS = ["tt", "ss_hot"]
CARRIERS_GHZ = list(range(54, 63))
INPUTS_DBM = list(range(-11, 2, 2))
RETURN_LOSS_GHZ = np.linspace(50, 66, 33)
BAND_GHZ = (56.5, 60.0)
NOMINAL_GHZ = 58
NOMINAL_DBM = -3
RETURN_LOSS_LIMIT_DB = -7.0
STOP_S = 1e-9
JOBS = 3
COLORS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_cold": "tab:green"}


def substitute(pattern, replacement, text, count):
    """re.sub that insists on exactly count matches, so a changed deck cannot pass unedited."""
    result, found = re.subn(pattern, replacement, text, flags=re.M)
    if found != count:
        raise RuntimeError(f"{pattern!r} matches {found} times in the deck, {count} expected")
    return result


def ngspice(folder, name, deck, outputs):
    for output in outputs:
        if os.path.exists(os.path.join(folder, output)):
            os.remove(os.path.join(folder, output))
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=tree.environment(folder),
                            capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    missing = [output for output in outputs if not os.path.exists(os.path.join(folder, output))]
    if result.returncode or missing:
        absent = f", no {' '.join(missing)}" if missing else ""
        raise RuntimeError(f"{folder}/{name}.sp: ngspice exit {result.returncode}{absent}\n"
                           f"{result.stdout[-1500:]}{result.stderr[-500:]}")
    return [raw.read(os.path.join(folder, output)) for output in outputs]


def carrier_run(corner, gigahertz, pin):
    """Powers of the I and Q copies (differential, 100 ohm) and the tap (50 ohm) in dBm."""
    folder = RUN.format(bench="tran", corner=corner)
    name = f"curve_{gigahertz}g_{'m' if pin < 0 else 'p'}{abs(pin)}dbm"
    with open(os.path.join(folder, "run.sp")) as handle:
        deck = handle.read()
    deck = substitute(r"^xsource in_p in_n carrier pin=\S+$", f"xsource in_p in_n carrier pin={pin} f={gigahertz}e9", deck, 1)
    deck = substitute(r"^write tran\.raw ", f"write {name}.raw ", deck, 1)
    vectors, = ngspice(folder, name, deck, [f"{name}.raw"])

    time = post.vector(vectors, "time")
    if time[-1] < STOP_S * (1 - 1e-6):
        raise RuntimeError(f"{folder}/{name}.sp: transient stops at {time[-1] * 1e12:.1f} ps")
    frequency = gigahertz * 1e9
    powers = {}
    for copy, (plus, minus) in post.COPIES.items():
        wave = post.vector(vectors, plus) - post.vector(vectors, minus)
        powers[copy] = figures.dbm(spectrum.fundamental(time, wave, frequency), 2 * post.LOAD_OHMS)
    powers["tap"] = figures.dbm(spectrum.fundamental(time, post.vector(vectors, "v(tap)"), frequency), post.LOAD_OHMS)
    return powers


def return_loss_run(corner):
    """Differential return loss of each copy in dB on the RETURN_LOSS_GHZ grid."""
    folder = RUN.format(bench="sparam", corner=corner)
    with open(os.path.join(folder, "run.sp")) as handle:
        deck = handle.read()
    deck = substitute(r"^ac lin 15 56\.5g 60g$", f"ac lin {RETURN_LOSS_GHZ.size} {RETURN_LOSS_GHZ[0]:g}g {RETURN_LOSS_GHZ[-1]:g}g", deck, 2)
    copies = iter(["i", "q"])
    deck = substitute(r"^(let zchip = .*)$", lambda line: f"{line.group(1)}\nwrite curve_rl_{next(copies)}.raw zchip", deck, 2)
    runs = ngspice(folder, "curve_rl", deck, ["curve_rl_i.raw", "curve_rl_q.raw"])

    loss = {}
    for copy, vectors in zip(["i", "q"], runs):
        frequency = post.vector(vectors, "frequency")
        if frequency.size != RETURN_LOSS_GHZ.size or not np.allclose(frequency, RETURN_LOSS_GHZ * 1e9):
            raise RuntimeError(f"{folder}/curve_rl_{copy}.raw: unexpected frequency grid")
        if "zchip" not in vectors:
            raise KeyError(f"vector zchip missing in {folder}/curve_rl_{copy}.raw")
        zchip = vectors["zchip"]
        loss[copy] = 20 * np.log10(np.abs((zchip - 100) / (zchip + 100)))
    return loss


def run_all():
    carriers = {(corner, gigahertz, NOMINAL_DBM) for corner in CORNERS for gigahertz in CARRIERS_GHZ}
    carriers |= {(corner, NOMINAL_GHZ, pin) for corner in PIN_CORNERS for pin in INPUTS_DBM}
    carriers = sorted(carriers, key=lambda key: (CORNERS.index(key[0]), key[1], key[2]))
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        jobs = {key: pool.submit(carrier_run, *key) for key in carriers}
        jobs.update({("rl", corner): pool.submit(return_loss_run, corner) for corner in CORNERS})
    failures = [f"{key}: {job.exception()}" for key, job in jobs.items() if job.exception()]
    if failures:
        raise SystemExit("failed runs:\n" + "\n".join(failures))
    return {key: job.result() for key, job in jobs.items()}


def axes():
    figure, axis = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    axis.grid(True, color="0.85", linewidth=0.6)
    return figure, axis


def band(axis):
    axis.axvspan(*BAND_GHZ, color="0.92", label="56.5 to 60 GHz band")


def save(figure, axis, path, columns=1):
    axis.legend(fontsize=8 if columns == 1 else 7, ncol=columns, framealpha=0.9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_frequency(results, path):
    figure, axis = axes()
    band(axis)
    for corner in CORNERS:
        weakest = [min(results[corner, gigahertz, NOMINAL_DBM]["i"], results[corner, gigahertz, NOMINAL_DBM]["q"])
                   for gigahertz in CARRIERS_GHZ]
        axis.plot(CARRIERS_GHZ, weakest, marker="o", markersize=3, color=COLORS[corner], label=corner)
    axis.axhline(figures.COPY_FLOOR_DBM, color="black", linestyle="--", linewidth=1, label="limit -4 dBm")
    axis.set_xlabel("Carrier frequency (GHz)")
    axis.set_ylabel("Output power, weaker copy (dBm)")
    save(figure, axis, path)


def plot_input(results, path):
    figure, axis = axes()
    styles = {"tt": "-", "ss_hot": "--"}
    for corner in PIN_CORNERS:
        for output, color in [("i", "tab:blue"), ("q", "tab:orange"), ("tap", "tab:green")]:
            values = [results[corner, NOMINAL_GHZ, pin][output] for pin in INPUTS_DBM]
            label = f"{output if output == 'tap' else output.upper()}, {corner}"
            axis.plot(INPUTS_DBM, values, styles[corner], marker="o", markersize=3, color=color, label=label)
    axis.axhline(figures.COPY_FLOOR_DBM, color="black", linestyle=":", linewidth=1, label="copy floor -4 dBm")
    axis.axhline(figures.TAP_FLOOR_DBM, color="0.4", linestyle="-.", linewidth=1, label="tap floor -10 dBm")
    axis.set_xlabel("Input power (dBm)")
    axis.set_ylabel("Output power (dBm)")
    save(figure, axis, path)


def plot_return_loss(results, path):
    figure, axis = axes()
    band(axis)
    for corner in CORNERS:
        loss = results["rl", corner]
        axis.plot(RETURN_LOSS_GHZ, loss["i"], "-", color=COLORS[corner], label=f"I, {corner}")
        axis.plot(RETURN_LOSS_GHZ, loss["q"], "--", color=COLORS[corner], label=f"Q, {corner}")
    axis.axhline(RETURN_LOSS_LIMIT_DB, color="black", linestyle=":", linewidth=1, label="limit -7 dB")
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("Differential return loss (dB)")
    save(figure, axis, path, columns=2)


def cell(value):
    return f"{value:.2f}"


def tables(results):
    frequency_rows = [[f"{gigahertz}"] + [cell(min(results[corner, gigahertz, NOMINAL_DBM]["i"], results[corner, gigahertz, NOMINAL_DBM]["q"]))
                                          for corner in CORNERS] for gigahertz in CARRIERS_GHZ]
    frequency = rst.table(["Carrier, GHz"] + [f"{corner}, dBm" for corner in CORNERS], frequency_rows)

    input_header = ["Input, dBm"] + [f"{output} {corner}, dBm" for corner in PIN_CORNERS for output in ("I", "Q", "tap")]
    input_rows = [[f"{pin:+d}"] + [cell(results[corner, NOMINAL_GHZ, pin][output]) for corner in PIN_CORNERS for output in ("i", "q", "tap")]
                  for pin in INPUTS_DBM]
    level = rst.table(input_header, input_rows)

    loss_header = ["Frequency, GHz"] + [f"{copy} {corner}, dB" for corner in CORNERS for copy in ("I", "Q")]
    loss_rows = [[f"{gigahertz:g}"] + [cell(results["rl", corner][copy][index]) for corner in CORNERS for copy in ("i", "q")]
                 for index, gigahertz in enumerate(RETURN_LOSS_GHZ)]
    loss = rst.table(loss_header, loss_rows)
    return frequency, level, loss


def summary(results):
    """Band-edge powers, peak frequency and worst in-band return loss, one line a corner."""
    lines = []
    inside = (RETURN_LOSS_GHZ >= BAND_GHZ[0]) & (RETURN_LOSS_GHZ <= BAND_GHZ[1])
    for corner in CORNERS:
        weakest = {gigahertz: min(results[corner, gigahertz, NOMINAL_DBM]["i"], results[corner, gigahertz, NOMINAL_DBM]["q"])
                   for gigahertz in CARRIERS_GHZ}
        peak = max(weakest, key=weakest.get)
        worst = max(results["rl", corner][copy][inside].max() for copy in ("i", "q"))
        lines.append(f"{corner}: {weakest[56]:.2f} dBm at 56 GHz, {weakest[60]:.2f} dBm at 60 GHz, "
                     f"peak {weakest[peak]:.2f} dBm at {peak} GHz, worst return loss in band {worst:.2f} dB")
    return lines


PAGE = """Datasheet curves
================

The curves show how the output power of the I and Q copies follows the carrier frequency and the
input level, and how well each copy's output is matched to its 100 ohm differential load. They
were made by ``make curves`` (benches/curves.py). The target runs ``signoff sim
signoff/notary_feed.toml tran`` and ``signoff sim signoff/notary_feed.toml sparam`` once at each
corner (tt, ss_hot, ss_cold, ff_cold) with no mismatch samples, then writes variant decks into
those run folders, with the carrier's frequency or level changed on the source line or the AC
sweep widened, and runs them with ngspice. The core is simulated from its extracted layout, and
inbuf, wilk and tapbuf from their schematics. The carrier is driven through the 50 ohm sources of
benches/fixture.spice, and every output sees its 50 ohm and 20 fF port load.

Output power against frequency
------------------------------

.. figure:: pout_frequency.png

   Output power of the weaker copy with -3 dBm in, differential into the two 50 ohm loads.

Output power is read from the carrier line of the last ten cycles of a 1 ns transient, and the
weaker of the I and Q copies is given. The copy floor is -4 dBm.

{frequency}
Output power against input power
--------------------------------

.. figure:: pout_pin.png

   Output power of the I and Q copies and the tap at 58 GHz.

A copy is read differentially into 100 ohm, and the tap into its 50 ohm load. The floors are
-4 dBm for a copy and -10 dBm for the tap.

{level}
Output return loss
------------------

.. figure:: return_loss.png

   Differential output return loss of each copy, the chip alone.

Return loss is computed as in benches/sparam.sp. An AC current drives a copy's two pins in
antiphase with the port loads in place, and 100 ohm and 10 fF across the copy are taken back out
of the measured admittance, because the mixer's 20 fF a side is load and not chip. The limit is
-7 dB from 56.5 to 60 GHz.

{loss}"""


def main(output):
    results = run_all()
    folder = os.path.dirname(output)
    plot_frequency(results, os.path.join(folder, "pout_frequency.png"))
    plot_input(results, os.path.join(folder, "pout_pin.png"))
    plot_return_loss(results, os.path.join(folder, "return_loss.png"))
    frequency, level, loss = tables(results)
    with open(output, "w") as handle:
        handle.write(PAGE.format(frequency=frequency, level=level, loss=loss))
    print(frequency)
    print(level)
    print(loss)
    print("\n".join(summary(results)))


if __name__ == "__main__":
    main(sys.argv[1])
