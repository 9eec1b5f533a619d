"""The channel at DC in ngspice, for the search and the self-measurement"""

import os
from pathlib import Path

import numpy as np

from . import ngspice

ROOT = Path(__file__).resolve().parent.parent
LEVERS = ("p1", "p2", "p3", "p4")
BITS = 8
CODES = 64
REFP, REFN, VCM = 1.0, 0.7, 0.85
SAME_SAMPLE_UV = 100
PATH_OPTIONS = ".option method=gear reltol=1e-4"
BUFFER_OPTIONS = ".option method=gear reltol=1e-5 vntol=1e-7"
LOADS = ["xloadp outp 0 cap_cmim w=11.55e-6 l=11.55e-6 m=1", "xloadn outn 0 cap_cmim w=11.55e-6 l=11.55e-6 m=1"]


def code_sources(codes, volts):
    """Voltage sources for the tail codes, one per bit."""
    lines = []
    for lever, code in zip(LEVERS, codes):
        for bit in range(BITS):
            lines.append(f"v{lever}_{bit} {lever}_{bit} 0 {volts if code >> bit & 1 else 0}")
    return lines


def tail_ports():
    return " ".join(f"{lever}_{bit}" for lever in LEVERS for bit in range(BITS))


def path_bench(volts):
    """The whole channel at DC in calibration mode, clock low, its DAC code following the source vindex."""
    lines = [
        f"vdd vdd 0 {volts}",
        f"vrefp refpsrc 0 {REFP}", f"vrefn refnsrc 0 {REFN}",
        "rrefp refpsrc refp 50", "rrefn refnsrc refn 50",
        f"vinp sinp 0 {VCM}", f"vinn sinn 0 {VCM}", "rinp sinp inp 50", "rinn sinn inn 50",
        "vclk clk 0 0", f"vcal cal 0 {volts}", "vbypass bypass 0 0", "vindex index 0 0",
    ]

    # Gray code of the swept index, so that one tree level switches between sweep points
    def bit(number):
        return f"(floor(v(index)/{2**number}+1e-3)-2*floor(v(index)/{2**(number + 1)}+1e-3))"

    for number in range(6):
        low, high = bit(number), bit(number + 1)
        lines.append(f"bdac{number} dac_{number} 0 v={volts}*({low}+{high}-2*{low}*{high})")
    lines += code_sources([128] * 4, volts)
    dac = " ".join(f"dac_{bit}" for bit in range(6))
    lines += [f"xchannel inp inn outp outn clk cal bypass refp refn {dac} {tail_ports()} vdd 0 kenthal_channel", *LOADS, PATH_OPTIONS]
    return lines


def gray(index):
    return index ^ (index >> 1)


def in_code_order(vector):
    """Values of a path sweep, which steps through the DAC codes in Gray order, put in code order."""
    ordered = np.empty_like(vector)
    ordered[[gray(index) for index in range(len(vector))]] = vector
    return ordered


def buffer_bench(volts, hold_levels):
    """The buffer and its bias alone, its inputs at recorded hold levels that follow the source vindex.

    The channel instantiates the bias and the buffer before anything else, so this deck draws
    the same mismatch values for them from the same seed.
    """
    lines = [f"vdd vdd 0 {volts}", "voff off 0 0", f"voffb offb 0 {volts}", "vindex index 0 0"]
    for side, levels in zip("pn", hold_levels):
        table = ", ".join(f"{code}, {level:.9f}" for code, level in enumerate(levels))
        lines.append(f"bhold{side} hold{side} 0 v=pwl(v(index), {table})")
    lines += code_sources([128] * 4, volts)
    lines += ["xbias vbm vbx vdd 0 bias", f"xbuffer holdp holdn outp outn vbm vbx off offb {tail_ports()} vdd 0 buffer", *LOADS, BUFFER_OPTIONS]
    return lines


def write_deck(folder, title, lines):
    """A deck with the corner's header and the cells that signoff hands over."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    deck = Path(folder) / f"{title}.sp"
    body = [f"* {title}", f".include {header}", f".include {netlist}", f".include {ROOT / 'spice/kenthal_channel.spice'}", *lines, ".end"]
    deck.write_text("\n".join(body) + "\n")
    return deck


class Channel:
    """One ngspice session that holds either the whole channel or the buffer alone, at one mismatch sample."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.volts = float(os.environ["SIGNOFF_VDD"])
        self.session = ngspice.Session(self.folder / "ngspice.log")
        self.sweeps = 0
        self.loaded = None
        self.hold_levels = None

    def load(self, which):
        if self.loaded == which:
            return
        if self.loaded:
            self.session.command("remcirc")
        lines = path_bench(self.volts) if which == "path" else buffer_bench(self.volts, self.hold_levels)
        self.session.load(write_deck(self.folder, f"{which}_dc", lines))
        self.loaded, self.codes = which, [128] * 4

    def set_codes(self, codes):
        for lever, old, new in zip(LEVERS, self.codes, codes):
            for bit in range(BITS):
                if (old ^ new) >> bit & 1:
                    self.session.alter(f"v{lever}_{bit}", self.volts if new >> bit & 1 else 0)
        self.codes = list(codes)

    def sweep(self, names):
        self.session.command(f"dc vindex 0 {CODES - 1} 1")
        self.sweeps += 1
        found = {name: self.session.vector(name) for name in names}
        if any(vector.size != CODES for vector in found.values()):
            raise ngspice.SimulationError(f"a DC sweep gave other than {CODES} points")
        return found

    def path_sweep(self, codes, bypass):
        """One DC sweep of the whole calibration path over the DAC codes, bypass set or clear."""
        self.load("path")
        self.set_codes(codes)
        self.session.alter("vbypass", self.volts if bypass else 0)
        found = self.sweep(("outp", "outn", "xchannel.dacp", "xchannel.dacn", "xchannel.holdp", "xchannel.holdn", "refp", "refn"))
        return {name: in_code_order(vector) for name, vector in found.items()}

    def levels(self, codes):
        """x at the output pins through the bypass with the buffer off, the DAC outputs, and the reference pins."""
        found = self.path_sweep(codes, bypass=True)
        return found["outp"] - found["outn"], found["xchannel.dacp"] - found["xchannel.dacn"], found["refp"][0], found["refn"][0]

    def through_path(self, codes):
        """y through the DAC, cal_switch and buffer. The hold levels are kept for the buffer sweeps."""
        found = self.path_sweep(codes, bypass=False)
        self.hold_levels = (found["xchannel.holdp"], found["xchannel.holdn"])
        return found["outp"] - found["outn"], found["refp"][0], found["refn"][0]

    def transfer(self, codes):
        """y from one DC sweep of the buffer and its arrays at the recorded hold levels."""
        if self.hold_levels is None:
            raise ngspice.SimulationError("no hold levels recorded: sweep the whole path first")
        self.load("buffer")
        self.set_codes(codes)
        found = self.sweep(("outp", "outn"))
        return found["outp"] - found["outn"]

    def same_sample(self, codes, through):
        """Largest difference in uV between the buffer alone and the whole path at the same codes."""
        error = float(abs(self.transfer(codes) - through).max()) * 1e6
        if error > SAME_SAMPLE_UV:
            raise ngspice.SimulationError(f"the buffer deck differs from the channel by {error:.1f} uV, "
                                          "so it does not hold the same mismatch sample")
        return error
