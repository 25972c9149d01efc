"""Oscillator bench measurements."""

import math
from pathlib import Path

import numpy
import pytest

import spice
from benches import vco
from spice import measure, mismatch

VDD = 0.70


def chirp(frequencies, ends, step=1e-12):
    """A sine whose frequency is held over each segment, with continuous phase."""
    time = numpy.arange(0.0, ends[-1] + step, step)
    rate = numpy.full(time.size, frequencies[-1])
    for frequency, end in zip(reversed(frequencies), reversed(ends)):
        rate[time <= end] = frequency
    phase = 2 * math.pi * numpy.cumsum(rate) * step
    return time, VDD / 2 + VDD / 2 * numpy.sin(phase)


def table_from(base, gain, vdd=VDD):
    """Band table with f = base(code) * exp(gain (v - vdd/2)) and power proportional to f."""
    table = {}
    for code in vco.CODES:
        rows = []
        for _, level in vco.LEVELS:
            frequency = base[code] * math.exp(gain[code] * (level(vdd) - vdd / 2))
            rows.append((frequency, frequency * 3e-13, 0.5))
        table[code] = rows
    return table


def test_segments_recover_each_frequency_in_order():
    print("-- six segments of known frequency and current")
    ends = vco.segment_ends()
    frequencies = [2.1e9, 3.3e9, 4.0e9, 5.2e9, 6.7e9, 7.9e9]
    time, ck = chirp(frequencies, ends)
    current = numpy.zeros(time.size)
    for index, end in enumerate(ends):
        current[(time > end - vco.TSEG) & (time <= end)] = -(index + 1) * 1e-3
    out = numpy.where(numpy.sin(2 * math.pi * 5e9 * time) > math.cos(math.pi * 0.3), VDD, 0.0)
    rows = vco.measure_segments({"time": time, "ck": ck, "out": out, "iring": current}, VDD, ends)
    for index, (frequency, power, duty) in enumerate(rows):
        assert frequency == pytest.approx(frequencies[index], rel=2e-3)
        assert power == pytest.approx(VDD * (index + 1) * 1e-3, rel=1e-3)
        assert duty == pytest.approx(0.3, abs=0.01)


def test_slow_segments_are_read_over_the_wider_window():
    print("-- segments near 1.6 GHz hold two edges in 1.5 ns and are read over 2 ns")
    ends = vco.segment_ends()
    frequencies = [1.6e9, 1.616e9, 2.1e9, 3.3e9, 4.0e9, 5.2e9]
    time, ck = chirp(frequencies, ends)
    edges = measure.crossings(time, ck, VDD / 2)
    for end in ends[:2]:
        assert numpy.count_nonzero((edges >= end - vco.WINDOW) & (edges <= end)) < 3
    widened = vco.WINDOW + vco.WIDEN
    assert [vco.segment_window(time, ck, VDD / 2, end) for end in ends] == [widened] * 2 + [vco.WINDOW] * 4

    # Put a different current in each segment, so that a window reaching into the last one shows.
    current = numpy.zeros(time.size)
    for index, end in enumerate(ends):
        current[(time > end - vco.TSEG) & (time <= end)] = -(index + 1) * 1e-3
    rows = vco.measure_segments({"time": time, "ck": ck, "out": ck, "iring": current}, VDD, ends)
    for index, (frequency, power, duty) in enumerate(rows):
        assert frequency == pytest.approx(frequencies[index], rel=2e-3)
        assert power == pytest.approx(VDD * (index + 1) * 1e-3, rel=1e-3)
        assert duty == pytest.approx(0.5, abs=0.01)


