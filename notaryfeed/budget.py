import argparse
import concurrent.futures
import fnmatch
import math
import os
import re
import shutil
import subprocess
import sys
import textwrap
from collections import namedtuple

from . import post, rst, tree

# class, cell that holds it and instance names there, and the kit device and terminal nets in the flat core
CLASSES = [
    ("CE unit", "outbuf", "xqamp*", "npn13g2 [iq]m_? [iq]b_? [iq]e_?"),
    ("cascode unit", "outbuf", "xqcas*", "npn13g2 [iq]c_? vcas [iq]m_?"),
    ("collector shunt rppd", "outbuf", "xrload*", "rppd [iq]c_? vcc"),
    ("base termination rppd", "outbuf", "xrterm*", "rppd [iq]b_? vb_[iq]"),
    ("emitter ballast rppd", "outbuf", "xrballast*", "rppd [iq]e_? [iq]tail"),
    ("emitter bypass cmim", "outbuf", "xcbypass*", "cap_cmim [iq]e_p [iq]e_n"),
    ("vcas decoupling cmim", "outbuf", "xcvcas*", "cap_cmim vcas vss l=20u"),
    ("input match cmim", "outbuf", "xcmatch*", "cap_cmim [ab]_? vss"),
    ("output block cmim", "outbuf", "xcblock*", "cap_cmim [iq]_? [iq]c_?"),
    ("isolation rppd", "isonet", "xr*", "rppd a_? b_?"),
    ("isolation cmim", "isonet", "xc*", "cap_cmim a_? b_?"),
]

# bias mirror and supply decoupling devices of the flat core, never moved
# its vcas capacitor has the nets of the buffers' vcas decoupling capacitors, so both rules name a size too
BIAS_MIRROR = [
    "npn13g2 iref * *",
    "npn13g2 xbias_* * *",
    "rppd xbias_* *",
    "rppd vcas vcc",
    "cap_cmim gate vss",
    "cap_cmim vb_* vss",
    "cap_cmim vcas vss l=36.5u",
    "cap_cmim vcc vss",
]
CORE = "core"
I_SIDE = ["a_?", "ib_?", "im_?", "ic_?", "ie_?", "i_?", "itail", "vb_i"]

KIT_LIBRARIES = {
    "npn13g2": "sg13g2_hbt_mod_mismatch.lib",
    "rppd": "resistors_mod_mismatch.lib",
    "cap_cmim": "capacitors_mod_mismatch.lib",
}
DRAW = re.compile(r"(\w+)\s*=\s*'(a?)gauss\(\s*([^,]+?)\s*,\s*([^,]+?)\s*,\s*\(mm_ok[^)]*\)\s*\)'")
MOVED = "_moved"
Device = namedtuple("Device", "index name kind nets parameters")


class BudgetError(ValueError):
    pass


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def split_deck(lines):
    """Subcircuit lines by lower-case name, and the lines outside every subcircuit."""
    cells = {}
    top = []
    current = None
    for line in lines:
        words = line.lower().split()
        if words[:1] == [".subckt"]:
            current = [line]
        elif current is not None:
            current.append(line)
            if words[:1] == [".ends"]:
                cells[current[0].lower().split()[1]] = current
                current = None
        else:
            top.append(line)
    return cells, top


def instance(line):
    """Instance name and cell of a subcircuit call, or None."""
    words = [word for word in line.lower().split() if "=" not in word]
    if len(words) < 3 or words[0][0] != "x":
        return None
    return words[0], words[-1]


def with_cell(line, cell, extra=""):
    words = line.split()
    last = max(index for index, word in enumerate(words) if "=" not in word)
    words[last] = cell
    return " ".join(words) + extra


def kit_devices(cells, top):
    """Every kit device as its path from the deck's top, a list of (instance, cell) pairs."""
    found = []

    def walk(lines, path):
        for line in lines:
            call = instance(line)
            if call is None:
                continue
            if call[1] in KIT_LIBRARIES:
                found.append(path + [call])
            elif call[1] in cells:
                walk(cells[call[1]][1:-1], path + [call])

    walk(top, [])
    return found


def classify(devices, classes):
    """Instances of each class, in class order. A kit device of a class's cell in no class is an error."""
    members = {name: [] for name, *_ in classes}
    cells = {cell for _, cell, _, _ in classes}
    for path in devices:
        if len(path) < 2 or path[-2][1] not in cells:
            continue
        names = [name for name, cell, pattern, _ in classes if path[-2][1] == cell and fnmatch.fnmatch(path[-1][0], pattern)]
        if len(names) != 1:
            where = ".".join(step[0] for step in path)
            raise BudgetError(f"{where} ({path[-1][1]}) is in {len(names)} classes, not one: edit CLASSES")
        members[names[0]].append(path)
    for name, paths in members.items():
        if not paths:
            raise BudgetError(f"class {name} matches no instance: edit CLASSES")
        if len({path[-1][1] for path in paths}) != 1:
            raise BudgetError(f"class {name} holds more than one kind of device")
    return members


