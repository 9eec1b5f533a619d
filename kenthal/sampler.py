"""Sampling switches: bench, model and fit"""

import dataclasses
import time

import numpy as np

from . import channel, measure, ngspice, thru

VCM = channel.VCM
EDGE = 30e-12
FIRST_FALL = 1e-9
AMPLITUDE = 0.15
FREQUENCY = 31 / 64 * 500e6
STROBE = thru.PERIOD / 2 - thru.AHEAD - EDGE / 2
GRID = 1e-12
LEAD = 3
RAMP_BEFORE, RAMP_AFTER = 0.5e-9, 0.4e-9
STEP_AT = 0.4e-9
HOLD_READS = (0.8e-9, STROBE)
# The switch conducts from about 150 ps after the rising clock, so each fitted period starts
# 0.8 ns before the falling edge, from the hold level that the bench gives there.
TURN_ON = 0.5e-9
TRACK_FIT = (-0.45e-9, 0.12e-9)
# At ss_cold with codes [87, 87, 0, 0] the plain Newton solve of the operating point needs more than the
# default 100 iterations, and every stepping method after it failed, so the deck allows 300.
OPTIONS = ".option method=gear reltol=1e-4 rshunt=1e12 itl1=300"
# The operating point starts from the hold nodes at the input's common mode. At ss_cold with codes
# [40, 40, 0, 0] every stepping failed without it, and the transient operating point left them at 0.73 V.
NODESET = f".nodeset v(xchannel.holdp)={VCM} v(xchannel.holdn)={VCM}"


def fall_time(period):
    """Instant at which the bench clock crosses half supply on its falling edge in this period."""
    return FIRST_FALL + EDGE / 2 + period * thru.PERIOD


def events():
    """Level, slope and a track-phase step of the p side for each sampled period.

    The ramps lie on the trajectory of the near-Nyquist test sine, where the slope at level u
    is omega * sqrt(A^2 - u^2), so the fit covers the states that the sine visits.
    """
    omega = 2 * np.pi * FREQUENCY
    found = [(0.0, 0.0, False)] * LEAD + [(0.1, 0.0, True), (-0.1, 0.0, True)]
    for level in (-0.15, -0.12, -0.075, 0.0, 0.075, 0.12, 0.15):
        slope = omega * np.sqrt(max(AMPLITUDE ** 2 - level ** 2, 0.0))
        found += [(level, slope, False), (level, -slope, False)] if slope else [(level, 0.0, False)]
    found += [(level, 0.0, False) for level in (-0.075, 0.0, 0.075)]
    return found


def input_points(plan):
    """Breakpoints of the p-side source voltage. The n side is its mirror about the common mode."""
    points = [(0.0, VCM + plan[0][0])]
    for period, (level, slope, step) in enumerate(plan):
        fall = fall_time(period)
        if step:
            points += [(fall - STEP_AT - 10e-12, VCM), (fall - STEP_AT + 10e-12, VCM + level)]
        else:
            points += [(fall - RAMP_BEFORE, VCM + level - slope * RAMP_BEFORE),
                       (fall + RAMP_AFTER, VCM + level + slope * RAMP_AFTER)]
    points.append((fall_time(len(plan)), points[-1][1]))
    return np.array(points)


def deck_lines(volts, codes, plan):
    points = input_points(plan)
    positive = " ".join(f"{time:.5e} {value:.7f}" for time, value in points)
    negative = " ".join(f"{time:.5e} {2 * VCM - value:.7f}" for time, value in points)
    dac = " ".join("dacpark" for _ in range(6))
    return [
        # the DAC's trees are most of the devices of a transient, and they idle in normal mode
        *channel.derived_subckt("kenthal_sampler", ("xdac", "xwiredp", "xwiredn"), ("dacp", "dacn")),
        f"vdd vdd 0 {volts}",
        f"vinp sinp 0 pwl({positive})", f"vinn sinn 0 pwl({negative})", "rinp sinp inp 50", "rinn sinn inn 50",
        f"vclk sclk 0 pulse({volts} 0 {FIRST_FALL} {EDGE} {EDGE} {thru.PERIOD / 2 - EDGE} {thru.PERIOD})",
        "rclk sclk clk 50",
        "vcal cal 0 0", "vbypass bypass 0 0", f"vdacpark dacpark 0 {volts}",
        f"vrefp refp 0 {channel.REFP}", f"vrefn refn 0 {channel.REFN}",
        # the DAC parks at code 63 in normal mode, so its outputs sit on the reference pins
        f"vdacp dacp 0 {channel.REFP}", f"vdacn dacn 0 {channel.REFN}",
        *channel.code_sources(codes, volts),
        f"xchannel dacp dacn inp inn outp outn clk cal bypass refp refn {dac} {channel.tail_ports()} vdd 0 "
        "kenthal_sampler",
        *channel.LOADS, OPTIONS, NODESET,
    ]