def test_stopped_or_too_slow_segment_still_fails():
    print("-- a ring that stops, or runs at 0.9 GHz, in one segment fails the sweep")
    ends = vco.segment_ends()
    time, ck = chirp([0.9e9, 2.1e9, 3.3e9, 4.0e9, 5.2e9, 6.0e9], ends)
    waves = {"time": time, "ck": ck, "out": ck, "iring": numpy.zeros(time.size)}
    with pytest.raises(measure.MeasureError, match="rising edges"):
        vco.measure_segments(waves, VDD, ends)
    time, ck = chirp([2.1e9] * 6, ends)
    ck[(time > ends[2] - vco.TSEG) & (time <= ends[2])] = VDD
    waves = {"time": time, "ck": ck, "out": ck, "iring": numpy.zeros(time.size)}
    with pytest.raises(measure.MeasureError, match="rising edges"):
        vco.measure_segments(waves, VDD, ends)


def test_slow_seed_is_read_over_the_wider_window():
    print("-- a seed run of 3 ns at 1.3 GHz holds two edges in its last 2 ns and is read over 2.5 ns")
    time, ck = chirp([1.3e9], [vco.SETTLED_STOP])
    edges = measure.crossings(time, ck, VDD / 2)
    assert numpy.count_nonzero(edges >= vco.SETTLED_STOP - vco.COVER_WINDOW) < 3
    waves = {"time": time, "ck": ck, "out": ck, "iring": numpy.zeros(time.size)}
    frequency = vco.measure_segments(waves, VDD, [vco.SETTLED_STOP], vco.COVER_WINDOW)[0][0]
    assert frequency == pytest.approx(1.3e9, rel=2e-3)
    time, ck = chirp([0.9e9], [vco.SETTLED_STOP])
    waves = {"time": time, "ck": ck, "out": ck, "iring": numpy.zeros(time.size)}
    with pytest.raises(measure.MeasureError, match="rising edges"):
        vco.measure_segments(waves, VDD, [vco.SETTLED_STOP], vco.COVER_WINDOW)


