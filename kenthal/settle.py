"""Settle bench: the calibration logic's own sequence on the calibration path"""

import argparse
import dataclasses
import math
import os
import time
from pathlib import Path

import numpy as np

from . import channel, command, logic, measure, ngspice, settling

CODES = channel.CODES
TOLERANCE = settling.TOLERANCE
CYCLE = 10e-9
MARGIN = 1.2
LEAD = 50e-9
EDGE = 1e-10
MAX_STEP = 10e-9
# most movement over the last quarter of a window, and most left at its end, against the 30 uV of a reading
DRIFT = 10e-6
RESIDUAL = 1e-6
LEAST_POINTS = 20
WINDOWS = {"start": 1.5e-6, "x_step": 0.8e-6, "fall": 2.0e-6, "y_step": 1.2e-6, "restart": 1.5e-6}
# A segment whose state has not settled by the end of a window runs again with every window this many times
# as long. With slow devices at 1.26 V and 0 C a one-code step has a 120 ns tail and the fall of bypass
# takes 1.42 us to 30 uV, so the trim at that crossing needs the longer windows, where the locked corners
# settle within the first.
STRETCHES = (1.0, 1.5)
KINDS = tuple(WINDOWS)
# the switches and their clock stay off in calibration, and their floating nodes slow every step
DROPPED = ("xclock", "xswitchp", "xswitchn", "xwiretrk", "xwiretrkb")
TRACES = ("outp", "outn", "holdp", "holdn")


class Unsettled(measure.MeasurementError):
    """A state that did not settle inside its window."""


@dataclasses.dataclass(frozen=True)
class State:
    code: int
    cal: bool = True
    bypass: bool = True

    def __str__(self):
        if not self.cal:
            return f"normal (dac {self.code})"
        return f"{'x' if self.bypass else 'y'} {self.code}"


NORMAL = State(CODES - 1, cal=False, bypass=False)


def sequence():
    """States of one iteration of kenthal_cal from normal mode, and the first state of the next iteration.

    Event i is the change from state i to state i + 1.
    """
    return ([NORMAL] + [State(code) for code in range(CODES)] + [State(code, bypass=False) for code in range(CODES)]
            + [State(0)])


START, FALL, RESTART = 0, CODES, 2 * CODES


def into_x(code):
    return code


def into_y(code):
    return CODES + code


def kind(before, after):
    """Kind of a change that kenthal_cal makes; any other change is refused."""
    if not before.cal and after == State(0):
        return "start"
    if before.cal and after.cal and after.bypass == before.bypass and after.code == before.code + 1:
        return "x_step" if after.bypass else "y_step"
    if before.cal and after.cal and before.code == CODES - 1 and after.code == 0 and before.bypass != after.bypass:
        return "restart" if after.bypass else "fall"
    raise ValueError(f"kenthal_cal never changes from {before} to {after}")


# Segments of the sequence, as first and last event
# Every one-code step moves the two DAC outputs one tap apart: dacp takes tap i and dacn the mirror
# tap 63 - i. With u = i/63 <= 1/2, each tap sees the string's Thevenin resistance R u (1 - u), and the
# two share R u^2 of it, so the step that the digitizer sees is driven through R u (1 - 2u), and
# through R (1 - u)(2u - 1) above the middle. That resistance is zero at the ends and at the middle,
# where steps are fastest, and peaks at the quarter taps, codes 16 and 47. The tree adds a nearly
# constant resistance, and a step that carries through several tree levels moves those levels' inner
# nodes, which adds charge. So the slowest one-code steps lie at the quarter taps, at the long carries
# 11 -> 12 and 15 -> 16 and their neighbours, and the subset holds the y steps into codes 12 to 16 and
# 45 to 49. The x steps follow the same shape into the 200 fF loads rather than the hold nodes and the
# buffer's input, so they are faster, and the subset holds those into codes 14 to 16 and 47 to 49. The
# rest of the sequence is the start from normal mode, the fall of bypass with the recharge from vss,
# and the restart after the estimates, each once, with the one-code step that follows the first two.
# Run with --full, the bench takes the whole sequence, which checks this subset.
SUBSET = ((START, into_x(1)), (into_x(14), into_x(16)), (into_x(47), into_x(49)), (FALL, into_y(1)),
          (into_y(12), into_y(16)), (into_y(45), into_y(49)), (RESTART, RESTART))
# the model's fit needs the end and the quarter steps of each phase, the start and the fall; the restart
# steps the pins twice as far as the start, and settled faster than it at every corner
MODEL = ((START, into_x(1)), (into_x(16), into_x(16)), (FALL, into_y(1)), (into_y(16), into_y(16)))
FULL = ((START, RESTART),)


def schedule(segment, stretch=1.0):
    """States of a segment, the first being the settled state before it, their start times and the stop time,
    with every window stretch times as long."""
    first, last = segment
    states = sequence()[first:last + 2]
    kinds = [kind(before, after) for before, after in zip(states[:-1], states[1:])]
    times = [0.0, LEAD]
    for name in kinds[:-1]:
        times.append(times[-1] + stretch * WINDOWS[name])
    return states, times, times[-1] + stretch * WINDOWS[kinds[-1]]