@dataclasses.dataclass
class Record:
    """The bench's source voltage and hold nodes."""

    plan: list
    time: np.ndarray
    holds: tuple

    def source(self, side, time):
        points = input_points(self.plan)
        values = np.interp(time, points[:, 0], points[:, 1])
        return values if side == 0 else 2 * VCM - values


def run(device, codes):
    """One transient of the switches, clock buffer, hold capacitors and buffer at the given codes."""
    started = time.process_time()
    plan = events()
    device.load("sampler", deck_lines(device.volts, codes, plan))
    stop = fall_time(len(plan) - 1) + thru.PERIOD / 2
    device.session.command(f"tran 1p {stop:.5e} 0 10p")
    found = device.session.vector("time")
    holds = (device.session.vector("xchannel.holdp"), device.session.vector("xchannel.holdn"))
    device.charge("sampler transient", started)
    if found[-1] < stop * 0.999 or np.any(np.diff(found) <= 0):
        raise ngspice.SimulationError("the sampler transient stopped short")
    return Record(plan, found, holds)


@dataclasses.dataclass
class Side:
    """One switch: track time constant, sampling instant, pedestal and hold feedthrough.

    The sampling instant follows Shi and Redfern, section 2.1, equation (9):
    dt = A(x) * (1 - c * x'), where A(x) = a0 + a1 u + a2 u^2 stands for (Vc - Vth - x) * Tct / Vc,
    because a bootstrapped gate follows its input. u is the input less the common mode.
    """

    tau: float
    instant: tuple      # a0, a1, a2 in s, s/V, s/V^2
    slope: float        # c in s/V
    pedestal: tuple     # p0 to p3 in V, 1, 1/V, 1/V^2
    feedthrough: float  # share of the input's own change after the instant, less the crossed dummy's
    memory: float       # share of the step from the last held level that stays on the hold node

    def sampling_instant(self, level, slope):
        u = level - VCM
        a0, a1, a2 = self.instant
        return (a0 + a1 * u + a2 * u * u) * (1 - self.slope * slope)

    def pedestal_at(self, level):
        u = level - VCM
        p0, p1, p2, p3 = self.pedestal
        return p0 + u * (p1 + u * (p2 + u * p3))


def track(time, source, tau, start):
    """Hold node of a switch that tracks from the first instant with time constant tau.

    The source is taken as linear between instants, which is exact at the bench's breakpoints.
    The grid must be uniform, so the first-order recursion sums in closed form.
    """
    step = time[1] - time[0]
    decay = np.exp(-step / tau)
    rate = np.diff(source) / step
    drive = source[1:] - tau * rate - (source[:-1] - tau * rate) * decay
    powers = decay ** -np.arange(1, source.size)
    held = np.empty_like(source)
    held[0] = start
    held[1:] = (start + np.cumsum(drive * powers)) / powers
    return held


def _period_grid(fall):
    return np.arange(fall - TURN_ON, fall + STROBE + GRID / 2, GRID)


