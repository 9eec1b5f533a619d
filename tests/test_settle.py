"""Settle bench: the logic's sequence, the settling time of a window and the worst events"""

import math

import numpy as np
import pytest

from kenthal import measure, settle

TAU = 100e-9
STEP = 9.5e-3
# a one-code step of TAU comes within 30 uV after TAU ln(STEP / 30 uV)
CROSSING = TAU * math.log(STEP / 30e-6)


def decay(time, start, step, tau, before=0.2):
    """A level that leaves before at start and settles exponentially on before + step."""
    level = np.full(time.size, before)
    after = time > start
    level[after] = before + step * (1 - np.exp(-(time[after] - start) / tau))
    return level


def test_settle_time_of_a_known_exponential():
    time = np.arange(0, 1.6e-6, 1e-9)
    settled, final, step = settle.settle_time(time, decay(time, 0.1e-6, STEP, TAU), 0.1e-6, 1.6e-6)
    assert settled == pytest.approx(CROSSING, abs=0.5e-9)
    assert final == pytest.approx(0.2 + STEP, abs=1e-8) and step == pytest.approx(STEP, abs=1e-8)

    # a falling step of the same size, and one twice as slow
    settled, _, step = settle.settle_time(time, decay(time, 0.1e-6, -STEP, TAU), 0.1e-6, 1.6e-6)
    assert settled == pytest.approx(CROSSING, abs=0.5e-9) and step < 0
    settled, _, _ = settle.settle_time(time, decay(time, 0.1e-6, STEP, TAU / 2), 0.1e-6, 1.6e-6)
    assert settled == pytest.approx(CROSSING / 2, abs=0.5e-9)


def test_settle_time_takes_the_last_crossing_of_a_ringing_step():
    time = np.arange(0, 1.6e-6, 1e-9)
    ringing = 0.3 + 2e-3 * np.exp(-time / 150e-9) * np.cos(2 * np.pi * time / 100e-9)
    settled, final, _ = settle.settle_time(time, ringing, 0.0, 1.6e-6)
    error = np.abs(ringing - final)
    assert error[time > settled + 1e-9].max() <= 30e-6
    assert error[(time > settled - 30e-9) & (time < settled)].max() > 30e-6


def test_a_state_that_has_not_settled_at_the_end_of_its_window_fails():
    time = np.arange(0, 1.6e-6, 1e-9)
    with pytest.raises(measure.MeasurementError, match="never settles"):
        settle.settle_time(time, decay(time, 0.1e-6, STEP, 400e-9), 0.1e-6, 1.6e-6)
    # a slow creep that never leaves the tolerance still fails
    with pytest.raises(measure.MeasurementError, match="never settles"):
        settle.settle_time(time, 0.2 + 25e-6 * time / time[-1], 0.1e-6, 1.6e-6)


@pytest.mark.parametrize("damage", ["nan", "short", "shape", "order", "late"])
def test_a_missing_or_garbled_trace_fails(damage):
    time = np.arange(0, 1.6e-6, 1e-9)
    level = decay(time, 0.1e-6, STEP, TAU)
    if damage == "nan":
        level[500] = np.nan
    elif damage == "short":
        time, level = time[:900], level[:900]
    elif damage == "shape":
        level = level[:-1]
    elif damage == "order":
        time[[400, 401]] = time[[401, 400]]
    else:
        time, level = time[150:], level[150:]
    with pytest.raises(measure.MeasurementError):
        settle.settle_time(time, level, 0.1e-6, 1.6e-6)


def trace(states, taus, steps=None):
    """A segment of the sequence with one exponential step of STEP per event at the pins, and a fixed hold step."""
    stop = settle.LEAD
    starts = []
    for before, after in zip(states[:-1], states[1:]):
        starts.append(stop)
        stop += settle.WINDOWS[settle.kind(before, after)]
    time = np.arange(0, stop + 0.5e-9, 1e-9)
    pins, holds = np.zeros(time.size), np.zeros(time.size)
    for start, tau, step in zip(starts, taus, steps or [STEP] * len(taus)):
        after = time > start
        pins[after] += step * (1 - np.exp(-(time[after] - start) / tau))
        holds[after] += 0.3 * (1 - np.exp(-(time[after] - start) / tau))
    return settle.Trace(states, [0.0, *starts], stop, time, 0.5 + pins / 2, 0.5 - pins / 2, 0.4 + holds, 0.4)


@pytest.mark.parametrize("taus", [(40e-9, 90e-9), (90e-9, 40e-9)])
def test_the_slowest_of_unequal_events_is_the_worst_in_either_order(taus):
    states = [settle.State(14, bypass=False), settle.State(15, bypass=False), settle.State(16, bypass=False)]
    results = settle.measure_trace(trace(states, taus))
    assert [result.after.code for result in results] == [15, 16]
    for result, tau in zip(results, taus):
        assert result.settle == pytest.approx(tau * math.log(STEP / 30e-6), abs=0.5e-9)
        assert result.step == pytest.approx(STEP, rel=1e-5)
    slowest = settle.worst(results + other_kinds())["y_step"]
    assert slowest.after.code == 15 + int(np.argmax(taus))


def other_kinds(settled=100e-9):
    state = settle.State
    return [settle.Result("start", settle.NORMAL, state(0), settled, -0.3, -0.3),
            settle.Result("fall", state(63), state(0, bypass=False), 2 * settled, -0.6, -0.3),
            settle.Result("x_step", state(2), state(3), settled / 2, STEP, 0.0),
            settle.Result("restart", state(63, bypass=False), state(0), settled, -0.6, 0.0)]


