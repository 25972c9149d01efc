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
    set_range(trace, "bias_en", 3, 600, 1)
    set_range(trace, "bias_run", 3 + rtl.BIAS_RUN, 600, 1)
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

    print("-- a bias bypass that closes for the retry fails here too")
    trace = cal_fail_trace(2)
    set_range(trace, "bias_run", 250, 252, 0)
    assert rtl.judge(case, trace, marks) == ["bias_run rose 2 times after bias_en rose at cycle 3, once expected",
                                             "bias_run fell at cycle 250"]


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


def test_new_closing_cases():
    print("-- a late restart at ss, and the slow closings at N = 12 and 20 over four restart phases")
    cases = {item["name"]: item for item in rtl.bench_cases()}
    late = cases["late_restart_ss_n20"]
    assert (late["corner"], late["n"], late["restart_delay_s"], late["rails"]) == ("ss", 20, 4e-9, True)
    slow = [item for name, item in cases.items() if name.startswith("slow_close_ss_")]
    assert {(item["n"], item["phase"]) for item in slow} == {(n, phase) for n in (12, 20) for phase in rtl.RESTART_PHASES}
    assert all(item["bandwidth_scale"] == 0.76 and item["tap7_counts_low"] == 1 and item["closing_tap"] == 7
               and item["lock_budget_s"] == 1.35e-6 for item in slow)


def test_tap7_ring_scale():
    from model.fit import linear_fit

    print("-- tap 7 runs at 5.36 GHz; one count below 5 GHz at N = 20 is 4.9375 GHz")
    fit = linear_fit()
    scale = rtl.tap7_ring_scale(fit, 0, 20, 1)
    assert scale * fit.ring_hz(0, fit.tap_voltage(7)) == pytest.approx(4.9375e9, rel=1e-12)
    assert rtl.tap7_ring_scale(fit, 0, 12, 1) * fit.ring_hz(0, fit.tap_voltage(7)) == pytest.approx(2.9375e9, rel=1e-12)
    assert rtl.tap7_ring_scale(fit, 0, 20, 0) * fit.ring_hz(0, fit.tap_voltage(7)) == pytest.approx(5e9, rel=1e-12)


def test_bandwidth_pump_scale():
    import math

    from model import dynamics
    from model.fit import linear_fit

    fit = linear_fit()
    vtune = fit.vtune_for(0, 5e9)
    up, down = fit.pump_current(33, vtune)
    current, gain = (up + down) / 2, fit.ring_gain(0, vtune)

    def crossover(factor):
        return dynamics.crossover_hz(factor * current, gain, 20, fit.r_ohm, fit.c1_f, fit.c2_f)

    def impedance(frequency):
        s = 2j * math.pi * frequency
        return abs((1 + s * fit.r_ohm * fit.c1_f) / (s * (fit.c1_f + fit.c2_f + s * fit.r_ohm * fit.c1_f * fit.c2_f)))

    print("-- crossover 24% low: the factor is 0.76 |Z(fc)| / |Z(0.76 fc)|, a little under 0.76")
    scale = rtl.bandwidth_pump_scale(fit, 0, 33, 20, 0.76)
    nominal = crossover(1.0)
    assert scale == pytest.approx(0.76 * impedance(nominal) / impedance(0.76 * nominal), rel=1e-6)
    assert 0.70 < scale < 0.76
    assert crossover(scale) == pytest.approx(0.76 * nominal, rel=1e-6)

    print("-- a share of 1 leaves the pump alone, 1.3 raises it")
    assert rtl.bandwidth_pump_scale(fit, 0, 33, 20, 1.0) == pytest.approx(1.0, rel=1e-9)
    assert rtl.bandwidth_pump_scale(fit, 0, 33, 20, 1.3) > 1.3

    print("-- a ring slowed by 0.95 locks higher, where the gain is the fit's times 0.95")
    slowed = fit.vtune_for(0, 5e9 / 0.95)
    up, down = fit.pump_current(33, slowed)
    found = rtl.bandwidth_pump_scale(fit, 0, 33, 20, 0.76, ring_scale=0.95)
    arguments = (0.95 * fit.ring_gain(0, slowed), 20, fit.r_ohm, fit.c1_f, fit.c2_f)
    assert dynamics.crossover_hz(found * (up + down) / 2, *arguments) == pytest.approx(
        0.76 * dynamics.crossover_hz((up + down) / 2, *arguments), rel=1e-6)
    with pytest.raises(rtl.BenchError, match="positive"):
        rtl.bandwidth_pump_scale(fit, 0, 33, 20, 0.0)


