"""Run every bench once at the crossed corners of signoff/crossed.toml, the two that its sign-off runs
and those it leaves out, and write doc/crossed.rst. Outside CI."""
import concurrent.futures
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from notaryfeed import rst, tree

CONFIG = "benches/crossed.toml"
CORNERS = [corner["name"] for corner in tree.configuration(CONFIG)["corner"]]
SHOWN = {
    "tran": ["pout_dbm", "tap_dbm", "margin_db", "supply_mw", "iref_v"],
    "sparam": ["rl_db", "iso_db"],
    "loop": ["pm_deg"],
    "quiet": ["idle_dbm"],
    "startup": ["settle_ns", "vce_peak_v"],
    "overdrive": ["vce_peak_v"],
}


def figures(bench, corner):
    """The bench's figures at one corner; a run with no figures line reads 'failed'."""
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"],
                            capture_output=True, text=True)
    found = tree.figures(result.stdout, bench, corner)
    if found is None:
        return {name: "failed" for name in SHOWN[bench]}
    return {name: found.get(name, "none") for name in SHOWN[bench]}


def main(output):
    # one bench's runs share a folder, so benches go in parallel and corners one after another
    def bench_runs(bench):
        return {corner: figures(bench, corner) for corner in CORNERS}

    with concurrent.futures.ThreadPoolExecutor(len(SHOWN)) as pool:
        found = dict(zip(SHOWN, pool.map(bench_runs, SHOWN)))
    rows = [[f"{bench}.{name}"] + [found[bench][corner][name] for corner in CORNERS]
            for bench, names in SHOWN.items() for name in names]
    text = rst.table(["Figure"] + CORNERS, rows)
    rst.page(output, "Crossed corners",
             "Written by ``make crossed`` (benches/crossed.py): the benches tran, sparam, loop, quiet,\n"
             "startup and overdrive, once at each corner of signoff/crossed.toml with no mismatch\n"
             "samples, on the netlists that signoff/notary_feed.toml simulates.", text)


if __name__ == "__main__":
    main(sys.argv[1])
