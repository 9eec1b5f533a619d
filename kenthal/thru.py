"""Held samples, spectrum and supply power of a thru transient"""

import os
from pathlib import Path

import numpy as np

from . import command, converged, measure

PERIOD = 2e-9
SAMPLES = 64
CYCLES = 31
FIRST_HOLD = 16
AHEAD = 20e-12
GROUP = 16
STEADY_GAIN_PCT = 0.05
STEADY_COMMON_MV = 1.0


def sample_times(count=SAMPLES, first=FIRST_HOLD):
    """Instants 20 ps before each track phase, one per held sample."""
    return (np.arange(count) + first + 1) * PERIOD - AHEAD


def read_wrdata(path, columns):
    """ngspice wrdata output as (time, [column, ...])."""
    table = measure.read_table(path, "the transient wrote no waveform")
    if table.shape[1] != 2 * columns or table.shape[0] < 10:
        raise measure.MeasurementError(f"{path} has {table.shape} values, not {columns} waveforms")
    return table[:, 0], [table[:, 2 * index + 1] for index in range(columns)]


def held(time, values):
    instants = sample_times()
    if time[0] > instants[0] or time[-1] < instants[-1]:
        raise measure.MeasurementError(f"the transient spans {time[0]:.3g} to {time[-1]:.3g} s, short of the samples")
    return np.interp(instants, time, values)


def steady_state(samples, common, harmonics=5):
    """Gain and output common-mode change from the first to the last GROUP held samples.

    A group of 16 samples cannot tell the tone from the aliases of its harmonics, and the common mode
    carries the even harmonics of the signal. Both are fitted over the whole record, where they are
    orthogonal, and taken out before each group's tone amplitude and mean common mode are compared.
    """
    index = np.arange(SAMPLES)
    phase = 2 * np.pi * CYCLES * index / SAMPLES
    tone = [np.cos(phase), np.sin(phase)]
    overtones = [f(order * phase) for order in range(2, harmonics + 1) for f in (np.cos, np.sin)]
    basis = np.column_stack(tone + overtones + [np.ones(SAMPLES)])

    fit = np.linalg.lstsq(basis, samples, rcond=None)[0]
    remainder = samples - np.column_stack(overtones) @ fit[2:-1]
    fit = np.linalg.lstsq(basis, common, rcond=None)[0]
    level = common - basis[:, :-1] @ fit[:-1]

    def amplitude(group):
        cosine, sine, _ = np.linalg.lstsq(np.column_stack([tone[0][group], tone[1][group], np.ones(GROUP)]),
                                          remainder[group], rcond=None)[0]
        return np.hypot(cosine, sine)

    first, last = slice(0, GROUP), slice(SAMPLES - GROUP, SAMPLES)
    gain = 100 * (amplitude(last) / amplitude(first) - 1)
    shift = 1000 * (np.mean(level[last]) - np.mean(level[first]))
    return float(gain), float(shift)


def figures(path, volts):
    time, (positive, negative, current) = read_wrdata(path, 3)
    samples = held(time, positive - negative)
    common = held(time, (positive + negative) / 2)

    # periodic steady state before the first sample
    gain_drift, common_drift = steady_state(samples, common)
    if abs(gain_drift) > STEADY_GAIN_PCT or abs(common_drift) > STEADY_COMMON_MV:
        raise measure.MeasurementError(f"not in its periodic steady state: the gain moves by {gain_drift:+.3f} % and "
                                       f"the output common mode by {common_drift:+.2f} mV from the first to the last "
                                       f"{GROUP} samples")

    window = (time >= FIRST_HOLD * PERIOD) & (time <= (FIRST_HOLD + SAMPLES) * PERIOD)
    return {
        "sfdr_db": measure.sfdr_db(samples, CYCLES),
        "hd2_dbc": measure.harmonic_dbc(samples, CYCLES, 2),
        "hd3_dbc": measure.harmonic_dbc(samples, CYCLES, 3),
        "amplitude_v": float(np.abs(np.fft.rfft(samples))[CYCLES] * 2 / SAMPLES),
        "power_mw": measure.mean_power_mw(time[window], current[window], volts),
        "gain_drift_pct": gain_drift,
        "common_drift_mv": common_drift,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    volts = float(os.environ["SIGNOFF_VDD"])
    converged.check(folder / "run.log")
    for name, value in figures(folder / "thru.txt", volts).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    command.run(main, "thru")
