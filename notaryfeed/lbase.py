import os
import re
import subprocess
import sys

from . import post

# the sign-off holds the estimate and the layout limit; make lbase sweeps on to the cascodes' own
# oscillation through LBASE_PH
WIRE_PH = (30, 60)
ESTIMATE_PH = 30
QUIET_DBM = -40.0
NPN = re.compile(r"npn13g2\b", re.IGNORECASE)
CMIM = re.compile(r"\bcap_cmim\b", re.IGNORECASE)


def add_base_inductance(text):
    """Every cascode base on vcas, and the return of every vcas decoupling cap, through {lwire}."""
    lines = []
    count = 0
    for line in text.replace("\n+", " ").splitlines():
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


def deck(header, netlist, root, wire_ph):
    """The quiet bench's circuit, with the cells from netlist and a sweep of the wire inductance."""
    with open(os.path.join(root, "benches", "quiet.sp")) as handle:
        quiet = handle.read().splitlines()
    circuit = []
    for line in quiet[1:quiet.index(".control")]:
        if line.lower().startswith(".include "):
            line = f".include {os.path.join(root, line.split()[1])}"
        circuit.append(line)
    runs = []
    for picohenry in wire_ph:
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
        ".param lwire=1p",
        *circuit,
        ".control",
        "set num_threads=1",
        *runs,
        ".endc",
        ".end",
        "",
    ])


def wire_values():
    text = os.environ.get("LBASE_PH")
    values = tuple(int(value) for value in text.split(",")) if text else WIRE_PH
    if ESTIMATE_PH not in values or list(values) != sorted(values):
        raise ValueError(f"LBASE_PH {text} must rise and hold {ESTIMATE_PH}")
    return values


def main():
    folder = os.environ["SIGNOFF_DIR"]
    root = os.getcwd()
    wire_ph = wire_values()
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        text, count = add_base_inductance(handle.read())
    netlist = os.path.join(folder, "lbase_cells.spice")
    with open(netlist, "w") as handle:
        handle.write(text)
    deck_path = os.path.join(folder, "lbase.sp")
    with open(deck_path, "w") as handle:
        handle.write(deck(os.environ["SIGNOFF_HEADER"], netlist, root, wire_ph))
    with open(os.path.join(folder, "lbase.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", deck_path], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        print(f"ngspice failed, see {folder}/lbase.log", file=sys.stderr)
        return 1

    idle = {picohenry: post.quiet(folder, f"quiet_{picohenry}.raw")["idle_dbm"] for picohenry in wire_ph}
    print(f"wires = {count}")
    print(f"idle_dbm = {idle[ESTIMATE_PH]:.6g}")
    for picohenry in wire_ph:
        print(f"idle_{picohenry}ph_dbm = {idle[picohenry]:.6g}")
    largest = 0
    for picohenry in wire_ph:
        if idle[picohenry] > QUIET_DBM:
            break
        largest = picohenry
    print(f"stable_ph = {largest}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
