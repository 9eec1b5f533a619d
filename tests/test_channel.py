"""Deck lines of the DC benches"""

import math
import re

import numpy as np

from kenthal import channel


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
