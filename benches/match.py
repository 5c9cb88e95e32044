"""Sweep the output buffers' input match (shunt capacitor and series coil) on the drawn core at
ss_hot, where gain is least, and write doc/match.rst. Each point is a copy of the design with the
capacitor redrawn. Outside CI."""
import concurrent.futures
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from notaryfeed import rst, tree

CONFIG = "signoff/notary_feed.toml"
CORNER = "ss_hot"
CAPS_UM = (7.5, 8.0, 8.5)
COILS_PH = (16, 22, 28, 36)
SHOWN = {
    "tran": ["pout_dbm", "tap_dbm"],
    "lowdrive": ["pout_dbm"],
    "lines": ["pout_dbm"],
    "sparam_lines": ["rl_db"],
}


def design(cap, coil):
    """A copy of the design with the match capacitor and coil changed, its netlists and core built."""
    folder = os.path.join(ROOT, "build", "match", f"c{cap:g}_l{coil}")
    tree.copy(ROOT, folder)
    subprocess.run(["cp", "-r", os.path.join(ROOT, "layout"), folder], check=True)
    os.makedirs(os.path.join(folder, "build"))
    os.symlink(os.path.join(ROOT, "build", "venv"), os.path.join(folder, "build", "venv"))
    metres = f"{cap * 1e-6:.3g}"
    if cap != current_cap():
        tree.edit(os.path.join(folder, "layout", "core.tcl"), f"s/^set match_cap .*/set match_cap {cap:g}/")
        tree.edit(os.path.join(folder, "xschem", "outbuf.sch"),
                  rf"s/name=Cmatch_\([pn]\) w=[^ ]* l=[^ ]*/name=Cmatch_\1 w={metres} l={metres}/")
    if coil != current_coil():
        tree.edit(os.path.join(folder, "spice", "notary_feed.spice"), rf"s/^\(xmatch_.*\) l=[0-9.]*p$/\1 l={coil}p/")
    subprocess.run(["make", "netlists", "build/layout/core.gds"], cwd=folder, check=True, capture_output=True)
    return folder


def current_cap():
    with open(os.path.join(ROOT, "layout", "core.tcl")) as handle:
        for line in handle:
            if line.startswith("set match_cap "):
                return float(line.split()[2])
    raise RuntimeError("no match_cap in layout/core.tcl")


def current_coil():
    with open(os.path.join(ROOT, "spice", "notary_feed.spice")) as handle:
        for line in handle:
            if line.startswith("xmatch_ip "):
                return int(line.split("l=")[1].rstrip("p\n"))
    raise RuntimeError("no match coil in spice/notary_feed.spice")


def point(cap, coil):
    folder = design(cap, coil)
    found = {}
    for bench, names in SHOWN.items():
        # signoff sim exits non-zero on a missed row, which a sweep point may show
        text = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--samples", "0"],
                              cwd=folder, capture_output=True, text=True).stdout
        figures = tree.figures(text, bench, CORNER)
        for name in names:
            found[f"{bench}.{name}"] = figures[name] if figures else "failed"
    return found


def main(output, jobs=4):
    grid = [(cap, coil) for cap in CAPS_UM for coil in COILS_PH]
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        found = dict(zip(grid, pool.map(lambda args: point(*args), grid)))
    names = [f"{bench}.{name}" for bench, shown in SHOWN.items() for name in shown]
    rows = [[f"{cap:g}", f"{coil}"] + [found[(cap, coil)][name] for name in names] for cap, coil in grid]
    text = rst.table(["Cap, um", "Coil, pH"] + names, rows)
    rst.page(output, "Output buffer input match",
             f"Written by ``make match`` (benches/match.py): the benches below once at {CORNER}, with no\n"
             "mismatch samples, on the extracted core with the match capacitor redrawn at each size and\n"
             "the series coil (in series with its drawn line) at each value.", text)


if __name__ == "__main__":
    main(sys.argv[1], *(int(value) for value in sys.argv[2:]))
