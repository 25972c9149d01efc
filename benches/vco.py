"""CREBS oscillator bench, which also generates doc/plots/tuning_curves.png with --plot."""

import argparse
import math
import sys
from pathlib import Path

import numpy

import spice
from benches import pump
from spice import measure, mismatch

CELLS = ["crebs_bias", "crebs_vco", "crebs_buf"]
DECK = spice.ROOT / "benches" / "decks" / "vco.sp"
SETTLED_DECK = spice.ROOT / "benches" / "decks" / "vco_settled.sp"
START_DECK = spice.ROOT / "benches" / "decks" / "vco_start.sp"
BIAS_DECK = spice.ROOT / "benches" / "decks" / "vco_bias.sp"
RING_DECK = spice.ROOT / "benches" / "decks" / "vco_ring.sp"
PLOT = spice.ROOT / "doc" / "plots" / "tuning_curves.png"
WAVES = ["ck", "out", "iring"]

# vtune levels of the deck, in order, as (label, volts at a given vdd)
LEVELS = [
    ("0.20 V", lambda vdd: 0.20),
    ("0.3286 vdd", lambda vdd: 0.3286 * vdd),
    ("0.50 vdd", lambda vdd: 0.50 * vdd),
    ("0.6714 vdd", lambda vdd: 0.6714 * vdd),
    ("0.50 V", lambda vdd: 0.50),
    ("vdd", lambda vdd: vdd),
]
BOTTOM, LOCK_LOW, MID, LOCK_HIGH, TOP, RAIL = range(len(LEVELS))

TFIRST = 8e-9
TSEG = 2.5e-9
WINDOW = 1.5e-9
CODES = range(16)

# Open a window 0.5 ns earlier where it holds fewer than three rising edges, because code 15 runs near
# 1.6 GHz at 0.20 V and a seed's code 15 near 1.35 GHz at 0.3286 vdd at ss and -40 C. A sweep window
# then still opens 0.5 ns after the vtune step and a seed's window 0.5 ns after the ring's release.
WIDEN = 0.5e-9

# The band sweep stops just after its last window.
SWEEP_STOP = TFIRST + (len(LEVELS) - 1) * TSEG + 10e-12

# Keep ib_ring's recorded waveform within 1 uV when it is thinned to a PWL source.
PWL_TOLERANCE = 1e-6

# band plan ends under mismatch, with ib_ring where the first search window finds it, at the
# diode's own level and settled
COVER = ((15, LOCK_LOW), (0, LOCK_HIGH))
STATES = ("start", "diode", "settled")
SETTLED_STOP = 3e-9

# Take 20 ps steps in the start run, and 10 ps or then 5 ps where it still stops on a time step too small.
START_CAPS = ("20p", "10p", "5p")

# The first search window opens after the bias step of 40 reference cycles, so ib_ring is read there.
# The sequencer raises bias_run, which opens the filter's bypass, 36 cycles into the step.
BIAS_STEP = 40 / 250e6
BIAS_RUN = 36 / 250e6

# Measure the seeds over 2 ns, so that a band that mismatch slows to 1.5 GHz still gives three edges.
COVER_WINDOW = 2e-9


def segment_ends(count=len(LEVELS)):
    return [TFIRST + index * TSEG for index in range(count)]


def segment_window(time, ck, level, end, window=WINDOW):
    """The window that ends at end, opened WIDEN earlier where it holds fewer than three rising edges of ck."""
    return measure.edge_window(time, ck, level, end, window, WIDEN)


def measure_segments(waves, vdd, ends, window=WINDOW):
    """Frequency of ck, ring-plus-buffer power and duty cycle of out over the last window of each segment,
    opened earlier where the ring is too slow for the given one."""
    for key in ("time", "ck", "out", "iring"):
        if key not in waves:
            raise measure.MeasureError(f"waveform {key} is missing")
    time = numpy.asarray(waves["time"], dtype=float)
    rows = []
    for end in ends:
        start = end - segment_window(time, numpy.asarray(waves["ck"], dtype=float), vdd / 2, end, window)
        if time.size == 0 or start < time[0] or end > time[-1]:
            raise measure.MeasureError(f"segment ending at {end:.3g} s lies outside the run")
        mask = (time >= start) & (time <= end)
        frequency = measure.frequency(time[mask], waves["ck"][mask], vdd / 2)
        supply = numpy.full(mask.sum(), vdd)
        power = measure.mean_power(time[mask], supply, -numpy.asarray(waves["iring"])[mask],
                                   time[mask][0], time[mask][-1])
        duty = measure.duty_cycle(time[mask], waves["out"][mask], vdd / 2)
        rows.append((frequency, power, duty))
    return rows


