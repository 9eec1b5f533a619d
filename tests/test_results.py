"""Reading figures that signoff sim printed"""

import pytest

from kenthal import results


def test_reads_bench_line(tmp_path):
    (tmp_path / "trim.txt").write_text("trim tt: gain_error_pct=0.012, offset_mv=0.3\nNot a sign-off.\n")
    assert results.read_figures(tmp_path / "trim.txt") == {"gain_error_pct": "0.012", "offset_mv": "0.3"}


def test_no_figures_fails(tmp_path):
    (tmp_path / "trim.txt").write_text("SIGNOFF ERROR: something\n")
    with pytest.raises(ValueError):
        results.read_figures(tmp_path / "trim.txt")