def flat_devices(lines, cell):
    """Kit devices of the flat subcircuit cell, with the index of each one's line in lines."""
    devices = []
    inside = False
    for index, line in enumerate(lines):
        words = line.lower().split()
        if words[:1] == [".subckt"]:
            inside = words[1] == cell
        elif words[:1] == [".ends"]:
            inside = False
        call = instance(line)
        if inside and call and call[1] in KIT_LIBRARIES:
            nets = [word for word in words[1:] if "=" not in word][:-1]
            devices.append(Device(index, call[0], call[1], nets, {word for word in words if "=" in word}))
    return devices


def fits(rule, device):
    """Whether a device is the rule's kind, with its nets and sizes. A two-terminal device fits either way round."""
    words = rule.split()
    patterns = [word for word in words[1:] if "=" not in word]
    if words[0] != device.kind or not {word for word in words if "=" in word} <= device.parameters:
        return False
    orders = [device.nets] if len(patterns) > 2 else [device.nets[:2], device.nets[1::-1]]
    return any(all(map(fnmatch.fnmatchcase, order, patterns)) for order in orders)


def by_terminals(devices, classes):
    """Devices of each class in a flat cell, the I buffer's p half first. A kit device fitting no rule or two is an error."""
    # the extraction gives the CE emitters generated names, so each takes one after its base (ie_p on ib_p)
    emitters = {device.nets[2]: device.nets[1].replace("b_", "e_") for device in devices
                if device.kind == "npn13g2" and fnmatch.fnmatchcase(device.nets[1], "[iq]b_?")}
    rules = [(name, rule) for name, _, _, rule in classes] + [(None, rule) for rule in BIAS_MIRROR]
    members = {name: [] for name, *_ in classes}
    for device in devices:
        device = device._replace(nets=[emitters.get(net, net) for net in device.nets])
        names = {name for name, rule in rules if fits(rule, device)}
        if len(names) != 1:
            raise BudgetError(f"{device.name} ({device.kind} {' '.join(device.nets)}) is in {len(names)} classes, not one: edit CLASSES")
        name = names.pop()
        if name is not None:
            members[name].append(device)

    for name, found in members.items():
        if not found:
            raise BudgetError(f"class {name} matches no device: edit CLASSES")
        found.sort(key=lambda device: (not any(fnmatch.fnmatchcase(net, pattern) for net in device.nets for pattern in I_SIDE),
                                       not any(net.endswith("_p") for net in device.nets)))
    return members


def moved_cells(lines, device, draw, sigmas):
    """The netlist lines with the one device of a flat cell moved by sigmas of draw."""
    moved = list(lines)
    moved[device.index] = with_cell(lines[device.index], device.kind + MOVED, f" draw_{draw}={sigmas}")
    return moved


def derived_device(library_text, kind):
    """The kit's mismatch subcircuit of kind, renamed, with each draw replaced by a parameter draw_NAME in sigmas."""
    lines = library_text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", kind]]
    if not starts:
        raise BudgetError(f"no subcircuit {kind} in the kit's text")
    start = starts[0]
    end = next(index for index in range(start, len(lines)) if lines[index].lower().split()[:1] == [".ends"])
    draws = []

    def parameter(match):
        name, absolute, nominal, spread = match.groups()
        draws.append(name.lower())
        if absolute:
            return f"{name}='{nominal}+{spread}*draw_{name.lower()}'"
        # the kit centres r3_cmc's sigma counts (nsmm_*) on 1, not 0, so every rppd of a kit sample
        # sits one sigma high; counting from 0 keeps the moved instance's nominal equal to the kit's
        if not name.lower().startswith("nsmm_"):
            raise BudgetError(f"{kind}: unexpected draw {match.group(0)}")
        return f"{name}='draw_{name.lower()}'"

    body = [DRAW.sub(parameter, line) for line in lines[start + 1:end]]
    if not draws:
        raise BudgetError(f"{kind}: no mismatch draw found in the kit's text")
    defaults = " ".join(f"draw_{name}=0" for name in draws)
    header = f".subckt {kind}{MOVED} {' '.join(lines[start].split()[2:])}"
    return "\n".join([header, f".param {defaults}", *body, f".ends {kind}{MOVED}", ""]), draws


