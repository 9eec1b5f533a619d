"""The channel model in Icarus: the search bench and the thru bench"""

import os
import shutil
import subprocess
from pathlib import Path

import numpy as np

from . import channel, measure, search

MODEL = channel.ROOT / "model"
SOURCES = [MODEL / "kenthal_channel.sv", MODEL / "digitizer.sv"]
LEVELS = channel.CODES


class ModelError(RuntimeError):
    """Icarus could not build or run a bench of the model."""


def children_cpu():
    """CPU seconds of every finished child process, Icarus included."""
    times = os.times()
    return times.children_user + times.children_system


def compile_bench(folder, top, sources, defines=(), parameters=()):
    """Build one bench against the parameters written into folder."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise ModelError(f"{tool} is not installed, so the model cannot run")
    if not (Path(folder) / "kenthal_parameters.svh").exists():
        raise ModelError(f"{folder} holds no kenthal_parameters.svh")
    output = Path(folder).resolve() / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-o", str(output), "-s", top, "-I", str(folder),
               *[f"-D{define}" for define in defines], *[f"-P{top}.{name}" for name in parameters], *map(str, sources)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode or not output.exists():
        raise ModelError(f"iverilog failed on {top}: {(done.stdout + done.stderr).strip()[:800]}")
    return output


class BridgeSearch:
    """search.py driving the model through model/search_bridge.sv, one line per iteration each way."""

    def __init__(self, folder, settle_cycles=None):
        self.folder = Path(folder).resolve()
        settle = () if settle_cycles is None else (f"SETTLE_CYCLES={settle_cycles}",)
        program = compile_bench(folder, "search_bench", [*SOURCES, MODEL / "search_bridge.sv", MODEL / "search_bench.sv"],
                                parameters=settle)
        self.record = self.folder / "search_record.txt"
        self.log = open(self.folder / "search_bench.log", "w")
        self.process = subprocess.Popen(["vvp", "-n", str(program), f"+record={self.record}"], cwd=folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1)

    def measure(self, codes):
        self.process.stdin.write("codes " + " ".join(str(int(code)) for code in codes) + "\n")
        self.process.stdin.flush()
        for line in self.process.stdout:
            self.log.write(line)
            if line.startswith("readings"):
                values = [int(word) for word in line.split()[1:]]
                if len(values) != 2 * LEVELS:
                    raise ModelError(f"the bridge sent {len(values)} readings")
                return np.array(values[:LEVELS]), np.array(values[LEVELS:])
        self.close()
        raise ModelError(f"the model stopped before it gave readings, see {self.log.name}")

    def close(self):
        if self.log.closed:
            return
        if self.process.poll() is None:
            try:
                self.process.stdin.write("end\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
        rest, _ = self.process.communicate(timeout=60)
        self.log.write(rest or "")
        self.log.close()
        if self.process.returncode:
            raise ModelError(f"the search bench exited with {self.process.returncode}, see {self.log.name}")


def bridge_levels(folder, codes, settle_cycles):
    """The levels that one iteration of the bridge converts at these codes with waits of settle_cycles."""
    bridge = BridgeSearch(folder, settle_cycles)
    try:
        bridge.measure(codes)
    finally:
        bridge.close()
    _, _, _, levels = read_record(bridge.record)
    return levels[0]


def run_search(folder, levers, log=None):
    """search.py on the model. Returns its state and the readings of every iteration."""
    bridge = BridgeSearch(folder)
    readings = []

    def measure_codes(codes):
        found = bridge.measure(codes)
        readings.append(found)
        return found

    try:
        state = search.run(measure_codes, levers, log=log)
    finally:
        bridge.close()
    return state, readings


def read_record(path):
    """Readings, the levels they were converted from, codes after each update and the done flag, per iteration."""
    path = Path(path)
    if not path.exists():
        raise ModelError(f"{path} is missing: the search bench wrote no record")
    readings, updates, done = {}, [], []
    for line in path.read_text().splitlines():
        words = line.split()
        try:
            if words[:1] == ["reading"] and len(words) == 6:
                iteration, bypass, level, code = map(int, words[1:5])
                readings.setdefault(iteration, ({}, {}))[0 if bypass else 1][level] = (code, float(words[5]))
                continue
            if words[:1] == ["update"] and len(words) == 7:
                updates.append([int(word) for word in words[2:6]])
                done.append(int(words[6]))
                continue
        except ValueError:
            pass
        if words:
            raise ModelError(f"{path}: cannot read the line '{line}'")
    found, levels = [], []
    for iteration in range(len(updates)):
        phases = readings.get(iteration, ({}, {}))
        if any(sorted(phase) != list(range(LEVELS)) for phase in phases):
            raise ModelError(f"{path}: iteration {iteration + 1} lacks readings")
        found.append(tuple(np.array([phase[level][0] for level in range(LEVELS)]) for phase in phases))
        levels.append(tuple(np.array([phase[level][1] for level in range(LEVELS)]) for phase in phases))
    return found, updates, done, levels


def run_logic(folder, logic_source, iterations=search.ITERATIONS, settle_cycles=None):
    """The calibration logic around the model for a number of iterations, and its record."""
    settle = () if settle_cycles is None else (f"SETTLE_CYCLES={settle_cycles}",)
    program = compile_bench(folder, "search_bench", [*SOURCES, Path(logic_source), MODEL / "search_bench.sv"],
                            defines=("KENTHAL_LOGIC",), parameters=(f"ITERATIONS={iterations}", *settle))
    record = Path(folder).resolve() / "search_record.txt"
    done = subprocess.run(["vvp", "-n", str(program), f"+record={record}"], cwd=folder, capture_output=True, text=True)
    (Path(folder) / "search_bench.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise ModelError(f"the logic's search bench exited with {done.returncode}")
    return read_record(record)


def differences(readings, updates, levers):
    """Iterations at which search.py, fed the same readings, reaches other codes than the logic."""
    if len(readings) != len(updates):
        raise ModelError(f"{len(readings)} iterations of readings against {len(updates)} updates")
    state = search.State()
    count = 0
    for (x, y), codes in zip(readings, updates):
        found = search.estimate(x, y, levers)
        search.update(state, [found.gain, found.offset, found.odd, found.even], levers)
        count += state.codes != list(codes)
    return count


def run_thru(folder, codes, cycles=None, output="thru_model.txt"):
    """The model's 64 held samples of a coherent sine at these codes, near Nyquist unless cycles is given."""
    program = compile_bench(folder, "thru_bench", [*SOURCES, MODEL / "thru_bench.sv"])
    output = Path(folder).resolve() / output
    levers = [f"+{lever}={int(code)}" for lever, code in zip(channel.LEVERS, codes)]
    tone = [] if cycles is None else [f"+cycles={int(cycles)}"]
    output.unlink(missing_ok=True)
    done = subprocess.run(["vvp", "-n", str(program), *levers, *tone, f"+samples={output}"], cwd=folder,
                          capture_output=True, text=True)
    (Path(folder) / "thru_bench.log").write_text(done.stdout + done.stderr)
    if done.returncode or not output.exists():
        raise ModelError(f"the model's thru bench failed, see {Path(folder) / 'thru_bench.log'}")
    return read_samples(output)


def read_samples(path):
    """outp - outn of the 64 held samples that the model's thru bench wrote."""
    table = measure.read_table(path, "the model's thru bench wrote no samples")
    if table.shape != (64, 2):
        raise measure.MeasurementError(f"{path} holds {table.shape} values, not 64 pairs")
    return table[:, 0] - table[:, 1]
