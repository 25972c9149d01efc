"""Random jitter estimate of the CREBS loop."""

import math
from dataclasses import dataclass, field

import numpy

from model import dynamics

# Every phase noise here is the one-sided density S_phi (rad^2/Hz) of the excess phase, and the
# single-sideband phase noise is L(f) = S_phi(f) / 2.

BOLTZMANN = 1.380649e-23
BAND_HZ = (10e3, 125e6)
REFERENCE_FLOOR_DBC = -150.0
STAGES = 3
LEAST_KICKS = 20
LARGEST_GAP = 2 * math.pi / 8
LEAST_PREAMBLE_EDGES = 4
LEAST_SEGMENT_EDGES = 2
GRID_POINTS = 720
SOURCES = ("ring", "flicker", "bias", "pump", "filter", "reference")
FOM_OFFSET_HZ = 1e6
MILLIWATT = 1e-3

# Thermal floor of a three-stage ring, L >= 7.33 kT/P (f0/df)^2 (Navid, Lee and Dutton, "Minimum
# Achievable Phase Noise of RC Oscillators", section on ring oscillators).
RING_THERMAL_FACTOR = 7.33


class JitterError(ValueError):
    pass


def _finite(name, values, least=1):
    array = numpy.asarray(values, dtype=float)
    if array.size < least:
        raise JitterError(f"{name} holds {array.size} values, {least} or more needed")
    if not numpy.all(numpy.isfinite(array)):
        raise JitterError(f"{name} holds a value that is not finite")
    return array


# Ring's phase sensitivity

def edge_grid(rises, falls):
    """Period and the rising and falling edge times at cycle zero, by least squares with one period."""
    rises = _finite("rising edges", rises, LEAST_PREAMBLE_EDGES)
    falls = _finite("falling edges", falls, LEAST_PREAMBLE_EDGES - 1)
    rough = numpy.median(numpy.diff(rises))
    if not rough > 0:
        raise JitterError("the edges before the first kick do not rise in time")
    count = rises.size + falls.size
    design = numpy.zeros((count, 3))
    design[:rises.size, 0] = numpy.round((rises - rises[0]) / rough)
    design[rises.size:, 0] = numpy.round((falls - falls[0]) / rough)
    design[:rises.size, 1] = 1.0
    design[rises.size:, 2] = 1.0
    times = numpy.concatenate([rises, falls])
    (period, rise, fall), *_ = numpy.linalg.lstsq(design, times, rcond=None)
    return float(period), float(rise), float(fall)


def kick_sensitivity(rises, falls, kicks, charges, settled, settle_cycles=2.0, width=0.0):
    """Phase in the cycle (rad, from a rising edge) and phase sensitivity (rad/C) of each kick.

    rises and falls are the crossing times of one ring output, kicks the centres of the charge
    pulses (each width long) and charges their charges. The edges from settled to the first kick
    give the period and the undisturbed edge grid. The edges from settle_cycles after a kick to
    the next kick give that segment's offset from the grid, and each kick moved the phase by the
    change of offset across it: a kick that brings the edges earlier advances the phase.
    """
    rises = _finite("rising edges", rises, 0)
    falls = _finite("falling edges", falls, 0)
    if rises.size == 0 or falls.size == 0:
        raise JitterError(f"the ring output crosses its middle level {rises.size} times rising and "
                          f"{falls.size} times falling")
    kicks = _finite("kick times", kicks)
    charges = _finite("kick charges", charges)
    if kicks.shape != charges.shape or kicks.ndim != 1:
        raise JitterError("kick times and charges must be equal one-dimensional arrays")
    if numpy.any(numpy.diff(kicks) <= 0):
        raise JitterError("kick times must rise")
    if numpy.any(charges == 0):
        raise JitterError("a kick carries no charge")
    before = (rises >= settled) & (rises < kicks[0] - width / 2)
    falling = (falls >= settled) & (falls < kicks[0] - width / 2)
    if before.sum() < LEAST_PREAMBLE_EDGES or falling.sum() < LEAST_PREAMBLE_EDGES - 1:
        raise JitterError(f"{before.sum()} rising and {falling.sum()} falling edges before the first kick, "
                          f"{LEAST_PREAMBLE_EDGES} of each needed")
    period, rise, fall = edge_grid(rises[before], falls[falling])

    offsets = [0.0]
    phases = []
    for index, kick in enumerate(kicks):
        phases.append(2 * math.pi * (((kick - rise - offsets[-1]) / period) % 1.0))
        start = kick + width / 2 + settle_cycles * period
        stop = kicks[index + 1] - width / 2 if index + 1 < kicks.size else math.inf
        deviations = []
        for edges, zero in ((rises, rise), (falls, fall)):
            chosen = edges[(edges >= start) & (edges < stop)]
            cycles = numpy.round((chosen - zero - offsets[-1]) / period)
            deviations.extend(chosen - zero - cycles * period)
        if len(deviations) < LEAST_SEGMENT_EDGES:
            raise JitterError(f"kick {index} at {kick * 1e9:.4f} ns: {len(deviations)} settled edges before "
                              f"the next kick, {LEAST_SEGMENT_EDGES} needed")
        offsets.append(float(numpy.mean(deviations)))
    shifts = numpy.diff(offsets)
    sensitivity = -2 * math.pi * shifts / (period * charges)
    return numpy.array(phases), sensitivity, period


