"""Model and fit of the sampling switches on records with known parameters"""

import numpy as np
import pytest

from kenthal import measure, sampler, thru

KNOWN = sampler.Side(tau=90e-12, instant=(220e-12, 5e-12, 40e-12), slope=2e-11,
                     pedestal=(-0.032, -0.005, -0.006, 0.01), feedthrough=0.002, memory=-0.001)


def synthetic_record(side):
    """Hold nodes of switches that follow the model exactly, on the bench's own events."""
    plan = sampler.events()
    grid = np.arange(0.0, sampler.fall_time(len(plan) - 1) + thru.PERIOD / 2, sampler.GRID)
    record = sampler.Record(plan, grid, (np.full(grid.size, sampler.VCM), np.full(grid.size, sampler.VCM)))
    for index in (0, 1):
        source = record.source(index, grid)
        hold = record.holds[index]
        held = last = sampler.VCM
        for period in range(len(plan)):
            fall = sampler.fall_time(period)
            window = (grid >= fall - thru.PERIOD / 2) & (grid < fall + thru.PERIOD / 2)
            times, values = grid[window], source[window]
            tracked = sampler.track(times, values, side.tau, held)
            rate = np.interp(fall + sampler.GRID, times, np.gradient(values, times))
            instant = fall + side.sampling_instant(np.interp(fall, times, values), rate)
            opened = np.interp(instant, times, tracked)
            value = opened + side.pedestal_at(opened) + side.memory * (opened - last)
            hold[window] = np.where(times < instant, tracked,
                                    value + side.feedthrough * (values - np.interp(instant, times, values)))
            held = hold[window][-1]
            last = np.interp(fall + sampler.STROBE, times, hold[window])
    return record


def test_track_lags_a_ramp_by_tau_and_decays_a_step_with_it():
    time = np.arange(0, 2e-9, 1e-12)
    ramp = 0.8 + 0.2e9 * time
    tracked = sampler.track(time, ramp, 90e-12, 0.8)
    assert ramp[-1] - tracked[-1] == pytest.approx(0.2e9 * 90e-12, rel=1e-6)
    step = sampler.track(time, np.full(time.size, 1.0), 50e-12, 0.9)
    assert 1.0 - step[100] == pytest.approx(0.1 * np.exp(-100e-12 / 50e-12), rel=1e-9)


def test_instant_and_pedestal_follow_the_level_about_the_common_mode():
    assert KNOWN.sampling_instant(sampler.VCM, 0.0) == pytest.approx(220e-12)
    assert KNOWN.sampling_instant(sampler.VCM + 0.1, 0.0) == pytest.approx(220e-12 + 0.5e-12 + 0.4e-12)
    assert KNOWN.sampling_instant(sampler.VCM, 1e9) == pytest.approx(220e-12 * (1 - 2e-11 * 1e9))
    assert KNOWN.pedestal_at(sampler.VCM - 0.1) == pytest.approx(-0.032 + 0.0005 - 0.00006 - 0.00001)


def test_events_cover_the_sine_and_stay_inside_the_input_range():
    points = sampler.input_points(sampler.events())
    assert points[:, 1].min() > 0.6 and points[:, 1].max() < 1.1
    assert np.all(np.diff(points[:, 0]) > 0)


def test_fit_recovers_the_parameters_of_a_known_switch():
    found, error = sampler.fit(synthetic_record(KNOWN))
    assert error < 20e-6
    assert found.tau == pytest.approx(KNOWN.tau, rel=0.02)
    assert found.instant[0] == pytest.approx(KNOWN.instant[0], abs=1e-12)
    assert found.instant[2] == pytest.approx(KNOWN.instant[2], abs=10e-12)
    assert found.pedestal[0] == pytest.approx(KNOWN.pedestal[0], abs=20e-6)
    assert found.pedestal[1] == pytest.approx(KNOWN.pedestal[1], abs=3e-4)
    assert found.memory == pytest.approx(KNOWN.memory, abs=3e-4)


def test_fit_tells_a_faster_switch_and_an_opposite_pedestal_apart():
    other = sampler.Side(tau=45e-12, instant=(220e-12, 5e-12, 40e-12), slope=2e-11,
                         pedestal=(0.032, 0.005, -0.006, 0.01), feedthrough=0.002, memory=-0.001)
    found, _ = sampler.fit(synthetic_record(other))
    assert found.tau == pytest.approx(45e-12, rel=0.02)
    assert found.pedestal[0] == pytest.approx(0.032, abs=20e-6)


def test_fit_refuses_a_record_that_holds_no_tracking():
    record = synthetic_record(KNOWN)
    record.holds = (np.full(record.time.size, 0.85), np.full(record.time.size, 0.85))
    with pytest.raises(measure.MeasurementError):
        sampler.fit(record)


def test_fit_refuses_a_garbled_record():
    record = synthetic_record(KNOWN)
    record.holds[0][5000] = np.nan
    with pytest.raises(measure.MeasurementError):
        sampler.fit(record)


def test_deck_starts_its_operating_point_from_the_common_mode():
    lines = sampler.deck_lines(1.14, [40, 40, 0, 0], sampler.events())
    assert ".nodeset v(xchannel.holdp)=0.85 v(xchannel.holdn)=0.85" in lines
    assert lines.index(sampler.OPTIONS) < lines.index(sampler.NODESET)