def moved_deck(deck, cells, path, draw, sigmas):
    """The deck and the subcircuits it needs added, with the device at path moved by sigmas of draw."""
    added = []
    for depth, (_, cell) in enumerate(path[:-1]):
        lines = list(cells[cell])
        lines[0] = " ".join([".subckt", cell + MOVED] + lines[0].split()[2:])
        lines[-1] = f".ends {cell}{MOVED}"
        child = path[depth + 1]
        extra = f" draw_{draw}={sigmas}" if depth == len(path) - 2 else ""
        lines = [with_cell(line, child[1] + MOVED, extra) if instance(line) == child else line for line in lines]
        added += lines

    moved = []
    inside = False
    for line in deck:
        word = line.lower().split()[:1]
        inside = (inside or word == [".subckt"]) and word != [".ends"]
        if not inside and instance(line) == path[0]:
            line = with_cell(line, path[0][1] + MOVED)
        moved.append(line)
    return included(moved), added


def included(deck):
    """The deck with moved.spice read after cells.spice."""
    lines = []
    for line in deck:
        lines.append(line)
        if line.lower().split()[:1] == [".include"] and line.split()[1].strip("'\"") == "cells.spice":
            lines.append(".include moved.spice")
    return lines


def predict(rows):
    """Shares of each (name, count, db, deg) row and the predicted sigmas, root sum of squares over every instance."""
    amplitude = sum(count * db ** 2 for _, count, db, _ in rows)
    phase = sum(count * deg ** 2 for _, count, _, deg in rows)
    shares = [(count * db ** 2 / amplitude if amplitude else 0.0, count * deg ** 2 / phase if phase else 0.0) for _, count, db, deg in rows]
    return shares, math.sqrt(amplitude), math.sqrt(phase)


def table(rows):
    shares, db_sigma, deg_sigma = predict(rows)
    body = []
    for (name, count, db, deg), (amplitude, phase) in zip(rows, shares):
        body.append([name, str(count), f"{db:.4f}", f"{deg:.3f}", f"{100 * amplitude:.1f} %", f"{100 * phase:.1f} %"])
    body.append(["Predicted sigma (3 sigma)", "", f"{db_sigma:.3f} ({3 * db_sigma:.2f})", f"{deg_sigma:.2f} ({3 * deg_sigma:.2f})", "", ""])
    return rst.table(["Class", "Count", "dB a sigma", "deg a sigma", "Amplitude share", "Phase share"], body)


