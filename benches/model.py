"""CREBS model bench."""

import argparse
import sys
from pathlib import Path

import numpy

import spice
from benches import rtl

PLOT = spice.ROOT / "doc" / "plots" / "calibrated_lock.png"
PHASES = (0.0, 0.25, 0.5, 0.75)
NEW_N = tuple(range(12, 21))
FALLBACK_N = (12, 16, 20)
WINDOWS = (80, 160)
BANDWIDTH_N = (12, 20)
TUNING_WINDOW = (0.20, 0.50)
STEP = 0.25e-9
STEP_GAINS = (0.7, 1.0, 1.3)
STEP_CYCLES = 150
PLOT_RUN = "new_n20_p0"
DRIFT_CODES = (0, 15)
NOISE_PLOT = spice.ROOT / "doc" / "plots" / "phase_noise.png"


def lock_runs(corner):
    """New mode over N and divider start phases, fallback mode over N and both windows."""
    runs = []
    for n in NEW_N:
        for phase in PHASES:
            runs.append(rtl.case(f"new_n{n}_p{round(phase * 100)}", corner, n, phase=phase))
    for n in FALLBACK_N:
        for window in WINDOWS:
            runs.append(rtl.case(f"fallback_n{n}_w{window}", corner, n, "fallback", window, lock_window=False))
    return runs


def lock_us(results, mode):
    """Worst lock time of one mode in microseconds; None if any run failed."""
    chosen = [result for result in results if result["mode"] == mode]
    return rtl.worst(None if result["outcome"] == "fail" or result["lock_time_s"] is None
                     else result["lock_time_s"] * 1e6 for result in chosen)


def window_margin(vtune, window=TUNING_WINDOW):
    """Distance of a locked vtune inside the tuning window, negative outside, in V."""
    return min(vtune - window[0], window[1] - vtune)


def fallback_margin_mv(results):
    chosen = [result for result in results if result["mode"] == "fallback"]
    return rtl.least(None if result["outcome"] == "fail" else window_margin(result["summary"]["vtune"]) * 1e3
                     for result in chosen)


def ring_drift(folder, corner):
    """Fractional change of the ring from the first search window to settled, nominal, at codes 0 and 15
    with vtune at mid supply, from the oscillator bench's runs."""
    from benches import vco

    spice.prepare(folder, vco.CELLS, corner)
    start, _ = vco.start_level(folder)
    drifts = []
    for code in DRIFT_CODES:
        settled = vco.held_frequency(folder, corner, code, corner.vdd / 2, f"settled_code{code}", settled=True)
        first = vco.held_frequency(folder, corner, code, corner.vdd / 2, f"start_code{code}", force=start)
        drifts.append(settled / first - 1)
        spice.progress(f"code {code}: {first / 1e9:.4f} GHz at the first window, {settled / 1e9:.4f} GHz settled")
    return drifts


def drift_margin_mv(fit, results, drifts):
    """Least distance of a locked vtune from the tuning window's edges once the ring has drifted by each
    fraction, in mV; None if a run failed or its band can't reach the target after the drift."""
    from model import fit as fitting

    margins = []
    for result in results:
        if result["outcome"] == "fail":
            return None
        summary = result["summary"]
        target = summary["n"] * rtl.REFERENCE_HZ
        for drift in drifts:
            try:
                vtune = fit.vtune_for(summary["band"], target / (1 + drift))
            except fitting.FitError:
                return None
            margins.append(window_margin(vtune) * 1e3)
    return rtl.least(margins)


def loop_dynamics(fit, result):
    """Crossover (Hz) and phase margin (deg) with the trimmed code's current and the local gain at lock."""
    from model import dynamics

    summary = result["summary"]
    vtune, band, code, n = summary["vtune"], summary["band"], summary["icp"], summary["n"]
    up, down = fit.pump_current(code, vtune)
    current = (up + down) / 2
    gain = fit.ring_gain(band, vtune)
    arguments = (current, gain, n, fit.r_ohm, fit.c1_f, fit.c2_f)
    return dynamics.crossover_hz(*arguments), dynamics.phase_margin_deg(*arguments)


