"""Tests of the random jitter estimate."""

import math

import numpy
import pytest

from benches import jitter as jitter_bench
from spice import measure
from model import jitter

PERIOD = 200e-12
CARRIER = 5e9
BAND = jitter.BAND_HZ


def known_sensitivity(phase, scale=1.0):
    """A sensitivity with a mean, a peak and a sign change, in rad/C."""
    return scale * (3e12 + 6e12 * numpy.sin(phase - 0.5))


def kicked_edges(sensitivity, times, charges, period=PERIOD, points=200):
    """Crossings of a sine whose phase jumps by h(phi) q at each kick, sampled points a cycle, and each kick's phase."""
    stop = times[-1] + 4 * period
    time = numpy.arange(0, stop, period / points)
    phase = 2 * math.pi * time / period
    kick_phases = []
    for kick, charge in zip(times, charges):
        here = numpy.interp(kick, time, phase) % (2 * math.pi)
        kick_phases.append(here)
        phase = phase + numpy.where(time >= kick, sensitivity(here) * charge, 0.0)
    wave = numpy.sin(phase)
    rises = measure.crossings(time, wave, 0.0, "rise")
    falls = measure.crossings(time, wave, 0.0, "fall")
    return rises, falls, numpy.array(kick_phases)


def extract(sensitivity, charges_seen=None):
    times, charges = jitter_bench.kick_schedule(PERIOD)
    rises, falls, phases = kicked_edges(sensitivity, times, charges)
    seen = charges if charges_seen is None else charges_seen
    found = jitter.kick_sensitivity(rises, falls, times, seen, jitter_bench.SETTLE_CYCLES * PERIOD,
                                    jitter_bench.RECOVERY_CYCLES, jitter_bench.KICK_WIDTH)
    return found, phases


def test_known_sensitivity_comes_back():
    print("-- kicks on a sine with a known sensitivity")
    (phases, found, period), truth_phases = extract(known_sensitivity)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert numpy.max(numpy.abs(numpy.angle(numpy.exp(1j * (phases - truth_phases))))) < 1e-3
    truth = known_sensitivity(truth_phases)
    assert numpy.max(numpy.abs(found - truth)) < 0.005 * numpy.max(numpy.abs(truth))


def test_twice_the_sensitivity_shows():
    print("-- a ring twice as sensitive reads twice the sensitivity")
    (_, double, _), phases = extract(lambda phase: known_sensitivity(phase, 2.0))
    truth = known_sensitivity(phases)
    assert double == pytest.approx(2 * truth, abs=0.01 * numpy.max(numpy.abs(truth)))
    assert numpy.max(numpy.abs(double - truth)) > 0.8 * numpy.max(numpy.abs(truth))


def test_charge_twice_as_large_halves_the_sensitivity():
    print("-- the same phase steps read against twice the charge")
    times, charges = jitter_bench.kick_schedule(PERIOD)
    (_, found, _), phases = extract(known_sensitivity, charges_seen=2 * charges)
    assert found == pytest.approx(known_sensitivity(phases) / 2, abs=0.01e12)


def test_sign_of_the_sensitivity():
    print("-- a kick that delays the edges reads negative")
    (_, found, _), _ = extract(lambda phase: -4e12 + 0 * phase)
    assert numpy.all(found < 0)
    assert found == pytest.approx(-4e12, rel=1e-3)


def test_no_crossings_fail():
    print("-- no edges before the first kick")
    times, charges = jitter_bench.kick_schedule(PERIOD)
    with pytest.raises(jitter.JitterError, match="0 times rising"):
        jitter.kick_sensitivity([], [], times, charges, 0.0)
    rises = numpy.arange(3e-9, 4e-9, PERIOD)
    with pytest.raises(jitter.JitterError, match="before the first kick"):
        jitter.kick_sensitivity(rises, rises + PERIOD / 2, times, charges, 0.0)


def test_not_a_number_fails():
    print("-- an edge that is not a number")
    times, charges = jitter_bench.kick_schedule(PERIOD)
    rises, falls, _ = kicked_edges(known_sensitivity, times, charges)
    rises[30] = numpy.nan
    with pytest.raises(jitter.JitterError, match="not finite"):
        jitter.kick_sensitivity(rises, falls, times, charges, 0.0)


