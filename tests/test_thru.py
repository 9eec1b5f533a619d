"""Post-processing of the thru transient"""

import numpy as np
import pytest

from kenthal import measure, thru


def write_waveform(path, hd3_db=-52.0, current=-3e-3, shift=0.0, gain_drift=0.0, common_drift=0.0):
    time = np.arange(0, 165e-9, 5e-12)
    fin = thru.CYCLES / thru.SAMPLES / thru.PERIOD
    phase = 2 * np.pi * fin * (time + shift)
    ramp = np.clip((time - 34e-9) / 126e-9, 0, 1)
    difference = (1 + gain_drift * ramp) * (0.3 * np.sin(phase) + 0.3 * 10 ** (hd3_db / 20) * np.sin(3 * phase))
    common = 1.0 + common_drift * ramp
    columns = [time, common + difference / 2, time, common - difference / 2, time, np.full(time.size, current)]
    np.savetxt(path, np.column_stack(columns))


def test_figures_of_a_known_waveform(tmp_path):
    write_waveform(tmp_path / "thru.txt")
    found = thru.figures(tmp_path / "thru.txt", 1.2)
    assert found["sfdr_db"] == pytest.approx(52.0, abs=0.1)
    assert found["hd3_dbc"] == pytest.approx(-52.0, abs=0.1)
    assert found["amplitude_v"] == pytest.approx(0.3, rel=1e-3)
    assert found["power_mw"] == pytest.approx(3.6, rel=1e-3)


def test_sample_instants_lie_before_each_track_phase():
    times = thru.sample_times()
    assert times.size == 64
    assert np.diff(times) == pytest.approx(np.full(63, 2e-9))
    assert times[0] == pytest.approx(34e-9 - 20e-12)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        thru.figures(tmp_path / "thru.txt", 1.2)


def test_garbled_waveform_fails(tmp_path):
    (tmp_path / "thru.txt").write_text("0 1 0 1\nno numbers here\n")
    with pytest.raises(measure.MeasurementError):
        thru.figures(tmp_path / "thru.txt", 1.2)


def test_short_transient_fails(tmp_path):
    time = np.arange(0, 100e-9, 5e-12)
    np.savetxt(tmp_path / "thru.txt", np.column_stack([time, time, time, time, time, time]))
    with pytest.raises(measure.MeasurementError):
        thru.figures(tmp_path / "thru.txt", 1.2)


@pytest.mark.parametrize("step", [0.0008, -0.0008])
@pytest.mark.parametrize("phase", [0.3, 1.2, 2.0])
def test_steady_state_reads_a_gain_step(step, phase):
    # gain steady over the first and last 16 samples, 0.08 % apart, and a -52 dBc third harmonic
    index = np.arange(thru.SAMPLES)
    angle = 2 * np.pi * thru.CYCLES * index / thru.SAMPLES + phase
    envelope = np.clip(1 + step * (index - 15) / 33, min(1, 1 + step), max(1, 1 + step))
    samples = envelope * 0.3 * (np.sin(angle) + 0.0025 * np.sin(3 * angle))
    common = 0.95 + 0.0015 * (index >= 32) + 0.004 * np.cos(2 * angle)
    gain, shift = thru.steady_state(samples, common)
    assert gain == pytest.approx(100 * step, rel=0.3)
    assert shift == pytest.approx(1.5, rel=0.1)


def test_steady_record_reads_no_drift(tmp_path):
    write_waveform(tmp_path / "thru.txt", hd3_db=-45.0)
    found = thru.figures(tmp_path / "thru.txt", 1.2)
    assert abs(found["gain_drift_pct"]) < 1e-3 and abs(found["common_drift_mv"]) < 1e-3


@pytest.mark.parametrize("gain_drift, common_drift", [(0.002, 0.0), (-0.002, 0.0), (0.0, 0.002), (0.0, -0.002)])
def test_run_out_of_steady_state_fails(tmp_path, gain_drift, common_drift):
    write_waveform(tmp_path / "thru.txt", gain_drift=gain_drift, common_drift=common_drift)
    with pytest.raises(measure.MeasurementError, match="steady state"):
        thru.figures(tmp_path / "thru.txt", 1.2)
