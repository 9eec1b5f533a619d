"""Readings of the logic's flow reports"""

import importlib.util
import json
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "flow" / "run_flow.py"
spec = importlib.util.spec_from_file_location("run_flow", SCRIPT)
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)

STA = """read_db ...
worst slack max -0.1250
worst slack min 0.0402
"""


def test_worst_slack_reads_each_kind_with_its_sign():
    assert run_flow.worst_slack(STA, "max") == -0.125
    assert run_flow.worst_slack(STA, "min") == 0.0402
    assert run_flow.worst_slack("worst slack max 1.5e-02\n", "max") == 0.015


@pytest.mark.parametrize("text", ["", "worst slack max\n", "worst slack max n/a\n",
                                  "worst slack max 1.0\nworst slack max 2.0\n"])
def test_worst_slack_fails_on_a_missing_or_garbled_report(text):
    with pytest.raises(run_flow.FlowError):
        run_flow.worst_slack(text, "max")


def test_route_violations():
    assert run_flow.route_violations(json.dumps({"detailedroute__route__drc_errors": 7})) == 7
    assert run_flow.route_violations('{"detailedroute__route__drc_errors": 0, "other": 3}') == 0


@pytest.mark.parametrize("text", ['{}', '{"detailedroute__route__drc_errors": "none"}',
                                  '{"detailedroute__route__drc_errors": -1}', "not json"])
def test_route_violations_fail_on_a_missing_or_garbled_count(text):
    with pytest.raises((run_flow.FlowError, ValueError)):
        run_flow.route_violations(text)


def test_synthesis_cells():
    report = """
=== kenthal_cal ===

        +----------Local Count, excluding submodules.
        |
     6480 1.53E+05 cells
     1943 9.52E+04   sg13g2_dfrbpq_1
"""
    assert run_flow.synthesis_cells(report) == 6480
    with pytest.raises(run_flow.FlowError):
        run_flow.synthesis_cells("=== kenthal_cal ===\n")


def test_layout_cells_leave_fill_and_taps_out():
    netlist = """module kenthal_cal (clk);
 sg13g2_dfrbpq_1 \\code[0]$_DFF_PN0_  (.CLK(clk));
 sg13g2_nand2_1 _123_ (.A(a), .B(b), .Y(y));
 sg13g2_fill_2 FILLER_0_0 ();
 sg13g2_decap_4 FILLER_0_1 ();
 sg13g2_antennanp ANTENNA_1 (.A(a));
endmodule
"""
    assert run_flow.layout_cells(netlist) == 2
    with pytest.raises(run_flow.FlowError):
        run_flow.layout_cells("module kenthal_cal (clk);\nendmodule\n")
