"""Datasheet plots from run folders"""

import argparse
import dataclasses
import re
import sys
from pathlib import Path

import numpy as np

from . import frequency, icarus, measure, search, spread, thru

CORNERS = ("tt", "ss_cold", "ff_hot")
LEVERS = ("p1", "p2", "p3", "p4")
STYLES = ("-", "--", "-", "--")
SIZE = (6.4, 3.0)
DPI = 100
FLOOR_DBC = -120

ROUND = re.compile(r"^round (\d+): search on the model$")
ITERATION = re.compile(r"^\s+iteration\s+(\d+): signs \[[-\d, ]+\] codes \[(\d+), (\d+), (\d+), (\d+)\]")
LOGIC = re.compile(r"^\s+iteration\s+(\d+): codes \[(\d+), (\d+), (\d+), (\d+)\] from \S+")
CHECK = re.compile(r"^round (\d+): codes \[[\d, ]+\], .* signs \(([-\d, ]+)\) on the model and \(([-\d, ]+)\) "
                   r"on the buffer")
AFTER = re.compile(r"^after trim: gain error ([-+\d.]+) % \(model ([-+\d.]+) %\), "
                   r"offset ([-+\d.]+) mV \(model ([-+\d.]+) mV\)")


@dataclasses.dataclass
class Search:
    """Codes of each round of the search on the model, the logic's codes and the transistors' check."""

    rounds: list
    agree: list
    logic: np.ndarray
    gain_pct: float
    model_gain_pct: float
    offset_mv: float
    model_offset_mv: float


def search_log(text, name="the log"):
    """The search of a trim or sfdr run from its printed log."""
    rounds, agree, logic, after = [], [], [], None
    for line in text.splitlines():
        if match := ROUND.match(line):
            if int(match[1]) != len(rounds) + 1:
                raise ValueError(f"{name}: round {match[1]} follows round {len(rounds)}")
            rounds.append([])
        elif match := ITERATION.match(line):
            if not rounds or int(match[1]) != len(rounds[-1]) + 1:
                raise ValueError(f"{name}: iteration {match[1]} is out of order")
            rounds[-1].append([int(code) for code in match.groups()[1:]])
        elif match := LOGIC.match(line):
            if int(match[1]) != len(logic) + 1:
                raise ValueError(f"{name}: iteration {match[1]} of the logic is out of order")
            logic.append([int(code) for code in match.groups()[1:]])
        elif match := CHECK.match(line):
            if int(match[1]) != len(rounds) or len(agree) != len(rounds) - 1:
                raise ValueError(f"{name}: the check of round {match[1]} is out of order")
            agree.append(match[2].replace(" ", "") == match[3].replace(" ", ""))
        elif match := AFTER.match(line):
            after = [float(value) for value in match.groups()]
    if not rounds or not all(rounds) or len(agree) != len(rounds):
        raise ValueError(f"{name} holds no complete round of the search on the model")
    if after is None:
        raise ValueError(f"{name} holds no gain error and offset after trim")
    return Search([np.array(codes) for codes in rounds], agree, np.array(logic, dtype=int).reshape(-1, len(LEVERS)),
                  *after)


def spectrum_dbc(samples, cycles=thru.CYCLES):
    """Level of every bin against the fundamental, floored at FLOOR_DBC."""
    magnitude = np.abs(np.fft.rfft(samples - np.mean(samples)))
    if not magnitude[cycles] > 0:
        raise measure.MeasurementError("the held samples carry no fundamental")
    return 20 * np.log10(np.maximum(magnitude / magnitude[cycles], 10 ** (FLOOR_DBC / 20)))


def transistor_samples(waveform):
    time, (positive, negative, _) = thru.read_wrdata(waveform, 3)
    return thru.held(time, positive - negative)


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, output, sources):
    figure.tight_layout()
    figure.savefig(output, metadata={"Source": ", ".join(str(source) for source in sources)})
    pyplot().close(figure)
    print(f"wrote {output} from {', '.join(str(source) for source in sources)}", flush=True)