def test_kick_without_settled_edges_fails():
    print("-- two kicks too close for the edges to settle between them")
    times = numpy.array([2e-9, 2.3e-9])
    rises = numpy.arange(0, 3e-9, PERIOD)
    falls = rises + PERIOD / 2
    with pytest.raises(jitter.JitterError, match="kick 0"):
        jitter.kick_sensitivity(rises, falls, times, numpy.full(2, 2e-15), 0.0, 2.0)


def test_too_few_kicks_fail():
    print("-- ten kicks")
    phases = numpy.linspace(0, 2 * math.pi, 10, endpoint=False)
    with pytest.raises(jitter.JitterError, match="10 kicks"):
        jitter.check_sensitivity(phases, known_sensitivity(phases))


def test_kicks_that_leave_a_gap_fail():
    print("-- 24 kicks in half a cycle")
    phases = numpy.linspace(0, math.pi, 24)
    with pytest.raises(jitter.JitterError, match="unsampled"):
        jitter.check_sensitivity(phases, known_sensitivity(phases))


def test_kick_schedule_visits_every_phase_once():
    print("-- kick schedule")
    times, charges = jitter_bench.kick_schedule(PERIOD)
    singles = (times[:-1] - times[0]) / PERIOD % 1.0
    steps = numpy.sort(numpy.round(singles * jitter_bench.KICKS)) % jitter_bench.KICKS
    assert list(steps) == list(range(jitter_bench.KICKS))
    assert numpy.min(numpy.diff(times)) >= 2.5 * PERIOD
    assert (times[-1] - times[-2]) / PERIOD == pytest.approx(jitter_bench.CHECK_CYCLES)
    assert charges[-1] == pytest.approx(2 * charges[0])


def test_kick_source_carries_the_charge():
    print("-- kick source charge")
    text = jitter_bench.kick_source([1e-9, 2e-9], [2e-15, 4e-15])
    words = text.split("pwl(")[1].replace("+", " ").replace(")", " ").split()
    values = numpy.array(words, dtype=float).reshape(-1, 2)
    middle = values[:, 0] < 1.5e-9
    assert numpy.trapezoid(values[middle, 1], values[middle, 0]) == pytest.approx(2e-15, rel=1e-6)
    assert numpy.trapezoid(values[~middle, 1], values[~middle, 0]) == pytest.approx(4e-15, rel=1e-6)
    assert text.startswith("ikick 0 xvco.n2")


def test_doubled_kick_linearity():
    print("-- the doubled kick against the single kicks")
    phases = numpy.linspace(0, 2 * math.pi, 24, endpoint=False)
    values = known_sensitivity(phases)
    run = jitter_bench.RingRun(PERIOD, phases, values, phases[5], values[5], None, None, 0.4, 0.3, 3e-3)
    assert jitter_bench.linearity_error(run) == pytest.approx(0.0, abs=1e-12)
    run.check_sensitivity = 0.5 * values[5]
    assert jitter_bench.linearity_error(run) > 0.3


def test_white_stage_noise_through_the_rms():
    print("-- constant sensitivity, white noise")
    freq = numpy.logspace(4, 8, 9)
    phases = numpy.linspace(0, 2 * math.pi, 24, endpoint=False)
    bias = numpy.linspace(0, 2 * math.pi, 16, endpoint=False)
    white = numpy.full((16, freq.size), 1e-22)
    flicker = numpy.zeros((1, 16, freq.size))
    found, flick = jitter.stage_phase_noise(freq, phases, numpy.full(24, 5e12), bias, white, flicker)
    assert found == pytest.approx(3 * 25e24 * 1e-22 / (2 * math.pi * freq) ** 2, rel=1e-9)
    assert numpy.all(flick == 0)