def bandwidth_figures(fit, results):
    """Least and greatest crossover in MHz and least phase margin over the trimmed runs at N of 12 and 20."""
    chosen = [result for result in results if result["mode"] == "new" and result["n"] in BANDWIDTH_N]
    if not chosen or any(result["outcome"] == "fail" for result in chosen):
        return None, None, None
    crossings, margins = [], []
    for result in chosen:
        crossover, margin = loop_dynamics(fit, result)
        summary = result["summary"]
        spice.progress(f"{result['name']}: band {summary['band']}, icp {summary['icp']}, vtune {summary['vtune']:.4f} V, "
                       f"crossover {crossover / 1e6:.2f} MHz, phase margin {margin:.1f} deg")
        crossings.append(crossover / 1e6)
        margins.append(margin)
    return rtl.least(crossings), rtl.worst(crossings), rtl.least(margins)


def trimmed_settings(results):
    """Band, pump code and locked vtune of each distinct trim at N of 12 and 20; None if a run failed."""
    chosen = [result for result in results if result["mode"] == "new" and result["n"] in BANDWIDTH_N]
    if not chosen or any(result["outcome"] == "fail" for result in chosen):
        return None
    settings = {}
    for result in chosen:
        summary = result["summary"]
        settings.setdefault((summary["n"], summary["band"], summary["icp"]), summary["vtune"])
    return settings


def seed_points(fit, settings, currents, seeds=None):
    """Crossover (MHz) and phase margin with each mismatch seed's pump current at each trim, and the fit's
    oscillator gain and filter, one record a seed and trim; currents as {(seed, code, vtune): (up, down)}."""
    from model import dynamics
    from spice import mismatch

    seeds = mismatch.SEEDS if seeds is None else seeds
    points = []
    for (n, band, code), vtune in sorted(settings.items()):
        gain = fit.ring_gain(band, vtune)
        up, down = fit.pump_current(code, vtune)
        spice.progress(f"N {n}, band {band}, code {code} at {vtune:.4f} V: fitted icp {(up + down) / 2 * 1e6:.2f} uA")
        for seed in seeds:
            if (seed, code, vtune) not in currents:
                raise rtl.BenchError(f"no pump current for seed {seed} at code {code} and {vtune:.4f} V")
            up, down = currents[(seed, code, vtune)]
            arguments = ((up + down) / 2, gain, n, fit.r_ohm, fit.c1_f, fit.c2_f)
            crossover, margin = dynamics.crossover_hz(*arguments), dynamics.phase_margin_deg(*arguments)
            spice.progress(f"seed {seed}, N {n}: icp {(up + down) / 2 * 1e6:.2f} uA, crossover "
                           f"{crossover / 1e6:.2f} MHz, phase margin {margin:.1f} deg")
            points.append({"n": n, "band": band, "code": code, "vtune": vtune, "seed": seed,
                           "icp_ua": (up + down) / 2 * 1e6, "crossover_mhz": crossover / 1e6, "margin_deg": margin})
    if not points:
        raise rtl.BenchError("no trim to judge over the seeds")
    return points


def seed_bandwidth(fit, settings, currents, seeds=None):
    """Least and greatest crossover in MHz and least phase margin over the seeds and trims of seed_points."""
    points = seed_points(fit, settings, currents, seeds)
    crossings = [point["crossover_mhz"] for point in points]
    return min(crossings), max(crossings), min(point["margin_deg"] for point in points)


def seed_figures(fit, corner, folder, results):
    """Bandwidth over the pump's mismatch seeds from DC runs of the pump at each trim; None if a lock run failed."""
    from model import fit as fitting

    settings = trimmed_settings(results)
    if settings is None:
        return None, None, None
    points = sorted({(code, vtune) for (_, _, code), vtune in settings.items()})
    return seed_bandwidth(fit, settings, fitting.seed_pump_currents(folder, corner, points))


