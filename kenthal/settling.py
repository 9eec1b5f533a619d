"""Settling of the calibration path: DAC steps, bypass and the buffer's turn-on"""

import dataclasses
import time

import numpy as np

from . import channel, measure

CODES = channel.CODES
START = 50e-9
SPAN = 0.8e-6
MID_CODE = 21
# code and bypass from each instant on: a one-code step in bypass, bypass off with the code back
# to 0 as in the logic's sequence, a long step, then a one-code step through the buffer
EVENTS = ((0.0, MID_CODE, True), (START, MID_CODE + 1, True), (START + SPAN, 0, False),
          (START + 2 * SPAN, MID_CODE, False), (START + 3 * SPAN, MID_CODE + 1, False))
FLOOR = 3e-6
TOP = 0.05


def weight(tap):
    """Thevenin shape of a tap of the string, u (1 - u)."""
    share = tap / (CODES - 1)
    return share * (1 - share)


def _pwl(values):
    points = [f"0 {values[0]}"]
    for (_, _, _), (instant, _, _), old, new in zip(EVENTS[:-1], EVENTS[1:], values[:-1], values[1:]):
        points += [f"{instant:.5e} {old}", f"{instant + 1e-10:.5e} {new}"]
    return "pwl(" + " ".join(points) + ")"


def deck_lines(volts, codes):
    dac = [f"vdac{bit} dac_{bit} 0 " + _pwl([volts * (code >> bit & 1) for _, code, _ in EVENTS]) for bit in range(6)]
    return [
        # the switches and their clock stay off in calibration, and their floating nodes slow every step
        *channel.derived_subckt("kenthal_calpath", ("xclock", "xswitchp", "xswitchn", "xwiretrk", "xwiretrkb"), ()),
        f"vdd vdd 0 {volts}", f"vrefp refpsrc 0 {channel.REFP}", f"vrefn refnsrc 0 {channel.REFN}",
        "rrefp refpsrc refp 50", "rrefn refnsrc refn 50",
        f"vinp sinp 0 {channel.VCM}", f"vinn sinn 0 {channel.VCM}", "rinp sinp inp 50", "rinn sinn inn 50",
        "vclk clk 0 0", f"vcal cal 0 {volts}",
        "vbypass bypass 0 " + _pwl([volts * bypass for _, _, bypass in EVENTS]),
        *dac, *channel.code_sources(codes, volts),
        "xchannel inp inn outp outn clk cal bypass refp refn " + " ".join(f"dac_{bit}" for bit in range(6))
        + f" {channel.tail_ports()} vdd 0 kenthal_calpath",
        *channel.LOADS, channel.PATH_OPTIONS,
    ]


def run(device, codes):
    """The transient of EVENTS through the DAC, calibration switch, buffer and bypass: time, holds and pins."""
    started = time.process_time()
    device.load("calpath", deck_lines(device.volts, codes))
    stop = EVENTS[-1][0] + SPAN
    device.session.command(f"tran 1n {stop:.5e} 0 10n")
    found = [device.session.vector(name) for name in ("time", "xchannel.holdp", "xchannel.holdn", "outp", "outn")]
    device.charge("settling transient", started)
    if found[0][-1] < stop * 0.999:
        raise measure.MeasurementError("the settling transient stopped short")
    return found


def exponential_tail(time, error):
    """Time constant and amplitude at the start of an exponential tail, from the points between FLOOR and TOP.

    The amplitude keeps the sign of the tail. Where the error crosses zero, as after a large
    step when the string's own charge comes back slowly, only the points before the crossing
    that stand ten times above the returning part count. A tail of fewer than 4 points fails.
    """
    time, error = np.asarray(time, dtype=float), np.asarray(error, dtype=float)
    inside = np.flatnonzero((np.abs(error) > FLOOR) & (np.abs(error) < TOP * np.abs(error).max()))
    if inside.size:
        crossing = np.flatnonzero(np.sign(error[inside[0]:]) == -np.sign(error[inside[0]]))
        if crossing.size:
            returning = np.abs(error[inside[0] + crossing[0]:]).max()
            inside = inside[(inside < inside[0] + crossing[0]) & (np.abs(error[inside]) > 10 * returning)]
    if inside.size < 4:
        raise measure.MeasurementError(f"a settling tail has {inside.size} points between {FLOOR:g} V and "
                                       f"{TOP:g} of its step")
    chosen = inside
    signs = np.sign(error[chosen])
    slope, intercept = np.polyfit(time[chosen], np.log(np.abs(error[chosen])), 1)
    if not slope < 0:
        raise measure.MeasurementError("a settling tail does not decay")
    return float(-1 / slope), float(signs[0] * np.exp(intercept))


@dataclasses.dataclass
class Settling:
    """Time constants per tap as tau_end + (tau_mid - tau_end) w(tap) / w(MID_CODE + 1), and the turn-on.

    After bypass falls, y follows its static value times 1 - share exp(-t / enable_tau).
    """

    hold_end: float
    hold_mid: float
    bypass_end: float
    bypass_mid: float
    enable_share: float
    enable_tau: float

    def hold_tau(self, tap):
        return self.hold_end + (self.hold_mid - self.hold_end) * weight(tap) / weight(MID_CODE + 1)

    def bypass_tau(self, tap):
        return self.bypass_end + (self.bypass_mid - self.bypass_end) * weight(tap) / weight(MID_CODE + 1)


def _event(found, index):
    time = found[0]
    start, stop = EVENTS[index][0], EVENTS[index][0] + SPAN
    window = (time > start) & (time <= stop)
    return time[window] - start, [trace[window] for trace in found[1:]]


def _tail(time, trace):
    """Time constant of a trace against its last value, refined once for what is left of the tail at the end."""
    tau, amplitude = exponential_tail(time, trace - trace[-1])
    left = amplitude * np.exp(-(time[-1] - time[0]) / tau)
    return exponential_tail(time, trace - trace[-1] + left)[0]


def fit(found, enable):
    """Settling from the transient of run() and the buffer's enable transient, differential where steps are small.

    Each side alone also carries a slow common-mode tail of the string, which the digitizer does not see.
    """
    time, (_, _, outp, outn) = _event(found, 1)
    bypass_mid = _tail(time, outp - outn)
    # the hold nodes recharge from vss, each side at its own end of the string
    time, (holdp, holdn, _, _) = _event(found, 2)
    hold_end = np.mean([_tail(time, holdp), _tail(time, holdn)])
    time, (holdp, holdn, _, _) = _event(found, 4)
    hold_mid = _tail(time, holdp - holdn)

    # turn-on of the buffer alone, its hold level fixed
    time, y = enable
    after = time > channel.ENABLE_AT
    enable_tau, amplitude = exponential_tail(time[after] - channel.ENABLE_AT, y[after] / y[-1] - 1)
    share = -amplitude
    return Settling(hold_end, hold_mid, hold_end * bypass_mid / hold_mid, bypass_mid, share, enable_tau)
