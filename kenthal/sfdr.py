"""SFDR bench: search, then the thru transient at the converged codes"""

import os
import re
import subprocess
from pathlib import Path

from . import channel, command, converged, ngspice, thru, trim

DECK = channel.ROOT / "benches/thru.sp"


def thru_deck(folder, codes):
    """benches/thru.sp at the given codes, with the corner's header and the cells that signoff hands over."""
    lines = DECK.read_text().splitlines()[1:]
    lines = [line for line in lines if not re.match(r"\.include\s+\.\./build/", line)]
    lines = [line.replace(".include ../spice/", f".include {channel.ROOT}/spice/") for line in lines]
    sources = {line.split()[0]: line for line in channel.code_sources(codes, "{vdd}")}
    lines = [sources.get(line.split()[0], line) if line.strip() else line for line in lines]
    lines = [line for line in lines if line.strip().lower() != ".end"]
    return channel.write_deck(folder, "thru_trimmed", lines)


def run_thru(folder, codes):
    deck = thru_deck(folder, codes)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = Path(folder) / "thru_trimmed.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        raise ngspice.SimulationError(f"the thru transient failed, see {log}")
    converged.check(log)
    return thru.figures(Path(folder) / "thru.txt", float(os.environ["SIGNOFF_VDD"]))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    found = trim.trim(folder, report=lambda text: print(text, flush=True))
    codes = [int(found[f"code_{name}"]) for name in channel.LEVERS]
    print(f"thru transient at codes {codes}", flush=True)
    figures = run_thru(folder, codes)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name in ("gain_error_pct", "offset_mv", "iterations"):
        print(f"trim_{name} = {found[name]:.6g}")


if __name__ == "__main__":
    command.run(main, "sfdr")