def spectra(run, corner, output):
    """Held samples of the thru run at reset codes, and of the sfdr run at its trimmed codes with the model's."""
    before_path, sfdr_folder = run / "thru" / corner / "thru.txt", run / "sfdr" / corner
    frequency.sfdr_run(sfdr_folder)
    before = transistor_samples(before_path)
    after = transistor_samples(sfdr_folder / "thru.txt")
    modelled = icarus.read_samples(sfdr_folder / "thru_model.txt")
    bins = np.arange(thru.SAMPLES // 2 + 1)[1:] / thru.SAMPLES / thru.PERIOD / 1e6

    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=SIZE, dpi=DPI, sharey=True)
    axes[0].stem(bins, spectrum_dbc(before)[1:], bottom=FLOOR_DBC, basefmt=" ")
    axes[0].set_title(f"Reset codes: SFDR {measure.sfdr_db(before, thru.CYCLES):.1f} dB", fontsize=9)
    axes[1].stem(bins, spectrum_dbc(after)[1:], bottom=FLOOR_DBC, basefmt=" ", label="transistors")
    model_level = spectrum_dbc(modelled)[1:]
    shown = model_level > FLOOR_DBC + 1
    axes[1].plot(bins[shown], model_level[shown], "x", color="C3", markersize=5, label="model")
    axes[1].set_title(f"Trimmed: SFDR {measure.sfdr_db(after, thru.CYCLES):.1f} dB, "
                      f"model {measure.sfdr_db(modelled, thru.CYCLES):.1f} dB", fontsize=9)
    axes[1].legend(fontsize=7, loc="upper left")
    axes[0].set_ylabel("dBc")
    for axis in axes:
        axis.set_ylim(FLOOR_DBC, 5)
        axis.set_xlabel("frequency (MHz)")
        axis.grid(alpha=0.3)
    figure.suptitle(f"Spectrum of 64 held samples at {corner}", fontsize=10)
    save(figure, output, [before_path.parent, sfdr_folder])


def search_plot(folder, corner, output):
    """Codes over each round of the search on the model, the logic's codes and the transistors' check."""
    log = folder / "command.log"
    if not log.exists():
        raise ValueError(f"{log} is missing")
    found = search_log(log.read_text(errors="replace"), str(log))

    plt = pyplot()
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    start = 0
    for number, codes in enumerate(found.rounds, 1):
        # draw each round from the reset codes at its iteration 0
        steps = np.arange(start, start + len(codes) + 1)
        codes = np.vstack([np.full(len(LEVERS), search.RESET_CODE), codes])
        for lever, name in enumerate(LEVERS):
            axis.step(steps, codes[:, lever], where="post", color=f"C{lever}", linestyle=STYLES[lever],
                      linewidth=2.4 - 0.8 * (lever % 2), label=name if number == 1 else None)
        if number > 1:
            axis.axvline(start, color="grey", linestyle=":")
            axis.text(start + 0.2, 5, f"round {number}", fontsize=7, color="grey")
        last = start
        start += len(codes) - 1
    for lever in range(len(LEVERS)):
        if found.logic.size:
            axis.plot(last + np.arange(1, len(found.logic) + 1), found.logic[:, lever], ".", color=f"C{lever}",
                      markersize=4, label="kenthal_cal" if lever == 0 else None)
    agree = "signs agree" if found.agree[-1] else "signs differ"
    rounds = "1 round" if len(found.rounds) == 1 else f"{len(found.rounds)} rounds"
    axis.set_title(f"Search on the model at {corner}, {rounds}, {agree} on transistors\n"
                   f"Transistors at the final codes: gain error {found.gain_pct:+.4f} % "
                   f"(model {found.model_gain_pct:+.4f} %), offset {found.offset_mv:+.4f} mV", fontsize=8)
    axis.set_xlabel("iteration")
    axis.set_ylabel("code")
    axis.set_ylim(-5, 260)
    axis.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.0, 1.0))
    axis.grid(alpha=0.3)
    save(figure, output, [folder])