def test_flicker_through_the_mean_device_by_device():
    print("-- flicker of two devices on in opposite halves of the cycle")
    freq = numpy.logspace(4, 8, 9)
    phases = numpy.linspace(0, 2 * math.pi, 48, endpoint=False)
    bias = numpy.linspace(0, 2 * math.pi, 64, endpoint=False)
    amplitude = 1e-11 * numpy.ones(freq.size)
    first = numpy.outer((1 + numpy.cos(bias)) / 2, amplitude)
    second = numpy.outer((1 - numpy.cos(bias)) / 2, amplitude)
    white = numpy.zeros((64, freq.size))
    _, found = jitter.stage_phase_noise(freq, phases, 4e12 * numpy.cos(phases), bias, white,
                                        numpy.array([first, second]))
    expected = 3 * 2 * (4e12 * 1e-11 / 4) ** 2 / (2 * math.pi * freq) ** 2
    assert found == pytest.approx(expected, rel=0.01)

    # Taken together the two devices would cancel, which the device-wise sum must not do.
    _, together = jitter.stage_phase_noise(freq, phases, 4e12 * numpy.cos(phases), bias, white,
                                           numpy.array([first + second]))
    assert numpy.all(together < 1e-3 * found)


def test_stage_noise_of_the_wrong_shape_fails():
    print("-- white noise with a bias point missing")
    freq = numpy.logspace(4, 8, 9)
    phases = numpy.linspace(0, 2 * math.pi, 24, endpoint=False)
    bias = numpy.linspace(0, 2 * math.pi, 16, endpoint=False)
    with pytest.raises(jitter.JitterError, match="shape"):
        jitter.stage_phase_noise(freq, phases, numpy.ones(24), bias, numpy.ones((15, 9)), numpy.ones((1, 16, 9)))


def test_flat_phase_noise_integrates():
    print("-- flat L over the band")
    freq = numpy.logspace(4, math.log10(125e6), 50)
    found = jitter.rms_jitter_s(freq, numpy.full(freq.size, 1e-12), CARRIER)
    expected = math.sqrt(2 * 1e-12 * (BAND[1] - BAND[0])) / (2 * math.pi * CARRIER)
    assert found == pytest.approx(expected, rel=1e-9)


def test_inverse_square_phase_noise_integrates():
    print("-- L = a / f^2, clipped to the band from a wider spectrum")
    freq = numpy.logspace(3, 9, 31)
    found = jitter.rms_jitter_s(freq, 1e-2 / freq ** 2, CARRIER)
    expected = math.sqrt(2 * 1e-2 * (1 / BAND[0] - 1 / BAND[1])) / (2 * math.pi * CARRIER)
    assert found == pytest.approx(expected, rel=1e-9)


def test_inverse_frequency_phase_noise_integrates():
    print("-- L = a / f")
    freq = numpy.logspace(4, math.log10(125e6), 7)
    found = jitter.integrated_ssb(freq, 1e-6 / freq)
    assert found == pytest.approx(1e-6 * math.log(BAND[1] / BAND[0]), rel=1e-9)


def test_a_spectrum_short_of_the_band_fails():
    print("-- spectrum from 100 kHz")
    freq = numpy.logspace(5, 9, 20)
    with pytest.raises(jitter.JitterError, match="spans"):
        jitter.rms_jitter_s(freq, numpy.full(freq.size, 1e-12), CARRIER)


def test_a_garbled_spectrum_fails():
    print("-- spectrum holding NaN")
    freq = numpy.logspace(4, 9, 20)
    ssb = numpy.full(freq.size, 1e-12)
    ssb[4] = numpy.nan
    with pytest.raises(jitter.JitterError, match="not finite"):
        jitter.rms_jitter_s(freq, ssb, CARRIER)


def test_loop_shapes():
    print("-- loop transfer functions at the ends of the band")
    gain = jitter.loop_gain(numpy.array([1e3, 1e9]), 30e-6, 5e9, 20, 6.3e3, 16e-12, 0.63e-12)
    assert jitter.high_pass(gain)[0] < 1e-6
    assert jitter.high_pass(gain)[1] == pytest.approx(1.0, rel=0.01)
    assert jitter.low_pass(gain, 20)[0] == pytest.approx(400, rel=1e-3)
    assert jitter.low_pass(gain, 20)[1] < 1e-3


def test_pump_noise_scales_white_and_flicker_apart():
    print("-- pump on 2% of the period")
    assert jitter.pump_current_noise(numpy.array([1e-22]), numpy.array([0.0]), 0.02)[0] == pytest.approx(2e-24)
    assert jitter.pump_current_noise(numpy.array([0.0]), numpy.array([1e-22]), 0.02)[0] == pytest.approx(4e-26)
    with pytest.raises(jitter.JitterError, match="on fraction"):
        jitter.pump_current_noise(numpy.array([1e-22]), numpy.array([0.0]), 0.0)


