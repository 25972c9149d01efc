"""Block fits of the CREBS loop at one corner."""

import argparse
import bisect
import copy
import hashlib
import json
import math
import os
import re
import resource
import sys
from dataclasses import dataclass, field, fields
from pathlib import Path

import numpy
from scipy.interpolate import PchipInterpolator

import spice
from spice import measure, mismatch

DECKS = Path(__file__).resolve().parent / "decks"
PARTS = ("ring", "pump", "pfd", "divider", "hold")
CELLS = {
    "ring": ["crebs_bias", "crebs_vco", "crebs_buf"],
    "pump": ["crebs_bias", "crebs_cp"],
    "pfd": ["crebs_pfd"],
    "divider": ["crebs_presc", "crebs_pcnt", "crebs_wflop"],
    "hold": ["crebs_hold", "crebs_lf"],
}

CODES = 16
PUMP_BITS = 6
TAPS = 8

# Ring: five levels over the tuning window and one at the rail
RING_LEVELS = (0.20, 0.275, 0.35, 0.425, 0.50)
RING_FIRST = 3.5e-9
RING_SEGMENT = 3e-9
RING_WINDOW = 1.5e-9
# Open a segment's window 0.5 ns earlier where it holds fewer than three rising edges, because code 15
# runs near 1.6 GHz at 0.20 V at ss and -40 C. The window then still opens 1 ns after the vtune step.
RING_WIDEN = 0.5e-9
RING_POINTS = 50
RING_LEAST_POINTS = 40
RING_FIRST_GUESS_HZ = 3.5e9
RING_BAND_STEP = 1.2
# A band's frequency falls about as 1 / (code + RING_FIXED_CODES), the stage's own load counted in bank
# steps (8.9 to 9.4 at tt, 10.3 to 10.7 at ss, 7.5 to 8.2 at ff in the committed fits).
RING_FIXED_CODES = 9.0

# Pump: single bits give the weights, 33 and 63 the interaction, 21 and 42 are checks
PUMP_WEIGHT_CODES = tuple(1 << bit for bit in range(PUMP_BITS))
PUMP_SHARED_CODES = (33, 63)
PUMP_CHECK_CODES = (21, 42)
PUMP_LOW, PUMP_STEP = 0.05, 0.05
# The sweeps move vtune in 10 mV steps and keep every fifth point. A 50 mV jump near the rail can
# leave the replica amplifier's Newton solve beyond rescue, and the sweep then aborts.
PUMP_SWEEP_STEPS = (0.01, 0.002)
WINDOW = (0.20, 0.50)

# Detector: divider edges late (positive) and early (negative) of the reference
PFD_QUIET_ERRORS = (50e-12, -50e-12)
PFD_SWEEP = tuple(value * 1e-12 for value in range(100, 210, 10))
# Trap at a 10 ps cap rings after a source edge and stops the run, so the cap is 5 ps, then 3 ps.
PFD_STEP_CAPS = ("5p", "3p")
PFD_FIRST_REF = 2e-9

# Divider: a search count of three, then divide by 13 (M = 3, S = 1) at 5 GHz
DIVIDER_HZ = 5e9
SEARCH_LOAD = 3
DIVIDE_M, DIVIDE_S = 3, 1
DIVIDER_STEPS = ("5p", "4p", "3p")

# Hold divider: step from tap 7 to tap 0 at 1 ns and back at 40 ns
HOLD_FIRST, HOLD_MOVE, HOLD_STOP = 1e-9, 40e-9, 80e-9
HOLD_FIT_RANGE = (0.3, 0.003)
HOLD_STEPS = ("10p", "5p", "2p")

FIELD_KINDS = {
    "ring": ("ring_vtune", "ring_table_hz"),
    "pump": ("pump_vtune", "pump_up_bits", "pump_down_bits", "pump_up_kappa", "pump_down_kappa", "pump_checks"),
    "pfd": ("pfd_reset_s", "pfd_skew_s", "pfd_flag_s", "pfd_flag_late_s", "pfd_flag_early_s"),
    "divider": ("divider_delay_s", "search_delay_s", "flop_delay_s", "prescaler_first_edge", "terminal_lag_edges",
                "divide_offset_edges"),
    "hold": ("tap_volts", "hold_tau_s", "hold_tau_rise_s", "hold_tau_fall_s"),
}
ALWAYS = ("corner", "vdd", "temp", "rscale", "cscale", "generator", "parts", "r_ohm", "c1_f", "c2_f")


class FitError(RuntimeError):
    pass


class Curve:
    """Monotone cubic through (x, y), held at its end values outside x; evaluates plain floats fast."""

    def __init__(self, x, y):
        x = numpy.asarray(x, dtype=float)
        y = numpy.asarray(y, dtype=float)
        if x.ndim != 1 or x.shape != y.shape or x.size < 2 or numpy.any(numpy.diff(x) <= 0):
            raise FitError("a curve needs two or more points with rising x")
        if not numpy.all(numpy.isfinite(y)):
            raise FitError("a curve holds a value that is not finite")
        cubic = PchipInterpolator(x, y)
        self.x = x.tolist()
        self.coefficients = cubic.c.T.tolist()
        self.first = float(y[0])
        self.last = float(y[-1])

    def __call__(self, value):
        x = self.x
        if value <= x[0]:
            return self.first
        if value >= x[-1]:
            return self.last
        index = bisect.bisect_right(x, value) - 1
        a3, a2, a1, a0 = self.coefficients[index]
        h = value - x[index]
        return ((a3 * h + a2) * h + a1) * h + a0

    def slope(self, value):
        x = self.x
        if value <= x[0] or value >= x[-1]:
            return 0.0
        index = bisect.bisect_right(x, value) - 1
        a3, a2, a1, _ = self.coefficients[index]
        h = value - x[index]
        return (3 * a3 * h + 2 * a2) * h + a1


