"""Deck lines of the DC benches"""

import math
import re

import numpy as np
import pytest

from kenthal import channel, ngspice


def test_code_sources_set_the_right_bits():
    lines = channel.code_sources([128, 1, 255, 0], 1.2)
    high = {line.split()[0] for line in lines if line.split()[-1] == "1.2"}
    assert high == {"vp1_7", "vp2_0", *{f"vp3_{bit}" for bit in range(8)}}
    assert len(lines) == 32


def test_dac_bits_follow_the_swept_index_in_gray_code():
    lines = [line for line in channel.path_bench(1.2) if line.startswith("bdac")]
    assert len(lines) == 6
    codes = []
    for index in range(64):
        code = 0
        for line in lines:
            bit = int(re.match(r"bdac(\d)", line)[1])
            expression = line.split("v=", 1)[1].replace("v(index)", str(float(index)))
            volts = eval(expression, {"floor": math.floor})
            assert volts in (0, 1.2)
            code |= (volts > 0) << bit
        codes.append(code)
    assert codes[:5] == [0, 1, 3, 2, 6]
    assert sorted(codes) == list(range(64))
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(codes, codes[1:]))


def test_path_sweep_is_put_back_in_code_order():
    swept = np.array([channel.gray(index) * 10.0 for index in range(64)])
    assert list(channel.in_code_order(swept)) == [code * 10.0 for code in range(64)]
    assert channel.in_code_order(np.arange(64.0))[2] == 3.0


def test_buffer_bench_holds_the_recorded_levels():
    levels = ([0.7 + code * 0.3 / 63 for code in range(64)], [1.0 - code * 0.3 / 63 for code in range(64)])
    lines = channel.buffer_bench(1.2, levels)
    table = next(line for line in lines if line.startswith("bholdp"))
    assert "63, 1.000000000" in table and "0, 0.700000000" in table
    assert lines.index(next(line for line in lines if line.startswith("xbias"))) < lines.index(
        next(line for line in lines if line.startswith("xbuffer")))


def test_channel_instantiates_bias_and_buffer_first():
    # the buffer deck draws the same mismatch sample only while this order holds
    text = (channel.ROOT / "spice/kenthal_channel.spice").read_text()
    instances = [line.split()[0] for line in text.splitlines() if line.lower().startswith("x")]
    assert instances[:2] == ["xbias", "xbuffer"]


def test_feedthrough_dummies_match_the_sampling_switch():
    schematic = (channel.ROOT / "xschem/boot_switch.sch").read_text()
    switch = re.search(r"name=Msw l=(\S+) w=(\S+) ng=(\S+)", schematic)
    top = (channel.ROOT / "spice/kenthal_channel.spice").read_text()
    dummies = re.findall(r"(?m)^xdummy\w+ .* w=(\S+) l=(\S+) ng=(\S+)", top)
    assert len(dummies) == 2
    for width, length, fingers in dummies:
        assert (length, width, fingers) == switch.groups()


def test_lag_of_a_single_pole():
    frequency, tau = 1e9, 30e-12
    assert channel.lag(1 / (1 + 2j * np.pi * frequency * tau), frequency) == pytest.approx(tau, rel=1e-12)
    assert channel.lag(0.5 / (1 + 2j * np.pi * frequency * 2 * tau), frequency) == pytest.approx(2 * tau, rel=1e-12)


def test_lag_refuses_an_inverted_response():
    with pytest.raises(ngspice.SimulationError):
        channel.lag(-0.95 + 0.03j, 1e9)


def test_derived_subckt_drops_instances_and_keeps_the_order():
    lines = channel.derived_subckt("kenthal_sampler", ("xdac", "xwiredp", "xwiredn"), ("dacp", "dacn"))
    instances = [line.split()[0] for line in lines if line[:1].lower() == "x"]
    assert "xdac" not in instances and instances[:2] == ["xbias", "xbuffer"]
    assert lines[[line.startswith(".subckt") for line in lines].index(True)].startswith(".subckt kenthal_sampler dacp dacn ")
    with pytest.raises(ngspice.SimulationError):
        channel.derived_subckt("nothing", ("xnothere",), ())


def test_buffer_bench_sweeps_one_lever_through_the_unit_codes():
    lines = channel.buffer_bench(1.2, ([0.85] * 64, [0.85] * 64))
    bit = next(line for line in lines if line.startswith("bp3_0 "))
    assert "v(select_p3)" in bit and "v(code_p3)" in bit
    assert channel.unit_codes() == [128, 127, 126, 125, 123, 119, 111, 95, 63]