def extremes_trace():
    trace = closing_trace(20)
    trace["vtune_low"] = [0.30] * 200
    trace["vtune_high"] = [0.40] * 200
    trace["ring_high_hz"] = [5.1e9] * 200
    trace["comparison"] = [None] * 200
    return trace


def test_rails_after_closing():
    print("-- closed at 150: 0.699 V passes, 0.70 V at cycle 170 fails, a rail before the closing is ignored")
    trace = extremes_trace()
    trace["vtune_high"][170] = 0.699
    trace["vtune_high"][20] = 0.70
    trace["vtune_low"][30] = 0.0
    assert rtl.rail_failures(trace, VDD) == []
    trace["vtune_high"][170] = 0.70
    assert rtl.rail_failures(trace, VDD) == ["vtune reached the upper rail in cycle 170"]

    print("-- 0 V at cycle 160 fails at the lower rail")
    trace = extremes_trace()
    trace["vtune_low"][160] = -1e-3
    assert rtl.rail_failures(trace, VDD) == ["vtune reached the lower rail in cycle 160"]

    print("-- no closing, or no extremes, fails")
    assert rtl.rail_failures(quiet_trace(100), VDD) == ["the loop was never closed"]
    trace = extremes_trace()
    del trace["vtune_high"]
    assert "extremes" in rtl.rail_failures(trace, VDD)[0]


def test_acquisition_after_closing():
    print("-- closed at 150, first comparison 3.7 ns at 151, then 1 ns; extremes from 150 on")
    trace = extremes_trace()
    trace["comparison"][100] = 20e-12
    trace["comparison"][151] = 3.7e-9
    trace["comparison"][152] = 1e-9
    trace["vtune_high"][149] = 0.6
    trace["vtune_high"][160] = 0.48
    trace["vtune_low"][190] = 0.29
    trace["ring_high_hz"][160] = 5.7e9
    found = rtl.acquisition(trace, 150)
    assert found == {"closing_error": 3.7e-9, "closed_vtune_low": 0.29, "closed_vtune_high": 0.48,
                     "closed_ring_high_hz": 5.7e9}
    trace["comparison"] = [None] * 200
    assert rtl.acquisition(trace, 150)["closing_error"] is None


def test_closing_checks():
    marks = {"start": 1, "start_time": 6e-9, "vdd": VDD}
    trace = extremes_trace()
    trace["comparison"][151] = 3.7e-9
    set_range(trace, "lock", 180, 200, 1)

    print("-- lock at cycle 180 from 6 ns is 714 ns: inside 0.75 us, outside 0.70 us")
    assert rtl.closing_failures(rtl.case("a", "ss", 20, lock_budget_s=0.75e-6), trace, marks) == []
    failures = rtl.closing_failures(rtl.case("a", "ss", 20, lock_budget_s=0.70e-6), trace, marks)
    assert failures == ["lock 0.714 us after the start, budget 0.70 us"]

    print("-- first error 3.7 ns passes 3.5 ns and fails 3.8 ns; none at all fails")
    assert rtl.closing_failures(rtl.case("a", "ss", 20, least_closing_error_s=3.5e-9), trace, marks) == []
    assert "3.700 ns" in rtl.closing_failures(rtl.case("a", "ss", 20, least_closing_error_s=3.8e-9), trace, marks)[0]
    trace["comparison"][151] = None
    assert "none" in rtl.closing_failures(rtl.case("a", "ss", 20, least_closing_error_s=3.5e-9), trace, marks)[0]

    print("-- closed at tap 7: 7 expected passes, 6 expected fails")
    assert rtl.closing_failures(rtl.case("a", "ss", 20, closing_tap=7), trace, marks) == []
    assert rtl.closing_failures(rtl.case("a", "ss", 20, closing_tap=6), trace, marks) == [
        "closed at tap 7, tap 6 expected"]

    print("-- the rails are checked when asked for")
    trace["vtune_high"][170] = VDD
    assert rtl.closing_failures(rtl.case("a", "ss", 20), trace, marks) == []
    assert rtl.closing_failures(rtl.case("a", "ss", 20, rails=True), trace, marks) == [
        "vtune reached the upper rail in cycle 170"]


