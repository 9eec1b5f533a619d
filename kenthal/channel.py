"""The channel at DC in ngspice, for the search and the self-measurement"""

import os
import time
from pathlib import Path

import numpy as np

from . import ngspice

ROOT = Path(__file__).resolve().parent.parent
LEVERS = ("p1", "p2", "p3", "p4")
BITS = 8
CODES = 64
REFP, REFN, VCM = 1.0, 0.7, 0.85
SAME_SAMPLE_UV = 100
RESET_CODE = 128
UNIT_STEPS = 8
AC_FREQUENCY = 1e9
# A 1e12 ohm shunt on every node holds the extracted buffer's floating wiring nets, which cut a
# buffer sweep from about 7 s to 2 s and moved the levels by under 1 uV. The first plain Newton
# solve of each operating point never converged from scratch, so it is skipped for gmin stepping.
# The first point of a buffer sweep with both main tails at 255 failed gmin stepping at ss, 1.26 V and
# 85 C under the default 50 iterations of a sweep point, where a plain operating point converged, so
# buffer sweeps allow 200. Their dynamic gmin stepping moves gmin by a factor of 3 a step, not the
# default 10: with 10, the first point at tail codes 255, 255, 128, 128 (and at 255 on all four) failed
# every stepping on 3 of 96 sweeps of the trim's samples at tt, ss_cold and ff_hot at four code sets,
# and with 3 all 96 converged; nine sweeps that converged either way moved by at most 1 nV.
PATH_OPTIONS = ".option method=gear reltol=1e-4 rshunt=1e12 noopiter"
BUFFER_OPTIONS = ".option method=gear reltol=1e-5 vntol=1e-7 rshunt=1e12 noopiter itl2=200 gminfactor=3"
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


def unit_codes():
    """Codes of one lever along the unit sweep: 128, 127, then 127 with each lower bit cleared in turn."""
    top = 2 ** (BITS - 1)
    return [top, top - 1] + [top - 1 - 2 ** bit for bit in range(BITS - 1)]


def buffer_bench(volts, hold_levels):
    """The buffer and its bias alone, its inputs at recorded hold levels that follow the source vindex.

    The channel instantiates the bias and the buffer before anything else, so this deck draws
    the same mismatch values for them from the same seed. The buffer has a supply of its own,
    whose current is the sum of the four tails. Each lever takes its code from the source
    vcode_<lever>, or follows vunit through the unit codes while vselect_<lever> is high. Each
    bit ramps between two points of vunit, so that the sweep converges from one point to the next.
    """
    lines = [f"vdd vdd 0 {volts}", f"vddb vddb 0 {volts}", "vindex index 0 0", "vunit unit 0 0", "voff off 0 0",
             f"voffb offb 0 {volts}"]
    for side, levels, phase in zip("pn", hold_levels, (0, 180)):
        table = ", ".join(f"{code}, {level:.9f}" for code, level in enumerate(levels))
        lines.append(f"vshift{side} shift{side} 0 dc 0 ac 0.5 {phase}")
        lines.append(f"bhold{side} hold{side} 0 v=pwl(v(index), {table})+v(shift{side})")
    for lever in LEVERS:
        lines += [f"vcode_{lever} code_{lever} 0 {RESET_CODE}", f"vselect_{lever} select_{lever} 0 0"]
        for bit in range(BITS):
            coded = f"(floor(v(code_{lever})/{2 ** bit}+1e-3)-2*floor(v(code_{lever})/{2 ** (bit + 1)}+1e-3))"
            swept = "pwl(v(unit), " + ", ".join(f"{index}, {code >> bit & 1}" for index, code in enumerate(unit_codes())) + ")"
            lines.append(f"b{lever}_{bit} {lever}_{bit} 0 v={volts}*(v(select_{lever})>0.5?{swept}:{coded})")
    lines += ["xbias vbm vbx vdd 0 bias", f"xbuffer holdp holdn outp outn vbm vbx off offb {tail_ports()} vddb 0 buffer",
              *LOADS, BUFFER_OPTIONS]
    return lines


