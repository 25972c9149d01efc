"""CREBS crossings table."""

import argparse
import re
import sys
from pathlib import Path

import spice
from benches import wire_loads

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build" / "crossings"
DOCUMENT = ROOT / "doc" / "crossings.md"
BEGIN = "<!-- table written by python3 -m benches.crossings, do not edit by hand -->"
END = "<!-- end of the generated table -->"
CROSSINGS = ("ss_cold", "ff_hot", "ss_passives", "ff_passives")
TIMES = re.compile(r"(\d+)m([\d.]+)s")
BENCHES = ("vco", "pump", "dac", "divider", "divider_hold", "search", "search_n12", "ringnoise", "spur", "loop_a")

# name the bench whose figures a crossing run prints, where the run is only part of it
OWNERS = {"loop_a": "loop"}


def read_log(folder, crossing, bench):
    """(figures, failure, run) of one bench run: a finished log, or the partial log of a run that stopped,
    where run is the text of its CPU time and the machine's load at its start."""
    done = Path(folder) / crossing / f"{bench}.log"
    part = Path(folder) / crossing / f"{bench}.log.part"
    if done.is_file():
        text, finished = done.read_text(), True
    elif part.is_file():
        text, finished = part.read_text(), False
    else:
        raise wire_loads.TableError(f"no log of {bench} at {crossing} in {folder}")
    figures = spice.parse_figures(text)
    failures = [line[len("-- failed:"):].strip() for line in text.splitlines() if line.lower().startswith("-- failed:")]
    if finished and failures:
        raise wire_loads.TableError(f"{done} finished but says {failures[0]}")
    run = run_text(text, done if finished else part)
    if not finished:
        return figures, failures[0] if failures else "the run did not finish", run
    return figures, None, run


def run_text(text, path):
    """'CPU s, load' of a crossing log, from the shell's times of the run and the load at its start."""
    lines = text.splitlines()
    load = [line.split()[-3] for line in lines if line.startswith("-- load at start ")]
    if "-- times" not in lines or not load:
        raise wire_loads.TableError(f"{path} has no CPU time or load")
    position = lines.index("-- times")
    children = TIMES.findall(lines[position + 2]) if position + 2 < len(lines) else []
    if len(children) != 2:
        raise wire_loads.TableError(f"{path} has garbled times")
    seconds = sum(60 * float(minutes) + float(part) for minutes, part in children)
    return f"{seconds:.0f} CPU-s, load {float(load[-1]):.1f}"


def table(folder, rows):
    lines = ["| Crossing | Bench | Row | Limit | Value | Margin | Run |", "|---|---|---|---|---|---|---|"]
    for crossing in CROSSINGS:
        for bench in BENCHES:
            figures, failure, run = read_log(folder, crossing, bench)
            if failure:
                lines.append(f"| {crossing} | {bench} | stopped | | {failure} | | {run} |")
                continue
            for row in rows:
                owner, _, name = row["figure"].partition(".")
                if owner != OWNERS.get(bench, bench) or name not in figures:
                    continue
                value = figures[name]
                lines.append(f"| {crossing} | {bench} | {row['name']} | {wire_loads.limit_text(row)} | "
                             f"{value:.4g} | {wire_loads.margin(row, value):.4g} | {run} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--document", type=Path, default=DOCUMENT)
    args = parser.parse_args(argv)
    try:
        lines = table(args.folder, wire_loads.rows())
        text = args.document.read_text()
        if BEGIN not in text or END not in text:
            raise wire_loads.TableError(f"{args.document} has no table markers")
        head, rest = text.split(BEGIN, 1)
        _, tail = rest.split(END, 1)
        args.document.write_text(head + BEGIN + "\n" + "\n".join(lines) + "\n" + END + tail)
    except (OSError, wire_loads.TableError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    print(f"crossings: {len(lines) - 2} rows written to {args.document}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
