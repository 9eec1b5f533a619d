"""Lever map of the buffer: static transfer against the four tail currents"""

import dataclasses

import numpy as np

from . import channel, measure

LEVERS = channel.LEVERS
BITS = channel.BITS
NODES = (0, 64, 128, 192, 255)
PAIRS = ((0, 1), (2, 3))
CORNERS = ((0, 0), (255, 0), (0, 255), (255, 255))
NEAR = 8


def tail_current(fixed, units, code):
    """Fixed part of a tail plus its enabled units."""
    return fixed + sum(unit for bit, unit in enumerate(units) if int(code) >> bit & 1)


def units_from_sweep(current):
    """Unit currents of one array from its currents at codes 128, 127 and 127 less each lower bit.

    Every lower bit is taken against code 127, so all of them see one operating point, and the
    top bit is what makes the step from 127 to 128 come out as measured. Units taken each from
    code 0 carry the array's compression into their values and show steps that are not there.
    """
    current = np.asarray(current, dtype=float)
    if current.shape != (BITS + 1,) or not np.all(np.isfinite(current)):
        raise measure.MeasurementError(f"a unit sweep needs {BITS + 1} finite currents, got {current.shape}")
    lower = current[1] - current[2:]
    units = np.append(lower, current[0] - current[1] + lower.sum())
    if not np.all(units > 0):
        raise measure.MeasurementError(f"a tail unit does not add current: {units}")
    return units


def step_error_lsb(units):
    """Largest difference of one code step from the mean step, in mean steps, over codes 0 to 255."""
    units = np.asarray(units, dtype=float)
    codes = np.arange(2 ** BITS)
    current = np.array([tail_current(0.0, units, code) for code in codes])
    mean = (current[-1] - current[0]) / (codes.size - 1)
    if not mean > 0:
        raise measure.MeasurementError("the array's current does not rise with its code")
    return float(np.max(np.abs(np.diff(current) / mean - 1)))


def quadratic(nodes, values, target):
    """Quadratic through the three nodes around target, the outer ones at either end.

    values holds one row per node, so each column (DAC level) is interpolated alike.
    """
    nodes = np.asarray(nodes, dtype=float)
    nearest = int(np.argmin(np.abs(nodes - target)))
    first = min(max(nearest - 1, 0), nodes.size - 3)
    a, b, c = nodes[first:first + 3]
    weights = ((target - b) * (target - c) / ((a - b) * (a - c)),
               (target - a) * (target - c) / ((b - a) * (b - c)),
               (target - a) * (target - b) / ((c - a) * (c - b)))
    return sum(weight * values[first + k] for k, weight in enumerate(weights))


