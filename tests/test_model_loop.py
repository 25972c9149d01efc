"""Tests of the edge-by-edge loop model."""

import math
import time
from dataclasses import replace

import numpy
import pytest
from scipy.integrate import solve_ivp

from model import compare, loop
from model.fit import FitError, linear_fit

PERIOD = loop.PERIOD


def divide(n, band, **changes):
    values = dict(band=band, bias_en=1, cnt_rst=0, cnt_en=1, cnt_div=1, cnt_ld=n // 4, cnt_s=n % 4, pfd_clr=1,
                  win_clr=1)
    values.update(changes)
    return loop.Controls(**values)


def search(load, band=0, **changes):
    values = dict(band=band, bias_en=1, cnt_rst=0, cnt_en=1, cnt_div=0, cnt_ld=load, pfd_clr=1, win_clr=0, win=1)
    values.update(changes)
    return loop.Controls(**values)


def rises(events, name="fdiv"):
    return [event.time_s for event in events if event.name == name and event.value == 1]


def run(synth, controls, stop, step=PERIOD):
    """Advance a reference cycle at a time, as the logic bench does, and gather the events."""
    events = []
    edge = math.floor(synth.time / step + 1e-9) + 1
    while synth.time < stop:
        events += synth.advance(controls, min(edge * step, stop))
        edge += 1
    return events


# Divider

def test_first_divider_edge_after_release():
    print("-- N = 19 at 5 GHz: first edge N + offset ring edges after the release, plus the delay")
    fit = linear_fit(delay_s=80e-12)
    synth = loop.Synthesizer(fit, start_phase=0.3, vtune=0.35)
    synth.advance(divide(19, 0, cnt_rst=1), 1.05e-9)
    events = run(synth, divide(19, 0), 20e-9)
    released = math.floor(0.3 + 1.05e-9 * 5e9)
    first = (released + 19 - 0.3) / 5e9 + 80e-12
    assert rises(events)[0] == pytest.approx(first, abs=1e-15)


@pytest.mark.parametrize("order", [(0, 5), (5, 0)])
def test_divider_edges_are_n_ring_cycles(order):
    print(f"-- N = 19, bands {order[0]} then {order[1]} at a constant vtune: every period N ring cycles")
    fit = linear_fit()
    n = 19
    synth = loop.Synthesizer(fit, start_phase=0.7, vtune=0.35)
    synth.advance(divide(n, order[0], cnt_rst=1), 1e-9)
    worst = 0.0
    for band, stop in zip(order, (100e-9, 200e-9)):
        edges = numpy.array(rises(run(synth, divide(n, band), stop)))
        cycles = numpy.diff(edges) * fit.ring_hz(band, 0.35)
        assert edges.size > 10
        worst = max(worst, float(numpy.max(numpy.abs(cycles - n))))
    assert worst < 1e-6


def test_divider_stops_with_cnt_en():
    fit = linear_fit()
    synth = loop.Synthesizer(fit, vtune=0.35)
    synth.advance(divide(16, 0, cnt_rst=1), 1e-9)
    assert rises(run(synth, divide(16, 0), 20e-9))
    assert not rises(run(synth, divide(16, 0, cnt_en=0), 40e-9))
    assert rises(run(synth, divide(16, 0), 60e-9))


def test_search_count_and_window_flop():
    print("-- load 20 at 5 GHz: tc after 4 x 20 ring edges plus the lag, early follows win")
    fit = linear_fit(delay_s=80e-12)
    for win in (1, 0):
        synth = loop.Synthesizer(fit, start_phase=0.0, vtune=0.35)
        synth.advance(search(20, cnt_rst=1, win_clr=1), 4e-9)
        events = run(synth, search(20, win=win), 40e-9)
        released = math.floor(4e-9 * 5e9)
        edge = released + fit.prescaler_first_edge + 4 * 19 + fit.terminal_lag_edges
        assert rises(events) == [pytest.approx(edge / 5e9 + 80e-12, abs=1e-15)]
        assert rises(events, "early") == ([pytest.approx(edge / 5e9 + 160e-12, abs=1e-15)] if win else [])
        assert [event.value for event in events if event.name == "cnt_q"][-1] == 0
        assert synth.state == 0


