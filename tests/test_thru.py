"""Post-processing of the thru transient"""

import numpy as np
import pytest

from kenthal import measure, thru


def write_waveform(path, hd3_db=-52.0, current=-3e-3, shift=0.0):
    time = np.arange(0, 140e-9, 5e-12)
    fin = thru.CYCLES / thru.SAMPLES / thru.PERIOD
    phase = 2 * np.pi * fin * (time + shift)
    difference = 0.3 * np.sin(phase) + 0.3 * 10 ** (hd3_db / 20) * np.sin(3 * phase)
    columns = [time, 1.0 + difference / 2, time, 1.0 - difference / 2, time, np.full(time.size, current)]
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
    assert times[0] == pytest.approx(10e-9 - 20e-12)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        thru.figures(tmp_path / "thru.txt", 1.2)


def test_garbled_waveform_fails(tmp_path):
    (tmp_path / "thru.txt").write_text("0 1 0 1\nno numbers here\n")
    with pytest.raises(measure.MeasurementError):
        thru.figures(tmp_path / "thru.txt", 1.2)


def test_short_transient_fails(tmp_path):
    time = np.arange(0, 50e-9, 5e-12)
    np.savetxt(tmp_path / "thru.txt", np.column_stack([time, time, time, time, time, time]))
    with pytest.raises(measure.MeasurementError):
        thru.figures(tmp_path / "thru.txt", 1.2)
