"""Sign-driven search of the four tail codes"""

import dataclasses
from fractions import Fraction

CODE_MAX = 255
RESET_CODE = 128
FIRST_STEP = 32
ITERATIONS = 96
QUIET = 4


@dataclasses.dataclass(frozen=True)
class Levers:
    """How each code moves its estimate, as the circuit sets it, and the dead zone of each estimate.

    A polarity of +1 means that raising the lever raises the estimate.  The dead zones
    hold a code still once its estimate lies within half the effect of the smallest
    step, so that the floor step cannot toggle a code by 2 LSB forever.
    """

    gain_polarity: int = 1      # p1 + p2
    offset_polarity: int = 1    # p1 - p2
    odd_polarity: int = -1      # p3 + p4
    even_polarity: int = -1     # p4 - p3
    gain_zone: Fraction = Fraction(4, 10000)      # fraction of unity gain
    offset_zone: Fraction = Fraction(6)           # digitizer LSB
    odd_zone: Fraction = Fraction(0)              # cubic coefficient of the residual, per LSB squared
    even_zone: Fraction = Fraction(0)             # square coefficient of the residual, per LSB


@dataclasses.dataclass
class Estimates:
    """Signs of the four estimates after their dead zones, with the scaled integers behind them."""

    gain: int
    offset: int
    odd: int
    even: int
    raw: dict


def estimate(x, y, levers=Levers()):
    """Integer least-squares estimates of Harpe's equations (4) to (7), multiplied through by the positive denominator."""
    x, y = [int(v) for v in x], [int(v) for v in y]
    if len(x) != len(y) or len(x) < 4:
        raise ValueError(f"need equal code sweeps of at least 4 points, got {len(x)} and {len(y)}")
    count = len(x)
    sum_x, sum_y = sum(x), sum(y)
    sum_xx = sum(v * v for v in x)
    sum_xy = sum(a * b for a, b in zip(x, y))
    denominator = count * sum_xx - sum_x * sum_x
    if denominator <= 0:
        raise ValueError("the DAC codes do not vary, so no line can be fitted")

    # scaled slope and intercept
    slope = count * sum_xy - sum_x * sum_y
    intercept = sum_y * sum_xx - sum_x * sum_xy
    gain = slope - denominator

    # scaled residuals and their moments
    residual = [denominator * b - intercept - slope * a for a, b in zip(x, y)]
    odd = sum(d * a ** 3 for d, a in zip(residual, x))
    even = sum(d * a ** 2 for d, a in zip(residual, x))
    # residual moments of a pure cubic and a pure square, after the line has taken its share
    second = sum(a * a for a in x) - Fraction(sum_x * sum_x, count)
    fourth = sum(a ** 4 for a in x) - Fraction(sum(a * a for a in x) ** 2, count)
    sixth = sum(a ** 6 for a in x) - Fraction(sum(a ** 4 for a in x) ** 2, second)

    raw = {"denominator": denominator, "gain": gain, "offset": intercept, "odd": odd, "even": even}
    return Estimates(
        gain=_sign(gain, levers.gain_zone * denominator),
        offset=_sign(intercept, levers.offset_zone * denominator),
        odd=_sign(odd, levers.odd_zone * denominator * sixth),
        even=_sign(even, levers.even_zone * denominator * fourth),
        raw=raw,
    )


def _sign(value, zone):
    if abs(value) <= zone:
        return 0
    return 1 if value > 0 else -1


@dataclasses.dataclass
class State:
    codes: list = dataclasses.field(default_factory=lambda: [RESET_CODE] * 4)
    steps: list = dataclasses.field(default_factory=lambda: [FIRST_STEP] * 4)
    last_signs: list = dataclasses.field(default_factory=lambda: [0] * 4)
    history: list = dataclasses.field(default_factory=list)
    signs: list = dataclasses.field(default_factory=list)
    done: bool = False
    cycle: tuple = None

    def key(self):
        return tuple(self.codes), tuple(self.steps), tuple(self.last_signs)


def update(state, signs, levers=Levers()):
    """One iteration of the update of Harpe's equation (9), with halving steps and saturating codes."""
    # halve a step at each sign change
    for index, sign in enumerate(signs):
        if sign == 0:
            continue
        if state.last_signs[index] and sign != state.last_signs[index]:
            state.steps[index] = max(1, state.steps[index] // 2)
        state.last_signs[index] = sign

    step_gain, step_offset, step_odd, step_even = state.steps
    gain = levers.gain_polarity * signs[0]
    offset = levers.offset_polarity * signs[1]
    odd = levers.odd_polarity * signs[2]
    even = levers.even_polarity * signs[3]

    # move each lever against its estimate
    moves = [
        -step_gain * gain - step_offset * offset,
        -step_gain * gain + step_offset * offset,
        -step_odd * odd + step_even * even,
        -step_odd * odd - step_even * even,
    ]

    # Floor steps of odd and even together move p3 or p4 alone by 2 LSB, and the two estimates
    # can flip together on every iteration. Limit that move to 1 LSB, so the pair settles.
    if step_odd == 1 and step_even == 1:
        moves[2:] = [max(-1, min(1, move)) for move in moves[2:]]

    state.codes = [min(CODE_MAX, max(0, code + move)) for code, move in zip(state.codes, moves)]
    state.history.append(list(state.codes))
    state.signs.append(list(signs))
    state.done = _done(state)
    return state


def _done(state):
    """Every step at its floor or idle, and no code moved by more than 1 LSB over the last QUIET iterations."""
    recent = state.history[-QUIET:]
    quiet = len(recent) == QUIET and all(max(c) - min(c) <= 1 for c in zip(*recent))
    return quiet and all(step == 1 or sign == 0 for step, sign in zip(state.steps, state.signs[-1]))


def settled_at(history):
    """First iteration after which every code stays within 1 LSB of its final value."""
    if not history:
        raise ValueError("the search ran no iteration")
    final = history[-1]
    for index in range(len(history) - 1, -1, -1):
        if any(abs(code - end) > 1 for code, end in zip(history[index], final)):
            return index + 2
    return 1


def run(measure, levers=Levers(), iterations=ITERATIONS, start=None, log=None):
    """Run the search; measure(codes) returns the digitizer's x and y codes at those codes.

    The next state follows from the present one alone, because a measurement at the same codes
    gives the same readings. Once codes, steps and last signs repeat, the rest of the run is that
    cycle, so it is written out without measuring again.
    """
    state = State()
    if start is not None:
        state.codes = list(start)
    trail = [state.key()]
    for number in range(1, iterations + 1):
        if state.key() in trail[:-1]:
            _repeat(state, trail, iterations)
            break
        x, y = measure(list(state.codes))
        found = estimate(x, y, levers)
        signs = [found.gain, found.offset, found.odd, found.even]
        update(state, signs, levers)
        trail.append(state.key())
        if log:
            log(number, signs, state)
    return state


def _repeat(state, trail, iterations):
    """Extend the history with the cycle that the last state closes, up to the full count of iterations."""
    first = trail.index(trail[-1])
    period = len(trail) - 1 - first
    while len(state.history) < iterations:
        index = len(state.history) - period
        state.history.append(list(state.history[index]))
        state.signs.append(list(state.signs[index]))
    codes, steps, last_signs = trail[first + (iterations - first) % period]
    state.codes, state.steps, state.last_signs = list(codes), list(steps), list(last_signs)
    state.cycle = (first, period)
    state.done = _done(state)