def check_sensitivity(phases, sensitivity):
    """Raise unless the kicks are enough, finite and spread over the whole cycle."""
    phases = _finite("kick phases", phases)
    sensitivity = _finite("phase sensitivity", sensitivity)
    if phases.shape != sensitivity.shape:
        raise JitterError("kick phases and sensitivities must be equal arrays")
    if phases.size < LEAST_KICKS:
        raise JitterError(f"{phases.size} kicks, {LEAST_KICKS} or more needed")
    if numpy.any(phases < 0) or numpy.any(phases >= 2 * math.pi):
        raise JitterError("kick phases must lie in one cycle, 0 to 2 pi")
    order = numpy.sort(phases)
    gaps = numpy.diff(numpy.concatenate([order, [order[0] + 2 * math.pi]]))
    if gaps.max() > LARGEST_GAP:
        raise JitterError(f"the kicks leave {math.degrees(gaps.max()):.0f} degrees of the cycle unsampled")
    return phases, sensitivity


def periodic(phases, values, grid):
    """Linear interpolation over one cycle, closed across 2 pi; values may carry further axes after the first."""
    phases = numpy.asarray(phases, dtype=float)
    values = numpy.asarray(values, dtype=float)
    order = numpy.argsort(phases)
    phases, values = phases[order], values[order]
    closed = numpy.concatenate([phases[-1:] - 2 * math.pi, phases, phases[:1] + 2 * math.pi])
    padded = numpy.concatenate([values[-1:], values, values[:1]])
    flat = padded.reshape(padded.shape[0], -1)
    found = numpy.stack([numpy.interp(grid, closed, column) for column in flat.T], axis=-1)
    return found.reshape((len(grid),) + values.shape[1:])


# Free-running ring

