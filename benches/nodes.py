"""AC readings of two inner nodes at tt that sized their coils, and the carrier level at each
stage, from the run folder of `signoff sim signoff/notary_feed.toml tran --corner tt --samples 0`.
Writes doc/nodes.rst."""
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from notaryfeed import raw, rst, spectrum, tree

RUN = "build/signoff/notary_feed.sim.tran"
CONTROL = """.control
set num_threads=1
ac lin 401 40g 80g
let z = {probe}
let zi = imag(z)
meas ac crossing_hz when zi=0 cross=1
let zmag = abs(z)
meas ac z58_ohm find zmag at=58g
let yre = real(1/z)
let yim = imag(1/z)
meas ac g58_ms find yre at=58g
meas ac b58_ms find yim at=58g
.endc
.end
"""


def deck(folder, cells_edit, feed_edit, probe, name):
    run = open(os.path.join(folder, "run.sp")).read()
    cells = open(os.path.join(folder, "cells.spice")).read()
    body = run[:run.index(".control")]
    body = body.replace(".include cells.spice", f".include {name}.cells")
    body = re.sub(r"(?m)^(xsource in_p in_n carrier) pin=\S+", r"\1 pin=-300", body)
    body = feed_edit(body)
    with open(os.path.join(folder, f"{name}.cells"), "w") as handle:
        handle.write(cells_edit(cells))
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(body + CONTROL.format(probe=probe))
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=tree.environment(folder), capture_output=True, text=True)
    found = dict(re.findall(r"^(\w+)\s+=\s+(\S+)", result.stdout, re.M))
    missing = [key for key in ("z58_ohm", "g58_ms", "b58_ms") if key not in found]
    if result.returncode or missing:
        raise RuntimeError(f"{name}: no figures ({', '.join(missing)})\n{result.stdout[-2000:]}")
    return found


def inbuf_collector(coil):
    """Current into the positive inbuf collector, with the collector brought out as a port."""
    def cells_edit(text):
        text = re.sub(r"(?m)^(\.subckt inbuf .*)$", r"\1 collector_p", text)
        return re.sub(r"(?m)^(xLtank_\w+ \S+ \S+ coil) l=\S+", rf"\1 l={coil}", text)

    def feed_edit(text):
        text = re.sub(r"(?m)^(xin .*) inbuf$", r"\1 probe inbuf", text)
        return text.replace(".ends feed", "iprobe 0 probe dc 0 ac 1\n.ends feed", 1)

    return cells_edit, feed_edit, "v(xdut.xfeed.probe)"


def mid_node():
    """Differential current into the I buffer's mid nodes, its mid coil taken out."""
    def feed_edit(text):
        # the coil's feed lines stay, open at their far end
        text, count = re.subn(r"(?m)^xmid_i \S+ \S+ coil .*$", "iprobe im_n im_p dc 0 ac 1", text)
        if count != 1:
            raise RuntimeError("no mid coil xmid_i in the deck")
        return text

    return (lambda text: text), feed_edit, "v(xdut.xfeed.xbuffers.im_p)-v(xdut.xfeed.xbuffers.im_n)"


def isolation_with_tank(coil, corner="ff_cold"):
    """iso_db of the whole circuit with the inbuf collector coils changed, on a copy of the cells."""
    folder = tree.copy(".", os.path.join("build", "nodes", f"tank_{coil}"))
    # the input buffer is not drawn, so the core's layout is the same
    os.makedirs(os.path.join(folder, "build", "layout"))
    for name in ("core.gds", "lines.spice"):
        shutil.copy(os.path.join("build", "layout", name), os.path.join(folder, "build", "layout"))
    tree.edit(os.path.join(folder, "xschem", "inbuf.sch"), f"s/l=181p/l={coil}/g")
    subprocess.run(["make", "netlists"], cwd=folder, check=True, capture_output=True)
    result = subprocess.run(["signoff", "sim", "signoff/notary_feed.toml", "sparam", "--corner", corner, "--samples", "0"],
                            cwd=folder, capture_output=True, text=True)
    found = tree.figures(result.stdout, "sparam", corner)
    if found is None or "iso_db" not in found:
        raise RuntimeError(f"no iso_db with a {coil} tank\n{result.stdout}{result.stderr}")
    return float(found["iso_db"])


