"""Tests of the loop bench's measurements."""

import math

import numpy
import pytest

from benches import loop, measure

VDD = 0.7
EDGE = 20e-12


def square(rises, high, stop, step=2e-12):
    """A rail-to-rail wave with linear edges, rising at each time in rises and high for high seconds."""
    corners_t, corners_v = [0.0], [0.0]
    for rise in rises:
        for time, value in ((rise, 0.0), (rise + EDGE, VDD), (rise + high, VDD), (rise + high + EDGE, 0.0)):
            corners_t.append(time)
            corners_v.append(value)
    corners_t.append(stop)
    corners_v.append(0.0)
    grid = numpy.arange(0.0, stop, step)
    return grid, numpy.interp(grid, corners_t, corners_v)


def loop_waves(error_of, stop=400e-9, before=2e-3, after=1e-3, switch=None, fout=5e9):
    """Reference, divider, output and supply current for a phase error that follows error_of(t)."""
    period = loop.PERIOD
    reference = numpy.arange(8e-9, stop - period, period)
    divided = reference + numpy.array([error_of(time) for time in reference])
    time, ref = square(reference, period / 2, stop)
    _, fdiv = square(divided, period / 4, stop)
    out = numpy.where(numpy.sin(2 * math.pi * fout * (time - 1e-9)) >= 0, VDD, 0.0)
    current = numpy.where(time < switch, -before, -after) if switch else numpy.full_like(time, -after)
    return {"time": time, "ref": ref, "fdiv": fdiv, "out": out, "vtune": numpy.zeros_like(time),
            "current": current}


def decay(time):
    return -250e-12 * math.exp(-(time - 8e-9) / 50e-9)


def test_settle_of_an_exponential():
    waves = loop_waves(decay)
    result = loop.lock_figures(waves, VDD, 8e-9)
    expected = 50e-9 * math.log(25)
    assert abs(result["settle"] - expected) <= loop.PERIOD
    assert result["first_error"] == pytest.approx(-250e-12, abs=2e-12)


def test_slower_loop_settles_later():
    fast = loop.lock_figures(loop_waves(decay), VDD, 8e-9)["settle"]
    slow = loop.lock_figures(loop_waves(lambda t: 2 * decay(t)), VDD, 8e-9)["settle"]
    assert slow - fast == pytest.approx(50e-9 * math.log(2), abs=loop.PERIOD)


def test_sign_and_edge():
    late = loop.lock_figures(loop_waves(lambda t: -decay(t)), VDD, 8e-9)
    assert late["first_error"] == pytest.approx(250e-12, abs=2e-12)


def test_power_over_locked_stretch_only():
    settle_at = 8e-9 + 50e-9 * math.log(25)
    waves = loop_waves(decay, before=5e-3, after=1e-3, switch=settle_at - 10e-9)
    result = loop.lock_figures(waves, VDD, 8e-9)
    assert result["power"] == pytest.approx(VDD * 1e-3, rel=1e-3)


def test_output_frequency():
    result = loop.lock_figures(loop_waves(decay), VDD, 8e-9)
    assert result["fout"] == pytest.approx(5e9, rel=1e-4)


def test_unlocked_output_fails():
    with pytest.raises(measure.MeasureError, match="not locked"):
        loop.lock_figures(loop_waves(decay, fout=5.1e9), VDD, 8e-9)


def test_unsettled_loop_fails():
    ringing = lambda t: 50e-12 * math.sin(2 * math.pi * t / 40e-9)
    with pytest.raises(measure.MeasureError):
        loop.lock_figures(loop_waves(ringing), VDD, 8e-9)


def test_missing_waveform_fails():
    waves = loop_waves(decay)
    del waves["fdiv"]
    with pytest.raises(measure.MeasureError, match="no fdiv"):
        loop.lock_figures(waves, VDD, 8e-9)


def test_flat_divider_fails():
    waves = loop_waves(decay)
    waves["fdiv"] = numpy.zeros_like(waves["time"])
    with pytest.raises(measure.MeasureError):
        loop.lock_figures(waves, VDD, 8e-9)


def test_pump_current_gives_unity_gain_at_crossover():
    kvco = 4e9
    current = loop.pump_current(kvco)
    omega = 2 * math.pi * loop.CROSSOVER_HZ
    resistor, c1, c2 = 6.3e3, 16e-12, 0.63e-12
    impedance = (1 + 1j * omega * resistor * c1) / (1j * omega * (c1 + c2 + 1j * omega * resistor * c1 * c2))
    gain = current * kvco * abs(impedance) / (20 * omega)
    assert gain == pytest.approx(1, rel=1e-9)
    assert current == pytest.approx(41.4e-6, rel=2e-3)
    assert loop.pump_current(2 * kvco) == pytest.approx(current / 2)


def test_pump_code_follows_the_corner_unit():
    assert loop.pump_code(41.4e-6, 0.70, 1.0) == 33
    assert loop.pump_code(41.4e-6, 0.70, 1.2) == 40
    with pytest.raises(loop.LoopError):
        loop.pump_code(100e-6, 0.70, 1.0)


def test_step_timing_puts_reference_late():
    timing = loop.step_timing(5.0e-9, 12e-12)
    assert timing["tref"] + loop.PERIOD + 12e-12 == pytest.approx(5.25e-9)
    assert timing["tref"] < timing["tclr"] < 5.0e-9