def test_trim_count_stops_with_cnt_en():
    print("-- 64 reference cycles at 5 GHz: 320 prescaler cycles off 511")
    fit = linear_fit()
    synth = loop.Synthesizer(fit, start_phase=0.5, vtune=0.35)
    synth.advance(search(511, cnt_rst=1, cnt_en=0), 4e-9)
    run(synth, search(511), 4e-9 + 64 * PERIOD)
    events = run(synth, search(511, cnt_en=0), 4e-9 + 70 * PERIOD)
    assert 511 - synth.state in (319, 320, 321)
    assert not [event for event in events if event.name == "cnt_q"]


# Filter and hold

@pytest.mark.parametrize("current", [40e-6, -25e-6])
def test_filter_exact_against_integration(current):
    print(f"-- {current * 1e6:.0f} uA into vtune from 0.30 V with vc1 at 0.34 V, 20 ns")
    fit = linear_fit()
    synth = loop.Synthesizer(fit, vtune=0.30)
    synth.vc1 = 0.34
    synth.controls = replace(synth.controls, hold=0)
    nodes = synth.piece(current)
    r, c1, c2 = fit.r_ohm, fit.c1_f, fit.c2_f

    def slope(_, state):
        vtune, vc1 = state
        through = (vtune - vc1) / r
        return [(current - through) / c2, through / c1]

    times = numpy.linspace(0.0, 20e-9, 41)
    solved = solve_ivp(slope, (0.0, 20e-9), [0.30, 0.34], method="Radau", t_eval=times, rtol=1e-11, atol=1e-14)
    exact = numpy.array([nodes(value) for value in times]).T
    assert numpy.max(numpy.abs(exact - solved.y)) < 1e-7


def test_hold_settles_to_the_tap():
    print("-- hold at tap 7 from 0 V, tau 5 ns: within 1 mV after 40 ns")
    fit = linear_fit(hold_tau_s=5e-9)
    synth = loop.Synthesizer(fit, vtune=0.0)
    run(synth, search(0, cnt_rst=1, hold=1, tap=7), 40e-9)
    assert synth.vtune == pytest.approx(0.44, abs=1e-3)
    assert synth.vc1 == pytest.approx(0.44 - 0.44 * math.exp(-8), abs=1e-6)


# Detector

def locked_synthesizer(fit, late):
    """A loop held open at the target, its divider edges late by a fixed time (pump off)."""
    n, period = 20, 1 / 5e9
    position = (2 * PERIOD + late - fit.divider_delay_s) / period
    launch = math.ceil(position)
    synth = loop.Synthesizer(fit, start_phase=launch - position, vtune=0.35)
    release = (launch - n + 0.5 - (launch - position)) * period
    synth.advance(divide(n, 0, cnt_rst=1), release)
    synth.advance(divide(n, 0), PERIOD + 0.5e-9)
    return synth


@pytest.mark.parametrize("late, flagged", [(300e-12, 1), (-300e-12, 1), (100e-12, 0), (-100e-12, 0)])
def test_flag_latched_on_the_falling_edge(late, flagged):
    fit = linear_fit(flag_s=150e-12)
    synth = locked_synthesizer(fit, late)
    events = run(synth, divide(20, 0, pfd_clr=0), 20 * PERIOD)
    errors = [error for _, error in synth.comparisons]
    assert errors[0] == pytest.approx(late, abs=1e-15)
    flags = [event for event in events if event.name == "lk"]
    if flagged:
        assert len(flags) == 1 and flags[0].value == 1
        assert flags[0].time_s == pytest.approx(2.5 * PERIOD)
    else:
        assert not flags


