"""CREBS wire-load table."""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "crebs.toml"
DOCUMENT = ROOT / "doc" / "wire-loads.md"
BEGIN = "<!-- table written by python3 -m benches.wire_loads, do not edit by hand -->"
END = "<!-- end of the generated table -->"
CORNERS = ("tt", "ss", "ff")


class TableError(RuntimeError):
    pass


def rows(config=CONFIG):
    """Every [[spec]] row of the configuration and the files it includes, in order."""
    found = []

    def read(path):
        data = tomllib.loads(path.read_text())
        include = data.get("include")
        for name in [include] if isinstance(include, str) else include or []:
            read(ROOT / name)
        found.extend(data.get("spec", []))

    read(Path(config))
    if not found:
        raise TableError(f"{config} holds no spec rows")
    return found


def read_values(path):
    """Values of each row at each corner from a sign-off run's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    values = {}
    with path.open(newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                name, where, text = record["row"], record["where"], record["value"]
            except KeyError as error:
                raise TableError(f"{path}: no column {error}") from None
            if text in ("", None):
                continue
            try:
                value = float(text)
            except ValueError:
                raise TableError(f"{path}: row {name} at {where} has value {text!r}") from None
            if not math.isfinite(value):
                raise TableError(f"{path}: row {name} at {where} is {text}")
            values[(name, where)] = value
    if not values:
        raise TableError(f"{path} holds no values")
    return values


def margin(row, value):
    """Distance from the limit, positive where the row is met, in the row's unit."""
    if "max" in row:
        return row["max"] - value
    if "min" in row:
        return value - row["min"]
    raise TableError(f"row {row['name']} has no limit")


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    return (f"≤ {row['max']:g}" if "max" in row else f"≥ {row['min']:g}") + unit


def number(value):
    if value is None:
        return "not measured"
    return f"{value:.4g}"


def table(spec_rows, base, doubled):
    """Markdown table of every row at every corner it is judged at, at both wire loads."""
    lines = ["| Row | Corner | Limit | 0.15 fF | Margin | 0.30 fF | Margin | Change |",
             "|---|---|---|---|---|---|---|---|"]
    for row in spec_rows:
        name = row["name"]
        stretch = " (stretch)" if row.get("stretch") else ""
        for corner in row.get("corners", CORNERS):
            first, second = base.get((name, corner)), doubled.get((name, corner))
            cells = [f"{name}{stretch}", corner, limit_text(row), number(first),
                     number(None if first is None else margin(row, first)), number(second),
                     number(None if second is None else margin(row, second)),
                     number(None if first is None or second is None else second - first)]
            lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def write(document, text):
    """Replace the generated part of the document, leaving its prose as it is."""
    document = Path(document)
    old = document.read_text() if document.is_file() else ""
    if BEGIN in old and END in old:
        head, rest = old.split(BEGIN, 1)
        tail = rest.split(END, 1)[1]
    else:
        raise TableError(f"{document} has no generated part between its two marker lines")
    document.write_text(f"{head}{BEGIN}\n{text}{END}{tail}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--base", required=True, help="values.csv of the run at 0.15 fF")
    parser.add_argument("--doubled", required=True, help="values.csv of the run at 0.30 fF")
    parser.add_argument("--document", default=str(DOCUMENT))
    args = parser.parse_args(argv)
    try:
        spec_rows = rows()
        base, doubled = read_values(args.base), read_values(args.doubled)
        text = table(spec_rows, base, doubled)
        write(args.document, text)
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"wire_loads: {error}", file=sys.stderr)
        return 1
    missing = sum(line.count("not measured") for line in text.splitlines())
    print(f"wire_loads: {len(text.splitlines()) - 2} lines written to {args.document}, "
          f"{missing} cells not measured")
    return 0


if __name__ == "__main__":
    sys.exit(main())
