"""Results table of the datasheet from a run's values"""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

from . import channel

LIMITS = channel.ROOT / "signoff/kenthal.limits.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
BEGIN = "<!-- results: written by kenthal/datasheet.py (make plots) from a run's values.csv -->"
END = "<!-- end of results -->"
WHERE = re.compile(r"^(\w+)(?: sample (\d+))?$")

# What each row's bench simulates, by figure and then by bench
SOURCES = {
    "sfdr.model_delta_db": "model against the extracted buffer and bias",
    "trim.iterations": "model, parameters from the extracted buffer and bias",
    "thru": "extracted buffer and bias",
    "sfdr": "extracted buffer and bias",
    "trim": "extracted buffer and bias",
    "startup": "extracted buffer and bias",
    "logic": "RTL in Icarus",
    "flow": "RTL through the OpenROAD flow",
}


def specification(path=LIMITS):
    """Rows of the specification in their order, with their corners."""
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path} cannot be read: {error}") from None
    if not rows:
        raise ValueError(f"{path} holds no rows")
    for row in rows:
        if ("min" in row) == ("max" in row):
            raise ValueError(f"row {row.get('name')} must have exactly one of min and max")
        row.setdefault("corners", list(CORNERS))
    return rows


def read_values(path):
    """Values of each row at each corner, [(sample or None, value), ...], from a values.csv."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"{path} is missing")
    found = {}
    with open(path, newline="") as table:
        reader = csv.DictReader(table)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path} has no row, where and value columns")
        for line in reader:
            where = WHERE.match(line["where"] or "")
            if not where:
                continue
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}: '{line['value']}' of {line['row']} at {line['where']} is no number") from None
            sample = int(where[2]) if where[2] else None
            found.setdefault(line["row"], {}).setdefault(where[1], []).append((sample, value))
    if not found:
        raise ValueError(f"{path} holds no values")
    return found


def cell(row, values):
    """Worst value of one row at one corner, with the number of samples where it has any."""
    if not values:
        return "not run"
    numbers = [value for _, value in values]
    worst = min(numbers) if "min" in row else max(numbers)
    samples = [sample for sample, _ in values if sample is not None]
    return f"{worst:.4g} ({len(samples)} samples)" if samples else f"{worst:.4g}"


def table(rows, values):
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Unit | Source |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for row in rows:
        limit = f"≥ {row['min']:g}" if "min" in row else f"≤ {row['max']:g}"
        found = values.get(row["name"], {})
        cells = [cell(row, found.get(corner, [])) if corner in row["corners"] else "–" for corner in CORNERS]
        source = SOURCES.get(row["figure"], SOURCES.get(row["figure"].split(".")[0]))
        if source is None:
            raise ValueError(f"the source of row {row['name']} ({row['figure']}) is not known")
        lines.append(f"| {row['name']} | {limit} | {' | '.join(cells)} | {row.get('unit', '')} | {source} |")
    return lines


def refresh(document, lines):
    """Replace the results block of a document, between its markers, with lines."""
    text = Path(document).read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise ValueError(f"{document} must hold the results markers once each, in order")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    Path(document).write_text(head + BEGIN + "\n\n" + "\n".join(lines) + "\n\n" + END + tail)


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="values.csv of a run")
    parser.add_argument("document", help="document whose results block is rewritten")
    parser.add_argument("--run", required=True, help="sentence that names the run, for the line above the table")
    return parser.parse_args()


def main():
    options = arguments()
    lines = table(specification(), read_values(options.values))
    missing = [line.split(" | ")[0].lstrip("| ") for line in lines[2:] if "not run" in line]
    refresh(options.document, [options.run, "", *lines])
    print(f"wrote the results of {options.values} into {options.document}; rows not run: {', '.join(missing) or 'none'}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        sys.exit(1)
