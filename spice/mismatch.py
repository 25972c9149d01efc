"""Threshold mismatch on every FinFET, from fixed seeds."""

import hashlib
import re
import shutil
from pathlib import Path
from statistics import NormalDist

from spice import UNITS, SpiceError

SEEDS = range(1, 9)
SIGMA_VT = 0.015
MARKER = "mismatch.seed"
CELL_FILES = ("cells.spice", UNITS)

FINFET = re.compile(r"^\s*N\S*\s", re.I)
INSTANCE = re.compile(r"^\s*X", re.I)
INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?\s*$", re.I)
SEED_OPTION = re.compile(r"^\s*\.options?\s+seed\s*=\s*\S+\s*$", re.I | re.M)
NORMAL = NormalDist()


def draw(seed, path, sigma=SIGMA_VT):
    """The threshold shift (V) of the FinFET at an instance path such as xcp.xsw.n1, fixed by the
    seed and the path alone, so that no other device's presence or order moves it."""
    digest = hashlib.sha256(f"{int(seed)}:{path.lower()}".encode()).digest()
    uniform = (int.from_bytes(digest[:8], "big") + 0.5) / 2.0 ** 64
    return sigma * NORMAL.inv_cdf(uniform)


def mismatch_folder(folder, seed, sigma=SIGMA_VT):
    """A seed folder beside the prepared one, whose runs draw a threshold for every FinFET unit."""
    folder = Path(folder)
    target = folder / f"seed{seed}"
    target.mkdir(parents=True, exist_ok=True)
    for name in (".spiceinit", "bias.spice"):
        shutil.copyfile(folder / name, target / name)

    # drop any seed of the header, since the draws no longer come from ngspice
    header = SEED_OPTION.sub("", (folder / "header.spice").read_text())
    (target / "header.spice").write_text(header)

    # vary every unit, not the merged instances of the nominal netlist
    units = folder / UNITS if (folder / UNITS).exists() else folder / "cells.spice"
    (target / "cells.spice").write_text(units.read_text())
    (target / MARKER).write_text(f"{int(seed)} {sigma:g}\n")
    return target


def folder_seed(folder):
    """(seed, sigma) of a seed folder, or None for a nominal one."""
    marker = Path(folder) / MARKER
    if not marker.exists():
        return None
    words = marker.read_text().split()
    if len(words) != 2:
        raise SpiceError(f"{marker} is garbled")
    return int(words[0]), float(words[1])


def drawn_deck(deck, folder, seed, sigma=SIGMA_VT):
    """The deck with its local includes read in and every FinFET of the cells given its own draw.

    Each subcircuit instance that holds a cell's FinFET, at any depth, gets a copy of its subcircuit
    named after its instance path, and each FinFET line in the copy carries delvtrand as a number
    drawn from the seed and that path. The bench's own devices are left as they are.
    """
    entries, definitions = _read(deck, Path(folder), origin="bench", seen=())
    varied = _varied(definitions)
    if not any(origin == "cells" for _, _, origin in definitions.values()):
        raise SpiceError("deck includes no cells to vary")
    if not any(name in varied for name, (_, _, origin) in definitions.items() if origin == "cells"):
        raise SpiceError("cells hold no FinFET instance to vary")

    copies, made = [], {}

    def copy(name, path):
        if (name, path) in made:
            return made[(name, path)]
        unique = f"{name}_{hashlib.sha1(path.encode()).hexdigest()[:12]}"
        made[(name, path)] = unique
        header, body, origin = definitions[name]
        words = header.split()
        out = [" ".join([words[0], unique] + words[2:])]
        for line, text in body:
            if origin == "cells" and FINFET.match(line):
                out.append(_with_shift(line, draw(seed, f"{path}.{_name(line)}", sigma)))
            elif INSTANCE.match(line):
                out.append(_retarget(line, text, definitions, varied, lambda child, inner: copy(child, f"{path}.{inner}")))
            else:
                out.append(text)
        out.append(f".ends {unique}")
        copies.append("\n".join(out))
        return unique

    result = []
    for line, text, kind, origin in entries:
        if kind == "top" and INSTANCE.match(line):
            result.append(_retarget(line, text, definitions, varied, lambda child, inner: copy(child, inner)))
        elif kind == "top" and origin == "cells" and FINFET.match(line):
            result.append(_with_shift(line, draw(seed, _name(line), sigma)))
        else:
            result.append(text)
    if not copies:
        raise SpiceError("deck instantiates no cell that holds a FinFET")
    block = "* every cell instance, each FinFET with its own threshold draw\n" + "\n".join(copies)
    return "\n".join(block if kind == "copies" else text for text, (_, _, kind, _) in zip(result, entries)) + "\n"


