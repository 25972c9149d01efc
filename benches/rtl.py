"""CREBS control logic bench."""

import argparse
import json
import math
import os
import resource
import sys
from pathlib import Path
from xml.etree import ElementTree

import spice

RTL = spice.ROOT / "rtl"
HARNESS = spice.ROOT / "tests" / "rtl"
CASES = spice.ROOT / "tests" / "cases"
PENDING = spice.ROOT / "signoff" / "pending"
MISS_KEY = "logic-miss-"
TOP = "crebs_ctrl"
MODULE = "harness"

PERIOD = 4e-9
REFERENCE_HZ = 250e6
TAP_SETTLE = 10
BIAS_STEP = 40
RUN_LEAD = 4
BIAS_RUN = BIAS_STEP - RUN_LEAD
LOCK_WINDOW = (0.3286, 0.6714)
FREQUENCY_TOLERANCE = 1e-3
PHASE_BAND = 10e-12
PHASE_FLAG = 150e-12
SETTLED_CYCLES = 20
DETECTOR_CYCLES = 32
HELD_CYCLES = 64
RESTART_CYCLES = 4
FLAG_LATENCY = 2
TAP_ERROR = 1.5
LOCK_BUDGET = 1.35e-6
LATE_CLOSING_ERROR = 3.5e-9
RESTART_PHASES = (0.0, 0.25, 0.5, 0.75)

OUTPUTS = ("band", "icp", "hold", "tap", "pump_en", "cnt_rst", "cnt_en", "cnt_div", "cnt_ld", "cnt_s", "win",
           "win_clr", "bias_en", "bias_run", "pfd_clr", "lock", "lol", "cal_fail", "busy")
# The model has no filter bypass, so bias_run is traced and judged but not passed to it.
CONTROLS = ("band", "icp", "hold", "tap", "pump_en", "cnt_rst", "cnt_en", "cnt_div", "cnt_ld", "cnt_s", "win",
            "win_clr", "bias_en", "pfd_clr")
RESULT_KEYS = ("name", "n", "mode", "corner", "outcome", "failures", "lock_time_s", "marks", "summary", "trace")


class BenchError(RuntimeError):
    pass


# Cases

def case(name, corner, n, mode="new", window=80, phase=0.0, expect="lock", actions=(), limit=None, **options):
    """One run of the logic around the model; limit counts reference cycles after the last action."""
    if mode not in ("new", "fallback"):
        raise BenchError(f"{name}: mode must be new or fallback, not {mode}")
    if limit is None:
        limit = 800 if mode == "new" else 250 + 12 * window
    return {"name": name, "corner": corner, "n": n, "mode": mode, "window": window, "phase": phase,
            "expect": expect, "actions": list(actions), "limit": limit, **options}


def action(on, do, count=1, after=0, **values):
    """A step taken after the count-th occurrence of a trigger (bias, window, trim, lock, lol) plus some cycles."""
    if on not in ("bias", "window", "trim", "lock", "lol"):
        raise BenchError(f"unknown trigger {on}")
    if do not in ("write", "reset", "ring"):
        raise BenchError(f"unknown action {do}")
    return {"on": on, "do": do, "count": count, "after": after, **values}