def test_parts_add_up_to_the_total():
    print("-- independent sources add in power")
    freq = jitter_bench.analysis_grid()
    setting = {"n": 20, "band": 4, "code": 25, "vtune": 0.44}
    loop = {"icp_a": 31e-6, "kvco_hz_per_v": 5e9, "r": 6.3e3, "c1": 16e-12, "c2": 0.63e-12}
    result = jitter.estimate(freq, setting, loop, 400 / freq ** 2, 1e9 / freq ** 3, 1800 / freq ** 2,
                             numpy.full(freq.size, 1e-24), 25.0)
    assert result.carrier_hz == pytest.approx(5e9)
    assert result.total_s ** 2 == pytest.approx(sum(value ** 2 for value in result.jitter_s.values()), rel=1e-6)
    assert set(result.jitter_s) == set(jitter.SOURCES)
    reference = jitter.rms_jitter_s(freq, result.ssb["reference"], 5e9)
    assert result.jitter_s["reference"] == pytest.approx(reference)
    assert result.ring_ssb == pytest.approx((2200 / freq ** 2 + 1e9 / freq ** 3) / 2)


def estimate_with_total(n, total):
    return jitter.Estimate(n=n, band=0, code=0, vtune=0.4, carrier_hz=n * 250e6, freq=None, ssb={}, total_s=total)


def test_worst_of_twelve_and_twenty_in_both_orders():
    print("-- worst of N = 12 and 20")
    low, high = estimate_with_total(12, 1.1e-12), estimate_with_total(20, 1.4e-12)
    assert jitter.worst([low, high]).n == 20
    assert jitter.worst([high, low]).n == 20
    low, high = estimate_with_total(12, 1.6e-12), estimate_with_total(20, 1.4e-12)
    assert jitter.worst([low, high]).n == 12
    assert jitter.worst([high, low]).n == 12


def test_worst_of_nothing_or_an_unfinished_estimate_fails():
    print("-- worst of no estimate, or of one without a total")
    with pytest.raises(jitter.JitterError, match="no jitter estimate"):
        jitter.worst([])
    with pytest.raises(jitter.JitterError, match="N = 12"):
        jitter.worst([estimate_with_total(12, None), estimate_with_total(20, 1e-12)])
    with pytest.raises(jitter.JitterError, match="N = 20"):
        jitter.worst([estimate_with_total(12, 1e-12), estimate_with_total(20, float("nan"))])


RAW = """Title: * test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_n.x.n1\tvoltage-density
\t2\tonoise_n.x.n1_1overf\tvoltage-density
\t3\tonoise_spectrum\tvoltage-density
Values:
 0\t1e4
\t5e-12
\t3e-12
\t5e-12

 1\t1e9
\t4e-12
\t0.1e-12
\t4e-12
"""


def test_noise_raw_file_is_read(tmp_path):
    print("-- ASCII noise raw file")
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    frequency, total, flicker = jitter_bench.read_noise_raw(path)
    assert list(frequency) == [1e4, 1e9]
    assert list(total) == [5e-12, 4e-12]
    assert list(flicker) == ["onoise_n.x.n1"]
    white, flicker_power = jitter_bench.split_noise(total, flicker)
    assert white[0] == pytest.approx(16e-24)
    assert flicker_power[0] == pytest.approx(9e-24)


def test_missing_or_garbled_raw_file_fails(tmp_path):
    print("-- missing, cut short and flicker-less raw files")
    with pytest.raises(measure.MeasureError, match="missing"):
        jitter_bench.read_noise_raw(tmp_path / "none.raw")
    path = tmp_path / "short.raw"
    path.write_text(RAW[:-15])
    with pytest.raises(measure.MeasureError, match="values"):
        jitter_bench.read_noise_raw(path)
    path.write_text(RAW.replace("_1overf", "_id"))
    with pytest.raises(measure.MeasureError, match="flicker"):
        jitter_bench.read_noise_raw(path)
    path.write_text(RAW.replace("Values:", "Numbers:"))
    with pytest.raises(measure.MeasureError, match="garbled"):
        jitter_bench.read_noise_raw(path)


