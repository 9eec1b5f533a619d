"""Settling fits of the model on steps with known time constants"""

import math

import pytest

from kenthal import measure, settle, settling

STEP = 9.5e-3


def test_shape_is_zero_at_the_ends_and_the_middle_and_one_at_the_quarter_taps():
    assert settling.shape(0) == 0 and settling.shape(63) == 0
    assert settling.shape(31) == pytest.approx(settling.shape(32)) and settling.shape(31) < 0.07
    assert settling.shape(16) == pytest.approx(1.0, abs=1e-3) and settling.shape(47) == pytest.approx(1.0, abs=1e-3)
    assert settling.shape(10) == pytest.approx(settling.shape(53))


def synthetic_results(end=20e-9, peak=90e-9, recharge=70e-9, entry=40e-9):
    """Results that first-order steps with known time constants would give."""
    timing = settling.Settling(end, peak, end / 2, peak / 2, recharge, entry)

    def settled(tau, step):
        return tau * math.log(abs(step) / 30e-6)

    state = settle.State
    results = [settle.Result("start", settle.NORMAL, state(0), settled(entry, 0.3), -0.3, 0.0),
               settle.Result("fall", state(63), state(0, bypass=False), settled(recharge, 0.3), -0.6, -0.3),
               settle.Result("restart", state(63, bypass=False), state(0), settled(entry / 2, 0.6), -0.6, 0.0)]
    for code in (1, 12, 14, 16):
        results.append(settle.Result("x_step", state(code - 1), state(code),
                                     settled(timing.bypass_tau(code), STEP), STEP, 0.0))
        results.append(settle.Result("y_step", state(code - 1, bypass=False), state(code, bypass=False),
                                     settled(timing.hold_tau(code), STEP), STEP, STEP))
    return timing, results


def test_fit_recovers_the_time_constants_of_first_order_events():
    timing, results = synthetic_results()
    found = settling.fit(results)
    for name in ("hold_end", "hold_peak", "bypass_end", "bypass_peak", "recharge", "entry"):
        assert getattr(found, name) == pytest.approx(getattr(timing, name), rel=1e-9), name


def test_fit_refuses_missing_kinds_and_steps_that_cannot_give_a_line():
    _, results = synthetic_results()
    with pytest.raises(measure.MeasurementError):
        settling.fit([result for result in results if result.kind != "fall"])
    assert settling.fit([result for result in results if result.kind != "restart"]).entry == pytest.approx(40e-9)
    with pytest.raises(measure.MeasurementError):
        settling.fit([result for result in results if result.kind != "x_step" or result.after.code == 1])
    with pytest.raises(measure.MeasurementError):
        settling.effective_tau(100e-9, 20e-6)
