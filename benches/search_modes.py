"""CREBS search modes side by side."""

import argparse
import json
import subprocess
import sys
import time
from pathlib import Path

import spice
from benches import datasheet, rtl
from model import fit as fitting

FOLDER = spice.ROOT / "build" / "search-modes"
DOCUMENT = spice.ROOT / "doc" / "datasheet.md"
BEGIN = "<!-- search modes written by python3 -m benches.search_modes --table, do not edit by hand -->"
END = "<!-- end of the search modes -->"
RESULT = "search_modes.json"
CORNERS = ("tt", "ss", "ff")
RATIOS = (12, 16, 20)
MODES = (("new", "new", 80), ("fallback 80", "fallback", 80), ("fallback 160", "fallback", 160))
PHASES = rtl.RESTART_PHASES
TRIM_LOAD = 511


class SearchError(RuntimeError):
    pass


def commit():
    """The tree's commit, marked when the tree differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=spice.ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=spice.ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise SearchError(f"git can't name the commit: {error}") from error
    return head + (" with local changes" if changed else "")


def cases(corner):
    runs = []
    for label, mode, window in MODES:
        for n in RATIOS:
            for phase in PHASES:
                name = f"{mode}_n{n}" + (f"_w{window}" if mode == "fallback" else "") + f"_p{round(phase * 100)}"
                run = rtl.case(name, corner, n, mode, window, phase=phase, lock_window=mode == "new")
                run.update(label=label, keep_trace=True)
                runs.append(run)
    return runs


def search_end(trace, start):
    """Index of the first trim count after start, which is the cycle the search ends on; None without one."""
    for index in range(start, len(trace["time"])):
        if trace["hold"][index] and rtl.counting(trace, index) and trace["cnt_ld"][index] == TRIM_LOAD \
                and not trace["cnt_div"][index]:
            return index
    return None


def centre_band(fit, n):
    """Band whose lock voltage for N times the reference lies nearest the lock window's centre, and that
    voltage; None when no band reaches the target inside the fitted range."""
    centre = sum(rtl.LOCK_WINDOW) / 2 * fit.vdd
    best = None
    for band in fit.ring_bands():
        try:
            vtune = fit.vtune_for(band, n * rtl.REFERENCE_HZ)
        except fitting.FitError:
            continue
        if best is None or abs(vtune - centre) < abs(best[1] - centre):
            best = (band, vtune)
    return best


def record(fit, run, result):
    """The figures of one finished case."""
    summary, trace = result["summary"], result["trace"]
    entry = {"corner": run["corner"], "mode": run["label"], "n": run["n"], "phase": run["phase"],
             "outcome": result["outcome"],
             "failures": result["failures"]}
    if result["outcome"] == "fail" or not trace.get("time"):
        return entry
    end = search_end(trace, result["marks"]["start"])
    if end is None:
        raise SearchError(f"{run['name']} at {run['corner']}: no trim count after the search")
    best = centre_band(fit, run["n"])
    if best is None:
        raise SearchError(f"{run['name']} at {run['corner']}: no band reaches {run['n'] * 0.25:.2f} GHz")
    entry.update(band=summary["band"], vtune=summary["vtune"], centre_band=best[0], centre_vtune=best[1],
                 band_error=summary["band"] - best[0],
                 search_us=(trace["time"][end] - result["marks"]["start_time"]) * 1e6,
                 lock_us=None if result["lock_time_s"] is None else result["lock_time_s"] * 1e6)
    return entry


def fit_blocks(corner, folder, fit_file=None):
    """The corner's block fits, made in the folder and kept as its fit.json, or read from fit_file."""
    if fit_file:
        fit = fitting.Fit.from_json(fit_file)
        spice.progress(f"fit read from {fit_file} ({fit.corner})")
        return fit, fit_file
    spice.progress("fitting the blocks")
    fit = fitting.fit_corner(folder / "fit", corner)
    fit_file = folder / "fit.json"
    fit.to_json(fit_file)
    return fit, fit_file


def run_corner(corner_name, folder, fit_file=None):
    corner = spice.corner_from_env(corner_name)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / RESULT).unlink(missing_ok=True)
    start_cpu, start_wall = rtl.cpu_seconds(), time.time()
    tree = commit()
    spice.progress(f"search modes at {corner.name} in {folder} on commit {tree}")

    fit, fit_file = fit_blocks(corner, folder, fit_file)
    fit_cpu = rtl.cpu_seconds() - start_cpu
    spice.progress(f"fit written to {fit_file}, {fit_cpu:.0f} CPU-s")

    # Run the logic around the model in both modes
    case_cpu = rtl.cpu_seconds()
    runs = cases(corner.name)
    for run in runs:
        run["fit"] = str(fit_file)
    results = rtl.Simulator(folder / "rtl").run(runs)
    case_cpu = rtl.cpu_seconds() - case_cpu
    entries = [record(fit, run, result) for run, result in zip(runs, results)]
    for entry in entries:
        if entry["outcome"] == "fail":
            spice.progress(f"{entry['mode']}, N {entry['n']}, phase {entry['phase']}: FAILED: "
                           f"{'; '.join(entry['failures'])}")
            continue
        spice.progress(f"{entry['mode']}, N {entry['n']}, phase {entry['phase']}: band {entry['band']} (centre {entry['centre_band']}), "
                       f"vtune {entry['vtune']:.4f} V, search ends {entry['search_us']:.3f} us, "
                       f"lock {entry['lock_us']:.3f} us")

    # Keep the figures with the run that made them
    total_cpu, wall = rtl.cpu_seconds() - start_cpu, time.time() - start_wall
    own_fit = Path(fit_file) == folder / "fit.json"
    report = {"corner": corner.name, "own_fit": own_fit, "vdd": corner.vdd, "commit": tree,
              "command": f"python3 -m benches.search_modes --corner {corner.name}", "fit_cpu_s": round(fit_cpu, 1),
              "case_cpu_s": round(case_cpu, 1), "cpu_s": round(total_cpu, 1), "wall_s": round(wall, 1),
              "fit_parts_cpu_s": fit.cpu_s, "entries": entries}
    (folder / RESULT).write_text(json.dumps(report, indent=1))
    spice.figure("fit_cpu_s", fit_cpu)
    spice.figure("case_cpu_s", case_cpu)
    spice.figure("cpu_s", total_cpu)
    spice.progress(f"wrote {folder / RESULT}, {wall:.0f} s wall")
    return 1 if any(entry["outcome"] == "fail" for entry in entries) else 0


