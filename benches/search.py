"""CREBS band search bench: hold divider, ring, prescaler, counter and window flop at N of 12 and 20."""

import argparse
import math
import resource
import sys
from pathlib import Path

import numpy

import spice
from spice import measure

CELLS = ["crebs_bias", "crebs_vco", "crebs_presc", "crebs_pcnt", "crebs_wflop", "crebs_hold"]
DECK = spice.ROOT / "benches" / "decks" / "search.sp"
BAND_DECK = spice.ROOT / "benches" / "decks" / "search_band.sp"
WAVES = ["ck", "pck", "tc", "early", "win", "rst", "hold", "vtune"]
BAND_WAVES = ["ck", "hold", "vtune"]

TARGETS = (12, 20)
REFERENCE_HZ = 250e6
TREF = 1 / REFERENCE_HZ
WINDOW_CYCLES = 16
PRESCALE = 4
TAP7 = 0.44 / 0.70

# Timing of the main deck, as its .param defaults
TPRE = 8e-9
TRESET = TREF
TREAD = TREF
TWINDOW = WINDOW_CYCLES * TREF

# Band probes: the first one starts from an empty filter and also gives the hold settling
PROBE_STOP = 12e-9
SETTLE_STOP = 60e-9
SETTLE_HOLD = 1e-9
SETTLE_BAND = 1e-3
SETTLE_TAIL = 5e-9
FREQUENCY_SPAN = 3e-9
FIRST_CODE = 8
CODES = 16
# A band's frequency falls about as 1 / (code + FIXED_CODES), the stage's own load counted in bank steps.
FIXED_CODES = 9.0

MAX_STEP = 4e-12
POINTS_PER_CYCLE = 50
# A load is judged only when it clears its window's count by this much
MARGIN = 0.95
ATTEMPTS = 2


def first_crossing(time, wave, level, edge, after=-math.inf, before=math.inf):
    """First crossing of level in the given direction inside (after, before)."""
    found = measure.crossings(time, wave, level, edge)
    found = found[(found > after) & (found < before)]
    if found.size == 0:
        raise measure.MeasureError(f"no {edge} crossing of {level:.3g} between {after:.4g} s and {before:.4g} s")
    return found[0]


def value_at(time, wave, when):
    time = numpy.asarray(time, dtype=float)
    if not time[0] <= when <= time[-1]:
        raise measure.MeasureError(f"time {when:.4g} s lies outside the run")
    return float(numpy.interp(when, time, wave))


def window_count(time, pck, level, opened, closed):
    """Prescaler cycles between opened and closed, counted from the first rising pck edge after opened.

    For a counter that raises tc on its load-th edge, this is the load whose terminal edge lands
    exactly on closed, so it includes the prescaler's restart after reset.
    """
    if closed <= opened:
        raise measure.MeasureError("the window closes before it opens")
    edges = measure.crossings(time, pck, level, "rise")
    inside = edges[(edges > opened) & (edges <= closed)]
    after = edges[edges > closed]
    if inside.size < 2 or after.size == 0:
        raise measure.MeasureError(f"only {inside.size} pck edges in the window, or none after it")
    return inside.size + (closed - inside[-1]) / (after[0] - inside[-1])


def loads_for(count):
    """Loads a full count either side of count: (floor - 1, ceil + 1)."""
    if not count > 2:
        raise measure.MeasureError(f"count {count} is too small for a search window")
    return math.floor(count) - 1, math.ceil(count) + 1


def next_loads(counts):
    """Loads for the two windows, each from its own measured count.

    The two counts differ by a few hundredths, so where they straddle a whole number the low load
    must come from the first window's count and the high load from the second's.
    """
    return loads_for(counts[0])[0], loads_for(counts[1])[1]


def wrong_decisions(windows):
    """Wrong early decisions among (load, count, early) windows; a load must be a count clear of its window."""
    wrong = 0
    for load, count, early in windows:
        if load <= count - MARGIN:
            wrong += 0 if early else 1
        elif load >= count + MARGIN:
            wrong += 1 if early else 0
        else:
            raise measure.MeasureError(f"load {load} lies within a count of the window's {count:.3f}")
    return wrong


