"""Measurements of the spur bench."""

import copy
import math
from pathlib import Path

import numpy
import pytest

from benches import spur
from model import dynamics, fit

PERIOD = 4e-9
GAIN = 5e9


def record(amplitude, cycles=3, drift=0.0, phase=0.3, harmonic=0.0, start=1e-9, level=0.42):
    """A ripple on a drifting baseline at uneven time points, as a simulator writes them."""
    steps = numpy.where(numpy.arange(4000 * cycles) % 7 == 0, 3.1e-12, 0.7e-12)
    time = start + numpy.concatenate([[0.0], numpy.cumsum(steps)])
    time = time[time < start + cycles * PERIOD]
    time = numpy.append(time, start + cycles * PERIOD)
    angle = 2 * math.pi * (time - start) / PERIOD + phase
    wave = level + drift * (time - start) + amplitude * numpy.sin(angle) + harmonic * numpy.sin(2 * angle + 1.0)
    return time, wave


def test_known_ripple_gives_known_spur():
    # 1 mV at 5 GHz/V is a deviation of 5 MHz, beta 0.02 at 250 MHz, so -40 dBc
    time, wave = record(1e-3, drift=2e3)
    amplitude = spur.ripple_amplitude(time, wave)
    assert amplitude == pytest.approx(1e-3, rel=1e-3)
    assert spur.spur_dbc(amplitude, GAIN) == pytest.approx(-40.0, abs=0.01)


def test_twice_the_ripple_is_six_db_more():
    once = spur.spur_dbc(spur.ripple_amplitude(*record(10e-6, drift=-5e2)), GAIN)
    twice = spur.spur_dbc(spur.ripple_amplitude(*record(20e-6, drift=-5e2)), GAIN)
    assert twice - once == pytest.approx(6.02, abs=0.01)
    assert spur.spur_dbc(10e-6, 2 * GAIN) - once == pytest.approx(6.02, abs=0.01)


def test_drift_and_harmonic_leave_the_fundamental():
    plain = spur.ripple_amplitude(*record(10e-6))
    assert spur.ripple_amplitude(*record(10e-6, drift=1e4)) == pytest.approx(plain, rel=1e-3)
    assert spur.ripple_amplitude(*record(10e-6, harmonic=30e-6)) == pytest.approx(plain, rel=1e-3)
    assert spur.ripple_amplitude(*record(10e-6, phase=2.0, cycles=1)) == pytest.approx(plain, rel=1e-3)


def test_drift_alone_gives_no_ripple():
    assert spur.ripple_amplitude(*record(0.0, drift=1e4)) < 1e-9


def test_part_cycle_record_fails():
    time, wave = record(10e-6, cycles=3)
    keep = time <= time[0] + 2.5 * PERIOD
    with pytest.raises(spur.BenchError, match="whole number"):
        spur.ripple_amplitude(time[keep], wave[keep])


def test_short_record_fails():
    time, wave = record(10e-6, cycles=1)
    keep = time <= time[0] + 0.5 * PERIOD
    with pytest.raises(spur.BenchError, match="needed"):
        spur.ripple_amplitude(time[keep], wave[keep])
    with pytest.raises(spur.BenchError, match="needed"):
        spur.ripple_amplitude(*record(10e-6, cycles=2), least=3)


def test_garbled_record_fails():
    time, wave = record(10e-6)
    broken = wave.copy()
    broken[100] = numpy.nan
    with pytest.raises(spur.BenchError):
        spur.ripple_amplitude(time, broken)
    with pytest.raises(spur.BenchError):
        spur.ripple_amplitude(time[::-1], wave)
    with pytest.raises(spur.BenchError):
        spur.ripple_amplitude(time, wave[:-1])
    with pytest.raises(spur.BenchError):
        spur.ripple_amplitude([], [])


def test_spur_needs_positive_inputs():
    for amplitude, gain in ((0.0, GAIN), (1e-6, 0.0), (-1e-6, GAIN), (numpy.nan, GAIN)):
        with pytest.raises(spur.BenchError):
            spur.spur_dbc(amplitude, gain)