@dataclass
class Fit:
    corner: str
    vdd: float
    temp: float
    rscale: float
    cscale: float
    r_ohm: float
    c1_f: float
    c2_f: float
    generator: str = ""
    parts: list = field(default_factory=list)
    netlist_sha1: str = ""
    cpu_s: dict = field(default_factory=dict)

    # ring: frequency in Hz, one row a band code, one column a vtune level
    ring_vtune: list = None
    ring_table_hz: list = None

    # pump: bit weights in A against vtune, and the bits' shared-node interaction in 1/A
    pump_vtune: list = None
    pump_up_bits: list = None
    pump_down_bits: list = None
    pump_up_kappa: list = None
    pump_down_kappa: list = None
    pump_checks: dict = None

    # detector
    pfd_reset_s: float = None
    pfd_skew_s: float = None
    pfd_flag_s: float = None
    pfd_flag_late_s: float = None
    pfd_flag_early_s: float = None

    # divider: delays from the launching ring edge, and ring-edge counts from the counter's release
    divider_delay_s: float = None
    search_delay_s: float = None
    flop_delay_s: float = None
    prescaler_first_edge: int = None
    terminal_lag_edges: int = None
    divide_offset_edges: int = None

    # hold divider
    tap_volts: list = None
    hold_tau_s: float = None
    hold_tau_rise_s: float = None
    hold_tau_fall_s: float = None

    def __post_init__(self):
        self._curves = {}

    # Files

    def to_json(self, path=None):
        """The fit as JSON text, also written to path when one is given."""
        data = {item.name: getattr(self, item.name) for item in fields(self)}
        text = json.dumps(data, indent=1, sort_keys=True) + "\n"
        if path is not None:
            Path(path).write_text(text)
        return text

    @classmethod
    def from_json(cls, path=None, text=None):
        """Read a fit written by to_json; a missing, garbled or incomplete file raises FitError."""
        where = str(path) if path is not None else "fit text"
        if text is None:
            if path is None or not Path(path).is_file():
                raise FitError(f"fit file {path} is missing")
            text = Path(path).read_text()
        try:
            data = json.loads(text)
        except json.JSONDecodeError as error:
            raise FitError(f"{where} is not JSON: {error}") from error
        if not isinstance(data, dict):
            raise FitError(f"{where} does not hold a fit")
        known = {item.name for item in fields(cls)}
        unknown = sorted(set(data) - known)
        if unknown:
            raise FitError(f"{where} has unknown fields {', '.join(unknown)}")
        missing = [name for name in ALWAYS if data.get(name) is None]
        parts = data.get("parts") or []
        if not isinstance(parts, list) or any(part not in PARTS for part in parts):
            raise FitError(f"{where} names parts {parts}, not among {', '.join(PARTS)}")
        for part in parts:
            missing += [name for name in FIELD_KINDS[part] if data.get(name) is None]
        if missing:
            raise FitError(f"{where} lacks {', '.join(missing)}")
        fit = cls(**data)
        fit.check(where)
        return fit

    def check(self, where="fit"):
        """Raise FitError unless every fitted table has its shape and finite values."""
        def numbers(name, shape):
            try:
                array = numpy.asarray(getattr(self, name), dtype=float)
            except (TypeError, ValueError) as error:
                raise FitError(f"{where}: {name} is garbled") from error
            if array.shape != shape:
                raise FitError(f"{where}: {name} has shape {array.shape}, {shape} expected")
            if not numpy.all(numpy.isfinite(array)):
                raise FitError(f"{where}: {name} holds a value that is not finite")
            return array

        for name in ("vdd", "temp", "rscale", "cscale", "r_ohm", "c1_f", "c2_f"):
            numbers(name, ())
        if min(self.r_ohm, self.c1_f, self.c2_f, self.vdd) <= 0:
            raise FitError(f"{where}: filter values and vdd must be positive")
        if "ring" in self.parts:
            levels = numbers("ring_vtune", (len(RING_LEVELS) + 1,))
            if numpy.any(numpy.diff(levels) <= 0):
                raise FitError(f"{where}: ring_vtune does not rise")
            if numpy.any(numbers("ring_table_hz", (CODES, levels.size)) <= 0):
                raise FitError(f"{where}: a ring frequency is not positive")
        if "pump" in self.parts:
            volts = numbers("pump_vtune", (numpy.asarray(self.pump_vtune).size,))
            if volts.size < 3 or numpy.any(numpy.diff(volts) <= 0):
                raise FitError(f"{where}: pump_vtune needs three rising values or more")
            for name in ("pump_up_bits", "pump_down_bits"):
                numbers(name, (PUMP_BITS, volts.size))
            for name in ("pump_up_kappa", "pump_down_kappa"):
                numbers(name, (volts.size,))
        if "pfd" in self.parts:
            for name in FIELD_KINDS["pfd"]:
                numbers(name, ())
        if "divider" in self.parts:
            for name in FIELD_KINDS["divider"]:
                numbers(name, ())
            for name in ("prescaler_first_edge", "terminal_lag_edges", "divide_offset_edges"):
                if int(getattr(self, name)) != getattr(self, name):
                    raise FitError(f"{where}: {name} must be a whole number of ring edges")
        if "hold" in self.parts:
            numbers("tap_volts", (TAPS,))
            for name in ("hold_tau_s", "hold_tau_rise_s", "hold_tau_fall_s"):
                if numbers(name, ()) <= 0:
                    raise FitError(f"{where}: {name} must be positive")

    def need(self, part):
        if part not in self.parts:
            raise FitError(f"the {self.corner} fit has no {part} part (it has {', '.join(self.parts) or 'none'})")

    # Ring

    def ring_curve(self, code):
        """Frequency of one band code against vtune, as a Curve."""
        self.need("ring")
        if int(code) != code or not 0 <= code < CODES:
            raise FitError(f"band code {code} is not one of 0 to {CODES - 1}")
        key = ("ring", int(code))
        if key not in self._curves:
            self._curves[key] = Curve(self.ring_vtune, self.ring_table_hz[int(code)])
        return self._curves[key]

    def _ring_point(self, code, vtune, slope=False):
        if float(code).is_integer():
            curve = self.ring_curve(int(code))
            return curve.slope(vtune) if slope else curve(vtune)
        if not 0 <= code <= CODES - 1:
            raise FitError(f"band code {code} lies outside 0 to {CODES - 1}")
        values = [self._ring_point(index, vtune, slope) for index in range(CODES)]
        return float(PchipInterpolator(numpy.arange(CODES), values)(code))

    def ring_hz(self, code, vtune):
        """Ring frequency (Hz), PCHIP in vtune and in code, held at the end values outside the table."""
        values = numpy.vectorize(lambda c, v: self._ring_point(c, float(v)))(code, vtune)
        return float(values) if values.ndim == 0 else values

    def ring_gain(self, code, vtune):
        """Local oscillator gain d f / d vtune (Hz/V)."""
        values = numpy.vectorize(lambda c, v: self._ring_point(c, float(v), slope=True))(code, vtune)
        return float(values) if values.ndim == 0 else values

    def ring_bands(self):
        """Band codes whose frequencies are known without a run."""
        self.need("ring")
        return list(range(CODES))

    def predicted_band(self, frequency_hz, vtune, codes):
        """Band code, as a real number, that would run at frequency_hz at vtune, from the known bands nearest
        in frequency, with the frequency taken to fall as 1 / (code + fixed)."""
        if not codes:
            raise FitError("a band can only be predicted from a known one")

        # Take the fixed part from the two nearest bands where there are two.
        nearest = sorted(codes, key=lambda code: abs(math.log(self.ring_hz(code, vtune) / frequency_hz)))
        first = self.ring_hz(nearest[0], vtune)
        fixed = RING_FIXED_CODES
        if len(nearest) > 1:
            second = self.ring_hz(nearest[1], vtune)
            if first != second:
                measured = (nearest[1] * second - nearest[0] * first) / (first - second)
                if 0 < measured < 10 * CODES:
                    fixed = measured
        return (nearest[0] + fixed) * first / frequency_hz - fixed

    def band_bracket(self, frequency_hz, vtune, aim=1):
        """Highest band code that runs at frequency_hz or faster at vtune, or -1 when none does.

        The bands must slow as the code rises. Each band read is the one predicted from the bands known so
        far, aimed aim codes slow of the answer, so a fit that runs its bands on demand runs about aim + 1
        of them, and each runs after its slower neighbour.
        """
        if not frequency_hz > 0:
            raise FitError(f"a band can't run at {frequency_hz} Hz")
        fast, slow = -1, CODES
        for code in self.ring_bands():
            if self.ring_hz(code, vtune) >= frequency_hz:
                fast = max(fast, code)
            else:
                slow = min(slow, code)
        for _ in range(CODES + 1):
            if slow <= fast:
                raise FitError(f"band {slow} is slower than band {fast} at {vtune:.4f} V, "
                               "so the bands do not slow with the code")
            if slow == fast + 1:
                return fast
            known = self.ring_bands()
            guess = math.floor(self.predicted_band(frequency_hz, vtune, known)) + aim if known else CODES // 2
            code = min(max(guess, fast + 1), slow - 1)
            if self.ring_hz(code, vtune) >= frequency_hz:
                fast = code
            else:
                slow = code
        raise FitError(f"no band bracket for {frequency_hz / 1e9:.3f} GHz after {CODES + 1} reads")

    def nearest_band(self, frequency_hz, vtune):
        """Band code whose frequency at vtune lies nearest frequency_hz, the lower code on a tie.

        The answer can be the slower band of the bracket, so the bracket is aimed two codes slow, which
        lets a band run on demand take its time step from its slower neighbour as the whole fit does.
        """
        fast = self.band_bracket(frequency_hz, vtune, aim=2)
        if fast < 0:
            return 0
        if fast == CODES - 1:
            return fast
        above = abs(self.ring_hz(fast, vtune) - frequency_hz)
        below = abs(self.ring_hz(fast + 1, vtune) - frequency_hz)
        return fast if above <= below else fast + 1

    def vtune_for(self, code, frequency_hz, low=None, high=None):
        """vtune at which a band runs at a frequency, by bisection; FitError if the band can't reach it."""
        curve = self.ring_curve(code)
        low = self.ring_vtune[0] if low is None else low
        high = self.ring_vtune[-1] if high is None else high
        if not curve(low) <= frequency_hz <= curve(high):
            raise FitError(f"band {code} runs from {curve(low) / 1e9:.3f} to {curve(high) / 1e9:.3f} GHz "
                           f"between {low:.3f} and {high:.3f} V, not {frequency_hz / 1e9:.3f} GHz")
        for _ in range(60):
            middle = 0.5 * (low + high)
            if curve(middle) < frequency_hz:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    # Pump

    def pump_curves(self, code):
        """(up, down) current curves of one pump code against vtune, in A."""
        self.need("pump")
        if int(code) != code or not 0 <= code < 1 << PUMP_BITS:
            raise FitError(f"pump code {code} is not one of 0 to {(1 << PUMP_BITS) - 1}")
        key = ("pump", int(code))
        if key not in self._curves:
            volts = numpy.asarray(self.pump_vtune, dtype=float)
            up = dac_current(code, numpy.asarray(self.pump_up_bits), numpy.asarray(self.pump_up_kappa))
            down = dac_current(code, numpy.asarray(self.pump_down_bits), numpy.asarray(self.pump_down_kappa))

            # Take each current to zero at the rail it can't pass.
            grid = numpy.concatenate([[0.0], volts, [self.vdd]])
            up = numpy.concatenate([[up[0]], up, [0.0]])
            down = numpy.concatenate([[0.0], down, [down[-1]]])
            self._curves[key] = (Curve(grid, up), Curve(grid, down))
        return self._curves[key]

    def pump_current(self, code, vtune):
        """Up and down currents (A, both positive) of a pump code at a vtune."""
        up, down = self.pump_curves(code)
        return up(float(vtune)), down(float(vtune))

    def pump_unit(self, vtune=None, code=33):
        """DAC step (A): the mean of up and down at a code over the code, at vtune (default vdd/2)."""
        up, down = self.pump_current(code, self.vdd / 2 if vtune is None else vtune)
        return (up + down) / 2 / code

    # Hold divider

    def tap_voltage(self, tap):
        self.need("hold")
        if int(tap) != tap or not 0 <= tap < TAPS:
            raise FitError(f"tap {tap} is not one of 0 to {TAPS - 1}")
        return float(self.tap_volts[int(tap)])

    def hold_tau(self, rising):
        """Settling time constant of the hold divider towards a higher (rising) or lower tap."""
        self.need("hold")
        return self.hold_tau_rise_s if rising else self.hold_tau_fall_s