def fractional_gain_pct(f_low, f_high, v_low, v_high):
    """(1/f) df/dv in %/V at the geometric middle of two points."""
    if f_low <= 0 or f_high <= 0 or v_high <= v_low:
        raise measure.MeasureError("gain needs positive frequencies and v_high above v_low")
    return 100.0 * math.log(f_high / f_low) / (v_high - v_low)


def nearest_code(table, level, target):
    """The code whose frequency at a level is nearest a target; the lower code wins a tie."""
    best = None
    for code in sorted(table):
        error = abs(table[code][level][0] - target)
        if best is None or error < best[1]:
            best = (code, error)
    if best is None:
        raise measure.MeasureError("empty band table")
    return best[0]


def summarize(table, vdd):
    """Figures of a band table {code: [(frequency, power, duty) per level]}."""
    missing = [code for code in CODES if code not in table or len(table[code]) != len(LEVELS)]
    if missing:
        raise measure.MeasureError(f"band table lacks codes {missing}")
    volts = [level(vdd) for _, level in LEVELS]
    gains = [fractional_gain_pct(table[code][LOCK_LOW][0], table[code][LOCK_HIGH][0],
                                 volts[LOCK_LOW], volts[LOCK_HIGH]) for code in CODES]
    bands = [(table[code][BOTTOM][0], table[code][TOP][0]) for code in CODES]
    near = nearest_code(table, MID, 5e9)
    kvco = (table[near][LOCK_HIGH][0] - table[near][LOCK_LOW][0]) / (volts[LOCK_HIGH] - volts[LOCK_LOW])
    return {
        "f_low_ghz": min(table[code][BOTTOM][0] for code in CODES) / 1e9,
        "f_high_ghz": max(table[code][TOP][0] for code in CODES) / 1e9,
        "overlap_pct": measure.overlap_pct(bands),
        "cover_low_ghz": table[15][LOCK_LOW][0] / 1e9,
        "cover_high_ghz": table[0][LOCK_HIGH][0] / 1e9,
        "fmax_ghz": table[0][RAIL][0] / 1e9,
        "gain_min_pct_per_v": min(gains),
        "gain_max_pct_per_v": max(gains),
        "power_5ghz_mw": table[near][MID][1] * 1e3,
    }, {"code_5ghz": near, "kvco_5ghz": kvco,
        "duty": [row[2] for code in CODES for row in table[code] if 3e9 <= row[0] <= 5e9]}


def run_code(folder, corner, code, params=None, name="vco", deck=DECK, end=None, window=WINDOW, printed=None):
    """One deck run at a code; returns [(frequency, power, duty)] for the six levels, or for the one window
    that ends at end. The figures the deck prints go into printed."""
    settings = {"code": code, "tfirst": f"{TFIRST:g}", "tseg": f"{TSEG:g}"}
    settings.update(params or {})
    figures = spice.run(deck, folder, settings, name=name, expect=("t_end", "t_stop"))
    if printed is not None:
        printed.update(figures)
    waves = spice.read_wrdata(Path(folder) / "vco_wave.txt", WAVES)
    if end is not None:
        return measure_segments(waves, corner.vdd, [end], window)
    return measure_segments(waves, corner.vdd, segment_ends(), window)


def thin_wave(time, values, tolerance=PWL_TOLERANCE):
    """Indices of the points that a piecewise-linear source needs to follow a waveform within tolerance."""
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if time.size < 2 or numpy.any(numpy.diff(time) <= 0):
        raise measure.MeasureError("a waveform to thin needs two or more points in rising time")
    kept = [0]
    start = 0
    while start < time.size - 1:
        end = start + 1
        while end + 1 < time.size:
            span = slice(start, end + 2)
            slope = (values[end + 1] - values[start]) / (time[end + 1] - time[start])
            line = values[start] + slope * (time[span] - time[start])
            if numpy.max(numpy.abs(line - values[span])) > tolerance:
                break
            end += 1
        kept.append(end)
        start = end
    return kept


