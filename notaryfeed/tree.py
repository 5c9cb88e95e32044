import os
import shutil
import subprocess

SOURCES = ["xschem", "spice", "signoff", "benches", "notaryfeed", "Makefile"]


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