def stage_phase_noise(freq, kick_phases, sensitivity, bias_phases, white, flicker, stages=STAGES):
    """Free-running phase noise (rad^2/Hz) of the ring's stages, white and flicker parts.

    white (bias points x frequencies, A^2/Hz) and flicker (devices x bias points x frequencies,
    A/sqrt(Hz)) are the short-circuit noise into the observed node at the cycle's bias points, and
    sensitivity is that node's (rad/C). With the effective sensitivity h(phi) alpha(phi):
    S_phi = stages <h^2 S_white> / (2 pi f)^2 for the white part, and
    S_phi = stages sum over devices of <h alpha_d>^2 / (2 pi f)^2 for flicker, which moves slowly
    over a cycle and so converts through the mean. The stages are alike, so every node has the same
    sensitivity and noise a third of a cycle apart and adds the same share.
    """
    freq = _finite("frequencies", freq, 2)
    check_sensitivity(kick_phases, sensitivity)
    bias_phases = _finite("bias point phases", bias_phases, 4)
    white = _finite("white noise", white)
    flicker = _finite("flicker noise", flicker)
    if white.shape != (bias_phases.size, freq.size):
        raise JitterError(f"white noise has shape {white.shape}, {(bias_phases.size, freq.size)} expected")
    if flicker.ndim != 3 or flicker.shape[1:] != (bias_phases.size, freq.size):
        raise JitterError(f"flicker noise has shape {flicker.shape}, (devices, {bias_phases.size}, {freq.size}) "
                          "expected")
    if numpy.any(white < 0) or numpy.any(flicker < 0):
        raise JitterError("a noise density is negative")
    grid = numpy.linspace(0, 2 * math.pi, GRID_POINTS, endpoint=False)
    h = periodic(kick_phases, sensitivity, grid)
    omega = 2 * math.pi * freq

    # white through the rms of the effective sensitivity
    white_grid = periodic(bias_phases, white, grid)
    white_part = stages * numpy.mean(h[:, None] ** 2 * white_grid, axis=0) / omega ** 2

    # flicker through its mean, device by device
    means = numpy.array([numpy.mean(h[:, None] * periodic(bias_phases, device, grid), axis=0) for device in flicker])
    flicker_part = stages * numpy.sum(means ** 2, axis=0) / omega ** 2
    return white_part, flicker_part


def current_phase_noise(freq, fractional, carrier_hz):
    """Free-running phase noise (rad^2/Hz) from the ring's fractional current noise (1/sqrt(Hz)).

    The ring runs as a current-controlled oscillator, so its fractional frequency noise is the
    current's, and S_phi = (f0 y)^2 / f^2.
    """
    freq = _finite("frequencies", freq, 2)
    fractional = _finite("fractional current noise", fractional)
    if fractional.shape != freq.shape:
        raise JitterError("fractional current noise and frequencies must be equal arrays")
    return (carrier_hz * fractional) ** 2 / freq ** 2


# Loop

def loop_gain(freq, icp_a, kvco_hz_per_v, n, r, c1, c2):
    try:
        return dynamics.open_loop_gain(freq, icp_a, kvco_hz_per_v, n, r, c1, c2)
    except dynamics.DynamicsError as error:
        raise JitterError(str(error)) from error


def high_pass(gain):
    """|1 / (1 + G)|^2, which the ring's own noise sees."""
    return numpy.abs(1 / (1 + gain)) ** 2


def low_pass(gain, n):
    """|N G / (1 + G)|^2, which the detector's input phase and the pump's noise see."""
    return numpy.abs(n * gain / (1 + gain)) ** 2


def pump_current_noise(white, flicker, on_fraction):
    """Pump noise current (A^2/Hz) averaged over the reference period, from its density with up and down on.

    The pump reaches vtune only while up and down overlap, a fraction d of the period. White noise
    scales with d, while flicker, which stays correlated from one comparison to the next, scales
    with d^2.
    """
    white = _finite("pump white noise", white)
    flicker = _finite("pump flicker noise", flicker)
    if not 0 < on_fraction < 1:
        raise JitterError(f"the pump's on fraction {on_fraction} lies outside 0 to 1")
    if numpy.any(white < 0) or numpy.any(flicker < 0):
        raise JitterError("a pump noise density is negative")
    return white * on_fraction + flicker * on_fraction ** 2


def pump_phase_noise(current_noise, icp_a, gain, n):
    """Output phase noise of the pump's current noise (A^2/Hz): input phase (2 pi / Icp)^2 S_i, low-passed."""
    return current_noise * (2 * math.pi / icp_a) ** 2 * low_pass(gain, n)


def filter_phase_noise(freq, r, c1, c2, kvco_hz_per_v, temp_c, gain):
    """Output phase noise of the filter resistor's 4kTR.

    A source in series with R reaches vtune through C1 / (C1 + C2 + s R C1 C2), the ring
    integrates vtune into phase at 2 pi Kvco / s, and the loop high-passes the result.
    """
    s = 2j * math.pi * numpy.asarray(freq, dtype=float)
    thermal = 4 * BOLTZMANN * (temp_c + 273.15) * r
    divider = c1 / (c1 + c2 + s * r * c1 * c2)
    return thermal * numpy.abs(divider * 2 * math.pi * kvco_hz_per_v / s) ** 2 * high_pass(gain)


