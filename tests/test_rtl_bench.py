"""Logic bench measurements."""

import json

import pytest

from benches import rtl

PERIOD = rtl.PERIOD
VDD = 0.70


def quiet_trace(cycles, n=20):
    """A locked-looking trace: every output low, the model on target with one divider edge a cycle."""
    trace = {name: [0] * cycles for name in rtl.OUTPUTS}
    trace["cycle"] = list(range(cycles))
    trace["time"] = [index * PERIOD for index in range(cycles)]
    trace["n"] = [n] * cycles
    trace["vtune"] = [0.35] * cycles
    trace["ring_hz"] = [n * rtl.REFERENCE_HZ] * cycles
    trace["phase_error"] = [-2e-12] * cycles
    trace["fdiv_edges"] = [1] * cycles
    trace["lk"] = [0] * cycles
    return trace


def set_range(trace, name, start, stop, value):
    for index in range(start, stop):
        trace[name][index] = value


def test_lock_time_from_release():
    print("-- lock rises at cycle 87, reset released at 6 ns: 342 ns")
    trace = quiet_trace(120)
    set_range(trace, "lock", 87, 120, 1)
    assert rtl.lock_time(trace, 6e-9) == pytest.approx(87 * PERIOD - 6e-9)

    print("-- a lock pulse before a release at 50 ns is not counted")
    set_range(trace, "lock", 3, 6, 1)
    assert rtl.lock_time(trace, 50e-9) == pytest.approx(87 * PERIOD - 50e-9)
    assert rtl.lock_time(trace, 100 * PERIOD) is None


def test_tap_waits():
    print("-- hold on at tap 7 at cycle 5, first count at 15; tap 0 at 40, count at 49")
    trace = quiet_trace(80)
    set_range(trace, "hold", 5, 70, 1)
    set_range(trace, "pfd_clr", 0, 70, 1)
    set_range(trace, "tap", 5, 40, 7)
    set_range(trace, "cnt_en", 15, 30, 1)
    set_range(trace, "cnt_en", 49, 60, 1)
    assert rtl.tap_waits(trace) == [(5, 10), (40, 9)]

    print("-- the judge flags the 9-cycle wait alone")
    case = rtl.case("waits", "tt", 20)
    failures = rtl.judge(case, trace, {"start": 1, "start_time": 6e-9, "vdd": VDD})
    assert any("9 cycles after the tap change at cycle 40" in text for text in failures)
    assert not any("cycle 5" in text for text in failures)

    print("-- a count under reset is no count")
    set_range(trace, "cnt_rst", 40, 60, 1)
    assert rtl.tap_waits(trace) == [(5, 10)]


