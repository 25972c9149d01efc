"""Detector and pump bench."""

import argparse
import re
import sys
from pathlib import Path

import numpy

import spice
from model import fit
from spice import measure, mismatch

CELLS = ["crebs_bias", "crebs_pfd", "crebs_cp", "crebs_lf"]
DECKS = spice.ROOT / "benches" / "decks"

FLAG_ERROR = 150e-12
FLAG_QUIET = 300e-12
COMPARISONS = 23
TRIM_CODE = 33
SWEEP_CODES = (1, 2, 4, 8, 16, 32, 33, 63)
WINDOW = (0.3286, 0.6714)

FLAG_WAVES = ["ref", "fb", "up", "dn", "lk", "vtune"]
THRESHOLD_ERRORS = tuple(sign * value * 1e-12 for value in range(100, 205, 5) for sign in (1, -1))


class BenchError(RuntimeError):
    pass


def flag_errors(rows, limit=FLAG_ERROR, quiet=FLAG_QUIET):
    """Reads that are wrong: the flag differs from |error| > limit, or it moves within quiet of the read."""
    if not rows:
        raise BenchError("no completed comparison to judge")
    return sum(1 for row in rows if row["flag"] != (abs(row["error"]) > limit) or row["quiet"] < quiet)


def flag_threshold(rows, limit=FLAG_ERROR):
    """Late and early flag thresholds (s) of a sweep, and the one of the two farthest from the limit."""
    try:
        late, early = fit.flag_thresholds(rows)
    except fit.FitError as error:
        raise BenchError(f"flag threshold: {error}") from error
    return late, early, max((late, early), key=lambda value: (abs(value - limit), value))


def threshold_sweep(folder, corner):
    """Flag thresholds of the detector from one transient of the detector fit's deck over THRESHOLD_ERRORS."""
    try:
        rows = fit.pfd_rows(folder, corner, THRESHOLD_ERRORS, "threshold")
    except fit.FitError as error:
        raise BenchError(f"threshold sweep: {error}") from error
    spice.progress("threshold sweep " + " ".join(f"{row['error'] * 1e12:.0f}:{int(row['flag'])}" for row in rows))
    return flag_threshold(rows)


def mismatch_pct(up, down):
    """Worst |up - down| over the pair's mean, in percent, over matching points."""
    up = numpy.asarray(up, dtype=float)
    down = numpy.asarray(down, dtype=float)
    if up.shape != down.shape or up.size == 0:
        raise BenchError("up and down currents must be given at the same points")
    if not numpy.all(numpy.isfinite(up)) or not numpy.all(numpy.isfinite(down)):
        raise BenchError("a pump current is not finite")
    if numpy.any(up <= 0) or numpy.any(down <= 0):
        raise BenchError("a pump current is not positive, so the pump did not switch")
    return float(numpy.max(100.0 * numpy.abs(up - down) / ((up + down) / 2)))


def headroom_pct(currents):
    """Change of a current at the window's low and high ends against mid-window, in percent."""
    currents = numpy.asarray(currents, dtype=float)
    if currents.shape != (3,):
        raise BenchError("a current at the low end, mid-window and the high end is needed")
    if not numpy.all(numpy.isfinite(currents)) or numpy.any(currents <= 0):
        raise BenchError("a window current is not positive and finite")
    low, mid, high = currents
    return 100.0 * (low / mid - 1), 100.0 * (high / mid - 1)


def window_params(vdd, window=WINDOW):
    """Sweep settings of the steady-current deck for the lock window's ends and middle."""
    low, high = (fraction * vdd for fraction in window)
    if not 0 < low < high < vdd:
        raise BenchError(f"lock window {window} is not inside the supply")
    step = (high - low) / 2
    return {"vlow": f"{low:.6f}", "vhigh": f"{low + 2 * step:.6f}", "vstep": f"{step:.6f}"}


def unit_step(codes, currents):
    """DAC step as the least-squares slope of current against code."""
    codes = numpy.asarray(codes, dtype=float)
    currents = numpy.asarray(currents, dtype=float)
    if codes.shape != currents.shape or numpy.unique(codes).size < 2:
        raise BenchError("two codes or more are needed for the DAC step")
    if not numpy.all(numpy.isfinite(currents)):
        raise BenchError("a code's current is not finite")
    return float(numpy.polyfit(codes, currents, 1)[0])


def spread_pct(values):
    """Sample standard deviation over the mean, in percent."""
    values = numpy.asarray(values, dtype=float)
    if values.size < 2 or not numpy.all(numpy.isfinite(values)) or values.mean() <= 0:
        raise BenchError("two positive values or more are needed for a spread")
    return float(100.0 * values.std(ddof=1) / values.mean())


def bias_lines(cells_text):
    """The bias cell's instance, which drives the pump's gate line ib_pump."""
    if not re.search(r"^\s*\.subckt\s+crebs_bias\s", cells_text, re.I | re.M):
        raise BenchError("crebs_bias is not in the netlist, and the pump's units have no gate bias without it")
    return ("xbias vdd 0 vdd vdd ib_pump ib_ring crebs_bias\n"
            "cringload ib_ring vdd {15p*cscale}\n")


