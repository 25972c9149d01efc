"""Tests of the model's comparison with a transistor response."""

import math

import numpy
import pytest

from model import compare, loop
from model.fit import linear_fit

STEP = 0.25e-9
CYCLES = 85


def response(kvco_hz_per_v=4e9, code=33, cycles=CYCLES):
    """The model's step response at N = 20 with a ring of the given gain: 4 GHz/V and code 33 cross at 8 MHz."""
    return loop.phase_step_response(linear_fit(kvco_hz_per_v=kvco_hz_per_v), n=20, band=0, icp=code, vtune=0.35,
                                    step_s=STEP, cycles=cycles)


@pytest.fixture(scope="module")
def reference():
    return response()


def test_settled_value_of_a_decay():
    print("-- 5 ps plus 100 ps halving every cycle: 5 ps")
    errors = 5e-12 + 100e-12 * 0.5 ** numpy.arange(60)
    assert compare.settled_value(errors) == pytest.approx(5e-12, rel=1e-9)
    assert compare.settled_value(errors, hold=50) == pytest.approx(5e-12, rel=1e-6)
    with pytest.raises(compare.CompareError, match="20 needed"):
        compare.settled_value(errors[:19])
    with pytest.raises(compare.CompareError, match="not finite"):
        compare.settled_value(numpy.append(errors, math.nan))


def test_agreement_of_a_model_with_itself(reference):
    assert compare.agreement_pct(reference, reference) == pytest.approx(0.0, abs=1e-9)
    print("-- a constant offset is taken out by the settled values")
    assert compare.agreement_pct(reference + 7e-12, reference) == pytest.approx(0.0, abs=1e-6)


def test_twice_the_loop_gain_fails_the_row(reference):
    doubled = response(kvco_hz_per_v=8e9)
    figure = compare.agreement_pct(doubled, reference)
    print(f"-- a model with twice the loop gain: {figure:.1f}%, against the specification's 20%")
    assert figure == pytest.approx(47.5, abs=3)
    assert figure > 20


def test_twice_the_gain_in_the_sampled_equations():
    print("-- the same in the loop's sampled equations alone")
    gain, shape, pole = 0.0079, 15.5, 0.36
    reference = compare.loop_response(-STEP, CYCLES, gain, shape, pole, 0.0)
    doubled = compare.loop_response(-STEP, CYCLES, 2 * gain, shape, pole, 0.0)
    assert compare.agreement_pct(doubled, reference) == pytest.approx(47.5, abs=3)


def test_short_or_garbled_responses_fail(reference):
    with pytest.raises(compare.CompareError, match="60 needed"):
        compare.agreement_pct(reference[:50], reference)
    with pytest.raises(compare.CompareError, match="not finite"):
        compare.agreement_pct(reference, numpy.where(numpy.arange(reference.size) == 3, math.nan, reference))
    with pytest.raises(compare.CompareError, match="flat"):
        compare.agreement_pct(reference, numpy.zeros(reference.size))


@pytest.mark.parametrize("cycles", [CYCLES, 10])
def test_gain_ratio_sees_thirty_percent(reference, cycles):
    print(f"-- a response with 1.3 times the loop gain, over {cycles} cycles")
    higher = response(kvco_hz_per_v=5.2e9)[:cycles]
    ratio = compare.loop_gain_ratio(reference, higher)
    print(f"-- ratio {ratio:.4f}")
    assert ratio == pytest.approx(1.3, rel=0.01)
    assert abs(ratio - 1) > 0.10
    assert compare.loop_gain_ratio(reference, reference[:cycles]) == pytest.approx(1.0, rel=0.005)


def test_gain_ratio_both_orders(reference):
    higher = response(kvco_hz_per_v=5.2e9)
    assert compare.loop_gain_ratio(higher, reference) == pytest.approx(1 / 1.3, rel=0.01)
    lower = response(code=25, cycles=10)
    assert compare.loop_gain_ratio(reference, lower) == pytest.approx(25 / 33, rel=0.01)


def test_gain_ratio_needs_a_loop_like_first_response():
    noise = numpy.random.default_rng(7).normal(0.0, 1e-11, 60)
    with pytest.raises(compare.CompareError, match="miss the first response"):
        compare.loop_gain_ratio(noise, noise[:10])
