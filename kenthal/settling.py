"""Settling of the model's calibration path, fitted from the settle bench's events"""

import dataclasses

import numpy as np

from . import channel, measure

CODES = channel.CODES
# half an LSB of the bench digitizer
TOLERANCE = 30e-6


def shape(tap):
    """Source resistance of a tap for a step that moves it and its mirror tap apart, 1 at the quarter taps.

    With u the nearer of tap/63 and 1 - tap/63, that is 8 u (1 - 2u): the tap's own Thevenin
    resistance u (1 - u) less the u^2 that it shares with the mirror tap.
    """
    share = min(tap, CODES - 1 - tap) / (CODES - 1)
    return 8 * share * (1 - 2 * share)


def effective_tau(settle, step):
    """Time constant with which a first-order step of this size comes within TOLERANCE after settle."""
    if not abs(step) > TOLERANCE:
        raise measure.MeasurementError(f"a step of {1e6 * step:.1f} uV cannot give a settling time constant")
    return settle / np.log(abs(step) / TOLERANCE)


@dataclasses.dataclass
class Settling:
    """Time constants of the calibration path in seconds.

    One-code steps settle with end + (peak - end) shape(tap), the hold nodes through the buffer and
    the pins in bypass each with their own pair. The hold nodes recharge from vss after bypass falls
    with recharge, which carries the buffer's turn-on too, and the pins reach the DAC levels after
    bypass rises with entry, until dac next changes.
    """

    hold_end: float
    hold_peak: float
    bypass_end: float
    bypass_peak: float
    recharge: float
    entry: float

    def hold_tau(self, tap):
        return self.hold_end + (self.hold_peak - self.hold_end) * shape(tap)

    def bypass_tau(self, tap):
        return self.bypass_end + (self.bypass_peak - self.bypass_end) * shape(tap)

    def describe(self):
        return (f"hold {1e9 * self.hold_end:.1f} to {1e9 * self.hold_peak:.1f} ns, bypass {1e9 * self.bypass_end:.1f} "
                f"to {1e9 * self.bypass_peak:.1f} ns, recharge {1e9 * self.recharge:.1f} ns, entry "
                f"{1e9 * self.entry:.1f} ns")


def end_and_peak(steps):
    """End and peak time constants of the line through the step nearest an end and the slowest other step."""
    if len(steps) < 2:
        raise measure.MeasurementError(f"{len(steps)} one-code steps cannot give an end and a peak")
    lowest = min(steps, key=lambda result: shape(result.after.code))
    slowest = max((result for result in steps if result is not lowest), key=lambda result: result.settle)
    low, high = shape(lowest.after.code), shape(slowest.after.code)
    if not high > low:
        raise measure.MeasurementError(f"the steps into codes {lowest.after.code} and {slowest.after.code} lie "
                                       "equally far from the quarter taps")
    at_low, at_high = (effective_tau(result.settle, result.step) for result in (lowest, slowest))
    slope = (at_high - at_low) / (high - low)
    end = at_low - slope * low
    if not end > 0:
        raise measure.MeasurementError(f"the steps give an end time constant of {1e9 * end:.2f} ns")
    return end, end + slope


def fit(results):
    """Time constants from settle-bench results, each making a first-order step of the event's own size
    settle in the measured time.

    The recharge is taken against the hold nodes' differential step, because the hold nodes start
    from vss and the buffer's output follows their difference. The entry is the slower of the start
    and the restart where both were measured.
    """
    kinds = {}
    for result in results:
        kinds.setdefault(result.kind, []).append(result)
    missing = [name for name in ("start", "x_step", "fall", "y_step") if name not in kinds]
    if missing:
        raise measure.MeasurementError(f"the fit needs events of kind {', '.join(missing)}")
    bypass_end, bypass_peak = end_and_peak(kinds["x_step"])
    hold_end, hold_peak = end_and_peak(kinds["y_step"])
    recharge = max(effective_tau(result.settle, result.hold_step) for result in kinds["fall"])
    entry = max(effective_tau(result.settle, result.step) for result in kinds["start"] + kinds.get("restart", []))
    return Settling(hold_end, hold_peak, bypass_end, bypass_peak, recharge, entry)
