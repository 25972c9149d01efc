"""Tests of the ring current noise measurement."""

import numpy
import pytest

from benches import measure, ringnoise

FREQUENCY = numpy.logspace(5, 9, 81)
CURRENT = 2e-3


def test_white_spectrum():
    density = numpy.full(FREQUENCY.size, 24e-12)
    worst, _ = ringnoise.worst_fraction(FREQUENCY, density, CURRENT)
    assert worst == pytest.approx(12e-9, rel=1e-9)


def test_flicker_spectrum_is_worst_at_the_band_edge():
    density = 20e-12 * numpy.sqrt(1e6 / FREQUENCY)
    worst, where = ringnoise.worst_fraction(FREQUENCY, density, CURRENT)
    assert where == pytest.approx(1e6, rel=1e-6)
    assert worst == pytest.approx(10e-9, rel=1e-6)


def test_peak_inside_the_band_and_outside_ignored():
    density = numpy.full(FREQUENCY.size, 1e-12)
    density[numpy.argmin(abs(FREQUENCY - 3e7))] = 8e-12
    density[0] = 100e-12
    density[-1] = 100e-12
    worst, where = ringnoise.worst_fraction(FREQUENCY, density, CURRENT)
    assert where == pytest.approx(3e7, rel=0.06)
    assert worst == pytest.approx(4e-9, rel=1e-9)


@pytest.mark.parametrize("order", [(2e-12, 6e-12), (6e-12, 2e-12)])
def test_worst_of_two_unequal_values_in_both_orders(order):
    density = numpy.where(FREQUENCY < 1e7, order[0], order[1])
    worst, _ = ringnoise.worst_fraction(FREQUENCY, density, CURRENT)
    assert worst == pytest.approx(3e-9, rel=1e-9)


def test_density_at_a_frequency():
    density = 20e-12 * numpy.sqrt(1e6 / FREQUENCY)
    assert ringnoise.fraction_at(FREQUENCY, density, CURRENT, 1e8) == pytest.approx(1e-9, rel=1e-3)


@pytest.mark.parametrize("frequency, density, current", [
    (FREQUENCY, numpy.full(FREQUENCY.size, numpy.nan), CURRENT),
    (FREQUENCY, numpy.full(FREQUENCY.size - 1, 1e-12), CURRENT),
    (FREQUENCY, numpy.full(FREQUENCY.size, 1e-12), 0.0),
    (numpy.logspace(7, 9, 20), numpy.full(20, 1e-12), CURRENT),
    (FREQUENCY[::-1], numpy.full(FREQUENCY.size, 1e-12), CURRENT),
    ([], [], CURRENT),
])
def test_missing_or_garbled_input_fails(frequency, density, current):
    with pytest.raises(measure.MeasureError):
        ringnoise.worst_fraction(frequency, density, current)
