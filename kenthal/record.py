"""Recorded search case from one sample's buffer sweeps"""

import dataclasses
import json
import os
import sys
from fractions import Fraction
from pathlib import Path

from . import channel, command, measure, search
from .levers import LEVERS


def record(folder, report=print):
    """Run the search on transistor sweeps, keeping the digitizer codes of every sweep it asks for."""
    device = channel.Channel(folder)
    reset = [search.RESET_CODE] * 4
    x = measure.digitize(device.levels(reset)[0])
    device.through_path(reset)
    sweeps = {}

    def measure_codes(codes):
        key = ",".join(map(str, codes))
        if key not in sweeps:
            sweeps[key] = [int(code) for code in measure.digitize(device.transfer(codes))]
        return x, sweeps[key]

    def log(number, signs, state):
        report(f"iteration {number:2d}: signs {signs} codes {state.codes} steps {state.steps}")

    state = search.run(measure_codes, LEVERS, log=log)
    levers = {name: str(value) if isinstance(value, Fraction) else value
              for name, value in dataclasses.asdict(LEVERS).items()}
    return {
        "generator": "python3 -m kenthal.record, on the sample that SIGNOFF_HEADER names",
        "sample": os.environ.get("SIGNOFF_SAMPLE_NAME", ""),
        "levers": levers,
        "x": [int(code) for code in x],
        "sweeps": sweeps,
        "iterations": search.settled_at(state.history),
        "codes": state.codes,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    found = record(folder, report=lambda text: print(text, flush=True))
    Path(sys.argv[1]).write_text(json.dumps(found, indent=1) + "\n")
    print(f"{len(found['sweeps'])} sweeps written to {sys.argv[1]}, iterations {found['iterations']}")


if __name__ == "__main__":
    command.run(main, "record")
