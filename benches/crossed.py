"""Run the short benches once at the crossed corners of benches/crossed.toml and write
doc/crossed.rst. Outside CI; the locked corners stay as they are."""
import re
import subprocess
import sys

CONFIG = "benches/crossed.toml"
CORNERS = ["ss_cold_high", "ff_hot_low", "slow_hbt_fast_passives", "fast_hbt_slow_passives"]
BENCHES = ["tran", "sparam", "loop", "quiet", "startup", "overdrive"]
SHOWN = ["pout_dbm", "tap_dbm", "margin_db", "supply_mw", "iref_v", "rl_db", "iso_db", "pm_deg",
         "idle_dbm", "settle_ns", "vce_peak_v"]


def figures(bench, corner):
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"],
                            capture_output=True, text=True)
    line = re.search(rf"^{bench} {corner}: (.*)$", result.stdout, re.M)
    if result.returncode or not line:
        return {name: "failed" for name in SHOWN}
    pairs = dict(pair.split("=", 1) for pair in line.group(1).split(", "))
    return {name: value.split("..")[0] for name, value in pairs.items()}


def main(output):
    table = {corner: {} for corner in CORNERS}
    for corner in CORNERS:
        for bench in BENCHES:
            table[corner].update(figures(bench, corner))
    header = ["Figure"] + CORNERS
    rows = [[name] + [table[corner].get(name, "none") for corner in CORNERS] for name in SHOWN]
    widths = [max(len(str(row[index])) for row in rows + [header]) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    lines.append(rule)
    text = "\n".join(lines)
    with open(output, "w") as handle:
        handle.write("Crossed corners\n===============\n\n")
        handle.write("Written by ``make crossed`` (benches/crossed.py): the benches tran, sparam, loop, quiet,\n"
                     "startup and overdrive, once at each corner of benches/crossed.toml with no mismatch\n"
                     "samples, on the netlists that signoff/notary_feed.toml simulates.\n\n")
        handle.write(text + "\n")
    print(text)


if __name__ == "__main__":
    main(sys.argv[1])
