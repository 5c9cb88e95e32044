import os
import re
import subprocess
import sys

from . import post, raw

WIRE_PH = (30, 60, 100, 200)
ESTIMATE_PH = 30
QUIET_DBM = -40.0
NPN = re.compile(r"npn13g2\b", re.IGNORECASE)
CMIM = re.compile(r"\bcap_cmim\b", re.IGNORECASE)


def add_base_inductance(text):
    """Every cascode base on vcas, and the return of every vcas decoupling cap, through {lwire}."""
    lines = []
    count = 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and len(words) > 4:
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            if NPN.search(line) and nodes[1] == "vcas":
                count += 1
                words[2] = f"vcas_base{count}"
                lines.append(" ".join(words))
                lines.append(f"lwire_base{count} vcas_base{count} vcas {{lwire}}")
                continue
            if CMIM.search(line) and sorted(nodes[:2]) == ["vcas", "vss"]:
                count += 1
                index = 1 + nodes[:2].index("vss")
                words[index] = f"vss_return{count}"
                lines.append(" ".join(words))
                lines.append(f"lwire_return{count} vss_return{count} vss {{lwire}}")
                continue
        lines.append(line)
    if count == 0:
        raise ValueError("no cascode base on vcas found")
    return "\n".join(lines) + "\n", count


def deck(header, netlist, root):
    runs = []
    for picohenry in WIRE_PH:
        runs += [
            f"alterparam lwire={picohenry}p",
            "reset",
            "tran 0.5p 2n",
            f"write quiet_{picohenry}.raw v(i_p) v(i_n) v(q_p) v(q_n) v(tap)",
        ]
    return "\n".join([
        "quiet with wire inductance in every cascode base and decoupling return",
        f".include {header}",
        f".include {netlist}",
        f".include {root}/spice/notary_feed.spice",
        f".include {root}/benches/fixture.spice",
        ".param lwire=1p",
        "vvcc vcc 0 pwl(0 {vdd} 50p {vdd} 60p {vdd+0.05})",
        "vvio vio 0 {vio}",
        "xref vio iref bench_ref",
        "xsource in_p in_n carrier pin=-300 kick=0.05",
        "xdut in_p in_n i_p i_n q_p q_n tap iref vcc 0 notary_feed",
        "xload_ip i_p port_load",
        "xload_in i_n port_load",
        "xload_qp q_p port_load",
        "xload_qn q_n port_load",
        "xload_tap tap port_load",
        ".control",
        "set num_threads=1",
        *runs,
        ".endc",
        ".end",
        "",
    ])


def main():
    folder = os.environ["SIGNOFF_DIR"]
    root = os.getcwd()
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        text, count = add_base_inductance(handle.read())
    netlist = os.path.join(folder, "lbase_cells.spice")
    with open(netlist, "w") as handle:
        handle.write(text)
    deck_path = os.path.join(folder, "lbase.sp")
    with open(deck_path, "w") as handle:
        handle.write(deck(os.environ["SIGNOFF_HEADER"], netlist, root))
    with open(os.path.join(folder, "lbase.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", deck_path], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        print(f"ngspice failed, see {folder}/lbase.log", file=sys.stderr)
        return 1

    idle = {}
    for picohenry in WIRE_PH:
        os.replace(os.path.join(folder, f"quiet_{picohenry}.raw"), os.path.join(folder, "quiet.raw"))
        idle[picohenry] = post.quiet(folder)["idle_dbm"]
    stable = [picohenry for picohenry in WIRE_PH if idle[picohenry] <= QUIET_DBM]
    print(f"wires = {count}")
    print(f"idle_dbm = {idle[ESTIMATE_PH]:.6g}")
    for picohenry in WIRE_PH:
        print(f"idle_{picohenry}ph_dbm = {idle[picohenry]:.6g}")
    largest = 0
    for picohenry in WIRE_PH:
        if picohenry not in stable:
            break
        largest = picohenry
    print(f"stable_ph = {largest}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