LEVELS = [
    ("carrier pin in_p", "in_p"),
    ("input buffer base", "xdut.xfeed.xin.base_p"),
    ("input buffer output o_p", "xdut.xfeed.o_p"),
    ("splitter output a_p", "xdut.a_p"),
    ("output buffer base", "xdut.xfeed.xbuffers.ib_p"),
    ("output buffer mid node", "xdut.xfeed.xbuffers.im_p"),
    ("output buffer collector", "xdut.xfeed.xbuffers.ic_p"),
    ("output i_p", "i_p"),
    ("tap buffer base", "xdut.xfeed.xtap.base"),
    ("tap buffer collector", "xdut.xfeed.xtap.col"),
    ("output tap", "tap"),
]


def levels(folder):
    """Carrier amplitude a side at each stage, from the tran deck with the inner nodes saved."""
    run = open(os.path.join(folder, "run.sp")).read()
    names = " ".join(f"v({node})" for _, node in LEVELS)
    run = re.sub(r"(?m)^save .*$", f"save {names}", run)
    run = re.sub(r"(?m)^write tran.raw .*$", f"write levels.raw {names}", run)
    with open(os.path.join(folder, "levels.sp"), "w") as handle:
        handle.write(run)
    subprocess.run(["ngspice", "-b", "levels.sp"], cwd=folder, env=tree.environment(folder), capture_output=True, check=True)
    vectors = raw.read(os.path.join(folder, "levels.raw"))
    time = vectors["time"].real
    rows = []
    for label, node in LEVELS:
        wave = vectors[f"v({node})"].real
        amplitude = abs(spectrum.fundamental(time, wave, 58e9))
        rows.append((label, f"{amplitude * 1e3:.0f}", f"{amplitude / 0.02585:.1f}"))
    return rows


def main(output):
    folder = os.path.join(RUN, "spec", "tran", "tt")
    rows = []
    for label, (cells_edit, feed_edit, probe) in [
        ("inbuf collector, 181 pH", inbuf_collector("181p")),
        ("inbuf collector, 95 pH", inbuf_collector("95p")),
        ("outbuf mid node, differential, no coil", mid_node()),
    ]:
        name = re.sub(r"\W+", "_", label).strip("_")
        figures = deck(folder, cells_edit, feed_edit, probe, name)
        crossing = figures.get("crossing_hz")
        rows.append((label, f"{float(crossing) / 1e9:.1f}" if crossing else "none",
                     f"{float(figures['z58_ohm']):.1f}",
                     f"{float(figures['g58_ms']) * 1e3:.1f} + j{float(figures['b58_ms']) * 1e3:.2f}"))
    node_table = rst.table(("Node", "Im(Z)=0, GHz", "abs(Z) at 58 GHz, ohm", "Y at 58 GHz, mS"), rows)
    level_table = rst.table(("Node, positive side", "Carrier, mV peak", "Vt"), levels(folder))
    isolation = isolation_with_tank("95p")
    with open(output, "w") as handle:
        handle.write("Node readings\n=============\n\n")
        handle.write("Written by ``make nodes`` (benches/nodes.py): a 1 A AC current into the node, carrier off,\n"
                     "at tt on the netlists that signoff/notary_feed.toml simulates: the extracted core and the\n"
                     "schematics of the undrawn cells.\n\n")
        handle.write(node_table + "\n")
        handle.write(f"With 95 pH at the inbuf collectors, sparam reads iso_db = {isolation:.1f} dB at ff_cold.\n\n")
        handle.write("Carrier levels at tt with -3 dBm in, from the tran deck with the inner nodes saved:\n\n")
        handle.write(level_table)
    print(node_table)
    print(f"iso_db with a 95 pH tank at ff_cold: {isolation:.1f} dB")
    print(level_table)


if __name__ == "__main__":
    main(sys.argv[1])
