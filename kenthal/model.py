"""Parameters of the real-number model from block simulations of one corner and sample"""

import dataclasses
import os
import re
from pathlib import Path

import numpy as np

from . import channel, levermap, measure, sampler, settle, settling

LEVERS = channel.LEVERS
TAU_INDICES = (0, (channel.CODES - 1) / 2, channel.CODES - 1)
MOST_NODES = 16


SCALE = {"u": 1.0, "n": 1e-3, "m": 1e3, "": 1e6}
TAIL_DRAINS = {"s1": "p1", "s2": "p2", "s3": "p3", "s4": "p4"}


def _microns(value):
    number, suffix = re.fullmatch(r"([\d.eE+-]+?)([unm]?)", value).groups()
    return float(number) * SCALE[suffix]


def fixed_widths(netlist_text):
    """Width in um of the fixed device of each tail array, from the buffer's tail_array instances in a
    schematic netlist, or from the devices between s1 to s4 and vss gated by vbmon or vbxon in an
    extracted one. None when the netlist has neither."""
    text = re.sub(r"\n\+", " ", netlist_text)
    widths = {}
    defaults = re.search(r"(?im)^\.subckt\s+tail_array\b(.*)$", text)
    if defaults:
        parameters = dict(re.findall(r"(\w+)=([\d.eE+-]+)", defaults[1]))
        for line in re.findall(r"(?im)^x\S*\s.*\btail_array\b.*$", text):
            nodes = line.split()
            if len(nodes) < 5 or not re.fullmatch(r"p[1-4]_0", nodes[4].lower()):
                continue
            values = dict(parameters, **dict(re.findall(r"(\w+)=([\d.eE+-]+)", line)))
            widths[nodes[4].lower()[:2]] = float(values["unit_width"]) * float(values["fixed_units"])
    else:
        for line in re.findall(r"(?im)^x\S*\s+s[1-4]\s+vb[mx]on\s+vss\s+vss\s.*$", text):
            values = dict(re.findall(r"(\w+)=([\d.eE+-]+[unm]?)\b", line))
            lever = TAIL_DRAINS[line.split()[1].lower()]
            widths[lever] = widths.get(lever, 0.0) + _microns(values["w"]) * float(values.get("m", 1))
    return [widths[lever] for lever in LEVERS] if set(widths) == set(LEVERS) else None


