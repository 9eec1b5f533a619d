"""Trim bench: search on transistors, then the self-measurement at the converged codes"""

import os
import time
from pathlib import Path

from . import channel, command, measure, search
from .levers import LEVERS


def trim(folder, report=print):
    started = time.process_time()

    def took():
        return f"{time.process_time() - started:.0f} CPU-s"

    device = channel.Channel(folder)
    reset = [search.RESET_CODE] * 4

    # x through the bypass, and the untrimmed path
    x_volts, dac_volts, refp, refn = device.levels(reset)
    x = measure.digitize(x_volts)
    report(f"x read through the bypass, span {x_volts[-1] - x_volts[0]:.5f} V, {took()}")
    before, refp, refn = device.through_path(reset)
    gain_before, offset_before = measure.gain_offset(measure.ideal_levels(refp, refn), before)
    report(f"before trim: gain error {gain_before:+.4f} %, offset {offset_before:+.4f} mV, {took()}")
    report(f"buffer alone matches the whole path within {device.same_sample(reset, before):.2f} uV")

    # search on buffer sweeps
    def measure_codes(codes):
        return x, measure.digitize(device.transfer(codes))

    def log(number, signs, state):
        report(f"iteration {number:2d}: signs {signs} codes {state.codes} steps {state.steps}")

    state = search.run(measure_codes, LEVERS, log=log)
    if state.cycle:
        first, period = state.cycle
        report(f"the state after iteration {first + period} repeats the one after iteration {first}, so iterations "
               f"up to {search.ITERATIONS} repeat that cycle of {period} without new sweeps")
    report(f"search: {device.sweeps} sweeps, {took()}")

    # self-measurement at the converged codes
    after, refp, refn = device.through_path(state.codes)
    gain_after, offset_after = measure.gain_offset(measure.ideal_levels(refp, refn), after)
    report(f"after trim: gain error {gain_after:+.4f} %, offset {offset_after:+.4f} mV, {device.sweeps} sweeps, {took()}")
    return {
        "gain_error_pct": abs(gain_after),
        "offset_mv": abs(offset_after),
        "iterations": search.settled_at(state.history),
        "done": int(state.done),
        "gain_error_signed_pct": gain_after,
        "offset_signed_mv": offset_after,
        "gain_error_before_pct": abs(gain_before),
        "offset_before_mv": abs(offset_before),
        "gain_before": 1 + gain_before / 100,
        "dac_span_error_pct": abs(measure.span_error_pct(dac_volts, refp, refn)),
        **{f"code_{name}": code for name, code in zip(channel.LEVERS, state.codes)},
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for name, value in trim(folder, report=lambda text: print(text, flush=True)).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    command.run(main, "trim")
