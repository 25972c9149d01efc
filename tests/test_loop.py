"""Tests of the loop bench's measurements."""

import math

import numpy
import pytest
from scipy.linalg import expm

from benches import loop
from spice import measure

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
            "vc1": numpy.zeros_like(time), "current": current}


def decay(time):
    return -250e-12 * math.exp(-(time - 8e-9) / 50e-9)


# Whole run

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


def test_settled_value_is_the_mean_of_the_last_cycles():
    result = loop.lock_figures(loop_waves(lambda t: decay(t) - 7e-12), VDD, 8e-9)
    assert result["final_error"] == pytest.approx(-7e-12, abs=0.5e-12)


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


# Run A

def fitted_waves(error_of, freq_ghz=5.0, stop=400e-9):
    waves = loop_waves(error_of, stop=stop)
    waves["freq"] = numpy.full_like(waves["time"], freq_ghz)
    return waves


def test_run_a_figures():
    result = loop.fitted_figures(fitted_waves(decay), VDD, 8e-9)
    assert abs(result["settle"] - 50e-9 * math.log(25)) <= loop.PERIOD
    assert result["errors"][:3] == pytest.approx([decay(8e-9 + k * loop.PERIOD) for k in range(3)], abs=1e-12)


def test_run_a_off_frequency_fails():
    with pytest.raises(measure.MeasureError, match="not locked"):
        loop.fitted_figures(fitted_waves(decay, freq_ghz=5.02), VDD, 8e-9)
    waves = fitted_waves(decay)
    del waves["freq"]
    with pytest.raises(measure.MeasureError, match="no freq"):
        loop.fitted_figures(waves, VDD, 8e-9)


def test_missing_cycle_fails():
    waves = loop_waves(decay)
    time = waves["time"]
    waves["fdiv"] = numpy.where((time > 40e-9) & (time < 45e-9), 0.0, waves["fdiv"])
    with pytest.raises(measure.MeasureError, match="slipped"):
        loop.step_errors(waves, VDD, 8e-9)


# Run B

def filter_matrix(c1, c2, resistor):
    """d/dt of (vc1, vtune) for the filter alone."""
    return numpy.array([[-1 / (resistor * c1), 1 / (resistor * c1)], [1 / (resistor * c2), -1 / (resistor * c2)]])


def run_b_waves(errors, up, down, ring_counts=None, c1=16e-12, c2=0.63e-12, resistor=6.3e3, step=2e-12,
                start=8e-9, current=1.5e-3):
    """A run B record: each comparison delivers up (or down) times its error into C2 as a 100 ps pulse,
    and the filter shares the charge out through R; the ring runs at 20 edges a divider period."""
    period = loop.PERIOD
    stop = start + (len(errors) + 0.5) * period
    time = numpy.arange(0.0, stop, step)
    reference = start + period * numpy.arange(len(errors) + 1)
    divided = reference[:len(errors)] + numpy.asarray(errors)
    divided = numpy.append(divided, reference[-1] + errors[-1])
    samples = 50
    injection = numpy.zeros_like(time)
    for edge, error in zip(reference, errors):
        first = int(numpy.searchsorted(time, edge))
        injection[first:first + samples] = (up if error > 0 else down) * error / (samples * step)
    matrix = filter_matrix(c1, c2, resistor)
    propagate = expm(matrix * step)
    state = numpy.array([0.35, 0.35])
    vc1, vtune = [], []
    for value in injection:
        vc1.append(state[0])
        vtune.append(state[1])
        state = propagate @ state + numpy.array([0.0, value * step / c2])
    _, ref = square(reference, period / 2, stop, step)
    _, fdiv = square(divided, period / 4, stop, step)
    counts = ring_counts or [20] * len(errors)
    ring = []
    for index, count in enumerate(counts):
        ring.extend(divided[index] + 5e-12 + (divided[index + 1] - divided[index]) * numpy.arange(count) / count)
    _, out = square(ring, 0.1e-9, stop, step)
    return {"time": time, "ref": ref, "fdiv": fdiv, "out": out, "vtune": numpy.array(vtune),
            "vc1": numpy.array(vc1), "current": numpy.full_like(time, -current)}


