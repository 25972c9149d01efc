"""Tests of the ngspice runner's parsing and failure checks."""

import pytest

import spice


def test_figures_are_parsed():
    text = "f_low_ghz = 2.95\nnoise line\nfreq = 4.1e9\n-- progress: 3 of 5\n"
    assert spice.parse_figures(text) == {"f_low_ghz": 2.95, "freq": 4.1e9}


def test_failed_measure_is_an_error():
    with pytest.raises(spice.SpiceError):
        spice.check_log("meas tran t1 when v(a)=0.3 rise=3\nError: measure  t1  :  failed!\n")
    spice.check_log("Error: measure  t1  :  failed!\n", may_fail=("t1",))


def test_short_run_is_an_error():
    with pytest.raises(spice.SpiceError):
        spice.check_ends({"t_end": 1e-9, "t_stop": 2e-9})
    with pytest.raises(spice.SpiceError):
        spice.check_ends({"hot_t_end": 1e-9})
    spice.check_ends({"a_t_end": 2e-9, "a_t_stop": 2e-9})


def test_params_must_exist():
    deck = "* t\n.param vtune=0.35\n.param code=0\n"
    assert ".param vtune=0.5\n" in spice.set_params(deck, {"vtune": 0.5})
    with pytest.raises(spice.SpiceError):
        spice.set_params(deck, {"nokit": 1})


def test_missing_waveform_file(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(tmp_path / "none.txt", ["a"])
    garbled = tmp_path / "bad.txt"
    garbled.write_text("1 2 3\nx y\n")
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(garbled, ["a"])


def test_unknown_kit_model_file(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(spice.SpiceError):
        spice.standalone_header(spice.corners()["tt"])


def test_corners_match_the_limits():
    table = spice.corners()
    assert table["ss"].vdd == pytest.approx(0.665)
    assert table["ff"].cscale == pytest.approx(0.8)
    assert table["ss"].temp > table["tt"].temp > table["ff"].temp


def test_ports_follow_continuation_lines():
    from benches import netlist_check

    text = "* t\n.subckt crebs_x vdd vss a\n+ b c\nr1 a b 1k\n.ends crebs_x\n"
    assert netlist_check.ports(text, "crebs_x") == ["vdd", "vss", "a", "b", "c"]
    with pytest.raises(spice.SpiceError):
        netlist_check.ports(text, "nokit_cell")


def test_bench_folder(monkeypatch, tmp_path):
    corner = spice.corners()["tt"]
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert spice.bench_folder("vco", corner, tmp_path, "run") == tmp_path
    assert spice.bench_folder("vco", corner) == spice.ROOT / "build" / "run" / "vco" / "tt"
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))
    assert spice.bench_folder("vco", corner, "/elsewhere", "run") == tmp_path / "signoff" / "run"
    assert spice.bench_folder("pump", corner, "/elsewhere") == tmp_path / "signoff"


def test_cpu_seconds_counts_waited_children():
    import subprocess
    import sys

    before = spice.cpu_seconds()
    subprocess.run([sys.executable, "-c", "sum(i * i for i in range(3_000_000))"], check=True)
    spent = spice.cpu_seconds() - before
    assert 0.05 < spent < 30


UNITS = """* units
.subckt crebs_u d g s
Na1 d g s s nmos_lvt nfin=1 l=42n $ unit
Na2 d g s s nmos_lvt nfin=1 l=42n $ unit
Nb1 d g s s nmos_lvt nfin=2 l=42n
Na3 D G S S NMOS_LVT nfin=1 l=42n
Nc1 d g s s nmos_lvt nfin=1 l=42n m=2
Nc2 d g s s nmos_lvt nfin=1 l=42n m=2
Nd1 d g s s nmos_lvt nfin=1
+ l=42n
Nd2 d g s s nmos_lvt nfin=1
+ l=42n
.ends crebs_u
.subckt crebs_v d g s
Na1 d g s s nmos_lvt nfin=1 l=42n
.ends crebs_v
"""