def linear_fit(kvco_hz_per_v=4e9, centre_hz=5e9, bank_step=0.93, unit_a=1.25e-6, vdd=0.70, r_ohm=6.3e3,
               c1_f=16e-12, c2_f=0.63e-12, reset_s=80e-12, skew_s=0.0, flag_s=150e-12, delay_s=80e-12,
               hold_tau_s=5e-9):
    """A fit of ideal blocks, for checking the model against the loop's closed forms.

    Code 0 runs at centre_hz at vdd/2 with a gain of kvco_hz_per_v, every further code at bank_step
    of the one before with the same fractional gain, and the DAC is exact units with no interaction.
    """
    levels = ring_levels(vdd)
    table = []
    for code in range(CODES):
        scale = bank_step ** code
        table.append([scale * (centre_hz + kvco_hz_per_v * (level - vdd / 2)) for level in levels])
    grid = pump_grid(vdd)
    bits = [[unit_a * (1 << bit)] * grid.size for bit in range(PUMP_BITS)]
    taps = [(0.26 + tap * 0.18 / 7) * vdd / 0.70 for tap in range(TAPS)]
    return Fit(corner="linear", vdd=vdd, temp=25.0, rscale=1.0, cscale=1.0, r_ohm=r_ohm, c1_f=c1_f, c2_f=c2_f,
               generator="model.fit.linear_fit", parts=list(PARTS),
               ring_vtune=list(levels), ring_table_hz=table,
               pump_vtune=grid.tolist(), pump_up_bits=bits, pump_down_bits=bits,
               pump_up_kappa=[0.0] * grid.size, pump_down_kappa=[0.0] * grid.size, pump_checks={},
               pfd_reset_s=reset_s, pfd_skew_s=skew_s, pfd_flag_s=flag_s, pfd_flag_late_s=flag_s,
               pfd_flag_early_s=flag_s, divider_delay_s=delay_s, search_delay_s=delay_s, flop_delay_s=delay_s,
               prescaler_first_edge=2, terminal_lag_edges=2, divide_offset_edges=0,
               tap_volts=taps, hold_tau_s=hold_tau_s, hold_tau_rise_s=hold_tau_s, hold_tau_fall_s=hold_tau_s)