def reference_phase_noise(gain, n, floor_dbc=REFERENCE_FLOOR_DBC):
    """Output phase noise of a clean crystal reference with a flat floor in dBc/Hz, low-passed."""
    return 2 * 10 ** (floor_dbc / 10) * low_pass(gain, n)


# Integration

def integrated_ssb(freq, ssb, band=BAND_HZ):
    """Integral of L(f) over the band, each interval taken as a power law between its ends."""
    freq = _finite("frequencies", freq, 2)
    ssb = _finite("phase noise", ssb, 2)
    if freq.shape != ssb.shape or freq.ndim != 1:
        raise JitterError("frequencies and phase noise must be equal one-dimensional arrays")
    if numpy.any(freq <= 0) or numpy.any(numpy.diff(freq) <= 0):
        raise JitterError("frequencies must be positive and rise")
    if numpy.any(ssb < 0):
        raise JitterError("phase noise must not be negative")
    low, high = band
    if freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise JitterError(f"the spectrum spans {freq[0]:g} to {freq[-1]:g} Hz, not {low:g} to {high:g} Hz")

    # Clip to the band, in log-log where both neighbours are above zero.
    edges = numpy.clip(freq, low, high)
    values = numpy.interp(edges, freq, ssb)
    positive = numpy.all(ssb > 0)
    if positive:
        values = numpy.exp(numpy.interp(numpy.log(edges), numpy.log(freq), numpy.log(ssb)))
    total = 0.0
    for f1, f2, l1, l2 in zip(edges[:-1], edges[1:], values[:-1], values[1:]):
        if f2 <= f1:
            continue
        if l1 <= 0 or l2 <= 0:
            total += (l1 + l2) / 2 * (f2 - f1)
            continue
        slope = math.log(l2 / l1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += l1 * f1 * math.log(f2 / f1)
        else:
            total += l1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def rms_jitter_s(freq, ssb, carrier_hz, band=BAND_HZ):
    """RMS jitter (s) at the carrier from L(f): sqrt(2 integral of L) / (2 pi f0)."""
    if not carrier_hz > 0:
        raise JitterError(f"carrier {carrier_hz} Hz is not positive")
    return math.sqrt(2 * integrated_ssb(freq, ssb, band)) / (2 * math.pi * carrier_hz)


# Figures of merit

def ssb_dbc(freq, ssb, offset_hz=FOM_OFFSET_HZ):
    """L (dBc/Hz) at one offset, interpolated on log-log axes."""
    freq = _finite("frequencies", freq, 2)
    ssb = _finite("phase noise", ssb, 2)
    if freq.shape != ssb.shape or freq.ndim != 1:
        raise JitterError("frequencies and phase noise must be equal one-dimensional arrays")
    if numpy.any(freq <= 0) or numpy.any(numpy.diff(freq) <= 0) or numpy.any(ssb <= 0):
        raise JitterError("frequencies must rise and phase noise must be positive to read L in dBc/Hz")
    if not freq[0] <= offset_hz <= freq[-1]:
        raise JitterError(f"the spectrum spans {freq[0]:g} to {freq[-1]:g} Hz, not {offset_hz:g} Hz")
    return 10 * float(numpy.interp(math.log(offset_hz), numpy.log(freq), numpy.log10(ssb)))


def _positive(name, value):
    if value is None or not math.isfinite(value) or value <= 0:
        raise JitterError(f"{name} {value} is not a positive number")
    return float(value)


def oscillator_fom_db(ssb_dbc_at_offset, carrier_hz, power_w, offset_hz=FOM_OFFSET_HZ):
    """FoM = -L + 20 log10(f0 / offset) - 10 log10(P / 1 mW), in dB."""
    if ssb_dbc_at_offset is None or not math.isfinite(ssb_dbc_at_offset):
        raise JitterError(f"phase noise {ssb_dbc_at_offset} dBc/Hz is not finite")
    carrier_hz = _positive("carrier", carrier_hz)
    power_w = _positive("power", power_w)
    offset_hz = _positive("offset", offset_hz)
    return -ssb_dbc_at_offset + 20 * math.log10(carrier_hz / offset_hz) - 10 * math.log10(power_w / MILLIWATT)


def ring_fom_bound_db(temp_c):
    """Greatest FoM that thermal noise allows a three-stage ring at a temperature, in dB."""
    if temp_c is None or not math.isfinite(temp_c) or temp_c <= -273.15:
        raise JitterError(f"temperature {temp_c} C is not physical")
    return -10 * math.log10(RING_THERMAL_FACTOR * BOLTZMANN * (temp_c + 273.15) / MILLIWATT)


def jitter_fom_db(jitter_s, power_w):
    """Jitter figure of merit 10 log10((sigma / 1 s)^2 P / 1 mW), in dB."""
    jitter_s = _positive("jitter", jitter_s)
    power_w = _positive("power", power_w)
    return 10 * math.log10(jitter_s ** 2 * power_w / MILLIWATT)


# Whole estimate

@dataclass
class Estimate:
    n: int
    band: int
    code: int
    vtune: float
    carrier_hz: float
    freq: numpy.ndarray
    ssb: dict
    jitter_s: dict = field(default_factory=dict)
    total_s: float = None
    ring_ssb: numpy.ndarray = None
    ring_hz: float = None
    ring_power_w: float = None
    supply_power_w: float = None

    def total_ssb(self):
        return sum(self.ssb[name] for name in SOURCES)


def estimate(freq, setting, loop, ring_white, ring_flicker, bias, pump_noise, temp_c,
             floor_dbc=REFERENCE_FLOOR_DBC, band=BAND_HZ):
    """Output phase noise of every source and its jitter over the band.

    setting holds n, band, code and vtune; loop holds icp_a, kvco_hz_per_v, r, c1 and c2.
    ring_white, ring_flicker and bias are free-running phase noise (rad^2/Hz) and pump_noise the
    pump's averaged current noise (A^2/Hz), all on freq.
    """
    freq = _finite("frequencies", freq, 2)
    n = setting["n"]
    carrier = n * dynamics.REFERENCE_HZ
    gain = loop_gain(freq, loop["icp_a"], loop["kvco_hz_per_v"], n, loop["r"], loop["c1"], loop["c2"])
    spectra = {
        "ring": numpy.asarray(ring_white) * high_pass(gain),
        "flicker": numpy.asarray(ring_flicker) * high_pass(gain),
        "bias": numpy.asarray(bias) * high_pass(gain),
        "pump": pump_phase_noise(numpy.asarray(pump_noise), loop["icp_a"], gain, n),
        "filter": filter_phase_noise(freq, loop["r"], loop["c1"], loop["c2"], loop["kvco_hz_per_v"], temp_c, gain),
        "reference": reference_phase_noise(gain, n, floor_dbc) * numpy.ones_like(freq),
    }
    free_running = (numpy.asarray(ring_white) + numpy.asarray(ring_flicker) + numpy.asarray(bias)) / 2
    result = Estimate(n=n, band=setting["band"], code=setting["code"], vtune=setting["vtune"], carrier_hz=carrier,
                      freq=freq, ssb={name: spectra[name] / 2 for name in SOURCES}, ring_ssb=free_running)
    for name in SOURCES:
        if result.ssb[name].shape != freq.shape:
            raise JitterError(f"the {name} spectrum does not match the frequencies")
        result.jitter_s[name] = rms_jitter_s(freq, result.ssb[name], carrier, band)
    result.total_s = rms_jitter_s(freq, result.total_ssb(), carrier, band)
    return result


def worst(estimates):
    """The estimate with the greatest total jitter; an empty list or an unfinished estimate raises."""
    estimates = list(estimates)
    if not estimates:
        raise JitterError("no jitter estimate to choose from")
    for item in estimates:
        if item.total_s is None or not math.isfinite(item.total_s):
            raise JitterError(f"the estimate at N = {item.n} has no total")
    return max(estimates, key=lambda item: item.total_s)