def test_current_spectrum_extends_down_as_flicker_or_steeper():
    print("-- extending the current-path spectrum to 10 kHz")
    frequency = numpy.logspace(5, 9, 81)
    flat, found = jitter_bench.extend_down(frequency, numpy.full(frequency.size, 2e-11), 1e4)
    assert flat[0] == pytest.approx(1e4)
    assert found[0] == pytest.approx(2e-11 * math.sqrt(10), rel=1e-9)
    _, steep = jitter_bench.extend_down(frequency, 2e-11 * (1e5 / frequency), 1e4)
    assert steep[0] == pytest.approx(2e-11 * 10, rel=1e-6)


def test_spectrum_short_of_the_grid_fails():
    print("-- a spectrum that stops below 125 MHz")
    frequency = numpy.logspace(4, 7, 31)
    with pytest.raises(measure.MeasureError, match="does not cover"):
        jitter_bench.on_grid(frequency, numpy.ones(31), jitter_bench.analysis_grid())


def test_bias_points_of_one_cycle():
    print("-- bias points at 16 phases of a cycle")
    time = numpy.linspace(0, 1e-9, 1001)
    waves = {"time": time}
    for index, name in enumerate(("n1", "n2", "n3", "vp", "ib")):
        waves[name] = numpy.sin(2 * math.pi * time / PERIOD + index)
    phases, points = jitter_bench.bias_points(waves, 400e-12, PERIOD)
    assert len(points) == jitter_bench.BIAS_POINTS
    assert phases[4] == pytest.approx(math.pi / 2)
    assert points[4]["n1"] == pytest.approx(1.0, abs=1e-3)
    assert points[4]["n2"] == pytest.approx(math.cos(1.0), abs=1e-3)


def finished_estimate(n, total, ring_dbc=-100.0, ring_power_w=1e-3, supply_power_w=2e-3):
    """An estimate with a flat free-running ring spectrum at ring_dbc and the given powers."""
    result = estimate_with_total(n, total)
    result.freq = jitter_bench.analysis_grid()
    result.ring_ssb = numpy.full(result.freq.size, 10 ** (ring_dbc / 10))
    result.ring_hz, result.ring_power_w, result.supply_power_w = n * 250e6, ring_power_w, supply_power_w
    result.jitter_s = {name: total / 3 for name in jitter.SOURCES}
    return result


def test_figures_name_every_part():
    print("-- figure names")
    found = jitter_bench.figures([finished_estimate(12, 1.1e-12), finished_estimate(20, 1.3e-12)], 25.0)
    assert found["jitter_ps"] == pytest.approx(1.3)
    assert found["jitter_n"] == 20
    assert {"jitter_ring_ps", "jitter_flicker_ps", "jitter_bias_ps", "jitter_pump_ps", "jitter_filter_ps",
            "jitter_ref_ps", "ring_pn_1mhz_dbc", "ring_fom_db", "ring_fom_bound_db", "jitter_fom_db"} <= set(found)


def test_ring_phase_noise_is_read_at_one_megahertz():
    print("-- L at 1 MHz on a 1/f^2 spectrum")
    freq = numpy.array([1e5, 3e5, 2e6, 1e7])
    assert jitter.ssb_dbc(freq, 1e-2 / freq ** 2) == pytest.approx(-140.0, abs=1e-9)
    assert jitter.ssb_dbc(freq, numpy.full(4, 1e-11)) == pytest.approx(-110.0, abs=1e-9)
    with pytest.raises(jitter.JitterError, match=r"not 1e\+06 Hz"):
        jitter.ssb_dbc(freq[2:], 1e-2 / freq[2:] ** 2)
    with pytest.raises(jitter.JitterError, match="positive"):
        jitter.ssb_dbc(freq, numpy.array([1e-11, 0.0, 1e-11, 1e-11]))
    with pytest.raises(jitter.JitterError, match="not finite"):
        jitter.ssb_dbc(freq, numpy.array([1e-11, numpy.nan, 1e-11, 1e-11]))