def settle_time(time, vtune, hold, level, band=SETTLE_BAND, tail=SETTLE_TAIL):
    """Seconds from hold rising until vtune stays within band of its mean over the last tail."""
    time = numpy.asarray(time, dtype=float)
    vtune = numpy.asarray(vtune, dtype=float)
    start = first_crossing(time, hold, level, "rise")
    tail_start = time[-1] - tail
    if tail_start <= start:
        raise measure.MeasureError("the run ends before the hold can settle")
    final = vtune[time >= tail_start].mean()
    outside = numpy.nonzero(numpy.abs(vtune - final) > band)[0]
    if outside.size and time[outside[-1]] >= tail_start:
        raise measure.MeasureError("vtune is still moving at the end of the run")
    if outside.size == 0:
        return 0.0
    return time[outside[-1] + 1] - start


def predicted_code(frequencies, target_hz):
    """Band code, as a real number, that would run at the target, from the probed bands nearest it, with the
    frequency taken to fall as 1 / (code + fixed)."""
    nearest = sorted(frequencies, key=lambda code: abs(math.log(frequencies[code] / target_hz)))
    first = frequencies[nearest[0]]
    fixed = FIXED_CODES

    # Take the fixed part from the two nearest probes where there are two.
    if len(nearest) > 1 and frequencies[nearest[1]] != first:
        second = frequencies[nearest[1]]
        measured = (nearest[1] * second - nearest[0] * first) / (first - second)
        if 0 < measured < 10 * CODES:
            fixed = measured
    return (nearest[0] + fixed) * first / target_hz - fixed


def find_band(probe, target_hz, known=None):
    """Band code nearest the target, the lower code on a tie, with known holding bands probed already.

    The bands slow as the code rises, so the nearest band is the highest one still at or above the target
    or the next slower one. Each probe is aimed one band slow of that band, as predicted from the probes
    so far, so the search usually takes two probes after the first.
    """
    frequencies = dict(known or {})
    for _ in range(CODES + 1):
        fast = max([code for code, value in frequencies.items() if value >= target_hz], default=-1)
        slow = min([code for code, value in frequencies.items() if value < target_hz], default=CODES)
        if slow <= fast:
            raise measure.MeasureError(f"band {slow} runs slower than band {fast}, so the bands do not slow "
                                       "with the code")
        if slow == fast + 1:
            break
        guess = math.floor(predicted_code(frequencies, target_hz)) + 1 if frequencies else FIRST_CODE
        code = min(max(guess, fast + 1), slow - 1)
        frequencies[code] = probe(code)
    else:
        raise measure.MeasureError(f"no band brackets {target_hz / 1e9:.3f} GHz after {CODES + 1} probes")
    if fast < 0:
        return 0
    if fast == CODES - 1:
        return fast
    above, below = frequencies[fast], frequencies[fast + 1]
    return fast if abs(above - target_hz) <= abs(below - target_hz) else fast + 1