def test_figures_take_the_worst_event_and_the_wait_it_needs():
    y = [settle.State(15, bypass=False), settle.State(16, bypass=False)]
    results = settle.measure_trace(trace(y, [20e-9])) + other_kinds()
    found = settle.figures(results, 30)
    assert found["wait_ns"] == pytest.approx(200.0)
    assert found["fall_ns"] == pytest.approx(200.0) and found["x_step_code"] == 3 and found["y_step_code"] == 16
    assert found["cycles_needed"] == 24
    assert found["margin_pct"] == pytest.approx(50.0)


def test_every_kind_must_be_measured():
    with pytest.raises(measure.MeasurementError, match="restart"):
        settle.worst(other_kinds()[:3])


def test_the_sequence_is_the_logics_own():
    states = settle.sequence()
    kinds = [settle.kind(before, after) for before, after in zip(states[:-1], states[1:])]
    assert len(kinds) == 129
    assert [kinds.count(name) for name in settle.KINDS] == [1, 63, 1, 63, 1]
    assert kinds[settle.START] == "start" and kinds[settle.FALL] == "fall" and kinds[settle.RESTART] == "restart"
    assert states[settle.into_y(16) + 1] == settle.State(16, bypass=False)
    assert states[settle.into_x(16) + 1] == settle.State(16)
    with pytest.raises(ValueError):
        settle.kind(settle.State(1), settle.State(12))
    with pytest.raises(ValueError):
        settle.kind(settle.State(5), settle.State(0, bypass=False))


def test_segments_hold_every_kind_and_start_from_the_state_before_them():
    for segments, needed in ((settle.SUBSET, set(settle.KINDS)), (settle.FULL, set(settle.KINDS)),
                             (settle.MODEL, set(settle.KINDS) - {"restart"})):
        kinds = set()
        for segment in segments:
            states, times, stop = settle.schedule(segment)
            assert states[0] == settle.sequence()[segment[0]]
            assert len(times) == len(states) and times[1] == settle.LEAD and stop > times[-1]
            kinds |= {settle.kind(before, after) for before, after in zip(states[:-1], states[1:])}
        assert kinds == needed


def test_controls_step_each_source_at_the_event_times():
    states = [settle.State(63, cal=False, bypass=False), settle.State(0), settle.State(1)]
    points = settle.controls(1.2, states, [0.0, 50e-9, 1.55e-6])
    assert points["vcal"] == [0.0, 0.0, 50e-9, 0.0, 50e-9 + settle.EDGE, 1.2, 1.55e-6, 1.2, 1.55e-6 + settle.EDGE, 1.2]
    assert points["vtrack"][1] == 1.2 and points["vtrack"][-1] == 0.0
    assert points["vdac0"] == [0.0, 1.2, 50e-9, 1.2, 50e-9 + settle.EDGE, 0.0, 1.55e-6, 0.0, 1.55e-6 + settle.EDGE, 1.2]
    assert points["vdac5"][-1] == 0.0 and points["vbypass"][-1] == 1.2


def test_schedule_stretches_every_window():
    states, times, stop = settle.schedule(settle.MODEL[2])
    stretched_states, stretched, stretched_stop = settle.schedule(settle.MODEL[2], 1.5)
    assert stretched_states == states and stretched[1] == times[1] == settle.LEAD
    assert stretched[2] - settle.LEAD == pytest.approx(1.5 * (times[2] - settle.LEAD))
    assert stretched_stop - settle.LEAD == pytest.approx(1.5 * (stop - settle.LEAD))


def fake_runs(monkeypatch, taus):
    """settle.run replaced by one-event traces, slow or fast by the stretch it is called with."""
    states = [settle.State(14, bypass=False), settle.State(15, bypass=False)]
    calls = []

    def run(device, codes, segments, stretch=1.0):
        calls.append(stretch)
        return [trace(states, [taus[stretch]])]

    monkeypatch.setattr(settle, "run", run)
    return calls


def test_an_unsettled_segment_runs_again_with_longer_windows(monkeypatch):
    calls = fake_runs(monkeypatch, {1.0: 250e-9, 1.5: 40e-9})
    reports = []
    results = settle.measured(None, [128] * 4, [(settle.into_y(15), settle.into_y(15))], reports.append)
    assert calls == [1.0, 1.5] and len(reports) == 1 and "1.5 times as long" in reports[0]
    assert results[0].settle == pytest.approx(40e-9 * math.log(STEP / 30e-6), abs=0.5e-9)


def test_a_segment_that_never_settles_fails(monkeypatch):
    calls = fake_runs(monkeypatch, {1.0: 250e-9, 1.5: 250e-9})
    with pytest.raises(settle.Unsettled):
        settle.measured(None, [128] * 4, [(settle.into_y(15), settle.into_y(15))], lambda text: None)
    assert calls == [1.0, 1.5]


def test_a_settled_segment_runs_once(monkeypatch):
    calls = fake_runs(monkeypatch, {1.0: 40e-9})
    reports = []
    settle.measured(None, [128] * 4, [(settle.into_y(15), settle.into_y(15))], reports.append)
    assert calls == [1.0] and not reports


class LoadingDevice:
    """A device that records the decks it is asked to load and stops at the transient."""

    volts = 1.2

    def __init__(self):
        self.decks = []

    def load(self, which, lines):
        self.decks.append((which, lines))
        raise StopIteration


def test_a_stretched_run_loads_its_own_deck():
    device = LoadingDevice()
    for stretch in settle.STRETCHES:
        with pytest.raises(StopIteration):
            settle.run(device, [128] * 4, [settle.MODEL[2]], stretch)
    (first, lines), (second, stretched) = device.decks
    assert first != second and lines != stretched
