"""Logic bench: its reference codes, its bench files and its figures"""

import json
import re
import tomllib
from fractions import Fraction
from pathlib import Path

import pytest

from kenthal import logic, search
from kenthal.levers import LEVERS

CASES = Path(__file__).parent / "cases"


def test_figure_reads_one_value():
    text = "iteration 96: codes 1,2,3,4 done 1\nfailures = 3\nreset_unknowns = 0\n"
    assert logic.figure(text, "failures") == 3
    assert logic.figure(text, "reset_unknowns") == 0
    assert logic.figure("failures = -2\n", "failures") == -2


@pytest.mark.parametrize("text", ["", "failures = \n", "failures = three\n", "failures = 1\nfailures = 0\n",
                                  "some failures = 1 more\n"])
def test_figure_fails_on_a_missing_or_garbled_value(text):
    with pytest.raises(ValueError):
        logic.figure(text, "failures")


def test_parameters_carry_the_zones_as_fractions():
    values = logic.parameters(LEVERS)
    assert (values["ODD_ZONE_NUM"], values["ODD_ZONE_DEN"]) == (1, 503316480000)
    assert (values["EVEN_ZONE_NUM"], values["EVEN_ZONE_DEN"]) == (1, 122880000)
    assert (values["GAIN_ZONE_NUM"], values["GAIN_ZONE_DEN"]) == (3, 10000)
    assert (values["OFFSET_ZONE_NUM"], values["OFFSET_ZONE_DEN"]) == (3, 1)
    assert (values["GAIN_POLARITY"], values["ODD_POLARITY"]) == (1, -1)


def test_parameters_refuse_a_zone_the_logic_cannot_hold():
    with pytest.raises(ValueError):
        logic.parameters(search.Levers(odd_zone=Fraction(1, 2**60)))
    with pytest.raises(ValueError):
        logic.parameters(search.Levers(gain_zone=Fraction(-1, 3)))


def rtl_defaults():
    text = logic.RTL.read_text()
    found = dict(re.findall(r"parameter (?:integer|logic \[63:0\]) (\w+) = (?:64'd)?(-?\d+)", text))
    return {name: int(value) for name, value in found.items()}


def test_logic_defaults_are_the_levers_of_the_reference():
    defaults = rtl_defaults()
    for name, value in logic.parameters(LEVERS).items():
        assert defaults[name] == value, name
    assert defaults["SETTLE_CYCLES"] == logic.settle_cycles()


def test_every_copy_of_the_settling_wait_is_the_logics():
    cycles = logic.settle_cycles()
    assert cycles >= 100
    for path in ("tb/kenthal_cal_tb.sv", "model/search_bench.sv", "model/search_bridge.sv"):
        text = (logic.ROOT / path).read_text()
        assert re.findall(r"parameter (?:integer|int) SETTLE_CYCLES = (\d+)", text) == [str(cycles)], path
    config = tomllib.loads((logic.ROOT / "signoff/kenthal.toml").read_text())
    rows = [row for row in config["spec"] if row["name"] == "settle_wait"]
    assert len(rows) == 1 and rows[0]["figure"] == "settle.wait_ns" and rows[0]["max"] == 10 * cycles


@pytest.mark.parametrize("text", ["module kenthal_cal;", "  parameter integer SETTLE_CYCLES = 147,\n" * 2,
                                  "  parameter integer SETTLE_CYCLES = many,\n"])
def test_settle_cycles_fails_on_a_missing_or_garbled_default(tmp_path, text):
    path = tmp_path / "logic.sv"
    path.write_text(text)
    with pytest.raises(ValueError):
        logic.settle_cycles(path)


def test_reference_follows_the_search_on_a_recorded_case():
    case, levers = logic.load_case(CASES / "search_tt_sample_8.json")
    rows = logic.reference(case, levers)
    assert len(rows) == search.ITERATIONS
    assert rows[0] == ([128, 192, 128, 192], 0)
    assert rows[-1] == (case["codes"], 1)
    assert rows[case["iterations"] - 2][0] != case["codes"]


def test_reference_fails_without_a_sweep(tmp_path):
    case = json.loads((CASES / "search_tt_sample_8.json").read_text())
    del case["sweeps"]["128,192,128,192"]
    path = tmp_path / "case.json"
    path.write_text(json.dumps(case))
    with pytest.raises(ValueError):
        logic.reference(*logic.load_case(path))


def test_load_case_fails_on_a_garbled_case(tmp_path):
    case = json.loads((CASES / "search_ss_cold.json").read_text())
    path = tmp_path / "case.json"
    path.write_text(json.dumps(dict(case, x=case["x"][:63])))
    with pytest.raises(ValueError):
        logic.load_case(path)
    path.write_text(json.dumps({key: value for key, value in case.items() if key != "levers"}))
    with pytest.raises(ValueError):
        logic.load_case(path)


def test_trace_text_layout():
    case, levers = logic.load_case(CASES / "search_ss_cold.json")
    rows = logic.reference(case, levers)
    lines = logic.trace_text(case, rows).splitlines()
    assert lines[0] == f"{len(case['sweeps'])} 96"
    assert [int(value) for value in lines[1].split()] == case["x"]
    first = [int(value) for value in lines[2].split()]
    assert first[:4] == [128, 128, 128, 128] and first[4:] == case["sweeps"]["128,128,128,128"]
    assert [int(value) for value in lines[-1].split()] == case["codes"] + [0]
    assert len(lines) == 2 + len(case["sweeps"]) + 96


def test_trace_text_fails_on_a_short_sweep():
    case, levers = logic.load_case(CASES / "search_ss_cold.json")
    rows = logic.reference(case, levers)
    case["sweeps"]["128,128,128,128"] = case["sweeps"]["128,128,128,128"][:60]
    with pytest.raises(ValueError):
        logic.trace_text(case, rows)


def test_reset_test_passes_in_icarus(tmp_path):
    unknowns, failures, output = logic.run_reset(tmp_path)
    assert (unknowns, failures) == (0, 0)
    assert "after a second reset" in output
