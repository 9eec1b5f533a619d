"""Reading figures from the logs of a run"""

import pytest

from kenthal import results


def test_reads_figures_of_every_log(tmp_path):
    (tmp_path / "command.log").write_text("x read through the bypass\ngain_error_pct = 0.012\noffset_mv = -3e-1\n")
    (tmp_path / "post.log").write_text("sfdr_db = 61.5\nnot = a figure here\n")
    assert results.read_figures(tmp_path) == {"gain_error_pct": "0.012", "offset_mv": "-3e-1", "sfdr_db": "61.5"}


def test_no_figures_fails(tmp_path):
    (tmp_path / "command.log").write_text("SIGNOFF ERROR: something\n")
    with pytest.raises(ValueError):
        results.read_figures(tmp_path)
    with pytest.raises(ValueError):
        results.read_figures(tmp_path / "missing")


def test_missing_figure_fails(tmp_path):
    for bench in results.SHOWN:
        (tmp_path / bench / "tt").mkdir(parents=True)
        (tmp_path / bench / "tt" / "run.log").write_text("sfdr_db = 60\n")
    with pytest.raises(ValueError, match="printed no"):
        results.main(tmp_path)