def pwl_source(name, node, time, values):
    """A PWL voltage source line, with continuation lines, through the given points."""
    lines = [f"{name} {node} 0 pwl("]
    for moment, value in zip(time, values):
        lines.append(f"+ {moment:.9e} {value:.9e}")
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def record_bias(folder, stop=SWEEP_STOP):
    """Run the bias alone from en rising as the bench deck does, and write its ib_ring waveform as the PWL
    source ring_bias.spice for the ring deck; returns the number of points kept."""
    folder = Path(folder)
    spice.run(BIAS_DECK, folder, {"tstop": f"{stop:g}"}, name="bias", expect=("t_end", "t_stop"))
    waves = spice.read_wrdata(folder / "vco_bias.txt", ["ibr"])
    time, level = waves["time"], waves["ibr"]

    # drop repeated time points, which ngspice writes at breakpoints
    unique = numpy.concatenate(([True], numpy.diff(time) > 0))
    time, level = time[unique], level[unique]
    kept = thin_wave(time, level)
    (folder / "ring_bias.spice").write_text(pwl_source("vbias", "ibr", time[kept], level[kept]))
    return len(kept)


def sweep(folder, corner):
    """Band table of every code, with the ring on the bias's recorded ib_ring, since the code does not
    change the bias."""
    points = record_bias(folder)
    spice.progress(f"ib_ring of the bias alone, {points} PWL points")
    table = {}
    for code in CODES:
        table[code] = run_code(folder, corner, code, {"tstop": f"{SWEEP_STOP:g}"}, deck=RING_DECK)
        cells = " ".join(f"{row[0] / 1e9:6.3f}" for row in table[code])
        spice.progress(f"code {code:2d}: {cells} GHz, {table[code][MID][1] * 1e3:.2f} mW at mid window")
    return table


def held_frequency(folder, corner, code, vtune, name, settled=False, window=WINDOW, force=None):
    """Frequency of ck in Hz at a band code with vtune held, from a run in a prepared folder: 8 ns after en
    rises, while the start-up boost holds ib_ring, or 3 ns from the bias's operating point (settled),
    with ib_ring forced to a level in volts if one is given."""
    return held_run(folder, corner, code, vtune, name, settled, window, force)[0]


def held_run(folder, corner, code, vtune, name, settled=False, window=WINDOW, force=None):
    """held_frequency and the levels that the settled deck prints (v_ring, v_diode)."""
    stop = SETTLED_STOP if settled or force is not None else TFIRST
    levels = {f"vt{index}": f"{vtune:g}" for index in range(1, len(LEVELS) + 1)}
    levels["tstop"] = f"{stop:g}"
    if force is not None:
        levels.update({"force": "1", "vforce": f"{force:.7f}"})
    deck = SETTLED_DECK if settled or force is not None else DECK
    printed = {}
    try:
        rows = run_code(folder, corner, code, levels, name, deck, stop, window, printed)
    except spice.SpiceError:
        log = Path(folder) / f"{name}.log"
        if deck != SETTLED_DECK or not (log.exists() and "initial timepoint" in log.read_text()):
            raise

        # Seed en's operating point too, because at ss and -40 C the search diverges to NaN from some
        # starting points (seeds 6, 7 and 8).
        spice.progress(f"{name} found no operating point, running again with en set to vdd at the start")
        levels["ennodeset"] = "1"
        rows = run_code(folder, corner, code, levels, name, deck, stop, window, printed)
    return rows[0][0], printed


def start_level(folder, name="start"):
    """ib_ring in volts at the end of the bias step, from en rising with the ring held still, and the
    time in seconds from en at which the filter's bypass opened."""
    from model import fit as fitting

    figures = fitting.run_stepped(START_DECK, folder, {"tbias": f"{BIAS_STEP:g}", "trun": f"{BIAS_RUN:g}"}, name,
                                  fitting.Caps("tmax", START_CAPS),
                                  ("t_end", "t_stop", "v_start", "v_diode_start", "t_open"))
    level = figures["v_start"]
    if not 0 < level < 1.5:
        raise measure.MeasureError(f"{name}: ib_ring of {level:g} V at the first window is not a bias level")
    opened = figures["t_open"]
    if not BIAS_RUN <= opened < BIAS_STEP:
        raise measure.MeasureError(f"{name}: the bypass opened {opened * 1e9:.2f} ns after en, outside "
                                   f"{BIAS_RUN * 1e9:g} to {BIAS_STEP * 1e9:g} ns")
    return level, opened