def step_settle_ns(fit, results):
    """Worst settling time (ns) of the model after a 0.25 ns phase step, over the trims at N of 12 and 20
    and the pump current at 0.7, 1 and 1.3 times the trimmed code's; None if a run it needs failed."""
    from benches import loop as loop_bench
    from spice import measure
    from model import fit as fitting
    from model import loop

    settings = trimmed_settings(results)
    if settings is None:
        return None
    settles = []
    times = numpy.arange(STEP_CYCLES) * loop.PERIOD
    for (n, band, code), vtune in sorted(settings.items()):
        for gain in STEP_GAINS:
            try:
                errors = loop.phase_step_response(fit, n=n, band=band, icp=code, vtune=vtune, step_s=STEP,
                                                  cycles=STEP_CYCLES, pump_scale=gain)
                settle = loop_bench.settle_figures(times, errors, 0.0)["settle"]
            except (fitting.FitError, measure.MeasureError) as error:
                spice.progress(f"step at N {n}, band {band}, code {code}, pump x{gain}: {error}")
                return None
            spice.progress(f"step at N {n}, band {band}, code {code}, pump x{gain}: settled in {settle * 1e9:.0f} ns")
            settles.append(settle * 1e9)
    return rtl.worst(settles)


def jitter_estimate(folder, corner, fit, results):
    """Random jitter estimates of the trims at N of 12 and 20; None if one or a run it needs failed."""
    from benches import jitter as jitter_bench
    from spice import measure
    from model import fit as fitting
    from model import jitter

    settings = trimmed_settings(results)
    if settings is None:
        return None
    try:
        found = jitter_bench.estimates(folder, corner, fit, settings)
        jitter.worst(found)
        return found
    except (spice.SpiceError, measure.MeasureError, jitter.JitterError, fitting.FitError) as error:
        spice.progress(f"jitter estimate FAILED: {error}")
        return None