def scale_ring(fit, scale):
    """A copy of a fit whose ring runs at scale times its fitted frequency."""
    fit.need("ring")
    if not scale > 0:
        raise FitError("ring scale must be positive")
    scaled = copy.deepcopy(fit)
    scaled.ring_table_hz = (numpy.asarray(fit.ring_table_hz) * scale).tolist()
    scaled._curves = {}
    return scaled


# DAC model

def dac_current(code, bits, kappa):
    """Current of a code from its bit weights: the sum, less the bits' pull on their shared node.

    Each bit's units see the other bits' current through the shared source node and switch, so to
    first order the sum A falls by kappa * (A^2 - sum of each bit's weight squared). A bit built with
    half its units halves its weight and shows in every code that holds it.
    """
    bits = numpy.asarray(bits, dtype=float)
    on = numpy.array([(int(code) >> bit) & 1 for bit in range(bits.shape[0])], dtype=float)
    total = on @ bits
    own = on @ (bits * bits)
    return total - numpy.asarray(kappa, dtype=float) * (total * total - own)


def fit_kappa(bits, codes, currents):
    """Least-squares kappa at each vtune from codes with several bits on."""
    bits = numpy.asarray(bits, dtype=float)
    numerator = numpy.zeros(bits.shape[1])
    denominator = numpy.zeros(bits.shape[1])
    for code, current in zip(codes, currents):
        on = numpy.array([(code >> bit) & 1 for bit in range(bits.shape[0])], dtype=float)
        total = on @ bits
        cross = total * total - on @ (bits * bits)
        numerator += cross * (total - numpy.asarray(current, dtype=float))
        denominator += cross * cross
    if numpy.any(denominator <= 0):
        raise FitError("the interaction needs a code with two bits or more")
    return numerator / denominator


# Filter

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)


def spice_number(token, names):
    """A SPICE value: a number with its suffix, a product of such numbers and named parameters, in braces or not."""
    text = token.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    value = 1.0
    for factor in text.split("*"):
        factor = factor.strip().lower()
        if factor in names:
            value *= names[factor]
            continue
        match = NUMBER.match(factor)
        if not match:
            raise FitError(f"value {token} is not a product of numbers and {', '.join(sorted(names))}")
        value *= float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)
    return value


def filter_values(netlist, rscale, cscale):
    """R, C1 and C2 of crebs_lf in a netlist text, times the corner's scales.

    R joins vtune and vc1, C1 is from vc1 to vss and C2 from vtune to vss, by the subcircuit's port order.
    """
    text = re.sub(r"\n\+", " ", netlist)
    match = re.search(r"^\s*\.subckt\s+crebs_lf\s+(\S+)\s+(\S+)\s+(\S+)\s*$(.*?)^\s*\.ends", text, re.I | re.M | re.S)
    if not match:
        raise FitError("the netlist has no .subckt crebs_lf with three ports")
    vtune, vc1, vss = (name.lower() for name in match.groups()[:3])
    names = {"rscale": rscale, "cscale": cscale}
    found = {"r": 0.0, "c1": 0.0, "c2": 0.0}
    for line in match.group(4).splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].lower()
        if kind not in "rc" or len(words) < 4:
            raise FitError(f"crebs_lf holds an element that is not a plain R or C: {line.strip()}")
        nodes = {words[1].lower(), words[2].lower()}
        value = spice_number(words[3], names)
        if kind == "r" and nodes == {vtune, vc1}:
            found["r"] = 1 / (1 / found["r"] + 1 / value) if found["r"] else value
        elif kind == "c" and nodes == {vc1, vss}:
            found["c1"] += value
        elif kind == "c" and nodes == {vtune, vss}:
            found["c2"] += value
        else:
            raise FitError(f"crebs_lf element {words[0]} does not fit R, C1 or C2")
    if min(found.values()) <= 0:
        raise FitError(f"crebs_lf lacks one of R, C1 and C2: {found}")
    return found["r"], found["c1"], found["c2"]


def netlist_text(cells):
    """The netlist the parts run on: signoff's where it runs, else the circuit files."""
    if spice.under_signoff():
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return spice.standalone_netlist(cells)


def run_stepped(deck, folder, params, name, caps, expect, **options):
    """Run a deck at the first step cap in caps that finishes; a run stopped on a time step too small
    is run again at the next cap, any other failure is raised."""
    for cap in caps:
        try:
            return spice.run(deck, folder, dict(params, **{caps.parameter: cap}), name=name, expect=expect, **options)
        except spice.SpiceError:
            log = Path(folder) / f"{name}.log"
            stopped = log.exists() and "timestep too small" in log.read_text().lower()
            if not stopped or cap == caps[-1]:
                raise
            spice.progress(f"{name} stopped on a time step too small at a {cap} cap, running again")


class Caps(tuple):
    """Step caps to try in order, and the deck parameter that takes them."""

    def __new__(cls, parameter, values):
        caps = super().__new__(cls, values)
        caps.parameter = parameter
        return caps


# Ring

def ring_levels(vdd):
    if vdd <= RING_LEVELS[-1]:
        raise FitError(f"vdd {vdd} V lies inside the tuning window")
    return RING_LEVELS + (vdd,)


def segment_frequencies(time, ck, level, ends, window, widen=RING_WIDEN):
    """Frequency of ck over the last window of each segment, each ending at one of ends, with the window
    opened widen earlier where it holds fewer than three rising edges."""
    time = numpy.asarray(time, dtype=float)
    ck = numpy.asarray(ck, dtype=float)
    found = []
    for end in ends:
        if end - window < time[0] or end > time[-1]:
            raise measure.MeasureError(f"segment ending at {end * 1e9:.2f} ns lies outside the run")
        mask = (time >= end - measure.edge_window(time, ck, level, end, window, widen)) & (time <= end)
        found.append(measure.frequency(time[mask], ck[mask], level))
    return found


