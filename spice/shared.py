"""Shared ngspice runs."""

import contextlib
import fcntl
import hashlib
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

FORMAT = "crebs shared run 1"
INCLUDE = re.compile(r'^\s*\.(?:include|inc|lib)\s+(["\']?)([^"\'\s]+)\1', re.I)
OUTPUT = re.compile(r"^\s*(?:wrdata|write)\s+(\S+)", re.I | re.M)
OSDI = re.compile(r"^\s*osdi\s+(\S+)\s*$", re.I)

_digests = {}
_version = []


class SharedError(RuntimeError):
    pass


def digest(path):
    """SHA-256 of a file's bytes, kept for the process while its size and time stay."""
    path = Path(path).resolve()
    status = path.stat()
    stamp = (str(path), status.st_size, status.st_mtime_ns)
    if stamp not in _digests:
        _digests[stamp] = hashlib.sha256(path.read_bytes()).hexdigest()
    return _digests[stamp]


def ngspice_version():
    """The first line of `ngspice -v` that names the version, asked once a process."""
    if not _version:
        try:
            result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
        except FileNotFoundError as error:
            raise SharedError("ngspice is not on PATH") from error
        lines = [line.strip("* ").strip() for line in (result.stdout + result.stderr).splitlines()]
        named = [line for line in lines if line.lower().startswith("ngspice-")]
        if not named:
            raise SharedError("ngspice -v printed no version")
        _version.append(named[0])
    return _version[0]


def expand(text, folder, depth=0):
    """The deck with every included file's text in place, each after its include line."""
    if depth > 20:
        raise SharedError("includes nest more than 20 deep")
    lines = []
    for line in text.splitlines():
        lines.append(line)
        match = INCLUDE.match(line)
        if not match:
            continue
        path = Path(match.group(2))
        if not path.is_absolute():
            path = Path(folder) / path
        if not path.is_file():
            lines.append(f"missing include {path}")
            continue
        lines.append(expand(path.read_text(), path.parent, depth + 1))
    return "\n".join(lines)


def statements(text):
    """Lines with continuations joined, comment and blank lines left out."""
    joined = re.sub(r"\n\s*\+", " ", text)
    return [line.rstrip() for line in joined.splitlines() if line.strip() and not line.lstrip().startswith("*")]


def instance_cell(line):
    """The subcircuit an X line instantiates: its last word that is no parameter."""
    words = [word for word in line.split()[1:] if "=" not in word and word.lower() != "params:"]
    return words[-1].lower() if words else ""


def reduced(text):
    """The netlist as it decides a run: every statement outside subcircuits, and the subcircuits that
    the top level reaches through its instances, in their order.

    A subcircuit that no instance reaches is never expanded, so leaving it out lets benches whose
    netlists hold different cells share the runs of the cells they have in common. Where an instance
    names no subcircuit of the text, every subcircuit is kept.
    """
    top, found = [], []
    block, depth = None, 0
    for line in statements(text):
        word = line.split()[0].lower()
        if depth == 0 and word == ".subckt":
            words = line.split()
            block = [line]
            found.append((words[1].lower() if len(words) > 1 else "", block))
            depth = 1
        elif depth:
            block.append(line)
            depth += {".subckt": 1, ".ends": -1}.get(word, 0)
        else:
            top.append(line)
    blocks = {}
    for name, body in found:
        blocks.setdefault(name, []).append(body)

    # Follow the instances from the top level down
    def cells(lines):
        return {instance_cell(line) for line in lines if line.split()[0].lower().startswith("x")}

    reached, queue = set(), list(cells(top))
    while queue:
        name = queue.pop()
        if name in reached:
            continue
        if name not in blocks:
            reached = set(blocks)
            break
        reached.add(name)
        for body in blocks[name]:
            queue.extend(cells(body[1:]) - reached)
    kept = list(top)
    for name, body in found:
        if name in reached:
            kept.extend(body)
    return "\n".join(kept) + "\n"


def init_text(folder):
    """The run folder's .spiceinit, each OSDI library named by its digest rather than its path."""
    path = Path(folder) / ".spiceinit"
    if not path.is_file():
        return "no .spiceinit\n"
    lines = []
    for line in path.read_text().splitlines():
        match = OSDI.match(line)
        if match:
            library = Path(match.group(1))
            library = library if library.is_absolute() else Path(folder) / library
            line = f"osdi sha256 {digest(library)}" if library.is_file() else f"osdi missing {library}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def corner_text(corner):
    settings = {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
                "params": {key: corner.params[key] for key in sorted(corner.params)}, "seed": corner.seed}
    return json.dumps(settings, sort_keys=True)


def key_text(deck, folder, corner):
    """Everything that decides a run's result, as text: the corner, ngspice, .spiceinit and the deck
    with its includes, the model files among them, reduced to what the simulator reads."""
    return "\n".join([FORMAT, corner_text(corner), ngspice_version(), init_text(folder),
                      reduced(expand(deck, folder))])


def outputs(deck):
    """Files the deck writes from its control block."""
    return sorted({match.group(1).strip("\"'") for match in OUTPUT.finditer(deck)})


class Entry:
    """One run's place in the shared folder, by the digest of its key."""

    def __init__(self, base, corner, deck, folder):
        self.text = key_text(deck, folder, corner)
        self.key = hashlib.sha256(self.text.encode()).hexdigest()
        self.base = Path(base) / corner.name
        self.path = self.base / self.key
        self.outputs = outputs(deck)

    @contextlib.contextmanager
    def locked(self):
        """Hold the run's exclusive lock, so that a second process asking for the same run waits for the
        first and then reads its result."""
        self.base.mkdir(parents=True, exist_ok=True)
        with open(self.base / f"{self.key}.lock", "a") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            try:
                yield self
            finally:
                fcntl.flock(lock, fcntl.LOCK_UN)

    def found(self):
        return (self.path / "stdout.txt").is_file()

    def restore(self, folder):
        """The stored stdout and log, with the stored output files copied into folder."""
        for name in self.outputs:
            shutil.copyfile(self.path / "outputs" / name, Path(folder) / name)
        return (self.path / "stdout.txt").read_text(), (self.path / "log.txt").read_text()

    def clear(self, folder):
        for name in self.outputs:
            (Path(folder) / name).unlink(missing_ok=True)

    def store(self, folder, stdout, log):
        """Keep a finished run: written under a temporary name and renamed once whole, so that a
        run cut short never stands in the folder. A run that left an output missing is not kept."""
        if any(not (Path(folder) / name).is_file() for name in self.outputs):
            return False
        temporary = self.base / f".{self.key}.{os.getpid()}"
        shutil.rmtree(temporary, ignore_errors=True)
        (temporary / "outputs").mkdir(parents=True)
        for name in self.outputs:
            shutil.copyfile(Path(folder) / name, temporary / "outputs" / name)
        (temporary / "key.txt").write_text(self.text)
        (temporary / "log.txt").write_text(log)
        (temporary / "stdout.txt").write_text(stdout)
        os.rename(temporary, self.path)
        return True
