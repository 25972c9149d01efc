"""CREBS divider bench: divide ratios, mc delay, search counts and the counter state on hold."""

import argparse
import os
import sys
from pathlib import Path

import numpy

import spice
from spice import measure

CELLS = ["crebs_presc", "crebs_pcnt", "crebs_wflop"]
DECK = spice.ROOT / "benches" / "decks" / "divider.sp"
HOLD_DECK = spice.ROOT / "benches" / "decks" / "divider_hold.sp"
WAVES = ["ck", "pck", "mc", "tc"]
HOLD_WAVES = ["pck", "tc", "early"] + [f"q{bit}" for bit in range(9)]

# Top in-band output, and the ring's highest frequency where the oscillator bench can't be run
F_BAND = 5.0e9
F_PLANNED = {"tt": 9.0e9, "ss": 7.0e9, "ff": 12.0e9}

PERIODS = 2
TRST = 0.2e-9
HOT = 125.0
HOLD = 16e-9
HOLD_CK = 3.0e9
MAX_STEP = 4e-12
SETTLE = 1e-9
FIRST = 2

# (load, counts before en falls): a run through the 256 borrow at speed, and a mixed pattern to hold
SEARCH = (260, 10)
PATTERN = (343, 3)


def cases():
    """(N, M, S) for every ratio of the band, with M of 3 to 5 and S at most M."""
    table = []
    for ratio in range(12, 21):
        count, swallow = divmod(ratio, 4)
        if not (3 <= count <= 5 and swallow <= count):
            raise ValueError(f"N = {ratio} has no valid M and S")
        table.append((ratio, count, swallow))
    return table


def period_counts(time, ck, tc, level, after=0.0):
    """Rising ck edges in each tc period, from the first rising tc edge after a time."""
    ticks = measure.crossings(time, ck, level, "rise")
    marks = measure.crossings(time, tc, level, "rise")
    marks = marks[marks > after]
    return [int(numpy.count_nonzero((ticks > start) & (ticks <= stop)))
            for start, stop in zip(marks[:-1], marks[1:])]


def wrong_periods(counts, ratio, periods=PERIODS):
    """Number of periods that are not exactly the ratio, with a missing period counted wrong."""
    missing = max(periods - len(counts), 0)
    return missing + sum(1 for count in counts[:periods] if count != ratio)


def mc_delay(time, pck, mc, level, after=0.0):
    """Worst time from a pck edge of either sense to each mc crossing after a time, or None."""
    edges = numpy.sort(numpy.concatenate([measure.crossings(time, pck, level, "rise"),
                                          measure.crossings(time, pck, level, "fall")]))
    turns = numpy.sort(numpy.concatenate([measure.crossings(time, mc, level, "rise"),
                                          measure.crossings(time, mc, level, "fall")]))
    worst = None
    for turn in turns[turns > after]:
        before = edges[edges < turn]
        if before.size == 0:
            continue
        delay = turn - before[-1]
        worst = delay if worst is None else max(worst, delay)
    return worst


def hold_moves(time, waves, names, start, length, level):
    """Signals whose logic level leaves the one they had at start, anywhere within the hold."""
    time = numpy.asarray(time, dtype=float)
    if time.size < 2 or start < time[0] or start + length > time[-1]:
        raise measure.MeasureError("hold window lies outside the run")
    mask = (time >= start) & (time <= start + length)
    if mask.sum() < 2:
        raise measure.MeasureError("hold window holds fewer than two points")
    moved = []
    for name in names:
        if name not in waves:
            raise measure.MeasureError(f"waveform {name} is missing")
        wave = numpy.asarray(waves[name], dtype=float)
        if wave.shape != time.shape or not numpy.all(numpy.isfinite(wave)):
            raise measure.MeasureError(f"waveform {name} is garbled")
        high = wave[mask] > level
        if numpy.any(high != high[0]):
            moved.append(name)
    return moved


def state_at(time, waves, when, level, bits=9):
    """Counter value read from q0..q8 at a time."""
    index = int(numpy.searchsorted(time, when))
    if index >= len(time):
        raise measure.MeasureError("state read lies outside the run")
    return sum(int(waves[f"q{bit}"][index] > level) << bit for bit in range(bits))


def states(time, waves, level, start, stop):
    """Counter values read at every falling pck edge between two times."""
    edges = measure.crossings(time, waves["pck"], level, "fall")
    return [state_at(time, waves, edge, level) for edge in edges[(edges > start) & (edges < stop)]]


