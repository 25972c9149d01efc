"""Tests of the loop's crossover, phase margin and trim constant."""

import math

import pytest

from model import dynamics
from model.fit import linear_fit

R, C1, C2 = 6.3e3, 16e-12, 0.63e-12


def textbook(icp, kvco, n, r, c1):
    """Crossover (Hz) and phase margin (deg) of the charge-pump loop with R and C1 alone, no delay."""
    a = icp * kvco / (n * c1)
    tau = r * c1
    omega = math.sqrt((a * a * tau * tau + math.sqrt(a ** 4 * tau ** 4 + 4 * a * a)) / 2)
    return omega / (2 * math.pi), math.degrees(math.atan(omega * tau))


@pytest.mark.parametrize("icp, kvco, n", [(41e-6, 3.2e9, 16), (20e-6, 5e9, 12), (60e-6, 2e9, 20)])
def test_second_order_closed_form(icp, kvco, n):
    crossover, margin = textbook(icp, kvco, n, R, C1)
    print(f"-- {icp * 1e6:.0f} uA, {kvco / 1e9:.1f} GHz/V, N = {n}: {crossover / 1e6:.3f} MHz, {margin:.2f} deg")
    arguments = (icp, kvco, n, R, C1, 1e-30)
    assert dynamics.crossover_hz(*arguments, tref=0.0) == pytest.approx(crossover, rel=1e-6)
    assert dynamics.phase_margin_deg(*arguments, tref=0.0) == pytest.approx(margin, abs=1e-4)

    print("-- the sampling delay leaves the crossover and takes w Tref / 2 off the margin")
    assert dynamics.crossover_hz(*arguments) == pytest.approx(crossover, rel=1e-6)
    delay = math.degrees(2 * math.pi * crossover * 2e-9)
    assert dynamics.phase_margin_deg(*arguments) == pytest.approx(margin - delay, abs=1e-4)


def test_design_values():
    print("-- Kvco/N of 200 MHz/V at N = 16: 41.4 uA for 8 MHz, 68 deg, about 62 with the delay")
    icp = dynamics.pump_for_crossover(3.2e9, 16, R, C1, C2)
    assert icp == pytest.approx(41.4e-6, rel=2e-3)
    assert dynamics.crossover_hz(icp, 3.2e9, 16, R, C1, C2) == pytest.approx(8e6, rel=1e-6)
    assert dynamics.phase_margin_deg(icp, 3.2e9, 16, R, C1, C2, tref=0.0) == pytest.approx(68.0, abs=0.5)
    assert dynamics.phase_margin_deg(icp, 3.2e9, 16, R, C1, C2) == pytest.approx(68.0 - 5.76, abs=0.5)
    assert abs(dynamics.open_loop_gain(8e6, icp, 3.2e9, 16, R, C1, C2)) == pytest.approx(1.0, rel=1e-6)


def test_bad_arguments_fail():
    with pytest.raises(dynamics.DynamicsError):
        dynamics.crossover_hz(0.0, 3.2e9, 16, R, C1, C2)
    with pytest.raises(dynamics.DynamicsError):
        dynamics.crossover_hz(1e-30, 3.2e9, 16, R, C1, C2)


def test_trim_constant_of_the_plan():
    print("-- 1.25 uA unit, taps 0.26 to 0.44 V, R C1 C2 of the plan: K = 16 Tref dV wc / (|Z| unit)")
    fit = linear_fit(unit_a=1.25e-6)
    s = 2j * math.pi * 8e6
    impedance = abs((1 + s * R * C1) / (s * (C1 + C2 + s * R * C1 * C2)))
    expected = 16 * 4e-9 * 0.18 * 2 * math.pi * 8e6 / (impedance * 1.25e-6)
    assert expected == pytest.approx(76.4, abs=0.1)
    assert dynamics.trim_constant(fit) == pytest.approx(expected, rel=1e-9)
    assert dynamics.trim_constant(linear_fit(unit_a=2.5e-6)) == pytest.approx(expected / 2, rel=1e-9)


@pytest.mark.parametrize("n", [12, 20])
def test_trim_sets_the_crossover_of_a_linear_ring(n):
    print(f"-- N = {n}, a ring linear in vtune: the trimmed crossover is 8 MHz within the DAC and count steps")
    fit = linear_fit(kvco_hz_per_v=4e9)
    result = dynamics.trimmed_loop(fit, n, dynamics.trim_constant(fit))
    assert fit.ring_hz(result["band"], fit.tap_voltage(7)) >= n * 250e6
    if result["band"] < 15:
        assert fit.ring_hz(result["band"] + 1, fit.tap_voltage(7)) < n * 250e6
    print(f"-- band {result['band']}, dC {result['delta']}, code {result['icp']}, "
          f"{result['crossover_hz'] / 1e6:.2f} MHz, {result['phase_margin_deg']:.1f} deg")
    assert result["crossover_hz"] == pytest.approx(8e6, rel=0.05)
    assert 0 <= result["tap"] <= 7


def test_trim_constant_at_lock_of_a_linear_ring():
    print("-- a ring linear in vtune has its secant gain everywhere, so both constants agree within a count")
    fit = linear_fit(kvco_hz_per_v=4e9)
    mean, each = dynamics.trim_constant_at_lock(fit, (12, 16, 20))
    assert len(each) == 3
    assert mean == pytest.approx(dynamics.trim_constant(fit), rel=0.04)