def test_worst_takes_the_highest_in_either_order():
    assert spur.worst([-80.0, -62.5]) == -62.5
    assert spur.worst([-62.5, -80.0]) == -62.5
    assert spur.worst([-90.0, -36.0, -70.0]) == -36.0


def test_worst_fails_on_a_missing_spur():
    for values in ([], [-80.0, None], [None, -80.0], [-80.0, float("nan")]):
        with pytest.raises(spur.BenchError):
            spur.worst(values)


def test_null_offset_by_interpolation_in_either_order():
    # 32 uA of slope and 96 aC of net charge at zero offset put the null at -3 ps
    offsets = [-10e-12, 10e-12]
    charges = [96e-18 + 32e-6 * offset for offset in offsets]
    null, slope = spur.null_offset(offsets, charges)
    assert null == pytest.approx(-3e-12, abs=1e-16)
    assert slope == pytest.approx(32e-6, rel=1e-9)
    null, _ = spur.null_offset(offsets[::-1], charges[::-1])
    assert null == pytest.approx(-3e-12, abs=1e-16)
    null, _ = spur.null_offset([5e-12, 15e-12], [96e-18 + 32e-6 * offset for offset in (5e-12, 15e-12)])
    assert null == pytest.approx(-3e-12, abs=1e-16)


def test_null_offset_rejects_a_falling_charge_and_one_offset():
    with pytest.raises(spur.BenchError, match="does not rise"):
        spur.null_offset([-10e-12, 10e-12], [100e-18, -100e-18])
    with pytest.raises(spur.BenchError):
        spur.null_offset([5e-12, 5e-12], [0.0, 1e-18])
    with pytest.raises(spur.BenchError):
        spur.null_offset([5e-12, 6e-12], [0.0, numpy.nan])


def test_window_interpolates_its_ends():
    time = numpy.array([0.0, 1.0, 2.0, 3.0])
    wave = numpy.array([0.0, 10.0, 20.0, 30.0])
    points, values = spur.window(time, wave, 0.5, 2.5)
    assert points.tolist() == [0.5, 1.0, 2.0, 2.5]
    assert values.tolist() == [5.0, 10.0, 20.0, 25.0]
    with pytest.raises(spur.BenchError):
        spur.window(time, wave, 0.5, 3.5)


def test_cycle_bounds_are_a_quarter_period_ahead_of_each_edge():
    bounds = spur.cycle_bounds(3, first=1e-9, period=PERIOD)
    assert bounds == pytest.approx([0.0, 4e-9, 8e-9, 12e-9], abs=1e-21)


def test_divider_edges_follow_the_offsets():
    text = spur.edges_text([-5e-12, 7e-12], high=1e-9, first=1e-9, period=PERIOD, edge=25e-12)
    source = text.split("vphase")[0]
    times = [float(word) for word in source.replace("(", " ").replace(")", " ").replace("+", " ").split()
             if word[0].isdigit() and "e" in word]
    # the inverter's input falls at each edge and rises one high time later
    assert times[0] == pytest.approx(1e-9 - 5e-12, abs=1e-17)
    assert times[2] == pytest.approx(1e-9 - 5e-12 + 1e-9, abs=1e-17)
    assert times[4] == pytest.approx(5e-9 + 7e-12, abs=1e-17)


def test_trim_constant_agrees_between_files(tmp_path):
    trim, top = tmp_path / "trim.sv", tmp_path / "top.sv"
    trim.write_text("module t #(\n    parameter int K_TRIM = 71\n) ();\nendmodule\n")
    top.write_text("module c #(\n    parameter int K_TRIM = 71\n) ();\nendmodule\n")
    assert spur.trim_constant((trim, top)) == 71
    top.write_text("module c #(\n    parameter int K_TRIM = 66\n) ();\nendmodule\n")
    with pytest.raises(spur.BenchError, match="differs"):
        spur.trim_constant((trim, top))
    with pytest.raises(spur.BenchError, match="missing"):
        spur.trim_constant((trim, tmp_path / "none.sv"))
    top.write_text("module c ();\nendmodule\n")
    with pytest.raises(spur.BenchError):
        spur.trim_constant((trim, top))


