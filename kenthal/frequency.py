"""SFDR of the channel model against input frequency"""

import argparse
import re
import shutil
import sys
from pathlib import Path

import numpy as np

from . import icarus, measure, thru
from .results import read_figures

# Odd cycle counts, so that the 64 samples fall on 64 distinct phases of the sine
CYCLES = tuple(range(1, thru.SAMPLES // 2, 2))
AGREEMENT_DB = 0.01
FLOOR_DBC = -200.0
CODES = re.compile(r"^model at codes \[(\d+), (\d+), (\d+), (\d+)\]", re.M)
COLUMNS = ("cycles", "frequency_mhz", "sfdr_db", "hd2_dbc", "hd3_dbc")


def frequency_mhz(cycles):
    return cycles / thru.SAMPLES / thru.PERIOD / 1e6


def harmonic(samples, cycles, order):
    """Harmonic in dBc, floored at FLOOR_DBC, because an ideal transfer leaves a bin at exactly zero."""
    with np.errstate(divide="ignore"):
        return max(measure.harmonic_dbc(samples, cycles, order), FLOOR_DBC)


def sfdr_run(folder):
    """Trimmed codes, the model's SFDR and the transistors' SFDR that an sfdr run printed."""
    folder = Path(folder)
    if not (folder / "kenthal_parameters.svh").exists():
        raise ValueError(f"{folder} holds no kenthal_parameters.svh, so it is not the folder of an sfdr run")
    log = folder / "command.log"
    if not log.exists():
        raise ValueError(f"{log} is missing")
    codes = CODES.findall(log.read_text(errors="replace"))
    if len(codes) != 1:
        raise ValueError(f"{log} names the model's codes {len(codes)} times, not once")
    figures = read_figures(folder)
    for name in ("model_sfdr_db", "sfdr_db"):
        if name not in figures:
            raise ValueError(f"{folder} printed no {name}, so its sfdr run did not finish")
    return [int(code) for code in codes[0]], float(figures["model_sfdr_db"]), float(figures["sfdr_db"])


def sweep(folder, output, cycles=CYCLES, report=print):
    """The model's thru bench at each cycle count, on the parameters and codes of one sfdr run."""
    codes, model_sfdr, transistor_sfdr = sfdr_run(folder)
    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(folder) / "kenthal_parameters.svh", output / "kenthal_parameters.svh")

    rows = []
    for count in cycles:
        samples = icarus.run_thru(output, codes, count, f"thru_model_{count}.txt")
        row = (count, frequency_mhz(count), measure.sfdr_db(samples, count),
               harmonic(samples, count, 2), harmonic(samples, count, 3))
        report(f"  {row[1]:7.2f} MHz: SFDR {row[2]:6.2f} dB, HD2 {row[3]:7.2f} dBc, HD3 {row[4]:7.2f} dBc")
        rows.append(row)

    # check the parameters against the run's own model figure
    for row in rows:
        if row[0] == thru.CYCLES and abs(row[2] - model_sfdr) > AGREEMENT_DB:
            raise measure.MeasurementError(f"the model reads {row[2]:.3f} dB at {row[1]:.2f} MHz where its sfdr run "
                                           f"printed {model_sfdr:.3f} dB, so these are not that run's parameters")
    return codes, transistor_sfdr, np.array(rows)


def write_table(path, source, codes, transistor_sfdr, rows):
    header = (f"model SFDR against input frequency, parameters and codes of {source}\n"
              f"codes {' '.join(str(code) for code in codes)}\n"
              f"transistors {transistor_sfdr:.4f} dB at {frequency_mhz(thru.CYCLES):.4f} MHz\n"
              + " ".join(COLUMNS))
    np.savetxt(path, rows, fmt=["%d", "%.4f", "%.4f", "%.4f", "%.4f"], header=header)


def read_table(path):
    """Source, codes, the transistors' SFDR near Nyquist and the rows of a table that write_table wrote."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"{path} is missing")
    text = path.read_text()
    source = re.search(r"^# model SFDR against input frequency, parameters and codes of (.+)$", text, re.M)
    codes = re.search(r"^# codes (\d+) (\d+) (\d+) (\d+)$", text, re.M)
    transistors = re.search(r"^# transistors ([-+0-9.eE]+) dB at", text, re.M)
    if not (source and codes and transistors) or f"# {' '.join(COLUMNS)}" not in text:
        raise ValueError(f"{path} lacks its header")
    try:
        rows = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path} cannot be read: {error}") from None
    if rows.shape[1] != len(COLUMNS) or rows.shape[0] < 2 or not np.all(np.isfinite(rows)):
        raise ValueError(f"{path} holds {rows.shape} values, not rows of {len(COLUMNS)}")
    return source[1], [int(code) for code in codes.groups()], float(transistors[1]), rows


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", help="folder for the tables, one per sfdr run")
    parser.add_argument("runs", nargs="+", help="folders of sfdr runs, each named after its corner")
    return parser.parse_args()


def main():
    options = arguments()
    names = [Path(run).name for run in options.runs]
    if len(set(names)) != len(names):
        raise ValueError(f"the runs' folders must have distinct names (corners), not {names}")
    for run, name in zip(options.runs, names):
        print(f"model thru bench at {len(CYCLES)} input frequencies on {run}", flush=True)
        codes, transistor_sfdr, rows = sweep(run, Path(options.output) / name,
                                             report=lambda text: print(text, flush=True))
        table = Path(options.output) / f"sfdr_frequency_{name}.txt"
        write_table(table, run, codes, transistor_sfdr, rows)
        worst = rows[np.argmin(rows[:, 2])]
        print(f"{name}: lowest SFDR {worst[2]:.2f} dB at {worst[1]:.2f} MHz, codes {codes}, wrote {table}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, icarus.ModelError, ValueError, OSError) as error:
        print(f"sfdr_frequency failed: {error}", file=sys.stderr)
        sys.exit(1)