ERRORS = [-250e-12, -200e-12, -140e-12, -80e-12, -30e-12, 10e-12, 35e-12, 40e-12, 30e-12, 15e-12]


def test_run_b_charges_and_counts():
    up, down = 31e-6, 29e-6
    waves = run_b_waves(ERRORS, up, down)
    result = loop.cycle_figures(waves, VDD, 8e-9, 20, 16e-12, 0.63e-12, up, down)
    expected = [(up if error > 0 else down) * error for error in ERRORS]
    assert result["charges"] == pytest.approx(expected, rel=0.02, abs=0.02e-15)
    assert result["errors"] == pytest.approx(ERRORS, abs=0.5e-12)
    assert result["counts"] == [20] * 10
    assert result["count_errors"] == 0
    assert result["charge_errors"] == 0
    assert result["charge_deviation"] < 0.02
    assert abs(result["charge_offset"]) < 0.5e-12
    assert result["power"] == pytest.approx(VDD * 1.5e-3, rel=1e-6)


def test_run_b_shows_a_constant_charge_offset():
    up = down = 30e-6
    waves = run_b_waves(ERRORS, up, down)
    extra = 0.24e-15
    # add a constant 0.24 fC into C2 right after each reference edge
    step = waves["time"][1] - waves["time"][0]
    kick = numpy.zeros_like(waves["time"])
    for edge in 8e-9 + loop.PERIOD * numpy.arange(len(ERRORS)):
        kick[waves["time"] >= edge + 0.3e-9] += extra
    shifted = dict(waves, vtune=waves["vtune"] + kick / 0.63e-12)
    result = loop.cycle_figures(shifted, VDD, 8e-9, 20, 16e-12, 0.63e-12, up, down)
    assert result["charge_offset"] == pytest.approx(extra / up, rel=0.1)
    assert result["charge_deviation"] == pytest.approx(extra / (up * 30e-12), rel=0.1)
    assert result["charge_worst_cycle"] in (4, 8)
    assert result["charge_errors"] == 0


def test_run_b_swapped_capacitors_fail():
    up = down = 30e-6
    waves = run_b_waves(ERRORS, up, down)
    result = loop.cycle_figures(waves, VDD, 8e-9, 20, 0.63e-12, 16e-12, up, down)
    assert result["charge_errors"] > 0


def test_run_b_wrong_sign_and_size_are_counted():
    up = down = 30e-6
    errors = list(ERRORS)
    waves = run_b_waves(errors, up, down)
    result = loop.cycle_figures(waves, VDD, 8e-9, 20, 16e-12, 0.63e-12, 2 * up, down)
    late = [index for index, error in enumerate(errors) if error > 20e-12]
    assert [index for index, _ in result["charge_failures"]] == late
    result = loop.cycle_figures(waves, VDD, 8e-9, 20, 16e-12, 0.63e-12, up, down / 2)
    early = [index for index, error in enumerate(errors) if error < -20e-12]
    assert [index for index, _ in result["charge_failures"]] == early


def test_run_b_counts_a_wrong_divide_ratio():
    counts = [20, 20, 21, 20, 19, 20, 20, 20, 20, 20]
    waves = run_b_waves(ERRORS, 30e-6, 30e-6, ring_counts=counts)
    result = loop.cycle_figures(waves, VDD, 8e-9, 20, 16e-12, 0.63e-12, 30e-6, 30e-6)
    assert result["counts"] == counts
    assert result["count_errors"] == 2


def test_run_b_needs_the_last_period_closed():
    waves = run_b_waves(ERRORS, 30e-6, 30e-6)
    keep = waves["time"] < 8e-9 + 9.8 * loop.PERIOD
    short = {key: value[keep] for key, value in waves.items()}
    with pytest.raises(measure.MeasureError):
        loop.cycle_figures(short, VDD, 8e-9, 20, 16e-12, 0.63e-12, 30e-6, 30e-6)


