"""Logic bench: the calibration logic on recorded search cases, against the search reference"""

import json
import os
import re
import subprocess
import time
from fractions import Fraction
from pathlib import Path

from . import command, search

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "kenthal_cal.sv"
BENCH = ROOT / "tb" / "kenthal_cal_tb.sv"
RESET_BENCH = ROOT / "tb" / "kenthal_cal_reset_tb.sv"
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^(\w+) = (-?\d+)$", re.MULTILINE)
SETTLE = re.compile(r"^\s*parameter integer SETTLE_CYCLES = (\d+),?$", re.MULTILINE)


def settle_cycles(path=RTL):
    """The default of SETTLE_CYCLES in the logic's source."""
    found = SETTLE.findall(Path(path).read_text())
    if len(found) != 1:
        raise ValueError(f"{path} sets SETTLE_CYCLES {len(found)} times")
    return int(found[0])


def load_case(path):
    """A recorded case and its lever polarities and dead zones."""
    case = json.loads(Path(path).read_text())
    for key in ("levers", "x", "sweeps"):
        if key not in case:
            raise ValueError(f"{path} has no {key}")
    if len(case["x"]) != 64:
        raise ValueError(f"{path} holds {len(case['x'])} x readings, not 64")
    levers = search.Levers(**{name: Fraction(value) if isinstance(value, str) else value
                              for name, value in case["levers"].items()})
    return case, levers


def reference(case, levers, iterations=search.ITERATIONS):
    """Codes and done after every iteration of the search reference on the case's readings."""
    def measure_codes(codes):
        key = ",".join(map(str, codes))
        if key not in case["sweeps"]:
            raise ValueError(f"the case holds no sweep at codes {key}")
        return case["x"], case["sweeps"][key]

    state = search.State()
    rows = []
    for _ in range(iterations):
        found = search.estimate(*measure_codes(state.codes), levers)
        search.update(state, [found.gain, found.offset, found.odd, found.even], levers)
        rows.append((list(state.codes), int(state.done)))

    # the reference's own run, which stops measuring on a repeated state, must agree
    short = search.run(measure_codes, levers, iterations=iterations)
    if short.history != [codes for codes, _ in rows] or short.done != bool(rows[-1][1]):
        raise ValueError("search.run and the step-by-step reference disagree")
    return rows


def trace_text(case, rows):
    """The case and the reference's codes as whitespace-separated integers for the bench."""
    lines = [f"{len(case['sweeps'])} {len(rows)}", " ".join(str(int(code)) for code in case["x"])]
    for key, codes in case["sweeps"].items():
        if len(codes) != 64:
            raise ValueError(f"sweep {key} holds {len(codes)} readings, not 64")
        lines.append(" ".join(key.split(",") + [str(int(code)) for code in codes]))
    for codes, done in rows:
        lines.append(" ".join(str(code) for code in codes + [done]))
    return "\n".join(lines) + "\n"


def parameters(levers):
    """Bench parameters for the lever polarities and the dead zones as numerator and denominator."""
    values = {
        "GAIN_POLARITY": levers.gain_polarity,
        "OFFSET_POLARITY": levers.offset_polarity,
        "ODD_POLARITY": levers.odd_polarity,
        "EVEN_POLARITY": levers.even_polarity,
    }
    for name in ("gain", "offset", "odd", "even"):
        zone = Fraction(getattr(levers, f"{name}_zone"))
        if zone < 0 or zone.denominator >= 2**56 or zone.numerator >= 2**56:
            raise ValueError(f"{name} zone {zone} is outside what the logic holds")
        values[f"{name.upper()}_ZONE_NUM"] = zone.numerator
        values[f"{name.upper()}_ZONE_DEN"] = zone.denominator
    return values


def figure(text, name):
    """The one value printed as 'name = N' in a bench log."""
    found = [int(value) for key, value in FIGURE.findall(text) if key == name]
    if len(found) != 1:
        raise ValueError(f"the bench printed {len(found)} values of {name}")
    return found[0]


def simulate(folder, top, sources, values, plusargs):
    """Compile a bench with Icarus and run it, returning its output."""
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / f"{top}.vvp"
    compile_line = ["iverilog", "-g2012", "-o", str(program), "-s", top]
    compile_line += [f"-P{top}.{name}={value}" for name, value in values.items()]
    compile_line += [str(source) for source in sources]
    compiled = subprocess.run(compile_line, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise OSError(f"iverilog failed on {top}:\n{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", str(program), *plusargs], capture_output=True, text=True, cwd=folder)
    (folder / f"{top}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "ERROR" in run.stdout:
        raise OSError(f"vvp failed on {top}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return run.stdout


def run_case(path, folder, report=print):
    """Replay one case with every hold and override step, returning the bench's failure count."""
    case, levers = load_case(path)
    rows = reference(case, levers)
    work = (folder / Path(path).stem).resolve()
    work.mkdir(parents=True, exist_ok=True)
    trace = work / "trace.txt"
    trace.write_text(trace_text(case, rows))
    output = simulate(work, "kenthal_cal_tb", [BENCH, RTL], parameters(levers), [f"+data={trace}", "+full"])
    for line in output.splitlines():
        if line.startswith(("iteration", "FAIL", "override", "freeze")):
            report(f"  {line}")
    return figure(output, "failures")


def run_reset(folder):
    """The reset test, returning its unknown outputs and its failed reset values."""
    output = simulate(folder / "reset", "kenthal_cal_reset_tb", [RESET_BENCH, RTL], {}, [])
    return figure(output, "reset_unknowns"), figure(output, "failures"), output


def main():
    started = time.process_time()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    cases = sorted(CASES.glob("search_*.json"))
    if not cases:
        raise ValueError(f"no search cases in {CASES}")

    failures = 0
    for path in cases:
        print(f"case {path.name}", flush=True)
        found = run_case(path, folder, report=lambda text: print(text, flush=True))
        print(f"case {path.name}: {found} failures", flush=True)
        failures += found

    unknowns, reset_failures, output = run_reset(folder)
    for line in output.splitlines():
        if line.startswith("FAIL"):
            print(f"  {line}")
    print(f"reset test: {unknowns} unknown output bits, {reset_failures} failures", flush=True)
    failures += reset_failures

    cpu = time.process_time() - started + sum(os.times()[2:4])
    print(f"logic bench took {cpu:.0f} CPU-s")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    command.run(main, "logic")