def test_closing_details():
    print("-- a case with presets prints them; a plain case prints nothing more")
    summary = {"restart_delay_s": 4e-9, "closing_tap": 3, "closing_error": 3.726e-9, "closed_vtune_low": 0.319,
               "closed_vtune_high": 0.484, "closed_ring_high_hz": 5.735e9}
    line = rtl.closing_details(summary)
    assert "restarted 4.00 ns late" in line and "first error 3.726 ns" in line and "5.735 GHz" in line
    assert rtl.closing_details({"closing_tap": 3, "closing_error": 1e-11}) == ""


def test_listed_misses(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# open items\n"
                       "crebs:spec:jitter   not built\n"
                       "logic-miss-slow_b   locks 1.6 mV outside the window\n"
                       "logic-missing       a project row\n")
    assert rtl.listed_misses({"slow_a", "slow_b"}, pending) == {"slow_b"}
    assert rtl.listed_misses({"slow_a", "slow_b"}, pending) != {"slow_a"}

    pending.write_text("logic-miss-slow_c   no such case\n")
    with pytest.raises(rtl.BenchError, match="names no case"):
        rtl.listed_misses({"slow_a"}, pending)
    pending.write_text("logic-miss-slow_a\n")
    with pytest.raises(rtl.BenchError, match="no reason"):
        rtl.listed_misses({"slow_a"}, pending)
    with pytest.raises(rtl.BenchError, match="missing"):
        rtl.listed_misses({"slow_a"}, tmp_path / "absent")


def bias_trace(wait=40, relock=11, drop=None, tap=7):
    """bias_en at cycle 3, the divider at tap 7 from there, the first window wait + 1 cycles later, and a
    relock whose first count comes relock cycles after a loss of lock at cycle 150."""
    trace = quiet_trace(260)
    set_range(trace, "bias_en", 3, 260, 1)
    set_range(trace, "hold", 3, 120, 1)
    set_range(trace, "tap", 3, 120, tap)
    first = 3 + wait + 1
    set_range(trace, "cnt_en", first, first + 16, 1)
    set_range(trace, "lol", 150, 260, 1)
    set_range(trace, "hold", 150, 200, 1)
    set_range(trace, "tap", 150, 200, 7)
    set_range(trace, "cnt_en", 150 + relock, 150 + relock + 16, 1)
    if drop is not None:
        set_range(trace, "bias_en", drop, drop + 2, 0)
    return trace


def test_bias_wait_known_answer():
    print("-- first window 41 cycles after bias_en, the 41st the counter's reset; relock 11 cycles after lol")
    assert rtl.bias_failures(bias_trace(), [150]) == []
    assert rtl.count_starts(bias_trace()) == [44, 161]

    print("-- 16 cycles of bias, as the first sequencer waited, or 80, both fail")
    assert "16 cycles after bias_en" in rtl.bias_failures(bias_trace(wait=16), [150])[0]
    assert "80 cycles after bias_en" in rtl.bias_failures(bias_trace(wait=80), [150])[0]


def test_bias_wait_on_relock_and_hold_fail():
    print("-- a relock that waits the bias step again, a bias that drops, a bias step off tap 7")
    failures = rtl.bias_failures(bias_trace(relock=41), [150])
    assert len(failures) == 1 and "41 cycles after the restart at cycle 150" in failures[0]
    failures = rtl.bias_failures(bias_trace(drop=140), [150])
    assert "bias_en rose 2 times" in failures[0]
    failures = rtl.bias_failures(bias_trace(tap=6), [150])
    assert len(failures) == 1 and "tap 7 in the bias step at cycle 3" in failures[0]


