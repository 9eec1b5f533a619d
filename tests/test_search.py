"""Search reference on synthetic channels with known levers"""

import json
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

from kenthal import measure, search

IDEAL = measure.ideal_levels(1.0, 0.7)
X = measure.digitize(IDEAL)
OPEN = search.Levers(gain_zone=Fraction(0), offset_zone=Fraction(0))


def codes_of(gain_error, offset_volts):
    return measure.digitize((1 + gain_error) * (IDEAL + offset_volts))


@pytest.mark.parametrize("gain_error, offset_volts, signs", [
    (0.0005, 0.1e-3, (1, 1)),
    (-0.0005, -0.1e-3, (-1, -1)),
    (0.0005, -0.1e-3, (1, -1)),
    (-0.0005, 0.1e-3, (-1, 1)),
])
def test_estimator_resolves_small_gain_and_offset(gain_error, offset_volts, signs):
    found = search.estimate(X, codes_of(gain_error, offset_volts), OPEN)
    assert (found.gain, found.offset) == signs


def test_estimator_odd_and_even_signs():
    cubic = measure.digitize(IDEAL + 0.02 * IDEAL ** 3)
    square = measure.digitize(IDEAL + 0.02 * IDEAL ** 2)
    assert search.estimate(X, cubic, OPEN).odd == 1
    assert search.estimate(X, measure.digitize(IDEAL - 0.02 * IDEAL ** 3), OPEN).odd == -1
    assert search.estimate(X, square, OPEN).even == 1
    assert search.estimate(X, measure.digitize(IDEAL - 0.02 * IDEAL ** 2), OPEN).even == -1
    assert abs(search.estimate(X, cubic, OPEN).raw["even"]) < abs(search.estimate(X, square, OPEN).raw["even"]) / 100


def test_estimator_rejects_garbled_sweeps():
    with pytest.raises(ValueError):
        search.estimate(X, X[:10])
    with pytest.raises(ValueError):
        search.estimate([5] * 64, X)


class Plant:
    """A channel whose errors move linearly with the levers, with offset coupled to the even lever."""

    def __init__(self, gain=0.012, offset=-0.004, cubic=0.03, square=-0.02, coupling=0.4e-4):
        self.gain, self.offset, self.cubic, self.square, self.coupling = gain, offset, cubic, square, coupling

    def errors(self, codes):
        p1, p2, p3, p4 = codes
        gain = self.gain + 2.5e-4 * (p1 + p2 - 256)
        offset = self.offset + 1.2e-4 * (p1 - p2) + self.coupling * (p4 - p3)
        cubic = self.cubic - 1.0e-3 * (p3 + p4 - 256)
        square = self.square - 1.0e-3 * (p4 - p3)
        return gain, offset, cubic, square

    def __call__(self, codes):
        gain, offset, cubic, square = self.errors(codes)
        output = (1 + gain) * IDEAL + offset + cubic * IDEAL ** 3 + square * IDEAL ** 2
        return X, measure.digitize(output)


def zones():
    # half the estimate's move for one floor step (2 LSB of the lever sum), with margin
    lsb = measure.LSB
    return search.Levers(
        gain_zone=Fraction(3, 10000),
        offset_zone=Fraction(3),
        odd_zone=Fraction(1.5e-3) * lsb * lsb,
        even_zone=Fraction(1.5e-3) * lsb,
    )


def test_search_converges_on_coupled_levers():
    plant = Plant()
    state = search.run(plant, zones())
    gain, offset, cubic, square = plant.errors(state.codes)
    assert abs(gain) < 0.001
    assert abs(offset) < 0.8e-3
    assert search.settled_at(state.history) <= 48
    assert state.done


def test_offset_search_resumes_after_even_steps_move_it():
    # the even lever shifts offset by 0.4 mV per LSB, so offset must keep trimming after its own step floors
    plant = Plant(coupling=4e-4, square=-0.05)
    state = search.run(plant, zones())
    assert abs(plant.errors(state.codes)[1]) < 0.8e-3


def test_floor_step_without_dead_zone_toggles_two_codes():
    # without a dead zone the final gain and offset signs never reach zero, so p1 or p2 keeps moving by 2
    plant = Plant(cubic=0.0, square=0.0)
    state = search.run(plant, search.Levers(gain_zone=Fraction(0), offset_zone=Fraction(0),
                                            odd_zone=Fraction(10**9), even_zone=Fraction(10**9)))
    last = np.array(state.history[-6:])
    assert np.abs(np.diff(last[:, :2], axis=0)).max() == 2
    assert search.settled_at(state.history) > 90