def derived_subckt(name, dropped, ports):
    """The channel's top level as subckt name, without the dropped instances, with inner nets made ports.

    The instances ahead of the first dropped one keep their order, so they draw the channel's mismatch.
    """
    lines, dropping, found = [], False, set()
    for line in (ROOT / "spice/kenthal_channel.spice").read_text().splitlines():
        lowered = line.strip().lower()
        if lowered.startswith(".subckt kenthal_channel"):
            line = line.replace("kenthal_channel", f"{name} {' '.join(ports)}", 1)
        elif lowered.startswith(".ends"):
            line = f".ends {name}"
        if lowered.startswith("x"):
            dropping = lowered.split()[0] in dropped
            found.add(lowered.split()[0])
        elif not lowered.startswith("+"):
            dropping = False
        if not dropping:
            lines.append(line)
    if not any(line.startswith(f".subckt {name} ") for line in lines) or not set(dropped) <= found:
        raise ngspice.SimulationError(f"the top level has no kenthal_channel with {', '.join(dropped)} to drop")
    return lines


def write_deck(folder, title, lines):
    """A deck with the corner's header and the cells that signoff hands over."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    deck = Path(folder) / f"{title}.sp"
    body = [f"* {title}", f".include {header}", f".include {netlist}", f".include {ROOT / 'spice/kenthal_channel.spice'}", *lines, ".end"]
    deck.write_text("\n".join(body) + "\n")
    return deck


class Channel:
    """One ngspice session that holds the whole channel, the buffer alone or another deck, at one mismatch sample.

    The CPU time of every kind of run is kept in costs, as [count, seconds].
    """

    def __init__(self, folder):
        self.folder = Path(folder)
        self.volts = float(os.environ["SIGNOFF_VDD"])
        self.session = ngspice.Session(self.folder / "ngspice.log")
        self.sweeps = 0
        self.loaded = None
        self.hold_levels = None
        self.shift = 0.0
        self.costs = {}

    def charge(self, kind, started):
        count, seconds = self.costs.get(kind, (0, 0.0))
        self.costs[kind] = (count + 1, seconds + time.process_time() - started)

    def load(self, which, lines=None):
        if self.loaded == which:
            return
        if self.loaded:
            self.session.command("remcirc")
        if lines is None:
            lines = path_bench(self.volts) if which == "path" else buffer_bench(self.volts, self.hold_levels)
        self.session.load(write_deck(self.folder, f"{which}_dc" if which in ("path", "buffer") else which, lines))
        self.loaded, self.codes, self.shift = which, [RESET_CODE] * 4, 0.0

    def set_codes(self, codes):
        codes = [int(code) for code in codes]
        if any(not 0 <= code < 2 ** BITS for code in codes):
            raise ValueError(f"codes {codes} lie outside 0 to {2 ** BITS - 1}")
        for lever, old, new in zip(LEVERS, self.codes, codes):
            if self.loaded == "buffer":
                if old != new:
                    self.session.alter(f"vcode_{lever}", new)
                continue
            for bit in range(BITS):
                if (old ^ new) >> bit & 1:
                    self.session.alter(f"v{lever}_{bit}", self.volts if new >> bit & 1 else 0)
        self.codes = codes

    def sweep(self, names):
        self.session.command(f"dc vindex 0 {CODES - 1} 1")
        self.sweeps += 1
        found = {name: self.session.vector(name) for name in names}
        if any(vector.size != CODES for vector in found.values()):
            raise ngspice.SimulationError(f"a DC sweep gave other than {CODES} points")
        return found

    def path_sweep(self, codes, bypass):
        """One DC sweep of the whole calibration path over the DAC codes, bypass set or clear."""
        started = time.process_time()
        self.load("path")
        self.set_codes(codes)
        self.session.alter("vbypass", self.volts if bypass else 0)
        found = self.sweep(("outp", "outn", "xchannel.dacp", "xchannel.dacn", "xchannel.holdp", "xchannel.holdn", "refp", "refn"))
        self.charge("path sweep", started)
        return {name: in_code_order(vector) for name, vector in found.items()}

    def levels(self, codes):
        """x at the output pins through the bypass with the buffer off, the DAC outputs, and the reference pins."""
        found = self.path_sweep(codes, bypass=True)
        self.bypass_levels = (found["outp"], found["outn"])
        return found["outp"] - found["outn"], found["xchannel.dacp"] - found["xchannel.dacn"], found["refp"][0], found["refn"][0]

    def through_path(self, codes):
        """y through the DAC, cal_switch and buffer. The hold levels are kept for the buffer sweeps."""
        found = self.path_sweep(codes, bypass=False)
        self.hold_levels = (found["xchannel.holdp"], found["xchannel.holdn"])
        return found["outp"] - found["outn"], found["refp"][0], found["refn"][0]

    def load_buffer(self, codes, shift=0.0):
        if self.hold_levels is None:
            raise ngspice.SimulationError("no hold levels recorded: sweep the whole path first")
        self.load("buffer")
        self.set_codes(codes)
        if shift != self.shift:
            self.session.alter("vshiftp", shift)
            self.session.alter("vshiftn", shift)
            self.shift = shift

    def buffer_sweep(self, codes, shift=0.0):
        """outp and outn from one DC sweep of the buffer at the recorded hold levels, moved by shift in common mode."""
        started = time.process_time()
        self.load_buffer(codes, shift)
        found = self.sweep(("outp", "outn"))
        self.charge("buffer sweep", started)
        return found["outp"], found["outn"]

    def transfer(self, codes, shift=0.0):
        """y from one DC sweep of the buffer and its arrays at the recorded hold levels."""
        positive, negative = self.buffer_sweep(codes, shift)
        return positive - negative

    def same_sample(self, codes, through, alone=None):
        """Largest difference in uV between the buffer alone and the whole path at the same codes."""
        error = float(abs((self.transfer(codes) if alone is None else alone) - through).max()) * 1e6
        if error > SAME_SAMPLE_UV:
            raise ngspice.SimulationError(f"the buffer deck differs from the channel by {error:.1f} uV, "
                                          "so it does not hold the same mismatch sample")
        return error

    def tail_currents(self, lever, codes):
        """Buffer supply current at the unit codes of one lever, the others at codes, hold near mid-scale."""
        started = time.process_time()
        self.load_buffer(codes)
        self.session.alter("vindex", (CODES - 1) / 2)
        self.session.alter(f"vselect_{lever}", 1)
        self.session.command(f"dc vunit 0 {len(unit_codes()) - 1} {1 / UNIT_STEPS}")
        current = -self.session.vector("i(vddb)")[::UNIT_STEPS]
        self.session.alter(f"vselect_{lever}", 0)
        if current.size != len(unit_codes()):
            raise ngspice.SimulationError(f"the unit sweep of {lever} gave {current.size} points")
        self.charge("unit sweep", started)
        return current

    def output_time_constants(self, codes, indices):
        """Time constant of outp - outn at the given hold level indices, from the phase of a small-signal run."""
        started = time.process_time()
        self.load_buffer(codes)
        found = []
        for index in indices:
            self.session.alter("vindex", index)
            self.session.command(f"ac lin 1 {AC_FREQUENCY} {AC_FREQUENCY}")
            found.append(lag(self.session.complex_vector("outp") - self.session.complex_vector("outn"),
                             AC_FREQUENCY))
        self.charge("small-signal runs", started)
        return np.array(found)


def lag(response, frequency):
    """First-order time constant of a low-pass response from its phase at a frequency well below the pole."""
    value = complex(np.ravel(response)[0])
    if not value.real > 0:
        raise ngspice.SimulationError(f"the small-signal response {value:.4g} has no positive real part")
    return -value.imag / (2 * np.pi * frequency * value.real)