def ring_row(folder, corner, code, expected):
    """Frequency of one band at the six vtune levels from one run of the ring deck, and the run's time step;
    expected is the band's frequency at the rail ahead of the run."""
    levels = ring_levels(corner.vdd)
    ends = [RING_FIRST + index * RING_SEGMENT for index in range(len(levels))]
    settings = {f"vt{index + 1}": f"{value:.6g}" for index, value in enumerate(levels)}
    settings.update(tfirst=f"{RING_FIRST:g}", tseg=f"{RING_SEGMENT:g}", tstop=f"{ends[-1]:g}", code=code)
    step = 1 / (RING_POINTS * expected)

    # Run again at a finer step when the rail level has too few points a cycle.
    for _ in range(2):
        caps = Caps("tstep", (f"{step:.4g}", f"{step / 2:.4g}"))
        run_stepped(DECKS / "ring.sp", folder, settings, "ring", caps, ("t_end", "t_stop"))
        waves = spice.read_wrdata(Path(folder) / "ring_wave.txt", ["ck"])
        row = segment_frequencies(waves["time"], waves["ck"], corner.vdd / 2, ends, RING_WINDOW)
        if 1 / (row[-1] * step) >= RING_LEAST_POINTS:
            return [float(value) for value in row], step
        step = 1 / (RING_POINTS * row[-1])
        spice.progress(f"code {code}: too few points a cycle at the rail, running again at {step * 1e12:.2f} ps")
    raise FitError(f"code {code}: the ring ran faster than its time step allows")


def fit_ring(folder, corner):
    """Ring frequency of every band code at six vtune levels, one run a code from the bias's operating point."""
    levels = ring_levels(corner.vdd)
    table = [None] * CODES
    expected = RING_FIRST_GUESS_HZ

    # Run the slowest code first, and take each next step from the code before it.
    for code in reversed(range(CODES)):
        row, step = ring_row(folder, corner, code, expected)
        table[code] = row
        expected = RING_BAND_STEP * row[-1]
        spice.progress(f"code {code:2d}: " + " ".join(f"{value / 1e9:6.3f}" for value in row)
                       + f" GHz, step {step * 1e12:.2f} ps")
    return {"ring_vtune": list(levels), "ring_table_hz": table}


class RingBands(Fit):
    """A fit whose ring bands are run one at a time, each when it is first read.

    A band whose next slower band is known runs at the time step that fit_ring would give it, so its
    row matches the whole fit's. Call start_bands before the first read.
    """

    def start_bands(self, folder, corner):
        self.band_folder = Path(folder)
        self.band_corner = corner
        self.ring_vtune = list(ring_levels(corner.vdd))
        self.ring_table_hz = [None] * CODES
        if "ring" not in self.parts:
            self.parts.append("ring")
        self.cpu_s["ring"] = 0.0
        return self

    def ring_bands(self):
        self.need("ring")
        return [code for code, row in enumerate(self.ring_table_hz) if row is not None]

    def ring_curve(self, code):
        self.need("ring")
        if int(code) == code and 0 <= code < CODES and self.ring_table_hz[int(code)] is None:
            band = int(code)
            start = cpu_seconds()
            row, step = ring_row(self.band_folder, self.band_corner, band, self.expected(band))
            self.ring_table_hz[band] = row
            spent = cpu_seconds() - start
            self.cpu_s["ring"] = round(self.cpu_s["ring"] + spent, 1)
            spice.progress(f"band {band:2d}: " + " ".join(f"{value / 1e9:6.3f}" for value in row)
                           + f" GHz, step {step * 1e12:.2f} ps, {spent:.0f} CPU-s")
        return super().ring_curve(code)

    def expected(self, code):
        """The band's frequency at the rail ahead of its run, as fit_ring takes it where it can."""
        slower = code + 1
        if slower == CODES:
            return RING_FIRST_GUESS_HZ
        if self.ring_table_hz[slower] is not None:
            return RING_BAND_STEP * self.ring_table_hz[slower][-1]

        # Scale from the nearest known band, or from the first guess for the slowest band.
        known = self.ring_bands()
        if not known:
            return RING_FIRST_GUESS_HZ * (CODES - 1 + RING_FIXED_CODES) / (code + RING_FIXED_CODES)
        nearest = min(known, key=lambda index: abs(index - slower))
        return (RING_BAND_STEP * self.ring_table_hz[nearest][-1]
                * (nearest + RING_FIXED_CODES) / (slower + RING_FIXED_CODES))

    def check(self, where="fit"):
        parts = self.parts
        self.parts = [part for part in parts if part != "ring"]
        try:
            super().check(where)
        finally:
            self.parts = parts
        for code in self.ring_bands():
            row = numpy.asarray(self.ring_table_hz[code], dtype=float)
            if row.shape != (len(self.ring_vtune),) or not numpy.all(numpy.isfinite(row)) or numpy.any(row <= 0):
                raise FitError(f"{where}: ring band {code} is garbled")

    def to_json(self, path=None):
        raise FitError("a fit with bands run on demand is not written out")


# Pump

def pump_grid(vdd):
    count = int(round((vdd - 2 * PUMP_LOW) / PUMP_STEP)) + 1
    return PUMP_LOW + PUMP_STEP * numpy.arange(count)


def sweep_points(grid, step):
    """Voltages of a sweep over the grid at a step that divides the grid's, and how many steps make one of the grid's."""
    every = int(round((grid[1] - grid[0]) / step))
    if every < 1 or abs(every * step - (grid[1] - grid[0])) > 1e-9:
        raise FitError(f"a sweep step of {step:g} V does not divide the grid's step of {grid[1] - grid[0]:g} V")
    return grid[0] + step * numpy.arange((grid.size - 1) * every + 1), every


def read_sweep(path, grid, step=None):
    """Currents at the grid's voltages of a DC sweep written by wrdata, checked against the sweep's voltages."""
    points, every = sweep_points(grid, grid[1] - grid[0] if step is None else step)
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise FitError(f"sweep file {path} is missing or garbled: {error}") from error
    if data.shape != (points.size, 2) or numpy.max(numpy.abs(data[:, 0] - points)) > 1e-6:
        raise FitError(f"sweep file {path} does not hold the {points.size} points of the sweep")
    if not numpy.all(numpy.isfinite(data[:, 1])):
        raise FitError(f"sweep file {path} holds a current that is not finite")
    return data[::every, 1]


def sweep_pump(folder, code, grid, steps=PUMP_SWEEP_STEPS):
    """Up and down currents of one code on the grid; a sweep that aborts is run again at the next finer step,
    any other failure is raised."""
    log, up, down = (Path(folder) / name for name in ("pump.log", "pump_up.txt", "pump_dn.txt"))
    for step in steps:
        for path in (log, up, down):
            path.unlink(missing_ok=True)
        try:
            spice.run(DECKS / "pump.sp", folder,
                      {"code": code, "vlow": f"{grid[0]:.4g}", "vhigh": f"{grid[-1]:.4g}", "vstep": f"{step:g}"},
                      name="pump", may_fail=("gmin stepping failed", "source stepping failed"), expect=("t_end",))
        except spice.SpiceError:
            aborted = log.exists() and "dc simulation(s) aborted" in log.read_text().lower()
            if not aborted or step == steps[-1]:
                raise
            spice.progress(f"pump code {code}: the sweep aborted at a {step * 1e3:g} mV step, running again")
            continue
        return read_sweep(up, grid, step), read_sweep(down, grid, step)


