"""ngspice runs for the CREBS benches and block fits."""

import os
import re
import resource
import shutil
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "crebs.limits.toml"
WIRE = ROOT / "circuits" / "crebs_wire.sp"
UNITS = "cells.units.spice"

# Held start of every transient: the supply ramps from 0 V over RAMP with the logic held in reset,
# and the bench's own schedule begins at START (doc/notes/held-start.md).
RAMP = 2e-9
START = 3e-9
# Instances whose nodes a bench presets itself, or which hold no logic state
ANALOG = ("xbias", "xcp", "xvco", "xlf", "xringdiv")

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FINFET = re.compile(r"^\s*N\S*\s", re.I)
MFACTOR = re.compile(r"\bm\s*=", re.I)
MERGED_INCLUDE = re.compile(r"^(\.include\s+)cells\.spice[ \t]*$", re.I | re.M)
FAILURE = re.compile(r"(error|failed|abort|timestep too small|singular matrix|no convergence|fatal)", re.I)

# Harmless ngspice chatter that contains a failure word. Gmin and source stepping recover from a
# singular first iteration (floating gate-capacitor channels, latches), and a run that still fails
# says so in other words or stops short of its t_stop.
BENIGN = (
    "warning: model issue",
    "dram",
    "error(s) in netlist",
    "warning: singular matrix",
    "gmin stepping failed",
)


class SpiceError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict = field(default_factory=dict)
    seed: int | None = None

    @property
    def rscale(self):
        return float(self.params.get("rscale", 1.0))

    @property
    def cscale(self):
        return float(self.params.get("cscale", 1.0))


def corners():
    """Every corner of the locked limits, by name."""
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    found = {}
    for entry in table["corner"]:
        found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                      float(entry["temp"]), dict(entry.get("params", {})))
    return found


def corner_from_env(default="tt"):
    """The corner that signoff set, else the named one from the limits file."""
    name = os.environ.get("SIGNOFF_CORNER") or default
    if name not in corners() and os.environ.get("SIGNOFF_CORNER"):
        params = {key[len("SIGNOFF_"):].lower(): float(value) for key, value in os.environ.items()
                  if key in ("SIGNOFF_RSCALE", "SIGNOFF_CSCALE", "SIGNOFF_CWIRE") and value}
        return Corner(name, os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_VDD"]),
                      float(os.environ["SIGNOFF_TEMP"]), params)
    corner = corners()[name]
    seed = os.environ.get("SIGNOFF_SEED")
    if seed:
        corner.seed = int(seed)
    return corner


