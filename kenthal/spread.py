"""Spread of the trimmed gain error and offset over mismatch samples"""

import re
import sys
from pathlib import Path

import numpy as np

from .results import read_figures

FIGURES = {"gain_error_signed_pct": ("gain error", "%", 0.1), "offset_signed_mv": ("offset", "mV", 0.8)}


def sample_figures(folder, names):
    """Sample folders of one trim run in sample order, and each named figure over them."""
    runs = sorted(Path(folder).glob("*_sample_*"), key=lambda path: int(re.search(r"_sample_(\d+)$", path.name)[1]))
    if not runs:
        raise ValueError(f"{folder} holds no sample runs")
    values = {name: [] for name in names}
    for run in runs:
        figures = read_figures(run)
        for name in names:
            if name not in figures:
                raise ValueError(f"{run.name} printed no {name}, so its trim failed")
            values[name].append(float(figures[name]))
    return runs, {name: np.array(found) for name, found in values.items()}


def spread(folder):
    """Rows of worst, mean and standard deviation over the sample folders of one trim run."""
    runs, values = sample_figures(folder, FIGURES)
    rows = [f"{len(runs)} samples in {folder}"]
    for name, (label, unit, limit) in FIGURES.items():
        found = values[name]
        worst = int(np.argmax(np.abs(found)))
        missed = [run.name for run, value in zip(runs, found) if abs(value) > limit]
        rows.append(f"{label}: worst {found[worst]:+.4g} {unit} ({runs[worst].name}), mean {found.mean():+.4g}, "
                    f"sigma {found.std(ddof=1):.4g}, over {limit} {unit}: {', '.join(missed) or 'none'}")
    return rows


if __name__ == "__main__":
    try:
        print("\n".join(spread(sys.argv[1])))
    except (ValueError, OSError, IndexError) as error:
        print(f"spread failed: {error}", file=sys.stderr)
        sys.exit(1)
