"""Trim bench: search on the model, re-linearised and confirmed on transistors"""

import argparse
import dataclasses
import math
import os
import time
from pathlib import Path

import numpy as np

from . import channel, command, icarus, levermap, measure, model, search, settle
from . import logic as logic_module
from .levers import LEVERS

NAMES = channel.LEVERS

ROUNDS = 3


@dataclasses.dataclass
class Trimmed:
    figures: dict
    parameters: model.Parameters
    device: channel.Channel


def search_on_model(folder, parameters, title, report):
    """kenthal/search.py on the model from reset codes: its state after the full count of iterations."""
    model.write_include(parameters, folder, title)

    def log(number, signs, state):
        report(f"  iteration {number:2d}: signs {signs} codes {state.codes} steps {state.steps}")

    state, _ = icarus.run_search(folder, LEVERS, log)
    if state.cycle:
        first, period = state.cycle
        report(f"  the state after iteration {first + period} repeats the one after iteration {first}, so "
               f"iterations up to {search.ITERATIONS} repeat that cycle of {period}")
    return state


def logic_on_model(folder, logic, iterations, report):
    """The calibration logic on the same model, the levels it converted, and the iterations at which search.py on
    its readings ends elsewhere.

    The logic runs until the reference has settled and QUIET iterations twice over, because its
    register-level run costs about 1 CPU-s an iteration.
    """
    count = min(search.ITERATIONS, iterations + 2 * search.QUIET)
    readings, updates, done, levels = icarus.run_logic(folder, logic, count)
    for number, codes in enumerate(updates, 1):
        report(f"  iteration {number:2d}: codes {codes} from {logic}")
    return updates, done, levels, icarus.differences(readings, updates, LEVERS)


def reading_error(parameters, levels, updates):
    """Largest distance in volts of the levels that the model converted from their settled values.

    Iteration i reads at the codes of update i - 1, the first at reset codes.
    """
    error = 0.0
    for number, (x, y) in enumerate(levels):
        codes = updates[number - 1] if number else [search.RESET_CODE] * 4
        settled_x, settled_y = model.settled_readings(parameters, codes)
        error = max(error, float(np.abs(x - settled_x).max()), float(np.abs(y - settled_y).max()))
    return error


def waits_on_model(folder, parameters, logic, levels, updates, report):
    """Reading errors of the logic on the model with its own wait, and of one iteration of the bridge, which
    converts exactly its wait after every change, with one cycle less than the transistors need."""
    settle_cycles = logic_module.settle_cycles(logic)
    error = reading_error(parameters, levels, updates)
    needed = max(result.settle for result in parameters.events)
    short = math.ceil(needed / settle.CYCLE - 1e-9) - 1
    short_error = reading_error(parameters, [icarus.bridge_levels(folder, [search.RESET_CODE] * 4, short)], [])
    report(f"the model read every level within {1e6 * error:.2f} uV of its settled value with waits of "
           f"{settle_cycles} cycles, and up to {1e6 * short_error:.1f} uV off with {short} cycles, one short of the "
           f"{1e9 * needed:.0f} ns that the transistors need")
    return error, short_error, short


