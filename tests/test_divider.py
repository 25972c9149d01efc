"""Tests of the divider bench's measurements on synthetic waveforms."""

import numpy
import pytest

import spice
from benches import divider
from spice import measure

VDD = 0.7
LEVEL = VDD / 2
STEP = 1e-12


def square(time, period, delay=0.0, high=0.5):
    """A rail-to-rail square wave with 10 ps edges."""
    phase = numpy.mod(time - delay, period) / period
    wave = numpy.where(phase < high, VDD, 0.0)
    kernel = numpy.ones(10) / 10
    return numpy.convolve(wave, kernel, mode="same")


def divided(time, ring_period, ratio, delay):
    """tc high for the first half of every ratio ring cycles, late by delay."""
    return square(time, ring_period * ratio, delay=delay, high=0.5)


# count ring edges per tc period
def test_period_counts_give_the_ratio():
    time = numpy.arange(0, 20e-9, STEP)
    ck = square(time, 200e-12)
    tc = divided(time, 200e-12, 19, delay=50e-12)
    counts = divider.period_counts(time, ck, tc, LEVEL)
    assert counts[:4] == [19, 19, 19, 19]


def test_period_counts_see_a_ratio_off_by_one():
    time = numpy.arange(0, 20e-9, STEP)
    ck = square(time, 200e-12)
    tc = divided(time, 200e-12, 18, delay=50e-12)
    assert divider.wrong_periods(divider.period_counts(time, ck, tc, LEVEL), 19) == 2


def test_period_counts_use_rising_tc_edges():
    # stretch one high phase, so that counting from falling edges would give 23 and 17
    time = numpy.arange(0, 20e-9, STEP)
    ck = square(time, 200e-12)
    tc = square(time, 4e-9, delay=50e-12, high=7 / 20)
    tc[(time > 5.3e-9) & (time < 6.0e-9)] = VDD
    assert divider.period_counts(time, ck, tc, LEVEL)[:3] == [20, 20, 20]


# score the periods
def test_wrong_periods_in_both_orders_and_missing():
    assert divider.wrong_periods([19, 19], 19) == 0
    assert divider.wrong_periods([19, 20], 19) == 1
    assert divider.wrong_periods([20, 19], 19) == 1
    assert divider.wrong_periods([19], 19) == 1
    assert divider.wrong_periods([], 19) == 2


# mc delay from the pck edge
def test_mc_delay_takes_the_latest_pck_edge_and_the_worst_turn():
    time = numpy.arange(0, 10e-9, STEP)
    pck = square(time, 1e-9, delay=0.2e-9)
    mc = numpy.zeros_like(time)
    # mc rises 60 ps after the rise at 2.2 ns and falls 140 ps after the fall at 4.7 ns
    mc[(time >= 2.26e-9) & (time < 4.84e-9)] = VDD
    assert divider.mc_delay(time, pck, mc, LEVEL) == pytest.approx(140e-12, abs=3e-12)

    # swap the two delays
    mc = numpy.zeros_like(time)
    mc[(time >= 2.34e-9) & (time < 4.76e-9)] = VDD
    assert divider.mc_delay(time, pck, mc, LEVEL) == pytest.approx(140e-12, abs=3e-12)


def test_mc_delay_is_none_when_mc_stays_still():
    time = numpy.arange(0, 5e-9, STEP)
    pck = square(time, 1e-9)
    assert divider.mc_delay(time, pck, numpy.zeros_like(time), LEVEL) is None


# hold of the state
def hold_waves(time, flip=None, when=None):
    waves = {name: numpy.full_like(time, VDD if index % 2 else 0.0)
             for index, name in enumerate(["early"] + [f"q{bit}" for bit in range(9)])}
    if flip:
        waves[flip] = numpy.where(time > when, VDD - waves[flip], waves[flip])
    return waves


def test_hold_moves_reports_a_bit_that_flips_inside_the_window():
    time = numpy.arange(0, 30e-9, 10e-12)
    names = ["early"] + [f"q{bit}" for bit in range(9)]
    assert divider.hold_moves(time, hold_waves(time), names, 5e-9, 16e-9, LEVEL) == []
    assert divider.hold_moves(time, hold_waves(time, "q4", 12e-9), names, 5e-9, 16e-9, LEVEL) == ["q4"]
    assert divider.hold_moves(time, hold_waves(time, "early", 12e-9), names, 5e-9, 16e-9, LEVEL) == ["early"]