def test_run_b_missing_node_fails():
    waves = run_b_waves(ERRORS, 30e-6, 30e-6)
    del waves["vc1"]
    with pytest.raises(measure.MeasureError, match="no vc1"):
        loop.cycle_figures(waves, VDD, 8e-9, 20, 16e-12, 0.63e-12, 30e-6, 30e-6)


# Whole run's settled cycles

SETTLED = ERRORS + [-4e-12] * 30


def settled_run(offset, up=30e-6):
    """A whole run that settles at -4 ps, with a constant charge of up times offset added to each
    settled cycle's comparison."""
    waves = run_b_waves(SETTLED, up, up)
    step = waves["time"][1] - waves["time"][0]
    kick = numpy.zeros_like(waves["time"])
    for edge in 8e-9 + loop.PERIOD * numpy.arange(len(ERRORS), len(SETTLED)):
        kick[waves["time"] >= edge + 0.3e-9] += up * offset
    return dict(waves, vtune=waves["vtune"] + kick / 0.63e-12)


def test_settled_offset_fits_only_the_settled_cycles():
    up = 30e-6
    waves = settled_run(3e-12, up)
    result = loop.lock_figures(waves, VDD, 8e-9)
    assert result["settled_at"] == pytest.approx(8e-9 + len(ERRORS) * loop.PERIOD, abs=0.1e-9)
    offset, count = loop.settled_offset(waves, result["times"], result["errors"], result["settled_at"],
                                        16e-12, 0.63e-12, up, up)
    assert count == len(SETTLED) - len(ERRORS)
    assert offset == pytest.approx(3e-12, abs=0.1e-12)


def test_settled_offset_of_a_balanced_lock_is_minus_the_error():
    up = 30e-6
    waves = settled_run(4e-12, up)
    result = loop.lock_figures(waves, VDD, 8e-9)
    offset, _ = loop.settled_offset(waves, result["times"], result["errors"], result["settled_at"],
                                    16e-12, 0.63e-12, up, up)
    assert offset == pytest.approx(-result["final_error"], abs=0.1e-12)


def test_settled_offset_needs_a_settled_cycle_and_vc1():
    waves = settled_run(4e-12)
    result = loop.lock_figures(waves, VDD, 8e-9)
    with pytest.raises(measure.MeasureError, match="no settled cycle"):
        loop.settled_offset(waves, result["times"], result["errors"], waves["time"][-1], 16e-12, 0.63e-12,
                            30e-6, 30e-6)
    del waves["vc1"]
    with pytest.raises(measure.MeasureError, match="no vc1"):
        loop.settled_offset(waves, result["times"], result["errors"], result["settled_at"], 16e-12, 0.63e-12,
                            30e-6, 30e-6)


# Model comparisons

def sampled_loop(gain=1.0, cycles=80, step=-250e-12, kvco=5.3e9, divide=20, offset=-2e-12):
    """Per-cycle phase error of a charge-pump loop: each comparison puts Icp times its error (less the
    static offset) on C2, the filter is solved exactly over the period, and the ring's extra phase
    moves the next divider edge. gain scales Icp from its 8 MHz value."""
    icp = gain * loop.pump_current(kvco)
    c1, c2, resistor = loop.C1, loop.C2, loop.RESISTOR
    matrix = numpy.zeros((3, 3))
    matrix[:2, :2] = filter_matrix(c1, c2, resistor)
    matrix[2, 1] = 1.0
    propagate = expm(matrix * loop.PERIOD)
    state = numpy.zeros(3)
    error = step
    errors = []
    for _ in range(cycles):
        errors.append(error)
        state[1] += icp * (error - offset) / c2
        state[2] = 0.0
        state = propagate @ state
        error -= kvco * state[2] / (divide * loop.REFERENCE_HZ)
    return numpy.array(errors)


def test_sampled_loop_settles_to_its_offset():
    errors = sampled_loop(cycles=250)
    assert errors[0] == pytest.approx(-250e-12)
    assert errors[-1] == pytest.approx(-2e-12, abs=0.1e-12)


def test_agreement_of_equal_responses():
    errors = sampled_loop()
    assert loop.model_error_pct(errors, errors) == pytest.approx(0.0, abs=1e-9)


