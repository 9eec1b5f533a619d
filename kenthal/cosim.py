"""Mixed-signal run: the calibration logic drives the transistor channel through one self-measurement"""

import os
import re
import subprocess
import time
from pathlib import Path

import numpy as np

from . import channel, command, icarus, measure, ngspice, search
from .levers import LEVERS

ROOT = channel.ROOT
CLOCK = 10e-9
READINGS = 2 * channel.CODES
ESTIMATE_CYCLES = 2000
CONVERSION_CYCLES = measure.BITS + 1
LEAD_CYCLES = 20
MAX_STEP = 20e-9
EDGE = 100e-12

READING = re.compile(r"^cosim reading (\d+) ([01]) (\d+) (-?\d+)\s*$", re.MULTILINE)
UPDATE = re.compile(r"^cosim update (\d+) (\d+) (\d+) (\d+) (\d+) ([01])\s*$", re.MULTILINE)
SETTLE = re.compile(r"parameter\s+integer\s+SETTLE_CYCLES\s*=\s*(\d+)")


def settle_cycles(source):
    """The logic's default wait, read from its source."""
    found = SETTLE.findall(Path(source).read_text())
    if len(found) != 1:
        raise ValueError(f"{source} declares SETTLE_CYCLES {len(found)} times")
    return int(found[0])


def run_length(settle):
    """Simulated time for reset, 128 readings with their waits, and the estimates up to the first update."""
    return (LEAD_CYCLES + READINGS * (settle + CONVERSION_CYCLES + 2) + ESTIMATE_CYCLES) * CLOCK


def parse(text):
    """Readings as (seconds, bypass, dac, code) and updates as (seconds, codes, done) from the logic's reports."""
    readings = [(int(t) * 1e-12, int(b), int(d), int(c)) for t, b, d, c in READING.findall(text)]
    updates = [(int(found[0]) * 1e-12, [int(code) for code in found[1:5]], int(found[5])) for found in UPDATE.findall(text)]
    if len(readings) < READINGS:
        raise measure.MeasurementError(f"the logic took {len(readings)} readings, not {READINGS}")
    if not updates:
        raise measure.MeasurementError("the logic reported no update of its codes")
    return readings[:READINGS], updates[0]


def split(readings):
    """x and y codes in DAC order, with the instants at which they were taken."""
    x = [entry for entry in readings if entry[1] == 1]
    y = [entry for entry in readings if entry[1] == 0]
    for name, phase in (("x", x), ("y", y)):
        if [entry[2] for entry in phase] != list(range(channel.CODES)):
            raise measure.MeasurementError(f"the {name} readings are not DAC codes 0 to {channel.CODES - 1} in order")
    return x, y


def reference_codes(x, y):
    """Codes after one update of kenthal/search.py from reset on the same readings."""
    found = search.estimate(x, y, LEVERS)
    state = search.update(search.State(), [found.gain, found.offset, found.odd, found.even], LEVERS)
    return state.codes


def errors_uv(instants, trace_time, trace, settled):
    """Largest difference in uV between the transient at each reading's instant and the settled level."""
    if trace_time.size < 2 or np.any(np.diff(trace_time) < 0) or trace_time[-1] <= trace_time[0]:
        raise measure.MeasurementError("the transient's time axis is empty or runs backwards")

    # keep the last of the points that an event iteration writes at one instant
    last = np.append(np.diff(trace_time) > 0, True)
    trace_time, trace = trace_time[last], trace[last]
    if np.max(instants) > trace_time[-1] or np.min(instants) < trace_time[0]:
        raise measure.MeasurementError("a reading lies after the end of the transient")
    return float(np.max(np.abs(np.interp(instants, trace_time, trace) - settled))) * 1e6


