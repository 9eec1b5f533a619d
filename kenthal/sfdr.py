"""SFDR bench: trim, then the thru transient at the converged codes on transistors and on the model"""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from . import channel, command, converged, icarus, measure, model, ngspice, thru, trim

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


def run_thru(folder, codes, report=print):
    deck = thru_deck(folder, codes)
    started = icarus.children_cpu()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = Path(folder) / "thru_trimmed.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        raise ngspice.SimulationError(f"the thru transient failed, see {log}")
    converged.check(log)
    points = re.search(r"No\. of Data Rows\s*:\s*(\d+)", done.stdout)
    report(f"thru transient: {icarus.children_cpu() - started:.0f} CPU-s, {points[1] if points else 'unknown'} time points")
    return thru.figures(Path(folder) / "thru.txt", float(os.environ["SIGNOFF_VDD"]))


def model_figures(found, folder, codes, report=print):
    """SFDR of the model at the trimmed codes, with its switches fitted at those codes."""
    model.add_sampler(found.parameters, found.device, codes, report)
    model.write_include(found.parameters, folder, f"sfdr at {os.environ.get('SIGNOFF_CORNER', '')}, codes {codes}")
    samples = icarus.run_thru(folder, codes)
    return {
        "model_sfdr_db": measure.sfdr_db(samples, thru.CYCLES),
        "model_hd2_dbc": measure.harmonic_dbc(samples, thru.CYCLES, 2),
        "model_hd3_dbc": measure.harmonic_dbc(samples, thru.CYCLES, 3),
        "model_amplitude_v": float(abs(np.fft.rfft(samples)[thru.CYCLES]) * 2 / samples.size),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    def report(text):
        print(text, flush=True)

    found = trim.trim(folder, report=report)
    codes = [int(found.figures[f"code_{name}"]) for name in channel.LEVERS]
    modelled = model_figures(found, folder, codes, report)
    report(f"model at codes {codes}: SFDR {modelled['model_sfdr_db']:.2f} dB")
    report(f"thru transient at codes {codes}")
    figures = run_thru(folder, codes, report)
    delta = modelled["model_sfdr_db"] - figures["sfdr_db"]
    for name, value in {**figures, **modelled, "model_delta_db": abs(delta), "model_delta_signed_db": delta}.items():
        print(f"{name} = {value:.6g}")
    for name in ("gain_error_pct", "gain_error_before_pct", "offset_mv", "iterations"):
        print(f"trim_{name} = {found.figures[name]:.6g}")


if __name__ == "__main__":
    command.run(main, "sfdr")
