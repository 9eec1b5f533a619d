"""Settling fits on exponentials with known time constants"""

import numpy as np
import pytest

from kenthal import channel, measure, settling

TIME = np.arange(0, 0.8e-6, 1e-9)


def test_exponential_tail_of_a_known_decay():
    tau, amplitude = settling.exponential_tail(TIME, -5e-3 * np.exp(-TIME / 80e-9))
    assert tau == pytest.approx(80e-9, rel=1e-6)
    assert amplitude == pytest.approx(-5e-3, rel=1e-4)


def test_exponential_tail_stops_at_a_zero_crossing():
    # a slow return of the other sign, as the string's own charge gives, must not enter the fit
    error = 5e-3 * np.exp(-TIME / 40e-9) - 5e-5 * np.exp(-TIME / 400e-9)
    tau, _ = settling.exponential_tail(TIME, error)
    assert tau == pytest.approx(40e-9, rel=0.15)


def test_exponential_tail_refuses_a_flat_a_short_or_a_rising_tail():
    with pytest.raises(measure.MeasurementError):
        settling.exponential_tail(TIME, np.zeros(TIME.size))
    with pytest.raises(measure.MeasurementError):
        settling.exponential_tail(TIME[:3], 1e-3 * np.exp(-TIME[:3] / 1e-9))
    with pytest.raises(measure.MeasurementError):
        settling.exponential_tail(TIME, 1e-6 * np.exp(TIME / 80e-9))


def test_tap_shape_is_zero_at_the_ends_and_symmetric():
    assert settling.weight(0) == 0 and settling.weight(63) == 0
    assert settling.weight(21) == pytest.approx(settling.weight(42))
    timing = settling.Settling(30e-9, 80e-9, 20e-9, 50e-9, 2.0, 40e-9)
    assert timing.hold_tau(0) == pytest.approx(30e-9)
    assert timing.hold_tau(settling.MID_CODE + 1) == pytest.approx(80e-9)
    assert timing.bypass_tau(63 - settling.MID_CODE - 1) == pytest.approx(50e-9)


def synthetic(hold_end=35e-9, hold_mid=80e-9, bypass_mid=54e-9):
    """Traces of the settling transient with single-pole steps, and a buffer turn-on."""
    time = np.arange(0, settling.EVENTS[-1][0] + settling.SPAN, 1e-9)
    holdp, holdn = np.full(time.size, 0.0), np.full(time.size, 0.0)
    outp, outn = np.full(time.size, 0.80), np.full(time.size, 0.90)
    for index, tau_hold, tau_pin in ((1, None, bypass_mid), (2, hold_end, None), (4, hold_mid, None)):
        start = settling.EVENTS[index][0]
        after = time >= start
        decay = np.exp(-(time[after] - start) / (tau_hold or tau_pin))
        if tau_pin:
            outp[after] = 0.81 - 0.01 * decay
            outn[after] = 0.89 + 0.01 * decay
        else:
            holdp[after] = 0.70 + (holdp[after][0] - 0.70) * decay if index == 2 else 0.79 - 0.005 * decay
            holdn[after] = 1.00 + (holdn[after][0] - 1.00) * decay if index == 2 else 0.91 + 0.005 * decay
    enable_time = np.arange(0, 1.5e-6, 1e-9)
    y = -0.3 * (1 - 2.0 * np.exp(-(enable_time - channel.ENABLE_AT) / 42e-9))
    y[enable_time <= channel.ENABLE_AT] = 0.0
    return [time, holdp, holdn, outp, outn], (enable_time, y)


def test_fit_recovers_the_time_constants():
    found, enable = synthetic()
    timing = settling.fit(found, enable)
    assert timing.hold_end == pytest.approx(35e-9, rel=1e-3)
    assert timing.hold_mid == pytest.approx(80e-9, rel=0.01)
    assert timing.bypass_mid == pytest.approx(54e-9, rel=1e-3)
    assert timing.bypass_end == pytest.approx(35e-9 * 54 / 80, rel=0.01)
    assert timing.enable_share == pytest.approx(2.0, rel=1e-3)
    assert timing.enable_tau == pytest.approx(42e-9, rel=1e-3)


def test_fit_refuses_a_transient_that_never_moves():
    found, enable = synthetic()
    found[3][:] = 0.8
    found[4][:] = 0.9
    with pytest.raises(measure.MeasurementError):
        settling.fit(found, enable)
