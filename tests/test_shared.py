"""Tests of the shared runs on a small RC deck."""

import subprocess
import sys

import pytest

import spice
from spice import shared

DECK = """* shared run check
.include header.spice
.include cells.spice
.param rload=1k
vin in 0 pulse(0 {vdd} 0.1n 10p 10p 1n 2n)
xrc in out crebs_rc r={rload}
.control
tran 5p 1n
wrdata rc.txt v(out)
meas tran vend find v(out) at=1n
echo "t_end = 1"
echo "t_stop = 1"
.endc
.end
"""

CELL = """* crebs_rc
.subckt crebs_rc a b r=1k
r1 a b {r}
c1 b 0 {CAP}
.ends crebs_rc
"""

UNUSED = """* crebs_spare
.subckt crebs_spare a b
r1 a b 2k
.ends crebs_spare
"""


def folder(path, corner, cap="100f", extra=""):
    path.mkdir(parents=True, exist_ok=True)
    (path / "header.spice").write_text(f"* {corner.name}\n.temp {corner.temp:g}\n.param vdd={corner.vdd:g}\n")
    (path / "cells.spice").write_text(f"* cells of {path.name}\n" + CELL.replace("{CAP}", cap) + extra)
    (path / ".spiceinit").write_text("set num_threads=1\n")
    return path


@pytest.fixture
def runs(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "SHARED", tmp_path / "shared")
    made = []
    simulate = spice.simulate

    def counted(path, name, timeout=None):
        made.append(path.parent.name)
        return simulate(path, name, timeout)

    monkeypatch.setattr(spice, "simulate", counted)
    return made


def test_same_run_is_read_back(runs, tmp_path):
    tt = spice.corners()["tt"]
    print("first run, then the same run in another folder", flush=True)
    first = spice.run(DECK, folder(tmp_path / "one", tt), name="rc", share=tt)
    second = spice.run(DECK, folder(tmp_path / "two", tt), name="rc", share=tt)
    assert runs == ["one"]
    assert first == second
    assert (tmp_path / "two" / "rc.txt").read_text() == (tmp_path / "one" / "rc.txt").read_text()
    assert (tmp_path / "two" / "rc.log").is_file()


def test_unused_cell_and_comments_are_shared(runs, tmp_path):
    tt = spice.corners()["tt"]
    print("run, then the same deck with a spare cell in the netlist", flush=True)
    spice.run(DECK, folder(tmp_path / "one", tt), name="rc", share=tt)
    spice.run(DECK, folder(tmp_path / "spare", tt, extra=UNUSED), name="rc", share=tt)
    assert runs == ["one"]


def test_changed_inputs_run_again(runs, tmp_path):
    tt, ss = spice.corners()["tt"], spice.corners()["ss"]
    print("run, then a changed parameter, cell and corner", flush=True)
    base = spice.run(DECK, folder(tmp_path / "one", tt), name="rc", share=tt)
    deck = spice.run(DECK, folder(tmp_path / "deck", tt), {"rload": "2k"}, name="rc", share=tt)
    cell = spice.run(DECK, folder(tmp_path / "cell", tt, cap="200f"), name="rc", share=tt)
    corner = spice.run(DECK, folder(tmp_path / "corner", ss), name="rc", share=ss)
    assert runs == ["one", "deck", "cell", "corner"]
    assert deck["vend"] != base["vend"] and cell["vend"] != base["vend"] and corner["vend"] != base["vend"]


def test_corner_settings_change_the_key(tmp_path):
    tt = spice.corners()["tt"]
    hot = spice.Corner("tt", tt.process, tt.vdd, 125.0, dict(tt.params))
    path = folder(tmp_path / "one", tt)
    assert shared.Entry(tmp_path, tt, DECK, path).key != shared.Entry(tmp_path, hot, DECK, path).key


def test_failed_run_is_not_kept(runs, tmp_path):
    tt = spice.corners()["tt"]
    print("a run whose cell is missing and a run stopped short, each twice", flush=True)
    broken = DECK.replace("crebs_rc r=", "nokit_rc r=")
    short = DECK.replace('echo "t_end = 1"', 'echo "t_end = 0.5"')
    for deck, label in ((broken, "broken"), (short, "short")):
        for name in ("one", "two"):
            with pytest.raises(spice.SpiceError):
                spice.run(deck, folder(tmp_path / f"{label}_{name}", tt), name="rc", share=tt)
    assert runs == ["broken_one", "broken_two", "short_one", "short_two"]
    assert not [path for path in (tmp_path / "shared" / "tt").iterdir() if path.is_dir()]


def test_run_without_its_output_is_not_kept(runs, tmp_path):
    tt = spice.corners()["tt"]
    print("a run that names an output it never writes, twice", flush=True)
    deck = DECK.replace("wrdata rc.txt v(out)", "wrdata rc.txt v(out)\nif 0\n  wrdata never.txt v(out)\nend")
    for name in ("one", "two"):
        spice.run(deck, folder(tmp_path / name, tt), name="rc", share=tt)
    assert runs == ["one", "two"]


def test_two_processes_make_one_run(tmp_path):
    tt = spice.corners()["tt"]
    print("two processes ask for the same run at once", flush=True)
    script = (
        "import sys; from pathlib import Path; import spice\n"
        "spice.SHARED = Path(sys.argv[2])\n"
        f"spice.run({DECK!r}, Path(sys.argv[1]), name='rc', share=spice.corners()['tt'])\n"
    )
    paths = [folder(tmp_path / name, tt) for name in ("one", "two")]
    processes = [subprocess.Popen([sys.executable, "-c", script, str(path), str(tmp_path / "shared")],
                                  cwd=spice.ROOT, stdout=subprocess.PIPE, text=True) for path in paths]
    outputs = [process.communicate()[0] for process in processes]
    assert [process.returncode for process in processes] == [0, 0]
    assert sum("read from the same run" in output for output in outputs) == 1
    assert (paths[0] / "rc.txt").read_text() == (paths[1] / "rc.txt").read_text()