# Closed loop

def discrete_response(fit, code, n, step, cycles):
    """The loop's equations sampled once a reference cycle, from the fit's own values."""
    f0 = n / PERIOD
    total = fit.c1_f + fit.c2_f
    tau2 = fit.r_ohm * fit.c1_f * fit.c2_f / total
    pole = math.exp(-PERIOD / tau2)
    current = fit.pump_current(code, 0.35)[0]
    gain = fit.ring_gain(0, 0.35) * current * PERIOD / (f0 * total)
    shape = (1 / fit.c2_f - 1 / total) * tau2 * (1 - pole) * total / PERIOD
    return compare.loop_response(-step, cycles, gain, shape, pole, 0.0)


@pytest.mark.parametrize("code", [20, 40])
def test_step_response_follows_the_loop_equations(code):
    print(f"-- pump code {code}, N = 20, 0.25 ns step: within 2% RMS of the sampled equations")
    fit = linear_fit(skew_s=0.0)
    errors = loop.phase_step_response(fit, n=20, band=0, icp=code, vtune=0.35, step_s=0.25e-9, cycles=60)
    expected = discrete_response(fit, code, 20, 0.25e-9, 60)
    assert errors[0] == pytest.approx(-0.25e-9, abs=1e-15)
    assert errors[1] > errors[0]
    misfit = numpy.sqrt(numpy.mean((errors - expected) ** 2)) / numpy.sqrt(numpy.mean(expected ** 2))
    print(f"-- misfit {100 * misfit:.2f}%, first cycles " + " ".join(f"{value * 1e12:.1f}" for value in errors[:6]))
    assert misfit < 0.02
    assert abs(errors[-1]) < 0.1 * 0.25e-9


def test_higher_gain_corrects_faster():
    fit = linear_fit()
    low = loop.phase_step_response(fit, n=20, band=0, icp=20, vtune=0.35, step_s=0.25e-9, cycles=10)
    high = loop.phase_step_response(fit, n=20, band=0, icp=40, vtune=0.35, step_s=0.25e-9, cycles=10)
    assert (high[1] - high[0]) / (low[1] - low[0]) == pytest.approx(2.0, rel=0.05)


def test_static_offset_from_skew():
    print("-- up 4 ps longer than dn: the loop settles with the divider 4 ps early")
    fit = linear_fit(skew_s=4e-12)
    errors = loop.phase_step_response(fit, n=20, band=0, icp=33, vtune=0.35, step_s=0.25e-9, cycles=200)
    assert errors[-1] == pytest.approx(-4e-12, abs=0.3e-12)


def test_step_cost_per_cycle():
    fit = linear_fit()
    start = time.process_time()
    loop.phase_step_response(fit, n=20, band=0, icp=33, vtune=0.35, step_s=0.25e-9, cycles=200)
    cost = (time.process_time() - start) / 200
    print(f"-- {cost * 1e6:.0f} us of CPU a reference cycle")
    assert cost < 2e-3


def test_advance_backwards_fails():
    synth = loop.Synthesizer(linear_fit())
    synth.advance(loop.Controls(), 8e-9)
    with pytest.raises(FitError, match="before"):
        synth.advance(loop.Controls(), 4e-9)


# Knobs of the benches