def tail_arrays(device, codes, report=print):
    """Unit currents of each array and its fixed part, from one unit sweep per lever, the others at codes.

    The supply sees only the sum of the fixed parts, which is split in the ratio of the fixed
    devices' widths. A constant error in a fixed part moves that lever's axis alone, and the
    quadratic interpolation along it does not depend on where the axis starts.
    """
    sweeps = [device.tail_currents(lever, codes) for lever in LEVERS]
    units = np.array([levermap.units_from_sweep(sweep) for sweep in sweeps])
    enabled = [levermap.tail_current(0.0, units[lever], code) for lever, code in enumerate(codes)]
    top = [levermap.tail_current(0.0, units[lever], channel.unit_codes()[0]) for lever in range(len(LEVERS))]
    total = np.mean([sweep[0] - top[lever] + enabled[lever] for lever, sweep in enumerate(sweeps)]) - sum(enabled)
    widths = fixed_widths(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    if widths is None:
        report("the netlist names no tail_array instances, so the fixed parts are split as the unit currents")
        widths = units.sum(axis=1)
    fixed = total * np.array(widths) / np.sum(widths)
    return fixed, units


@dataclasses.dataclass
class Parameters:
    """Everything the model reads, in volts, amperes and seconds."""

    hold_levels: np.ndarray       # 2 x 64, settled hold nodes in calibration
    bypass_levels: np.ndarray     # 2 x 64, pins in bypass
    lever_map: levermap.LeverMap
    common: np.ndarray            # output common mode at the base codes
    output_levels: np.ndarray     # y at the output time constants
    output_taus: np.ndarray
    timing: settling.Settling
    common_slope: np.ndarray = None
    switches: sampler.Side = None
    events: list = None           # settle-bench results that the timing was fitted from

    @property
    def axis(self):
        return self.hold_levels[0] - self.hold_levels[1]

    @property
    def table_common(self):
        return float(np.mean(self.hold_levels.sum(axis=0) / 2))


def lever_sweeps(device, plan, report=print):
    """outp and outn of one buffer sweep at each code set of the plan."""
    sweeps = {}
    for codes in plan:
        if tuple(codes) not in sweeps:
            sweeps[tuple(codes)] = device.buffer_sweep(codes)
    report(f"lever map: {len(sweeps)} buffer sweeps")
    return sweeps


def characterise(device, reset, report=print):
    """Lever map, tail arrays, output time constants and settling at this corner and sample.

    The hold levels of a path sweep at reset codes must have been recorded on the device.
    """
    fixed, units = tail_arrays(device, reset, report)
    sweeps = lever_sweeps(device, levermap.sweep_plan(reset), report)
    lever_map = levermap.build(reset, fixed, units, {codes: p - n for codes, (p, n) in sweeps.items()})
    positive, negative = sweeps[tuple(reset)]
    common = (positive + negative) / 2
    taus = device.output_time_constants(reset, TAU_INDICES)
    levels = np.interp(TAU_INDICES, np.arange(channel.CODES), positive - negative)
    events = settle.measured(device, reset, settle.MODEL, report)
    found = settling.fit(events)
    report(f"sequence: {', '.join(f'{result.kind} into {result.after} {1e9 * result.settle:.0f} ns' for result in events)}")
    report(f"settling: {found.describe()}, output {1e12 * taus.min():.1f} to {1e12 * taus.max():.1f} ps")
    return Parameters(np.array(device.hold_levels), np.array(device.bypass_levels), lever_map, common, levels, taus,
                      found, events=events)


def add_sampler(parameters, device, codes, report=print):
    """Fit the switches at these codes, and the buffer's transfer at the hold common mode they leave."""
    record = sampler.run(device, codes)
    side, error = sampler.fit(record)
    report(f"sampler: track {1e12 * side.tau:.1f} ps, instant {1e12 * side.instant[0]:.1f} ps, pedestal "
           f"{1e3 * side.pedestal[0]:.2f} mV, differential fit error {1e6 * error:.1f} uV rms at the strobe")
    shift = side.pedestal[0]
    parameters.common_slope = (device.transfer(codes, shift) - device.transfer(codes)) / shift
    parameters.switches = side


def static_output(parameters, codes, held_p, held_n):
    """y of the model for settled hold levels, as kenthal_channel.sv computes it."""
    table = parameters.lever_map.transfer(codes)
    level = held_p - held_n
    y = at_level(parameters.axis, table, level)
    if parameters.common_slope is not None:
        y = y + ((held_p + held_n) / 2 - parameters.table_common) * at_level(parameters.axis, parameters.common_slope,
                                                                              level)
    return y


def settled_readings(parameters, codes):
    """x and y that the model reads at these codes once every node has settled."""
    x = parameters.bypass_levels[0] - parameters.bypass_levels[1]
    y = np.array([static_output(parameters, codes, held_p, held_n) for held_p, held_n in parameters.hold_levels.T])
    return x, y


def at_level(axis, table, level):
    """Cubic through the four table levels around a level."""
    first = int(np.searchsorted(axis, level, side="right")) - 2
    first = min(max(first, 0), axis.size - 4)
    points = axis[first:first + 4]
    value = 0.0
    for k in range(4):
        others = np.delete(points, k)
        value += np.prod((level - others) / (points[k] - others)) * table[first + k]
    return value


def _real(value):
    return repr(float(value))


def include_text(parameters, title):
    """SystemVerilog statements that load the parameters into kenthal_channel.sv."""
    found = parameters.lever_map
    lines = [f"// {title}", "// Written by kenthal.model from this run's block simulations; never committed."]

    def put(name, values):
        for index, value in np.ndenumerate(np.asarray(values, dtype=float)):
            lines.append(f"{name}{''.join(f'[{k}]' for k in index)} = {_real(value)};")

    put("axis", parameters.axis)
    put("hold_level", parameters.hold_levels)
    put("bypass_level", parameters.bypass_levels)
    put("base", found.base)
    put("common", parameters.common)
    put("common_slope", parameters.common_slope if parameters.common_slope is not None else np.zeros(found.base.size))
    lines.append(f"table_common = {_real(parameters.table_common)};")
    for lever in range(len(LEVERS)):
        lines.append(f"base_code[{lever}] = {int(found.base_codes[lever])};")
    put("fixed_current", found.fixed)
    put("unit_current", found.units)
    for lever, nodes in enumerate(found.nodes):
        if not 3 <= len(nodes) <= MOST_NODES:
            raise measure.MeasurementError(f"lever {LEVERS[lever]} has {len(nodes)} tabulated codes")
        nodes = sorted(nodes, key=lambda node: found.current(lever, node[0]))
        lines.append(f"node_count[{lever}] = {len(nodes)};")
        for index, (code, table) in enumerate(nodes):
            lines.append(f"node_code[{lever}][{index}] = {int(code)};")
            put(f"node_table[{lever}][{index}]", table)
    for pair, corners in enumerate(found.corners):
        for index, values in enumerate(corners):
            put(f"corner[{pair}][{index}]", values)
    put("offset", found.offset if found.offset is not None else np.zeros(found.base.size))
    put("gradient", found.gradient if found.gradient is not None else np.zeros((len(LEVERS), found.base.size)))
    put("anchor", found.anchor if found.anchor is not None else np.zeros(len(LEVERS)))
    order = np.argsort(parameters.output_levels)
    put("output_level", parameters.output_levels[order])
    put("output_tau", parameters.output_taus[order])
    timing = parameters.timing
    for name, value in (("hold_tau_end", timing.hold_end), ("hold_tau_peak", timing.hold_peak),
                        ("bypass_tau_end", timing.bypass_end), ("bypass_tau_peak", timing.bypass_peak),
                        ("recharge_tau", timing.recharge), ("entry_tau", timing.entry)):
        lines.append(f"{name} = {_real(value)};")
    side = parameters.switches
    lines.append(f"sampler_known = {int(side is not None)};")
    if side is not None:
        lines.append(f"track_tau = {_real(side.tau)};")
        put("instant", side.instant)
        lines.append(f"instant_slope = {_real(side.slope)};")
        put("pedestal", side.pedestal)
        lines.append(f"feedthrough = {_real(side.feedthrough)};")
        lines.append(f"memory = {_real(side.memory)};")
    else:
        lines += ["track_tau = 1.0;", "instant_slope = 0.0;", "feedthrough = 0.0;", "memory = 0.0;"]
    return "\n".join(lines) + "\n"


def write_include(parameters, folder, title):
    path = Path(folder) / "kenthal_parameters.svh"
    path.write_text(include_text(parameters, title))
    return path
