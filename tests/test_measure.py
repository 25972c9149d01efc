"""Known-answer tests of the bench measurements."""

import numpy
import pytest

from spice import measure


def square(frequency, duty=0.5, stop=10e-9, step=1e-12, delay=0.0):
    time = numpy.arange(0.0, stop, step)
    phase = ((time - delay) * frequency) % 1.0
    return time, numpy.where(phase < duty, 0.7, 0.0)


def test_crossings_rise_and_fall_are_apart():
    time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = numpy.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert measure.crossings(time, wave, 0.25, "rise") == pytest.approx([0.25])
    assert measure.crossings(time, wave, 0.25, "fall") == pytest.approx([2.75])


def test_crossings_rejects_bad_edge_and_garbage():
    time = numpy.linspace(0, 1, 5)
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, time, 0.5, "up")
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, numpy.array([0, 1, numpy.nan, 1, 0]), 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, time[:3], 0.5)


def test_frequency_of_known_square():
    time, wave = square(4.0e9)
    assert measure.frequency(time, wave, 0.35) == pytest.approx(4.0e9, rel=1e-3)
    time, wave = square(2.0e9)
    assert measure.frequency(time, wave, 0.35, cycles=5) == pytest.approx(2.0e9, rel=1e-3)


def test_frequency_needs_edges():
    time = numpy.linspace(0, 1e-9, 100)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, numpy.zeros_like(time), 0.35)


def test_duty_cycle():
    time, wave = square(1.0e9, duty=0.3)
    assert measure.duty_cycle(time, wave, 0.35) == pytest.approx(0.3, abs=0.005)


def test_phase_errors_sign():
    reference = numpy.arange(10) * 4e-9
    late = reference + 0.25e-9
    times, errors = measure.phase_errors(reference, late, 4e-9)
    assert errors == pytest.approx(numpy.full(10, 0.25e-9))
    _, errors = measure.phase_errors(reference, reference - 0.1e-9, 4e-9)
    assert errors == pytest.approx(numpy.full(10, -0.1e-9))


def test_settle_time_finds_last_exit():
    times = numpy.arange(100) * 4e-9
    errors = 50e-12 + 250e-12 * numpy.exp(-times / 40e-9)
    settled = measure.settle_time(times, errors, 10e-12, 20)
    # 250 ps decays to 10 ps after 40 ns * ln(25) = 128.8 ns, so the sample at 132 ns
    assert settled == pytest.approx(132e-9, abs=1e-12)
    assert measure.settle_time(times, 50e-12 + 2 * (errors - 50e-12), 10e-12, 20) == pytest.approx(160e-9, abs=1e-12)
    assert measure.settle_time(times, 50e-12 - (errors - 50e-12), 10e-12, 20) == pytest.approx(132e-9, abs=1e-12)


def test_settle_time_refuses_short_hold():
    times = numpy.arange(30) * 4e-9
    errors = numpy.where(times < 100e-9, 200e-12, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times, errors, 10e-12, 20)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times[:5], errors[:5], 10e-12, 20)


def test_overlap_takes_worst_pair_in_either_order():
    bands = [(1.0, 2.0), (1.5, 2.5), (1.9, 3.0)]
    assert measure.overlap_pct(bands) == pytest.approx(50.0)
    assert measure.overlap_pct(bands[::-1]) == pytest.approx(50.0)
    assert measure.overlap_pct([(1.5, 2.5), (1.9, 3.0)]) == pytest.approx(100 * 0.6 / 1.1)
    assert measure.overlap_pct([(1.0, 2.0), (2.5, 3.0)]) == pytest.approx(-50.0)


def test_overlap_rejects_inverted_band():
    with pytest.raises(measure.MeasureError):
        measure.overlap_pct([(2.0, 1.0), (1.5, 2.5)])
    with pytest.raises(measure.MeasureError):
        measure.overlap_pct([(1.0, 2.0)])


