"""Operating point check of deck runs"""

import pytest

from kenthal import converged, measure

CLEAN = "Circuit: * boot_switch bench\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nron_max_ohm = 46.8\n"
FALLBACK = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n" \
           "Warning: True gmin stepping failed\nNote: Starting source stepping\nWarning: source stepping failed\n" \
           "Note: Transient op started\nNote: Transient op finished successfully\nron_max_ohm = 58.8\n"


def test_converged_run_passes(tmp_path):
    (tmp_path / "run.log").write_text(CLEAN)
    converged.check(tmp_path / "run.log")


def test_fallback_fails(tmp_path):
    (tmp_path / "run.log").write_text(FALLBACK)
    with pytest.raises(measure.MeasurementError, match="stepping failed"):
        converged.check(tmp_path / "run.log")
    assert len(converged.fallback_lines(FALLBACK)) == 5


def test_missing_log_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        converged.check(tmp_path / "run.log")


def test_post_exits_non_zero_on_fallback(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text(FALLBACK)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        converged.main()
    assert stop.value.code == 1


def test_singular_step_recovered_by_stepping_passes(tmp_path):
    (tmp_path / "run.log").write_text("Warning: singular matrix:  check nodes xbias.rb_1_6 and xbias.rb_1_7\n"
                                      "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    converged.check(tmp_path / "run.log")
    (tmp_path / "run.log").write_text("Warning: singular matrix:  check node xbias.rb_1_6\n"
                                      "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n")
    with pytest.raises(measure.MeasurementError, match="singular matrix"):
        converged.check(tmp_path / "run.log")
    (tmp_path / "run.log").write_text("Warning: singular matrix:  check node xbias.rb_1_6\nron_max_ohm = 58.8\n")
    with pytest.raises(measure.MeasurementError, match="singular matrix"):
        converged.check(tmp_path / "run.log")
