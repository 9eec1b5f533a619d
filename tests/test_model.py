"""The model's equations in Python and in Icarus, on parameters with known answers"""

import math
import shutil
import subprocess

import numpy as np
import pytest

from kenthal import channel, icarus, levermap, measure, model, sampler, settling, trim
from kenthal.levers import LEVERS

IDEAL = measure.ideal_levels(1.0, 0.7)
UNITS = np.array([[2e-6 * 2 ** bit for bit in range(8)]] * 2 + [[2e-7 * 2 ** bit for bit in range(8)]] * 2)
FIXED = np.array([1e-3, 1e-3, 2e-4, 2e-4])
IDEAL_SWITCH = sampler.Side(tau=1e-13, instant=(0.0, 0.0, 0.0), slope=0.0, pedestal=(0.0, 0.0, 0.0, 0.0),
                            feedthrough=0.0, memory=0.0)


def parameters(transfer=lambda level: level, timing=None, switches=None):
    """A channel whose static transfer is transfer(level) at every code, with ideal DAC levels."""
    hold = np.array([channel.VCM + IDEAL / 2, channel.VCM - IDEAL / 2])
    flat = np.zeros(IDEAL.size)
    lever_map = levermap.LeverMap([128] * 4, transfer(IDEAL), FIXED, UNITS)
    lever_map.nodes = [[(0, flat), (128, flat), (255, flat)] for _ in range(4)]
    lever_map.corners = [[flat] * 4, [flat] * 4]
    return model.Parameters(hold, hold.copy(), lever_map, np.full(IDEAL.size, 0.9),
                            np.array([-0.3, 0.0, 0.3]), np.full(3, 30e-12),
                            timing or settling.Settling(30e-9, 80e-9, 20e-9, 50e-9, 40e-9, 30e-9),
                            switches=switches)


def test_fixed_widths_come_from_the_buffer_instances():
    netlist = """.subckt buffer a b
XT1 s1 vbmon offb p1_0 p1_1 vdd vss tail_array unit_width=2.0 length=2.0 fixed_units=470
+ fixed_fingers=94
XT2 s2 vbmon offb p2_0 p2_1 vdd vss tail_array unit_width=2.0 fixed_units=470
XT3 s3 vbxon offb p3_0 p3_1 vdd vss tail_array unit_width=0.3 fixed_units=700
XT4 s4 vbxon offb p4_0 p4_1 vdd vss tail_array
.ends
.subckt tail_array d vb en b0 b1 vdd vss unit_width=1.0 length=2.0 fixed_units=1020 fixed_fingers=102
.ends
"""
    assert model.fixed_widths(netlist) == pytest.approx([940.0, 940.0, 210.0, 1020.0])
    assert model.fixed_widths(netlist.replace("XT4", "* XT4")) is None
    assert model.fixed_widths("* nothing here") is None


def test_fixed_widths_come_from_the_extracted_devices_on_the_tail_drains():
    netlist = """.subckt buffer a b
X7 s2 vbmon vss vss sg13_lv_nmos ad=3.4p l=2u w=10u m=94
X9 vbmon offb xt1_m4 vss sg13_lv_nmos l=0.13u w=1u m=2
X15 s1 vbmon vss vss sg13_lv_nmos l=2u w=10u m=90
X16 s1 vbmon vss vss sg13_lv_nmos l=2u w=10u m=4
X24 s3 vbxon vss vss sg13_lv_nmos l=2u w=1.5u m=140
X25 s4 vbxon vss vss sg13_lv_nmos l=2u w=1500n m=140
X26 s4 g3 vss vss sg13_lv_nmos l=2u w=0.3u m=8
.ends
"""
    assert model.fixed_widths(netlist) == pytest.approx([940.0, 940.0, 210.0, 210.0])
    assert model.fixed_widths(netlist.replace("X24 s3", "X24 s9")) is None


def test_at_level_is_exact_for_a_cubic_on_an_uneven_axis():
    axis = np.sort(np.random.default_rng(1).uniform(-0.3, 0.3, 64))
    table = 0.2 + 1.01 * axis - 0.3 * axis ** 2 + 0.05 * axis ** 3
    for level in (-0.31, -0.1234, 0.0, 0.2999, 0.31):
        assert model.at_level(axis, table, level) == pytest.approx(0.2 + 1.01 * level - 0.3 * level ** 2
                                                                   + 0.05 * level ** 3, abs=1e-12)


def test_static_output_follows_the_hold_common_mode_slope():
    found = parameters()
    found.common_slope = np.full(IDEAL.size, 0.01)
    middle = found.table_common
    assert model.static_output(found, [128] * 4, middle + 0.05, middle - 0.05) == pytest.approx(0.1)
    assert model.static_output(found, [128] * 4, middle + 0.04, middle - 0.06) == pytest.approx(0.1 - 0.01 * 0.01)