def step_errors(values):
    """Steps between successive reads that are neither a hold nor a count of one down."""
    return sum(1 for before, after in zip(values[:-1], values[1:]) if after - before not in (0, -1))


def top_frequency(folder, corner):
    """The ring's frequency at code 0 and vtune at vdd, from the oscillator bench where it can run."""
    if spice.under_signoff():
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    else:
        path = spice.ROOT / "circuits" / "crebs_vco.sp"
        netlist = path.read_text() if path.exists() else ""
    if ".subckt crebs_vco " not in netlist.lower():
        planned = F_PLANNED.get(corner.name, max(F_PLANNED.values()))
        spice.progress(f"crebs_vco is not in the netlist, so the planned {planned / 1e9:.1f} GHz is used")
        return planned
    from benches import vco

    spice.progress("running the oscillator at code 0 with vtune at vdd")
    return vco.ring_frequency(Path(folder) / "ring", corner, 0, corner.vdd)


def divide_case(folder, corner, frequency, ratio, count, swallow):
    """One divide-mode run; returns (wrong periods, worst mc delay or None)."""
    step = min(4e-12, 1 / (50 * frequency))
    release = TRST + 4 / frequency
    stop = release + ((PERIODS + 0.1) * ratio + 8) / frequency
    params = {"fck": f"{frequency:.6g}", "first": 1, "load": count, "swallow": swallow, "div": 1,
              "tstop": f"{stop:.4g}", "tstep": f"{step:.3g}", "trst": f"{release:.4g}",
              "tld": f"{release + 0.1e-9:.4g}"}
    spice.run(DECK, folder, dict(params, **spice.held_start()), name="divider", expect=("t_end", "t_stop"))
    waves = spice.from_start(spice.read_wrdata(Path(folder) / "divider_wave.txt", WAVES))
    level = corner.vdd / 2
    counts = period_counts(waves["time"], waves["ck"], waves["tc"], level, after=release)
    wrong = wrong_periods(counts, ratio)

    # judge mc from the first terminal count on, after the start-up from reset
    marks = measure.crossings(waves["time"], waves["tc"], level, "rise")
    marks = marks[marks > release]
    delay = mc_delay(waves["time"], waves["pck"], waves["mc"], level, after=marks[0]) if marks.size else None
    shown = "none" if delay is None else f"{delay * 1e12:.0f} ps"
    spice.progress(f"{frequency / 1e9:.2f} GHz N {ratio} (M {count} S {swallow}): periods {counts[:PERIODS]}, "
                   f"worst mc delay {shown}{', WRONG' if wrong else ''}")
    return wrong, delay


def timeline(frequency, counts, hold):
    """Release, reload, second release, en low and stop times of the hold deck."""
    cycle = 1 / frequency
    release = 0.1e-9 + 5 * cycle
    reload = release + (4 * FIRST + 10) * cycle + 0.3e-9
    second = reload + max(0.5e-9, 5 * cycle)
    low = second + (4 * counts + 4) * cycle
    stop = low + SETTLE + hold + 0.3e-9
    return release, reload, second, low, stop


