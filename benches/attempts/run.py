"""Rerun each recorded design attempt: its sed edits on a copy of the cells, then tran at tt with
the mismatch samples, tran at ss_hot and the mismatch budget. Writes doc/attempts.rst."""
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)
from notaryfeed import rst, tree

HERE = os.path.join(ROOT, "benches", "attempts")
TARGETS = {"notary_feed": "spice/notary_feed.spice"}


def prepare(name, folder):
    tree.copy(ROOT, folder)
    # attempts are schematic runs: the drawn layout follows the final design alone
    config = os.path.join(folder, "signoff", "common", "cells.toml")
    text = open(config).read()
    with open(config, "w") as handle:
        handle.write(re.sub(r'(?m)^(layout = "build/layout/core.gds"|parasitics = "c")\n', "", text))
    if name == "final":
        return
    for script in sorted(os.listdir(os.path.join(HERE, name))):
        cell = script[:-len(".sed")]
        tree.edit(os.path.join(folder, TARGETS.get(cell, f"xschem/{cell}.sch")), "-f", os.path.join(HERE, name, script))


def run(folder, *command, missed_rows_allowed=False):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode and not missed_rows_allowed:
        raise RuntimeError(f"{' '.join(command)} failed in {folder}:\n{result.stdout}{result.stderr}")
    return result.stdout


def nominal(text, corner):
    found = tree.figures(text, "tran", corner)
    if found is None:
        raise RuntimeError(f"no tran figures at {corner}")
    return found


def three_sigma(text, row):
    return abs(tree.row_value(text, row))


def attempt(name, jobs):
    folder = os.path.join(ROOT, "build", "attempts", name)
    prepare(name, folder)
    run(folder, "make", "netlists")
    # signoff sim exits non-zero when a row is missed, which an attempt may do
    hot = nominal(run(folder, "signoff", "sim", "signoff/notary_feed.toml", "tran", "--corner", "ss_hot", "--samples", "0",
                      missed_rows_allowed=True), "ss_hot")
    typical_text = run(folder, "signoff", "sim", "signoff/notary_feed.toml", "tran", "--corner", "tt", missed_rows_allowed=True)
    typical = nominal(typical_text, "tt")
    budget = os.path.join(folder, "budget.rst")
    run(folder, sys.executable, "-m", "notaryfeed.budget", "build/signoff/notary_feed.sim.tran", budget, "--jobs", str(jobs))
    predicted = re.search(r"^Predicted sigma \(3 sigma\)\s+\S+ \((\S+)\)\s+\S+ \((\S+)\)", open(budget).read(), re.M)
    return {
        "tt": typical, "ss_hot": hot,
        "imbalance": three_sigma(typical_text, "amplitude_imbalance"),
        "phase": three_sigma(typical_text, "phase_mismatch"),
        "budget": predicted.groups() if predicted else ("?", "?"),
    }


def table(results):
    rows = [("Attempt", "Copy tt / ss_hot dBm", "Tap tt / ss_hot dBm", "Supply tt mW",
             "Imbalance 3 sigma dB", "Phase 3 sigma deg", "Budget 3 sigma dB / deg")]
    for name, figures in results.items():
        rows.append((
            name,
            f"{float(figures['tt']['pout_dbm']):.2f} / {float(figures['ss_hot']['pout_dbm']):.2f}",
            f"{float(figures['tt']['tap_dbm']):.2f} / {float(figures['ss_hot']['tap_dbm']):.2f}",
            f"{float(figures['tt']['supply_mw']):.1f}",
            f"{figures['imbalance']:.3f}",
            f"{figures['phase']:.2f}",
            f"{figures['budget'][0]} / {figures['budget'][1]}",
        ))
    return rst.table(rows[0], rows[1:])


def main():
    parser = argparse.ArgumentParser(description="rerun the recorded design attempts")
    parser.add_argument("output")
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args()
    names = sorted(entry for entry in os.listdir(HERE) if os.path.isdir(os.path.join(HERE, entry))) + ["final"]
    results = {name: attempt(name, arguments.jobs) for name in names}
    with open(arguments.output, "w") as handle:
        handle.write("Design attempts\n===============\n\n")
        handle.write("Written by ``make attempts`` (benches/attempts/run.py). Each attempt is the committed\n"
                     "design with the sed edits of its folder in benches/attempts, simulated on the schematic:\n"
                     "tran at tt with the 30 fixed-seed mismatch samples, tran at ss_hot, and the mismatch\n"
                     "budget at tt.\n\n")
        handle.write(table(results))
    print(table(results))


if __name__ == "__main__":
    main()