def read_reports(folder):
    reports = []
    for corner in CORNERS:
        path = Path(folder) / corner / RESULT
        if not path.is_file():
            raise SearchError(f"{path} is missing: run make search-modes")
        try:
            report = json.loads(path.read_text())
        except ValueError as error:
            raise SearchError(f"{path} is garbled: {error}") from error
        if report.get("corner") != corner or len(report.get("entries", ())) != len(MODES) * len(RATIOS) * len(PHASES):
            raise SearchError(f"{path} does not hold the {len(MODES) * len(RATIOS) * len(PHASES)} runs at {corner}")
        if not report.get("own_fit"):
            raise SearchError(f"{path} comes from a fit read from a file, not from the corner's own fits")
        reports.append(report)
    commits = {report["commit"] for report in reports}
    if len(commits) != 1:
        raise SearchError(f"the corners ran on different trees: {', '.join(sorted(commits))}")
    return reports


def spread(values, digits, signed=False):
    """One value, or the least and greatest of several, as text."""
    form = f"{{:{'+' if signed else ''}.{digits}f}}"
    low, high = form.format(min(values)), form.format(max(values))
    return low if low == high else f"{low} to {high}"


def summary_row(corner, n, label, entries):
    """One line of the table for the start phases of one mode at one N."""
    failed = [entry for entry in entries if entry["outcome"] == "fail"]
    if failed:
        reasons = "; ".join(f"phase {entry['phase']}: {'; '.join(entry['failures'])}" for entry in failed)
        return f"| {corner} | {n} | {label} | failed: {reasons} | | | | | |"
    locks = [entry["lock_us"] for entry in entries]
    lock = "no lock" if None in locks else f"{max(locks):.3f}"
    return (f"| {corner} | {n} | {label} | {spread([entry['band'] for entry in entries], 0)} | "
            f"{spread([entry['centre_band'] for entry in entries], 0)} | "
            f"{spread([entry['band_error'] for entry in entries], 0, signed=True)} | "
            f"{spread([entry['vtune'] for entry in entries], 3)} | "
            f"{max(entry['search_us'] for entry in entries):.3f} | {lock} |")


def table(reports):
    """The side by side table and the run's cost, as markdown lines."""
    lines = ["| Corner | N | Mode | Band | Centre band | Band error | Locked vtune (V) | Search ends (µs) | "
             "Lock (µs) |", "|---|---|---|---|---|---|---|---|---|"]
    for report in reports:
        for n in RATIOS:
            for label, _, _ in MODES:
                entries = [entry for entry in report["entries"] if entry["n"] == n and entry["mode"] == label]
                lines.append(summary_row(report["corner"], n, label, entries))
    lines += ["", "| Corner | Block fits (CPU-s) | Logic runs (CPU-s) | Whole run (CPU-s) | Wall (s) |",
              "|---|---|---|---|---|"]
    for report in reports:
        lines.append(f"| {report['corner']} | {report['fit_cpu_s']:.0f} | {report['case_cpu_s']:.0f} | "
                     f"{report['cpu_s']:.0f} | {report['wall_s']:.0f} |")
    lines += ["", f"Run: `make search-modes` on commit {reports[0]['commit']}, model with the RTL on block fits "
              "of the schematic at each corner. Search end and lock are the latest of the four start phases."]
    return lines


def write_table(folder, document):
    lines = table(read_reports(folder))
    datasheet.write_block(document, BEGIN, END, lines)
    return len(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", type=Path, default=FOLDER, help="the corners' folders lie under it")
    parser.add_argument("--table", action="store_true", help="write the three corners' table into the datasheet")
    parser.add_argument("--document", type=Path, default=DOCUMENT)
    parser.add_argument("--fit", type=Path, help="use this fit file instead of fitting (a quick check only)")
    args = parser.parse_args(argv)
    try:
        if args.table:
            count = write_table(args.folder, args.document)
            print(f"search_modes: {count} lines written to {args.document}")
            return 0
        return run_corner(args.corner, args.folder / args.corner, args.fit)
    except (SearchError, datasheet.DatasheetError, rtl.BenchError, spice.SpiceError, fitting.FitError,
            OSError) as error:
        spice.progress(f"FAILED: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