def test_identical_units_merge_within_a_subcircuit():
    merged = spice.merge_parallel(UNITS).splitlines()
    assert "Na1 d g s s nmos_lvt nfin=1 l=42n m=3" in merged
    assert "Nb1 d g s s nmos_lvt nfin=2 l=42n" in merged
    assert not any(line.startswith(("Na2", "Na3")) for line in merged)

    # keep given m factors, continued lines and the next subcircuit's own unit
    assert sum(line.startswith(("Nc1", "Nc2", "Nd1", "Nd2")) for line in merged) == 4
    assert merged.count("Na1 d g s s nmos_lvt nfin=1 l=42n") == 1


def test_seeds_vary_every_unit(tmp_path, monkeypatch):
    from spice import mismatch

    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    spice.prepare(tmp_path, [], spice.corners()["tt"], extra=[_write(tmp_path / "u.sp", UNITS)])
    assert (tmp_path / "cells.spice").read_text().count("delvtrand") == 0
    (tmp_path / "bias.spice").write_text("* none\n")
    seeded = mismatch.mismatch_folder(tmp_path, 2)
    deck = "* bench\n.include cells.spice\nxu d g 0 crebs_u\nxv d g 0 crebs_v\n.end\n"
    assert mismatch.drawn_deck(deck, seeded, 2).count("delvtrand") == 9


def _write(path, text):
    path.write_text(text)
    return path


def test_merged_units_carry_the_units_current(tmp_path, monkeypatch):
    import os
    import subprocess

    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    cell = ".subckt crebs_u d g s\n" + "".join(f"Nu{index} d g s s nmos_lvt nfin=1 l=42n\n" for index in range(16)) \
        + ".ends crebs_u\n"
    deck = ("* units against their merged instance\n.include header.spice\n.include {cells}\n"
            "x1 d g 0 crebs_u\nvd d 0 0.7\nvg gs 0 pwl(0 0 10p 0.7)\nrg gs g 10k\n"
            ".control\ntran 1p 40p\nmeas tran id find i(vd) at=20p\n.endc\n.end\n")
    spice.prepare(tmp_path, [], spice.corners()["tt"], extra=[_write(tmp_path / "u.sp", cell)])
    assert "m=16" in (tmp_path / "cells.spice").read_text()
    currents = {}
    for cells in ("cells.spice", spice.UNITS):
        (tmp_path / "deck.sp").write_text(deck.format(cells=cells))
        env = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path), HOME=str(tmp_path))
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, env=env, capture_output=True,
                                text=True, timeout=120)
        currents[cells] = spice.parse_figures(result.stdout)["id"]
    assert currents["cells.spice"] < -1e-5
    assert currents["cells.spice"] == pytest.approx(currents[spice.UNITS], rel=1e-6)


def test_failed_merged_run_runs_again_on_every_unit(tmp_path, monkeypatch):
    (tmp_path / "cells.spice").write_text("Na1 d g s s nmos_lvt nfin=1 l=42n m=2\n")
    (tmp_path / spice.UNITS).write_text("Na1 d g s s nmos_lvt nfin=1 l=42n\nNa2 d g s s nmos_lvt nfin=1 l=42n\n")
    decks = []

    def fake(path, name, timeout=None):
        decks.append(path.read_text())
        (path.parent / f"{name}.log").write_text("ok\n" if len(decks) > 1 else "Timestep too small\n")
        if len(decks) == 1:
            raise spice.SpiceError(f"{name}: ngspice exited 1")
        return "t_end = 1e-9\nt_stop = 1e-9\nx = 2\n"

    monkeypatch.setattr(spice, "simulate", fake)
    figures = spice.run("* t\n.include header.spice\n.include cells.spice\n", tmp_path, name="probe")
    assert figures["x"] == 2
    assert ".include cells.spice\n" in decks[0]
    assert f".include {spice.UNITS}\n" in decks[1]
    assert (tmp_path / "probe.merged.log").read_text() == "Timestep too small\n"


