"""CREBS loop bandwidth over the pump's mismatch seeds."""

import argparse
import json
import sys
import time
from pathlib import Path

import spice
from benches import model as model_bench
from benches import rtl
from benches import search_modes
from model import fit as fitting

FOLDER = spice.ROOT / "build" / "bandwidth-seeds"
PLOT = spice.ROOT / "doc" / "plots" / "bandwidth_seeds.png"
RESULT = "bandwidth_seeds.json"
CORNERS = ("tt", "ss", "ff")
LIMITS = (5.6, 10.4)
MARKERS = {12: "o", 20: "s"}
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}


class SeedError(RuntimeError):
    pass


def run_corner(corner_name, folder):
    corner = spice.corner_from_env(corner_name)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / RESULT).unlink(missing_ok=True)
    start_cpu, start_wall = rtl.cpu_seconds(), time.time()
    tree = search_modes.commit()
    spice.progress(f"bandwidth over the pump's seeds at {corner.name} in {folder} on commit {tree}")

    fit, fit_file = search_modes.fit_blocks(corner, folder)
    fit_cpu = rtl.cpu_seconds() - start_cpu
    spice.progress(f"fit written to {fit_file}, {fit_cpu:.0f} CPU-s")

    # Trim at N = 12 and 20 from every start phase
    runs = [run for run in model_bench.lock_runs(corner.name)
            if run["mode"] == "new" and run["n"] in model_bench.BANDWIDTH_N]
    for run in runs:
        run["fit"] = str(fit_file)
    results = rtl.Simulator(folder / "rtl").run(runs)
    settings = model_bench.trimmed_settings(results)
    if settings is None:
        failed = ", ".join(result["name"] for result in results if result["outcome"] == "fail")
        raise SeedError(f"lock runs failed: {failed}")

    # Run the pump's seeds at each trim
    seed_cpu = rtl.cpu_seconds()
    points = sorted({(code, vtune) for (_, _, code), vtune in settings.items()})
    currents = fitting.seed_pump_currents(folder / "seeds", corner, points)
    found = model_bench.seed_points(fit, settings, currents)
    seed_cpu = rtl.cpu_seconds() - seed_cpu

    total_cpu, wall = rtl.cpu_seconds() - start_cpu, time.time() - start_wall
    report = {"corner": corner.name, "commit": tree, "command": f"python3 -m benches.bandwidth_seeds --corner "
              f"{corner.name}", "fit_cpu_s": round(fit_cpu, 1), "seed_cpu_s": round(seed_cpu, 1),
              "cpu_s": round(total_cpu, 1), "wall_s": round(wall, 1), "points": found}
    (folder / RESULT).write_text(json.dumps(report, indent=1))
    crossings = [point["crossover_mhz"] for point in found]
    spice.figure("bw_seed_min_mhz", min(crossings))
    spice.figure("bw_seed_max_mhz", max(crossings))
    spice.figure("pm_seed_min_deg", min(point["margin_deg"] for point in found))
    spice.figure("cpu_s", total_cpu)
    spice.progress(f"wrote {folder / RESULT}, {wall:.0f} s wall")
    return 0


def read_reports(folder):
    reports = []
    for corner in CORNERS:
        path = Path(folder) / corner / RESULT
        if not path.is_file():
            raise SeedError(f"{path} is missing: run make bandwidth-seeds")
        try:
            report = json.loads(path.read_text())
        except ValueError as error:
            raise SeedError(f"{path} is garbled: {error}") from error
        if report.get("corner") != corner or not report.get("points"):
            raise SeedError(f"{path} holds no seeds at {corner}")
        reports.append(report)
    commits = {report["commit"] for report in reports}
    if len(commits) != 1:
        raise SeedError(f"the corners ran on different trees: {', '.join(sorted(commits))}")
    return reports


def plot(reports, path=PLOT):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5, 3.4), dpi=100)
    offsets = {"tt": -0.2, "ss": 0.0, "ff": 0.2}
    for report in reports:
        corner = report["corner"]
        for n, marker in MARKERS.items():
            chosen = [point for point in report["points"] if point["n"] == n]
            axes.plot([point["seed"] + offsets[corner] for point in chosen],
                      [point["crossover_mhz"] for point in chosen], marker, markersize=4, fillstyle="none",
                      color=COLOURS[corner], label=f"{corner}, N = {n}")
    for limit in LIMITS:
        axes.axhline(limit, color="k", linestyle=":", linewidth=0.8)
    axes.axhline(8.0, color="0.6", linewidth=0.6)
    axes.set_ylim(5.0, 11.0)
    axes.set_xticks(range(1, 9))
    axes.set_xlabel("mismatch seed")
    axes.set_ylabel("bandwidth after trim (MHz)")
    axes.set_title(f"model, pump seeds on the schematic, commit {reports[0]['commit']}", fontsize=8)
    axes.legend(fontsize=6, ncol=3, loc="lower center")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    spice.progress(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", type=Path, default=FOLDER, help="the corners' folders lie under it")
    parser.add_argument("--plot", action="store_true", help=f"draw {PLOT.relative_to(spice.ROOT)} from the three corners")
    args = parser.parse_args(argv)
    try:
        if args.plot:
            plot(read_reports(args.folder))
            return 0
        return run_corner(args.corner, args.folder / args.corner)
    except (SeedError, search_modes.SearchError, rtl.BenchError, spice.SpiceError, fitting.FitError,
            OSError) as error:
        spice.progress(f"FAILED: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