def test_trim_constant_of_the_logic_is_read():
    assert spur.trim_constant() > 0


def test_design_taps():
    assert spur.design_tap(0, 0.70) == pytest.approx(0.26, abs=1e-9)
    assert spur.design_tap(7, 0.70) == pytest.approx(0.44, abs=1e-9)
    assert spur.design_tap(7, 0.665) == pytest.approx(0.44 * 0.665 / 0.70, abs=1e-9)


def test_trimmed_settings_match_the_model():
    ideal = fit.linear_fit()
    for n in (12, 20):
        ours = spur.trimmed_settings(ideal, n, 71)
        model = dynamics.trimmed_loop(ideal, n, 71)
        assert (ours["band"], ours["code"], ours["delta"]) == (model["band"], model["icp"], model["delta"])
        assert ours["vtune"] == pytest.approx(model["vtune"], abs=1e-9)
        assert ours["gain"] == pytest.approx(model["kvco"], rel=1e-9)


def band_table(monkeypatch, tmp_path, source, corner="tt"):
    runs = []

    def ring_row(folder, corner, code, expected):
        runs.append(code)
        return list(source.ring_table_hz[code]), 1 / (fit.RING_POINTS * expected)

    monkeypatch.setattr(fit, "ring_row", ring_row)
    table = spur.BandTable(corner=corner, vdd=source.vdd, temp=25.0, rscale=1.0, cscale=1.0, r_ohm=source.r_ohm,
                           c1_f=source.c1_f, c2_f=source.c2_f)
    return table.start_bands(tmp_path, spur.spice.Corner(corner, corner, source.vdd, 25.0)), runs


def test_band_table_runs_the_trimmed_bands_and_their_neighbours(monkeypatch, tmp_path):
    ideal = fit.linear_fit()
    table, runs = band_table(monkeypatch, tmp_path, ideal)
    for n in (12, 20):
        ours = spur.trimmed_settings(table, n, 71)
        model = dynamics.trimmed_loop(ideal, n, 71)
        assert (ours["band"], ours["code"]) == (model["band"], model["icp"])
        assert ours["gain"] == pytest.approx(model["kvco"], rel=1e-9)
    assert len(runs) == len(set(runs)) <= 6


def test_band_table_gives_the_searchs_band_on_the_committed_fits(monkeypatch, tmp_path):
    print("-- every N at every corner, design taps in both")
    cases = Path(__file__).resolve().parent / "cases"
    for corner in ("tt", "ss", "ff"):
        source = fit.Fit.from_json(cases / f"fit_{corner}.json")
        designed = copy.deepcopy(source)
        designed.tap_volts = [spur.design_tap(tap, source.vdd) for tap in range(fit.TAPS)]
        for n in range(12, 21):
            table, runs = band_table(monkeypatch, tmp_path, source, corner)
            ours = spur.trimmed_settings(table, n, 71)
            assert ours["band"] == dynamics.search_band(designed, n)
            assert ours["band"] in runs and len(runs) <= 4
        table, runs = band_table(monkeypatch, tmp_path, source, corner)
        bands = [spur.trimmed_settings(table, n, 71)["band"] for n in spur.RATIOS]
        print(f"   {corner}: bands {bands}, ran {runs}")
        assert len(runs) <= 5


