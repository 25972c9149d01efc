"""Reference spur bench."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy

import spice
from benches import loop, pump
from model import dynamics, fit
from spice import measure, mismatch

CELLS = ["crebs_bias", "crebs_vco", "crebs_buf", "crebs_pfd", "crebs_cp", "crebs_lf"]
DECKS = spice.ROOT / "benches" / "decks"
TRIM_SOURCES = (spice.ROOT / "rtl" / "crebs_trim.sv", spice.ROOT / "rtl" / "crebs_ctrl.sv")
TRIM_PARAMETER = re.compile(r"parameter\s+int\s+K_TRIM\s*=\s*(\d+)")

RATIOS = (12, 20)
SEEDS = mismatch.SEEDS
PERIOD = dynamics.REFERENCE_PERIOD
FIRST_EDGE = 1e-9
EDGE = 25e-12
LEAD = 20e-12

# The divider's output stays high for one prescaler cycle of four ring cycles.
DIVIDER_HIGH_CYCLES = 4

# Hold divider taps at their design share of vdd
TAP_LOW, TAP_STEP = 0.26 / 0.70, 0.18 / 7 / 0.70

# Offset search: probes, then the final run of a start-up cycle and a ripple cycle
PROBE_STEP = 4e-12
START_CYCLES = 1
RIPPLE_CYCLES = 1
LEAST_RIPPLE_CYCLES = 1
RESIDUAL_SHARE = 0.2
RESIDUAL_FLOOR = 10e-18
BRACKET_WIDTH = 0.5e-12
FINAL_RUNS = 12
POINTS = 4000

WAVES = ["ref", "fb", "vtune", "vc1"]

# Nodes held at the nominal operating point while ngspice solves a run's own
RAIL_SHARE = 0.01
DETECTOR = "xpfd."
FREE_NODES = ("vtune", "vc1", "phase")


class BenchError(RuntimeError):
    pass


# Trim

def trim_constant(sources=TRIM_SOURCES):
    """K_TRIM of the logic: the trim block's default, which the top level must pass on unchanged."""
    found = []
    for path in sources:
        if not Path(path).is_file():
            raise BenchError(f"{path} is missing, so K_TRIM can't be read")
        values = TRIM_PARAMETER.findall(Path(path).read_text())
        if len(values) != 1:
            raise BenchError(f"{Path(path).name} sets K_TRIM {len(values)} times, once expected")
        found.append(int(values[0]))
    if len(set(found)) != 1:
        raise BenchError("K_TRIM differs between " + " and ".join(
            f"{Path(path).name} ({value})" for path, value in zip(sources, found)))
    return found[0]


def design_tap(tap, vdd):
    return (TAP_LOW + tap * TAP_STEP) * vdd


class BandTable(fit.RingBands):
    """The model's ring fit, each band run when the trim first reads it, with the hold divider's design taps,
    because the hold divider is not among the bench's cells."""

    def tap_voltage(self, tap):
        if int(tap) != tap or not 0 <= tap < fit.TAPS:
            raise fit.FitError(f"tap {tap} is not one of 0 to {fit.TAPS - 1}")
        return design_tap(tap, self.vdd)


def trimmed_settings(table, n, k_trim):
    """Band, trim counts, pump code, locked vtune and ring gain after the search and trim at N."""
    # On bands that slow as the code rises, the search keeps the highest band still at or above N times the
    # reference at tap 7, so only that band and the next slower one need a run.
    target = n * dynamics.REFERENCE_HZ
    band = max(table.band_bracket(target, table.tap_voltage(dynamics.SEARCH_TAP)), 0)
    high = dynamics.trim_count(table, band, dynamics.HIGH_TAP)
    low = dynamics.trim_count(table, band, dynamics.LOW_TAP)
    delta = high - low
    if delta <= 0:
        raise BenchError(f"N = {n}, band {band}: trim difference {delta}")

    # round K N / delta as the trim does, within the pump's codes
    code = min(max(math.floor(k_trim * n / delta + 0.5), 1), dynamics.CODES)
    vtune = table.vtune_for(band, target)
    gain = table.ring_gain(band, vtune)
    if not gain > 0:
        raise BenchError(f"N = {n}, band {band}: no positive ring gain at {vtune:.4f} V")
    return {"n": n, "band": band, "count_high": high, "count_low": low, "delta": delta, "code": code,
            "vtune": vtune, "gain": gain}


