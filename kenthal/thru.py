"""Held samples, spectrum and supply power of a thru transient"""

import os
from pathlib import Path

import numpy as np

from . import command, measure

PERIOD = 2e-9
SAMPLES = 64
CYCLES = 31
FIRST_HOLD = 4
AHEAD = 20e-12


def sample_times(count=SAMPLES, first=FIRST_HOLD):
    """Instants 20 ps before each track phase, one per held sample."""
    return (np.arange(count) + first + 1) * PERIOD - AHEAD


def read_wrdata(path, columns):
    """ngspice wrdata output as (time, [column, ...])."""
    path = Path(path)
    if not path.exists():
        raise measure.MeasurementError(f"{path} is missing: the transient wrote no waveform")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise measure.MeasurementError(f"{path} cannot be read: {error}") from None
    if table.shape[1] != 2 * columns or table.shape[0] < 10:
        raise measure.MeasurementError(f"{path} has {table.shape} values, not {columns} waveforms")
    return table[:, 0], [table[:, 2 * index + 1] for index in range(columns)]


def held_samples(time, positive, negative):
    instants = sample_times()
    if time[0] > instants[0] or time[-1] < instants[-1]:
        raise measure.MeasurementError(f"the transient spans {time[0]:.3g} to {time[-1]:.3g} s, short of the samples")
    return np.interp(instants, time, positive - negative)


def figures(path, volts):
    time, (positive, negative, current) = read_wrdata(path, 3)
    samples = held_samples(time, positive, negative)
    window = (time >= FIRST_HOLD * PERIOD) & (time <= (FIRST_HOLD + SAMPLES) * PERIOD)
    return {
        "sfdr_db": measure.sfdr_db(samples, CYCLES),
        "hd2_dbc": measure.harmonic_dbc(samples, CYCLES, 2),
        "hd3_dbc": measure.harmonic_dbc(samples, CYCLES, 3),
        "amplitude_v": float(np.abs(np.fft.rfft(samples))[CYCLES] * 2 / SAMPLES),
        "power_mw": measure.mean_power_mw(time[window], current[window], volts),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    volts = float(os.environ["SIGNOFF_VDD"])
    for name, value in figures(folder / "thru.txt", volts).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    command.run(main, "thru")