def test_residual_share_is_the_charge_fundamental_through_the_filter():
    r, c1, c2 = 6.3e3, 16e-12, 0.63e-12
    s = 2j * math.pi / PERIOD
    impedance = abs(1 / (s * c2 + 1 / (r + 1 / (s * c1))))
    charge = 3e-18
    amplitude = 2 * charge / PERIOD * impedance
    assert spur.residual_share(charge, amplitude, r, c1, c2) == pytest.approx(1.0, rel=1e-9)
    assert spur.residual_share(-charge, amplitude, r, c1, c2) == pytest.approx(1.0, rel=1e-9)
    assert spur.residual_share(2 * charge, amplitude, r, c1, c2) == pytest.approx(2.0, rel=1e-9)
    assert spur.residual_share(charge, 4 * amplitude, r, c1, c2) == pytest.approx(0.25, rel=1e-9)
    with pytest.raises(spur.BenchError):
        spur.residual_share(charge, 0.0, r, c1, c2)
    with pytest.raises(spur.BenchError):
        spur.residual_share(numpy.nan, amplitude, r, c1, c2)


def synthetic_run(offsets, charge, amplitude=20e-6, c2=0.63e-12, level=0.42, vdd=0.7):
    """Waves of a run whose cycle k delivers charge(offset k) into C2 just after its edge, over a
    sinusoidal ripple, with vc1 held."""
    stop = spur.cycle_bounds(len(offsets))[-1] + 20e-12
    time = numpy.arange(0.0, stop, 1e-12)
    stored = numpy.zeros_like(time)
    ref = numpy.zeros_like(time)
    fb = numpy.zeros_like(time)
    for index, offset in enumerate(offsets):
        edge = spur.FIRST_EDGE + index * PERIOD
        stored += charge(offset) * numpy.clip((time - edge) / 50e-12, 0, 1)
        ref = numpy.maximum(ref, numpy.clip((time - edge) / 10e-12, 0, 1) * (time < edge + 2e-9))
        fb = numpy.maximum(fb, numpy.clip((time - edge - offset) / 10e-12, 0, 1) * (time < edge + 1e-9))
    ripple = amplitude * numpy.sin(2 * math.pi * time / PERIOD + 0.4)
    return {"time": time, "ref": vdd * ref, "fb": vdd * fb, "vtune": level + ripple + stored / c2,
            "vc1": numpy.full_like(time, level)}


def seed_with(monkeypatch, tmp_path, charge):
    calls = []

    def run_edges(folder, settings, offsets, name):
        calls.append(list(offsets))
        return synthetic_run(offsets, charge)

    monkeypatch.setattr(spur, "run_edges", run_edges)
    corner = spur.spice.Corner("tt", "tt", 0.70, 25.0)
    settings = {"n": 20, "code": 25, "vtune": 0.42, "gain": GAIN}
    return spur.Seed(tmp_path, corner, (6.3e3, 16e-12, 0.63e-12), settings), calls


def test_null_is_found_past_a_kink_in_the_charge(monkeypatch, tmp_path):
    # 900 aC at zero offset, 20 uA of slope for a late divider and 16 uA for an early one: null at -56.25 ps
    seed, calls = seed_with(monkeypatch, tmp_path, lambda offset: 900e-18 + (20e-6 if offset > 0 else 16e-6) * offset)
    result = seed.measure(0.0)
    assert result["offset"] == pytest.approx(-56.25e-12, abs=0.01e-12)
    assert result["detector"] == pytest.approx(-56.25e-12, abs=0.1e-12)
    assert result["amplitude"] == pytest.approx(20e-6, rel=0.01)
    assert result["runs"] == len(calls) == 3
    assert calls[0][spur.START_CYCLES:] == pytest.approx([0.0, spur.PROBE_STEP])


def test_seeded_sample_starts_at_the_nominal_null(monkeypatch, tmp_path):
    seed, calls = seed_with(monkeypatch, tmp_path, lambda offset: 900e-18 + (20e-6 if offset > 0 else 16e-6) * offset)
    result = seed.measure(-4e-12, slope=30e-6)
    assert result["offset"] == pytest.approx(-56.25e-12, abs=0.05e-12)
    assert calls[0] == pytest.approx([-4e-12] * (spur.START_CYCLES + spur.RIPPLE_CYCLES))
    assert calls[1][0] == pytest.approx(-4e-12 - (900e-18 - 64e-18) / 30e-6)
    assert result["runs"] == len(calls) == 3


