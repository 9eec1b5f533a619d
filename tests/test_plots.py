"""Datasheet plots and the search log behind them"""

import numpy as np
import pytest

from kenthal import measure, plots, thru
from test_thru import write_waveform

LOG = """before trim: gain error -0.2450 %, offset -0.0001 mV, 22 CPU-s
round 1: search on the model
  iteration  1: signs [-1, 0, 1, 0] codes [160, 160, 160, 160] steps [32, 32, 32, 32]
  iteration  2: signs [1, 0, 1, 0] codes [144, 144, 192, 192] steps [16, 32, 32, 32]
round 1: codes [144, 144, 192, 192], 64 LSB from the last round's, model within 23.8 uV of the buffer there, \
signs (0, 0, 1, 0) on the model and (0, 0, -1, 0) on the buffer, 103 CPU-s
round 1: model matched to the buffer at [144, 144, 192, 192], slopes again along no lever
round 2: search on the model
  iteration  1: signs [-1, 0, 1, 0] codes [160, 160, 160, 160] steps [32, 32, 32, 32]
  iteration  2: signs [1, 0, -1, 0] codes [144, 144, 140, 140] steps [16, 32, 16, 16]
  iteration  3: signs [0, 0, 0, 0] codes [144, 144, 140, 140] steps [16, 32, 16, 16]
round 2: codes [144, 144, 140, 140], 52 LSB from the last round's, model within 3.1 uV of the buffer there, \
signs (0, 0, 0, 0) on the model and (0, 0, 0, 0) on the buffer, 140 CPU-s
after trim: gain error -0.0139 % (model -0.0167 %), offset -0.0001 mV (model 0.0002 mV), 115 CPU-s
the logic on the model: rtl/kenthal_cal.sv
  iteration  1: codes [160, 160, 160, 160] from rtl/kenthal_cal.sv
  iteration  2: codes [144, 144, 140, 141] from rtl/kenthal_cal.sv
"""


def test_search_log_reads_rounds_logic_and_the_check():
    found = plots.search_log(LOG)
    assert [len(codes) for codes in found.rounds] == [2, 3]
    assert found.rounds[1][-1].tolist() == [144, 144, 140, 140]
    assert found.agree == [False, True]
    assert found.logic.tolist() == [[160, 160, 160, 160], [144, 144, 140, 141]]
    assert (found.gain_pct, found.model_gain_pct) == (-0.0139, -0.0167)
    assert (found.offset_mv, found.model_offset_mv) == (-0.0001, 0.0002)


def test_search_log_without_logic_has_no_logic_codes():
    found = plots.search_log(LOG.split("the logic on the model")[0])
    assert found.logic.shape == (0, 4)


@pytest.mark.parametrize("garble", [
    lambda text: "",
    lambda text: text.replace("after trim", "before the end"),
    lambda text: text.replace("iteration  2: signs [1, 0, -1, 0]", "iteration  4: signs [1, 0, -1, 0]"),
    lambda text: text.replace("round 2: search", "round 3: search"),
    lambda text: text.replace("round 2: codes", "round 2 ended"),
    lambda text: text.replace("iteration  2: codes [144", "iteration  5: codes [144"),
])
def test_garbled_search_log_fails(garble):
    with pytest.raises(ValueError):
        plots.search_log(garble(LOG))


def test_spectrum_reads_a_known_harmonic():
    phase = 2 * np.pi * thru.CYCLES * np.arange(thru.SAMPLES) / thru.SAMPLES
    samples = 0.3 * np.sin(phase) + 0.3e-3 * np.sin(3 * phase) + 0.3e-4 * np.cos(2 * phase) + 0.85
    level = plots.spectrum_dbc(samples)
    assert level[thru.CYCLES] == pytest.approx(0.0)
    # 93 and 62 cycles fold to bins 29 and 2
    assert level[29] == pytest.approx(-60.0, abs=1e-6)
    assert level[2] == pytest.approx(-80.0, abs=1e-6)
    assert level[5] == plots.FLOOR_DBC
    with pytest.raises(measure.MeasurementError):
        plots.spectrum_dbc(np.ones(thru.SAMPLES))


def run_folder(path, corner="tt"):
    (path / "thru" / corner).mkdir(parents=True)
    (path / "sfdr" / corner).mkdir(parents=True)
    write_waveform(path / "thru" / corner / "thru.txt", hd3_db=-50.0)
    write_waveform(path / "sfdr" / corner / "thru.txt", hd3_db=-60.0)
    phase = 2 * np.pi * thru.CYCLES * (np.arange(thru.SAMPLES) + thru.FIRST_HOLD + 1) / thru.SAMPLES
    difference = 0.3 * np.sin(phase) + 0.3e-3 * np.sin(3 * phase)
    np.savetxt(path / "sfdr" / corner / "thru_model.txt", np.column_stack([0.9 + difference / 2, 0.9 - difference / 2]))
    (path / "sfdr" / corner / "kenthal_parameters.svh").write_text("// test\n")
    (path / "sfdr" / corner / "command.log").write_text(
        LOG + "model at codes [144, 144, 140, 140]: SFDR 60.00 dB\nsfdr_db = 60\nmodel_sfdr_db = 60\n")
    return path


def test_spectra_and_search_of_a_run_are_drawn(tmp_path):
    run = run_folder(tmp_path / "spec")
    plots.spectra(run, "tt", tmp_path / "spectrum_tt.png")
    plots.search_plot(run / "sfdr" / "tt", "tt", tmp_path / "search_tt.png")
    for name in ("spectrum_tt.png", "search_tt.png"):
        assert 5e3 < (tmp_path / name).stat().st_size < 100e3


def test_run_without_its_untrimmed_thru_fails(tmp_path):
    run = run_folder(tmp_path / "spec")
    (run / "thru" / "tt" / "thru.txt").unlink()
    with pytest.raises(measure.MeasurementError):
        plots.spectra(run, "tt", tmp_path / "spectrum_tt.png")


def test_mismatch_plot_needs_every_sample_figure(tmp_path):
    for number in (1, 2):
        folder = tmp_path / f"tt_sample_{number}"
        folder.mkdir()
        (folder / "command.log").write_text(f"gain_error_signed_pct = 0.0{number}\noffset_signed_mv = -0.{number}\n"
                                            f"model_gain_error_pct = 0.0{number}\nmodel_offset_mv = -0.{number}\n")
    plots.mismatch_plot(tmp_path, tmp_path / "mismatch_tt.png")
    assert (tmp_path / "mismatch_tt.png").exists()
    (tmp_path / "tt_sample_2" / "command.log").write_text("gain_error_signed_pct = 0.02\noffset_signed_mv = -0.2\n")
    with pytest.raises(ValueError, match="model_gain_error_pct"):
        plots.mismatch_plot(tmp_path, tmp_path / "mismatch_tt.png")


def test_frequency_plot_needs_every_corner(tmp_path):
    with pytest.raises(ValueError, match="sfdr_frequency_tt.txt is missing"):
        plots.frequency_plot(tmp_path, tmp_path / "sfdr_frequency.png")
