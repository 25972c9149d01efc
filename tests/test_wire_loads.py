"""Tests of the wire-load table."""

import pytest

from benches import wire_loads

HEADER = "row,where,value,unit,netlist\n"
MAX_ROW = {"name": "settle", "max": 300, "unit": "ns"}
MIN_ROW = {"name": "margin", "min": 55, "unit": "deg", "corners": ["tt"]}


def values(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(HEADER + text)
    return wire_loads.read_values(path)


def test_margins_have_the_sign_of_the_limit():
    print("-- a max row and a min row, one met and one missed")
    assert wire_loads.margin(MAX_ROW, 180.0) == pytest.approx(120.0)
    assert wire_loads.margin(MAX_ROW, 320.0) == pytest.approx(-20.0)
    assert wire_loads.margin(MIN_ROW, 61.0) == pytest.approx(6.0)
    assert wire_loads.margin(MIN_ROW, 50.0) == pytest.approx(-5.0)


def test_table_holds_both_loads_and_the_change(tmp_path):
    print("-- two runs side by side")
    base = values(tmp_path, "base.csv", "settle,tt,180,ns,schematic\nsettle,ss,164,ns,schematic\n"
                                        "margin,tt,61.5,deg,schematic\n")
    doubled = values(tmp_path, "doubled.csv", "settle,tt,200,ns,schematic\nsettle,ss,310,ns,schematic\n"
                                              "margin,tt,60.0,deg,schematic\n")
    lines = wire_loads.table([MAX_ROW, MIN_ROW], base, doubled).splitlines()
    assert lines[2] == "| settle | tt | ≤ 300 ns | 180 | 120 | 200 | 100 | 20 |"
    assert lines[3] == "| settle | ss | ≤ 300 ns | 164 | 136 | 310 | -10 | 146 |"
    assert lines[4] == "| settle | ff | ≤ 300 ns | not measured | not measured | not measured | not measured | not measured |"
    assert lines[5] == "| margin | tt | ≥ 55 deg | 61.5 | 6.5 | 60 | 5 | -1.5 |"
    assert len(lines) == 6


def test_missing_file_fails(tmp_path):
    print("-- no values.csv")
    with pytest.raises(wire_loads.TableError, match="missing"):
        wire_loads.read_values(tmp_path / "none.csv")


def test_garbled_value_fails(tmp_path):
    print("-- a value that is not a number")
    with pytest.raises(wire_loads.TableError, match="settle"):
        values(tmp_path, "bad.csv", "settle,tt,fast,ns,schematic\n")


def test_empty_file_fails(tmp_path):
    print("-- a header alone")
    with pytest.raises(wire_loads.TableError, match="no values"):
        values(tmp_path, "empty.csv", "")


def test_document_keeps_its_prose(tmp_path):
    print("-- the table replaces only the generated part")
    document = tmp_path / "doc.md"
    document.write_text(f"# Title\n\nProse.\n\n{wire_loads.BEGIN}\nold\n{wire_loads.END}\n\nMore prose.\n")
    wire_loads.write(document, "| new |\n")
    assert document.read_text() == (f"# Title\n\nProse.\n\n{wire_loads.BEGIN}\n| new |\n{wire_loads.END}\n\n"
                                    "More prose.\n")


def test_document_without_markers_fails(tmp_path):
    print("-- no marker lines")
    document = tmp_path / "doc.md"
    document.write_text("# Title\n")
    with pytest.raises(wire_loads.TableError, match="marker"):
        wire_loads.write(document, "| new |\n")


def test_every_configured_row_is_read():
    print("-- the project's configuration and its locked include")
    names = [row["name"] for row in wire_loads.rows()]
    assert "range_low" in names and "step_settle_gain" in names
    assert len(names) == len(set(names))