def trim(folder, report=print, logic=None):
    started, children = time.process_time(), icarus.children_cpu()

    def took():
        return f"{time.process_time() - started + icarus.children_cpu() - children:.0f} CPU-s"

    device = channel.Channel(folder)
    reset = [search.RESET_CODE] * 4

    # x through the bypass, and the untrimmed path
    x_volts, dac_volts, refp, refn = device.levels(reset)
    report(f"x read through the bypass, span {x_volts[-1] - x_volts[0]:.5f} V, {took()}")
    before, refp, refn = device.through_path(reset)
    ideal = measure.ideal_levels(refp, refn)
    gain_before, offset_before = measure.gain_offset(ideal, before)
    report(f"before trim: gain error {gain_before:+.4f} %, offset {offset_before:+.4f} mV, {took()}")

    # model parameters of this corner and sample
    parameters = model.characterise(device, reset, report)
    alone = device.same_sample(reset, before, parameters.lever_map.base)
    report(f"buffer alone matches the whole path within {alone:.2f} uV")
    steps = [levermap.step_error_lsb(units) for units in parameters.lever_map.units]
    report(f"model: {took()}, largest step of each array {', '.join(f'{step:.3f}' for step in steps)} LSB")

    # search on the model, then re-linearise where the transistors disagree at the converged codes
    x = measure.digitize(x_volts)
    last, first_error = list(reset), None
    for number in range(1, ROUNDS + 1):
        report(f"round {number}: search on the model")
        state = search_on_model(folder, parameters, f"trim round {number}", report)
        codes, iterations, done = state.codes, search.settled_at(state.history), int(state.done)
        shift = max(abs(new - old) for new, old in zip(codes, last))
        measured = device.transfer(codes)
        modelled = parameters.lever_map.transfer(codes)
        error = float(np.abs(modelled - measured).max())
        first_error = error if first_error is None else first_error
        signs = [search.estimate(x, measure.digitize(y), LEVERS) for y in (modelled, measured)]
        agree = [(found.gain, found.offset, found.odd, found.even) for found in signs]
        report(f"round {number}: codes {codes}, {shift} LSB from the last round's, model within {1e6 * error:.1f} uV "
               f"of the buffer there, signs {agree[0]} on the model and {agree[1]} on the buffer, {took()}")
        if agree[0] == agree[1] or (number > 1 and shift <= 1) or number == ROUNDS:
            break
        moved = [lever for lever in range(len(NAMES)) if number > 1 and abs(codes[lever] - last[lever]) > 1]
        slopes = {}
        for lever in moved:
            low, high = levermap.near_codes(codes[lever])
            at_low, at_high = list(codes), list(codes)
            at_low[lever], at_high[lever] = low, high
            slopes[lever] = (low, high, device.transfer(at_low), device.transfer(at_high))
        parameters.lever_map.correct(codes, measured, slopes)
        report(f"round {number}: model matched to the buffer at {codes}, slopes again along "
               f"{', '.join(NAMES[lever] for lever in moved) or 'no lever'}")
        last = codes

    # self-measurement at the converged codes
    after, refp, refn = device.through_path(codes)
    gain_after, offset_after = measure.gain_offset(measure.ideal_levels(refp, refn), after)
    model_gain, model_offset = measure.gain_offset(measure.ideal_levels(refp, refn),
                                                   parameters.lever_map.transfer(codes))
    report(f"after trim: gain error {gain_after:+.4f} % (model {model_gain:+.4f} %), offset {offset_after:+.4f} mV "
           f"(model {model_offset:+.4f} mV), {took()}")
    waits = None
    if logic is None:
        differing = 0
        report("logic differences: 0, because kenthal/search.py itself drives the model; no logic is hooked (--logic)")
    else:
        report(f"the logic on the model: {logic}")
        updates, _, levels, differing = logic_on_model(folder, logic, iterations, report)
        report(f"logic differences: search.py on the logic's readings ends at other codes in {differing} of "
               f"{len(updates)} iterations; the logic ends at {updates[-1]}, search.py at {codes}")
        waits = waits_on_model(folder, parameters, logic, levels, updates, report)

    # CPU of each kind of run
    icarus_cpu = icarus.children_cpu() - children
    report("CPU by kind of run:")
    for kind, (count, seconds) in sorted(device.costs.items()):
        report(f"  {kind:20s} {count:3d} runs {seconds:7.1f} s  {seconds / count:6.2f} s each")
    report(f"  {'Icarus':20s}          {icarus_cpu:7.1f} s")
    figures = {
        "gain_error_pct": abs(gain_after),
        "offset_mv": abs(offset_after),
        "iterations": iterations,
        "done": done,
        "gain_error_signed_pct": gain_after,
        "offset_signed_mv": offset_after,
        "gain_error_before_pct": abs(gain_before),
        "offset_before_mv": abs(offset_before),
        "gain_before": 1 + gain_before / 100,
        "dac_span_error_pct": abs(measure.span_error_pct(dac_volts, refp, refn)),
        **{f"code_{name}": code for name, code in zip(channel.LEVERS, codes)},
        "model_gain_error_pct": model_gain,
        "model_offset_mv": model_offset,
        "model_error_uv": 1e6 * first_error,
        "rounds": number,
        "codes_moved": shift if number > 1 else 0,
        "logic_differences": differing,
        **{f"step_error_{name}_lsb": step for name, step in zip(channel.LEVERS, steps)},
        "sequence_wait_ns": 1e9 * max(result.settle for result in parameters.events),
    }
    if waits is not None:
        error, short_error, short = waits
        figures.update({"model_reading_error_uv": 1e6 * error, "model_short_wait_error_uv": 1e6 * short_error,
                        "model_short_wait_cycles": short})
    figures["cpu_s"] = time.process_time() - started + icarus.children_cpu() - children
    return Trimmed(figures, parameters, device)


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--logic", help="SystemVerilog of the calibration logic, in place of kenthal/search.py")
    return parser.parse_args()


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    logic = arguments().logic
    found = trim(folder, report=lambda text: print(text, flush=True), logic=logic)
    for name, value in found.figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    command.run(main, "trim")