def test_doubled_gain_fails_agreement_in_both_orders():
    nominal, doubled = sampled_loop(), sampled_loop(gain=2.0)
    model_high = loop.model_error_pct(doubled, nominal)
    model_low = loop.model_error_pct(nominal, doubled)
    assert model_high > 20
    assert model_low > 20
    assert 30 < model_high < 60


def test_agreement_refuses_short_or_garbled_responses():
    errors = sampled_loop()
    with pytest.raises(ValueError):
        loop.model_error_pct(errors[:30], errors)
    garbled = errors.copy()
    garbled[5] = numpy.nan
    with pytest.raises(ValueError):
        loop.model_error_pct(errors, garbled)


def test_gain_fit_finds_a_gain_error_in_ten_cycles():
    model = sampled_loop()
    assert loop.gain_error_pct(model, model[:10]) < 2
    assert loop.gain_error_pct(model, sampled_loop(gain=1.05)[:10]) < 10


def test_gain_error_of_1_3_fails_in_both_orders():
    model = sampled_loop()
    assert loop.gain_error_pct(model, sampled_loop(gain=1.3)[:10]) > 10
    assert loop.gain_error_pct(model, sampled_loop(gain=1 / 1.3)[:10]) > 10
    assert loop.gain_error_pct(sampled_loop(gain=1.3), model[:10]) > 10


def test_gain_fit_refuses_a_garbled_run():
    model = sampled_loop()
    run = model[:10].copy()
    run[3] = numpy.inf
    with pytest.raises(ValueError):
        loop.gain_error_pct(model, run)
    with pytest.raises(ValueError):
        loop.gain_error_pct(model, run[:2])


# Decks

class LinearRing:
    def __init__(self, slope=5e9, levels=(0.0, 0.70)):
        self.slope = slope
        self.ring_vtune = list(levels)

    def ring_hz(self, code, vtune):
        return 5e9 + self.slope * (vtune - 0.35) - 0.3e9 * code


def test_ring_table_is_centred_on_the_preset():
    text = loop.table_text(LinearRing(), 3, 0.35)
    pairs = text.split("pwl(v(vtune,vss),")[1].split(")")[0]
    values = [float(item) for item in pairs.replace("\n+ ,", ",").split(",")]
    volts, ghz = values[0::2], values[1::2]
    middle = len(volts) // 2
    assert volts[middle] == pytest.approx(0.35)
    assert ghz[middle] == pytest.approx(5.0 - 0.9)
    assert (ghz[-1] - ghz[0]) / (volts[-1] - volts[0]) == pytest.approx(5.0, rel=1e-6)


def test_ring_table_stays_inside_the_fit():
    ring = LinearRing(levels=(0.20, 0.275, 0.35, 0.425, 0.50, 0.665))
    text = loop.table_text(ring, 3, 0.2851)
    pairs = text.split("pwl(v(vtune,vss),")[1].split(")")[0]
    volts = [float(item) for item in pairs.replace("\n+ ,", ",").split(",")][0::2]
    assert volts[0] >= 0.20 - 1e-9
    assert volts[0] == pytest.approx(0.2011, abs=1e-4)
    assert volts[-1] == pytest.approx(0.3851, abs=1e-4)
    with pytest.raises(loop.LoopError, match="ends"):
        loop.table_text(ring, 3, 0.22)


def test_ring_table_refuses_a_falling_band():
    with pytest.raises(loop.LoopError):
        loop.table_text(LinearRing(slope=-5e9), 3, 0.35)


def test_fitted_top_replaces_ring_and_divider():
    text = loop.fitted_top(loop.TOP.read_text())
    for block in loop.REPLACED:
        assert f" {block}\n" not in text
    for block in ("crebs_bias", "crebs_pfd", "crebs_cp", "crebs_hold", "crebs_lf"):
        assert f" {block}\n" in text
    assert "crebs_ringdiv_model" in text
    with pytest.raises(loop.LoopError, match="crebs_presc"):
        loop.fitted_top(text.replace("crebs_ringdiv_model", "x") + "xpresc a b crebs_vco\n")


# Loop equations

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
