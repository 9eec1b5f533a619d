"""Spread over mismatch samples"""

import pytest

from kenthal import spread


def write_runs(folder, gains, offsets):
    for number, (gain, offset) in enumerate(zip(gains, offsets), start=1):
        run = folder / f"tt_sample_{number}"
        run.mkdir()
        (run / "command.log").write_text(f"gain_error_signed_pct = {gain}\noffset_signed_mv = {offset}\n")


@pytest.mark.parametrize("gains", [[0.02, -0.15, 0.05], [-0.15, 0.02, 0.05]])
def test_worst_and_sigma(tmp_path, gains):
    write_runs(tmp_path, gains, [0.1, -0.3, 0.2])
    rows = spread.spread(tmp_path)
    assert rows[0].startswith("3 samples")
    sample = gains.index(-0.15) + 1
    assert f"worst -0.15 % (tt_sample_{sample})" in rows[1]
    assert "mean -0.02667, sigma 0.1079" in rows[1]
    assert f"over 0.1 %: tt_sample_{sample}" in rows[1]
    assert "worst -0.3 mV (tt_sample_2)" in rows[2] and "over 0.8 mV: none" in rows[2]


def test_failed_sample_and_empty_folder_fail(tmp_path):
    with pytest.raises(ValueError):
        spread.spread(tmp_path)
    write_runs(tmp_path, [0.01], [0.1])
    (tmp_path / "tt_sample_2").mkdir()
    (tmp_path / "tt_sample_2" / "command.log").write_text("trim failed: no vector outp\n")
    with pytest.raises(ValueError):
        spread.spread(tmp_path)