def search_case(folder, corner, frequency, temp, load, counts, hold):
    """Search-mode counts, then en low; returns (count errors, signals that moved in the hold)."""
    release, reload, second, low, stop = timeline(frequency, counts, hold)

    # Cap the step at 4 ps even for a slow clock, because at -40 C a 6.7 ps step stopped the run
    # with a time step too small near the first reset edge.
    step = min(1 / (50 * frequency), MAX_STEP)
    params = {"fck": f"{frequency:.6g}", "hold_temp": f"{temp:g}", "first": FIRST, "load": load,
              "trst": f"{release:.4g}", "treload": f"{reload:.4g}", "trelease": f"{second:.4g}",
              "tlow": f"{low:.4g}", "tstop": f"{stop:.4g}", "tstep": f"{step:.3g}"}
    spice.run(HOLD_DECK, folder, dict(params, **spice.held_start()), name="divider_hold", expect=("t_end", "t_stop"))
    waves = spice.from_start(spice.read_wrdata(Path(folder) / "divider_hold_wave.txt", HOLD_WAVES))
    time, level = waves["time"], corner.vdd / 2
    start = low + SETTLE

    # count the first value down to the terminal state, where it must stop
    first = states(time, waves, level, release, reload)
    errors = step_errors(first) + (0 if first and first[-1] == 0 else 1)
    if waves["tc"][int(numpy.searchsorted(time, reload))] <= level:
        errors += 1

    # count the second value down until en falls
    second_values = states(time, waves, level, second + 0.2e-9, start)
    errors += step_errors(second_values)
    started = bool(second_values) and load - 1 <= second_values[0] <= load
    if not started or second_values[-1] > load - (counts - 2):
        errors += 1
    shown = f"{first[:1] + first[-1:]} then {second_values[:1] + second_values[-1:]}"
    spice.progress(f"search count at {frequency / 1e9:.2f} GHz, {temp:g} C: {shown}, {errors} errors")
    if not hold:
        return errors, []

    # hold the state and early with en low
    if waves["early"][int(numpy.searchsorted(time, start))] <= level:
        raise measure.MeasureError("early was not set by the first terminal count")
    moved = hold_moves(time, waves, ["early"] + [f"q{bit}" for bit in range(9)], start, hold, level)
    spice.progress(f"hold at {temp:g} C: state {state_at(time, waves, start, level)} and early for "
                   f"{hold * 1e9:.0f} ns, moved: {', '.join(moved) if moved else 'none'}")
    return errors, moved


def ratio_sweep(folder, corner, frequency):
    """Every divide ratio at one clock frequency; returns (wrong ratios, worst mc delay)."""
    errors, delays = 0, []
    for ratio, count, swallow in cases():
        wrong, delay = divide_case(folder, corner, frequency, ratio, count, swallow)
        errors += 1 if wrong else 0
        if delay is not None:
            delays.append(delay)
    if not delays:
        raise measure.MeasureError(f"mc never switched at {frequency / 1e9:.2f} GHz")
    return errors, max(delays)


def band_part(folder, corner):
    """Divide ratios at the top in-band frequency."""
    spice.prepare(folder, CELLS, corner)
    errors, delay = ratio_sweep(folder, corner, F_BAND)
    return {"errors": errors, "mc_delay_ps": delay * 1e12}


def fast_part(folder, corner):
    """Divide ratios and the search count at the ring's highest frequency."""
    fmax = top_frequency(folder, corner)
    spice.prepare(folder, CELLS, corner)
    spice.progress(f"ring's highest frequency {fmax / 1e9:.2f} GHz")
    errors, delay = ratio_sweep(folder, corner, fmax)
    wrong, _ = search_case(folder, corner, fmax, corner.temp, *SEARCH, hold=0)
    errors += 1 if wrong else 0
    return {"errors": errors, "mc_delay_ps": delay * 1e12, "fmax_tested_ghz": fmax / 1e9}


def hold_part(folder, corner):
    """Counter state and early held with en low, at the corner and hot."""
    spice.prepare(folder, CELLS, corner)
    errors, moved = 0, 0
    for temp in [corner.temp] if corner.temp >= HOT else [corner.temp, HOT]:
        wrong, signals = search_case(folder, corner, HOLD_CK, temp, *PATTERN, hold=HOLD)
        errors += 1 if wrong else 0
        moved += len(signals)
    return {"hold_errors": moved, "hold_count_errors": errors}


PARTS = {"band": band_part, "fast": fast_part, "hold": hold_part}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(spice.corners()), default=None)
    parser.add_argument("--folder", default=None)
    parser.add_argument("--part", choices=sorted(PARTS) + ["all"], default="all",
                        help="in-band ratios, ratios at the ring's highest frequency, the hold runs, or all")
    args = parser.parse_args(argv)

    # pick the corner and run folder
    corner = spice.corner_from_env(args.corner or "tt")
    folder = spice.bench_folder("divider", corner, args.folder, subfolder="divider")
    spice.progress(f"divider bench at {corner.name} in {folder}, part {args.part}")

    try:
        for name in PARTS if args.part == "all" else [args.part]:
            figures = PARTS[name](folder, corner)
            prefix = "" if args.part != "all" else f"{name}_"
            for key, value in figures.items():
                spice.figure(prefix + key, value)
    except (spice.SpiceError, measure.MeasureError, ValueError) as error:
        spice.progress(f"failed: {error}")
        return 1
    spice.progress(f"CPU {spice.cpu_seconds():.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
