"""Spread of the trimmed gain error and offset over mismatch samples"""

import re
import sys
from pathlib import Path

import numpy as np

from .results import read_figures

FIGURES = {"gain_error_signed_pct": ("gain error", "%", 0.1), "offset_signed_mv": ("offset", "mV", 0.8)}


def spread(folder):
    """Rows of worst, mean and standard deviation over the sample folders of one trim run."""
    runs = sorted(Path(folder).glob("*_sample_*"), key=lambda path: int(re.search(r"_sample_(\d+)$", path.name)[1]))
    if not runs:
        raise ValueError(f"{folder} holds no sample runs")
    rows = [f"{len(runs)} samples in {folder}"]
    for name, (label, unit, limit) in FIGURES.items():
        values = []
        for run in runs:
            figures = read_figures(run)
            if name not in figures:
                raise ValueError(f"{run.name} printed no {name}, so its trim failed")
            values.append(float(figures[name]))
        values = np.array(values)
        worst = int(np.argmax(np.abs(values)))
        missed = [run.name for run, value in zip(runs, values) if abs(value) > limit]
        rows.append(f"{label}: worst {values[worst]:+.4g} {unit} ({runs[worst].name}), mean {values.mean():+.4g}, "
                    f"sigma {values.std(ddof=1):.4g}, over {limit} {unit}: {', '.join(missed) or 'none'}")
    return rows


if __name__ == "__main__":
    try:
        print("\n".join(spread(sys.argv[1])))
    except (ValueError, OSError, IndexError) as error:
        print(f"spread failed: {error}", file=sys.stderr)
        sys.exit(1)