def test_oscillator_figure_of_merit():
    print("-- FoM of -100 dBc/Hz at 1 MHz from 5 GHz on 1 mW, then 2 mW")
    assert jitter.oscillator_fom_db(-100.0, 5e9, 1e-3) == pytest.approx(100 + 20 * math.log10(5000), abs=1e-9)
    assert jitter.oscillator_fom_db(-100.0, 5e9, 1e-3) == pytest.approx(173.979, abs=1e-3)
    doubled = jitter.oscillator_fom_db(-100.0, 5e9, 1e-3) - jitter.oscillator_fom_db(-100.0, 5e9, 2e-3)
    assert doubled == pytest.approx(3.0103, abs=1e-4)
    assert jitter.oscillator_fom_db(-103.0, 5e9, 1e-3) == pytest.approx(176.979, abs=1e-3)
    assert jitter.oscillator_fom_db(-100.0, 2.5e9, 1e-3) == pytest.approx(173.979 - 6.0206, abs=1e-3)
    for bad in ((-100.0, 5e9, 0.0), (-100.0, 5e9, -1e-3), (-100.0, 0.0, 1e-3), (float("nan"), 5e9, 1e-3),
                (-100.0, 5e9, None)):
        with pytest.raises(jitter.JitterError):
            jitter.oscillator_fom_db(*bad)


def test_thermal_bound_of_a_three_stage_ring():
    print("-- thermal bound at 25, 125 and -40 C")
    assert jitter.ring_fom_bound_db(25.0) == pytest.approx(165.20, abs=0.01)
    assert jitter.ring_fom_bound_db(125.0) == pytest.approx(165.20 - 10 * math.log10(398.15 / 298.15), abs=0.01)
    assert jitter.ring_fom_bound_db(-40.0) > jitter.ring_fom_bound_db(25.0) > jitter.ring_fom_bound_db(125.0)

    # a ring exactly at the floor has the bound as its FoM
    power, carrier, temp = 1.7e-3, 5e9, 25.0
    floor = 7.33 * jitter.BOLTZMANN * (temp + 273.15) / power * (carrier / 1e6) ** 2
    assert jitter.oscillator_fom_db(10 * math.log10(floor), carrier, power) == pytest.approx(
        jitter.ring_fom_bound_db(temp), abs=1e-9)
    with pytest.raises(jitter.JitterError, match="not physical"):
        jitter.ring_fom_bound_db(-300.0)


def test_jitter_figure_of_merit():
    print("-- jitter FoM of 1 ps on 1 mW, then 2 mW and 2 ps")
    assert jitter.jitter_fom_db(1e-12, 1e-3) == pytest.approx(-240.0, abs=1e-9)
    assert jitter.jitter_fom_db(1e-12, 2e-3) - jitter.jitter_fom_db(1e-12, 1e-3) == pytest.approx(3.0103, abs=1e-4)
    assert jitter.jitter_fom_db(2e-12, 1e-3) - jitter.jitter_fom_db(1e-12, 1e-3) == pytest.approx(6.0206, abs=1e-4)
    for bad in ((0.0, 1e-3), (1e-12, 0.0), (float("nan"), 1e-3), (1e-12, None)):
        with pytest.raises(jitter.JitterError):
            jitter.jitter_fom_db(*bad)


def test_figures_of_merit_come_from_the_worst_trim_at_twenty():
    print("-- figures of merit at N = 20, worst pump code, in both orders")
    quiet = finished_estimate(20, 1.0e-12, ring_dbc=-90.0)
    noisy = finished_estimate(20, 1.2e-12, ring_dbc=-95.0, ring_power_w=2e-3, supply_power_w=4e-3)
    low = finished_estimate(12, 1.5e-12, ring_dbc=-80.0)
    for order in ([quiet, noisy, low], [low, noisy, quiet]):
        found = jitter_bench.figures(order, 25.0)
        assert found["jitter_n"] == 12
        assert found["ring_pn_1mhz_dbc"] == pytest.approx(-95.0, abs=1e-9)
        assert found["ring_fom_db"] == pytest.approx(95 + 20 * math.log10(5000) - 10 * math.log10(2), abs=1e-9)
        assert found["jitter_fom_db"] == pytest.approx(10 * math.log10(1.44e-24 * 4), abs=1e-9)
        assert found["ring_fom_bound_db"] == pytest.approx(165.20, abs=0.01)
    with pytest.raises(jitter.JitterError, match="N = 20"):
        jitter_bench.figures([low], 25.0)


