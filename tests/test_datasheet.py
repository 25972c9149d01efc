"""Datasheet generators."""

import json

import pytest

from benches import bandwidth_seeds, datasheet, search_modes, wire_loads

ROWS = [{"name": "lock_new", "figure": "model.lock_new_us", "max": 1.5, "unit": "us", "about": "Lock, new mode"},
        {"name": "lock_new_stretch", "figure": "model.lock_new_us", "max": 1.1, "unit": "us", "stretch": True,
         "about": "Lock, stretch"},
        {"name": "power", "figure": "loop.power_mw", "max": 12, "unit": "mW", "corners": ["tt"], "about": "Power"},
        {"name": "flow_setup", "figure": "flow.setup_slack_ns", "min": 0, "unit": "ns", "corners": ["tt"],
         "about": "Setup slack"},
        {"name": "range_low", "figure": "vco.f_low_ghz", "max": 3.0, "unit": "GHz", "about": "Slowest band"}]
VALUES = {("lock_new", "tt"): 1.306, ("lock_new", "ss"): 1.366, ("lock_new", "ff"): 1.326,
          ("lock_new_stretch", "tt"): 1.306, ("lock_new_stretch", "ss"): 1.366, ("lock_new_stretch", "ff"): 1.326,
          ("power", "tt"): 2.36, ("range_low", "tt"): 2.16, ("range_low", "ss"): 2.07, ("range_low", "ff"): 2.33}


def test_rows_give_least_margin_status_and_run():
    lines, unmeasured = datasheet.table(ROWS, VALUES)
    assert unmeasured == ["flow_setup"]
    lock, stretch, power, flow, vco = lines[2:]
    assert "| 1.306 | 1.366 | 1.326 | 0.134 (ss) | met | model with the RTL" in lock
    assert "missed (stretch)" in stretch
    assert "| 2.36 |  |  | 9.64 (tt) | met | run B of the loop bench" in power
    assert "not yet measured" in flow and "flow bench" in flow
    assert vco.endswith("| vco bench, schematic |")


def test_missing_corner_is_not_a_pass():
    values = dict(VALUES)
    del values[("range_low", "ss")]
    lines, unmeasured = datasheet.table(ROWS, values)
    assert "range_low" in unmeasured
    assert "| met |" not in lines[-1]


def test_rows_need_their_markers(tmp_path):
    document = tmp_path / "datasheet.md"
    document.write_text("# CREBS\n")
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nlock_new,tt,1.306,us,schematic\n")
    assert datasheet.main(["--values", str(values), "--run", "a run", "--document", str(document)]) == 1
    assert document.read_text() == "# CREBS\n"


def test_every_configured_row_has_a_run():
    for row in wire_loads.rows():
        assert datasheet.source(row)


def trace(states):
    """A trace of (hold, cnt_en, cnt_rst, cnt_ld, cnt_div) per cycle."""
    keys = ("hold", "cnt_en", "cnt_rst", "cnt_ld", "cnt_div")
    found = {key: [state[index] for state in states] for index, key in enumerate(keys)}
    found["time"] = [4e-9 * index for index in range(len(states))]
    return found


def test_search_ends_at_the_first_trim_count():
    window = (1, 1, 0, 64, 0)
    sync = (1, 0, 1, 511, 0)
    count = (1, 1, 0, 511, 0)
    states = [(1, 0, 1, 64, 0)] * 3 + [window] * 4 + [sync] * 2 + [count] * 3
    assert search_modes.search_end(trace(states), 0) == 9
    assert search_modes.search_end(trace(states[:9]), 0) is None


def test_fallback_window_is_not_a_trim_count():
    states = [(1, 1, 0, 511, 1)] * 3 + [(1, 1, 0, 511, 0)]
    assert search_modes.search_end(trace(states), 0) == 3


def test_spread_and_summary_over_phases():
    assert search_modes.spread([0.40701, 0.40704], 3) == "0.407"
    assert search_modes.spread([0, 1], 0, signed=True) == "+0 to +1"
    entries = [{"outcome": "pass", "band": band, "centre_band": 4, "band_error": band - 4, "vtune": vtune,
                "search_us": 0.474, "lock_us": lock, "phase": 0.0}
               for band, vtune, lock in ((4, 0.338, 1.2), (5, 0.418, 1.246))]
    line = search_modes.summary_row("ss", 16, "new", entries)
    assert line == "| ss | 16 | new | 4 to 5 | 4 | +0 to +1 | 0.338 to 0.418 | 0.474 | 1.246 |"
    entries[1]["lock_us"] = None
    assert "no lock" in search_modes.summary_row("ss", 16, "new", entries)
    entries[0].update(outcome="fail", failures=["no lock held"])
    assert "failed" in search_modes.summary_row("ss", 16, "new", entries)


def write_report(folder, corner, **changes):
    entries = [{"n": n, "mode": label, "phase": phase} for label, _, _ in search_modes.MODES
               for n in search_modes.RATIOS for phase in search_modes.PHASES]
    report = {"corner": corner, "own_fit": True, "commit": "abc1234", "entries": entries, **changes}
    (folder / corner).mkdir(parents=True, exist_ok=True)
    (folder / corner / search_modes.RESULT).write_text(json.dumps(report))


def test_search_table_takes_only_own_fits_of_one_tree(tmp_path):
    for corner in search_modes.CORNERS:
        write_report(tmp_path, corner)
    assert len(search_modes.read_reports(tmp_path)) == 3
    write_report(tmp_path, "ss", own_fit=False)
    with pytest.raises(search_modes.SearchError, match="read from a file"):
        search_modes.read_reports(tmp_path)
    write_report(tmp_path, "ss", commit="def5678")
    with pytest.raises(search_modes.SearchError, match="different trees"):
        search_modes.read_reports(tmp_path)
    (tmp_path / "ff" / search_modes.RESULT).unlink()
    with pytest.raises(search_modes.SearchError, match="missing"):
        search_modes.read_reports(tmp_path)


def test_seed_plot_needs_every_corner(tmp_path):
    for corner in ("tt", "ss"):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / bandwidth_seeds.RESULT).write_text(json.dumps(
            {"corner": corner, "commit": "abc1234", "points": [{"n": 12, "seed": 1, "crossover_mhz": 8.0}]}))
    with pytest.raises(bandwidth_seeds.SeedError, match="missing"):
        bandwidth_seeds.read_reports(tmp_path)