@dataclasses.dataclass
class LeverMap:
    """y at the 64 DAC levels as base, plus one term per lever, two cross terms and a correction.

    y(c) = base + sum_k L_k(I_k) + sum_pairs d_m d_n q(d_m, d_n) + e0 + sum_k g_k (I_k - I_k*)

    L_k is interpolated quadratically in the tail current I_k between its tabulated codes, the
    cross term of each pair is d_m d_n times a bilinear interpolation q of its four corner values
    (d = I - I at the base codes), and e0 and g_k come from transistor sweeps near the converged
    codes in later rounds.
    """

    base_codes: list
    base: np.ndarray
    fixed: np.ndarray
    units: np.ndarray
    nodes: list = dataclasses.field(default_factory=lambda: [[] for _ in LEVERS])
    corners: list = dataclasses.field(default_factory=lambda: [None, None])
    offset: np.ndarray = None
    gradient: np.ndarray = None
    anchor: np.ndarray = None

    def current(self, lever, code):
        return tail_current(self.fixed[lever], self.units[lever], code)

    def currents(self, codes):
        return np.array([self.current(lever, code) for lever, code in enumerate(codes)])

    def delta(self, lever, code):
        return self.current(lever, code) - self.current(lever, self.base_codes[lever])

    def lever_term(self, lever, code):
        nodes = sorted(self.nodes[lever], key=lambda node: node[0])
        if len(nodes) < 3:
            raise measure.MeasurementError(f"lever {LEVERS[lever]} has {len(nodes)} tabulated codes, fewer than 3")
        currents = [self.current(lever, node_code) for node_code, _ in nodes]
        return quadratic(currents, np.array([table for _, table in nodes]), self.current(lever, code))

    def cross_term(self, pair, codes):
        first, second = PAIRS[pair]
        low = (self.delta(first, 0), self.delta(second, 0))
        high = (self.delta(first, 255), self.delta(second, 255))
        across = (self.delta(first, codes[first]) - low[0]) / (high[0] - low[0])
        along = (self.delta(second, codes[second]) - low[1]) / (high[1] - low[1])
        q00, q10, q01, q11 = self.corners[pair]
        q = q00 * (1 - across) * (1 - along) + q10 * across * (1 - along) + q01 * (1 - across) * along + q11 * across * along
        return self.delta(first, codes[first]) * self.delta(second, codes[second]) * q

    def transfer(self, codes, corrected=True):
        y = self.base + sum(self.lever_term(lever, code) for lever, code in enumerate(codes))
        y = y + sum(self.cross_term(pair, codes) for pair in range(len(PAIRS)))
        if corrected and self.offset is not None:
            y = y + self.offset + (self.currents(codes) - self.anchor) @ self.gradient
        return y

    def add_corners(self, pair, sweeps):
        """Corner values q of one pair from its four corner sweeps, in the order of CORNERS."""
        first, second = PAIRS[pair]
        found = []
        for (code_first, code_second), y in zip(CORNERS, sweeps):
            codes = list(self.base_codes)
            codes[first], codes[second] = code_first, code_second
            residual = y - self.base - self.lever_term(first, code_first) - self.lever_term(second, code_second)
            product = self.delta(first, code_first) * self.delta(second, code_second)
            if product == 0:
                raise measure.MeasurementError(f"corner {code_first, code_second} of pair {pair} sits on the base")
            found.append(residual / product)
        self.corners[pair] = found

    def correct(self, codes, measured, slopes):
        """Match the transistors at the converged codes, and their slopes along the levers swept there.

        slopes maps a lever to (low code, high code, y low, y high) of two sweeps around the
        converged codes. A lever without new sweeps keeps its last gradient.
        """
        if self.gradient is None:
            self.gradient = np.zeros((len(LEVERS), self.base.size))
        model = self.transfer(codes, corrected=False)
        for lever, (low, high, y_low, y_high) in slopes.items():
            at_low, at_high = list(codes), list(codes)
            at_low[lever], at_high[lever] = low, high
            span = self.current(lever, high) - self.current(lever, low)
            model_slope = (self.transfer(at_high, corrected=False) - self.transfer(at_low, corrected=False)) / span
            self.gradient[lever] = (y_high - y_low) / span - model_slope
        self.anchor = self.currents(codes)
        self.offset = measured - model


def near_codes(code):
    """Two codes around a converged code, NEAR apart each way, kept inside the range."""
    low, high = max(0, code - NEAR), min(255, code + NEAR)
    return low, high


def sweep_plan(base_codes=(128,) * 4):
    """Codes of the first lever map: the base, four more codes per lever, four corners per pair."""
    plan = [list(base_codes)]
    for lever in range(len(LEVERS)):
        for code in NODES:
            if code != base_codes[lever]:
                codes = list(base_codes)
                codes[lever] = code
                plan.append(codes)
    for first, second in PAIRS:
        for code_first, code_second in CORNERS:
            codes = list(base_codes)
            codes[first], codes[second] = code_first, code_second
            plan.append(codes)
    return plan


def build(base_codes, fixed, units, sweeps):
    """A lever map from the sweeps of sweep_plan, given as {tuple(codes): y}."""
    base_codes = list(base_codes)
    try:
        found = LeverMap(base_codes, np.asarray(sweeps[tuple(base_codes)], dtype=float),
                         np.asarray(fixed, dtype=float), np.asarray(units, dtype=float))
        for lever in range(len(LEVERS)):
            for code in NODES:
                codes = list(base_codes)
                codes[lever] = code
                found.nodes[lever].append((code, np.asarray(sweeps[tuple(codes)]) - found.base))
        for pair, (first, second) in enumerate(PAIRS):
            corner_sweeps = []
            for code_first, code_second in CORNERS:
                codes = list(base_codes)
                codes[first], codes[second] = code_first, code_second
                corner_sweeps.append(np.asarray(sweeps[tuple(codes)], dtype=float))
            found.add_corners(pair, corner_sweeps)
    except KeyError as missing:
        raise measure.MeasurementError(f"the lever map has no sweep at codes {missing}") from None
    return found
