"""CREBS datasheet rows from a sign-off run."""

import argparse
import sys
import tomllib
from pathlib import Path

from benches import wire_loads

ROOT = Path(__file__).resolve().parents[1]
DOCUMENT = ROOT / "doc" / "datasheet.md"
VALUES = ROOT / "build" / "signoff" / "crebs" / "spec" / "values.csv"
BEGIN = "<!-- rows written by python3 -m benches.datasheet, do not edit by hand -->"
END = "<!-- end of the rows -->"
CORNERS = ("tt", "ss", "ff")

# Where each figure comes from, by figure and then by bench
SOURCES = {
    "loop.settle_ns": "run A of the loop bench, schematic with the ring and divider fitted",
    "loop.model_error_pct": "model against run A",
    "loop.gain_error_pct": "model against run B",
    "model.jitter_ps": "model, with the schematic's .noise and impulse sensitivity (estimate)",
    "model.drift_margin_mv": "model, drift from the vco bench's decks on the schematic",
    "model.bw_seed_min_mhz": "model, the seeds' pump currents from the schematic",
    "model.bw_seed_max_mhz": "model, the seeds' pump currents from the schematic",
    "model.pm_seed_min_deg": "model, the seeds' pump currents from the schematic",
    "spur.spur_dbc": "spur bench, schematic, ring gain from the ring's fit",
    "dac.bit_error_pct": "dac bench, schematic, from its own pump runs",
}
BENCHES = {
    "loop": "run B of the loop bench, schematic",
    "model": "model with the RTL on block fits of the schematic",
    "rtl": "logic bench (RTL around the model) and Icarus reset test",
    "flow": "flow bench of the logic",
}


class DatasheetError(RuntimeError):
    pass


def source(row):
    figure = row["figure"]
    bench = figure.partition(".")[0]
    return SOURCES.get(figure) or BENCHES.get(bench) or f"{bench} bench, schematic"


def table(spec_rows, values):
    """One line a row: the value at each corner, the least margin and where it comes from."""
    lines = ["| Row | Limit | tt | ss | ff | Least margin | Status | Run |",
             "|---|---|---|---|---|---|---|---|"]
    unmeasured = []
    for row in spec_rows:
        corners = row.get("corners", CORNERS)
        found = {corner: values.get((row["name"], corner)) for corner in corners}
        cells = ["" if corner not in corners else "not yet measured" if found[corner] is None
                 else wire_loads.number(found[corner]) for corner in CORNERS]
        stretch = " (stretch)" if row.get("stretch") else ""
        title = f"{row['about']} (`{row['name']}`)"
        if any(value is None for value in found.values()):
            unmeasured.append(row["name"])
            least, status = "", "not yet measured"
        else:
            corner, value = min(((corner, wire_loads.margin(row, value)) for corner, value in found.items()),
                                key=lambda item: item[1])
            least = f"{value:.4g} ({corner})"
            status = "met" if value >= 0 else f"missed{stretch}"
        lines.append(f"| {title} | {wire_loads.limit_text(row)} | " + " | ".join(cells)
                     + f" | {least} | {status} | {source(row)} |")
    return lines, unmeasured


def write_block(document, begin, end, lines):
    """Put the lines between the document's begin and end markers in place of what stood there."""
    document = Path(document)
    text = document.read_text()
    if begin not in text or end not in text:
        raise DatasheetError(f"{document} has no markers '{begin}' and '{end}'")
    head, rest = text.split(begin, 1)
    tail = rest.split(end, 1)[1]
    document.write_text(head + begin + "\n" + "\n".join(lines) + "\n" + end + tail)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", type=Path, default=VALUES, help="values.csv of a whole sign-off run")
    parser.add_argument("--run", required=True, help="the run that made the values, as the document names it")
    parser.add_argument("--document", type=Path, default=DOCUMENT)
    args = parser.parse_args(argv)
    try:
        lines, unmeasured = table(wire_loads.rows(), wire_loads.read_values(args.values))
        lines += ["", f"Run: {args.run}."]
        if unmeasured:
            lines[-1] += f" Not yet measured in this run: {', '.join(unmeasured)}."
        write_block(args.document, BEGIN, END, lines)
    except (OSError, DatasheetError, wire_loads.TableError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: {len(lines) - 4} rows written to {args.document}, {len(unmeasured)} not yet measured")
    return 0


if __name__ == "__main__":
    sys.exit(main())