def test_bias_wait_missing_input_fails():
    print("-- no bias_en, no search count, no count after a restart")
    trace = bias_trace()
    trace["bias_en"] = [0] * len(trace["bias_en"])
    assert "bias_en rose 0 times" in rtl.bias_failures(trace, [150])[0]
    trace = bias_trace()
    trace["cnt_en"] = [0] * len(trace["cnt_en"])
    assert rtl.bias_failures(trace, [150]) == ["no search count after bias_en rose"]
    trace = bias_trace()
    set_range(trace, "cnt_en", 150, 260, 0)
    assert rtl.bias_failures(trace, [150]) == ["no search count after the restart at cycle 150"]


def test_bias_wait_case():
    print("-- the bias case checks the step and two relocks, a jump and a write")
    case = next(item for item in rtl.bench_cases() if item["name"] == "bias_wait")
    assert case["bias_step"] and [step["do"] for step in case["actions"]] == ["ring", "write"]
    assert rtl.final_setting(case) == (12, "new")


def run_trace(opening=39, cycles=200):
    """bias_en from cycle 3, bias_run from opening on."""
    trace = quiet_trace(cycles)
    set_range(trace, "bias_en", 3, cycles, 1)
    if opening is not None:
        set_range(trace, "bias_run", opening, cycles, 1)
    return trace


def test_bias_run_known_answer():
    print("-- bias_en at 3, bias_run at 39, 4 cycles before the counter reset at 43: passes")
    assert rtl.BIAS_RUN == 36 and rtl.BIAS_STEP - rtl.BIAS_RUN == 4
    assert rtl.bias_run_failures(run_trace()) == []
    assert rtl.bias_run_openings(run_trace()) == [(3, 39)]

    print("-- a write in the bias step or after the opening leaves it at 39")
    assert rtl.bias_run_due(3, [20]) == rtl.bias_run_due(3, [33]) == rtl.bias_run_due(3, [40]) == 39
    assert rtl.bias_run_failures(run_trace(), [20, 33, 40]) == []


def test_bias_run_wrong_cycle_fails():
    print("-- opening at 38 or 40, or on the first window's counter reset, fails")
    assert rtl.bias_run_failures(run_trace(38)) == ["bias_run rose 35 cycles after bias_en, 36 expected"]
    assert rtl.bias_run_failures(run_trace(40)) == ["bias_run rose 37 cycles after bias_en, 36 expected"]
    assert rtl.bias_run_failures(run_trace(43)) == ["bias_run rose 40 cycles after bias_en, 36 expected"]

    print("-- already high on the edge of bias_en fails")
    assert rtl.bias_run_failures(run_trace(3)) == ["bias_run rose 0 cycles after bias_en, 36 expected"]


def test_bias_run_falling_or_pulsing_fails():
    print("-- a fall at 120 for one cycle, as a relock or retry might pulse it")
    trace = run_trace()
    trace["bias_run"][120] = 0
    assert rtl.bias_run_failures(trace) == ["bias_run rose 2 times after bias_en rose at cycle 3, once expected",
                                            "bias_run fell at cycle 120"]

    print("-- a fall to the end of the trace")
    trace = run_trace()
    set_range(trace, "bias_run", 150, 200, 0)
    assert rtl.bias_run_failures(trace) == ["bias_run fell at cycle 150"]

    print("-- a one-cycle pulse at the opening, then the real opening at 60")
    trace = run_trace(60)
    trace["bias_run"][39] = 1
    assert rtl.bias_run_failures(trace) == ["bias_run rose 2 times after bias_en rose at cycle 3, once expected",
                                            "bias_run fell at cycle 40"]