def bench_cases():
    """The logic bench's cases, every one self-checking."""
    cases = []

    # Both modes at three ratios
    for n in (12, 16, 20):
        cases.append(case(f"new_n{n}", "tt", n))
    cases.append(case("fallback_n12", "tt", 12, "fallback"))
    cases.append(case("fallback_n16", "tt", 16, "fallback", window=160))
    cases.append(case("fallback_n20", "tt", 20, "fallback"))

    # End bands at the slow and fast corners
    for n in (19, 20):
        cases.append(case(f"end_band_ss_n{n}", "ss", n))
    for n in (12, 13, 14):
        cases.append(case(f"end_band_ff_n{n}", "ff", n))

    # Fast corner, N of 13 to 16, every window: lock inside the lock window
    for n in (13, 14, 15, 16):
        if n > 14:
            cases.append(case(f"window_ff_n{n}", "ff", n))
        for window in (80, 160):
            cases.append(case(f"window_ff_n{n}_w{window}", "ff", n, "fallback", window))

    # A bank that misses the target: code 0 at the top of the lock window below 3 GHz
    cases.append(case("no_band_n20", "tt", 20, expect="cal_fail", ring_top_hz=2.9e9, limit=1400,
                      closing_tap=7))

    # Writes while busy or locked, each a restart
    cases.append(case("n_in_window2", "tt", 12, actions=[action("window", "write", 2, 5, addr=1, data=20)]))
    cases.append(case("mode_in_window3", "tt", 16, actions=[action("window", "write", 3, 5, addr=0, data=1)]))
    cases.append(case("n_while_locked", "tt", 16, actions=[action("lock", "write", 1, 20, addr=1, data=12)]))
    cases.append(case("reset_in_trim", "tt", 16, actions=[action("trim", "reset", 1, 20)]))

    # The bias step from reset, then two relocks that keep the bias on: a frequency jump and a write
    cases.append(case("bias_wait", "tt", 16, bias_step=True,
                      actions=[action("lock", "ring", 1, 16, scale=0.85),
                               action("lock", "write", 2, 20, addr=1, data=12)]))

    # A frequency jump in lock: loss of lock, a new search and relock
    cases.append(case("frequency_jump", "tt", 16, actions=[action("lock", "ring", 1, 16, scale=0.85)]))

    # Writes of N on the 20th, 34th, 36th and 37th edge after bias_en, and a reset on the 34th
    for name, after in (("in_bias", 19), ("in_hold", 33), ("at_opening", 35), ("after_opening", 36)):
        cases.append(case(f"bias_run_write_{name}", "tt", 16, actions=[action("bias", "write", 1, after, addr=1,
                                                                                data=20)]))
    cases.append(case("bias_run_reset_in_hold", "tt", 16, actions=[action("bias", "reset", 1, 33)]))

    # Closing a whole reference period late at the slow corner: vtune off the rails, no loss of lock
    cases.append(case("late_restart_ss_n20", "ss", 20, restart_delay_s=PERIOD, rails=True,
                      least_closing_error_s=LATE_CLOSING_ERROR))

    # Slowest closing: crossover 24% low and the lock voltage one search count above tap 7
    for n in (12, 20):
        for phase in RESTART_PHASES:
            cases.append(case(f"slow_close_ss_n{n}_p{round(phase * 100)}", "ss", n, phase=phase,
                              bandwidth_scale=0.76, tap7_counts_low=1, closing_tap=7, lock_budget_s=LOCK_BUDGET))
    return cases


def final_setting(case):
    """N and mode after every write of a case."""
    n, mode = case["n"], case["mode"]
    for step in case["actions"]:
        if step["do"] == "write" and step["addr"] == 1:
            n = step["data"]
        if step["do"] == "write" and step["addr"] == 0:
            mode = "fallback" if step["data"] & 1 else "new"
    return n, mode


# Trace measurements

def rises(values):
    """Indices at which a 0/1 sequence goes high."""
    return [index for index, value in enumerate(values) if value and (index == 0 or not values[index - 1])]


def lock_time(trace, start):
    """Time from start (s) to the first rise of lock after it; None if lock never rises."""
    times, lock = trace["time"], trace["lock"]
    for index in rises(lock):
        if times[index] > start:
            return times[index] - start
    return None


def counting(trace, index):
    return bool(trace["cnt_en"][index] and not trace["cnt_rst"][index])


def tap_waits(trace):
    """Cycles from each tap change (hold on, or tap moved while hold) to the next count or closing."""
    waits = []
    hold, tap, pump = trace["hold"], trace["tap"], trace["pump_en"]
    changes = [index for index in range(1, len(hold))
               if hold[index] and (not hold[index - 1] or tap[index] != tap[index - 1])]
    for index in changes:
        for later in range(index, len(hold)):
            if later > index and later in changes:
                break
            if counting(trace, later) or pump[later]:
                waits.append((index, later - index))
                break
    return waits


def count_starts(trace):
    """Indices at which the counter starts a count with the divider holding."""
    return [index for index in range(len(trace["hold"]))
            if trace["hold"][index] and counting(trace, index) and (index == 0 or not counting(trace, index - 1))]