def test_include_names_every_table_and_the_missing_sampler():
    text = model.include_text(parameters(), "test")
    assert "node_count[3] = 3;" in text and "axis[63] = " in text and "corner[1][3][63] = " in text
    assert "sampler_known = 0;" in text
    assert "sampler_known = 1;" in model.include_text(parameters(switches=IDEAL_SWITCH), "test")


def test_include_refuses_a_lever_with_too_few_codes():
    found = parameters()
    found.lever_map.nodes[2] = found.lever_map.nodes[2][:2]
    with pytest.raises(measure.MeasurementError):
        model.include_text(found, "test")


def needs_icarus():
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not installed, so the model cannot be checked")


def test_search_bench_reads_the_settled_levels_that_python_computes(tmp_path):
    needs_icarus()
    found = parameters(lambda level: 1.002 * level + 3e-4 + 0.01 * level ** 3)
    model.write_include(found, tmp_path, "test")
    bridge = icarus.BridgeSearch(tmp_path)
    try:
        x, y = bridge.measure([128] * 4)
    finally:
        bridge.close()
    assert np.array_equal(x, measure.digitize(IDEAL))
    expected = [model.static_output(found, [128] * 4, *pair) for pair in found.hold_levels.T]
    assert np.array_equal(y, measure.digitize(expected))


def test_short_waits_read_levels_that_have_not_settled(tmp_path):
    needs_icarus()
    slow = settling.Settling(400e-9, 900e-9, 300e-9, 700e-9, 400e-9, 300e-9)
    model.write_include(parameters(timing=slow), tmp_path, "test")
    bridge = icarus.BridgeSearch(tmp_path, settle_cycles=20)
    try:
        x, y = bridge.measure([128] * 4)
    finally:
        bridge.close()
    assert not np.array_equal(x, measure.digitize(IDEAL))
    # each reading lags the last level by about one code step, so the slope comes out short
    assert measure.line_fit(IDEAL, x * measure.LSB)[0] < 0.999


def test_a_wait_one_cycle_short_of_the_recharge_reads_an_error(tmp_path):
    needs_icarus()
    # the hold nodes recharge from vss to the 0.3 V of code 0 in 95 ns ln(0.3 V / 30 uV), 875 ns, and every
    # other event settles within 200 ns
    found = parameters(timing=settling.Settling(10e-9, 20e-9, 10e-9, 20e-9, 95e-9, 20e-9))
    model.write_include(found, tmp_path, "test")
    needed = 95e-9 * math.log(0.3 / 30e-6)
    # the model moves its nodes a quarter time constant at a time, so a reading can lag by that much
    short, enough = math.ceil(needed / 10e-9) - 1, math.ceil((needed + 95e-9 / 4) / 10e-9) + 1
    errors = [trim.reading_error(found, [icarus.bridge_levels(tmp_path, [128] * 4, cycles)], []) for cycles in
              (short, enough)]
    assert 30e-6 < errors[0] < 60e-6 and errors[1] < 30e-6


def test_settled_readings_are_the_bypass_levels_and_the_table():
    found = parameters(lambda level: 1.002 * level + 3e-4)
    x, y = model.settled_readings(found, [128] * 4)
    assert np.allclose(x, IDEAL, atol=1e-12) and np.allclose(y, 1.002 * IDEAL + 3e-4, atol=1e-12)


def test_thru_bench_gives_the_third_harmonic_of_a_known_cubic(tmp_path):
    needs_icarus()
    cubic = 0.04
    model.write_include(parameters(lambda level: level + cubic * level ** 3, switches=IDEAL_SWITCH), tmp_path, "test")
    samples = icarus.run_thru(tmp_path, [128] * 4)
    expected = 20 * np.log10(cubic * 0.3 ** 2 / 4 / (1 + 3 * cubic * 0.3 ** 2 / 4))
    assert measure.harmonic_dbc(samples, 31, 3) == pytest.approx(expected, abs=0.05)
    assert measure.sfdr_db(samples, 31) == pytest.approx(-expected, abs=0.05)


def test_thru_bench_needs_a_characterised_sampler(tmp_path):
    needs_icarus()
    model.write_include(parameters(), tmp_path, "test")
    with pytest.raises(icarus.ModelError):
        icarus.run_thru(tmp_path, [128] * 4)


def test_bench_needs_its_parameters(tmp_path):
    needs_icarus()
    with pytest.raises(icarus.ModelError):
        icarus.BridgeSearch(tmp_path)


