"""CREBS crossings table."""

import argparse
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
BENCHES = ("vco", "pump", "divider", "divider_hold", "ringnoise")


def read_log(folder, crossing, bench):
    """(figures, failure) of one bench run: a finished log, or the partial log of a run that stopped."""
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
    if not finished:
        return figures, failures[0] if failures else "the run did not finish"
    return figures, None


def table(folder, rows):
    lines = ["| Crossing | Bench | Row | Limit | Value | Margin |", "|---|---|---|---|---|---|"]
    for crossing in CROSSINGS:
        for bench in BENCHES:
            figures, failure = read_log(folder, crossing, bench)
            if failure:
                lines.append(f"| {crossing} | {bench} | stopped | | {failure} | |")
                continue
            for row in rows:
                owner, _, name = row["figure"].partition(".")
                if owner != bench or name not in figures:
                    continue
                value = figures[name]
                lines.append(f"| {crossing} | {bench} | {row['name']} | {wire_loads.limit_text(row)} | "
                             f"{value:.4g} | {wire_loads.margin(row, value):.4g} |")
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
