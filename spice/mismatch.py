"""Threshold mismatch on every FinFET, from fixed seeds."""

import re
import shutil

from spice import UNITS, SpiceError

SEEDS = range(1, 9)
SIGMA_VT = 0.015

FINFET = re.compile(r"^\s*N\S*\s", re.I)
SEED_OPTION = re.compile(r"^\s*\.options?\s+seed\s*=\s*\S+\s*$", re.I | re.M)


def with_mismatch(netlist, seed, sigma=SIGMA_VT):
    """The netlist with a random threshold shift on every FinFET instance, drawn from a fixed seed."""
    shift = f" delvtrand={{agauss(0,{sigma:g},1)}}"
    lines = []
    count = 0
    for line in netlist.splitlines():
        if FINFET.match(line):
            body, marker, comment = line.partition("$")
            line = body.rstrip() + shift + (" $" + comment if marker else "")
            count += 1
        lines.append(line)
    if count == 0:
        raise SpiceError("netlist holds no FinFET instance to vary")
    return f".option seed={seed}\n" + "\n".join(lines) + "\n"


def mismatch_folder(folder, seed):
    target = folder / f"seed{seed}"
    target.mkdir(parents=True, exist_ok=True)
    for name in (".spiceinit", "bias.spice"):
        shutil.copyfile(folder / name, target / name)

    # drop the header's own seed, since ngspice keeps the first one it reads
    header = SEED_OPTION.sub("", (folder / "header.spice").read_text())
    (target / "header.spice").write_text(header)
    # vary every unit, not the merged instances of the nominal netlist
    units = folder / UNITS if (folder / UNITS).exists() else folder / "cells.spice"
    (target / "cells.spice").write_text(with_mismatch(units.read_text(), seed))
    return target