def deck_lines(volts, vvp, stop, data):
    """The whole channel in calibration, its pins driven by the logic through bridges with real edges."""
    bits = lambda name, count: " ".join(f"{name}{bit}" for bit in reversed(range(count)))
    weights = "+".join(f"{2 ** bit}*v(trial_{bit})/{volts}" for bit in range(measure.BITS))
    outputs = " ".join(bits(f"d{lever}_", channel.BITS) for lever in channel.LEVERS)
    driven = [f"{lever}_{bit}" for lever in channel.LEVERS for bit in range(channel.BITS)]
    driven += [f"dac_{bit}" for bit in range(6)] + ["cal", "bypass"]
    high = [pin for pin in driven if pin.endswith("_7") or pin.startswith("dac_")]
    low = [pin for pin in driven if pin not in high]
    high_pins, low_pins = " ".join(high), " ".join(low)
    high, low = " ".join(f"d{pin}" for pin in high), " ".join(f"d{pin}" for pin in low)
    return [
        f"vdd vdd 0 {volts}",
        f"vrefp refpsrc 0 {channel.REFP}", f"vrefn refnsrc 0 {channel.REFN}",
        "rrefp refpsrc refp 50", "rrefn refnsrc refn 50",
        f"vinp sinp 0 {channel.VCM}", f"vinn sinn 0 {channel.VCM}", "rinp sinp inp 50", "rinn sinn inn 50",
        # clock held in track: the hold nodes follow the input in normal mode, and cal turns the switches off
        f"vclk clk 0 {volts}",
        f"vreset resetsrc 0 pwl(0 0 {LEAD_CYCLES * CLOCK / 2:.4e} 0 {LEAD_CYCLES * CLOCK / 2 + EDGE:.4e} {volts})",

        # bench digitizer: a comparator against the trial level of the logic side's successive approximation
        f"bref reference 0 v={measure.LSB:.10e}*({weights}-{2 ** (measure.BITS - 1) + 0.5})",
        "areset [resetsrc] [drst] logic_input",
        f".model logic_input adc_bridge in_low={volts / 2} in_high={volts / 2}",
        "bcompare difference 0 v=v(outp,outn)-v(reference)",
        "acompare [difference] [dabove] comparator",
        ".model comparator adc_bridge in_low=0 in_high=0",
        f"atrial [{bits('dtrial_', measure.BITS)}] [{bits('trial_', measure.BITS)}] pin_driver",

        # the logic, and bridges to the channel's control pins
        f"alogic [drst dabove] [{bits('dtrial_', measure.BITS)} {outputs} {bits('ddac_', 6)} dcal dbypass ddone] kenthal_logic",
        f'.model kenthal_logic d_cosim simulation="ivlng" sim_args=["{vvp}"]',
        # the pins that are high in reset take their inverted change, so that all-zero outputs give the reset state
        f"adrive [{low}] [{low_pins}] pin_driver",
        f"adriveinverted [{high}] [{high_pins}] pin_inverted",
        f".model pin_driver dac_bridge out_low=0 out_high={volts} t_rise={EDGE} t_fall={EDGE}",
        f".model pin_inverted dac_bridge out_low={volts} out_high=0 t_rise={EDGE} t_fall={EDGE}",

        f"xchannel inp inn outp outn clk cal bypass refp refn {' '.join(f'dac_{bit}' for bit in range(6))} "
        f"{channel.tail_ports()} vdd 0 kenthal_channel",
        *channel.LOADS, channel.PATH_OPTIONS,
        ".control",
        f"tran {MAX_STEP} {stop:.6e} 0 {MAX_STEP}",
        f"wrdata {data} v(outp)-v(outn)",
        "quit",
        ".endc",
    ]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    started, children = time.process_time(), icarus.children_cpu()

    # settled levels at reset codes from DC sweeps of the same channel
    device = channel.Channel(folder)
    reset = [channel.RESET_CODE] * 4
    x_settled = device.levels(reset)[0]
    y_settled = device.through_path(reset)[0]

    # compile the logic and run it in the channel
    settle = settle_cycles(ROOT / "rtl/kenthal_cal.sv")
    vvp = folder / "kenthal_cosim.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "kenthal_cosim",
                               str(ROOT / "tb/kenthal_cosim.sv"), str(ROOT / "rtl/kenthal_cal.sv")],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise OSError(f"iverilog failed:\n{compiled.stderr}")
    data = folder / "cosim_trace.txt"
    stop = run_length(settle)
    deck = channel.write_deck(folder, "cosim", deck_lines(device.volts, vvp, stop, data))
    print(f"cosim: {stop * 1e6:.1f} us of the whole channel with the logic's wait of {settle} cycles", flush=True)
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    text = run.stdout + run.stderr
    (folder / "cosim.log").write_text(text)
    failed = ngspice.error_lines(text.splitlines())
    if run.returncode != 0 or failed:
        first = text.splitlines()[failed[0]] if failed else f"exit status {run.returncode}"
        raise ngspice.SimulationError(f"the mixed-signal run failed: {first}")

    # compare each reading with the settled level at its code
    readings, (updated_at, codes, done) = parse(text)
    x, y = split(readings)
    trace = measure.read_table(data, "the mixed-signal run wrote no waveform")
    if trace.shape[1] < 2:
        raise measure.MeasurementError(f"{data} holds no time and voltage columns")
    # judge each level where the conversion starts, its first comparison
    started_at = CONVERSION_CYCLES * CLOCK
    x_error = errors_uv(np.array([entry[0] for entry in x]) - started_at, trace[:, 0], trace[:, 1], x_settled)
    y_error = errors_uv(np.array([entry[0] for entry in y]) - started_at, trace[:, 0], trace[:, 1], y_settled)
    x_codes = np.array([entry[3] for entry in x])
    y_codes = np.array([entry[3] for entry in y])
    x_steps = int(np.max(np.abs(x_codes - measure.digitize(x_settled))))
    y_steps = int(np.max(np.abs(y_codes - measure.digitize(y_settled))))
    reference = reference_codes(x_codes, y_codes)
    figures = {
        "settle_cycles": settle,
        "x_error_uv": x_error,
        "y_error_uv": y_error,
        "x_code_error_lsb": x_steps,
        "y_code_error_lsb": y_steps,
        "update_us": updated_at * 1e6,
        "codes_differ": int(list(codes) != list(reference)),
        "cpu_s": time.process_time() - started + icarus.children_cpu() - children,
    }
    print(f"cosim: the logic updated to {codes} at {updated_at * 1e6:.2f} us, kenthal/search.py on its readings to {reference}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    command.run(main, "cosim")
