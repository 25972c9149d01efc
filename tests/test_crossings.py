"""Tests of the crossings table."""

import pytest

from benches import crossings, wire_loads

ROWS = [{"name": "pump_match", "figure": "pump.match_pct", "max": 5, "unit": "%"},
        {"name": "hold_count", "figure": "divider_hold.hold_count_errors", "max": 0},
        {"name": "settle", "figure": "loop.settle_ns", "max": 400, "unit": "ns"}]


RUN = "-- load at start 6.10 5.20 4.00\n-- times\n0m0.01s 0m0.00s\n2m3.50s 0m1.50s\n"


def write_runs(folder, stopped=None):
    for crossing in crossings.CROSSINGS:
        (folder / crossing).mkdir(parents=True)
        for bench in crossings.BENCHES:
            if (crossing, bench) == stopped:
                (folder / crossing / f"{bench}.log.part").write_text("-- FAILED: flag: ngspice exited 1\n" + RUN)
            else:
                (folder / crossing / f"{bench}.log").write_text("-- progress\nmatch_pct = 1.5\nhold_count_errors = 0\n"
                                                                 "settle_ns = 180\n" + RUN)


def test_every_run_gives_its_rows(tmp_path):
    write_runs(tmp_path)
    lines = crossings.table(tmp_path, ROWS)
    assert "| ss_cold | pump | pump_match | ≤ 5 % | 1.5 | 3.5 | 125 CPU-s, load 6.1 |" in lines
    assert sum("hold_count" in line for line in lines) == len(crossings.CROSSINGS)
    print("-- run A of the loop bench gives the loop's rows under its own name")
    assert "| ff_hot | loop_a | settle | ≤ 400 ns | 180 | 220 | 125 CPU-s, load 6.1 |" in lines
    assert sum("| settle |" in line for line in lines) == len(crossings.CROSSINGS)


def test_stopped_run_is_listed_with_its_failure(tmp_path):
    write_runs(tmp_path, stopped=("ss_cold", "pump"))
    lines = crossings.table(tmp_path, ROWS)
    assert "| ss_cold | pump | stopped | | flag: ngspice exited 1 | | 125 CPU-s, load 6.1 |" in lines


def test_missing_run_is_an_error(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "ff_hot" / "vco.log").unlink()
    with pytest.raises(wire_loads.TableError):
        crossings.table(tmp_path, ROWS)


def test_run_without_times_is_an_error(tmp_path):
    print("-- a log without the shell's times, or with garbled times, fails")
    write_runs(tmp_path)
    log = tmp_path / "ss_cold" / "vco.log"
    log.write_text("-- progress\nmatch_pct = 1.5\n")
    with pytest.raises(wire_loads.TableError):
        crossings.table(tmp_path, ROWS)
    log.write_text("-- progress\nmatch_pct = 1.5\n" + RUN.replace("2m3.50s", "two minutes"))
    with pytest.raises(wire_loads.TableError):
        crossings.table(tmp_path, ROWS)
