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
        "generator": "python3 -m kenthal.record through signoff sim benches/record.toml, on the sample that SIGNOFF_HEADER names",
        "sample": _sample_name(),
        "levers": levers,
        "x": [int(code) for code in x],
        "sweeps": sweeps,
        "iterations": search.settled_at(state.history),
        "codes": state.codes,
    }


def _sample_name():
    """The sample's name, from the run folder that signoff makes for each corner and sample."""
    if os.environ.get("SIGNOFF_SAMPLE_NAME"):
        return os.environ["SIGNOFF_SAMPLE_NAME"]
    return Path(os.environ.get("SIGNOFF_DIR", "")).name.replace("_sample_", " sample ")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    found = record(folder, report=lambda text: print(text, flush=True))

    # name the file after the sample when given a folder
    target = Path(sys.argv[1])
    if target.is_dir():
        target = target / f"search_{found['sample'].replace(' ', '_')}.json"
    target.write_text(json.dumps(found, indent=1) + "\n")
    print(f"{len(found['sweeps'])} sweeps written to {target}, iterations {found['iterations']}, codes {found['codes']}")


if __name__ == "__main__":
    command.run(main, "record")