def fit_pump(folder, corner):
    """Up and down bit weights against vtune, and their interaction, from DC sweeps with the replica loop settled."""
    grid = pump_grid(corner.vdd)
    inside = (grid >= WINDOW[0] - 1e-9) & (grid <= WINDOW[1] + 1e-9)
    measured = {}
    for code in PUMP_WEIGHT_CODES + PUMP_SHARED_CODES + PUMP_CHECK_CODES:
        up, down = sweep_pump(folder, code, grid)
        if numpy.any(up[inside] <= 0) or numpy.any(down[inside] <= 0):
            raise FitError(f"pump code {code} gives no current somewhere from {WINDOW[0]} to {WINDOW[1]} V")
        measured[code] = (up, down)
        middle = int(numpy.argmin(numpy.abs(grid - corner.vdd / 2)))
        spice.progress(f"pump code {code:2d}: up {up[middle] * 1e6:6.2f} uA, down {down[middle] * 1e6:6.2f} uA "
                       f"at {grid[middle]:.2f} V")

    result = {"pump_vtune": grid.tolist(), "pump_checks": {}}
    for side, index in (("up", 0), ("down", 1)):
        bits = numpy.array([measured[code][index] for code in PUMP_WEIGHT_CODES])
        kappa = fit_kappa(bits, PUMP_SHARED_CODES, [measured[code][index] for code in PUMP_SHARED_CODES])
        result[f"pump_{side}_bits"] = bits.tolist()
        result[f"pump_{side}_kappa"] = kappa.tolist()
        for code in PUMP_SHARED_CODES + PUMP_CHECK_CODES:
            model = dac_current(code, bits, kappa)
            error = numpy.max(numpy.abs(model[inside] / measured[code][index][inside] - 1)) * 100
            result["pump_checks"].setdefault(str(code), {})[side] = measured[code][index].tolist()
            spice.progress(f"pump code {code} {side}: fitted within {error:.2f}% over {WINDOW[0]} to {WINDOW[1]} V")
    return result


def seed_pump_currents(folder, corner, points, seeds=None):
    """Up and down currents (A) of each (code, vtune) point under each mismatch seed of the pump bench,
    as {(seed, code, vtune): (up, down)}, from the fit's own deck with 15 mV on every FinFET of the cells."""
    seeds = mismatch.SEEDS if seeds is None else seeds
    folder = Path(folder)
    spice.prepare(folder, CELLS["pump"], corner)

    # Give mismatch_folder a bias file to copy; the fit deck places the bias cell itself.
    (folder / "bias.spice").write_text("* not read by the pump fit deck\n")
    currents = {}
    for seed in seeds:
        target = mismatch.mismatch_folder(folder, seed)
        for code, vtune in points:
            # Start the sweep on a 0.1 mV step, so that the deck's voltages match the ones read back.
            start = round(float(vtune), 4)
            up, down = sweep_pump(target, code, numpy.array([start, start + PUMP_SWEEP_STEPS[0]]))
            currents[(seed, code, vtune)] = (float(up[0]), float(down[0]))
            spice.progress(f"seed {seed}, pump code {code} at {start:.4f} V: up {up[0] * 1e6:.2f} uA, "
                           f"down {down[0] * 1e6:.2f} uA")
    return currents


# Detector

def pfd_errors():
    return PFD_QUIET_ERRORS + tuple(value for error in PFD_SWEEP for value in (error, -error))


def pfd_edges(errors, first=PFD_FIRST_REF, period=4e-9, edge=25e-12):
    """The divider source of the detector deck: its inverter's input falls error after each reference."""
    points = ["0 {vdd}"]
    for index, error in enumerate(errors):
        start = first + index * period + error
        points.append(f"{start:.6e} {{vdd}} {start + edge:.6e} 0 {start + period / 4:.6e} 0 "
                      f"{start + period / 4 + edge:.6e} {{vdd}}")
    return "vfbsrc fbsrc 0 pwl(" + "\n+ ".join(points) + ") td={tstart}\n"


def flag_thresholds(rows):
    """Flag thresholds (s) for a late and an early divider: the middle of the last quiet and first flagged error."""
    found = []
    for sign in (1, -1):
        side = sorted(((sign * row["error"], row["flag"]) for row in rows if sign * row["error"] > 0))
        quiet = [error for error, flag in side if not flag]
        flagged = [error for error, flag in side if flag]
        if not quiet or not flagged:
            raise FitError(f"the {'late' if sign > 0 else 'early'} flag threshold lies outside the errors swept")
        if max(quiet) > min(flagged):
            raise FitError(f"the {'late' if sign > 0 else 'early'} flag does not rise with the error")
        found.append((max(quiet) + min(flagged)) / 2)
    return tuple(found)


def pfd_timing(rows):
    """Mean reset width (both outputs on) and skew (how much longer up stays on than dn, for equal edges)."""
    late = [row["reset"] for row in rows if row["error"] > 0]
    early = [row["reset"] for row in rows if row["error"] < 0]
    if not late or not early:
        raise FitError("the reset needs comparisons with the divider both late and early")
    return (numpy.mean(late) + numpy.mean(early)) / 2, numpy.mean(early) - numpy.mean(late)


def pfd_rows(folder, corner, errors, name="pfd"):
    """One comparison row for each programmed error, from one transient of the detector deck."""
    (Path(folder) / "pfd_edges.spice").write_text(pfd_edges(errors))
    stop = PFD_FIRST_REF + len(errors) * 4e-9 + 2e-9
    run_stepped(DECKS / "pfd.sp", folder, {"tstop": f"{stop:g}", **spice.held_start()}, name,
                Caps("tmax", PFD_STEP_CAPS), ("pfd.t_end",))
    waves = spice.from_start(spice.read_wrdata(Path(folder) / "pfd.txt", ["ref", "fb", "up", "dn", "lk"]))
    rows = measure.comparisons(waves["time"], waves["ref"], waves["fb"], waves["up"], waves["dn"], waves["lk"],
                            corner.vdd / 2)
    if len(rows) != len(errors):
        raise FitError(f"{len(rows)} comparisons completed, {len(errors)} programmed")
    return rows


def fit_pfd(folder, corner):
    """Reset width, skew and flag thresholds of the detector from one transient of programmed errors."""
    rows = pfd_rows(folder, corner, pfd_errors())
    for row in rows:
        spice.progress(f"error {row['error'] * 1e12:7.1f} ps: flag {int(row['flag'])}, "
                       f"reset {row['reset'] * 1e12:.1f} ps")
    late, early = flag_thresholds(rows)
    reset, skew = pfd_timing(rows)
    return {"pfd_reset_s": float(reset), "pfd_skew_s": float(skew), "pfd_flag_late_s": float(late),
            "pfd_flag_early_s": float(early), "pfd_flag_s": float((late + early) / 2)}


# Divider

