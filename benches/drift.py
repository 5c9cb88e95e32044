"""Carrier power and vcc current over a 10 ns run of the tran deck at tt; writes doc/drift.rst."""
import os
import re
import resource
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from notaryfeed import post, raw, rst, tree

FOLDER = "build/signoff/notary_feed.sim.tran/spec/tran/tt"
TIMES_NS = (1, 2, 5, 10)


class DriftError(Exception):
    pass


def simulate(folder):
    """The vectors of run.sp with its transient lengthened to the last reading time."""
    for name in ("run.sp", "cells.spice"):
        if not os.path.isfile(os.path.join(folder, name)):
            raise DriftError(f"no {name} in {folder}, run "
                             "`signoff sim signoff/notary_feed.toml tran --corner tt --samples 0` first")
    step = re.search(r"(?m)^tran (\S+) \S+$", open(os.path.join(folder, "run.sp")).read())
    if not step:
        raise DriftError(f"no tran line in {folder}/run.sp")

    deck = os.path.join(folder, "drift.sp")
    shutil.copy(os.path.join(folder, "run.sp"), deck)
    tree.edit(deck, rf"s/^tran \([^ ]*\) [^ ]*$/tran \1 {TIMES_NS[-1]}n/")
    tree.edit(deck, r"s/^write tran\.raw /write drift.raw /")

    output = os.path.join(folder, "drift.raw")
    if os.path.exists(output):
        os.remove(output)
    result = subprocess.run(["ngspice", "-b", "drift.sp"], cwd=folder, capture_output=True, text=True,
                            env=tree.environment(folder))
    with open(os.path.join(folder, "drift.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode or not os.path.isfile(output):
        raise DriftError(f"ngspice failed on {deck} (exit {result.returncode}), "
                         f"see {folder}/drift.log\n{(result.stdout + result.stderr)[-2000:]}")
    return raw.read(output), step.group(1)


def reading(vectors, end):
    """Copy and tap power in dBm and vcc current in mA over the ten cycles that end at end."""
    keep = post.vector(vectors, "time") <= end * (1 + 1e-9)
    cut = {name: values[keep] for name, values in vectors.items()}
    result = post.copies(cut)
    # the source's branch current flows into its positive pin, so the supply current is its negative
    result["vcc"] = -1e3 * post.mean_last_cycles(cut, "i(vvcc)")
    return result


def page(readings, step):
    rows = [(f"{time}", f"{found['i']:.3f}", f"{found['q']:.3f}", f"{found['tap']:.3f}", f"{found['vcc']:.3f}")
            for time, found in readings.items()]
    table = rst.table(("Time, ns", "I copy, dBm", "Q copy, dBm", "Tap, dBm", "vcc current, mA"), rows)
    first, last = readings[TIMES_NS[0]], readings[TIMES_NS[-1]]
    change = {name: last[name] - first[name] for name in ("i", "q", "tap")}
    current = 100.0 * (last["vcc"] / first["vcc"] - 1.0)
    step_ps = step.rstrip("p")
    return (
        "Power drift under drive\n"
        "=======================\n\n"
        "A unit's thermal time constant is about 5 ns, so the 1 ns transient of the sign-off benches reads\n"
        "power before the self-heating under drive has settled. This run reads the copies, the tap and\n"
        "the supply current until 10 ns to show how far they move.\n\n"
        "``make drift`` (benches/drift.py) writes this page. It takes the deck that\n"
        "``signoff sim signoff/notary_feed.toml tran --corner tt --samples 0`` leaves, the tran bench at\n"
        f"tt (58 GHz, -3 dBm in, 1.8 V, 27 C), and lengthens its transient to {TIMES_NS[-1]} ns at the same\n"
        f"{step_ps} ps step. The figures come from the extracted core with inbuf, wilk and tapbuf on the\n"
        "schematic. Each is read over the ten carrier cycles that end at the time given. Copy power is\n"
        "differential into the two 50 ohm loads, tap power is into 50 ohm, and the vcc current is the\n"
        "mean over those cycles.\n\n"
        + table + "\n"
        f"From {TIMES_NS[0]} to {TIMES_NS[-1]} ns the I copy changes by {change['i']:+.3f} dB, the Q copy by "
        f"{change['q']:+.3f} dB\nand the tap by {change['tap']:+.3f} dB, and the vcc current changes by "
        f"{current:+.2f} %.\n"
    )


def main(output):
    try:
        vectors, step = simulate(FOLDER)
        end = float(post.vector(vectors, "time")[-1])
        if end < TIMES_NS[-1] * 1e-9 * (1 - 1e-6):
            raise DriftError(f"ngspice stopped at {end * 1e9:.3f} ns, see {FOLDER}/drift.log")
        readings = {time: reading(vectors, time * 1e-9) for time in TIMES_NS}
    except (DriftError, OSError, RuntimeError, KeyError, ValueError) as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1
    text = page(readings, step)
    with open(output, "w") as handle:
        handle.write(text)
    print(text)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU time: {usage.ru_utime + usage.ru_stime:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
