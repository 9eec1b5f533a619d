"""Datasheet plots from the main job's run folders"""

import re
import sys
from pathlib import Path

import numpy as np

from . import measure, thru


def spectrum(waveform, title, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time, (positive, negative, _) = thru.read_wrdata(waveform, 3)
    samples = thru.held(time, positive - negative)
    magnitude = np.abs(np.fft.rfft(samples - samples.mean()))
    level = 20 * np.log10(np.maximum(magnitude / magnitude[thru.CYCLES], 1e-9))
    frequency = np.arange(level.size) * 500 / samples.size

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.stem(frequency[1:], level[1:], bottom=-120, basefmt=" ")
    axes.set_ylim(-120, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBc")
    axes.set_title(f"{title}: SFDR {measure.sfdr_db(samples, thru.CYCLES):.1f} dB")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


def trajectory(log, title, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows = [list(map(int, match)) for match in re.findall(r"codes \[(\d+), (\d+), (\d+), (\d+)\]", Path(log).read_text())]
    if not rows:
        raise ValueError(f"{log} holds no search iterations")
    codes = np.array(rows)

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for index, name in enumerate(("p1", "p2", "p3", "p4")):
        axes.step(np.arange(1, len(codes) + 1), codes[:, index], where="post", label=name)
    axes.set_xlabel("iteration")
    axes.set_ylabel("code")
    axes.set_ylim(-5, 260)
    axes.set_title(title)
    axes.legend(ncol=4, fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


def main(folder, output):
    folder, output = Path(folder), Path(output)
    spectrum(folder / "thru/tt/thru.txt", "Thru at reset codes, tt", output / "thru_spectrum_tt.png")
    spectrum(folder / "sfdr/tt/thru.txt", "Thru after trim, tt", output / "sfdr_spectrum_tt.png")
    trajectory(folder / "sfdr/tt/command.log", "Search on transistors, tt", output / "trim_codes_tt.png")
    trajectory(folder / "trim/tt_sample_1/command.log", "Search on transistors, tt, mismatch sample 1", output / "trim_codes_tt_sample_1.png")


if __name__ == "__main__":
    try:
        main(sys.argv[1], sys.argv[2])
    except (measure.MeasurementError, ValueError, OSError, IndexError) as error:
        print(f"plots failed: {error}", file=sys.stderr)
        sys.exit(1)