def test_bias_run_never_rising_fails():
    print("-- bias_run low throughout, bias_en never high, or a trace too short to tell")
    assert rtl.bias_run_failures(run_trace(None)) == ["bias_run never rose after bias_en rose at cycle 3"]
    assert rtl.bias_run_openings(run_trace(None)) == [(3, None)]
    assert rtl.bias_run_failures(quiet_trace(100)) == ["bias_en never rose"]
    assert rtl.bias_run_failures(run_trace(None, cycles=30)) == [
        "the trace ends at cycle 29, before bias_run is due 36 cycles after bias_en"]


def test_bias_run_high_while_idle_fails():
    print("-- bias_run high before bias_en rises")
    trace = run_trace()
    trace["bias_run"][1] = 1
    assert rtl.bias_run_failures(trace) == ["bias_run high with bias_en low at cycle 1"]


def test_bias_run_after_a_write_in_the_hold_step():
    print("-- a write on the 34th edge restarts the hold step: the opening moves to the 40th")
    assert rtl.bias_run_due(3, [37]) == 43
    assert rtl.bias_run_failures(run_trace(43), [37]) == []
    assert rtl.bias_run_failures(run_trace(), [37]) == ["bias_run rose 36 cycles after bias_en, 40 expected"]

    print("-- on the 36th edge, where it would have opened, it moves to the 42nd; a second write moves it again")
    assert rtl.bias_run_due(3, [39]) == 45
    assert rtl.bias_run_due(3, [37, 42]) == 48

    print("-- the 30th edge still belongs to the bias step, the 31st to the hold step")
    assert rtl.bias_run_due(3, [33]) == 39
    assert rtl.bias_run_due(3, [34]) == 40

    print("-- a write before this stretch of bias_en does not count")
    assert rtl.bias_run_failures(run_trace(), [1]) == []


def test_bias_run_across_a_reset():
    print("-- reset at 100 after the opening and again at 130 before it, bias_en back at 110 and 140")
    trace = run_trace()
    set_range(trace, "bias_en", 100, 110, 0)
    set_range(trace, "bias_run", 100, 176, 0)
    set_range(trace, "bias_en", 130, 140, 0)
    assert rtl.bias_run_openings(trace) == [(3, 39), (110, None), (140, 176)]
    assert rtl.bias_run_failures(trace) == []

    print("-- bias_run left high through the reset, or opening early in a step that reset cuts short")
    held = run_trace()
    set_range(held, "bias_en", 100, 110, 0)
    assert rtl.bias_run_failures(held) == ["bias_run high with bias_en low at cycle 100",
                                           "bias_run rose 0 cycles after bias_en, 36 expected"]
    trace["bias_run"][120] = 1
    assert rtl.bias_run_failures(trace) == [
        "bias_run rose at cycle 120 in a bias step that reset ended at cycle 130"]


def test_bias_run_cases():
    print("-- writes on the 20th, 34th, 36th and 37th edge after bias_en and a reset on the 34th")
    cases = {item["name"]: item for item in rtl.bench_cases()}
    edges = {name: item["actions"][0]["after"] + 1 for name, item in cases.items() if name.startswith("bias_run_")}
    assert edges == {"bias_run_write_in_bias": 20, "bias_run_write_in_hold": 34, "bias_run_write_at_opening": 36,
                     "bias_run_write_after_opening": 37, "bias_run_reset_in_hold": 34}
    assert {rtl.bias_run_due(0, [edges[name]]) for name in ("bias_run_write_in_bias",
                                                            "bias_run_write_after_opening")} == {36}
    assert rtl.bias_run_due(0, [edges["bias_run_write_in_hold"]]) == 40
    assert rtl.bias_run_due(0, [edges["bias_run_write_at_opening"]]) == 42
    assert cases["bias_run_reset_in_hold"]["actions"][0]["do"] == "reset"


def test_opening_details():
    print("-- each opening is printed with its delay after bias_en")
    assert rtl.opening_details({"bias_run_openings": [[4, 40]]}) == "; bias_run at cycle 40, 36 after bias_en"
    assert rtl.opening_details({"bias_run_openings": [[4, None], [42, 78]]}) == (
        "; bias_run not opened after bias_en at cycle 4, then at cycle 78, 36 after bias_en")
    assert rtl.opening_details({}) == ""