# Measurements

def cycle_bounds(cycles, first=FIRST_EDGE, period=PERIOD):
    """Quiet instants a quarter period ahead of each reference edge, one more than the cycles."""
    return first - period / 4 + period * numpy.arange(cycles + 1)


def null_offset(offsets, charges):
    """Offset at which a cycle's net charge is zero, and the charge's slope (A), from a line through the probes.

    A later divider edge must add charge, because up serves a late divider.
    """
    offsets = numpy.asarray(offsets, dtype=float)
    charges = numpy.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape or numpy.unique(offsets).size < 2:
        raise BenchError("two distinct offsets or more are needed to find the null")
    if not numpy.all(numpy.isfinite(offsets)) or not numpy.all(numpy.isfinite(charges)):
        raise BenchError("a probe's offset or charge is not finite")
    slope, intercept = numpy.polyfit(offsets, charges, 1)
    if not slope > 0:
        raise BenchError(f"the net charge does not rise with the divider's delay (slope {slope * 1e6:.3g} uA)")
    return float(-intercept / slope), float(slope)


def next_offset(points, slope):
    """Next offset, the slope behind it, and the width of the bracket around the null (inf without one).

    points are (offset, charge) in the order they were run. Once the charge has both signs, the null lies
    between the highest offset below zero and the lowest above; the line through them gives the next
    offset, unless it falls within a tenth of the bracket of an end, where the charge steps, and the
    bracket is then halved. Before that, the latest point and the earlier one nearest it give the line,
    or the latest point and the slope where they fall.
    """
    below = [point for point in points if point[1] < 0]
    above = [point for point in points if point[1] > 0]
    if below and above:
        low = max(below)
        high = min(above)
        width = abs(high[0] - low[0])
        if high[0] > low[0]:
            share = -low[1] / (high[1] - low[1])
            fitted = (high[1] - low[1]) / (high[0] - low[0])
            if 0.1 <= share <= 0.9:
                return low[0] + share * (high[0] - low[0]), fitted, width
            return (low[0] + high[0]) / 2, fitted, width
        return (low[0] + high[0]) / 2, slope, width
    latest = points[-1]
    earlier = [point for point in points[:-1] if point[0] != latest[0]]
    if earlier:
        nearest = min(earlier, key=lambda point: abs(point[0] - latest[0]))
        fitted = (latest[1] - nearest[1]) / (latest[0] - nearest[0])
        if fitted > 0:
            slope = fitted
    return latest[0] - latest[1] / slope, slope, math.inf


def seed_start(nominal, found, n):
    """Offset and slope that a seeded sample's search at N starts from.

    nominal and found hold (offset, slope) of the nominal sample and of this seed at each N done so far.
    A seed's offset moves with the trim much as the nominal sample's does, because the same devices
    set it, so a seed already nulled at another N starts from that null, moved by the nominal's own
    change between the two N, with its slope scaled likewise. Otherwise it starts from the nominal null.
    """
    if n not in nominal:
        raise BenchError(f"the nominal sample has no null at N = {n}")
    done = [other for other in found if other != n and other in nominal]
    if not done:
        return nominal[n]
    other = min(done, key=lambda value: abs(value - n))
    offset, slope = found[other]
    values = (offset, slope, *nominal[n], *nominal[other])
    if not all(math.isfinite(value) for value in values) or min(slope, nominal[n][1], nominal[other][1]) <= 0:
        raise BenchError(f"a seed's start needs finite offsets and positive slopes, not {values}")
    return offset + nominal[n][0] - nominal[other][0], slope * nominal[n][1] / nominal[other][1]


