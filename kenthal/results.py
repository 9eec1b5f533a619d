"""Results table of the main job at typical"""

import re
import sys
from pathlib import Path

SHOWN = {
    "thru": ["sfdr_db", "hd2_dbc", "hd3_dbc", "power_mw"],
    "sfdr": ["sfdr_db", "hd3_dbc", "power_mw", "trim_iterations"],
    "trim": ["gain_error_before_pct", "offset_before_mv", "gain_error_pct", "offset_mv", "iterations",
             "dac_span_error_pct", "code_p1", "code_p2", "code_p3", "code_p4"],
    "startup": ["settle_us"],
}
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def read_figures(folder):
    """Figures printed as 'name = value' in the logs of one run folder."""
    found = {}
    for log in sorted(Path(folder).glob("*.log")):
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                found[match[1]] = match[2]
    if not found:
        raise ValueError(f"{folder} holds no figures")
    return found


def main(spec, corner="tt"):
    rows = [f"| Bench | Figure | Value at {corner} (schematic) |", "|---|---|---|"]
    for bench, names in SHOWN.items():
        figures = read_figures(Path(spec) / bench / corner)
        for name in names:
            if name not in figures:
                raise ValueError(f"{bench} printed no {name}")
            rows.append(f"| {bench} | {name} | {figures[name]} |")
    print("\n".join(rows))


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (ValueError, OSError, IndexError) as error:
        print(f"results failed: {error}", file=sys.stderr)
        sys.exit(1)
