"""Results table of the datasheet"""

import pytest

from kenthal import datasheet

VALUES = """row,where,value,unit,netlist
channel,tt,56.3,dB,schematic
channel,ss_cold,43.8,dB,schematic
channel,ff_hot,57.5,dB,schematic
gain_error_trimmed,tt sample 1,0.02,%,schematic
gain_error_trimmed,tt sample 2,0.09,%,schematic
gain_error_trimmed,tt sample 3,0.01,%,schematic
power,tt,5.39,mW,schematic
power,ss_cold,9.9,mW,schematic
buffer_headroom_slow_hot,ss_cold temp=85,-8.5,mV,schematic
"""


def test_worst_follows_the_limit_in_both_orders():
    for values in ([(None, 3.0), (None, 1.0)], [(None, 1.0), (None, 3.0)]):
        assert datasheet.cell({"min": 0}, values) == "1"
        assert datasheet.cell({"max": 0}, values) == "3"
    assert datasheet.cell({"max": 0.1}, [(1, 0.02), (2, 0.0912345)]) == "0.09123 (2 samples)"
    assert datasheet.cell({"max": 0.1}, []) == "not run"


def test_table_of_the_specification(tmp_path):
    (tmp_path / "values.csv").write_text(VALUES)
    lines = datasheet.table(datasheet.specification(), datasheet.read_values(tmp_path / "values.csv"))
    rows = {line.split(" | ")[0].lstrip("| "): line for line in lines[2:]}
    assert rows["channel"] == "| channel | ≥ 40 | 56.3 | 43.8 | 57.5 | dB | extracted buffer and bias |"
    assert rows["gain_error_trimmed"].startswith("| gain_error_trimmed | ≤ 0.1 | 0.09 (3 samples) | not run | not run |")
    # power is a row at tt alone
    assert "| power | ≤ 10 | 5.39 | – | – | mW |" in rows["power"]
    assert "model against the extracted buffer and bias" in rows["model_agreement"]
    assert "buffer_headroom_slow_hot" not in rows


def test_garbled_or_missing_values_fail(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        datasheet.read_values(tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text(VALUES.replace("56.3", "fast"))
    with pytest.raises(ValueError, match="no number"):
        datasheet.read_values(tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text("name,value\nchannel,56\n")
    with pytest.raises(ValueError, match="columns"):
        datasheet.read_values(tmp_path / "values.csv")


def test_row_with_two_limits_or_an_unknown_bench_fails(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "a"\nfigure = "thru.sfdr_db"\nmin = 1\nmax = 2\n')
    with pytest.raises(ValueError, match="exactly one"):
        datasheet.specification(tmp_path / "limits.toml")
    rows = [{"name": "b", "figure": "other.x", "max": 1, "corners": ["tt"]}]
    with pytest.raises(ValueError, match="source"):
        datasheet.table(rows, {})


def test_refresh_replaces_the_block_alone(tmp_path):
    document = tmp_path / "sheet.md"
    document.write_text(f"# Sheet\n\n{datasheet.BEGIN}\nold table\n{datasheet.END}\n\nAfter.\n")
    datasheet.refresh(document, ["new run", "| a |"])
    datasheet.refresh(document, ["newer run", "| b |"])
    assert document.read_text() == f"# Sheet\n\n{datasheet.BEGIN}\n\nnewer run\n| b |\n\n{datasheet.END}\n\nAfter.\n"
    document.write_text("# Sheet without markers\n")
    with pytest.raises(ValueError, match="markers"):
        datasheet.refresh(document, ["x"])