def test_failed_run_without_merged_units_stands(tmp_path, monkeypatch):
    (tmp_path / "cells.spice").write_text("Na1 d g s s nmos_lvt nfin=1 l=42n\n")
    (tmp_path / spice.UNITS).write_text("Na1 d g s s nmos_lvt nfin=1 l=42n\n")

    def fake(path, name, timeout=None):
        (path.parent / f"{name}.log").write_text("Timestep too small\n")
        raise spice.SpiceError(f"{name}: ngspice exited 1")

    monkeypatch.setattr(spice, "simulate", fake)
    with pytest.raises(spice.SpiceError):
        spice.run("* t\n.include header.spice\n.include cells.spice\n", tmp_path, name="probe")


HELD_DECKS = ["benches/decks/pump_flag.sp", "benches/decks/divider.sp", "benches/decks/divider_hold.sp",
              "benches/decks/search.sp", "benches/decks/search_band.sp", "model/decks/pfd.sp",
              "model/decks/divider.sp"]
HELD_START_DECKS = ["benches/decks/loop.sp", "benches/decks/loop_a.sp", "benches/decks/spur.sp",
                    "benches/behavioural/loop.sp"]


def deck_seconds(text, name):
    import re

    value = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", text, re.M).group(1)
    scale = {"n": 1e-9, "p": 1e-12}
    return float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value)


@pytest.mark.parametrize("name", HELD_DECKS)
def test_transients_start_from_a_supply_ramp(name):
    print(f"checking the held start of {name}")
    text = (spice.ROOT / name).read_text()
    assert deck_seconds(text, "tramp") == pytest.approx(spice.RAMP)
    assert deck_seconds(text, "tstart") == pytest.approx(spice.START)
    assert "pwl(0 0 {tramp} {vdd})" in text
    transient = [line for line in text.splitlines() if line.lower().startswith(".tran")]
    assert transient and all(line.rstrip().endswith("uic") and "{tstart+tstop}" in line for line in transient)


@pytest.mark.parametrize("name", HELD_START_DECKS)
def test_held_start_decks_ramp_the_supply(name):
    print(f"checking the held start run of {name}")
    text = (spice.ROOT / name).read_text()
    assert spice.set_params(text, {"reset": 1, "tramp": f"{spice.RAMP:g}"}) != text
    assert "pwl(0 0 {tramp} {vdd})" in text
    assert "write reset.raw" in text


def test_waves_are_taken_from_the_start():
    import numpy

    waves = {"time": numpy.array([0.0, 1e-9, 3e-9, 4e-9]), "a": numpy.array([1.0, 2.0, 3.0, 4.0])}
    shifted = spice.from_start(waves, start=3e-9)
    assert numpy.allclose(shifted["time"], [0.0, 1e-9])
    assert list(shifted["a"]) == [3.0, 4.0]


def test_held_state_keeps_the_logic_alone():
    voltages = {"xtop.xpfd.xu": 0.7, "xtop.xpfd.n.xnd#di": 0.1, "xtop.xcp.vbn": 0.29, "xtop.xbias.x": 0.3,
                "xtop.xringdiv.excess": 0.01, "xtop.vc1": 0.35, "xtop.up": 0.0, "vtune": 0.35, "ref": 0.0}
    text = spice.held_state(voltages, skip={"xtop.vc1"})
    assert text == ".ic v(xtop.up)=0\n.ic v(xtop.xpfd.xu)=0.7\n"


def test_last_point_of_a_raw_file(tmp_path):
    path = tmp_path / "reset.raw"
    path.write_text("Title: t\nNo. Variables: 3\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n"
                    "\t1\tv(a)\tvoltage\n\t2\tv(x.b)\tvoltage\nValues:\n 0\t0.0\n\t0.1\n\t0.2\n\n"
                    " 1\t1e-9\n\t0.3\n\t0.4\n\n")
    assert spice.read_raw_point(path) == {"a": 0.3, "x.b": 0.4}
    assert spice.read_raw_point(path, last=False) == {"a": 0.1, "x.b": 0.2}
    assert spice.ic_nodes(".ic v(a)=1 v(X.B)=2\n+ v(c)=0\n.nodeset v(d)=1\n") == {"a", "x.b", "c"}