def predict(side, record, index, period, tau=None, parameters=None):
    """Hold node of one side over a period: tracking up to the instant, then pedestal and feedthrough."""
    tau = side.tau if tau is None else tau
    fall = fall_time(period)
    grid = _period_grid(fall)
    source = record.source(index, grid)
    start = np.interp(grid[0], record.time, record.holds[index])
    tracked = track(grid, source, tau, start)
    if parameters is not None:
        side = _side(tau, parameters)
    rate = np.interp(fall + GRID, grid, np.gradient(source, grid))
    instant = fall + side.sampling_instant(np.interp(fall, grid, source), rate)
    opened = np.interp(instant, grid, tracked)
    last = np.interp(fall - thru.PERIOD + STROBE, record.time, record.holds[index])
    held = opened + side.pedestal_at(opened) + side.memory * (opened - last)
    held = held + side.feedthrough * (source - np.interp(instant, grid, source))
    return grid, np.where(grid < instant, tracked, held), instant


def _side(tau, parameters):
    a0, a1, a2, slope, p0, p1, p2, p3, feedthrough, memory = parameters
    return Side(tau, (a0, a1, a2), slope, (p0, p1, p2, p3), feedthrough, memory)


def _track_error(record, tau):
    error = []
    for index in (0, 1):
        for period in range(LEAD, len(record.plan)):
            fall = fall_time(period)
            grid = _period_grid(fall)
            window = (grid > fall + TRACK_FIT[0]) & (grid < fall + TRACK_FIT[1])
            start = np.interp(grid[0], record.time, record.holds[index])
            tracked = track(grid, record.source(index, grid), tau, start)
            error.append(tracked[window] - np.interp(grid[window], record.time, record.holds[index]))
    return np.concatenate(error)


TAU_RANGE = (5e-12, 1e-9)


def _fit_tau(record):
    """Golden-section search of the track time constant on the hold waveform before each instant."""
    low, high = np.log(TAU_RANGE[0]), np.log(TAU_RANGE[1])
    ratio = (np.sqrt(5) - 1) / 2

    def cost(value):
        return float(np.sum(_track_error(record, np.exp(value)) ** 2))

    for _ in range(40):
        first, second = high - ratio * (high - low), low + ratio * (high - low)
        if cost(first) < cost(second):
            high = second
        else:
            low = first
    return float(np.exp((low + high) / 2))


def _hold_error(record, tau, parameters):
    error = []
    for index in (0, 1):
        for period in range(LEAD, len(record.plan)):
            fall = fall_time(period)
            grid, predicted, _ = predict(None, record, index, period, tau, parameters)
            reads = fall + np.array(HOLD_READS)
            error.append(np.interp(reads, grid, predicted) - np.interp(reads, record.time, record.holds[index]))
    return np.concatenate(error)


def fit(record):
    """One model for both switches, and the rms error in volts of the fitted differential hold level at the strobe.

    Both sides share one fit: separate fits differ by their fitting noise alone, which
    would show as a second harmonic that the switches do not make.
    The track time constant comes first, then the instant, pedestal and feedthrough by Gauss-Newton.
    """
    if any(hold.shape != record.time.shape or not np.all(np.isfinite(hold)) for hold in record.holds):
        raise measure.MeasurementError("the sampler record holds a value that is not a number, or traces of unequal length")
    tau = _fit_tau(record)
    parameters = np.array([2e-10, 0.0, 0.0, 0.0, -0.03, 0.0, 0.0, 0.0, 0.0, 0.0])
    scale = np.array([1e-10, 1e-10, 1e-9, 1e-10, 1e-3, 1e-2, 1e-1, 1.0, 1e-2, 1e-2])
    for _ in range(8):
        error = _hold_error(record, tau, parameters)
        jacobian = np.column_stack([
            (_hold_error(record, tau, parameters + np.eye(10)[k] * scale[k] * 1e-3) - error) / (scale[k] * 1e-3)
            for k in range(10)])
        step = np.linalg.lstsq(jacobian * scale, -error, rcond=None)[0] * scale
        parameters = parameters + step
        if np.all(np.abs(step) < scale * 1e-6):
            break
    error = _hold_error(record, tau, parameters)
    if not np.all(np.isfinite(error)) or not 1.05 * TAU_RANGE[0] < tau < 0.95 * TAU_RANGE[1]:
        raise measure.MeasurementError(f"the sampler fit did not converge (track time constant {tau:.3g} s)")
    at_strobe = error.reshape(2, -1, len(HOLD_READS))[:, :, -1]
    return _side(tau, parameters), float(np.sqrt(np.mean((at_strobe[0] - at_strobe[1]) ** 2)))
