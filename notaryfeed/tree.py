import os
import re
import shutil
import subprocess
import tomllib

SOURCES = ["xschem", "spice", "signoff", "benches", "notaryfeed", "Makefile"]


def environment(folder):
    """ngspice's environment in a signoff run folder: its start-up file, which loads the kit's
    device models, lies in the run's spice folder."""
    return dict(os.environ, SPICE_USERINIT_DIR=os.path.abspath(os.path.join(folder, "..", "..", "..", "spice")))


def copy(root, folder):
    """A fresh copy of the project's design sources in folder, for a variant run."""
    if os.path.exists(folder):
        shutil.rmtree(folder)
    os.makedirs(folder)
    for item in SOURCES:
        source = os.path.join(root, item)
        if os.path.isdir(source):
            shutil.copytree(source, os.path.join(folder, item))
        else:
            shutil.copy(source, folder)
    return folder


def edit(target, *sed_arguments):
    """Apply sed to one file of a copy; a script that changes nothing would rerun the design itself."""
    with open(target) as handle:
        before = handle.read()
    subprocess.run(["sed", "-i", *sed_arguments, target], check=True)
    with open(target) as handle:
        if handle.read() == before:
            raise RuntimeError(f"sed {' '.join(sed_arguments)} changes nothing in {target}")


def revision(root="."):
    """The checked-out commit's short hash, marked when a design source differs from it."""
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True, check=True).stdout.strip()

    changed = git("status", "--porcelain", "--", *SOURCES, "layout")
    return git("rev-parse", "--short", "HEAD") + (" with uncommitted changes" if changed else "")


def figures(text, bench, corner):
    """The figures of the line 'BENCH CORNER: name=value, ...' that signoff sim prints for one run, or
    None when the run printed none. A range (least..greatest) reads as its least value."""
    line = re.search(rf"^{bench} {corner}: (\w+=.*)$", text, re.M)
    if not line:
        return None
    pairs = (pair.split("=", 1) for pair in line.group(1).split(", "))
    return {name: value.split("..")[0] for name, value in pairs}


def row_value(text, row):
    """The figure that signoff prints for one row ('row NAME, met ...: VALUE unit ...')."""
    found = re.search(rf"^row {row}, .*?: (-?[\d.]+(?:e[+-]?\d+)?) ", text, re.M)
    if not found:
        raise ValueError(f"no row {row} in the output")
    return float(found.group(1))


def configuration(path, root="."):
    """A sign-off configuration with its included files added in: their lists joined, their tables merged."""
    with open(os.path.join(root, path), "rb") as handle:
        found = tomllib.load(handle)
    included = found.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        for key, value in configuration(name, root).items():
            if isinstance(value, list):
                found[key] = value + found.get(key, [])
            elif isinstance(value, dict):
                found[key] = {**value, **found.get(key, {})}
            else:
                found.setdefault(key, value)
    return found