def test_gain_matches_known_slope_and_sign():
    print("-- fractional gain from two points")
    low, high = 0.3286 * VDD, 0.6714 * VDD
    f_low = 5e9
    f_high = f_low * math.exp(0.8 * (high - low))
    assert vco.fractional_gain_pct(f_low, f_high, low, high) == pytest.approx(80.0, rel=1e-9)
    assert vco.fractional_gain_pct(f_high, f_low, low, high) == pytest.approx(-80.0, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        vco.fractional_gain_pct(f_low, f_high, high, low)
    with pytest.raises(measure.MeasureError):
        vco.fractional_gain_pct(0.0, f_high, low, high)


@pytest.mark.parametrize("odd", [0, 15])
def test_summary_picks_the_extremes(odd):
    print(f"-- band table with code {odd} carrying the odd gain")
    base = [6.2e9 / (1 + 0.107 * code) for code in vco.CODES]
    gain = [0.9] * 16
    gain[odd] = 1.4
    figures, extra = vco.summarize(table_from(base, gain), VDD)
    bottom = 0.20 - VDD / 2
    top = 0.50 - VDD / 2
    assert figures["f_low_ghz"] == pytest.approx(base[15] * math.exp(gain[15] * bottom) / 1e9)
    assert figures["f_high_ghz"] == pytest.approx(base[0] * math.exp(gain[0] * top) / 1e9)
    assert figures["cover_low_ghz"] == pytest.approx(base[15] * math.exp(-gain[15] * 0.1714 * VDD) / 1e9)
    assert figures["cover_high_ghz"] == pytest.approx(base[0] * math.exp(gain[0] * 0.1714 * VDD) / 1e9)
    assert figures["fmax_ghz"] == pytest.approx(base[0] * math.exp(gain[0] * VDD / 2) / 1e9)
    assert figures["gain_min_pct_per_v"] == pytest.approx(90.0)
    assert figures["gain_max_pct_per_v"] == pytest.approx(140.0)
    near = int(numpy.argmin([abs(value - 5e9) for value in base]))
    assert extra["code_5ghz"] == near
    assert figures["power_5ghz_mw"] == pytest.approx(base[near] * 3e-13 * 1e3)


def test_nearest_code_either_order():
    print("-- nearest band to 5 GHz, listed both ways")
    rows = {3: [(5.3e9, 0.0, 0.5)] * len(vco.LEVELS), 4: [(4.8e9, 0.0, 0.5)] * len(vco.LEVELS)}
    assert vco.nearest_code(rows, vco.MID, 5e9) == 4
    reverse = {4: rows[4], 3: rows[3]}
    assert vco.nearest_code(reverse, vco.MID, 5e9) == 4
    rows[3] = [(5.1e9, 0.0, 0.5)] * len(vco.LEVELS)
    assert vco.nearest_code(rows, vco.MID, 5e9) == 3


@pytest.mark.parametrize("target, expected", [(5.05e9, 2), (4.6e9, 3), (4.5e9, 4), (7e9, 0), (1e9, 15)])
def test_find_code_searches_msb_first(monkeypatch, target, expected):
    print(f"-- band search for {target / 1e9:g} GHz")
    bands = [6.2e9 / (1 + 0.107 * code) for code in vco.CODES]
    calls = []

    def fake(folder, corner, code, vtune):
        calls.append(code)
        return bands[code]

    monkeypatch.setattr(vco, "ring_frequency", fake)
    assert vco.find_code("unused", "tt", target, 0.35) == expected
    assert len(calls) <= 6


def test_missing_or_garbled_input_fails(tmp_path):
    print("-- missing codes, waves and files")
    base = [6.2e9 / (1 + 0.107 * code) for code in vco.CODES]
    table = table_from(base, [0.9] * 16)
    del table[7]
    with pytest.raises(measure.MeasureError, match="lacks codes"):
        vco.summarize(table, VDD)
    ends = vco.segment_ends()
    time, ck = chirp([3e9] * 6, ends)
    with pytest.raises(measure.MeasureError, match="iring"):
        vco.measure_segments({"time": time, "ck": ck, "out": ck}, VDD, ends)
    half = time.size // 2
    with pytest.raises(measure.MeasureError, match="outside"):
        vco.measure_segments({"time": time[:half], "ck": ck[:half], "out": ck[:half],
                              "iring": numpy.zeros(half)}, VDD, ends)
    with pytest.raises(measure.MeasureError):
        vco.measure_segments({"time": time, "ck": numpy.full(time.size, VDD), "out": ck,
                              "iring": numpy.zeros(time.size)}, VDD, ends)
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.read_wrdata(tmp_path / "absent.txt", vco.WAVES)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1 0\n1e-12 x 1e-12\n")
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(garbled, vco.WAVES)



def seed_results(low=2.2e9, high=7.4e9):
    return {seed: {state: (low, high) for state in vco.STATES} for seed in range(1, 9)}


def reversed_results(found):
    return {seed: dict(reversed(list(states.items()))) for seed, states in reversed(list(found.items()))}


def test_cover_worst_picks_each_end_in_both_orders():
    print("-- code 15 highest at seed 3 settled, code 0 lowest at seed 6 at the first window, listed both ways")
    found = {seed: {"start": (2.20e9 + 0.01e9 * seed, 7.40e9 - 0.02e9 * seed),
                    "diode": (2.19e9 + 0.01e9 * seed, 7.39e9 - 0.02e9 * seed),
                    "settled": (2.18e9 + 0.01e9 * seed, 7.38e9 - 0.02e9 * seed)} for seed in range(1, 9)}
    found[3]["settled"] = (2.61e9, 7.35e9)
    found[3]["start"] = (2.55e9, 7.30e9)
    found[6]["start"] = (2.05e9, 5.84e9)
    found[6]["settled"] = (2.04e9, 5.90e9)
    for order in (found, reversed_results(found)):
        for seeds in (range(1, 9), range(8, 0, -1)):
            figures, worst = vco.cover_worst(order, seeds)
            assert figures["cover_low_mc_ghz"] == pytest.approx(2.61)
            assert figures["cover_high_mc_ghz"] == pytest.approx(5.84)
            assert worst == ((3, "settled"), (6, "start"))


def test_cover_worst_fails_without_every_seed_and_state():
    print("-- seed 5 missing, seed 4 without its settled run, then a stopped ring")
    found = seed_results()
    del found[5]
    with pytest.raises(measure.MeasureError, match=r"\[5\]"):
        vco.cover_worst(found)
    found = seed_results()
    del found[4]["settled"]
    with pytest.raises(measure.MeasureError, match=r"\[4\]"):
        vco.cover_worst(found)
    found = seed_results()
    found[5]["settled"] = (2.2e9, 0.0)
    with pytest.raises(measure.MeasureError, match="seed 5"):
        vco.cover_worst(found)
    found[5]["settled"] = (math.nan, 7.4e9)
    with pytest.raises(measure.MeasureError, match="seed 5"):
        vco.cover_worst(found)


def test_bias_errors_known_answer():
    print("-- start 0.4% below the diode at seed 2 code 15, settled 2.0% above the start at seed 7 code 0")
    found = seed_results()
    found[2]["start"] = (2.2e9 * 0.996, 7.4e9)
    found[7]["settled"] = (2.2e9, 7.4e9 * 1.02)
    figures, worst = vco.bias_errors(found)
    assert figures["start_error_pct"] == pytest.approx(0.4, rel=1e-6)
    assert figures["drift_pct"] == pytest.approx(2.0, rel=1e-6)
    assert worst == ((2, 15), (7, 0))

    found[2]["start"] = (2.2e9 * 1.004, 7.4e9)
    figures, _ = vco.bias_errors(found)
    assert figures["start_error_pct"] == pytest.approx(0.4, rel=1e-6)
    assert figures["drift_pct"] == pytest.approx(2.0, rel=1e-6)


def test_bias_errors_pick_the_worst_in_both_orders():
    print("-- seed 4 code 0 has the larger start error, seed 1 code 15 the larger drift, listed both ways")
    found = seed_results()
    found[4]["start"] = (2.2e9, 7.4e9 * 1.003)
    found[8]["start"] = (2.2e9 * 0.998, 7.4e9)
    found[8]["settled"] = (2.2e9 * 0.998 * 0.99, 7.4e9)
    found[1]["settled"] = (2.2e9 * 1.015, 7.4e9)
    found[4]["settled"] = (2.2e9, 7.4e9 * 1.003)
    for order in (found, reversed_results(found)):
        for seeds in (range(1, 9), range(8, 0, -1)):
            figures, worst = vco.bias_errors(order, seeds)
            assert figures["start_error_pct"] == pytest.approx(0.3, rel=1e-6)
            assert figures["drift_pct"] == pytest.approx(1.5, rel=1e-6)
            assert worst == ((4, 0), (1, 15))


def test_bias_errors_fail_on_missing_or_garbled_runs():
    print("-- seed 6 without its diode run, a short tuple, a stopped ring")
    found = seed_results()
    del found[6]["diode"]
    with pytest.raises(measure.MeasureError, match=r"\[6\]"):
        vco.bias_errors(found)
    found = seed_results()
    found[3]["start"] = (2.2e9,)
    with pytest.raises(measure.MeasureError, match="seed 3"):
        vco.bias_errors(found)
    found = seed_results()
    found[2]["diode"] = (0.0, 7.4e9)
    with pytest.raises(measure.MeasureError, match="seed 2"):
        vco.bias_errors(found)


def test_cover_runs_each_end_in_its_seed_folder(tmp_path, monkeypatch):
    print("-- two seeds: the start level, then each code settled, at the diode and at the start, on varied netlists")
    (tmp_path / "header.spice").write_text("* tt\n.option seed=11\n.param vdd=0.7\n")
    (tmp_path / "cells.spice").write_text(".subckt c a b\nNa a b b b nmos_lvt nfin=1 l=21n\n.ends c\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    calls = []

    def start_level(folder, name="start"):
        calls.append((folder.name, "start"))
        return (0.331 if folder.name == "seed2" else 0.335), 1.445e-7

    def held(folder, corner, code, vtune, name, settled=False, window=vco.WINDOW, force=None):
        calls.append((folder.name, code, settled, force, vtune, window, mismatch.folder_seed(folder),
                      "Na a b b b" in (folder / "cells.spice").read_text()))
        frequency = (2.3e9 if code == 15 else 6.9e9) * (1.02 if settled else 1.0 + (force or 0.0) - 0.33)
        return frequency, {"v_ring": 0.336, "v_diode": 0.333}

    monkeypatch.setattr(vco, "start_level", start_level)
    monkeypatch.setattr(vco, "held_run", held)
    monkeypatch.setattr(vco, "held_frequency", lambda *args, **kwargs: held(*args, **kwargs)[0])
    corner = spice.Corner("tt", "tt", VDD, 25.0)
    found = vco.cover_over_seeds(tmp_path, corner, seeds=(2, 7))
    assert found[7]["settled"] == pytest.approx((1.02 * 2.3e9, 1.02 * 6.9e9))
    assert found[7]["diode"] == pytest.approx((1.003 * 2.3e9, 1.003 * 6.9e9))
    assert found[2]["start"] == pytest.approx((1.001 * 2.3e9, 1.001 * 6.9e9))
    assert found[7]["start"] == pytest.approx((1.005 * 2.3e9, 1.005 * 6.9e9))
    runs = [call for call in calls if call[1] != "start"]
    assert [call[0] for call in calls if call[1] == "start"] == ["seed2", "seed7"]
    assert [call[:4] for call in runs] == [(f"seed{seed}", code, settled, force) for seed in (2, 7)
                                           for code in (15, 0)
                                           for settled, force in ((True, None), (False, 0.333),
                                                                  (False, 0.331 if seed == 2 else 0.335))]
    assert [call[4] for call in runs] == pytest.approx(([0.3286 * VDD] * 3 + [0.6714 * VDD] * 3) * 2)
    assert all(call[5] == vco.COVER_WINDOW for call in runs)
    assert [call[6] for call in runs] == [(2, mismatch.SIGMA_VT)] * 6 + [(7, mismatch.SIGMA_VT)] * 6
    assert all(call[7] for call in runs)
    assert "seed" not in (tmp_path / "seed7" / "header.spice").read_text()


def test_held_runs_pick_the_deck_and_window(monkeypatch):
    print("-- a boost run stops at 8 ns on the bench deck, a settled or forced run at 3 ns on its own deck")
    calls = []

    def run(folder, corner, code, params, name, deck, end, window, printed=None):
        calls.append((deck.name, params["tstop"], end, window, params["vt1"], params["vt6"],
                      params.get("force"), params.get("vforce")))
        printed.update({"v_ring": 0.34, "v_diode": 0.33})
        return [(3.1e9, 0.0, 0.5)]

    monkeypatch.setattr(vco, "run_code", run)
    corner = spice.Corner("tt", "tt", VDD, 25.0)
    assert vco.held_frequency("unused", corner, 15, 0.23, "a") == 3.1e9
    vco.held_frequency("unused", corner, 0, 0.47, "b", settled=True, window=2e-9)
    assert vco.held_run("unused", corner, 0, 0.47, "c", force=0.3312345) == (3.1e9, {"v_ring": 0.34, "v_diode": 0.33})
    assert calls == [("vco.sp", "8e-09", 8e-9, vco.WINDOW, "0.23", "0.23", None, None),
                     ("vco_settled.sp", "3e-09", 3e-9, 2e-9, "0.47", "0.47", None, None),
                     ("vco_settled.sp", "3e-09", 3e-9, vco.WINDOW, "0.47", "0.47", "1", "0.3312345")]


@pytest.mark.parametrize("message, retried", [("initial timepoint: trouble with node \"en\"", True),
                                               ("Timestep too small; time = 1.2e-09", False)])
@pytest.mark.parametrize("force", [None, 0.3089680])
def test_held_run_without_operating_point_runs_again(tmp_path, monkeypatch, message, retried, force):
    print(f"-- a held run (force {force}) that stops with {message!r} is {'' if retried else 'not '}run again")
    calls = []

    def run(folder, corner, code, params, name, deck, end, window, printed=None):
        calls.append((name, deck.name, params.get("vforce"), params.get("ennodeset")))
        if len(calls) == 1:
            (Path(folder) / f"{name}.log").write_text(f"doAnalyses: TRAN:  {message}\n")
            raise spice.SpiceError(f"{name}: ngspice exited 1")
        printed.update({"v_ring": 0.3097, "v_diode": 0.3090})
        return [(5.2e9, 0.0, 0.5)]

    monkeypatch.setattr(vco, "run_code", run)
    corner = spice.Corner("ss_cold", "ss", 0.665, -40.0)
    vforce = None if force is None else f"{force:.7f}"
    if not retried:
        with pytest.raises(spice.SpiceError):
            vco.held_run(tmp_path, corner, 0, 0.4465, "diode_code0", settled=True, force=force)
        assert calls == [("diode_code0", "vco_settled.sp", vforce, None)]
        return
    assert vco.held_run(tmp_path, corner, 0, 0.4465, "diode_code0", settled=True, force=force) == (
        5.2e9, {"v_ring": 0.3097, "v_diode": 0.3090})
    assert calls == [("diode_code0", "vco_settled.sp", vforce, None), ("diode_code0", "vco_settled.sp", vforce, "1")]


def test_boost_run_without_operating_point_stops(tmp_path, monkeypatch):
    print("-- a run on the bench deck is not run again")
    calls = []

    def run(folder, corner, code, params, name, deck, end, window, printed=None):
        calls.append(deck.name)
        (Path(folder) / f"{name}.log").write_text("doAnalyses: TRAN:  initial timepoint: trouble with node \"en\"\n")
        raise spice.SpiceError(f"{name}: ngspice exited 1")

    monkeypatch.setattr(vco, "run_code", run)
    with pytest.raises(spice.SpiceError):
        vco.held_run(tmp_path, spice.Corner("tt", "tt", VDD, 25.0), 15, 0.23, "a")
    assert calls == ["vco.sp"]


def test_start_level_reads_the_first_window(monkeypatch):
    print("-- the start run ends at the bias step of 40 cycles, its level must be a bias voltage, and the")
    print("   bypass must open from bias_run's count to the end of the step")
    calls = []

    def run(deck, folder, params, name, expect):
        calls.append((deck.name, params["tbias"], params["trun"], expect))
        return {"t_end": 1.605e-7, "t_stop": 1.605e-7, "v_start": level, "v_diode_start": 0.33, "t_open": opened}

    monkeypatch.setattr(spice, "run", run)
    level, opened = 0.3317, 1.4452e-7
    assert vco.start_level("unused") == pytest.approx((0.3317, 1.4452e-7))
    assert calls == [("vco_start.sp", "1.6e-07", "1.44e-07", ("t_end", "t_stop", "v_start", "v_diode_start", "t_open"))]
    level = math.nan
    with pytest.raises(measure.MeasureError):
        vco.start_level("unused")
    level = -0.2
    with pytest.raises(measure.MeasureError):
        vco.start_level("unused")
    level = 0.3317
    for opened in (0.7e-7, 1.61e-7, math.nan):
        print(f"-- a bypass that opens {opened * 1e9:g} ns after en fails")
        with pytest.raises(measure.MeasureError):
            vco.start_level("unused")


def test_thin_wave_keeps_the_corners_of_a_piecewise_line():
    print("-- a ramp, a flat top and a fall sampled every 1 ps thin to their four corners")
    time = numpy.arange(0, 301) * 1e-12
    values = numpy.interp(time, [0, 100e-12, 200e-12, 300e-12], [0.0, 0.5, 0.5, 0.2])
    kept = vco.thin_wave(time, values)
    assert kept == [0, 100, 200, 300]


def test_thin_wave_follows_a_curve_within_its_tolerance():
    print("-- an exponential settling thins to fewer points and stays within 1 uV between them")
    time = numpy.arange(0, 20001) * 1e-12
    values = 0.33 + 0.05 * numpy.exp(-time / 5e-9)
    kept = vco.thin_wave(time, values)
    assert kept[0] == 0 and kept[-1] == time.size - 1
    assert len(kept) < time.size / 20
    rebuilt = numpy.interp(time, time[kept], values[kept])
    assert numpy.max(numpy.abs(rebuilt - values)) <= vco.PWL_TOLERANCE


def test_thin_wave_fails_on_a_wave_that_does_not_advance():
    print("-- one point, and a time that steps back")
    with pytest.raises(measure.MeasureError):
        vco.thin_wave([0.0], [0.3])
    with pytest.raises(measure.MeasureError):
        vco.thin_wave([0.0, 2e-12, 1e-12], [0.3, 0.3, 0.3])


def test_pwl_source_lists_every_point():
    print("-- two points on continuation lines")
    text = vco.pwl_source("vbias", "ibr", [0.0, 1e-9], [0.0, 0.33])
    assert text.splitlines() == ["vbias ibr 0 pwl(", "+ 0.000000000e+00 0.000000000e+00",
                                 "+ 1.000000000e-09 3.300000000e-01", "+ )"]


def test_sweep_runs_every_code_on_the_recorded_bias(monkeypatch):
    print("-- the bias is recorded once, then each code runs the ring deck to just past its last window")
    calls = []
    monkeypatch.setattr(vco, "record_bias", lambda folder: calls.append(("bias", folder)) or 120)

    def run(folder, corner, code, params=None, name="vco", deck=vco.DECK, end=None, window=vco.WINDOW, printed=None):
        calls.append((code, deck.name, params["tstop"]))
        return [(3e9, 1e-3, 0.5)] * len(vco.LEVELS)

    monkeypatch.setattr(vco, "run_code", run)
    table = vco.sweep("unused", spice.Corner("tt", "tt", VDD, 25.0))
    assert sorted(table) == list(vco.CODES)
    assert calls[0] == ("bias", "unused")
    assert calls[1:] == [(code, "vco_ring.sp", f"{vco.SWEEP_STOP:g}") for code in vco.CODES]
    assert vco.SWEEP_STOP > vco.segment_ends()[-1]


def test_record_bias_writes_a_thinned_source(tmp_path, monkeypatch):
    print("-- a recorded ramp with a repeated breakpoint becomes a three-point source on ibr")
    calls = []

    def run(deck, folder, params, name, expect):
        calls.append((deck.name, params["tstop"], name))
        time = [0.0, 1e-9, 1e-9, 2e-9, 3e-9, 4e-9]
        level = [0.0, 0.2, 0.2, 0.3, 0.3, 0.3]
        (Path(folder) / "vco_bias.txt").write_text("".join(f"{t:.6e} {v:.6e}\n" for t, v in zip(time, level)))
        return {"t_end": 4e-9, "t_stop": 4e-9}

    monkeypatch.setattr(spice, "run", run)
    assert vco.record_bias(tmp_path, stop=4e-9) == 4
    assert calls == [("vco_bias.sp", "4e-09", "bias")]
    lines = (tmp_path / "ring_bias.spice").read_text().splitlines()
    assert lines[0] == "vbias ibr 0 pwl(" and lines[-1] == "+ )"
    assert [float(line.split()[1]) for line in lines[1:-1]] == pytest.approx([0.0, 1e-9, 2e-9, 4e-9])


def test_start_level_runs_again_at_the_finer_step(tmp_path, monkeypatch):
    print("-- a start run stopped on a time step too small at 20 and 10 ps runs again at 5 ps")
    calls = []

    def run(deck, folder, params, name, expect):
        calls.append(params["tmax"])
        if params["tmax"] in ("20p", "10p"):
            (Path(folder) / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 5.14e-10\n")
            raise spice.SpiceError(f"{name}: ngspice exited 1")
        return {"t_end": 1.605e-7, "t_stop": 1.605e-7, "v_start": 0.3317, "v_diode_start": 0.33, "t_open": 1.4452e-7}

    monkeypatch.setattr(spice, "run", run)
    assert vco.start_level(tmp_path) == pytest.approx((0.3317, 1.4452e-7))
    assert calls == ["20p", "10p", "5p"]