def test_pump_scale_is_a_pump_code_factor():
    print("-- code 20 at twice its current is code 40 of an exact DAC")
    fit = linear_fit()
    scaled = loop.phase_step_response(fit, n=20, band=0, icp=20, vtune=0.35, step_s=0.25e-9, cycles=40, pump_scale=2.0)
    doubled = loop.phase_step_response(fit, n=20, band=0, icp=40, vtune=0.35, step_s=0.25e-9, cycles=40)
    assert numpy.max(numpy.abs(scaled - doubled)) < 1e-15

    print("-- 0.7 times the current corrects 0.7 times as much in the first cycle")
    low = loop.phase_step_response(fit, n=20, band=0, icp=33, vtune=0.35, step_s=0.25e-9, cycles=3, pump_scale=0.7)
    nominal = loop.phase_step_response(fit, n=20, band=0, icp=33, vtune=0.35, step_s=0.25e-9, cycles=3)
    assert (low[1] - low[0]) / (nominal[1] - nominal[0]) == pytest.approx(0.7, rel=0.02)
    with pytest.raises(FitError, match="positive"):
        loop.phase_step_response(fit, n=20, band=0, icp=33, vtune=0.35, step_s=0.25e-9, cycles=3, pump_scale=0.0)


def closing(n, band, **changes):
    return divide(n, band, pump_en=1, **changes)


@pytest.mark.parametrize("delay", [0.0, 4e-9, 1.3e-9])
def test_restart_delay_on_closing(delay):
    print(f"-- N = 19 at 5 GHz closed at 1.05 ns, counter restarted {delay * 1e9:g} ns later")
    fit = linear_fit(delay_s=80e-12)
    synth = loop.Synthesizer(fit, start_phase=0.3, vtune=0.35)
    synth.restart_delay_s = delay
    synth.advance(divide(19, 0, cnt_rst=1), 1.05e-9)
    events = run(synth, closing(19, 0), 30e-9)
    released = math.floor(0.3 + (1.05e-9 + delay) * 5e9)
    assert rises(events)[0] == pytest.approx((released + 19 - 0.3) / 5e9 + 80e-12, abs=1e-15)


def test_restart_delay_only_on_closing():
    print("-- pump already on, or the counter reset again while it waits: no delay")
    fit = linear_fit(delay_s=80e-12)
    synth = loop.Synthesizer(fit, start_phase=0.3, vtune=0.35)
    synth.restart_delay_s = 4e-9
    synth.advance(closing(19, 0, cnt_rst=1), 1.05e-9)
    events = run(synth, closing(19, 0), 30e-9)
    assert rises(events)[0] == pytest.approx((math.floor(0.3 + 5.25) + 19 - 0.3) / 5e9 + 80e-12, abs=1e-15)

    synth = loop.Synthesizer(fit, start_phase=0.3, vtune=0.35)
    synth.restart_delay_s = 4e-9
    synth.advance(divide(19, 0, cnt_rst=1), 1.05e-9)
    synth.advance(closing(19, 0), 3e-9)
    synth.advance(closing(19, 0, cnt_rst=1), 10e-9)
    events = run(synth, closing(19, 0), 40e-9)
    assert rises(events)[0] == pytest.approx((math.floor(0.3 + 50) + 19 - 0.3) / 5e9 + 80e-12, abs=1e-15)


def test_vtune_extremes():
    print("-- hold from 0.35 V towards tap 0 (0.26 V): highest at the start, lowest at the end")
    fit = linear_fit()
    synth = loop.Synthesizer(fit, vtune=0.35)
    synth.advance(loop.Controls(bias_en=1, hold=1, tap=0), 4e-9)
    expected = 0.26 + 0.09 * math.exp(-4e-9 / 5e-9)
    assert synth.vtune == pytest.approx(expected, abs=1e-9)
    assert synth.vtune_high == pytest.approx(0.35, abs=1e-12)
    assert synth.vtune_low == pytest.approx(expected, abs=1e-9)

    print("-- the next advance starts its extremes afresh")
    synth.advance(loop.Controls(bias_en=1, hold=1, tap=0), 8e-9)
    assert synth.vtune_high == pytest.approx(expected, abs=1e-9)

    print("-- a node driven past vdd is clamped, and its extreme kept")
    synth.commit(lambda delay: (0.80, 0.75), 0.0, 0.0)
    assert synth.vtune == 0.70 and synth.vtune_high == pytest.approx(0.80)