def test_hold_moves_ignores_a_flip_outside_the_window():
    time = numpy.arange(0, 30e-9, 10e-12)
    names = ["q0"]
    assert divider.hold_moves(time, hold_waves(time, "q0", 25e-9), names, 5e-9, 16e-9, LEVEL) == []
    assert divider.hold_moves(time, hold_waves(time, "q0", 2e-9), names, 5e-9, 16e-9, LEVEL) == []


def test_state_reads_q0_as_the_low_bit():
    time = numpy.arange(0, 2e-9, 10e-12)
    waves = {f"q{bit}": numpy.full_like(time, VDD if bit in (0, 3) else 0.0) for bit in range(9)}
    assert divider.state_at(time, waves, 1e-9, LEVEL) == 9


# bad input must fail clearly
def test_hold_moves_rejects_missing_and_garbled_input():
    time = numpy.arange(0, 30e-9, 10e-12)
    waves = hold_waves(time)
    with pytest.raises(measure.MeasureError, match="missing"):
        divider.hold_moves(time, {"q0": waves["q0"]}, ["q0", "q1"], 5e-9, 16e-9, LEVEL)
    waves["q2"][100] = numpy.nan
    with pytest.raises(measure.MeasureError, match="garbled"):
        divider.hold_moves(time, waves, ["q2"], 5e-9, 16e-9, LEVEL)
    with pytest.raises(measure.MeasureError, match="outside"):
        divider.hold_moves(time, hold_waves(time), ["q0"], 20e-9, 16e-9, LEVEL)


def test_period_counts_reject_unequal_arrays():
    time = numpy.arange(0, 1e-9, STEP)
    with pytest.raises(measure.MeasureError):
        divider.period_counts(time, numpy.zeros(10), numpy.zeros_like(time), LEVEL)


def test_missing_and_garbled_wave_files_fail(tmp_path):
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.read_wrdata(tmp_path / "divider_wave.txt", divider.WAVES)
    (tmp_path / "divider_wave.txt").write_text("0 1 0 1\nnot numbers\n")
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(tmp_path / "divider_wave.txt", divider.WAVES)


# the ratio plan
def test_cases_cover_twelve_to_twenty():
    table = divider.cases()
    assert [ratio for ratio, _, _ in table] == list(range(12, 21))
    assert all(4 * count + swallow == ratio and swallow <= count for ratio, count, swallow in table)


def test_mc_delay_skips_turns_before_the_start():
    time = numpy.arange(0, 10e-9, STEP)
    pck = square(time, 1e-9, delay=0.2e-9)
    mc = numpy.zeros_like(time)
    mc[(time >= 1.0e-9) & (time < 4.76e-9)] = VDD
    assert divider.mc_delay(time, pck, mc, LEVEL) == pytest.approx(300e-12, abs=3e-12)
    assert divider.mc_delay(time, pck, mc, LEVEL, after=2e-9) == pytest.approx(60e-12, abs=3e-12)


def test_period_counts_skip_tc_edges_before_the_release():
    time = numpy.arange(0, 20e-9, STEP)
    ck = square(time, 200e-12)
    tc = divided(time, 200e-12, 19, delay=1.05e-9)
    tc[(time > 0.1e-9) & (time < 0.2e-9)] = VDD
    assert divider.period_counts(time, ck, tc, LEVEL)[0] == 5
    assert divider.period_counts(time, ck, tc, LEVEL, after=0.3e-9)[:2] == [19, 19]


# search-mode count reads
def test_step_errors_accept_holds_and_single_counts_down_only():
    assert divider.step_errors([5, 4, 4, 3, 2, 2]) == 0
    assert divider.step_errors([5, 3, 2]) == 1
    assert divider.step_errors([2, 3, 2]) == 1
    assert divider.step_errors([1, 0, 511]) == 1
    assert divider.step_errors([256, 127]) == 1
    assert divider.step_errors([]) == 0


def test_states_read_q_at_falling_pck_edges():
    time = numpy.arange(0, 4e-9, STEP)
    waves = {"pck": square(time, 1e-9, delay=0.1e-9)}
    # count 6, 5, 4, 3 with the state changing 50 ps after each rising pck edge
    value = numpy.full(time.shape, 6)
    for rise in (1.15e-9, 2.15e-9, 3.15e-9):
        value = numpy.where(time > rise, value - 1, value)
    for bit in range(9):
        waves[f"q{bit}"] = numpy.where((value >> bit) & 1, VDD, 0.0)
    assert divider.states(time, waves, LEVEL, 0.0, 4e-9) == [6, 5, 4, 3]
    assert divider.states(time, waves, LEVEL, 1.0e-9, 3.0e-9) == [5, 4]
