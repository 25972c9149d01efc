"""Logic flow report parser."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "flow.py"
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_script", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def run_bench(case):
    return subprocess.run([sys.executable, str(SCRIPT), "--reports", str(CASES / case)], capture_output=True,
                          text=True, timeout=60)


def printed(stdout):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in stdout.splitlines() if " = " in line}


def test_good_set():
    print("-- good set: worst slack of both corners, derate, violations, power, locked power, cells")
    result = run_bench("good")
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    assert values["setup_slack_ns"] == pytest.approx(min(values["setup_slack_slow_ns"], values["setup_slack_fast_ns"]),
                                                     abs=0.01)
    assert values["hold_slack_ns"] == pytest.approx(min(values["hold_slack_slow_ns"], values["hold_slack_fast_ns"]),
                                                    abs=0.01)
    assert values["derate_pct"] == 5
    assert values["route_violations"] == 0
    assert values["power_mw"] > 0 and values["power_slow_mw"] > 0
    assert 0 < values["power_locked_mw"] < values["power_mw"] and values["power_locked_slow_mw"] > 0
    assert values["locked_vcd_pins"] > 0
    assert values["cells"] > 0 and values["area_um2"] > 0


@pytest.mark.parametrize("case, message", [
    ("missing_report", "missing report"),
    ("unparsed_line", "unparsed line"),
    ("missing_section", "no section 'report_power'"),
])
def test_bad_sets_fail(case, message):
    print(f"-- {case}: the bench must exit non-zero")
    result = run_bench(case)
    assert result.returncode != 0
    assert message in result.stderr
    assert " = " not in result.stdout


def test_derate_left_out_reads_zero():
    print("-- an SDC without derate gives 0%, one early derate above 1 a negative figure")
    assert flow.derate_pct("create_clock -name clk -period 4000.0000 [get_ports {clk}]\n") == 0
    text = "create_clock -name clk -period 4000.0000 [get_ports {clk}]\nset_timing_derate -early 1.0500\n" \
           "set_timing_derate -late 1.0500\n"
    assert flow.derate_pct(text) == -5


def test_derate_of_one_kind_is_unparsed():
    print("-- a derate on cell delays alone is not taken as the whole derate")
    text = "create_clock -name clk -period 4000.0000 [get_ports {clk}]\nset_timing_derate -cell_delay -early 0.9500\n"
    with pytest.raises(flow.FlowError, match="unparsed line"):
        flow.derate_pct(text)


def test_violations_counted_and_checked():
    print("-- two violations in the DRC report, checked against the router's count")
    report = ("violation type: Short\n    srcs: net12 net40\n    bbox = ( 1.2, 3.4 ) - ( 1.3, 3.5 ) on Layer M2\n"
              "violation type: Metal Spacing\n    srcs: net7\n    bbox = ( 2, 2 ) - ( 2.1, 2.1 ) on Layer M3\n")
    assert flow.route_violations(report, "[INFO DRT-0199]   Number of violations = 2.\n") == 2
    with pytest.raises(flow.FlowError, match="route log counts 0"):
        flow.route_violations(report, "[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(flow.FlowError, match="no count"):
        flow.route_violations("", "Total wire length = 6517 um.\n")


def test_slack_disagreement_fails(tmp_path):
    print("-- metrics and corner report that disagree on the worst slack")
    for name in flow.FILES.values():
        source = CASES / "good" / name.name
        (tmp_path / name.name).write_text(source.read_text())
    corners = (tmp_path / "6_corners.rpt").read_text().splitlines()
    corners[0] = "slow setup 100.0"
    (tmp_path / "6_corners.rpt").write_text("\n".join(corners) + "\n")
    files = {key: tmp_path / path.name for key, path in flow.FILES.items()}
    with pytest.raises(flow.FlowError, match="setup slack"):
        flow.figures(files)


def locked_report(tmp_path, text):
    for name in flow.FILES.values():
        (tmp_path / name.name).write_text((CASES / "good" / name.name).read_text())
    (tmp_path / flow.FILES["locked"].name).write_text(text)
    return {key: tmp_path / path.name for key, path in flow.FILES.items()}


def test_locked_power_needs_every_pin_from_the_vcd(tmp_path):
    print("-- a locked power report with pins left unannotated fails")
    text = (CASES / "good" / flow.FILES["locked"].name).read_text()
    files = locked_report(tmp_path, text.replace("unannotated     0", "unannotated    12"))
    with pytest.raises(flow.FlowError, match="12 pins have no activity"):
        flow.figures(files)


def test_locked_power_without_annotation_fails(tmp_path):
    print("-- a locked power report without its activity section fails, as does a missing one")
    text = (CASES / "good" / flow.FILES["locked"].name).read_text()
    files = locked_report(tmp_path, text.replace("locked report_activity_annotation", "locked"))
    with pytest.raises(flow.FlowError, match="no section 'report_activity_annotation'"):
        flow.figures(files)
    files["locked"].unlink()
    with pytest.raises(flow.FlowError, match="missing report"):
        flow.figures(files)
