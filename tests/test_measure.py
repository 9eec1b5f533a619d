"""Measurement code against signals with known answers"""

import numpy as np
import pytest

from kenthal import measure


def sine_samples(hd2_db=None, hd3_db=None, count=64, cycles=31, amplitude=0.3):
    phase = 2 * np.pi * cycles * np.arange(count) / count + 0.1
    signal = amplitude * np.sin(phase)
    if hd2_db is not None:
        signal += amplitude * 10 ** (hd2_db / 20) * np.cos(2 * phase)
    if hd3_db is not None:
        signal += amplitude * 10 ** (hd3_db / 20) * np.sin(3 * phase)
    return signal


def test_sfdr_of_known_third_harmonic():
    assert measure.sfdr_db(sine_samples(hd3_db=-55.0), 31) == pytest.approx(55.0, abs=0.05)


def test_sfdr_takes_the_larger_spur_in_either_order():
    first = measure.sfdr_db(sine_samples(hd2_db=-62.0, hd3_db=-51.0), 31)
    second = measure.sfdr_db(sine_samples(hd2_db=-51.0, hd3_db=-62.0), 31)
    assert first == pytest.approx(51.0, abs=0.05)
    assert second == pytest.approx(51.0, abs=0.05)


def test_harmonic_folds_into_first_zone():
    samples = sine_samples(hd2_db=-60.0, hd3_db=-48.0)
    assert measure.harmonic_dbc(samples, 31, 3) == pytest.approx(-48.0, abs=0.05)
    assert measure.harmonic_dbc(samples, 31, 2) == pytest.approx(-60.0, abs=0.05)


def test_sfdr_rejects_empty_and_garbled_samples():
    with pytest.raises(measure.MeasurementError):
        measure.sfdr_db([], 31)
    with pytest.raises(measure.MeasurementError):
        measure.sfdr_db(np.full(64, np.nan), 31)
    with pytest.raises(measure.MeasurementError):
        measure.sfdr_db(sine_samples(), 40)


def test_digitizer_scale_and_sign():
    codes = measure.digitize([0.25, -0.25, 0.0, 0.6, -0.6])
    assert list(codes) == [4096, -4096, 0, 8191, -8192]


def test_ideal_levels_run_from_minus_to_plus_span():
    levels = measure.ideal_levels(1.0, 0.7)
    assert levels[0] == pytest.approx(-0.3)
    assert levels[-1] == pytest.approx(0.3)
    assert np.diff(levels) == pytest.approx(np.full(63, 0.6 / 63))
    with pytest.raises(measure.MeasurementError):
        measure.ideal_levels(0.7, 1.0)


def test_gain_error_and_offset_signs():
    ideal = measure.ideal_levels(1.0, 0.7)
    output = 1.0005 * (ideal + 0.1e-3)
    gain_pct, offset_mv = measure.gain_offset(ideal, output)
    assert gain_pct == pytest.approx(0.05, abs=1e-6)
    assert offset_mv == pytest.approx(0.1, abs=1e-6)
    gain_pct, offset_mv = measure.gain_offset(ideal, 0.9995 * (ideal - 0.1e-3))
    assert gain_pct == pytest.approx(-0.05, abs=1e-6)
    assert offset_mv == pytest.approx(-0.1, abs=1e-6)


def test_gain_offset_rejects_inverted_or_missing_output():
    ideal = measure.ideal_levels(1.0, 0.7)
    with pytest.raises(measure.MeasurementError):
        measure.gain_offset(ideal, -ideal)
    with pytest.raises(measure.MeasurementError):
        measure.gain_offset(ideal, ideal[:10])


def test_span_error():
    levels = 1.0002 * measure.ideal_levels(1.0, 0.7)
    assert measure.span_error_pct(levels, 1.0, 0.7) == pytest.approx(0.02, abs=1e-9)


def test_mean_power_over_a_square_current():
    time = np.linspace(0, 4e-9, 401)
    current = np.where((time % 2e-9) < 1e-9, -2e-3, -4e-3)
    assert measure.mean_power_mw(time, current, 1.2) == pytest.approx(3.6, rel=0.01)
    with pytest.raises(measure.MeasurementError):
        measure.mean_power_mw(time[::-1], current, 1.2)


def test_worst_picks_in_either_order():
    assert measure.worst([0.2, 0.7]) == 0.7
    assert measure.worst([0.7, 0.2]) == 0.7
    assert measure.worst([51.0, 49.0], larger_is_worse=False) == 49.0
    assert measure.worst([49.0, 51.0], larger_is_worse=False) == 49.0
    with pytest.raises(measure.MeasurementError):
        measure.worst([])