def mismatch_plot(folder, output):
    """Trimmed gain error and offset of every sample, transistors and model."""
    names = {"gain_error_signed_pct": "model_gain_error_pct", "offset_signed_mv": "model_offset_mv"}
    runs, values = spread.sample_figures(folder, [*names, *names.values()])
    numbers = [int(re.search(r"_sample_(\d+)$", run.name)[1]) for run in runs]

    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    for axis, (name, model_name) in zip(axes, names.items()):
        label, unit, limit = spread.FIGURES[name]
        found = values[name]
        worst = int(np.argmax(np.abs(found)))
        axis.plot(numbers, found, "o", markersize=4, label="transistors")
        axis.plot(numbers, values[model_name], "o", markersize=5, markerfacecolor="none", label="model")
        for level in (-limit, limit):
            axis.axhline(level, color="C3", linestyle="--", linewidth=1)
        axis.set_ylim(-1.3 * limit, 1.3 * limit)
        axis.set_title(f"Trimmed {label} at {len(runs)} samples\nworst {found[worst]:+.3g} {unit} "
                       f"(sample {numbers[worst]}), sigma {found.std(ddof=1):.2g} {unit}", fontsize=8)
        axis.set_xlabel("mismatch sample")
        axis.set_ylabel(unit)
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=7)
    save(figure, output, [folder])


def frequency_plot(folder, output):
    """The model's SFDR against input frequency at each corner that make sfdr_frequency swept."""
    tables = [Path(folder) / f"sfdr_frequency_{corner}.txt" for corner in CORNERS]

    plt = pyplot()
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    sources = []
    for index, table in enumerate(tables):
        source, codes, transistor_sfdr, rows = frequency.read_table(table)
        corner = table.stem.removeprefix("sfdr_frequency_")
        axis.plot(rows[:, 1], rows[:, 2], "o-", color=f"C{index}", markersize=3, label=f"{corner} {codes}")
        axis.plot([frequency.frequency_mhz(thru.CYCLES)], [transistor_sfdr], "*", color=f"C{index}", markersize=9)
        sources.append(source)
    axis.plot([], [], "*", color="grey", label="transistors,\nsfdr run")
    axis.set_xlabel("input frequency (MHz)")
    axis.set_ylabel("SFDR (dB)")
    axis.set_title("SFDR of the model at the trimmed codes, 0.6 Vpp differential, 500 MS/s", fontsize=9)
    axis.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.0, 1.0))
    axis.grid(alpha=0.3)
    save(figure, output, sources)


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", help="folder for the PNGs")
    parser.add_argument("--run", help="spec folder of a run that holds thru and sfdr at every corner")
    parser.add_argument("--mismatch", help="trim folder of make mismatch, with its tt_sample_N runs")
    parser.add_argument("--frequency", help="folder of make sfdr_frequency")
    options = parser.parse_args()
    if not (options.run or options.mismatch or options.frequency):
        parser.error("give at least one of --run, --mismatch and --frequency")
    return options


def main():
    options = arguments()
    output = Path(options.output)
    if options.run:
        run = Path(options.run)
        for corner in CORNERS:
            spectra(run, corner, output / f"spectrum_{corner}.png")
            search_plot(run / "sfdr" / corner, corner, output / f"search_{corner}.png")
    if options.mismatch:
        mismatch_plot(Path(options.mismatch), output / "mismatch_tt.png")
    if options.frequency:
        frequency_plot(Path(options.frequency), output / "sfdr_frequency.png")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, ValueError, OSError, IndexError) as error:
        print(f"plots failed: {error}", file=sys.stderr)
        sys.exit(1)