def names(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def netlists(config):
    """Cells that the benches simulate from their extracted layout, and cells simulated from their schematic."""
    cells = tree.configuration(config).get("cell", [])
    return [cell["name"] for cell in cells if "layout" in cell], [cell["name"] for cell in cells if "layout" not in cell]


def document(rows, extracted, schematic, corner):
    corner, _, condition = corner.partition(", ")
    parts = [f"the extracted layout of {names(extracted)}"] if extracted else []
    parts += [f"the schematics of {names(schematic)}"] if schematic else []
    source = textwrap.fill(f"The table below comes from {' and '.join(parts)}, at {corner} ({condition}). "
                           f"``make budget`` writes this page, here on commit {tree.revision()}.", 96)
    return f"""Mismatch budget
===============

The mismatch budget predicts the spread of amplitude imbalance and phase mismatch (I minus Q)
from the output buffers and isolation networks, one class of matched device at a time. One
instance of each class is moved by one sigma of the kit's mismatch draw, up and then down, while
every other device stays nominal, and the whole circuit's tran bench (58 GHz, -3 dBm) reads both
figures. A class's figure is half the difference between the two moves. A device with more than
one draw (rppd draws its sheet resistance, width and length) is moved for each draw, and its
figure is the root sum of squares. The predicted sigma is the root sum of squares of every
instance's figure, that is of each class's figure times the square root of its count, and a
class's share is its part of that sum. The prediction assumes independent draws and small
changes, and counts only the classes listed.

In the extracted layout, core is one flat subcircuit with renamed devices, so each class is
found by the nets at its device terminals. A CE unit, for example, is an npn13G2 whose base is
ib_p, ib_n, qb_p or qb_n, and a cascode unit is one whose base is vcas and whose collector is an
ic or qc net. The device moved is one of the I buffer's p half wherever the nets show the side,
and only its line is changed. The vcas decoupling capacitors of the two buffers share their
nets, and the bias mirror's own vcas capacitor is told from them by its size. Devices of the
bias mirror are never moved. In the schematic, the classes are found by instance name in outbuf
and isonet, and the device is moved in a renamed copy of outbuf that only xbuf_i uses. A kit
device that fits no class or more than one, or a class with no device, stops the budget.

{source}

{table(rows)}"""


def simulate(folder, deck, added, cells, userinit):
    os.makedirs(folder, exist_ok=True)
    for name, lines in (("cells.spice", cells), ("moved.spice", added), ("run.sp", deck)):
        with open(os.path.join(folder, name), "w") as handle:
            handle.write("\n".join(lines) + "\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=userinit)
    with open(os.path.join(folder, "run.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BudgetError(f"ngspice failed, see {folder}/run.log")
    figures = post.tran(folder)
    return figures["imbalance_db"], figures["phase_deg"]


def run(simulation, work, jobs, extracted):
    """Rows of (class, count, db, deg) and the corner, from the tran bench's nominal run folder that signoff sim wrote."""
    source = os.path.join(simulation, "spec", "tran", "tt")
    userinit = os.path.abspath(os.path.join(simulation, "spice"))
    with open(os.path.join(source, "run.sp")) as handle:
        deck = logical_lines(handle.read())
    with open(os.path.join(source, "cells.spice")) as handle:
        netlist = logical_lines(handle.read())
    cells, _ = split_deck(netlist)
    deck_cells, top = split_deck(deck)
    cells.update(deck_cells)

    # an extracted core holds no outbuf or isonet
    flat = not any(cell in cells for _, cell, _, _ in CLASSES)
    if flat != (CORE in extracted):
        raise BudgetError(f"{simulation} does not simulate {CORE} as the config says: run signoff sim again")
    if flat:
        members = by_terminals(flat_devices(netlist, CORE), CLASSES)
        kinds = {name: found[0].kind for name, found in members.items()}
    else:
        members = classify(kit_devices(cells, top), CLASSES)
        kinds = {name: paths[0][-1][1] for name, paths in members.items()}

    libraries = [line.split()[1] for line in deck if line.lower().startswith(".lib ")]
    if not libraries:
        raise BudgetError(f"{source}/run.sp names no model library")
    models = os.path.dirname(libraries[0])
    devices = {}
    for kind in set(kinds.values()):
        with open(os.path.join(models, KIT_LIBRARIES[kind]), encoding="latin-1") as handle:
            devices[kind] = derived_device(handle.read(), kind)

    shutil.rmtree(work, ignore_errors=True)
    runs = {}
    for index, name in enumerate(members):
        text, draws = devices[kinds[name]]
        for draw in draws:
            for sigmas in (1, -1):
                folder = os.path.join(work, f"{index:02d}_{draw}_{sigmas:+d}")
                if flat:
                    runs[(name, draw, sigmas)] = (folder, included(deck), [text], moved_cells(netlist, members[name][0], draw, sigmas))
                else:
                    moved, added = moved_deck(deck, cells, members[name][0], draw, sigmas)
                    runs[(name, draw, sigmas)] = (folder, moved, added + [text], netlist)

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {key: pool.submit(simulate, *arguments, userinit) for key, arguments in runs.items()}
        results = {key: future.result() for key, future in futures.items()}

    # half the difference of the moves up and down, because the area draw is not linear
    # (a CE unit moves the imbalance further for a smaller area than for a larger one)
    rows = []
    for name, found in members.items():
        draws = devices[kinds[name]][1]
        db = math.hypot(*[(results[(name, draw, 1)][0] - results[(name, draw, -1)][0]) / 2 for draw in draws])
        deg = math.hypot(*[(results[(name, draw, 1)][1] - results[(name, draw, -1)][1]) / 2 for draw in draws])
        rows.append((name, len(found), db, deg))
    return rows, deck[0].lstrip("* ").removeprefix("run at ")


def main(argv=None):
    parser = argparse.ArgumentParser(description="mismatch budget of the output buffers and isolation networks")
    parser.add_argument("simulation", help="folder of signoff sim's tran run, such as build/signoff/notary_feed.sim.tran")
    parser.add_argument("output", help="the page to write, such as doc/budget.rst")
    parser.add_argument("--config", default="signoff/notary_feed.toml")
    parser.add_argument("--work", default="build/budget")
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args(argv)
    try:
        extracted, schematic = netlists(arguments.config)
        rows, corner = run(arguments.simulation, arguments.work, arguments.jobs, extracted)
    except (OSError, KeyError, ValueError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    page = document(rows, extracted, schematic, corner)
    with open(arguments.output, "w") as handle:
        handle.write(page)
    print(table(rows), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