def closing_trace(n=20, late_clear=False):
    trace = quiet_trace(200, n)
    set_range(trace, "hold", 5, 150, 1)
    set_range(trace, "tap", 5, 150, 7)
    set_range(trace, "pfd_clr", 0, 151 if late_clear else 150, 1)
    set_range(trace, "cnt_rst", 0, 150, 1)
    set_range(trace, "pump_en", 150, 200, 1)
    set_range(trace, "cnt_div", 150, 200, 1)
    set_range(trace, "cnt_ld", 150, 200, n // 4)
    set_range(trace, "cnt_s", 150, 200, n % 4)
    return trace


def test_handover_on_one_edge():
    print("-- clear, reset, hold and pump change together at cycle 150")
    assert rtl.handover_failures(closing_trace(19)) == []

    print("-- the detector released one cycle late fails")
    failures = rtl.handover_failures(closing_trace(late_clear=True))
    assert len(failures) == 1 and "not one edge" in failures[0]

    print("-- a divider set to the wrong N fails")
    trace = closing_trace(19)
    trace["n"] = [18] * len(trace["n"])
    assert "for N = 18" in rtl.handover_failures(trace)[0]


def test_model_lock():
    print("-- on target, one edge a cycle, settled: passes")
    assert rtl.model_lock_failures(quiet_trace(100), 20, VDD) == []

    print("-- 0.2% off target fails, 0.05% passes")
    trace = quiet_trace(100)
    trace["ring_hz"][-1] *= 1.002
    assert "0.200%" in rtl.model_lock_failures(trace, 20, VDD)[0]
    trace["ring_hz"][-1] = 20 * rtl.REFERENCE_HZ * 0.9995
    assert rtl.model_lock_failures(trace, 20, VDD) == []

    print("-- a cycle with two divider edges fails")
    trace = quiet_trace(100)
    trace["fdiv_edges"][-3] = 2
    assert "divider edges" in rtl.model_lock_failures(trace, 20, VDD)[0]

    print("-- a phase error ramping 2 ps a cycle is not settled")
    trace = quiet_trace(100)
    trace["phase_error"] = [index * 2e-12 - 150e-12 for index in range(100)]
    assert "not settled" in rtl.model_lock_failures(trace, 20, VDD)[0]

    print("-- vtune below 0.3286 vdd fails unless the window is not asked for")
    trace = quiet_trace(100)
    trace["vtune"][-1] = 0.3286 * VDD - 1e-3
    assert "lock window" in rtl.model_lock_failures(trace, 20, VDD)[0]
    assert rtl.model_lock_failures(trace, 20, VDD, lock_window=False) == []


def cal_fail_trace(attempts):
    trace = quiet_trace(600)
    set_range(trace, "pfd_clr", 0, 500, 1)
    set_range(trace, "cnt_rst", 0, 500, 1)
    set_range(trace, "hold", 5, 500, 1)
    set_range(trace, "tap", 5, 500, 7)
    for attempt in range(attempts):
        set_range(trace, "tap", 100 + 150 * attempt, 150 + 150 * attempt, 0)
    set_range(trace, "cal_fail", 480, 600, 1)
    set_range(trace, "pump_en", 500, 600, 1)
    set_range(trace, "cnt_div", 500, 600, 1)
    set_range(trace, "cnt_ld", 500, 600, 5)
    return trace


def test_cal_fail_after_one_retry():
    case = rtl.case("no_band", "tt", 20, expect="cal_fail", closing_tap=7)
    marks = {"start": 1, "start_time": 6e-9, "vdd": VDD}
    print("-- two calibrations, then cal_fail, closed at tap 7: passes")
    assert rtl.judge(case, cal_fail_trace(2), marks) == []

    print("-- one or three calibrations fail")
    assert "after 1 calibrations" in rtl.judge(case, cal_fail_trace(1), marks)[0]
    assert "after 3 calibrations" in rtl.judge(case, cal_fail_trace(3), marks)[0]

    print("-- a claimed lock fails")
    trace = cal_fail_trace(2)
    set_range(trace, "lock", 550, 560, 1)
    assert any("lock claimed at cycle 550" in text for text in rtl.judge(case, trace, marks))


def test_worst_and_least_in_both_orders():
    print("-- 1.21 and 1.34 in both orders")
    assert rtl.worst([1.21, 1.34]) == 1.34
    assert rtl.worst([1.34, 1.21]) == 1.34
    assert rtl.least([1.21, 1.34]) == 1.21
    assert rtl.least([1.34, 1.21]) == 1.21

    print("-- a failed run or no run leaves the figure missing")
    assert rtl.worst([1.21, None]) is None
    assert rtl.least([None, 1.21]) is None
    assert rtl.worst([]) is None
    assert rtl.worst([float("nan"), 1.0]) is None


def good_result():
    return {"name": "new_n20", "n": 20, "mode": "new", "corner": "tt", "outcome": "pass", "failures": [],
            "lock_time_s": 1.2e-6, "marks": {}, "summary": {}, "trace": {}}


def test_results_missing_or_garbled(tmp_path):
    print("-- a good result reads back")
    path = tmp_path / "result.json"
    path.write_text(json.dumps(good_result()))
    assert rtl.read_result(path)["lock_time_s"] == 1.2e-6

    print("-- missing, garbled, short and inconsistent results fail")
    with pytest.raises(rtl.BenchError, match="missing"):
        rtl.read_result(tmp_path / "none.json")
    path.write_text('{"name": "new_n20", "n": 2')
    with pytest.raises(rtl.BenchError, match="garbled"):
        rtl.read_result(path)
    short = good_result()
    del short["lock_time_s"]
    path.write_text(json.dumps(short))
    with pytest.raises(rtl.BenchError, match="lock_time_s"):
        rtl.read_result(path)
    wrong = dict(good_result(), failures=["lock lost"])
    path.write_text(json.dumps(wrong))
    with pytest.raises(rtl.BenchError, match="outcome"):
        rtl.read_result(path)


def test_cocotb_results(tmp_path):
    print("-- one passing and one failing test case")
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite name="all" tests="2">'
                    '<testcase name="a"/><testcase name="b"><failure message="x"/></testcase>'
                    '</testsuite></testsuites>')
    assert rtl.read_xml(path) == (2, 1)

    print("-- missing, garbled and empty files fail")
    with pytest.raises(rtl.BenchError, match="missing"):
        rtl.read_xml(tmp_path / "none.xml")
    path.write_text("<testsuites><testsuite")
    with pytest.raises(rtl.BenchError, match="garbled"):
        rtl.read_xml(path)
    path.write_text("<testsuites/>")
    with pytest.raises(rtl.BenchError, match="no test case"):
        rtl.read_xml(path)


def test_bench_cases():
    print("-- at least eight cases, the calibration failure among them, names unique")
    cases = rtl.bench_cases()
    names = [item["name"] for item in cases]
    assert len(cases) >= 8 and len(set(names)) == len(names)
    assert any(item["expect"] == "cal_fail" for item in cases)
    assert rtl.final_setting(next(item for item in cases if item["name"] == "n_in_window2")) == (20, "new")
    assert rtl.final_setting(next(item for item in cases if item["name"] == "mode_in_window3")) == (16, "fallback")


def test_lock_needs_32_clear_flags():
    print("-- loop closed at 100, last flag at 110, lock at 145: 33 clear flags seen")
    trace = quiet_trace(200)
    set_range(trace, "pump_en", 100, 200, 1)
    trace["lk"][110] = 1
    assert rtl.clean_run(trace, 145) == 145 - rtl.FLAG_LATENCY - 110
    assert rtl.clean_run(trace, 143) == 31

    print("-- flags before the loop closed do not count as clear")
    trace["lk"][110] = 0
    assert rtl.clean_run(trace, 125) == 125 - rtl.FLAG_LATENCY - 100 + 1


def test_closing_tap_against_locked_vtune():
    print("-- closed at tap 3, locked at 3.3 taps passes; closed at tap 7 fails")
    taps = (0.26, 0.44)
    trace = closing_trace(20)
    set_range(trace, "lock", 190, 200, 1)
    trace["vtune"][-1] = taps[0] + 3.3 * (taps[1] - taps[0]) / 7
    marks = {"start": 1, "start_time": 6e-9, "vdd": VDD, "taps": taps}
    case = rtl.case("tap", "tt", 20, lock_window=False)
    set_range(trace, "tap", 140, 150, 3)
    assert not any("in tap units" in text for text in rtl.judge(case, trace, marks))
    set_range(trace, "tap", 140, 150, 7)
    assert any("closed at tap 7, locked at 3.30" in text for text in rtl.judge(case, trace, marks))
