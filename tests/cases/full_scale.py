#!/usr/bin/env python3
"""Synthetic full-scale search case"""

# The readings span the whole 14-bit range and the transfer clips at both ends of the digitizer,
# so that the logic's sums come near their widest values. The cubic and the square are beyond
# their levers, so p3 and p4 end on the rails.

import dataclasses
import json
import sys
from fractions import Fraction
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from kenthal import search  # noqa: E402
from kenthal.levers import LEVERS  # noqa: E402

LOW, HIGH = -(2**13), 2**13 - 1
X = np.round(np.linspace(LOW, HIGH, 64)).astype(np.int64)
UNIT = X / HIGH


def transfer(codes):
    """Digitizer codes of a channel whose gain, offset, cubic and square move a little with the codes."""
    p1, p2, p3, p4 = codes
    gain = 1.25 + 2e-3 * (p1 + p2 - 256)
    offset = -0.2 + 2e-3 * (p1 - p2)
    cubic = 0.4 - 1e-4 * (p3 + p4 - 256)
    square = 0.5 - 1e-4 * (p4 - p3)
    level = gain * UNIT + offset + cubic * UNIT**3 + square * UNIT**2
    return [int(code) for code in np.clip(np.round(level * HIGH), LOW, HIGH)]


def main():
    sweeps = {}

    def measure(codes):
        key = ",".join(map(str, codes))
        sweeps.setdefault(key, transfer(codes))
        return [int(code) for code in X], sweeps[key]

    state = search.run(measure, LEVERS)
    levers = {name: str(value) if isinstance(value, Fraction) else value
              for name, value in dataclasses.asdict(LEVERS).items()}
    case = {
        "generator": "python3 tests/cases/full_scale.py (synthetic transfer, not a simulation)",
        "sample": "synthetic full scale",
        "levers": levers,
        "x": [int(code) for code in X],
        "sweeps": sweeps,
        "iterations": search.settled_at(state.history),
        "codes": state.codes,
    }
    target = Path(__file__).with_name("search_full_scale.json")
    target.write_text(json.dumps(case, indent=1) + "\n")
    print(f"{len(sweeps)} sweeps written to {target}, codes {state.codes}")


if __name__ == "__main__":
    main()