def window(time, wave, start, stop):
    """The part of a record from start to stop, with both ends interpolated."""
    time = numpy.asarray(time, dtype=float)
    wave = numpy.asarray(wave, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise BenchError(f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the record")
    inside = (time > start) & (time < stop)
    points = numpy.concatenate([[start], time[inside], [stop]])
    return points, numpy.interp(points, time, wave)


def ripple_amplitude(time, wave, period=PERIOD, least=LEAST_RIPPLE_CYCLES, points=POINTS):
    """Amplitude (V) of the fundamental at 1/period of a record of whole cycles, its linear drift removed.

    The drift is the line through the record's two ends, which a periodic ripple leaves untouched.
    """
    time = numpy.asarray(time, dtype=float)
    wave = numpy.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise BenchError("the ripple record must be time and wave of equal length, two points or more")
    if not numpy.all(numpy.isfinite(time)) or not numpy.all(numpy.isfinite(wave)):
        raise BenchError("the ripple record holds a value that is not finite")
    if numpy.any(numpy.diff(time) <= 0):
        raise BenchError("the ripple record's time does not rise")
    span = time[-1] - time[0]
    if span < (least - 1e-6) * period:
        raise BenchError(f"the ripple record holds {span / period:.4f} cycles, {least} or more needed")
    cycles = int(round(span / period))
    if abs(span - cycles * period) > 1e-6 * period:
        raise BenchError(f"the ripple record holds {span / period:.4f} cycles, not a whole number")

    # sample the detrended record evenly and take the DFT bin of the fundamental
    grid = time[0] + span * numpy.arange(cycles * points) / (cycles * points)
    drift = (wave[-1] - wave[0]) / span
    samples = numpy.interp(grid, time, wave) - drift * (grid - time[0])
    return float(2 * abs(numpy.fft.rfft(samples)[cycles]) / samples.size)


def residual_share(charge, amplitude, r, c1, c2, period=PERIOD):
    """Most that a net charge a cycle can add to the fundamental, as a share of the ripple's amplitude.

    The charge's fundamental current is at most 2 |charge| / period, which it reaches when the charge
    enters at one instant, and the filter turns it into a voltage at its impedance at 1 / period.
    """
    if not (amplitude > 0 and math.isfinite(charge)):
        raise BenchError("a residual share needs a positive ripple and a finite charge")
    impedance = abs(dynamics.filter_impedance(1 / period, r, c1, c2))
    return float(2 * abs(charge) / period * impedance / amplitude)


def spur_dbc(amplitude, gain, reference_hz=dynamics.REFERENCE_HZ):
    """Sideband of the reference: 20 log10(beta / 2), with beta = gain * amplitude / reference_hz."""
    if not (amplitude > 0 and gain > 0 and reference_hz > 0):
        raise BenchError("the ripple, the ring's gain and the reference must all be positive for a spur")
    return 20 * math.log10(gain * amplitude / reference_hz / 2)


def worst(values):
    """The highest spur of a set; a missing or undecided one fails."""
    values = list(values)
    if not values:
        raise BenchError("no spur to take the worst of")
    if any(value is None or not math.isfinite(value) for value in values):
        raise BenchError("a spur is missing or not finite")
    return max(values)


# Operating point

def read_operating_point(path):
    """Node voltages at the first point of an ngspice ASCII raw file, by node name."""
    try:
        return spice.read_raw_point(path, last=False)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from error


def held_nodes(voltages, vdd, share=RAIL_SHARE):
    """Nodes to hold while ngspice solves the operating point: every node of the detector and every other
    node within share * vdd of a rail, less the free nodes and the devices' own internal nodes.

    The detector's dynamic flops leave nodes floating while the clear is held, and with mismatch at ff
    no homotopy of ngspice finds their voltage. A floating node keeps the held value through the
    start-up cycle, and a node at a rail is one that mismatch does not move.
    """
    return {name: value for name, value in voltages.items()
            if name not in FREE_NODES and "#" not in name
            and (name.startswith(DETECTOR) or abs(value) <= share * vdd or abs(value - vdd) <= share * vdd)}


def held_text(held):
    return "".join(f".ic v({name})={value:.6g}\n" for name, value in sorted(held.items()))


def preset(folder, settings, corner):
    """Operating point of the nominal sample at one trim, and the nodes that the later runs hold at it."""
    folder = Path(folder)
    high = DIVIDER_HIGH_CYCLES * PERIOD / settings["n"]
    (folder / "held.spice").write_text("")

    # hold the detector in its reset state, from the supply ramp with the clear held and both inputs still
    # Cap the step at 10 ps through the ramp, because at 100 ps the run at tt and ff stopped 0.77 ns in
    # on a time step too small at the bias cell's enable.
    later = 2 * spice.START
    (folder / "edges.spice").write_text(edges_text([0.0], high, first=later))
    params = {"code": settings["code"], "vlock": f"{settings['vtune']:.6f}", "cycles": 0, "reset": 1,
              "tramp": f"{spice.RAMP:g}", "tfirst": f"{later:g}", "tref": f"{PERIOD:g}",
              "tstop": f"{spice.START:g}", "tmax": "10p"}
    spice.run(DECKS / "spur.sp", folder, params, name="held", expect=("t_end", "t_stop"))
    reset = spice.held_state(spice.read_raw_point(folder / "reset.raw"),
                             spice.ic_nodes((DECKS / "spur.sp").read_text()))
    if DETECTOR not in reset:
        raise BenchError("the held start left no node of the detector")
    (folder / "held.spice").write_text(reset)

    # solve the operating point of the bias, pump and filter around it
    (folder / "edges.spice").write_text(edges_text([0.0], high))
    params = {"code": settings["code"], "vlock": f"{settings['vtune']:.6f}", "cycles": 0, "preset": 1,
              "tfirst": f"{FIRST_EDGE:g}", "tref": f"{PERIOD:g}"}
    spice.run(DECKS / "spur.sp", folder, params, name="preset", expect=("t_end", "t_stop"))
    held = held_nodes(read_operating_point(folder / "preset.raw"), corner.vdd)
    if not any(name.startswith(DETECTOR) for name in held):
        raise BenchError("the operating point holds no node of the detector")
    return held


# Runs

def edges_text(offsets, high, first=FIRST_EDGE, period=PERIOD, edge=EDGE):
    """The divider's source, its inverter's input falling offset after each reference edge and rising high
    later, and the step guard's phase at the offsets' middle."""
    points = ["0 {vdd}"]
    for index, offset in enumerate(offsets):
        start = first + index * period + offset
        points.append(f"{start:.6e} {{vdd}} {start + edge:.6e} 0 {start + high:.6e} 0 "
                      f"{start + high + edge:.6e} {{vdd}}")
    middle = (max(offsets) + min(offsets)) / 2
    stop = first + (len(offsets) + 1) * period
    phase = (f"vphase phase 0 pwl(0 {0.25 - (first + middle) / period:.9g} "
             f"{stop:.6e} {0.25 + (stop - first - middle) / period:.9g})")
    return "vfbsrc fbsrc 0 pwl(" + "\n+ ".join(points) + ")\n" + phase + "\n"


def run_edges(folder, settings, offsets, name):
    """One run of the spur deck with the divider's edges at the offsets, one a cycle."""
    folder = Path(folder)
    high = DIVIDER_HIGH_CYCLES * PERIOD / settings["n"]
    (folder / "edges.spice").write_text(edges_text(offsets, high))
    (folder / "held.spice").write_text(settings["held"])
    spread = (max(offsets) - min(offsets)) / 2
    params = {"code": settings["code"], "vlock": f"{settings['vtune']:.6f}", "cycles": len(offsets),
              "tfirst": f"{FIRST_EDGE:g}", "tref": f"{PERIOD:g}", "redge": f"{EDGE:g}", "tlead": f"{LEAD + spread:.4g}",
              "duty": f"{high / PERIOD:.6g}"}
    spice.run(DECKS / "spur.sp", folder, params, name=name, expect=("t_end", "t_stop"))
    return spice.read_wrdata(folder / "spur.txt", WAVES)


def detector_offset(waves, level):
    """Mean divider edge less reference edge at the detector's inputs."""
    ref = measure.crossings(waves["time"], waves["ref"], level, "rise")
    fb = measure.crossings(waves["time"], waves["fb"], level, "rise")
    if ref.size == 0 or ref.size != fb.size:
        raise BenchError(f"{ref.size} reference and {fb.size} divider edges at the detector")
    return float(numpy.mean(fb - ref))


class Seed:
    """Offset search and ripple of one sample, nominal or seeded, at one trim."""

    def __init__(self, folder, corner, filter_values, settings):
        self.folder = Path(folder)
        self.corner = corner
        self.r, self.c1, self.c2 = filter_values
        self.settings = settings

    def charges(self, waves, cycles):
        return measure.cycle_charges(waves["time"], waves["vtune"], waves["vc1"], cycle_bounds(cycles),
                                     self.c1, self.c2)

    def probe(self, offsets):
        """Net charge of each cycle of a run with the divider's edges at the offsets, one a cycle."""
        waves = run_edges(self.folder, self.settings, offsets, "probe")
        return list(self.charges(waves, len(offsets)))

    def final(self, offset):
        """Ripple amplitude and mean net charge over the whole cycles after the start-up, at one offset."""
        cycles = START_CYCLES + RIPPLE_CYCLES
        waves = run_edges(self.folder, self.settings, [offset] * cycles, "final")
        bounds = cycle_bounds(cycles)
        residual = float(numpy.mean(self.charges(waves, cycles)[START_CYCLES:]))
        time, vtune = window(waves["time"], waves["vtune"], bounds[START_CYCLES], bounds[-1])
        return {"amplitude": ripple_amplitude(time, vtune), "residual": residual,
                "detector": detector_offset(waves, self.corner.vdd / 2)}

    def measure(self, guess, slope=None):
        """Find the offset that nulls the net charge by count, then take the ripple there.

        Without a slope, as for the nominal sample, a probe run measures the charge at the guess after a
        start-up cycle and a small step later. A seeded sample starts with a final run at seed_start's
        offset and steps by its slope, because its null can lie tens of ps away, beyond the kink where the
        divider's edge passes the reference's. Each final run that fails the residual check becomes a point
        for next_offset.
        """
        if slope is None:
            offsets = [guess, guess + PROBE_STEP]
            charges = self.probe([guess] * START_CYCLES + offsets)[START_CYCLES:]
            points = list(zip(offsets, charges))
            offset, slope = null_offset(offsets, charges)
            runs = 1
        else:
            points, offset, runs = [], guess, 0
        finals = []
        for _ in range(FINAL_RUNS):
            result = dict(self.final(offset), offset=offset)
            result["share"] = residual_share(result["residual"], result["amplitude"], self.r, self.c1, self.c2)
            finals.append(result)
            points.append((offset, result["residual"]))
            runs += 1
            if result["share"] <= RESIDUAL_SHARE or abs(result["residual"]) <= RESIDUAL_FLOOR:
                break
            offset, slope, width = next_offset(points, slope)
            if width <= BRACKET_WIDTH:
                result = min(finals, key=lambda final: abs(final["residual"]))
                spice.progress(f"the charge steps within {width * 1e12:.3f} ps of {result['offset'] * 1e12:.3f} ps, "
                               f"so the final run nearest the null stands")
                break
            spice.progress(f"residual {result['residual'] * 1e18:.2f} aC a cycle at {result['offset'] * 1e12:.3f} ps, "
                           f"up to {100 * result['share']:.0f}% of the ripple, run {runs}")
        else:
            raise BenchError(f"the residual charge stays {result['residual'] * 1e18:.2f} aC a cycle, up to "
                             f"{100 * result['share']:.0f}% of the ripple, after {runs} runs")
        drift = result["residual"] / (self.c1 + self.c2)
        return dict(result, slope=slope, drift=drift, runs=runs,
                    spur=spur_dbc(result["amplitude"], self.settings["gain"]))


def prepare(folder, corner):
    """The run folder with the bias and the step guard; the guard is built once for the seeds too."""
    spice.prepare(folder, CELLS, corner)
    cells = (folder / "cells.spice").read_text()
    for cell in ("crebs_bias", "crebs_pfd", "crebs_cp", "crebs_lf"):
        if not re.search(rf"^\s*\.subckt\s+{cell}\s", cells, re.I | re.M):
            raise BenchError(f"{cell} is not in the netlist")
    (folder / "bias.spice").write_text(pump.bias_lines(cells))
    try:
        guard = loop.compile_guard(folder)
    except loop.LoopError as error:
        raise BenchError(str(error)) from error
    with open(folder / ".spiceinit", "a") as handle:
        handle.write(f"osdi {guard}\n")
    return fit.filter_values(cells, corner.rscale, corner.cscale)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.corners()))
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--no-mismatch", action="store_true", help="skip the seeded mismatch runs")
    args = parser.parse_args(argv)

    corner = spice.corner_from_env(args.corner)
    folder = spice.bench_folder("spur", corner, args.folder)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        filter_values = prepare(folder, corner)
        spice.progress(f"corner {corner.name}, folder {folder}")

        # trim at each N with the ring simulated band by band
        k_trim = trim_constant()
        start = spice.cpu_seconds()
        spice.prepare(folder / "ring", CELLS, corner)
        r, c1, c2 = filter_values
        table = BandTable(corner=corner.name, vdd=corner.vdd, temp=corner.temp, rscale=corner.rscale,
                          cscale=corner.cscale, r_ohm=r, c1_f=c1, c2_f=c2).start_bands(folder / "ring", corner)
        trims = [trimmed_settings(table, n, k_trim) for n in RATIOS]
        spice.progress(f"ring bands took {spice.cpu_seconds() - start:.0f} CPU-s")
        for trim in trims:
            spice.progress(f"N = {trim['n']}: band {trim['band']}, counts {trim['count_high']} and "
                           f"{trim['count_low']}, pump code {trim['code']} (K_TRIM {k_trim}), vtune "
                           f"{trim['vtune']:.4f} V, ring gain {trim['gain'] / 1e9:.3f} GHz/V")
            held = preset(folder, trim, corner)
            trim["held"] = held_text(held)
            spice.progress(f"N = {trim['n']}: {len(held)} nodes held for the operating points")

        # null the net charge and take the ripple, nominal then seeds
        samples = [None] if args.no_mismatch else [None] + list(SEEDS)
        nominal_spurs, seed_spurs, nulls = [], [], {}
        for seed in samples:
            where = folder if seed is None else mismatch.mismatch_folder(folder, seed)
            label = "nominal" if seed is None else f"seed {seed}"
            found = {}
            for trim in trims:
                start = spice.cpu_seconds()
                guess = seed_start(nulls, found, trim["n"]) if seed is not None else (0.0, None)
                result = Seed(where, corner, filter_values, trim).measure(*guess)
                found[trim["n"]] = (result["offset"], result["slope"])
                if seed is None:
                    nulls[trim["n"]] = (result["offset"], result["slope"])
                    nominal_spurs.append(result["spur"])
                else:
                    seed_spurs.append(result["spur"])
                spice.progress(f"{label}, N = {trim['n']}: offset {result['detector'] * 1e12:.2f} ps at the "
                               f"detector, residual {result['residual'] * 1e18:.2f} aC a cycle "
                               f"({result['drift'] * 1e6:.3f} uV of drift, up to {100 * result['share']:.0f}% of the "
                               f"ripple), ripple {result['amplitude'] * 1e6:.3f} uV, spur {result['spur']:.1f} dBc, "
                               f"{result['runs']} runs, {spice.cpu_seconds() - start:.0f} CPU-s")
        figures = {"spur_dbc": worst(nominal_spurs + seed_spurs), "spur_nominal_dbc": worst(nominal_spurs)}
        if seed_spurs:
            figures["spur_seed_dbc"] = worst(seed_spurs)
    except (spice.SpiceError, measure.MeasureError, fit.FitError, pump.BenchError, BenchError) as error:
        spice.progress(f"FAILED: {error}")
        return 1

    for name, value in figures.items():
        spice.figure(name, value)
    spice.progress(f"CPU {spice.cpu_seconds():.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
