"""Bench digitizer and the channel's figures"""

from pathlib import Path

import numpy as np

BITS = 14
FULL_SCALE = 1.0  # volts, differential, centred on zero
LSB = FULL_SCALE / 2**BITS
LEVELS = 64


class MeasurementError(RuntimeError):
    """A measurement that found nothing to measure."""


def read_table(path, missing):
    """The numbers of a whitespace-separated table as rows, failing on a missing or unreadable file."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path} is missing: {missing}")
    try:
        return np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path} cannot be read: {error}") from None


def digitize(volts):
    """Quantize differential volts to signed 14-bit codes of the bench digitizer."""
    volts = _finite(volts, "digitizer input")
    codes = np.round(volts / LSB).astype(np.int64)
    return np.clip(codes, -(2 ** (BITS - 1)), 2 ** (BITS - 1) - 1)


def ideal_levels(refp, refn, count=LEVELS):
    """Differential DAC levels for codes 0 to count-1, from the voltages at the reference pins."""
    span = refp - refn
    if not span > 0:
        raise MeasurementError(f"reference span {span!r} V is not positive")
    codes = np.arange(count)
    return span * (2 * codes - (count - 1)) / (count - 1)


def line_fit(x, y):
    """Least-squares slope and intercept of y against x."""
    x, y = _finite(x, "x"), _finite(y, "y")
    if x.shape != y.shape or x.size < 3:
        raise MeasurementError(f"need equal sweeps of at least 3 points, got {x.shape} and {y.shape}")
    if np.ptp(x) == 0:
        raise MeasurementError("x does not vary")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def gain_offset(ideal, output):
    """Gain error in percent and input-referred offset in mV of output against the ideal input levels."""
    slope, intercept = line_fit(ideal, output)
    if slope <= 0:
        raise MeasurementError(f"slope {slope:.4g} is not positive, so the channel does not follow its input")
    return 100 * (slope - 1), 1e3 * intercept / slope


def span_error_pct(levels, refp, refn):
    """Span of the measured DAC levels against the ideal span between the reference pins, in percent."""
    levels = _finite(levels, "DAC levels")
    ideal = ideal_levels(refp, refn, levels.size)
    return 100 * ((levels[-1] - levels[0]) / (ideal[-1] - ideal[0]) - 1)


def sfdr_db(samples, cycles):
    """SFDR of coherent samples that hold the given whole number of input cycles."""
    samples = _finite(samples, "held samples")
    count = samples.size
    if count < 8 or not 0 < cycles < count / 2:
        raise MeasurementError(f"{count} samples cannot hold {cycles} cycles below Nyquist")
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    signal = spectrum[cycles]
    spurs = np.delete(spectrum[1:], cycles - 1)
    if signal == 0 or spurs.max() == 0:
        raise MeasurementError("the spectrum has no signal or no spur to compare")
    return float(20 * np.log10(signal / spurs.max()))


def harmonic_dbc(samples, cycles, order):
    """Level of one harmonic against the fundamental, folded into the first Nyquist zone."""
    samples = _finite(samples, "held samples")
    count = samples.size
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    folded = (order * cycles) % count
    folded = min(folded, count - folded)
    return float(20 * np.log10(spectrum[folded] / spectrum[cycles]))


def mean_power_mw(time, current, volts):
    """Mean power in mW drawn from a supply over a whole number of periods of a transient."""
    time, current = _finite(time, "time"), _finite(current, "supply current")
    if time.size < 2 or time.shape != current.shape or np.any(np.diff(time) < 0):
        raise MeasurementError("supply current needs a rising time axis of equal length")
    width = time[-1] - time[0]
    if width <= 0:
        raise MeasurementError("the averaging window is empty")
    charge = np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(time))
    return float(1e3 * volts * abs(charge) / width)


def worst(values, larger_is_worse=True):
    """The worst of several figures, by size."""
    values = _finite(values, "figures")
    if values.size == 0:
        raise MeasurementError("no figures to pick from")
    return float(values.max() if larger_is_worse else values.min())


def _finite(values, what):
    array = np.asarray(values, dtype=float)
    if array.size == 0:
        raise MeasurementError(f"{what} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{what} holds a value that is not a number")
    return array