def test_codes_saturate_and_zero_estimate_holds():
    state = search.State(codes=[250, 10, 128, 128])
    search.update(state, [-1, 0, 0, 0])
    assert state.codes == [255, 42, 128, 128]
    state = search.State(codes=[20, 5, 128, 128])
    search.update(state, [1, 0, 0, 0])
    assert state.codes == [0, 0, 128, 128]
    search.update(state, [0, 0, 0, 0])
    assert state.codes == [0, 0, 128, 128]
    assert state.steps == [32, 32, 32, 32]


def test_step_halves_on_sign_change_only():
    state = search.State()
    search.update(state, [1, 0, 0, 0])
    search.update(state, [1, 0, 0, 0])
    assert state.steps[0] == 32
    search.update(state, [0, 0, 0, 0])
    search.update(state, [-1, 0, 0, 0])
    assert state.steps[0] == 16
    assert state.codes[:2] == [128 - 32 - 32 + 16] * 2


def test_settled_at():
    history = [[128, 128, 128, 128], [140, 128, 128, 128], [131, 128, 128, 128], [130, 128, 128, 128], [131, 128, 128, 128]]
    assert search.settled_at(history) == 3
    assert search.settled_at([[1, 2, 3, 4]] * 5) == 1
    with pytest.raises(ValueError):
        search.settled_at([])


def full_run(plant, levers, iterations=search.ITERATIONS):
    state = search.State()
    for _ in range(iterations):
        found = search.estimate(*plant(list(state.codes)), levers)
        search.update(state, [found.gain, found.offset, found.odd, found.even], levers)
    return state


class Counted:
    def __init__(self, plant):
        self.plant, self.calls = plant, 0

    def __call__(self, codes):
        self.calls += 1
        return self.plant(codes)


@pytest.mark.parametrize("plant, levers", [
    (Plant(), zones()),
    (Plant(cubic=0.0, square=0.0), search.Levers(gain_zone=Fraction(0), offset_zone=Fraction(0),
                                                 odd_zone=Fraction(10**9), even_zone=Fraction(10**9))),
])
def test_repeated_state_ends_the_measurements_with_the_same_result(plant, levers):
    counted = Counted(plant)
    short = search.run(counted, levers)
    full = full_run(plant, levers)
    assert counted.calls < 40
    assert short.history == full.history
    assert short.signs == full.signs
    assert (short.codes, short.steps, short.last_signs, short.done) == (full.codes, full.steps, full.last_signs, full.done)
    assert search.settled_at(short.history) == search.settled_at(full.history)


def test_floor_steps_of_odd_and_even_together_move_a_code_by_one():
    state = search.State(codes=[128, 128, 100, 100], steps=[1, 1, 1, 1], last_signs=[1, 1, 1, 1])
    search.update(state, [0, 0, 1, 1])
    assert state.codes[2:] == [100, 101]
    search.update(state, [0, 0, -1, -1])
    assert state.codes[2:] == [100, 100]
    state = search.State(codes=[128, 128, 100, 100], steps=[1, 1, 2, 1], last_signs=[1, 1, 1, 1])
    search.update(state, [0, 0, 1, 1])
    assert state.codes[2:] == [101, 103]


def recorded(name):
    case = json.loads((Path(__file__).parent / "cases" / name).read_text())
    levers = search.Levers(**{key: Fraction(value) if isinstance(value, str) else value
                              for key, value in case["levers"].items()})
    return case, levers


def test_recorded_sample_with_odd_and_even_at_the_floor_settles():
    # tt sample 8 once moved p4 by 2 LSB to the end of the run when odd and even stepped together
    case, levers = recorded("search_tt_sample_8.json")

    def measure_codes(codes):
        return case["x"], case["sweeps"][",".join(map(str, codes))]

    state = search.run(measure_codes, levers)
    assert search.settled_at(state.history) == case["iterations"] <= 48
    assert state.codes == case["codes"]
    assert state.done
    assert max(abs(a - b) for a, b in zip(state.history[-2], state.history[-1])) <= 1
