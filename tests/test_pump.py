"""Measurements of the detector and pump bench."""

import numpy
import pytest

import spice
from benches import pump
from spice import measure, mismatch

VDD = 0.7
STEP = 1e-12
EDGE = 20e-12
PERIOD = 4e-9


def square(time, intervals):
    """A 0 to VDD wave, high over each (start, stop), with 20 ps linear edges."""
    wave = numpy.zeros_like(time)
    for start, stop in intervals:
        wave = numpy.maximum(wave, numpy.clip((time - start) / EDGE, 0, 1) * numpy.clip((stop - time) / EDGE, 0, 1))
    return VDD * numpy.clip(wave, 0, 1)


def detector(errors, reset=60e-12, delay=20e-12, flag_late=2e-9, broken_flag=None):
    """Waves of an ideal detector over one comparison per reference cycle, errors in seconds."""
    cycles = len(errors) + 1
    time = numpy.arange(0, cycles * PERIOD + PERIOD, STEP)
    ref_rises = [PERIOD * (index + 1) for index in range(cycles)]
    ref = square(time, [(rise, rise + PERIOD / 2) for rise in ref_rises])
    fb_rises = [rise + error for rise, error in zip(ref_rises, errors)]
    fb = square(time, [(rise, rise + 1e-9) for rise in fb_rises])
    up_pulses, dn_pulses, flag_steps = [], [], []
    for ref_rise, fb_rise, error in zip(ref_rises, fb_rises, errors):
        end = max(ref_rise, fb_rise) + delay + reset
        up_pulses.append((ref_rise + delay, end))
        dn_pulses.append((fb_rise + delay, end))
        flag_steps.append((ref_rise + flag_late, abs(error) > 150e-12))
    up = square(time, up_pulses)
    dn = square(time, dn_pulses)
    lk = numpy.zeros_like(time)
    for start, high in flag_steps:
        lk[time >= start] = VDD if high else 0.0
    if broken_flag is not None:
        lk = broken_flag(time, lk)
    return time, ref, fb, up, dn, lk


def rows_of(waves):
    return measure.comparisons(*waves, VDD / 2)


def test_comparisons_measure_error_sign_and_reset():
    errors = [-1e-9, -200e-12, 100e-12, 3e-9]
    rows = rows_of(detector(errors, reset=60e-12))
    assert len(rows) == len(errors)
    for row, error in zip(rows, errors):
        assert row["error"] == pytest.approx(error, abs=2e-12)
        assert row["reset"] == pytest.approx(60e-12 - EDGE, abs=2e-12)
    assert rows[0]["error"] < 0 < rows[3]["error"]


def test_reset_width_is_the_later_pulse():
    # the square wave's half-level width is its interval less one edge
    rows = rows_of(detector([500e-12], reset=40e-12, delay=0.0))
    assert rows[0]["reset"] == pytest.approx(40e-12 - EDGE, abs=2e-12)
    rows = rows_of(detector([-500e-12], reset=80e-12, delay=0.0))
    assert rows[0]["reset"] == pytest.approx(80e-12 - EDGE, abs=2e-12)


def test_correct_flag_counts_no_error():
    errors = [-1e-9, -200e-12, -100e-12, 100e-12, 200e-12, 1e-9, 3e-9]
    rows = rows_of(detector(errors))
    assert [row["flag"] for row in rows] == [True, True, False, False, True, True, True]
    assert pump.flag_errors(rows) == 0


def test_flag_stuck_low_is_caught():
    errors = [-200e-12, 100e-12, 200e-12]
    rows = rows_of(detector(errors, broken_flag=lambda time, lk: numpy.zeros_like(lk)))
    assert pump.flag_errors(rows) == 2


def test_inverted_flag_is_caught():
    errors = [-1e-9, -100e-12, 100e-12, 3e-9]
    rows = rows_of(detector(errors, broken_flag=lambda time, lk: VDD - lk))
    assert pump.flag_errors(rows) == 4


def test_flag_moving_near_the_read_edge_is_caught():
    # flag updated 100 ps after each reference edge, so it moves next to the edge that reads it
    errors = [100e-12, 1e-9, 100e-12, 1e-9]
    rows = rows_of(detector(errors, flag_late=4e-9 - 100e-12))
    assert all(row["quiet"] < 150e-12 for row in rows[1:])
    assert pump.flag_errors(rows) >= 2


def test_flag_threshold_at_150_ps():
    rows = rows_of(detector([140e-12, 160e-12]))
    assert [row["flag"] for row in rows] == [False, True]
    assert pump.flag_errors(rows, limit=150e-12) == 0
    assert pump.flag_errors(rows, limit=170e-12) == 1


def sweep_rows(late, early):
    """Rows of the bench's threshold sweep for an ideal flag with the given late and early thresholds."""
    return [{"error": error, "flag": error > late if error > 0 else -error > early, "reset": 60e-12}
            for error in pump.THRESHOLD_ERRORS]


def test_threshold_sweep_finds_both_sides_and_the_worst():
    print("-- late 153 ps, early 137 ps: 152.5 and 137.5 ps, the early side farthest from 150 ps")
    for rows in (sweep_rows(153e-12, 137e-12), list(reversed(sweep_rows(153e-12, 137e-12)))):
        late, early, worst = pump.flag_threshold(rows)
        assert late == pytest.approx(152.5e-12)
        assert early == pytest.approx(137.5e-12)
        assert worst == early


