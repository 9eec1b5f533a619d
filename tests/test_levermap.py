"""Lever map of the buffer on plants with a known transfer"""

import numpy as np
import pytest

from kenthal import levermap, measure

LEVELS = np.linspace(-0.3, 0.3, 64)
FIXED = np.array([1.0e-3, 1.1e-3, 2.0e-4, 2.2e-4])
UNITS = np.array([[2e-6 * 2 ** bit for bit in range(8)], [2.1e-6 * 2 ** bit for bit in range(8)],
                  [2e-7 * 2 ** bit for bit in range(8)], [1.9e-7 * 2 ** bit for bit in range(8)]])
BASE = [128] * 4


def currents(codes):
    return np.array([levermap.tail_current(FIXED[k], UNITS[k], code) for k, code in enumerate(codes)])


def plant(codes, extra=0.0):
    """A transfer quadratic in each tail current, with bilinear cross terms in the pairs."""
    delta = currents(codes) - currents(BASE)
    y = LEVELS * 1.003 + 2e-4
    y = y + LEVELS * (40 * delta[0] + 38 * delta[1]) + 3e2 * delta[0] - 2.9e2 * delta[1]
    y = y - 1.5e4 * LEVELS * delta[0] ** 2 + 9e3 * delta[1] ** 2
    y = y + LEVELS ** 3 * (-400 * delta[2] - 380 * delta[3]) + LEVELS ** 2 * (150 * delta[3] - 170 * delta[2])
    y = y + 7e5 * LEVELS * delta[0] * delta[1] - 3e6 * LEVELS ** 3 * delta[2] * delta[3]
    return y + extra * LEVELS * delta[0] * delta[2]


def built(extra=0.0):
    sweeps = {tuple(codes): plant(codes, extra) for codes in levermap.sweep_plan(BASE)}
    return levermap.build(BASE, FIXED, UNITS, sweeps)


def test_tail_current_adds_enabled_units_only():
    assert levermap.tail_current(1.0, [0.1, 0.2, 0.4], 0b101) == pytest.approx(1.5)
    assert levermap.tail_current(1.0, [0.1, 0.2, 0.4], 0) == 1.0


def test_units_from_sweep_take_the_top_bit_from_the_step_at_128():
    # lower bits against code 127, top bit so that 127 to 128 steps by the measured amount
    units = np.array([1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0])
    at_127 = 50.0 + units.sum()
    at_128 = at_127 + 1.25
    sweep = [at_128, at_127] + [at_127 - unit for unit in units]
    found = levermap.units_from_sweep(sweep)
    assert np.allclose(found[:7], units)
    assert found[7] == pytest.approx(128.25)


def test_units_from_sweep_refuses_short_garbled_or_dead_input():
    with pytest.raises(measure.MeasurementError):
        levermap.units_from_sweep([1.0] * 8)
    with pytest.raises(measure.MeasurementError):
        levermap.units_from_sweep([np.nan] * 9)
    with pytest.raises(measure.MeasurementError):
        levermap.units_from_sweep([5.0] * 9)


def test_step_error_of_ideal_and_doubled_units():
    ideal = [2.0 ** bit for bit in range(8)]
    assert levermap.step_error_lsb(ideal) == pytest.approx(0.0, abs=1e-12)
    doubled = [2.0] + ideal[1:]
    # each odd code adds two units, so steps alternate between 2 and 0 units about a mean of 256/255
    assert levermap.step_error_lsb(doubled) == pytest.approx(1.0, rel=1e-9)
    mean = 254.5 / 255
    assert levermap.step_error_lsb([0.5] + ideal[1:]) == pytest.approx(1.5 / mean - 1, rel=1e-9)


@pytest.mark.parametrize("top, low", [(0.7, 1.0), (1.0, 0.7)])
def test_step_error_picks_the_worst_step_in_either_place(top, low):
    units = [low] + [2.0 ** bit for bit in range(1, 7)] + [128 * top]
    steps = np.diff([levermap.tail_current(0.0, units, code) for code in range(256)])
    mean = (levermap.tail_current(0.0, units, 255)) / 255
    assert levermap.step_error_lsb(units) == pytest.approx(np.max(np.abs(steps / mean - 1)))
    assert levermap.step_error_lsb(units) > 0.25


def test_quadratic_is_exact_for_a_parabola_and_uses_the_nearest_nodes():
    nodes = [0.0, 1.0, 3.0, 4.0, 7.0]
    values = np.array([[2 * x * x - x + 1] for x in nodes])
    assert levermap.quadratic(nodes, values, 2.5)[0] == pytest.approx(2 * 6.25 - 2.5 + 1)
    outlier = np.array([[0.0], [1.0], [3.0], [4.0], [100.0]])
    assert levermap.quadratic(nodes, outlier, 0.5)[0] == pytest.approx(0.5)
    assert levermap.quadratic(nodes, outlier, 2.0)[0] == pytest.approx(2.0)
    assert levermap.quadratic(nodes, outlier, 6.0)[0] > 10


def test_lever_map_reproduces_the_plant_at_other_codes():
    found = built()
    for codes in ([154, 154, 255, 255], [100, 140, 60, 200], [3, 250, 17, 99], BASE):
        assert np.allclose(found.transfer(codes), plant(codes), atol=1e-12, rtol=0)


def test_lever_map_misses_a_cross_term_it_does_not_tabulate():
    found = built(extra=5e6)
    codes = [200, 128, 40, 128]
    assert np.abs(found.transfer(codes) - plant(codes, extra=5e6)).max() > 1e-4


def test_correction_matches_the_transistors_at_the_converged_codes_and_their_slopes():
    found = built(extra=5e6)
    codes = [170, 150, 90, 128]
    slopes = {}
    for lever in (0, 2):
        low, high = levermap.near_codes(codes[lever])
        at_low, at_high = list(codes), list(codes)
        at_low[lever], at_high[lever] = low, high
        slopes[lever] = (low, high, plant(at_low, 5e6), plant(at_high, 5e6))
    found.correct(codes, plant(codes, 5e6), slopes)
    assert np.allclose(found.transfer(codes), plant(codes, 5e6), atol=1e-12)
    step = list(codes)
    step[0] += 3
    missed = np.abs(found.transfer(step) - plant(step, 5e6)).max()
    assert missed < 2e-6
    uncorrected = np.abs(found.transfer(step, corrected=False) - plant(step, 5e6)).max()
    assert missed < uncorrected / 10


def test_near_codes_stay_inside_the_range():
    assert levermap.near_codes(128) == (120, 136)
    assert levermap.near_codes(3) == (0, 11)
    assert levermap.near_codes(255) == (247, 255)


def test_build_needs_every_sweep_of_the_plan():
    sweeps = {tuple(codes): plant(codes) for codes in levermap.sweep_plan(BASE)}
    del sweeps[(255, 0, 128, 128)]
    with pytest.raises(measure.MeasurementError):
        levermap.build(BASE, FIXED, UNITS, sweeps)


def test_sweep_plan_is_25_sweeps_from_the_base():
    plan = levermap.sweep_plan(BASE)
    assert len(plan) == 25 and len({tuple(codes) for codes in plan}) == 25
    assert plan[0] == BASE