def ring_frequency(folder, corner, code, vtune):
    """Frequency of ck in Hz at a band code and a fixed vtune, from a short run of the bench deck."""
    corner = _corner(corner)

    # Work in a subfolder, so that the caller's header and cells are left alone.
    folder = Path(folder) / "vco_point"
    spice.prepare(folder, CELLS, corner)
    return held_frequency(folder, corner, code, vtune, "vco_point")


def cover_over_seeds(folder, corner, seeds=mismatch.SEEDS):
    """Code 15 at the bottom and code 0 at the top of the lock window under each mismatch seed, with
    ib_ring at the first search window, at the diode's own level and settled, as
    {seed: {state: (low Hz, high Hz)}}, in seed folders made from the prepared folder."""
    folder = Path(folder)

    # Give mismatch_folder a bias file to copy, because it copies the pump bench's own with the cells.
    (folder / "bias.spice").write_text("* not read by the oscillator decks\n")
    found = {}
    for seed in seeds:
        target = mismatch.mismatch_folder(folder, seed)
        start, opened = start_level(target)
        states = {state: [] for state in STATES}
        for code, level in COVER:
            vtune = LEVELS[level][1](corner.vdd)
            settled, printed = held_run(target, corner, code, vtune, f"settled_code{code}", settled=True,
                                        window=COVER_WINDOW)
            if "v_diode" not in printed:
                raise measure.MeasureError(f"seed {seed}: the settled run printed no v_diode")
            states["settled"].append(settled)
            states["diode"].append(held_frequency(target, corner, code, vtune, f"diode_code{code}",
                                                  window=COVER_WINDOW, force=printed["v_diode"]))
            states["start"].append(held_frequency(target, corner, code, vtune, f"start_code{code}",
                                                  window=COVER_WINDOW, force=start))
        found[seed] = {state: tuple(values) for state, values in states.items()}
        low = " ".join(f"{found[seed][state][0] / 1e9:.4f}" for state in STATES)
        high = " ".join(f"{found[seed][state][1] / 1e9:.4f}" for state in STATES)
        spice.progress(f"seed {seed}: bypass open {opened * 1e9:.2f} ns after en, "
                       f"{(BIAS_STEP - opened) * 1e9:.2f} ns before the first search window")
        spice.progress(f"seed {seed}: ib_ring {start:.4f} V at the first window, {printed['v_diode']:.4f} V at "
                       f"the diode, {printed['v_ring']:.4f} V settled; code 15 at 0.3286 vdd {low} GHz, "
                       f"code 0 at 0.6714 vdd {high} GHz")
    return found


def check_seeds(found, seeds=mismatch.SEEDS):
    """Fail unless every seed has a positive, finite frequency in every state at both codes."""
    missing = [seed for seed in seeds if seed not in found or any(state not in found[seed] for state in STATES)]
    if missing:
        raise measure.MeasureError(f"no coverage result for seeds {missing}")
    for seed in seeds:
        for state in STATES:
            values = found[seed][state]
            if len(values) != len(COVER) or not all(math.isfinite(value) and value > 0 for value in values):
                raise measure.MeasureError(f"seed {seed} gave a {state} frequency that is not positive and finite")


def cover_worst(found, seeds=mismatch.SEEDS):
    """Highest code 15 and lowest code 0 frequency over the seeds and every state of the bias, in GHz,
    and the (seed, state) that gave each."""
    check_seeds(found, seeds)
    points = [(seed, state) for seed in seeds for state in STATES]
    low = max(points, key=lambda point: found[point[0]][point[1]][0])
    high = min(points, key=lambda point: found[point[0]][point[1]][1])
    return {"cover_low_mc_ghz": found[low[0]][low[1]][0] / 1e9,
            "cover_high_mc_ghz": found[high[0]][high[1]][1] / 1e9}, (low, high)


def bias_errors(found, seeds=mismatch.SEEDS):
    """The ring's error at the first window against the diode's own level, and its drift from there to
    settled, in %, each the worst over seeds and both codes, with the (seed, code) that gave it."""
    check_seeds(found, seeds)
    points = [(seed, index) for seed in seeds for index in range(len(COVER))]

    def error(seed, index, state, base):
        return 100.0 * abs(found[seed][state][index] / found[seed][base][index] - 1.0)

    start = max(points, key=lambda point: error(*point, "start", "diode"))
    drift = max(points, key=lambda point: error(*point, "settled", "start"))
    return ({"start_error_pct": error(*start, "start", "diode"), "drift_pct": error(*drift, "settled", "start")},
            ((start[0], COVER[start[1]][0]), (drift[0], COVER[drift[1]][0])))