def test_mean_power():
    time = numpy.linspace(0, 10e-9, 1001)
    voltage = numpy.full_like(time, 0.7)
    current = numpy.where(time < 5e-9, 1e-3, 3e-3)
    assert measure.mean_power(time, voltage, current, 6e-9, 10e-9) == pytest.approx(2.1e-3, rel=1e-3)
    assert measure.mean_power(time, voltage, current, 0.0, 4e-9) == pytest.approx(0.7e-3, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.mean_power(time, voltage, current, 5e-9, 20e-9)


def test_edge_counts_per_interval():
    edges = numpy.arange(0, 100) * 0.2e-9 + 0.05e-9
    marks = numpy.array([0.0, 4e-9, 8e-9, 12.2e-9])
    assert measure.edge_counts(edges, marks) == [20, 20, 21]
    assert measure.edge_counts(edges[edges != edges[30]], marks) == [20, 19, 21]


def test_edge_counts_refuses_bad_marks():
    with pytest.raises(measure.MeasureError):
        measure.edge_counts([1.0, 2.0], [0.0])
    with pytest.raises(measure.MeasureError):
        measure.edge_counts([1.0, 2.0], [3.0, 1.0])
    with pytest.raises(measure.MeasureError):
        measure.edge_counts([1.0, numpy.nan], [0.0, 3.0])


def test_cycle_charges_ignore_sharing_between_the_capacitors():
    c1, c2 = 16e-12, 0.63e-12
    time = numpy.linspace(0.0, 12e-9, 1201)
    # 5 fC lands on C2 at 2 ns and shares out to C1; then -3 fC at 6 ns
    share = lambda t, t0: numpy.where(t >= t0, 1 - numpy.exp(-(t - t0) / 3.9e-9), 0.0)
    charge = numpy.where(time >= 2e-9, 5e-15, 0.0) + numpy.where(time >= 6e-9, -3e-15, 0.0)
    on_c1 = 5e-15 * share(time, 2e-9) * c1 / (c1 + c2) - 3e-15 * share(time, 6e-9) * c1 / (c1 + c2)
    vc1 = 0.35 + on_c1 / c1
    vtune = 0.35 + (charge - on_c1) / c2
    charges = measure.cycle_charges(time, vtune, vc1, [0.0, 4e-9, 8e-9, 12e-9], c1, c2)
    assert charges == pytest.approx([5e-15, -3e-15, 0.0], abs=1e-19)
    swapped = measure.cycle_charges(time, vtune, vc1, [0.0, 4e-9, 8e-9, 12e-9], c2, c1)
    assert abs(swapped[0] - 5e-15) > 1e-15


def test_cycle_charges_refuse_bad_input():
    time = numpy.linspace(0.0, 1e-9, 11)
    flat = numpy.full_like(time, 0.3)
    with pytest.raises(measure.MeasureError):
        measure.cycle_charges(time, flat, flat, [0.0, 2e-9], 1e-12, 1e-12)
    with pytest.raises(measure.MeasureError):
        measure.cycle_charges(time, flat, flat[:5], [0.0, 1e-9], 1e-12, 1e-12)
    with pytest.raises(measure.MeasureError):
        measure.cycle_charges(time, flat, flat, [0.5e-9, 0.2e-9], 1e-12, 1e-12)
    with pytest.raises(measure.MeasureError):
        measure.cycle_charges(time, flat, flat, [0.0, 1e-9], 0.0, 1e-12)


def test_charge_failures_judge_sign_size_and_current():
    up, down = 40e-6, 20e-6
    errors = [100e-12, -100e-12, 10e-12, 50e-12, -50e-12, 100e-12]
    charges = [4.0e-15, -2.0e-15, -5e-15, -2.0e-15, -1.35e-15, 2.0e-15]
    failures = measure.charge_failures(errors, charges, up, down, 20e-12, 0.3)
    assert [index for index, _ in failures] == [3, 4, 5]
    assert "wrong sign" in failures[0][1]
    swapped = measure.charge_failures(errors, charges, down, up, 20e-12, 0.3)
    assert [index for index, _ in swapped] == [0, 1, 3, 4]


def test_charge_failures_refuse_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.charge_failures([1e-10], [1e-15, 2e-15], 1e-5, 1e-5, 2e-11, 0.3)
    with pytest.raises(measure.MeasureError):
        measure.charge_failures([numpy.nan], [1e-15], 1e-5, 1e-5, 2e-11, 0.3)
    with pytest.raises(measure.MeasureError):
        measure.charge_failures([1e-10], [1e-15], -1e-5, 1e-5, 2e-11, 0.3)


def test_charge_deviation_picks_the_worst_judged_cycle():
    up, down = 40e-6, 20e-6
    errors = [-100e-12, -50e-12, 10e-12, 50e-12, -30e-12]
    # 10%, 20%, unjudged, 5%, 40% off the pump current times the error
    charges = [-2.2e-15, -0.8e-15, 5e-15, 2.1e-15, -0.84e-15]
    deviation, cycle = measure.charge_deviation(errors, charges, up, down, 20e-12)
    assert deviation == pytest.approx(0.40)
    assert cycle == 4
    deviation, cycle = measure.charge_deviation(errors[::-1], charges[::-1], up, down, 20e-12)
    assert deviation == pytest.approx(0.40)
    assert cycle == 0
    # the currents swapped put the late cycle 47.5% off
    deviation, cycle = measure.charge_deviation(errors, charges, down, up, 20e-12)
    assert deviation == pytest.approx(1.1)
    assert cycle == 3


def test_charge_offset_fits_a_constant_error_offset():
    up, down = 30e-6, 25e-6
    errors = numpy.array([-250e-12, -180e-12, -90e-12, -40e-12, -22e-12, 5e-12, 60e-12])
    currents = numpy.where(errors > 0, up, down)
    for offset in (8e-12, -3e-12):
        charges = currents * (errors + offset)
        # the unjudged cycle's charge is garbage and must not move the fit
        charges[5] = 1e-12
        assert measure.charge_offset(errors, charges, up, down, 20e-12) == pytest.approx(offset, rel=1e-9)
        assert measure.charge_offset(errors[::-1], charges[::-1], up, down, 20e-12) == pytest.approx(offset, rel=1e-9)
    # 0.25 fC a cycle more than Icp times the error at 28.2 uA is +8.9 ps
    early = numpy.array([-100e-12, -60e-12, -30.1e-12])
    charges = 28.2e-6 * early + 0.25e-15
    assert measure.charge_offset(early, charges, 28.2e-6, 28.2e-6, 20e-12) * 1e12 == pytest.approx(8.865, abs=1e-3)


def test_charge_deviation_and_offset_refuse_bad_input():
    for function in (measure.charge_deviation, measure.charge_offset):
        with pytest.raises(measure.MeasureError):
            function([1e-10], [1e-15, 2e-15], 1e-5, 1e-5, 2e-11)
        with pytest.raises(measure.MeasureError):
            function([numpy.nan], [1e-15], 1e-5, 1e-5, 2e-11)
        with pytest.raises(measure.MeasureError):
            function([1e-10], [1e-15], 0.0, 1e-5, 2e-11)
        with pytest.raises(measure.MeasureError, match="no cycle"):
            function([1e-11, -1.5e-11], [1e-15, -1e-15], 1e-5, 1e-5, 2e-11)
        with pytest.raises(measure.MeasureError):
            function([], [], 1e-5, 1e-5, 2e-11)
