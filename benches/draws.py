"""Run the mismatch rows on the sign-off's own draw and on two more fixed-seed draws at tt, and
write doc/draws.rst. Outside CI."""
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from notaryfeed import rst, tree

CONFIG = "signoff/notary_feed.toml"
# none is the sign-off's own draw; the others are seeds chosen for this page
SEEDS = [None, 2027, 4099]
ROWS = [("amplitude_imbalance", "dB"), ("phase_mismatch", "deg")]


def draw(seed, jobs):
    name = "signoff" if seed is None else str(seed)
    command = ["signoff", "sim", CONFIG, "tran", "--corner", "tt", "--samples", "30",
               "--out", f"build/draws/{name}", "-j", str(jobs)]
    if seed is not None:
        command += ["--seed", str(seed)]
    # signoff sim exits non-zero when a row is missed, which a draw may show
    text = subprocess.run(command, capture_output=True, text=True).stdout
    return [abs(tree.row_value(text, row)) for row, _ in ROWS]


def main(output, jobs=4):
    found = [draw(seed, jobs) for seed in SEEDS]
    rows = [["sign-off draw" if seed is None else f"seed {seed}"] + [f"{value:.3f}" for value in values]
            for seed, values in zip(SEEDS, found)]
    text = rst.table(["Draw of 30 samples"] + [f"{row} 3 sigma, {unit}" for row, unit in ROWS], rows)
    with open(output, "w") as handle:
        handle.write("Mismatch draws\n==============\n\n")
        handle.write("Written by ``make draws`` (benches/draws.py): the tran bench at tt with 30 mismatch samples,\n"
                     "on the sign-off's own draw and on two more fixed seeds, on the netlists that\n"
                     "signoff/notary_feed.toml simulates (core extracted, inbuf, wilk and tapbuf from their\n"
                     "schematics). Each figure is the row's 3 sigma about the mean, as the sign-off reads it.\n\n")
        handle.write(text)
    print(text)


if __name__ == "__main__":
    main(sys.argv[1], *(int(value) for value in sys.argv[2:]))
