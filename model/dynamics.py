"""Open-loop gain, crossover and phase margin of the CREBS loop, and the trim constant."""

import math

import numpy
from scipy.optimize import brentq

REFERENCE_HZ = 250e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
CROSSOVER_HZ = 8e6
TRIM_CYCLES = 64
PRESCALE = 4
SEARCH_TAP = 7
LOW_TAP, HIGH_TAP = 0, 7
TAPS = 8
CODES = 63
LOWEST_HZ, HIGHEST_HZ = 1e3, 1e10


class DynamicsError(ValueError):
    pass


def filter_impedance(freq_hz, r, c1, c2):
    """Impedance (Ohm) of R in series with C1, C2 across both, seen from vtune."""
    s = 2j * numpy.pi * numpy.asarray(freq_hz, dtype=float)
    return (1 + s * r * c1) / (s * (c1 + c2 + s * r * c1 * c2))


def _check(icp_a, kvco_hz_per_v, n, r, c1, c2):
    if min(icp_a, kvco_hz_per_v, n, r, c1, c2) <= 0:
        raise DynamicsError("pump current, oscillator gain, N, R, C1 and C2 must all be positive")


def open_loop_gain(freq_hz, icp_a, kvco_hz_per_v, n, r, c1, c2, tref=REFERENCE_PERIOD):
    """Open-loop gain: pump Icp/2pi (A/rad), filter Z, ring 2pi Kvco/s (rad/Vs), divider 1/N, and the
    detector's half-period sampling delay exp(-s Tref/2)."""
    _check(icp_a, kvco_hz_per_v, n, r, c1, c2)
    s = 2j * numpy.pi * numpy.asarray(freq_hz, dtype=float)
    return icp_a * filter_impedance(freq_hz, r, c1, c2) * kvco_hz_per_v / (n * s) * numpy.exp(-s * tref / 2)


def crossover_hz(icp_a, kvco_hz_per_v, n, r, c1, c2, tref=REFERENCE_PERIOD):
    """Open-loop unity-gain frequency (Hz)."""
    def excess(log_f):
        return math.log(abs(open_loop_gain(10 ** log_f, icp_a, kvco_hz_per_v, n, r, c1, c2, tref)))

    low, high = math.log10(LOWEST_HZ), math.log10(HIGHEST_HZ)
    if excess(low) <= 0 or excess(high) >= 0:
        raise DynamicsError(f"the loop gain does not cross unity between {LOWEST_HZ:g} and {HIGHEST_HZ:g} Hz")
    return 10 ** brentq(excess, low, high, xtol=1e-12)


def phase_margin_deg(icp_a, kvco_hz_per_v, n, r, c1, c2, tref=REFERENCE_PERIOD):
    """180 degrees plus the open-loop phase at the crossover, the sampling delay included."""
    frequency = crossover_hz(icp_a, kvco_hz_per_v, n, r, c1, c2, tref)
    impedance = filter_impedance(frequency, r, c1, c2)

    # Unwrap by parts: the filter lies within -180 to 0 degrees, the ring adds -90, the delay its own.
    phase = math.degrees(numpy.angle(impedance)) - 90.0 - math.degrees(2 * math.pi * frequency * tref / 2)
    return 180.0 + phase


def pump_for_crossover(kvco_hz_per_v, n, r, c1, c2, crossover=CROSSOVER_HZ):
    """Pump current (A) that puts the unity gain exactly at the crossover; the delay leaves |L| alone."""
    _check(1.0, kvco_hz_per_v, n, r, c1, c2)
    omega = 2 * math.pi * crossover
    return n * omega / (kvco_hz_per_v * abs(filter_impedance(crossover, r, c1, c2)))


def trim_constant(fit, crossover=CROSSOVER_HZ):
    """K of icp = K N / dC that sets the crossover, from the fit's taps, filter and DAC step.

    A count over 64 reference cycles at divide-by-4 is C = 64 Tref f / 4 = 16 Tref f, so the trim
    difference between taps 7 and 0 is dC = 16 Tref Ksec dV, with dV the tap 7 less tap 0 voltage and
    Ksec the ring's secant gain. The crossover condition |L(j wc)| = 1 gives
    Icp = N wc / (Kvco |Z(j wc)|). Taking Kvco = Ksec and Icp = code * unit:
    code = N wc 16 Tref dV / (dC |Z(j wc)| unit) = K N / dC, with K = 16 Tref dV wc / (|Z(j wc)| unit).
    """
    counts_per_hz = TRIM_CYCLES * REFERENCE_PERIOD / PRESCALE
    spread = fit.tap_voltage(HIGH_TAP) - fit.tap_voltage(LOW_TAP)
    omega = 2 * math.pi * crossover
    impedance = abs(filter_impedance(crossover, fit.r_ohm, fit.c1_f, fit.c2_f))
    return counts_per_hz * spread * omega / (impedance * fit.pump_unit())


def trim_constant_at_lock(fit, ratios=range(12, 21), crossover=CROSSOVER_HZ):
    """K that sets the crossover with the ring's local gain at the lock voltage rather than its secant
    gain between the taps, one value for each N (before the code is rounded), and their mean."""
    found = []
    for n in ratios:
        band = search_band(fit, n)
        delta = trim_count(fit, band, HIGH_TAP) - trim_count(fit, band, LOW_TAP)
        vtune = fit.vtune_for(band, n * REFERENCE_HZ)
        needed = pump_for_crossover(fit.ring_gain(band, vtune), n, fit.r_ohm, fit.c1_f, fit.c2_f, crossover)
        found.append(needed * delta / (n * fit.pump_unit(vtune)))
    return float(numpy.mean(found)), found


def trim_count(fit, band, tap):
    """Prescaler cycles in 64 reference cycles with the hold divider at a tap."""
    return math.floor(TRIM_CYCLES * REFERENCE_PERIOD / PRESCALE * fit.ring_hz(band, fit.tap_voltage(tap)))


def search_band(fit, n):
    """Band the successive-approximation search keeps at tap 7: a trial bit stays while the ring is too fast."""
    target = n * REFERENCE_HZ
    code = 0
    for bit in (8, 4, 2, 1):
        if fit.ring_hz(code | bit, fit.tap_voltage(SEARCH_TAP)) >= target:
            code |= bit
    return code


def trimmed_loop(fit, n, k_trim, crossover=None):
    """Band, trim counts, pump code, lock voltage, crossover and phase margin after the search and trim at N."""
    band = search_band(fit, n)
    high, low = trim_count(fit, band, HIGH_TAP), trim_count(fit, band, LOW_TAP)
    delta = high - low
    if delta <= 0:
        raise DynamicsError(f"N = {n}, band {band}: trim difference {delta}")
    code = min(max(math.floor(k_trim * n / delta + 0.5), 1), CODES)
    error = 16 * n - low
    tap = min(max(math.floor(7 * error / delta + 0.5), 0), TAPS - 1)
    vtune = fit.vtune_for(band, n * REFERENCE_HZ)
    up, down = fit.pump_current(code, vtune)
    icp = (up + down) / 2
    kvco = fit.ring_gain(band, vtune)
    arguments = (icp, kvco, n, fit.r_ohm, fit.c1_f, fit.c2_f)
    return {"n": n, "band": band, "count_high": high, "count_low": low, "delta": delta, "icp": code,
            "tap": tap, "vtune": vtune, "icp_a": icp, "kvco": kvco,
            "crossover_hz": crossover_hz(*arguments), "phase_margin_deg": phase_margin_deg(*arguments)}
