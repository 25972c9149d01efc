"""Band search bench measurements."""

import math

import numpy
import pytest

import spice
from benches import search
from spice import measure

VDD = 0.70
LEVEL = VDD / 2


def square(period, stop, phase=0.0, step=5e-12, edge=20e-12):
    """A rail-to-rail clock with linear edges, rising at phase + k period."""
    time = numpy.arange(0.0, stop, step)
    where = numpy.mod(time - phase, period)
    wave = numpy.clip(where / edge, 0, 1) * VDD
    falling = where >= period / 2
    wave[falling] = numpy.clip(1 - (where[falling] - period / 2) / edge, 0, 1) * VDD
    return time, wave


def test_window_count_matches_known_rate():
    print("-- pck at 1.25 ns in a 64 ns window, first edge 0.11 ns after it opens")
    time, pck = square(1.25e-9, 70e-9, phase=0.4e-9)
    opened, closed = 0.3e-9, 64.3e-9

    # Edges cross mid-supply at 0.41 ns + k 1.25 ns: 52 of them by 64.16 ns, then 0.14 ns of the next cycle
    count = search.window_count(time, pck, LEVEL, opened, closed)
    assert count == pytest.approx(52 + 0.14 / 1.25, abs=0.005)

    print("-- a clock twice as fast doubles the count")
    time, pck = square(0.625e-9, 70e-9, phase=0.4e-9)
    count = search.window_count(time, pck, LEVEL, opened, closed)
    assert count == pytest.approx(103 + 0.14 / 0.625, abs=0.01)


def test_window_count_rejects_bad_windows():
    print("-- a reversed window and a silent clock must fail")
    time, pck = square(1.25e-9, 70e-9)
    with pytest.raises(measure.MeasureError):
        search.window_count(time, pck, LEVEL, 64e-9, 1e-9)
    with pytest.raises(measure.MeasureError):
        search.window_count(time, numpy.zeros(time.size), LEVEL, 1e-9, 64e-9)
    with pytest.raises(measure.MeasureError):
        search.window_count(time, pck, LEVEL, 1e-9, 69.9e-9)


def test_loads_sit_a_count_either_side():
    print("-- loads for fractional and whole counts")
    assert search.loads_for(48.3) == (47, 50)
    assert search.loads_for(48.0) == (47, 49)
    assert search.loads_for(79.97) == (78, 81)
    with pytest.raises(measure.MeasureError):
        search.loads_for(float("nan"))
    with pytest.raises(measure.MeasureError):
        search.loads_for(1.5)


def test_wrong_decisions_count_each_polarity():
    print("-- right, swapped and one-sided decisions")
    assert search.wrong_decisions([(47, 48.3, True), (50, 48.3, False)]) == 0
    assert search.wrong_decisions([(47, 48.3, False), (50, 48.3, True)]) == 2
    assert search.wrong_decisions([(50, 48.3, False), (47, 48.3, False)]) == 1
    assert search.wrong_decisions([(47, 48.3, True), (50, 48.3, True)]) == 1
    with pytest.raises(measure.MeasureError):
        search.wrong_decisions([(48, 48.3, True)])


def test_settle_time_of_known_exponential():
    print("-- first-order settling from zero to 0.44 V with a 3.7 ns time constant")
    time = numpy.arange(0.0, 100e-9, 10e-12)
    hold = numpy.where(time > 1e-9, VDD, 0.0)
    tau = 3.7e-9
    vtune = numpy.where(time > 1e-9, 0.44 * (1 - numpy.exp(-(time - 1e-9) / tau)), 0.0)
    expected = tau * math.log(0.44 / 1e-3)
    assert search.settle_time(time, vtune, hold, LEVEL) == pytest.approx(expected, rel=0.01)

    print("-- twice the time constant doubles the settling")
    slow = numpy.where(time > 1e-9, 0.44 * (1 - numpy.exp(-(time - 1e-9) / (2 * tau))), 0.0)
    assert search.settle_time(time, slow, hold, LEVEL) == pytest.approx(2 * expected, rel=0.01)


def test_settle_time_rejects_missing_edge_and_drift():
    print("-- no hold edge, and a ramp that never settles")
    time = numpy.arange(0.0, 60e-9, 10e-12)
    with pytest.raises(measure.MeasureError):
        search.settle_time(time, numpy.full(time.size, 0.44), numpy.zeros(time.size), LEVEL)
    hold = numpy.where(time > 1e-9, VDD, 0.0)
    with pytest.raises(measure.MeasureError):
        search.settle_time(time, time * 1e7, hold, LEVEL)


def sar_band(bands, target):
    """The band of a successive-approximation search and a comparison with the next slower band."""
    code = 0
    for bit in (8, 4, 2, 1):
        if bands[code | bit] >= target:
            code |= bit
    if code == 15:
        return code
    return code if abs(bands[code] - target) <= abs(bands[code + 1] - target) else code + 1


def test_find_band_picks_nearest_from_either_side():
    print("-- 16 bands, f falling with code, as a SAR search and its neighbour would pick")
    for fixed in (7.5, 9.0, 10.5):
        bands = {code: 6.0e9 * (1 + fixed) / (code + 1 + fixed) for code in range(16)}
        for target in numpy.arange(2.0e9, 7.0e9, 0.05e9):
            calls = []

            def probe(code):
                calls.append(code)
                return bands[code]

            best = min(bands, key=lambda code: (abs(bands[code] - target), code))
            assert search.find_band(probe, target, {8: bands[8]}) == best == sar_band(bands, target)
            assert len(calls) == len(set(calls)) <= 3 and 8 not in calls

    print("-- a target beyond both ends picks the end band")
    assert search.find_band(lambda code: bands[code], 1e9) == 15
    assert search.find_band(lambda code: bands[code], 9e9) == 0

    print("-- the nearer band wins, the lower code on a tie")
    bands = {code: 6.0e9 / (1 + 0.08 * code) for code in range(16)}
    middle = (bands[3] + bands[4]) / 2
    assert search.find_band(lambda code: bands[code], middle) == 3
    assert search.find_band(lambda code: bands[code], middle * 0.999) == 4


def test_find_band_fails_on_bands_out_of_order():
    bands = {code: 6.0e9 / (1 + 0.08 * code) for code in range(16)}
    bands[5], bands[11] = bands[11], bands[5]
    with pytest.raises(measure.MeasureError, match="do not slow"):
        search.find_band(lambda code: bands[code], bands[8] * 1.001, {5: bands[5], 11: bands[11]})


def test_time_step_follows_ring():
    print("-- 50 points a cycle, capped at 4 ps")
    assert search.time_step(3e9) == pytest.approx(4e-12)
    assert search.time_step(6.25e9) == pytest.approx(3.2e-12)


def test_garbled_waveform_fails(tmp_path):
    print("-- a truncated waveform file")
    path = tmp_path / "search_wave.txt"
    path.write_text("0 0.1 0 0.2\n1e-12 0.1\n")
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(path, search.WAVES)
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(tmp_path / "missing.txt", search.WAVES)


def test_next_loads_take_each_window_from_its_own_count():
    assert search.next_loads([48.3, 48.2]) == (47, 50)
    # counts of the CI run of commit 3537a77 at tt, N = 20, which straddle 81
    assert search.next_loads([81.005, 80.988]) == (80, 82)
    low, high = search.next_loads([81.005, 80.988])
    assert low <= 81.005 - search.MARGIN and high >= 80.988 + search.MARGIN