def test_ring_powers_of_a_run():
    print("-- ring power without the buffer, supply power with the buffer and bias cell")
    run = jitter_bench.RingRun(period=200e-12, kick_phases=None, sensitivity=None, check_phase=0.0,
                               check_sensitivity=0.0, bias_phases=None, bias=[], vp=0.5, ib=0.4, supply_a=3e-3,
                               buffer_a=0.5e-3, bias_a=0.2e-3, vdd=0.7)
    assert run.ring_power_w == pytest.approx(1.75e-3)
    assert run.supply_power_w == pytest.approx(2.24e-3)


def test_trims_that_share_a_band_share_the_ring_runs(tmp_path, monkeypatch):
    print("-- two pump codes at N = 12 and one at N = 20")
    rings, pumps = [], []
    monkeypatch.setattr(jitter_bench.spice, "prepare", lambda *args, **kwargs: None)
    monkeypatch.setattr(jitter_bench, "ring_sources", lambda folder, corner, n, band, vtune: rings.append((n, band)) or
                        jitter_bench.RingSources(n, band, vtune, None, None, None))
    monkeypatch.setattr(jitter_bench, "estimate", lambda folder, corner, fit, ring, code, vtune: pumps.append(
        (ring.n, code)) or estimate_with_total(ring.n, 1e-12 * code))
    settings = {(20, 4, 25): 0.4386, (12, 12, 24): 0.4070, (12, 12, 23): 0.4071}
    found = jitter_bench.estimates(tmp_path, "tt", None, settings)
    assert rings == [(12, 12), (20, 4)]
    assert pumps == [(12, 23), (12, 24), (20, 25)]
    assert jitter.worst(found).total_s == pytest.approx(25e-12)
    with pytest.raises(jitter.JitterError, match="no trimmed setting"):
        jitter_bench.estimates(tmp_path, "tt", None, {})


def test_model_bench_gives_no_jitter_when_a_step_fails(monkeypatch):
    print("-- the model bench's estimate after a failed run and after a failed step")
    from benches import model

    results = [{"mode": "new", "n": 12, "outcome": "pass", "summary": {"n": 12, "band": 12, "icp": 23, "vtune": 0.407}},
               {"mode": "new", "n": 20, "outcome": "fail", "summary": {}}]
    assert model.jitter_estimate("folder", "tt", None, results) is None

    def broken(folder, corner, fit, settings):
        raise jitter.JitterError("no crossings")

    monkeypatch.setattr(jitter_bench, "estimates", broken)
    results[1] = {"mode": "new", "n": 20, "outcome": "pass", "summary": {"n": 20, "band": 4, "icp": 25, "vtune": 0.44}}
    assert model.jitter_estimate("folder", "tt", None, results) is None
    monkeypatch.setattr(jitter_bench, "estimates", lambda folder, corner, fit, settings: [
        estimate_with_total(n, 1e-12 * n) for (n, _, _) in settings])
    assert jitter.worst(model.jitter_estimate("folder", "tt", None, results)).n == 20


def stage_runs(monkeypatch, currents):
    """Replace the stage deck's run with one that returns the given currents in turn, and log the options."""
    seen = []

    def run(deck, folder, params, name, expect):
        seen.append((folder / "stage_options.spice").read_text())
        return {"idc": currents[len(seen) - 1], "points": 51.0}

    monkeypatch.setattr(jitter_bench.spice, "run", run)
    return seen


def test_stage_run_solves_again_past_the_limit(tmp_path, monkeypatch):
    seen = stage_runs(monkeypatch, [3.7e45, -1.5e-3])
    figures = jitter_bench.stage_run(tmp_path, {}, 10, 20e-3)
    assert figures["idc"] == -1.5e-3
    assert len(seen) == 2 and "noopiter" not in seen[0] and "noopiter" in seen[1]


def test_stage_run_keeps_a_physical_first_solve(tmp_path, monkeypatch):
    seen = stage_runs(monkeypatch, [2e-3, 1.0])
    assert jitter_bench.stage_run(tmp_path, {}, 0, 20e-3)["idc"] == 2e-3
    assert len(seen) == 1


def test_stage_run_without_a_physical_solve_fails(tmp_path, monkeypatch):
    stage_runs(monkeypatch, [-3.7e45, 0.5])
    with pytest.raises(measure.MeasureError):
        jitter_bench.stage_run(tmp_path, {}, 3, 20e-3)