def time_step(frequency_hz):
    return min(MAX_STEP, 1 / (POINTS_PER_CYCLE * frequency_hz))


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Bench:
    def __init__(self, folder, corner):
        self.folder = Path(folder)
        self.corner = corner
        self.level = corner.vdd / 2
        self.tap = TAP7 * corner.vdd
        self.frequencies = {}
        self.settle = None

    def probe(self, code):
        """Ring frequency at a band code with the hold divider at tap 7, from a short run."""
        if code in self.frequencies:
            return self.frequencies[code]

        # Start the first probe from an empty filter to time the hold divider
        settling = self.settle is None
        params = {"code": code, "tstep": f"{MAX_STEP:g}"}
        if settling:
            params.update(vstart=0, thold=f"{SETTLE_HOLD:g}", tstop=f"{SETTLE_STOP:g}")
        else:
            params.update(vstart=f"{self.tap:.6g}", thold="0.2n", tstop=f"{PROBE_STOP:g}")
        spice.run(BAND_DECK, self.folder, dict(params, **spice.held_start()), name=f"search_band_{code}",
                  expect=("t_end", "t_stop"))
        waves = spice.from_start(spice.read_wrdata(self.folder / "search_band_wave.txt", BAND_WAVES))

        time = waves["time"]
        span = time >= time[-1] - FREQUENCY_SPAN
        frequency = measure.frequency(time[span], waves["ck"][span], self.level)
        if settling:
            self.settle = settle_time(time, waves["vtune"], waves["hold"], self.level)
            spice.progress(f"hold settled to 1 mV in {self.settle * 1e9:.1f} ns, "
                           f"vtune {waves['vtune'][-1] * 1e3:.1f} mV")
        spice.progress(f"code {code:2d} at tap 7: {frequency / 1e9:.4f} GHz")
        self.frequencies[code] = frequency
        return frequency

    def windows(self, n, code, low, high):
        """Run two windows loaded with low and high; return [(load, count, early)] and tc edge counts."""
        frequency = self.frequencies[code]
        opens = [TPRE + TRESET, TPRE + 2 * TRESET + TWINDOW + TREAD]
        stop = opens[1] + TWINDOW + TREAD
        params = {"code": code, "load1": low, "load2": high, "vstart": f"{self.tap:.6g}",
                  "tpre": f"{TPRE:g}", "tstop": f"{stop:g}", "tstep": f"{time_step(frequency):.4g}"}
        spice.run(DECK, self.folder, dict(params, **spice.held_start()), name=f"search_n{n}", expect=("t_end", "t_stop"))
        waves = spice.from_start(spice.read_wrdata(self.folder / "search_wave.txt", WAVES))
        time = waves["time"]

        results = []
        for index, (load, planned) in enumerate(zip((low, high), opens)):
            opened = first_crossing(time, waves["rst"], self.level, "fall", planned - TREF / 2, planned + TREF / 2)
            closed = first_crossing(time, waves["win"], self.level, "fall", opened, opened + TWINDOW + TREF / 2)
            count = window_count(time, waves["pck"], self.level, opened, closed)
            early = value_at(time, waves["early"], closed + 0.9 * TREAD) > self.level
            edges = measure.crossings(time, waves["pck"], self.level, "rise")
            try:
                terminal = first_crossing(time, waves["tc"], self.level, "rise", opened, closed + TREAD)
                seen = int(numpy.count_nonzero((edges > opened) & (edges < terminal)))
                note = f"tc after {seen} pck edges"
            except measure.MeasureError:
                note = "no tc before the read"
            spice.progress(f"N = {n}, window {index + 1}: load {load}, count {count:.3f}, early {int(early)}, {note}")
            results.append((load, count, early))
        return results

    def run_target(self, n):
        target = n * REFERENCE_HZ
        code = find_band(self.probe, target, self.frequencies)
        frequency = self.frequencies[code]
        spice.progress(f"N = {n}: band {code}, {frequency / 1e9:.4f} GHz against {target / 1e9:.2f} GHz")

        # Take the loads from the probe first, then from the count measured in the windows themselves.
        # The count starts at the first pck edge after reset, which adds about half a count on average.
        low, high = loads_for(frequency / PRESCALE * TWINDOW + 0.5)
        for attempt in range(ATTEMPTS):
            results = self.windows(n, code, low, high)
            counts = [result[1] for result in results]
            wanted = next_loads(counts)
            if wanted == (low, high):
                return numpy.mean(counts), wrong_decisions(results)
            spice.progress(f"N = {n}: loads {low} and {high} miss the measured counts "
                           f"{counts[0]:.3f} and {counts[1]:.3f}, running again with {wanted[0]} and {wanted[1]}")
            low, high = wanted
        raise measure.MeasureError(f"N = {n}: the loads did not follow the measured count")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--folder", default=None)
    parser.add_argument("--targets", default=",".join(str(n) for n in TARGETS),
                        help="divide ratios to search, comma separated")
    args = parser.parse_args(argv)
    try:
        targets = [int(text) for text in args.targets.split(",") if text.strip()]
    except ValueError:
        parser.error(f"--targets takes whole numbers, not {args.targets}")
    if not targets or any(n not in range(12, 21) for n in targets):
        parser.error("--targets takes divide ratios from 12 to 20")

    corner = spice.corner_from_env(args.corner or "tt")
    folder = spice.bench_folder("search", corner, args.folder, subfolder="run")
    spice.progress(f"band search bench at {corner.name}, {corner.vdd:g} V, {corner.temp:g} C in {folder}")
    spice.prepare(folder, CELLS, corner)

    bench = Bench(folder, corner)
    counts, errors = {}, 0
    try:
        bench.probe(FIRST_CODE)
        for n in targets:
            counts[n], wrong = bench.run_target(n)
            errors += wrong
    except (spice.SpiceError, measure.MeasureError) as error:
        spice.progress(f"failed: {error}")
        return 1

    spice.progress(f"ngspice CPU time {cpu_seconds() / 60:.1f} min")
    spice.figure("errors", errors)
    for n in targets:
        spice.figure(f"x_n{n}", counts[n])
    spice.figure("hold_settle_ns", bench.settle * 1e9)
    return 0


if __name__ == "__main__":
    sys.exit(main())