def under_signoff():
    return bool(os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST"))


def standalone_header(corner):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "ngspice" / f"7nm_{corner.process.upper()}.pm"
    if not models.exists():
        raise SpiceError(f"model file {models} is missing")
    lines = [f"* {corner.name}", f".include {models}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    for key, value in corner.params.items():
        lines.append(f".param {key}={value:g}")
    lines.append(f'.include "{WIRE}"')
    return "\n".join(lines) + "\n"


def standalone_netlist(cells, extra=()):
    parts = []
    for cell in cells:
        path = ROOT / "circuits" / f"{cell}.sp"
        if not path.exists():
            raise SpiceError(f"circuit file {path} is missing")
        parts.append(path.read_text())
    for path in extra:
        parts.append(Path(path).read_text())
    return "\n".join(parts)


def prepare(folder, cells, corner=None, extra=()):
    """Make a run folder with header.spice, cells.spice and .spiceinit for the corner."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = corner or corner_from_env()

    # Take signoff's header and netlist where it runs the bench
    if under_signoff():
        header = Path(os.environ["SIGNOFF_HEADER"])
        if header.resolve() != (folder / "header.spice").resolve():
            shutil.copyfile(header, folder / "header.spice")
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        for path in extra:
            netlist += "\n" + Path(path).read_text()
    else:
        (folder / "header.spice").write_text(standalone_header(corner))
        netlist = standalone_netlist(cells, extra)

    # Keep every unit for the mismatch seeds, which draw a threshold for each
    (folder / UNITS).write_text(netlist)
    (folder / "cells.spice").write_text(merge_parallel(netlist))

    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
        f"osdi {osdi}\n")
    return corner


def merge_parallel(netlist):
    """The netlist with each group of identical FinFETs on the same nodes as one instance with m set.

    A repeated one-fin unit costs a model evaluation a time point for each copy, and the copies carry
    exactly the same current, so a nominal run is the same with m copies of one. The first copy keeps
    its name. Lines that carry m already, or that continue on a + line, are left alone, and a dot
    line ends every group, so no copy moves across a subcircuit's edge.
    """
    lines = netlist.splitlines()
    kept, groups, first = [], {}, {}
    for index, line in enumerate(lines):
        stripped = line.strip()
        if stripped.startswith("."):
            first = {}
        following = lines[index + 1].lstrip() if index + 1 < len(lines) else ""
        if FINFET.match(line) and not following.startswith("+") and not MFACTOR.search(line.partition("$")[0]):
            words = line.partition("$")[0].split()
            key = " ".join(words[1:]).lower()
            if key in first:
                groups[first[key]] += 1
                continue
            first[key] = len(kept)
            groups[len(kept)] = 1
            kept.append(" ".join(words))
            continue
        kept.append(line)
    for position, count in groups.items():
        if count > 1:
            kept[position] += f" m={count}"
    return "\n".join(kept) + "\n"


def set_params(deck, params):
    """Replace the defaults of .param lines in a deck; every name must be present."""
    text = deck
    for name, value in params.items():
        pattern = re.compile(rf"^(\.param\s+{re.escape(name)}\s*=\s*)(\S+)(.*)$", re.M | re.I)
        if not pattern.search(text):
            raise SpiceError(f"deck has no .param {name}")
        text = pattern.sub(lambda match: f"{match.group(1)}{value}{match.group(3)}", text, count=1)
    return text


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def check_log(text, may_fail=()):
    """Raise on any ngspice failure line that the deck did not expect."""
    for line in text.splitlines():
        lowered = line.lower()
        if any(word in lowered for word in BENIGN):
            continue
        if FAILURE.search(line) and not any(name in line for name in may_fail):
            raise SpiceError(f"ngspice reported: {line.strip()}")


def check_ends(figures):
    """Every t_end printed must reach its t_stop, since an aborted run can exit 0."""
    ends = [key for key in figures if key.endswith("t_end")]
    for key in ends:
        stop = key[: -len("t_end")] + "t_stop"
        if stop not in figures:
            raise SpiceError(f"{key} has no matching {stop}")
        if figures[key] < figures[stop] * (1 - 1e-6):
            raise SpiceError(f"run stopped at {figures[key]:.4g} s of {figures[stop]:.4g} s")


def run(deck, folder, params=None, name="bench", timeout=None, may_fail=(), expect=()):
    """Run one deck (a path or text) in a prepared folder; return its printed figures.

    No time limit is set by default, so that a result never depends on the machine's load; the
    bench as a whole is bounded by signoff's minutes.
    """
    folder = Path(folder)
    text = Path(deck).read_text() if isinstance(deck, Path) else deck
    text = set_params(text, params or {})

    # Give a seed folder's cells their threshold draws, each from the seed and its instance path
    from spice import mismatch
    seeded = mismatch.folder_seed(folder)
    if seeded:
        text = mismatch.drawn_deck(text, folder, *seeded)
    path = folder / f"{name}.sp"
    path.write_text(text)
    stdout = simulate_units_on_failure(path, name, timeout, may_fail)
    return judge(stdout, folder, name, may_fail, expect)


def simulate_units_on_failure(path, name, timeout=None, may_fail=()):
    """simulate, and where the run on the merged units stops, the same deck once more on every unit.

    The merged netlist is the same circuit, but its rounding differs, and one probe of the spur bench at
    ff stopped on a time step too small that the units pass. The failed run's log is kept beside the
    deck as NAME.merged.log.
    """
    folder = path.parent
    text = path.read_text()
    units = folder / UNITS
    log = folder / f"{name}.log"
    log.unlink(missing_ok=True)
    try:
        stdout = simulate(path, name, timeout)
        check_log(log.read_text(), may_fail)
        check_ends(parse_figures(stdout))
        return stdout
    except SpiceError as error:
        if not (log.exists() and MERGED_INCLUDE.search(text) and units.exists()
                and units.read_text() != (folder / "cells.spice").read_text()):
            raise
        shutil.copyfile(log, folder / f"{name}.merged.log")
        progress(f"{name}: the run on merged units failed ({error}), running it on every unit")
    path.write_text(MERGED_INCLUDE.sub(lambda match: match.group(1) + UNITS, text))
    return simulate(path, name, timeout)


def simulate(path, name, timeout=None):
    """ngspice on a deck in its folder; the log is written beside it and stdout returned."""
    folder = path.parent
    env = dict(os.environ)
    env["SPICE_USERINIT_DIR"] = str(folder)
    env["HOME"] = str(folder)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"{name}: ngspice ran past {timeout} s") from error
    except FileNotFoundError as error:
        raise SpiceError("ngspice is not on PATH") from error
    (folder / f"{name}.log").write_text(result.stdout + "\n" + result.stderr)
    if result.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited {result.returncode}, see {folder / (name + '.log')}")
    return result.stdout


def judge(stdout, folder, name, may_fail=(), expect=()):
    """The figures of a finished run, after the checks on its log and its printed ends."""
    check_log((Path(folder) / f"{name}.log").read_text(), may_fail)
    figures = parse_figures(stdout)
    check_ends(figures)
    missing = [key for key in expect if key not in figures]
    if missing:
        raise SpiceError(f"{name}: ngspice printed no {', '.join(missing)}")
    return figures


def read_wrdata(path, names):
    """Read an ngspice wrdata file: a time column before every vector."""
    import numpy

    path = Path(path)
    if not path.exists():
        raise SpiceError(f"waveform file {path} is missing")
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SpiceError(f"waveform file {path} is garbled: {error}") from error
    if data.shape[1] != 2 * len(names) or data.shape[0] < 2:
        raise SpiceError(f"waveform file {path} has {data.shape[1]} columns, {2 * len(names)} expected")
    waves = {"time": data[:, 0]}
    for index, key in enumerate(names):
        waves[key] = data[:, 2 * index + 1]
    return waves


def held_start():
    """Deck parameters of the held start."""
    return {"tramp": f"{RAMP:g}", "tstart": f"{START:g}"}


def from_start(waves, start=START):
    """Waves on the bench's own time, counted from the end of the held start, and nothing before it."""
    keep = waves["time"] >= start
    return {key: value[keep] - start if key == "time" else value[keep] for key, value in waves.items()}


def read_raw_point(path, last=True):
    """Node voltages at the last (or first) point of an ngspice ASCII raw file, by node name."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"raw file {path} is missing")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        first = lines.index("Values:") + 1
        rows = [index for index in range(first, len(lines))
                if len(lines[index].split()) == 2 and lines[index].split()[0].isdigit()]
        row = rows[-1] if last else rows[0]
        values = [float(lines[row].split()[1])] + [float(lines[row + index]) for index in range(1, count)]
    except (StopIteration, ValueError, IndexError) as error:
        raise SpiceError(f"raw file {path} is garbled: {error}") from error
    found = {}
    for name, value in zip(names, values):
        if name.startswith("v(") and name.endswith(")"):
            found[name[2:-1]] = value
    if not found:
        raise SpiceError(f"raw file {path} holds no node voltage")
    return found


def held_state(voltages, skip=()):
    """The logic's nodes at the end of a held start, as .ic lines.

    Every node inside an instance is kept, except the devices' own internal nodes, the nodes of the
    analog instances (which the bench presets or which start from their operating point) and the
    nodes in skip, which the deck or the bench sets itself.
    """
    lines = []
    for name, value in sorted(voltages.items()):
        path = name.lower().split(".")
        if len(path) < 2 or "#" in name or name.lower() in skip:
            continue
        if any(part in ANALOG for part in path[:-1]):
            continue
        lines.append(f".ic v({name})={value:.6g}\n")
    return "".join(lines)


def ic_nodes(text):
    """Nodes that .ic lines of a deck or an include set, in lower case."""
    joined = re.sub(r"\n\+", " ", text)
    nodes = set()
    for line in joined.splitlines():
        if line.strip().lower().startswith(".ic"):
            nodes.update(match.lower() for match in re.findall(r"v\(([^)]+)\)", line, re.I))
    return nodes


def bench_folder(bench, corner, folder=None, subfolder=None):
    """Where a bench works: $SIGNOFF_DIR (or a subfolder of it) under signoff, else the folder given
    or build/run/BENCH/CORNER."""
    if under_signoff():
        base = run_folder(bench, corner)
        return base / subfolder if subfolder else base
    return Path(folder) if folder else run_folder(bench, corner)


def run_folder(bench, corner):
    """$SIGNOFF_DIR under signoff, else build/run/BENCH/CORNER."""
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    return ROOT / "build" / "run" / bench / corner.name


def figure(name, value):
    """Print a figure in the form signoff reads."""
    print(f"{name} = {value:.6g}", flush=True)


def progress(text):
    print(f"-- {text}", flush=True)


def cpu_seconds():
    """User and system time of this process and of every simulation it has waited for."""
    return sum(usage.ru_utime + usage.ru_stime
               for usage in map(resource.getrusage, (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)))