def bias_failures(trace, restarts):
    """The first search must wait the bias step from bias_en with the divider at tap 7 throughout, and
    each restart must reach its first count after the hold step alone, with the bias left on.

    The first window opens BIAS_STEP + 1 cycles after bias_en rises, the last of them the counter's reset.
    """
    enabled = rises(trace["bias_en"])
    if len(enabled) != 1:
        return [f"bias_en rose {len(enabled)} times, once expected"]
    start = enabled[0]
    failures = []
    if not all(trace["bias_en"][start:]):
        failures.append(f"bias_en fell at cycle {trace['cycle'][start + trace['bias_en'][start:].index(0)]}")
    counts = count_starts(trace)
    first = [index for index in counts if index > start]
    if not first:
        return failures + ["no search count after bias_en rose"]
    wait = first[0] - start - 1
    if wait != BIAS_STEP:
        failures.append(f"first search {wait} cycles after bias_en, {BIAS_STEP} expected")
    held = [index for index in range(start, first[0]) if not trace["hold"][index] or trace["tap"][index] != 7]
    if held:
        failures.append(f"divider not holding tap 7 in the bias step at cycle {trace['cycle'][held[0]]}")
    for restart in restarts:
        later = [index for index in counts if index > restart]
        if not later:
            failures.append(f"no search count after the restart at cycle {trace['cycle'][restart]}")
        elif later[0] - restart > TAP_SETTLE + RESTART_CYCLES:
            failures.append(f"search {later[0] - restart} cycles after the restart at cycle "
                            f"{trace['cycle'][restart]}, a bias wait")
    return failures


def bias_run_due(start, restarts=()):
    """Index at which bias_run must rise after bias_en rose at start.

    A restart that lands in the first hold step before the opening runs the hold step again, and the
    opening moves to the same count of the new one.
    """
    due = start + BIAS_RUN
    for restart in sorted(restarts):
        if start + BIAS_STEP - TAP_SETTLE < restart <= due:
            due = restart + TAP_SETTLE - RUN_LEAD
    return due


def bias_spans(trace):
    """Start and stop index of every stretch with bias_en high."""
    enabled = trace["bias_en"]
    spans = []
    for start in rises(enabled):
        stop = next((index for index in range(start, len(enabled)) if not enabled[index]), len(enabled))
        spans.append((start, stop))
    return spans


def bias_run_openings(trace):
    """Index of each rise of bias_en and of the first rise of bias_run after it, None if it never rose."""
    openings = []
    for start, stop in bias_spans(trace):
        opened = [start + index for index in rises(trace["bias_run"][start:stop])]
        openings.append((start, opened[0] if opened else None))
    return openings


def bias_run_failures(trace, restarts=()):
    """bias_run must be low until the bias step's opening, then high until bias_en falls.

    bias_en falls only in reset, which may come before the opening, and then bias_run never rises.
    """
    spans = bias_spans(trace)
    if not spans:
        return ["bias_en never rose"]
    failures = []
    run, cycle = trace["bias_run"], trace["cycle"]
    stray = [index for index, value in enumerate(run) if value and not trace["bias_en"][index]]
    if stray:
        failures.append(f"bias_run high with bias_en low at cycle {cycle[stray[0]]}")
    for start, stop in spans:
        due = bias_run_due(start, [index for index in restarts if start < index < stop])
        opened = [start + index for index in rises(run[start:stop])]
        if stop < len(run) and stop <= due:
            if opened:
                failures.append(f"bias_run rose at cycle {cycle[opened[0]]} in a bias step that reset ended "
                                f"at cycle {cycle[stop]}")
            continue
        if stop <= due:
            failures.append(f"the trace ends at cycle {cycle[stop - 1]}, before bias_run is due "
                            f"{due - start} cycles after bias_en")
            continue
        if not opened:
            failures.append(f"bias_run never rose after bias_en rose at cycle {cycle[start]}")
            continue
        if opened[0] != due:
            failures.append(f"bias_run rose {opened[0] - start} cycles after bias_en, {due - start} expected")
        if len(opened) > 1:
            failures.append(f"bias_run rose {len(opened)} times after bias_en rose at cycle {cycle[start]}, "
                            f"once expected")
        fell = [index for index in range(opened[0], stop) if not run[index]]
        if fell:
            failures.append(f"bias_run fell at cycle {cycle[fell[0]]}")
    return failures


def closings(trace):
    """Indices at which the pump is enabled."""
    return [index for index in rises(trace["pump_en"]) if index > 0]


def clean_run(trace, index):
    """Phase flags clear in a row with the loop closed, up to the last flag the logic can have seen at a cycle."""
    run = 0
    for later in range(index - FLAG_LATENCY, -1, -1):
        if trace["lk"][later] or not trace["pump_en"][later]:
            break
        run += 1
    return run


