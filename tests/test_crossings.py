"""Tests of the crossings table."""

import pytest

from benches import crossings, wire_loads

ROWS = [{"name": "pump_match", "figure": "pump.match_pct", "max": 5, "unit": "%"},
        {"name": "hold_count", "figure": "divider_hold.hold_count_errors", "max": 0}]


def write_runs(folder, stopped=None):
    for crossing in crossings.CROSSINGS:
        (folder / crossing).mkdir(parents=True)
        for bench in crossings.BENCHES:
            if (crossing, bench) == stopped:
                (folder / crossing / f"{bench}.log.part").write_text("-- FAILED: flag: ngspice exited 1\n")
            else:
                (folder / crossing / f"{bench}.log").write_text("-- progress\nmatch_pct = 1.5\nhold_count_errors = 0\n")


def test_every_run_gives_its_rows(tmp_path):
    write_runs(tmp_path)
    lines = crossings.table(tmp_path, ROWS)
    assert "| ss_cold | pump | pump_match | ≤ 5 % | 1.5 | 3.5 |" in lines
    assert sum("hold_count" in line for line in lines) == len(crossings.CROSSINGS)


def test_stopped_run_is_listed_with_its_failure(tmp_path):
    write_runs(tmp_path, stopped=("ss_cold", "pump"))
    lines = crossings.table(tmp_path, ROWS)
    assert "| ss_cold | pump | stopped | | flag: ngspice exited 1 | |" in lines


def test_missing_run_is_an_error(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "ff_hot" / "vco.log").unlink()
    with pytest.raises(wire_loads.TableError):
        crossings.table(tmp_path, ROWS)