def launch(ck_edges, tc_edge, pck_edges):
    """The ring edge that launched a tc edge: the last ck edge before the last pck edge before tc."""
    before = pck_edges[pck_edges < tc_edge]
    if before.size == 0:
        raise FitError(f"no pck edge before the tc edge at {tc_edge * 1e9:.3f} ns")
    ticks = ck_edges[ck_edges <= before[-1]]
    if ticks.size == 0:
        raise FitError(f"no ck edge before the pck edge at {before[-1] * 1e9:.3f} ns")
    return ticks[-1]


def edge_index(ck_edges, release, edge):
    """Number of the ck edge at time edge, counting the first one after release as 1."""
    return int(numpy.count_nonzero((ck_edges > release) & (ck_edges <= edge)))


def divider_counts(waves, level, load, count, swallow):
    """Ring-edge counts and delays of a search count from reset and of the divide mode after it."""
    time = numpy.asarray(waves["time"], dtype=float)
    ck = measure.crossings(time, waves["ck"], level, "rise")
    pck = numpy.sort(numpy.concatenate([measure.crossings(time, waves["pck"], level, "rise"),
                                        measure.crossings(time, waves["pck"], level, "fall")]))
    pck_rises = measure.crossings(time, waves["pck"], level, "rise")
    tc = measure.crossings(time, waves["tc"], level, "rise")
    early = measure.crossings(time, waves["early"], level, "rise")
    releases = measure.crossings(time, waves["rst"], level, "fall")
    if releases.size != 2:
        raise FitError(f"{releases.size} counter releases found, 2 programmed")
    first, second = releases
    ratio = 4 * count + swallow

    # Take the search count from the first release
    rises = pck_rises[(pck_rises > first) & (pck_rises < second)]
    search = tc[(tc > first) & (tc < second)]
    if rises.size == 0 or search.size != 1:
        raise FitError(f"the search count gave {search.size} terminal edges and {rises.size} pck edges")
    first_edge = edge_index(ck, first, ck[ck <= rises[0]][-1])
    search_launch = launch(ck, search[0], pck)
    terminal = edge_index(ck, first, search_launch)
    flop = early[early > search[0]]
    if flop.size == 0:
        raise FitError("early did not rise after the terminal count")

    # Take the divide-mode edges from the second release
    divided = tc[tc > second]
    if divided.size < 2:
        raise FitError(f"{divided.size} divider edges after the second release, 2 needed")
    launches = [launch(ck, edge, pck) for edge in divided[:2]]
    counts = [edge_index(ck, second, edge) for edge in launches]
    if counts[1] - counts[0] != ratio:
        raise FitError(f"the divider gave {counts[1] - counts[0]} ring edges a period, {ratio} programmed")
    return {"prescaler_first_edge": first_edge,
            "terminal_lag_edges": terminal - (first_edge + 4 * (load - 1)),
            "divide_offset_edges": counts[0] - ratio,
            "search_delay_s": float(search[0] - search_launch),
            "divider_delay_s": float(divided[0] - launches[0]),
            "flop_delay_s": float(flop[0] - search[0])}


def fit_divider(folder, corner):
    """Edge counts from the counter's release and delays to tc, from one run of the divider deck."""
    period = 1 / DIVIDER_HZ
    reset = 0.2e-9 + 5 * period
    switch = reset + (4 * SEARCH_LOAD + 8) * period
    release = switch + 5 * period
    stop = release + (2 * (4 * DIVIDE_M + DIVIDE_S) + 8) * period
    params = {"fck": f"{DIVIDER_HZ:g}", "search_load": SEARCH_LOAD, "count": DIVIDE_M, "swallow": DIVIDE_S,
              "trst": f"{reset:.4g}", "tswitch": f"{switch:.4g}", "trelease": f"{release:.4g}",
              "tstop": f"{stop:.4g}"}
    run_stepped(DECKS / "divider.sp", folder, dict(params, **spice.held_start()), "divider",
                Caps("tstep", DIVIDER_STEPS), ("t_end", "t_stop"))
    waves = spice.from_start(spice.read_wrdata(Path(folder) / "divider_fit.txt", ["ck", "pck", "tc", "early", "rst"]))
    result = divider_counts(waves, corner.vdd / 2, SEARCH_LOAD, DIVIDE_M, DIVIDE_S)
    spice.progress(f"first pck edge at ring edge {result['prescaler_first_edge']}, terminal lag "
                   f"{result['terminal_lag_edges']} edges, divide offset {result['divide_offset_edges']} edges")
    spice.progress(f"delays: divide {result['divider_delay_s'] * 1e12:.1f} ps, search "
                   f"{result['search_delay_s'] * 1e12:.1f} ps, window flop {result['flop_delay_s'] * 1e12:.1f} ps")
    return result


# Hold divider

def settling_tau(time, wave, start, stop, initial, final, span=HOLD_FIT_RANGE):
    """Time constant (s) of an exponential approach from initial to final, from the part of the
    remaining error between span[0] and span[1] of the step, after start and before stop."""
    time = numpy.asarray(time, dtype=float)
    wave = numpy.asarray(wave, dtype=float)
    step = final - initial
    if abs(step) <= 0:
        raise FitError("the settling step is zero")
    share = (final - wave) / step
    mask = (time > start) & (time < stop) & (share <= span[0]) & (share >= span[1])
    if mask.sum() < 5:
        raise FitError(f"only {mask.sum()} points settle through {span[0]} to {span[1]} of the step")
    slope = numpy.polyfit(time[mask], numpy.log(share[mask]), 1)[0]
    if slope >= 0:
        raise FitError("the hold divider does not settle")
    return -1 / slope


def fit_hold(folder, corner):
    """Tap voltages by operating points and settling time constants from tap 7 to 0 and back."""
    params = {"tfirst": f"{HOLD_FIRST:g}", "tmove": f"{HOLD_MOVE:g}", "tstop": f"{HOLD_STOP:g}"}
    keys = tuple(f"hold.tap{tap}" for tap in range(TAPS)) + ("t_end", "t_stop")
    figures = run_stepped(DECKS / "hold.sp", folder, params, "hold", Caps("tmax", HOLD_STEPS), keys)
    taps = [figures[f"hold.tap{tap}"] for tap in range(TAPS)]
    for tap in range(TAPS):
        if abs(figures[f"hold.vtune{tap}"] - taps[tap]) > 1e-3:
            raise FitError(f"vtune does not follow vc1 at tap {tap}")
    if numpy.any(numpy.diff(taps) <= 0):
        raise FitError("the taps do not rise with the code")
    waves = spice.read_wrdata(Path(folder) / "hold.txt", ["vc1", "vtune"])
    fall = settling_tau(waves["time"], waves["vc1"], HOLD_FIRST, HOLD_MOVE, taps[7], taps[0])
    rise = settling_tau(waves["time"], waves["vc1"], HOLD_MOVE, HOLD_STOP, taps[0], taps[7])
    spice.progress("taps " + " ".join(f"{value:.4f}" for value in taps) + " V")
    spice.progress(f"settling to a lower tap {fall * 1e9:.2f} ns, to a higher tap {rise * 1e9:.2f} ns")
    return {"tap_volts": taps, "hold_tau_fall_s": fall, "hold_tau_rise_s": rise, "hold_tau_s": slower(fall, rise)}