def handover_failures(trace):
    """Detector clear, counter reset, pump and hold must change on one edge, divider set to N."""
    failures = []
    for index in closings(trace):
        before = {name: trace[name][index - 1] for name in ("pfd_clr", "cnt_rst", "hold", "pump_en")}
        after = {name: trace[name][index] for name in ("pfd_clr", "cnt_rst", "hold", "pump_en")}
        if before != {"pfd_clr": 1, "cnt_rst": 1, "hold": 1, "pump_en": 0} or \
                after != {"pfd_clr": 0, "cnt_rst": 0, "hold": 0, "pump_en": 1}:
            failures.append(f"closing at cycle {trace['cycle'][index]} is not one edge: before {before}, after {after}")
        n = trace["n"][index]
        divider = (trace["cnt_div"][index], trace["cnt_ld"][index], trace["cnt_s"][index])
        if divider != (1, n // 4, n % 4):
            failures.append(f"closing at cycle {trace['cycle'][index]} sets the divider to "
                            f"div {divider[0]}, M {divider[1]}, S {divider[2]} for N = {n}")
    for index, hold in enumerate(trace["hold"]):
        if hold and (trace["pump_en"][index] or not trace["pfd_clr"][index]):
            failures.append(f"pump on or detector released while the divider holds, cycle {trace['cycle'][index]}")
            break
    return failures


def model_lock_failures(trace, n, vdd, lock_window=True):
    """The model must run at N times the reference with a settled phase error, and vtune in the lock window."""
    failures = []
    if len(trace["time"]) < DETECTOR_CYCLES:
        return [f"only {len(trace['time'])} cycles recorded"]
    target = n * REFERENCE_HZ
    ring = trace["ring_hz"][-SETTLED_CYCLES:]
    worst = max(abs(value / target - 1) for value in ring)
    if worst > FREQUENCY_TOLERANCE:
        failures.append(f"model output {ring[-1] / 1e9:.4f} GHz, {worst * 100:.3f}% from {target / 1e9:.2f} GHz")
    edges = trace["fdiv_edges"][-DETECTOR_CYCLES:]
    if any(count != 1 for count in edges):
        failures.append(f"divider edges per reference cycle {sorted(set(edges))} over the last {DETECTOR_CYCLES}")
    errors = [value for value in trace["phase_error"][-SETTLED_CYCLES:] if value is not None]
    if len(errors) < SETTLED_CYCLES:
        failures.append("the model reported no phase error in the last cycles")
    else:
        mean = sum(errors) / len(errors)
        spread = max(abs(value - mean) for value in errors)
        if spread > PHASE_BAND or abs(mean) > PHASE_FLAG:
            failures.append(f"phase error not settled: {mean * 1e12:.1f} ps, spread {spread * 1e12:.1f} ps")
    vtune = trace["vtune"][-1]
    low, high = LOCK_WINDOW[0] * vdd, LOCK_WINDOW[1] * vdd
    if lock_window and not low <= vtune <= high:
        failures.append(f"locked vtune {vtune:.4f} V outside the lock window {low:.4f} to {high:.4f} V")
    return failures


def rail_failures(trace, vdd):
    """vtune must stay off both rails from the first closing on."""
    closed = closings(trace)
    if not closed:
        return ["the loop was never closed"]
    cycles = range(closed[0], len(trace["time"]))
    if any(len(trace.get(name, ())) != len(trace["time"]) for name in ("vtune_low", "vtune_high")):
        return ["the trace does not hold vtune's extremes for every cycle"]
    failures = []
    high = max(cycles, key=lambda index: trace["vtune_high"][index])
    low = min(cycles, key=lambda index: trace["vtune_low"][index])
    if trace["vtune_high"][high] >= vdd:
        failures.append(f"vtune reached the upper rail in cycle {trace['cycle'][high]}")
    if trace["vtune_low"][low] <= 0:
        failures.append(f"vtune reached the lower rail in cycle {trace['cycle'][low]}")
    return failures


def closing_failures(case, trace, marks):
    """The checks a case asks for on its closing: rails, first detector error, closing tap and lock time."""
    failures = []
    closed = closings(trace)
    if case.get("rails"):
        failures += rail_failures(trace, marks["vdd"])

    least = case.get("least_closing_error_s")
    if least is not None:
        first = acquisition(trace, closed[0])["closing_error"] if closed else None
        if first is None or first < least:
            shown = "none" if first is None else f"{first * 1e9:.3f} ns"
            failures.append(f"first detector error after the closing {shown}, {least * 1e9:.2f} ns or more expected")

    if "closing_tap" in case and closed and trace["tap"][closed[-1] - 1] != case["closing_tap"]:
        failures.append(f"closed at tap {trace['tap'][closed[-1] - 1]}, tap {case['closing_tap']} expected")

    budget = case.get("lock_budget_s")
    if budget is not None:
        taken = lock_time(trace, marks["start_time"])
        if taken is None or taken > budget:
            shown = "never" if taken is None else f"{taken * 1e6:.3f} us"
            failures.append(f"lock {shown} after the start, budget {budget * 1e6:.2f} us")
    return failures


def acquisition(trace, index):
    """First detector error after the closing at index, and the extremes of vtune and the ring from there on."""
    errors = [error for error in trace["comparison"][index:] if error is not None]
    return {"closing_error": errors[0] if errors else None,
            "closed_vtune_low": min(trace["vtune_low"][index:]), "closed_vtune_high": max(trace["vtune_high"][index:]),
            "closed_ring_high_hz": max(trace["ring_high_hz"][index:])}


def tap7_ring_scale(fit, band, n, counts):
    """Ring factor that puts a band counts of a new-mode search window below the target at tap 7.

    The window counts prescaler cycles for 16 reference cycles against a load of 4N, so one count is
    1/(4N) of the target frequency.
    """
    return n * REFERENCE_HZ * (1 - counts / (4 * n)) / fit.ring_hz(band, fit.tap_voltage(7))


def bandwidth_pump_scale(fit, band, code, n, share, ring_scale=1.0):
    """Pump current factor that puts the crossover at share of the trimmed code's, at the lock vtune."""
    from model import dynamics

    if not share > 0:
        raise BenchError(f"crossover share {share} must be positive")
    vtune = fit.vtune_for(band, n * REFERENCE_HZ / ring_scale)
    up, down = fit.pump_current(code, vtune)
    current = (up + down) / 2
    gain = fit.ring_gain(band, vtune) * ring_scale
    crossover = dynamics.crossover_hz(current, gain, n, fit.r_ohm, fit.c1_f, fit.c2_f)
    return dynamics.pump_for_crossover(gain, n, fit.r_ohm, fit.c1_f, fit.c2_f, share * crossover) / current


def search_modes(trace, start, stop):
    """Divider modes seen while the hold divider is on and the counter counts, between two indices."""
    return {trace["cnt_div"][index] for index in range(start, stop) if trace["hold"][index] and counting(trace, index)}


def trim_moves(trace, stop=None):
    """Indices of the trim's move from tap 7 to tap 0 with the divider holding."""
    hold, tap = trace["hold"], trace["tap"]
    stop = len(hold) if stop is None else stop
    return [index for index in range(1, stop) if hold[index] and hold[index - 1] and tap[index - 1] == 7 and tap[index] == 0]


def judge(case, trace, marks):
    """Every failure of a finished case; marks holds the cycle indices of its releases and actions."""
    failures = []
    if not trace["time"]:
        return ["no cycle was recorded"]

    # Settling after every tap change
    for index, wait in tap_waits(trace):
        if wait < TAP_SETTLE:
            failures.append(f"count or closing {wait} cycles after the tap change at cycle {trace['cycle'][index]}")
    failures += handover_failures(trace)

    # Bias bypass opening, moved by a write in the first hold step
    writes = [marks[key] for key in marks if key.endswith(":write")]
    failures += bias_run_failures(trace, writes)

    # Lock only after the detector has been clear for 32 cycles
    for index in rises(trace["lock"]):
        if clean_run(trace, index) < DETECTOR_CYCLES:
            failures.append(f"lock at cycle {trace['cycle'][index]} after {clean_run(trace, index)} clear phase flags")

    start = marks["start"]
    if case["expect"] == "cal_fail":
        return failures + cal_fail_failures(case, trace, start)

    n, mode = final_setting(case)
    lock = trace["lock"]
    final = [index for index in rises(lock) if index > start]
    if not final or not all(lock[final[-1]:]):
        failures.append(f"no lock held within {case['limit']} reference cycles after cycle {trace['cycle'][start]}")
        return failures
    held = len(lock) - final[-1]
    if held < HELD_CYCLES:
        failures.append(f"lock held {held} cycles, {HELD_CYCLES} needed")
    if any(trace["cal_fail"][final[-1]:]):
        failures.append("cal_fail high in lock")
    jumps = [step for step in case["actions"] if step["do"] == "ring"]
    if not jumps and any(trace["lol"]):
        failures.append(f"lol rose at cycle {trace['cycle'][trace['lol'].index(1)]} with no frequency jump")
    failures += model_lock_failures(trace, n, marks["vdd"], case.get("lock_window", True))
    failures += closing_failures(case, trace, marks)

    # Closing tap against the tap position of the locked vtune
    closed = [index for index in closings(trace) if index <= final[-1]]
    if closed and "taps" in marks:
        low, high = marks["taps"]
        locked = min(max(7 * (trace["vtune"][-1] - low) / (high - low), 0.0), 7.0)
        chosen = trace["tap"][closed[-1] - 1]
        if abs(chosen - locked) > TAP_ERROR:
            failures.append(f"closed at tap {chosen}, locked at {locked:.2f} in tap units")

    # Mode of the last search
    modes = search_modes(trace, start, final[-1])
    if (1 in modes) != (mode == "fallback"):
        failures.append(f"last search ran the divider in modes {sorted(modes)} for the {mode} mode")

    # Bias step from reset, none on a relock
    if case.get("bias_step"):
        restarts = [index for index in rises(trace["lol"]) if index > 0]
        restarts += [marks[key] for key in marks if key.endswith(":write")]
        if len(restarts) < len(case["actions"]):
            failures.append(f"{len(restarts)} restarts seen, {len(case['actions'])} expected")
        failures += bias_failures(trace, sorted(restarts))

    # Restarts
    for step in case["actions"]:
        index = marks.get(f"{step['on']}:{step['do']}")
        if index is None:
            failures.append(f"{step['do']} after {step['on']} {step['count']} never happened")
            continue
        if step["do"] == "write" and all(trace["lock"][index:index + RESTART_CYCLES + 1]):
            failures.append(f"lock still high {RESTART_CYCLES} cycles after the write at cycle {trace['cycle'][index]}")
        if step["do"] == "ring":
            lol = [later for later in rises(trace["lol"]) if later >= index]
            if not lol:
                failures.append("lol never rose after the frequency jump")
    return failures


def cal_fail_failures(case, trace, start):
    failures = []
    if any(trace["lock"][start:]):
        failures.append(f"lock claimed at cycle {trace['cycle'][start + trace['lock'][start:].index(1)]}")
    raised = [index for index in rises(trace["cal_fail"]) if index > start]
    if not raised:
        return failures + ["cal_fail never rose"]
    attempts = len([index for index in trim_moves(trace, raised[0]) if index > start])
    if attempts != 2:
        failures.append(f"cal_fail after {attempts} calibrations, 2 expected (one retry)")
    if not all(trace["cal_fail"][raised[0]:]):
        failures.append("cal_fail fell again")
    closed = [index for index in closings(trace) if index > start]
    if not closed:
        failures.append("the loop was never closed after cal_fail")
    elif trace["tap"][closed[-1] - 1] != case["closing_tap"]:
        failures.append(f"closed at tap {trace['tap'][closed[-1] - 1]}, end tap {case['closing_tap']} expected")
    return failures


# Results

def read_result(path):
    """A case's result file, checked for every key."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"result file {path} is missing")
    try:
        result = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise BenchError(f"result file {path} is garbled: {error}") from error
    if not isinstance(result, dict):
        raise BenchError(f"result file {path} holds no table")
    missing = [key for key in RESULT_KEYS if key not in result]
    if missing:
        raise BenchError(f"result file {path} has no {', '.join(missing)}")
    if result["outcome"] not in ("pass", "fail") or (result["outcome"] == "pass") != (not result["failures"]):
        raise BenchError(f"result file {path} has outcome {result['outcome']!r} with {len(result['failures'])} failures")
    return result


def read_xml(path):
    """Tests and failures in a cocotb results file."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"results file {path} is missing: the simulation ended abnormally")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise BenchError(f"results file {path} is garbled: {error}") from error
    cases = root.findall(".//testcase")
    if not cases:
        raise BenchError(f"results file {path} holds no test case")
    failed = sum(1 for item in cases if item.find("failure") is not None or item.find("error") is not None)
    return len(cases), failed


def listed_misses(names, path=PENDING):
    """Cases that signoff/pending lists as known misses, under keys logic-miss-CASE."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    listed = set()
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#") or not words[0].startswith(MISS_KEY):
            continue
        name = words[0][len(MISS_KEY):]
        if len(words) < 2:
            raise BenchError(f"{path}: {words[0]} gives no reason")
        if name not in names:
            raise BenchError(f"{path}: {words[0]} names no case of the bench")
        listed.add(name)
    return listed


def worst(values):
    """Greatest of a run's figures; None (a run that failed) makes the whole figure missing."""
    values = list(values)
    if not values or any(value is None or not math.isfinite(value) for value in values):
        return None
    return max(values)


def least(values):
    values = list(values)
    if not values or any(value is None or not math.isfinite(value) for value in values):
        return None
    return min(values)


# Simulation

def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def fit_path(corner):
    return CASES / f"fit_{corner}.json"


class Simulator:
    """The logic built once in Icarus, and one simulation a case."""

    def __init__(self, folder, sources=None, build_args=()):
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        from benches import rtl_reset

        try:
            sources = sources or rtl_reset.sources(RTL)
            from cocotb_tools.runner import get_runner
        except rtl_reset.ResetTestError as error:
            raise BenchError(str(error)) from error
        except ImportError as error:
            raise BenchError("cocotb is not installed") from error
        for path in (str(HARNESS), str(spice.ROOT)):
            if path not in sys.path:
                sys.path.insert(0, path)
        self.runner = get_runner("icarus")
        self.build = self.folder / "sim_build"
        log = self.folder / "build.log"
        try:
            self.runner.build(sources=sources, hdl_toplevel=TOP, build_dir=self.build, always=True,
                              timescale=("1ns", "1ps"), build_args=list(build_args), log_file=log)
        except (SystemExit, Exception) as error:
            raise BenchError(f"Icarus could not build {TOP}: {error}, see {log}") from error

    def run(self, cases, name="cases"):
        """Run cases, each naming its fit file, in one simulation; return their checked results in order."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        paths, results = [], []
        for case in cases:
            fit = Path(case["fit"]).resolve()
            if not fit.is_file():
                raise BenchError(f"{case['name']}: fit file {fit} is missing")
            case_folder = folder / case["name"]
            case_folder.mkdir(parents=True, exist_ok=True)
            result = case_folder / "result.json"
            result.unlink(missing_ok=True)
            path = case_folder / "case.json"
            path.write_text(json.dumps(dict(case, fit=str(fit), result=str(result)), indent=1))
            paths.append(str(path))
            results.append(result)
        listing = folder / "cases.json"
        listing.write_text(json.dumps(paths, indent=1))
        xml = folder / "results.xml"
        xml.unlink(missing_ok=True)

        # One core, and only the harness's own lines on the console
        settings = {"CREBS_CASES": str(listing), "COCOTB_LOG_LEVEL": "WARNING", "GPI_LOG_LEVEL": "WARNING",
                    "OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1"}
        sys.stdout.flush()
        try:
            self.runner.test(test_module=MODULE, hdl_toplevel=TOP, build_dir=self.build, test_dir=folder,
                             results_xml=str(xml), extra_env=settings)
        except (SystemExit, RuntimeError) as error:
            raise BenchError(f"the simulation stopped: {error}") from error
        tests, failed = read_xml(xml)
        results = [read_result(path) for path in results]
        if tests != len(cases) or failed != sum(result["outcome"] == "fail" for result in results):
            raise BenchError(f"{xml} counts {tests} cases and {failed} failures, the result files disagree")
        return results


def describe(result):
    """One line for a finished case."""
    head = f"{result['name']}: N {result['n']}, {result['mode']} mode, fit {result['corner']}"
    if result["outcome"] == "fail":
        return (f"{head}: FAILED: {'; '.join(result['failures'])}" + closing_details(result["summary"])
                + opening_details(result["summary"]))
    if result["lock_time_s"] is None:
        return f"{head}: cal_fail after one retry, no lock claimed" + opening_details(result["summary"])
    start = {"release": "reset release", "ring": "the frequency jump"}.get(
        result["marks"].get("from", "release").split(":")[-1], "the write")
    return (f"{head}: lock {result['lock_time_s'] * 1e6:.3f} us after {start}" + closing_details(result["summary"])
            + opening_details(result["summary"]))


def closing_details(summary):
    """The presets and the acquisition of a case that changed the model, for its line."""
    if not any(key in summary for key in ("restart_delay_s", "ring_preset", "pump_scale")):
        return ""
    parts = []
    if "restart_delay_s" in summary:
        parts.append(f"divider restarted {summary['restart_delay_s'] * 1e9:.2f} ns late")
    if "ring_preset" in summary:
        parts.append(f"ring x{summary['ring_preset']:.4f} from the trim")
    if "pump_scale" in summary:
        parts.append(f"pump x{summary['pump_scale']:.3f}")
    if "closing_tap" in summary:
        parts.append(f"closed at tap {summary['closing_tap']}")
    if summary.get("closing_error") is not None:
        parts.append(f"first error {summary['closing_error'] * 1e9:.3f} ns")
    if "closed_vtune_high" in summary:
        parts.append(f"vtune {summary['closed_vtune_low']:.3f} to {summary['closed_vtune_high']:.3f} V, "
                     f"ring up to {summary['closed_ring_high_hz'] / 1e9:.3f} GHz")
    return " (" + ", ".join(parts) + ")"


def opening_details(summary):
    """Where bias_run rose after each rise of bias_en, for a case's line."""
    openings = summary.get("bias_run_openings")
    if not openings:
        return ""
    parts = [f"at cycle {run}, {run - start} after bias_en" if run is not None else
             f"not opened after bias_en at cycle {start}" for start, run in openings]
    return "; bias_run " + ", then ".join(parts)


def unknown_outputs(folder):
    """Outputs left unknown after reset, from the logic's own Icarus reset test."""
    from benches import rtl_reset

    try:
        count = rtl_reset.unknown_outputs(Path(folder) / "reset")
    except rtl_reset.ResetTestError as error:
        raise BenchError(f"reset test: {error}") from error
    if not isinstance(count, int) or count < 0:
        raise BenchError(f"the reset test returned {count!r}")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder (default build/run/rtl)")
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    args = parser.parse_args(argv)

    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "run" / "rtl")
    start_cpu = cpu_seconds()
    cases = bench_cases()
    try:
        listed = listed_misses({item["name"] for item in cases})
    except BenchError as error:
        spice.progress(f"FAILED: {error}")
        return 1
    if args.case:
        unknown = set(args.case) - {item["name"] for item in cases}
        if unknown:
            parser.error(f"no case {', '.join(sorted(unknown))}")
        cases = [item for item in cases if item["name"] in args.case]
    if not cases:
        spice.progress("FAILED: no case to run")
        return 1

    try:
        spice.progress(f"building {TOP} from {RTL.relative_to(spice.ROOT)} in Icarus")
        simulator = Simulator(folder)
        for item in cases:
            item["fit"] = str(fit_path(item["corner"]))
        results = simulator.run(cases)
        failed = [result["name"] for result in results if result["outcome"] == "fail"]
        spice.progress("reset test")
        unknown = unknown_outputs(folder)
    except BenchError as error:
        spice.progress(f"FAILED: {error}")
        return 1

    # Tally the bias bypass's openings, counted from each rise of bias_en
    openings = {}
    for result in results:
        for start, run in result["summary"].get("bias_run_openings", []):
            openings.setdefault(None if run is None else run - start, []).append(result["name"])
    for delay, names in sorted(openings.items(), key=lambda item: (item[0] is None, item[0] or 0)):
        where = ", ".join(names) if len(names) <= 4 else f"{len(names)} bias steps"
        if delay is None:
            spice.progress(f"bias_run not opened before a reset: {where}")
        else:
            spice.progress(f"bias_run opened {delay} cycles after bias_en: {where}")

    # Count a failing case that signoff/pending lists as a miss apart from the failures
    misses = [name for name in failed if name in listed]
    failed = [name for name in failed if name not in listed]
    if misses:
        spice.progress(f"listed misses: {', '.join(misses)}")
    for name in sorted(listed - set(misses)):
        if any(result["name"] == name for result in results):
            spice.progress(f"listed miss {name} now passes; take it off signoff/pending")
    if failed:
        spice.progress(f"failed cases: {', '.join(failed)}")
    spice.figure("failures", len(failed))
    spice.figure("listed_misses", len(misses))
    spice.figure("cases", len(cases))
    spice.figure("unknown_outputs", unknown)
    spice.progress(f"CPU {cpu_seconds() - start_cpu:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
