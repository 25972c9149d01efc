"""Tests of the ring current noise measurement."""

import numpy
import pytest

from benches import ringnoise
from spice import measure

FREQUENCY = numpy.logspace(5, 9, 81)
CURRENT = 2e-3


def test_white_spectrum():
    print("-- white spectrum, 24 pA on 2 mA")
    density = numpy.full(FREQUENCY.size, 24e-12)
    worst, _ = ringnoise.worst_fraction(FREQUENCY, density, CURRENT)
    assert worst == pytest.approx(12e-9, rel=1e-9)


def test_flicker_spectrum_is_worst_at_the_band_edge():
    print("-- 1/f spectrum, worst at 1 MHz")
    density = 20e-12 * numpy.sqrt(1e6 / FREQUENCY)
    worst, where = ringnoise.worst_fraction(FREQUENCY, density, CURRENT)
    assert where == pytest.approx(1e6, rel=1e-9)
    assert worst == pytest.approx(10e-9, rel=1e-6)


def test_band_edge_between_samples_is_interpolated():
    print("-- 1/f spectrum sampled off the band edges")
    frequency = numpy.logspace(5.05, 9.05, 41)
    density = 20e-12 * numpy.sqrt(1e6 / frequency)
    worst, where = ringnoise.worst_fraction(frequency, density, CURRENT)
    assert where == pytest.approx(1e6, rel=1e-9)
    assert worst == pytest.approx(10e-9, rel=1e-6)


def test_rising_spectrum_is_worst_at_the_top_edge():
    print("-- rising spectrum, worst at 125 MHz")
    density = 4e-12 * numpy.sqrt(FREQUENCY / 1e6)
    worst, where = ringnoise.worst_fraction(FREQUENCY, density, CURRENT)
    assert where == pytest.approx(125e6, rel=1e-9)
    assert worst == pytest.approx(2e-9 * numpy.sqrt(125), rel=1e-6)


def test_peak_inside_the_band_and_outside_ignored():
    print("-- a peak at 30 MHz, larger values outside the band")
    density = numpy.full(FREQUENCY.size, 1e-12)
    density[numpy.argmin(abs(FREQUENCY - 3e7))] = 8e-12
    density[0] = 100e-12
    density[-1] = 100e-12
    worst, where = ringnoise.worst_fraction(FREQUENCY, density, CURRENT)
    assert where == pytest.approx(3e7, rel=0.06)
    assert worst == pytest.approx(4e-9, rel=1e-9)


@pytest.mark.parametrize("order", [(2e-12, 6e-12), (6e-12, 2e-12)])
def test_worst_of_two_unequal_values_in_both_orders(order):
    print(f"-- {order[0]:g} below 10 MHz, {order[1]:g} above")
    density = numpy.where(FREQUENCY < 1e7, order[0], order[1])
    worst, where = ringnoise.worst_fraction(FREQUENCY, density, CURRENT)
    assert worst == pytest.approx(3e-9, rel=1e-9)
    assert (where < 1e7) == (order[0] > order[1])


def test_density_at_a_frequency():
    print("-- density at 100 MHz of a 1/f spectrum")
    density = 20e-12 * numpy.sqrt(1e6 / FREQUENCY)
    assert ringnoise.fraction_at(FREQUENCY, density, CURRENT, 1e8) == pytest.approx(1e-9, rel=1e-6)
    assert ringnoise.fraction_at(FREQUENCY, density, CURRENT, 3.3e6) == pytest.approx(
        10e-9 / numpy.sqrt(3.3), rel=1e-6)


@pytest.mark.parametrize("frequency, density, current", [
    (FREQUENCY, numpy.full(FREQUENCY.size, numpy.nan), CURRENT),
    (FREQUENCY, numpy.full(FREQUENCY.size - 1, 1e-12), CURRENT),
    (FREQUENCY, numpy.full(FREQUENCY.size, 1e-12), 0.0),
    (FREQUENCY, numpy.full(FREQUENCY.size, 1e-12), -CURRENT),
    (FREQUENCY, numpy.full(FREQUENCY.size, 1e-12), numpy.nan),
    (FREQUENCY, numpy.zeros(FREQUENCY.size), CURRENT),
    (numpy.logspace(7, 9, 20), numpy.full(20, 1e-12), CURRENT),
    (numpy.logspace(5, 7.5, 20), numpy.full(20, 1e-12), CURRENT),
    (FREQUENCY[::-1], numpy.full(FREQUENCY.size, 1e-12), CURRENT),
    ([], [], CURRENT),
    (None, None, CURRENT),
])
def test_missing_or_garbled_input_fails(frequency, density, current):
    print("-- a spectrum or current that can't be judged")
    with pytest.raises(measure.MeasureError):
        ringnoise.worst_fraction(frequency, density, current)


def test_spectrum_file_is_read(tmp_path):
    print("-- a two-column noise file")
    path = tmp_path / "ringnoise.txt"
    numpy.savetxt(path, numpy.column_stack([FREQUENCY, numpy.full(FREQUENCY.size, 3e-12)]))
    frequency, density = ringnoise.read_spectrum(path)
    assert frequency == pytest.approx(FREQUENCY)
    assert density == pytest.approx(numpy.full(FREQUENCY.size, 3e-12))


@pytest.mark.parametrize("text", ["", "1e6 2e-12 5\n2e6 3e-12 5\n", "1e6 abc\n2e6 3e-12\n",
                                  "1e6 2e-12\n2e6 3e-12\n"])
def test_garbled_or_short_file_fails(tmp_path, text):
    print("-- an empty, garbled or short noise file")
    path = tmp_path / "ringnoise.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        ringnoise.read_spectrum(path)


def test_missing_file_fails(tmp_path):
    print("-- no noise file")
    with pytest.raises(measure.MeasureError):
        ringnoise.read_spectrum(tmp_path / "ringnoise.txt")


def ring(table):
    """Frequency of each code from a table, recording the codes asked for."""
    asked = []

    def frequency_of(code):
        asked.append(code)
        return table[code]

    return frequency_of, asked


@pytest.mark.parametrize("target, expected", [(5.0e9, 4), (5.2e9, 3), (4.95e9, 4), (10e9, 0), (1e9, 15)])
def test_code_search_finds_the_nearest_band(target, expected):
    print(f"-- code nearest {target / 1e9:g} GHz on bands 10% apart")
    table = [7.2e9 / 1.1 ** code for code in range(16)]
    frequency_of, asked = ring(table)
    assert ringnoise.nearest_code(frequency_of, target) == expected
    assert asked[0] == 8


def test_code_search_tie_keeps_the_faster_band():
    print("-- target midway between two bands")
    table = [6.0e9 - 0.2e9 * code for code in range(16)]
    frequency_of, _ = ring(table)
    assert ringnoise.nearest_code(frequency_of, 5.1e9) == 4