def test_residual_that_stays_fails(monkeypatch, tmp_path):
    # a charge that never falls below 50 aC, so no final run reaches the null
    seed, calls = seed_with(monkeypatch, tmp_path, lambda offset: 50e-18)
    assert 50e-18 > spur.RESIDUAL_FLOOR
    with pytest.raises(spur.BenchError, match="residual"):
        seed.measure(0.0, slope=32e-6)
    assert len(calls) == spur.FINAL_RUNS
    with pytest.raises(spur.BenchError):
        seed.measure(0.0)


def test_next_offset_interpolates_within_the_bracket():
    offset, slope, width = spur.next_offset([(-4e-12, -60e-18), (0.0, 100e-18)], 30e-6)
    assert offset == pytest.approx(-2.5e-12, abs=1e-18)
    assert slope == pytest.approx(40e-6, rel=1e-9)
    assert width == pytest.approx(4e-12)
    offset, _, _ = spur.next_offset([(0.0, 100e-18), (-4e-12, -60e-18)], 30e-6)
    assert offset == pytest.approx(-2.5e-12, abs=1e-18)


def test_next_offset_halves_a_bracket_with_a_step():
    # the line would land within a tenth of the bracket's low end, where the charge steps
    offset, _, width = spur.next_offset([(0.0, 100e-18), (4e-12, 228e-18), (-2.06e-12, -10.7e-18)], 30e-6)
    assert offset == pytest.approx(-1.03e-12, abs=1e-18)
    assert width == pytest.approx(2.06e-12)
    # charge falling across the bracket: halve it
    offset, slope, width = spur.next_offset([(1e-12, -5e-18), (0.0, 10e-18)], 30e-6)
    assert offset == pytest.approx(0.5e-12, abs=1e-18)
    assert (slope, width) == (30e-6, pytest.approx(1e-12))


def test_next_offset_steps_from_the_latest_point_without_a_bracket():
    offset, slope, width = spur.next_offset([(0.0, 900e-18)], 30e-6)
    assert offset == pytest.approx(-30e-12, abs=1e-18)
    assert width == math.inf
    offset, slope, _ = spur.next_offset([(0.0, 900e-18), (-30e-12, 420e-18)], 30e-6)
    assert slope == pytest.approx(16e-6, rel=1e-9)
    assert offset == pytest.approx(-56.25e-12, abs=1e-18)
    # a charge that did not fall keeps the slope it had
    offset, slope, _ = spur.next_offset([(0.0, 900e-18), (-30e-12, 950e-18)], 30e-6)
    assert slope == 30e-6
    assert offset == pytest.approx(-30e-12 - 950e-18 / 30e-6, abs=1e-18)


RAW = """Title: * spur
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(vtune)\tvoltage
\t2\tv(xpfd.uc)\tvoltage
\t3\tv(n.xcp.nup0_0#di)\tvoltage
\t4\ti(vsupply)\tcurrent
Values:
 0\t0.000000000000000e+00
\t4.385000000000000e-01
\t2.246000000000000e-02
\t7.000000000000000e-01
\t-1.000000000000000e-04
 1\t1.000000000000000e-12
\t4.386000000000000e-01
\t2.247000000000000e-02
\t7.000000000000000e-01
\t-1.000000000000000e-04
"""


def test_operating_point_is_the_first_point_of_the_raw(tmp_path):
    path = tmp_path / "preset.raw"
    path.write_text(RAW)
    voltages = spur.read_operating_point(path)
    assert voltages == {"vtune": 0.4385, "xpfd.uc": 0.02246, "n.xcp.nup0_0#di": 0.7}


def test_missing_or_garbled_raw_fails(tmp_path):
    with pytest.raises(spur.BenchError, match="missing"):
        spur.read_operating_point(tmp_path / "none.raw")
    path = tmp_path / "preset.raw"
    path.write_text(RAW.replace("\t2.246000000000000e-02", "\tgarbage", 1))
    with pytest.raises(spur.BenchError, match="garbled"):
        spur.read_operating_point(path)
    path.write_text(RAW.split("Values:")[0])
    with pytest.raises(spur.BenchError, match="garbled"):
        spur.read_operating_point(path)


