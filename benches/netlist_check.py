"""Parse every CREBS circuit in ngspice."""

import re
import sys
import tomllib
from pathlib import Path

import spice

SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.I | re.M)


def ports(text, name):
    text = re.sub(r"\n\+", " ", text)
    for match in SUBCKT.finditer(text):
        if match.group(1).lower() == name.lower():
            return [port for port in match.group(2).split() if "=" not in port]
    raise spice.SpiceError(f"no .subckt {name} found")


def deck(name, port_list, include_top):
    lines = [f"* parse check of {name}", ".include header.spice", ".include cells.spice"]
    if include_top:
        lines.append(f'.include "{spice.ROOT / "circuits" / "crebs_top.sp"}"')
    lines.append("vsupply vdd 0 {vdd}")
    nodes = []
    for port in port_list:
        if port.lower() == "vdd":
            nodes.append("vdd")
        elif port.lower() in ("vss", "gnd"):
            nodes.append("0")
        else:
            nodes.append(f"p_{port}")
            lines.append(f"rtie_{port} p_{port} 0 1meg")
    lines.append(f"xdut {' '.join(nodes)} {name}")
    lines += [".control", "tran 1p 10p uic", "let t_end = time[length(time)-1]",
              'echo "t_end = $&t_end"', 'echo "t_stop = 1e-11"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    with open(spice.ROOT / "signoff" / "crebs.toml", "rb") as handle:
        cells = tomllib.load(handle)["library"]["cells"]
    folder = spice.ROOT / "build" / "check"
    corner = spice.corners()["tt"]
    failures = 0
    try:
        spice.prepare(folder, cells, corner)
    except spice.SpiceError as error:
        spice.progress(f"FAILED: {error}")
        return 1
    targets = [(cell, (spice.ROOT / "circuits" / f"{cell}.sp"), False) for cell in cells]
    top = spice.ROOT / "circuits" / "crebs_top.sp"
    if top.exists():
        targets.append(("crebs_top", top, True))
    for name, path, include_top in targets:
        try:
            text = path.read_text()
            spice.run(deck(name, ports(text, name), include_top), folder, name=f"check_{name}",
                      expect=("t_end",))
            spice.progress(f"{name}: parsed")
        except (spice.SpiceError, OSError) as error:
            failures += 1
            spice.progress(f"{name}: FAILED: {error}")
    if failures:
        spice.progress(f"{failures} circuit(s) failed to parse")
        return 1
    spice.progress(f"all {len(targets)} circuits parsed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