def find_code(folder, corner, target_hz, vtune):
    """Band code nearest the target at vtune, found MSB first as the band search does."""
    code = 0
    for bit in (8, 4, 2, 1):
        if ring_frequency(folder, corner, code | bit, vtune) >= target_hz:
            code |= bit
    if code == 15:
        return code
    above = ring_frequency(folder, corner, code, vtune)
    below = ring_frequency(folder, corner, code + 1, vtune)
    return code if abs(above - target_hz) <= abs(below - target_hz) else code + 1


def _corner(corner):
    if isinstance(corner, str):
        return spice.corners()[corner]
    return corner


def plot(table, corner, path=PLOT):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    volts = [level(corner.vdd) for _, level in LEVELS]
    order = numpy.argsort(volts)
    figure_, axes = pyplot.subplots(figsize=(7, 5))
    axes.axvspan(0.3286 * corner.vdd, 0.6714 * corner.vdd, color="0.92", label="lock window")
    for code in CODES:
        frequencies = [table[code][index][0] / 1e9 for index in order]
        axes.plot(numpy.array(volts)[order], frequencies, marker="o", markersize=3,
                  color=pyplot.cm.viridis(code / 15), label=f"code {code}" if code in (0, 15) else None)
    axes.axhline(3.0, color="k", linestyle=":")
    axes.axhline(5.0, color="k", linestyle=":")
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("ck frequency (GHz)")
    axes.set_title(f"crebs_vco tuning curves, {corner.name} corner, schematic")
    axes.legend(loc="upper left")
    path.parent.mkdir(parents=True, exist_ok=True)
    figure_.savefig(path, dpi=120, bbox_inches="tight")
    spice.progress(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--folder", default=None)
    parser.add_argument("--plot", action="store_true")
    args = parser.parse_args(argv)

    corner = spice.corner_from_env(args.corner or "tt")
    folder = spice.bench_folder("vco", corner, args.folder, subfolder="run")
    spice.progress(f"oscillator bench at {corner.name}, {corner.vdd:g} V, {corner.temp:g} C in {folder}")
    spice.prepare(folder, CELLS, corner)
    spice.progress("levels: " + ", ".join(label for label, _ in LEVELS))

    try:
        table = sweep(folder, corner)
        figures, extra = summarize(table, corner.vdd)

        # repeat the ends of the band plan over the mismatch seeds
        start = spice.cpu_seconds()
        spice.progress(f"band plan ends over {len(mismatch.SEEDS)} seeds, {1e3 * mismatch.SIGMA_VT:g} mV on every FinFET")
        cover_folder = folder / "cover"
        spice.prepare(cover_folder, CELLS, corner)
        found = cover_over_seeds(cover_folder, corner)
        cover, worst = cover_worst(found)
        bias, bias_worst = bias_errors(found)
        spice.progress(f"worst: seed {worst[0][0]} {worst[0][1]} at the bottom, seed {worst[1][0]} {worst[1][1]} "
                       f"at the top; the seeds took {spice.cpu_seconds() - start:.0f} CPU-s")
        spice.progress(f"worst error at the first window: seed {bias_worst[0][0]}, code {bias_worst[0][1]}; "
                       f"worst drift to settled: seed {bias_worst[1][0]}, code {bias_worst[1][1]}")
    except (spice.SpiceError, measure.MeasureError, pump.BenchError, OSError) as error:
        spice.progress(f"failed: {error}")
        return 1

    spice.progress(f"band nearest 5 GHz at mid window is code {extra['code_5ghz']}, "
                   f"Kvco {extra['kvco_5ghz'] / 1e9:.2f} GHz/V over the lock window")
    if extra["duty"]:
        spice.progress(f"buffer duty cycle from {100 * min(extra['duty']):.1f}% to {100 * max(extra['duty']):.1f}% "
                       "over the points from 3 to 5 GHz")
    for name, value in figures.items():
        spice.figure(name, value)
        if name == "cover_high_ghz":
            for seed_name, seed_value in {**cover, **bias}.items():
                spice.figure(seed_name, seed_value)
    if args.plot:
        plot(table, corner)
    spice.progress(f"CPU {spice.cpu_seconds():.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