def plot(result, path=PLOT):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    trace = result["trace"]
    if not trace.get("time"):
        raise rtl.BenchError(f"{result['name']} kept no trace to plot")
    release = result["marks"]["start_time"]
    time = [(value - release) * 1e6 for value in trace["time"]]
    figure, (top, middle, bottom) = pyplot.subplots(3, 1, sharex=True, figsize=(5, 4.2), dpi=100,
                                                    gridspec_kw={"height_ratios": [3, 2, 1]})
    top.plot(time, [value * 1e3 for value in trace["vtune"]], linewidth=0.8)
    for share in rtl.LOCK_WINDOW:
        top.axhline(share * result["marks"]["vdd"] * 1e3, linestyle="--", linewidth=0.6, color="grey")
    top.set_ylabel("vtune (mV)")
    middle.step(time, trace["band"], where="post", linewidth=0.8)
    middle.set_ylabel("band code")
    bottom.step(time, trace["lock"], where="post", linewidth=0.8)
    bottom.set_ylabel("lock")
    bottom.set_yticks([0, 1])
    bottom.set_xlabel("time from reset release (us)")
    outcome = "no lock" if result["lock_time_s"] is None else f"lock at {result['lock_time_s'] * 1e6:.3f} us"
    top.set_title(f"N = {result['n']}, {result['corner']}, {outcome}", fontsize=9)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    spice.progress(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    parser.add_argument("--fit", help="use this fit file instead of fitting (not under signoff)")
    parser.add_argument("--plot", action="store_true", help=f"write {PLOT.relative_to(spice.ROOT)}")
    parser.add_argument("--noise-plot", action="store_true",
                        help=f"write {NOISE_PLOT.relative_to(spice.ROOT)} for the worst jitter estimate")
    args = parser.parse_args(argv)

    corner = spice.corner_from_env(args.corner)
    folder = spice.bench_folder("model", corner, args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    if args.fit and spice.under_signoff():
        parser.error("signoff fits the blocks at its own corner")
    start_cpu = rtl.cpu_seconds()
    spice.progress(f"model at {corner.name}")

    try:
        from model import dynamics
        from model import fit as fitting
    except ImportError as error:
        spice.progress(f"FAILED: {error}")
        return 1

    try:
        if args.fit:
            fit = fitting.Fit.from_json(args.fit)
            spice.progress(f"fit read from {args.fit} ({fit.corner})")
        else:
            spice.progress("fitting the blocks")
            fit = fitting.fit_corner(folder / "fit", corner)
        fit_file = folder / "fit.json"
        fit.to_json(fit_file)
        fit_cpu = rtl.cpu_seconds() - start_cpu
        spice.progress(f"fit written to {fit_file}, CPU {fit_cpu:.0f} s")

        simulator = rtl.Simulator(folder / "rtl")
        runs = lock_runs(corner.name)
        for run in runs:
            run.update(fit=str(fit_file), keep_trace=args.plot and run["name"] == PLOT_RUN)
        results = simulator.run(runs)
        bw_min, bw_max, pm_min = bandwidth_figures(fit, results)
        drift_cpu = rtl.cpu_seconds()
        drifts = ring_drift(folder / "drift", corner)
        drift_margin = drift_margin_mv(fit, results, drifts)
        spice.progress(f"ring drift to settled {', '.join(f'{100 * value:+.2f}%' for value in drifts)} at codes "
                       f"{DRIFT_CODES}, {rtl.cpu_seconds() - drift_cpu:.1f} CPU-s")
        seed_cpu = rtl.cpu_seconds()
        bw_seed = seed_figures(fit, corner, folder / "seeds", results)
        spice.progress(f"pump seeds took {rtl.cpu_seconds() - seed_cpu:.1f} CPU-s")
        step_cpu = rtl.cpu_seconds()
        step_settle = step_settle_ns(fit, results)
        spice.progress(f"phase steps took {rtl.cpu_seconds() - step_cpu:.1f} CPU-s")
        jitter_cpu = rtl.cpu_seconds()
        jitter_found = jitter_estimate(folder / "jitter", corner, fit, results)
        spice.progress(f"jitter estimate took {rtl.cpu_seconds() - jitter_cpu:.1f} CPU-s")
    except (rtl.BenchError, spice.SpiceError, fitting.FitError, dynamics.DynamicsError) as error:
        spice.progress(f"FAILED: {error}")
        return 1

    failed = [result["name"] for result in results if result["outcome"] == "fail"]
    figures = {"lock_new_us": lock_us(results, "new"), "lock_fallback_us": lock_us(results, "fallback"),
               "fallback_margin_mv": fallback_margin_mv(results), "bw_min_mhz": bw_min, "bw_max_mhz": bw_max,
               "pm_min_deg": pm_min, "step_settle_ns": step_settle, "drift_margin_mv": drift_margin}
    figures.update(zip(("bw_seed_min_mhz", "bw_seed_max_mhz", "pm_seed_min_deg"), bw_seed))
    for name, value in figures.items():
        if value is None:
            spice.progress(f"{name} is missing: a run it needs failed")
        else:
            spice.figure(name, value)
    if jitter_found is None:
        spice.progress("jitter_ps is missing: the estimate or a run it needs failed")
    else:
        from benches import jitter as jitter_bench
        from model import jitter

        try:
            jitter_figures = jitter_bench.figures(jitter_found, fit.temp)
        except jitter.JitterError as error:
            spice.progress(f"jitter figures FAILED: {error}")
            jitter_found, jitter_figures = None, {}
        for name, value in jitter_figures.items():
            spice.figure(name, value)
    spice.figure("cpu_s", rtl.cpu_seconds() - start_cpu)
    if args.plot:
        plot(next(result for result in results if result["name"] == PLOT_RUN))
    if args.noise_plot and jitter_found is not None:
        jitter_bench.plot(jitter.worst(jitter_found), corner.name, NOISE_PLOT)
    if failed:
        spice.progress(f"failed runs: {', '.join(failed)}")
        return 1
    if step_settle is None:
        return 1
    if jitter_found is None:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
