"""Tests of the mixed-signal run's readers"""

import numpy as np
import pytest

from kenthal import channel, cosim, measure, search
from kenthal.levers import LEVERS


def report(x_codes, y_codes, settle=100):
    lines, instant = [], 1_000_000
    for bypass, codes in ((1, x_codes), (0, y_codes)):
        for dac, code in enumerate(codes):
            instant += (settle + 17) * 10_000
            lines.append(f"cosim reading {instant} {bypass} {dac} {code}")
    lines.append(f"cosim update {instant + 8_000_000} 160 96 128 128 0")
    return "\n".join(lines) + "\n"


def test_parse_takes_readings_and_update_in_order():
    x = [100 * code - 3150 for code in range(64)]
    text = report(x, [value + 5 for value in x])
    readings, (updated, codes, done) = cosim.parse(text)
    assert len(readings) == 128
    assert readings[0] == (pytest.approx(2.17e-6), 1, 0, -3150)
    assert readings[64][1:] == (0, 0, -3145)
    assert codes == [160, 96, 128, 128] and done == 0
    assert updated > readings[-1][0]


def test_split_orders_x_before_y():
    x = list(range(64))
    x_readings, y_readings = cosim.split(cosim.parse(report(x, x[::-1]))[0])
    assert [entry[3] for entry in x_readings] == x
    assert [entry[3] for entry in y_readings] == x[::-1]


def test_missing_readings_fail():
    text = report(list(range(64)), list(range(64)))
    short = "\n".join(line for line in text.splitlines() if " 0 63 " not in line)
    with pytest.raises(measure.MeasurementError):
        cosim.parse(short)


def test_readings_out_of_code_order_fail():
    text = report(list(range(64)), list(range(64)))
    swapped = text.replace(" 1 5 5\n", " 1 6 5\n", 1)
    with pytest.raises(measure.MeasurementError):
        cosim.split(cosim.parse(swapped)[0])


def test_missing_update_fails():
    text = report(list(range(64)), list(range(64)))
    with pytest.raises(measure.MeasurementError):
        cosim.parse("\n".join(line for line in text.splitlines() if "update" not in line))


def test_errors_take_the_trace_at_each_instant():
    time = np.linspace(0, 10e-6, 1001)
    trace = 0.1 * (1 - np.exp(-time / 1e-6))
    instants = np.array([2e-6, 5e-6])
    settled = np.array([0.1, 0.1])
    expected = 0.1 * np.exp(-2) * 1e6
    assert cosim.errors_uv(instants, time, trace, settled) == pytest.approx(expected, rel=1e-3)
    assert cosim.errors_uv(instants[::-1], time, trace, settled) == pytest.approx(expected, rel=1e-3)


def test_errors_refuse_a_reading_after_the_trace():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasurementError):
        cosim.errors_uv(np.array([2e-6]), time, time, np.array([0.0]))


def test_reference_codes_follow_one_update_of_the_search():
    x = np.arange(64) * 150 - 4725
    y = (x * 1.02).astype(int)
    found = search.estimate(x, y, LEVERS)
    state = search.update(search.State(), [found.gain, found.offset, found.odd, found.even], LEVERS)
    assert cosim.reference_codes(x, y) == state.codes
    assert state.codes[0] < channel.RESET_CODE


def test_settle_cycles_read_from_the_source(tmp_path):
    source = tmp_path / "logic.sv"
    source.write_text("module m #(\n  parameter integer SETTLE_CYCLES = 140,\n) ();\nendmodule\n")
    assert cosim.settle_cycles(source) == 140
    source.write_text("module m ();\nendmodule\n")
    with pytest.raises(ValueError):
        cosim.settle_cycles(source)


def test_run_length_grows_with_the_wait():
    assert cosim.run_length(200) - cosim.run_length(100) == pytest.approx(128 * 100 * 10e-9)


def test_errors_keep_the_last_point_at_a_repeated_instant():
    time = np.array([0.0, 1e-6, 1e-6, 2e-6])
    trace = np.array([0.0, 5.0, 1.0, 1.0])
    assert cosim.errors_uv(np.array([1e-6]), time, trace, np.array([1.0])) == pytest.approx(0.0)
    with pytest.raises(measure.MeasurementError):
        cosim.errors_uv(np.array([1e-6]), time[::-1], trace, np.array([1.0]))