def pwl_points(times, values):
    """Points of a piecewise-linear source that holds each value from its time on, with EDGE-long changes."""
    points = [0.0, values[0]]
    for instant, old, new in zip(times[1:], values[:-1], values[1:]):
        points += [instant, old, instant + EDGE, new]
    return points


def controls(volts, states, times):
    sources = {f"vdac{bit}": [volts * (state.code >> bit & 1) for state in states] for bit in range(6)}
    sources["vcal"] = [volts * state.cal for state in states]
    sources["vbypass"] = [volts * state.bypass for state in states]
    sources["vtrack"] = [volts * (not state.cal) for state in states]
    return {name: pwl_points(times, values) for name, values in sources.items()}


def _pwl(points):
    return "pwl(" + " ".join(f"{value:.12g}" for value in points) + ")"


def deck_lines(volts, points):
    """The calibration path with the hold nodes brought out, its controls on piecewise-linear sources.

    The sampling switches are dropped, so ideal switches of 70 ohm hold the hold nodes at the input
    common mode while cal is low, as the tracking switches do in normal mode.
    """
    dac = " ".join(f"dac_{bit}" for bit in range(6))
    return [
        *channel.derived_subckt("kenthal_settle", DROPPED, ("holdp", "holdn")),
        f"vdd vdd 0 {volts}", f"vrefp refpsrc 0 {channel.REFP}", f"vrefn refnsrc 0 {channel.REFN}",
        "rrefp refpsrc refp 50", "rrefn refnsrc refn 50",
        f"vinp sinp 0 {channel.VCM}", f"vinn sinn 0 {channel.VCM}", "rinp sinp inp 50", "rinn sinn inn 50",
        "vclk clk 0 0",
        *[f"{name} {name[1:]} 0 {_pwl(values)}" for name, values in points.items() if not name.startswith("vdac")],
        *[f"vdac{bit} dac_{bit} 0 {_pwl(points[f'vdac{bit}'])}" for bit in range(6)],
        f".model tracking sw vt={volts / 2} vh=0.05 ron=70 roff=1e12",
        "strackp holdp inp track 0 tracking", "strackn holdn inn track 0 tracking",
        *channel.code_sources([channel.RESET_CODE] * 4, volts),
        f"xchannel holdp holdn inp inn outp outn clk cal bypass refp refn {dac} {channel.tail_ports()} vdd 0 "
        "kenthal_settle",
        *channel.LOADS, channel.PATH_OPTIONS,
    ]


@dataclasses.dataclass
class Trace:
    states: list
    times: list
    stop: float
    time: np.ndarray
    outp: np.ndarray
    outn: np.ndarray
    holdp: np.ndarray
    holdn: np.ndarray


def run(device, codes, segments, stretch=1.0):
    """One transient per segment, each from the operating point of the state before it, at these tail codes."""
    started = time.process_time()
    traces = []
    for first, last in segments:
        states, times, stop = schedule((first, last), stretch)
        # each segment and stretch loads its own deck, because ngspice cuts a long alter command short without an
        # error, and the device keeps a deck of the same name loaded
        name = f"settle_{first}_{last}" if stretch == 1.0 else f"settle_{first}_{last}_stretch_{stretch:g}"
        device.load(name, deck_lines(device.volts, controls(device.volts, states, times)))
        device.set_codes(codes)
        device.session.command("save " + " ".join(TRACES))
        device.session.command(f"tran 1n {stop:.12g} 0 {MAX_STEP:g}")
        found = [device.session.vector(name) for name in ("time", *TRACES)]
        if found[0][-1] < stop * 0.999:
            raise ngspice.SimulationError(f"the transient of {states[0]} to {states[-1]} stopped short")
        traces.append(Trace(states, times, stop, *found))
        device.session.command("destroy all")
    device.charge("sequence transient", started)
    return traces


