"""ngspice session set-up"""

import pytest

from kenthal import ngspice


def test_session_needs_the_start_up_file(monkeypatch, tmp_path):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    with pytest.raises(ngspice.SimulationError):
        ngspice.Session()


def test_error_lines_are_recognised():
    assert ngspice._ERROR.search("stderr Error: unknown subckt: xbuffer")
    assert ngspice._ERROR.search("stderr doAnalyses: TRAN:  Timestep too small")
    assert not ngspice._ERROR.search("stdout vh = 7.2e-01")


def test_fallback_lines_are_errors():
    assert ngspice._ERROR.search("Warning: source stepping failed")
    assert ngspice._ERROR.search("stderr Warning: Dynamic gmin stepping failed")
    assert ngspice._ERROR.search("Note: Transient op started")
    assert not ngspice._ERROR.search("stderr Note: Dynamic gmin stepping completed")


def test_singular_matrix_counts_unless_stepping_recovers():
    recovered = ["stderr Warning: singular matrix:  check node xbias.rb_1_6",
                 "stderr Note: Starting dynamic gmin stepping", "stderr Note: Dynamic gmin stepping completed"]
    assert ngspice.error_lines(recovered) == []
    assert ngspice.error_lines(recovered[:2]) == [0]
    assert ngspice.error_lines(recovered + ["stderr Warning: singular matrix:  check node xdut.rs_1_1"]) == [3]
