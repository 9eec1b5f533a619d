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


def read_figures(path):
    """Figures from the line 'BENCH CORNER: name=value ...' that signoff sim prints."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"(\w+) (\w+): (.*)", line)
        if match:
            found.update(dict(re.findall(r"(\w+)=([^,\s]+)", match[3])))
    if not found:
        raise ValueError(f"{path} holds no figures")
    return found


def main(folder):
    rows = ["| Bench | Figure | Value at tt (schematic) |", "|---|---|---|"]
    for bench, names in SHOWN.items():
        figures = read_figures(Path(folder) / f"{bench}.txt")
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