def steady(folder, code, name, sweep=None):
    figures = spice.run(DECKS / "pump_dc.sp", folder, {"code": code, **(sweep or {})}, name=name,
                        may_fail=("gmin stepping failed", "source stepping failed"),
                        expect=("dc.up_points", "dc.dn_points"))
    for key in ("dc.up_points", "dc.dn_points"):
        if figures[key] != 3:
            raise BenchError(f"{name}: {key} is {figures[key]:g}, 3 expected")
    needed = [f"dc.{side}_{point}" for side in ("iup", "idn") for point in ("low", "mid", "high")]
    missing = [key for key in needed if key not in figures]
    if missing:
        raise BenchError(f"{name}: no {', '.join(missing)}")
    up = [figures[f"dc.iup_{point}"] for point in ("low", "mid", "high")]
    down = [figures[f"dc.idn_{point}"] for point in ("low", "mid", "high")]
    return numpy.array(up), numpy.array(down)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.corners()))
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--no-mismatch", action="store_true", help="skip the seeded mismatch runs")
    args = parser.parse_args(argv)

    corner = spice.corner_from_env(args.corner)
    folder = spice.bench_folder("pump", corner, args.folder)
    try:
        spice.prepare(folder, CELLS, corner)
        (folder / "bias.spice").write_text(bias_lines((folder / "cells.spice").read_text()))
        spice.progress(f"corner {corner.name}, folder {folder}")

        # measure steady currents at the trimmed code
        up, down = steady(folder, TRIM_CODE, "dc_trim")
        spice.progress("up uA " + " ".join(f"{value * 1e6:.2f}" for value in up)
                       + ", down uA " + " ".join(f"{value * 1e6:.2f}" for value in down) + " at 0.2 0.35 0.5 V")
        icp = (up[1] + down[1]) / 2
        match = mismatch_pct(up, down)

        # measure headroom at the lock window's ends
        window = window_params(corner.vdd)
        window_up, window_down = steady(folder, TRIM_CODE, "dc_window", window)
        up_low, up_high = headroom_pct(window_up)
        down_low, down_high = headroom_pct(window_down)
        spice.progress(f"window {window['vlow']} {window['vhigh']} V: up {up_low:+.2f}% {up_high:+.2f}%, "
                       f"down {down_low:+.2f}% {down_high:+.2f}% against mid-window")

        # sweep the code for the DAC step
        sweep = []
        for code in SWEEP_CODES:
            if code == TRIM_CODE:
                sweep.append(icp)
                continue
            code_up, code_down = steady(folder, code, f"dc_code{code}")
            sweep.append((code_up[1] + code_down[1]) / 2)
        spice.progress("code sweep uA " + " ".join(f"{code}:{value * 1e6:.2f}" for code, value in zip(SWEEP_CODES, sweep)))
        unit = unit_step(SWEEP_CODES, sweep)

        # run the phase flag transient
        spice.progress("phase flag transient, 96 ns")
        spice.run(DECKS / "pump_flag.sp", folder, spice.held_start(), name="flag", expect=("flag.t_end",))
        waves = spice.from_start(spice.read_wrdata(folder / "flag.txt", FLAG_WAVES))
        rows = measure.comparisons(waves["time"], waves["ref"], waves["fb"], waves["up"], waves["dn"],
                           waves["lk"], corner.vdd / 2)
        if len(rows) != COMPARISONS:
            raise BenchError(f"{len(rows)} comparisons completed, {COMPARISONS} programmed")
        for row in rows:
            spice.progress(f"error {row['error'] * 1e12:8.1f} ps  flag {int(row['flag'])}  "
                           f"quiet {row['quiet'] * 1e12:7.0f} ps  reset {row['reset'] * 1e12:5.1f} ps")
        wrong = flag_errors(rows)
        reset = float(numpy.mean([row["reset"] for row in rows]))

        # sweep the error for the flag's threshold
        spice.progress(f"flag threshold sweep, {len(THRESHOLD_ERRORS)} comparisons")
        late, early, threshold = threshold_sweep(folder, corner)
        spice.progress(f"flag threshold {late * 1e12:.1f} ps late, {early * 1e12:.1f} ps early")

        # repeat the trimmed code over the mismatch seeds
        spread = None
        if not args.no_mismatch:
            currents, worst = [], 0.0
            for seed in mismatch.SEEDS:
                seed_up, seed_down = steady(mismatch.mismatch_folder(folder, seed), TRIM_CODE, "dc_trim")
                currents.append((seed_up[1] + seed_down[1]) / 2)
                worst = max(worst, mismatch_pct(seed_up, seed_down))
                spice.progress(f"seed {seed}: icp {currents[-1] * 1e6:.2f} uA, up/down "
                               f"{mismatch_pct(seed_up, seed_down):.2f}%")
            spread = spread_pct(currents)
    except (spice.SpiceError, measure.MeasureError, BenchError) as error:
        spice.progress(f"FAILED: {error}")
        return 1

    spice.figure("icp_ua", icp * 1e6)
    spice.figure("match_pct", match)
    spice.figure("up_low_pct", up_low)
    spice.figure("up_high_pct", up_high)
    spice.figure("down_low_pct", down_low)
    spice.figure("down_high_pct", down_high)
    spice.figure("unit_ua", unit * 1e6)
    spice.figure("lk_errors", wrong)
    spice.figure("reset_ps", reset * 1e12)
    spice.figure("flag_threshold_ps", threshold * 1e12)
    spice.figure("flag_threshold_late_ps", late * 1e12)
    spice.figure("flag_threshold_early_ps", early * 1e12)
    if spread is not None:
        spice.figure("icp_sigma_pct", spread)
        spice.figure("seed_match_pct", worst)
    spice.progress(f"CPU {spice.cpu_seconds():.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