def test_held_nodes_are_the_detector_and_the_rails():
    voltages = {"xpfd.uc": 0.022, "xpfd.yu": 0.7, "xcp.vbn": 0.31, "xbias.enb": 1e-8, "xcp.cb2": 0.6999,
                "xcp.tn": 0.006, "xcp.p": 0.48, "vtune": 0.0, "vc1": 0.7, "phase": 0.0, "n.xcp.nup0_0#di": 0.0}
    held = spur.held_nodes(voltages, 0.7)
    assert sorted(held) == ["xbias.enb", "xcp.cb2", "xcp.tn", "xpfd.uc", "xpfd.yu"]
    assert spur.held_text({"xpfd.uc": 0.022}) == ".ic v(xpfd.uc)=0.022\n"


def test_residual_under_the_floor_passes_a_small_ripple(monkeypatch, tmp_path):
    # a 5 aC step where the edges meet: the charge can't be nulled, and 5 aC is more than 20% of a 2 uV ripple
    def charge(offset):
        return 5e-18 if offset > -1.5e-12 else -5e-18

    monkeypatch.setattr(spur, "run_edges", lambda folder, settings, offsets, name: synthetic_run(offsets, charge, 2e-6))
    corner = spur.spice.Corner("ff", "ff", 0.735, -40.0)
    seed = spur.Seed(tmp_path, corner, (6.3e3, 16e-12, 0.63e-12), {"n": 12, "code": 19, "vtune": 0.43, "gain": GAIN})
    result = seed.measure(-1.2e-12, slope=20e-6)
    assert abs(result["residual"]) == pytest.approx(5e-18, rel=1e-3)
    assert result["share"] > spur.RESIDUAL_SHARE
    assert result["runs"] == 1


def test_seed_starts_from_the_nominal_null_at_its_first_trim():
    nominal = {12: (-2.7e-12, 31e-6), 20: (-3.1e-12, 34e-6)}
    assert spur.seed_start(nominal, {}, 12) == (-2.7e-12, 31e-6)
    assert spur.seed_start(nominal, {}, 20) == (-3.1e-12, 34e-6)


def test_seed_starts_from_its_own_null_moved_as_the_nominal_one():
    nominal = {12: (-2.7e-12, 31e-6), 20: (-3.1e-12, 34e-6)}
    offset, slope = spur.seed_start(nominal, {12: (-61.0e-12, 15.5e-6)}, 20)
    assert offset == pytest.approx(-61.4e-12, abs=1e-18)
    assert slope == pytest.approx(15.5e-6 * 34 / 31, rel=1e-9)

    # the other way round, and the seed's own result at N itself is never used
    offset, slope = spur.seed_start(nominal, {20: (55.0e-12, 26e-6), 12: (1.0, 1.0)}, 12)
    assert offset == pytest.approx(55.4e-12, abs=1e-18)
    assert slope == pytest.approx(26e-6 * 31 / 34, rel=1e-9)


def test_seed_start_fails_without_a_nominal_null_or_with_a_garbled_one():
    with pytest.raises(spur.BenchError):
        spur.seed_start({12: (-2.7e-12, 31e-6)}, {12: (-61e-12, 15e-6)}, 20)
    for nominal in ({12: (-2.7e-12, 31e-6), 20: (numpy.nan, 34e-6)}, {12: (-2.7e-12, 0.0), 20: (-3.1e-12, 34e-6)}):
        with pytest.raises(spur.BenchError):
            spur.seed_start(nominal, {12: (-61e-12, 15e-6)}, 20)
    with pytest.raises(spur.BenchError):
        spur.seed_start({12: (-2.7e-12, 31e-6), 20: (-3.1e-12, 34e-6)}, {12: (-61e-12, -15e-6)}, 20)