def slower(first, second):
    return max(first, second)


# Whole corner

FITTERS = {"ring": fit_ring, "pump": fit_pump, "pfd": fit_pfd, "divider": fit_divider, "hold": fit_hold}


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def fit_corner(folder, corner, parts=PARTS, generator=None):
    """Fit the named parts at a corner by simulation, each in its own subfolder of folder."""
    if isinstance(corner, str):
        corner = spice.corner_from_env(corner)
    parts = list(parts)
    unknown = [part for part in parts if part not in PARTS]
    if unknown:
        raise FitError(f"unknown parts {', '.join(unknown)}, choose from {', '.join(PARTS)}")
    folder = Path(folder)
    cells = sorted({cell for part in PARTS for cell in CELLS[part]} | {"crebs_lf"})
    netlist = netlist_text(cells)
    r, c1, c2 = filter_values(netlist, corner.rscale, corner.cscale)
    spice.progress(f"filter at {corner.name}: R {r / 1e3:.3f} kOhm, C1 {c1 * 1e12:.3f} pF, C2 {c2 * 1e12:.4f} pF")
    fit = Fit(corner=corner.name, vdd=corner.vdd, temp=corner.temp, rscale=corner.rscale, cscale=corner.cscale,
               r_ohm=r, c1_f=c1, c2_f=c2, parts=[],
               generator=generator or f"model.fit.fit_corner, run by {Path(sys.argv[0]).name}",
               netlist_sha1=hashlib.sha1(netlist.encode()).hexdigest())

    for part in PARTS:
        if part not in parts:
            continue
        spice.progress(f"fitting the {part} at {corner.name}")
        subfolder = folder / part
        spice.prepare(subfolder, CELLS[part], corner)
        start = cpu_seconds()
        try:
            values = FITTERS[part](subfolder, corner)
        except measure.MeasureError as error:
            raise FitError(f"{part}: {error}") from error
        for name, value in values.items():
            setattr(fit, name, value)
        fit.parts.append(part)
        fit.cpu_s[part] = round(cpu_seconds() - start, 1)
        spice.progress(f"{part} took {fit.cpu_s[part]:.0f} CPU-s")
    fit.check(f"{corner.name} fit")
    return fit


def summary(fit):
    """The fitted tables as text."""
    lines = [f"fit at {fit.corner}: {fit.vdd:g} V, {fit.temp:g} C, rscale {fit.rscale:g}, cscale {fit.cscale:g}",
             f"filter: R {fit.r_ohm / 1e3:.3f} kOhm, C1 {fit.c1_f * 1e12:.3f} pF, C2 {fit.c2_f * 1e12:.4f} pF"]
    if "ring" in fit.parts:
        lines.append("ring (GHz), code against vtune " + " ".join(f"{value:.3f}" for value in fit.ring_vtune) + " V")
        for code, row in enumerate(fit.ring_table_hz):
            lines.append(f"  {code:2d}: " + " ".join(f"{value / 1e9:6.3f}" for value in row))
    if "pump" in fit.parts:
        volts = numpy.asarray(fit.pump_vtune)
        chosen = [index for index, value in enumerate(volts) if WINDOW[0] - 1e-9 <= value <= WINDOW[1] + 1e-9]
        levels = " ".join(f"{volts[index]:.2f}" for index in chosen)
        lines.append(f"pump bit weights (uA), up / down, at {levels} V")
        for bit in range(PUMP_BITS):
            up = " ".join(f"{fit.pump_up_bits[bit][index] * 1e6:6.2f}" for index in chosen)
            down = " ".join(f"{fit.pump_down_bits[bit][index] * 1e6:6.2f}" for index in chosen)
            lines.append(f"  bit {bit}: {up} / {down}")
        for code in (33, 63):
            up = " ".join(f"{fit.pump_current(code, volts[index])[0] * 1e6:6.2f}" for index in chosen)
            down = " ".join(f"{fit.pump_current(code, volts[index])[1] * 1e6:6.2f}" for index in chosen)
            lines.append(f"  code {code}: {up} / {down}")
    if "pfd" in fit.parts:
        lines.append(f"detector: reset {fit.pfd_reset_s * 1e12:.1f} ps, skew {fit.pfd_skew_s * 1e12:.2f} ps, "
                     f"flag {fit.pfd_flag_late_s * 1e12:.1f} ps late and {fit.pfd_flag_early_s * 1e12:.1f} ps early")
    if "divider" in fit.parts:
        lines.append(f"divider: delay {fit.divider_delay_s * 1e12:.1f} ps (divide), {fit.search_delay_s * 1e12:.1f} ps "
                     f"(search), window flop {fit.flop_delay_s * 1e12:.1f} ps; first pck at ring edge "
                     f"{fit.prescaler_first_edge}, terminal lag {fit.terminal_lag_edges}, divide offset "
                     f"{fit.divide_offset_edges}")
    if "hold" in fit.parts:
        lines.append("hold taps (V): " + " ".join(f"{value:.4f}" for value in fit.tap_volts)
                     + f", settling {fit.hold_tau_fall_s * 1e9:.2f} ns down, {fit.hold_tau_rise_s * 1e9:.2f} ns up")
    if fit.cpu_s:
        lines.append("CPU (s): " + ", ".join(f"{part} {value:.0f}" for part, value in fit.cpu_s.items())
                     + f", {sum(fit.cpu_s.values()):.0f} in all")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the loop model's blocks at a corner by simulation.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--write", required=True, help="JSON file to write the fit to")
    parser.add_argument("--folder", help="run folder (default build/work/model/fit/CORNER)")
    parser.add_argument("--parts", default=",".join(PARTS), help="comma-separated parts to fit")
    args = parser.parse_args(argv)

    corner = spice.corner_from_env(args.corner)
    folder = Path(args.folder) if args.folder else spice.ROOT / "build" / "work" / "model" / "fit" / corner.name
    command = "python3 -m model.fit " + " ".join(argv if argv is not None else sys.argv[1:])
    spice.progress(f"fitting {args.parts} at {corner.name} in {folder}")
    try:
        fit = fit_corner(folder, corner, [part for part in args.parts.split(",") if part], generator=command)
    except (spice.SpiceError, FitError) as error:
        spice.progress(f"FAILED: {error}")
        return 1
    fit.to_json(args.write)
    print(summary(fit), flush=True)
    spice.progress(f"wrote {args.write}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
