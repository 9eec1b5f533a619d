"""SFDR of the model against input frequency"""

import numpy as np
import pytest

from kenthal import frequency, icarus, measure, model
from test_model import IDEAL_SWITCH, needs_icarus, parameters

CUBIC = 0.04
# third harmonic of y = x + CUBIC x^3 at 0.3 V amplitude
HD3_DB = 20 * np.log10(CUBIC * 0.3 ** 2 / 4 / (1 + 3 * CUBIC * 0.3 ** 2 / 4))


def sfdr_folder(path, model_sfdr=-HD3_DB, codes=(128, 128, 128, 128)):
    path.mkdir()
    model.write_include(parameters(lambda level: level + CUBIC * level ** 3, switches=IDEAL_SWITCH), path, "test")
    (path / "command.log").write_text(f"model at codes [{', '.join(map(str, codes))}]: SFDR {model_sfdr:.2f} dB\n"
                                      f"sfdr_db = 55.5\nmodel_sfdr_db = {model_sfdr}\n")
    return path


def test_cubic_gives_its_third_harmonic_at_every_frequency(tmp_path):
    needs_icarus()
    folder = sfdr_folder(tmp_path / "tt")
    codes, transistors, rows = frequency.sweep(folder, tmp_path / "out", cycles=(5, 31), report=lambda text: None)
    assert codes == [128] * 4 and transistors == 55.5
    assert rows[:, 0].tolist() == [5, 31]
    assert rows[:, 1] == pytest.approx([39.0625, 242.1875])
    # the tone sits in the bin of its own cycle count, so the bench took +cycles
    assert rows[:, 2] == pytest.approx([-HD3_DB, -HD3_DB], abs=0.05)
    assert rows[:, 4] == pytest.approx([HD3_DB, HD3_DB], abs=0.05)


def test_parameters_that_disagree_with_their_run_fail(tmp_path):
    needs_icarus()
    folder = sfdr_folder(tmp_path / "tt", model_sfdr=-HD3_DB + 1.0)
    with pytest.raises(measure.MeasurementError, match="not that run's parameters"):
        frequency.sweep(folder, tmp_path / "out", cycles=(31,), report=lambda text: None)


def test_folder_without_its_sfdr_run_fails(tmp_path):
    folder = sfdr_folder(tmp_path / "tt")
    (folder / "command.log").write_text("model_sfdr_db = 50\nsfdr_db = 50\n")
    with pytest.raises(ValueError, match="codes"):
        frequency.sfdr_run(folder)
    (folder / "command.log").write_text("model at codes [1, 2, 3, 4]: SFDR 50 dB\nsfdr_db = 50\n")
    with pytest.raises(ValueError, match="model_sfdr_db"):
        frequency.sfdr_run(folder)
    (folder / "kenthal_parameters.svh").unlink()
    with pytest.raises(ValueError, match="kenthal_parameters"):
        frequency.sfdr_run(folder)


def test_thru_bench_without_a_sampler_fails(tmp_path):
    needs_icarus()
    folder = sfdr_folder(tmp_path / "tt")
    model.write_include(parameters(), folder, "no sampler")
    with pytest.raises(icarus.ModelError):
        frequency.sweep(folder, tmp_path / "out", cycles=(5,), report=lambda text: None)


def test_table_reads_back_and_a_garbled_one_fails(tmp_path):
    rows = np.array([[1, 7.8125, 70.0, -80.0, -70.0], [31, 242.1875, 55.0, -90.0, -55.0]])
    path = tmp_path / "sfdr_frequency_tt.txt"
    frequency.write_table(path, "run/sfdr/tt", [170, 170, 255, 255], 57.77, rows)
    source, codes, transistors, found = frequency.read_table(path)
    assert source == "run/sfdr/tt" and codes == [170, 170, 255, 255] and transistors == 57.77
    assert found == pytest.approx(rows)
    path.write_text(path.read_text().replace("55.0000", "many"))
    with pytest.raises(ValueError):
        frequency.read_table(path)
    path.write_text("1 2 3 4 5\n6 7 8 9 10\n")
    with pytest.raises(ValueError, match="header"):
        frequency.read_table(path)
    with pytest.raises(ValueError, match="missing"):
        frequency.read_table(tmp_path / "none.txt")
