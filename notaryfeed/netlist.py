import os
import re

NPN_MODELS = {"npn13g2", "npn13g2l", "npn13g2v"}


class NetlistError(ValueError):
    pass


def _lines(path, seen):
    if path in seen:
        return
    seen.add(path)
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from error
    logical = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:]
        else:
            logical.append(line)
    for line in logical:
        line = re.split(r"\s[;$]", line, maxsplit=1)[0].strip()
        words = line.split()
        if words[0].lower() == ".include":
            target = words[1].strip("'\"")
            if not os.path.isabs(target):
                target = os.path.join(os.path.dirname(path), target)
            if target.startswith(os.path.dirname(os.path.abspath(path))) or not target.startswith("/opt"):
                yield from _lines(os.path.abspath(target), seen)
            continue
        if words[0].lower() == ".control":
            return
        yield line


def parse(path):
    """Subcircuits by name, each (ports, instances), and the top-level instances."""
    subcircuits = {}
    top = []
    current = None
    for line in _lines(os.path.abspath(path), set()):
        words = line.lower().split()
        if words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = (words[1], ports, [])
            continue
        if words[0] == ".ends":
            if current is None:
                raise NetlistError(f"{path}: .ends without .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
            continue
        if words[0].startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise NetlistError(f"{path}: unreadable instance {line!r}")
            instance = (words[0], nodes[:-1], nodes[-1])
            (current[2] if current else top).append(instance)
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current[0]} has no .ends")
    return subcircuits, top


def npn_terminals(path):
    """Every npn13G2 in the netlist as (instance path, collector node, emitter node)."""
    subcircuits, top = parse(path)
    found = []

    def walk(instances, prefix, mapping):
        for name, nodes, cell in instances:
            local = [mapping.get(node, node if node == "0" else prefix + node) for node in nodes]
            if cell in NPN_MODELS:
                found.append((prefix + name, local[0], local[2]))
            elif cell in subcircuits:
                ports, children = subcircuits[cell]
                if len(ports) != len(local):
                    raise NetlistError(f"{prefix + name}: {len(local)} nodes for {len(ports)} ports of {cell}")
                walk(children, prefix + name + ".", dict(zip(ports, local)))

    walk(top, "", {})
    if not found:
        raise NetlistError(f"{path}: no npn13G2 found")
    return found
