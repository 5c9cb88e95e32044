"""Run the lbase bench at the four corners with the wire inductance swept on to the cascodes' own
oscillation, and write doc/lbase.rst. Outside CI; the sign-off runs 30 and 60 pH."""
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from notaryfeed import rst, tree

CONFIG = "signoff/notary_feed.toml"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
SWEEP_PH = (30, 60, 100, 200)


def main(output):
    environment = dict(os.environ, LBASE_PH=",".join(str(value) for value in SWEEP_PH))
    # one call for the four corners, because signoff sim clears the bench's run folder; it exits
    # non-zero on a missed row, and a corner with no figures fails below
    text = subprocess.run(["signoff", "sim", CONFIG, "lbase", "--corner", ",".join(CORNERS), "--samples", "0"],
                          capture_output=True, text=True, env=environment).stdout
    rows = []
    for corner in CORNERS:
        found = tree.figures(text, "lbase", corner)
        if found is None:
            raise RuntimeError(f"lbase gave no figures at {corner}:\n{text}")
        rows.append([corner] + [found[f"idle_{value}ph_dbm"] for value in SWEEP_PH] + [found["stable_ph"]])
    table = rst.table(["Corner"] + [f"{value} pH, dBm" for value in SWEEP_PH] + ["stable_ph"], rows)
    rst.page(output, "Cascode base inductance",
             "Written by ``make lbase`` (benches/lbase.py): the quiet bench with a wire inductance in\n"
             "series with every cascode base on vcas and every vcas decoupling return, on the netlists\n"
             "that signoff/notary_feed.toml simulates. Each figure is the strongest output line after\n"
             "the supply step; stable_ph is the largest inductance up to which every line stays under\n"
             "-40 dBm.", table)


if __name__ == "__main__":
    main(sys.argv[1])