STUB = """
module kenthal_cal #(parameter int SETTLE_CYCLES = 147) (
  input logic clk, rst_n, input logic signed [13:0] sample_code, input logic sample_valid,
  output logic sample_request, input logic freeze, override,
  input logic [7:0] tester_p1, tester_p2, tester_p3, tester_p4,
  output logic [7:0] p1, p2, p3, p4, output logic [5:0] dac, output logic cal, bypass, done, updated);
  initial begin
    {p1, p2, p3, p4} = {4{8'd128}};
    {dac, cal, bypass, done, updated, sample_request} = '0;
    @(posedge rst_n);
    forever begin
      cal <= 1;
      for (int phase = 1; phase >= 0; phase--) begin
        bypass <= phase;
        for (int level = 0; level < 64; level++) begin
          dac <= level;
          repeat (SETTLE_CYCLES) @(posedge clk);
          sample_request <= 1;
          do @(posedge clk); while (!sample_valid);
          sample_request <= 0;
        end
      end
      updated <= 1;
      @(posedge clk);
      updated <= 0;
    end
  end
endmodule
"""


def test_logic_hook_records_readings_and_counts_where_search_py_differs(tmp_path):
    needs_icarus()
    model.write_include(parameters(lambda level: 1.01 * level), tmp_path, "test")
    stub = tmp_path / "stub_cal.sv"
    stub.write_text(STUB)
    readings, updates, done, levels = icarus.run_logic(tmp_path, stub, iterations=3)
    assert updates == [[128] * 4] * 3 and done == [0, 0, 0]
    assert np.array_equal(readings[0][0], measure.digitize(IDEAL))
    assert np.allclose(levels[0][0], IDEAL, atol=1e-6) and np.allclose(levels[2][1], 1.01 * IDEAL, atol=1e-6)
    assert trim.reading_error(parameters(lambda level: 1.01 * level), levels, updates) < 1e-6
    # search.py lowers both gain codes at once from a 1 % gain error, where the stub holds them
    assert icarus.differences(readings, updates, LEVERS) == 3
    assert icarus.differences(readings[:1], [[96, 96, 128, 128]], LEVERS) == 0


def test_record_with_a_garbled_line_or_missing_readings_fails(tmp_path):
    record = tmp_path / "record.txt"
    record.write_text("update 1 128 128 128 128 0\n")
    with pytest.raises(icarus.ModelError):
        icarus.read_record(record)
    record.write_text("reading 0 1 0 12\nsomething else\n")
    with pytest.raises(icarus.ModelError):
        icarus.read_record(record)
    record.write_text("reading 0 1 0 12 not-a-level\nupdate 1 128 128 128 128 0\n")
    with pytest.raises(icarus.ModelError):
        icarus.read_record(record)
    with pytest.raises(icarus.ModelError):
        icarus.read_record(tmp_path / "missing.txt")


def test_digitizer_rounds_and_clips_as_the_python_one(tmp_path):
    needs_icarus()
    volts = [0.0, 1e-5, -1e-5, 0.123456, -0.2999, 0.6, -0.6, 3.1e-5]
    bench = tmp_path / "digitizer_bench.sv"
    bench.write_text("`timescale 1ps/1fs\nmodule digitizer_bench;\n  logic clock = 0, request = 1, valid;\n"
                     "  logic signed [13:0] code;\n  real vp = 0, vn = 0;\n"
                     "  digitizer adc (.clock, .request, .vp, .vn, .code, .valid);\n  initial begin\n"
                     + "".join(f"    vp = {v!r}; #1 clock = 1; #1 clock = 0; #1 $display(\"%0d\", code);\n"
                               for v in volts) + "    $finish;\n  end\nendmodule\n")
    program = tmp_path / "digitizer.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(channel.ROOT / "model/digitizer.sv"), str(bench)],
                   check=True)
    output = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, check=True).stdout
    found = [int(line) for line in output.splitlines() if line.strip().lstrip("-").isdigit()]
    assert found == list(measure.digitize(volts))


def test_calibration_logic_follows_search_py_on_the_model(tmp_path):
    needs_icarus()
    logic = channel.ROOT / "rtl/kenthal_cal.sv"
    if not logic.exists():
        pytest.fail("rtl/kenthal_cal.sv is missing")
    model.write_include(parameters(lambda level: 1.004 * level - 2e-4 + 0.02 * level ** 3), tmp_path, "test")
    readings, updates, _, _ = icarus.run_logic(tmp_path, logic, iterations=3)
    assert len(updates) == 3 and updates[0] != [128] * 4
    assert icarus.differences(readings, updates, LEVERS) == 0