def window(time, level, start, stop):
    """Instants after start and levels of a window up to stop, and the level before start, from a checked trace."""
    time, level = np.asarray(time, dtype=float), np.asarray(level, dtype=float)
    if time.shape != level.shape or time.ndim != 1:
        raise measure.MeasurementError(f"a trace of {level.shape} values against {time.shape} instants")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(level))):
        raise measure.MeasurementError("a trace holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise measure.MeasurementError("a trace's time does not increase")
    inside = (time > start) & (time <= stop * (1 + 1e-9))
    if not np.any(time <= start) or np.count_nonzero(inside) < LEAST_POINTS or time[inside][-1] < stop - MAX_STEP:
        raise measure.MeasurementError(f"the window from {1e9 * start:.1f} to {1e9 * stop:.1f} ns holds "
                                       f"{np.count_nonzero(inside)} points")
    return time[inside] - start, level[inside], level[time <= start][-1]


def settle_time(time, level, start, stop, tolerance=TOLERANCE):
    """Time after start from which level stays within tolerance of its value at stop, that value, and the step
    from the value before start.

    The value at stop counts as final only if the level moves less than DRIFT over the window's last
    quarter, and if what is left of an exponential decay with the event's own time constant, judged
    from that movement, is under RESIDUAL.
    """
    after, values, before = window(time, level, start, stop)
    final = values[-1]
    step = final - before

    # crossing of the tolerance, between the last point outside it and the next
    error = np.abs(values - final)
    outside = np.flatnonzero(error > tolerance)
    settle = 0.0
    if outside.size:
        last = outside[-1]
        fraction = (error[last] - tolerance) / (error[last] - error[last + 1])
        settle = float(after[last] + fraction * (after[last + 1] - after[last]))

    # what is left at stop
    quarter = 0.25 * after[-1]
    drift = np.ptp(values[after >= after[-1] - quarter])
    # a level that never left the tolerance gives no time constant, so a quarter window is taken
    tau = settling.effective_tau(settle, step) if settle > 0 and abs(step) > 2 * tolerance else quarter
    left = drift / np.expm1(min(quarter / tau, 50.0))
    if drift > DRIFT or left > RESIDUAL:
        raise Unsettled(f"the state from {1e9 * start:.1f} ns never settles inside its "
                                       f"{1e9 * (stop - start):.0f} ns window: it moves {1e6 * drift:.2f} uV over "
                                       f"the last quarter, and about {1e6 * left:.2f} uV is left")
    return settle, float(final), float(step)


@dataclasses.dataclass
class Result:
    kind: str
    before: State
    after: State
    settle: float
    step: float
    hold_step: float


def measure_trace(trace):
    """Settling of outp - outn after every event of a segment, and each event's step at the pins and the holds."""
    pins = trace.outp - trace.outn
    holds = trace.holdp - trace.holdn
    results = []
    for index, (start, stop) in enumerate(zip(trace.times[1:], [*trace.times[2:], trace.stop])):
        settle, _, step = settle_time(trace.time, pins, start, stop)
        _, held, before = window(trace.time, holds, start, stop)
        states = trace.states[index], trace.states[index + 1]
        results.append(Result(kind(*states), *states, settle, step, held[-1] - before))
    return results


def measured(device, codes, segments, report=print):
    """Results of every event of the segments, each segment run again with longer windows where a state did not
    settle inside its window."""
    results = []
    for segment in segments:
        for stretch in STRETCHES:
            try:
                results += measure_trace(run(device, codes, [segment], stretch)[0])
                break
            except Unsettled as error:
                if stretch == STRETCHES[-1]:
                    raise
                report(f"segment {segment}: {error}, so it runs again with windows {STRETCHES[STRETCHES.index(stretch) + 1]:g} "
                       "times as long")
    return results


def worst(results):
    """The slowest result of each kind, every kind being required."""
    found = {}
    for result in results:
        if result.kind not in found or result.settle > found[result.kind].settle:
            found[result.kind] = result
    missing = [name for name in KINDS if name not in found]
    if missing:
        raise measure.MeasurementError(f"no event of kind {', '.join(missing)} was measured")
    return found


def figures(results, settle_cycles):
    slowest = worst(results)
    wait = max(result.settle for result in results)
    found = {"wait_ns": 1e9 * wait}
    for name in KINDS:
        found[f"{name}_ns"] = 1e9 * slowest[name].settle
    found["x_step_code"] = slowest["x_step"].after.code
    found["y_step_code"] = slowest["y_step"].after.code
    found["cycles_needed"] = math.ceil(MARGIN * wait / CYCLE - 1e-9)
    found["margin_pct"] = 100 * (settle_cycles * CYCLE / wait - 1)
    return found


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--full", action="store_true", help="the whole sequence of one iteration, outside CI")
    return parser.parse_args()


def main():
    started = time.process_time()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    segments = FULL if arguments().full else SUBSET
    device = channel.Channel(folder)

    # every event, then the worst of each kind
    results = measured(device, [channel.RESET_CODE] * 4, segments)
    for result in results:
        print(f"{result.kind:8s} {str(result.before):18s} to {str(result.after):6s} {1e9 * result.settle:7.1f} ns, "
              f"step {1e3 * result.step:+9.3f} mV", flush=True)
    settle_cycles = logic.settle_cycles()
    found = figures(results, settle_cycles)
    print(f"worst {1e9 * max(result.settle for result in results):.1f} ns, so {found['cycles_needed']} cycles with "
          f"{100 * (MARGIN - 1):.0f}% margin against SETTLE_CYCLES = {settle_cycles}")

    # the model's time constants from the same events
    timing = settling.fit(results)
    print(f"model: {timing.describe()}")
    for name, value in {**found, "cpu_s": time.process_time() - started}.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    command.run(main, "settle")
