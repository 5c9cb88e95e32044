"""Run the mismatch rows on the sign-off's own draw and on four more fixed-seed draws at tt, each
of 30 samples, and write doc/draws.rst with each draw's spread and the spread pooled over all.
Outside CI."""
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from notaryfeed import draws, rst, tree

CONFIG = "signoff/notary_feed.toml"
SAMPLES = 30
# none is the sign-off's own draw; the others are seeds chosen for this page
SEEDS = [None, 2027, 4099, 6151, 8209]
ROWS = [("imbalance_db", "amplitude_imbalance", "dB"), ("phase_deg", "phase_mismatch", "deg")]


def folder(seed):
    return f"build/draws/{'signoff' if seed is None else seed}"


def draw(seed, jobs):
    command = ["signoff", "sim", CONFIG, "tran", "--corner", "tt", "--samples", str(SAMPLES),
               "--out", folder(seed), "-j", str(jobs)]
    if seed is not None:
        command += ["--seed", str(seed)]
    # signoff sim exits non-zero when a row is missed, which a draw may show; a missing sample
    # fails in the reader
    subprocess.run(command, capture_output=True, text=True)


def read(seed):
    return draws.sample_figures(os.path.join(folder(seed), "spec", "tran"), [figure for figure, _, _ in ROWS], SAMPLES)


def main(output, jobs=4):
    for seed in SEEDS:
        draw(seed, jobs)
    write(output, [read(seed) for seed in SEEDS])


def write(output, found):
    rows = [["sign-off draw" if seed is None else f"seed {seed}"]
            + [f"{draws.three_sigma(samples[figure]):.3f}" for figure, _, _ in ROWS]
            for seed, samples in zip(SEEDS, found)]
    pooled = {figure: sum((samples[figure] for samples in found), []) for figure, _, _ in ROWS}
    rows.append([f"pooled, {len(SEEDS) * SAMPLES} samples"] + [f"{draws.three_sigma(pooled[figure]):.3f}" for figure, _, _ in ROWS])
    text = rst.table([f"Draw of {SAMPLES} samples"] + [f"{row} 3 sigma, {unit}" for _, row, unit in ROWS], rows)
    rst.page(output, "Mismatch draws",
             "Written by ``make draws`` (benches/draws.py): the tran bench at tt with 30 mismatch samples,\n"
             "on the sign-off's own draw and on four more fixed seeds, on the netlists that\n"
             "signoff/notary_feed.toml simulates (core extracted, inbuf, wilk and tapbuf from their\n"
             "schematics). Each figure is the mean moved by three sample sigmas, as the sign-off reads\n"
             "its 3sigma rows; the last row pools every sample of the five draws. This page was\n"
             f"written on commit {tree.revision()}.", text)


if __name__ == "__main__":
    main(sys.argv[1], *(int(value) for value in sys.argv[2:]))