def _read(text, folder, origin, seen):
    """(entries, definitions): (line, text, kind, origin) for every logical line outside a subcircuit,
    and {subcircuit: (header, [(line, text)], origin)}."""
    entries, definitions = [], {}
    inside, control = None, False
    for line, text in _logical(text):
        lowered = line.strip().lower()
        if control:
            entries.append((line, text, "control", origin))
            control = not lowered.startswith(".endc")
            continue
        if lowered.startswith(".control"):
            control = True
            entries.append((line, text, "control", origin))
            continue
        if lowered.startswith(".subckt"):
            if inside is not None:
                raise SpiceError(f"nested subcircuit definition in {inside[0]}")
            words = line.split()
            if len(words) < 2:
                raise SpiceError(f"subcircuit line without a name: {line.strip()}")
            inside = (words[1].lower(), line.strip(), [text])
            continue
        if lowered.startswith(".ends"):
            if inside is None:
                raise SpiceError(".ends outside a subcircuit")
            name, header, body = inside
            if name in definitions:
                raise SpiceError(f"subcircuit {name} is defined twice")
            definitions[name] = (header, body[1:], origin)
            entries.append(("", "\n".join(text for text in [body[0]] + [text for _, text in body[1:]]) + "\n" + text,
                            "definition", origin))
            inside = None
            continue
        include = INCLUDE.match(line.strip())
        if include and inside is None and _local(include.group(1), folder):
            name = include.group(1)
            if name in seen:
                raise SpiceError(f"{name} includes itself")
            inner_origin = "cells" if name in CELL_FILES else origin
            inner_entries, inner_definitions = _read((folder / name).read_text(), folder, inner_origin, seen + (name,))
            for key in inner_definitions:
                if key in definitions:
                    raise SpiceError(f"subcircuit {key} is defined twice")
            definitions.update(inner_definitions)
            entries.append(("", f"* {name} read in", "comment", origin))
            entries.extend(inner_entries)
            if inner_origin == "cells" and origin != "cells":
                entries.append(("", "", "copies", origin))
            continue
        if inside is not None:
            inside[2].append((line, text))
        else:
            entries.append((line, text, "top", origin))
    if inside is not None:
        raise SpiceError(f"subcircuit {inside[0]} has no .ends")
    return entries, definitions


def _logical(text):
    """(joined line, original text) for each line with its + continuations."""
    lines = []
    for physical in text.splitlines():
        if physical.startswith("+") and lines:
            joined, original = lines[-1]
            lines[-1] = (joined.rstrip() + " " + physical[1:].strip(), original + "\n" + physical)
        else:
            lines.append((physical, physical))
    return lines


def _local(name, folder):
    return name != "header.spice" and not Path(name).is_absolute() and (folder / name).is_file()


def _varied(definitions):
    """Subcircuits that hold a cell's FinFET, directly or through an instance."""
    varied = {name for name, (_, body, origin) in definitions.items()
              if origin == "cells" and any(FINFET.match(line) for line, _ in body)}
    grown = True
    while grown:
        grown = False
        for name, (_, body, _) in definitions.items():
            if name not in varied and any(INSTANCE.match(line) and _target(line) in varied for line, _ in body):
                varied.add(name)
                grown = True
    return varied


def _name(line):
    return line.split()[0].lower()


def _target(line):
    """The subcircuit an instance line names: its last word before any parameter."""
    words = [word for word in line.partition(" $")[0].split()[1:] if "=" not in word and word.lower() != "params:"]
    if not words:
        raise SpiceError(f"instance line names no subcircuit: {line.strip()}")
    return words[-1].lower()


def _retarget(line, text, definitions, varied, copy):
    name = _target(line)
    if name not in definitions:
        raise SpiceError(f"instance {_name(line)} names subcircuit {name}, which is not defined")
    if name not in varied:
        return text
    body, marker, comment = line.partition(" $")
    words = body.split()
    position = max(index for index, word in enumerate(words) if word.lower() == name)
    words[position] = copy(name, _name(line))
    return " ".join(words) + (marker + comment if marker else "")


def _with_shift(line, shift):
    body, marker, comment = line.partition(" $")
    if "delvtrand" in body.lower():
        raise SpiceError(f"{_name(line)} carries a threshold shift already")
    return f"{body.rstrip()} delvtrand={shift:.6e}" + (marker + comment if marker else "")