def test_threshold_worst_in_either_order():
    print("-- the late side worst, then the early side, then a tie taken at the higher threshold")
    assert pump.flag_threshold(sweep_rows(188e-12, 147e-12))[2] == pytest.approx(187.5e-12)
    assert pump.flag_threshold(sweep_rows(147e-12, 188e-12))[2] == pytest.approx(187.5e-12)
    assert pump.flag_threshold(sweep_rows(153e-12, 148e-12))[2] == pytest.approx(152.5e-12)
    assert pump.flag_threshold(sweep_rows(148e-12, 153e-12))[2] == pytest.approx(152.5e-12)


def test_threshold_sweep_rejects_garbled_rows():
    print("-- a flag that falls with the error, a flag never set and no rows each fail")
    rows = sweep_rows(153e-12, 137e-12)
    rows[0]["flag"] = True
    with pytest.raises(pump.BenchError, match="does not rise"):
        pump.flag_threshold(rows)
    with pytest.raises(pump.BenchError, match="outside"):
        pump.flag_threshold(sweep_rows(250e-12, 137e-12))
    with pytest.raises(pump.BenchError):
        pump.flag_threshold([])


def test_no_comparison_fails():
    time = numpy.arange(0, 10e-9, STEP)
    flat = numpy.zeros_like(time)
    with pytest.raises(pump.BenchError):
        pump.flag_errors(measure.comparisons(time, flat, flat, flat, flat, flat, VDD / 2))


def test_garbled_wave_fails():
    time, ref, fb, up, dn, lk = detector([100e-12])
    up[5] = numpy.nan
    with pytest.raises(measure.MeasureError):
        measure.comparisons(time, ref, fb, up, dn, lk, VDD / 2)


def test_mismatch_takes_the_worst_point_in_either_order():
    up = [41e-6, 40e-6, 36e-6]
    down = [41e-6, 40.4e-6, 36e-6]
    assert pump.mismatch_pct(up, down) == pytest.approx(100 * 0.4 / 40.2, rel=1e-6)
    assert pump.mismatch_pct(down, up) == pytest.approx(100 * 0.4 / 40.2, rel=1e-6)
    assert pump.mismatch_pct([40e-6, 30e-6], [40e-6, 33e-6]) == pytest.approx(100 * 3 / 31.5, rel=1e-6)
    assert pump.mismatch_pct([30e-6, 40e-6], [33e-6, 40e-6]) == pytest.approx(100 * 3 / 31.5, rel=1e-6)


def test_mismatch_rejects_bad_input():
    with pytest.raises(pump.BenchError):
        pump.mismatch_pct([41e-6, 40e-6], [41e-6])
    with pytest.raises(pump.BenchError):
        pump.mismatch_pct([41e-6, 0.0], [41e-6, 40e-6])
    with pytest.raises(pump.BenchError):
        pump.mismatch_pct([41e-6, numpy.nan], [41e-6, 40e-6])
    with pytest.raises(pump.BenchError):
        pump.mismatch_pct([], [])


def test_unit_step_is_the_slope():
    codes = [0, 1, 2, 4, 8, 16, 32, 33, 63]
    currents = [0.1e-6 + 1.25e-6 * code for code in codes]
    assert pump.unit_step(codes, currents) == pytest.approx(1.25e-6, rel=1e-9)
    halved = [current / 2 for current in currents]
    assert pump.unit_step(codes, halved) == pytest.approx(0.625e-6, rel=1e-9)
    with pytest.raises(pump.BenchError):
        pump.unit_step([33, 33], [41e-6, 41e-6])
    with pytest.raises(pump.BenchError):
        pump.unit_step([1, 2], [1e-6, numpy.inf])


def test_spread():
    assert pump.spread_pct([40e-6, 42e-6]) == pytest.approx(100 * numpy.std([40, 42], ddof=1) / 41, rel=1e-9)
    with pytest.raises(pump.BenchError):
        pump.spread_pct([41e-6])


def test_bias_cell_is_required():
    assert "crebs_bias" in pump.bias_lines(".subckt crebs_bias vdd vss en run ib_pump ib_ring\n.ends\n")
    with pytest.raises(pump.BenchError):
        pump.bias_lines("* nothing\n")


def test_headroom_is_each_end_against_mid_window():
    low, high = pump.headroom_pct([43e-6, 40e-6, 36e-6])
    assert low == pytest.approx(7.5, rel=1e-9)
    assert high == pytest.approx(-10.0, rel=1e-9)
    low, high = pump.headroom_pct([36e-6, 40e-6, 43e-6])
    assert low == pytest.approx(-10.0, rel=1e-9)
    assert high == pytest.approx(7.5, rel=1e-9)


def test_headroom_rejects_bad_input():
    with pytest.raises(pump.BenchError):
        pump.headroom_pct([43e-6, 40e-6])
    with pytest.raises(pump.BenchError):
        pump.headroom_pct([43e-6, 0.0, 36e-6])
    with pytest.raises(pump.BenchError):
        pump.headroom_pct([43e-6, numpy.nan, 36e-6])
    with pytest.raises(pump.BenchError):
        pump.headroom_pct([-43e-6, -40e-6, -36e-6])


def test_window_sweep_has_its_middle_at_half_the_supply():
    params = pump.window_params(0.7)
    low, high, step = (float(params[key]) for key in ("vlow", "vhigh", "vstep"))
    assert low == pytest.approx(0.23002, abs=1e-6)
    assert high == pytest.approx(0.46998, abs=1e-6)
    assert low + step == pytest.approx(0.35, abs=1e-6)
    assert low + 2 * step == pytest.approx(high, abs=1e-6)
    assert float(pump.window_params(0.665)["vlow"]) == pytest.approx(0.3286 * 0.665, abs=1e-6)
    with pytest.raises(pump.BenchError):
        pump.window_params(0.7, window=(0.6714, 0.3286))
