"""Test DAC and bypass schematics"""

import os
import sys

# The 63 segments and 252 gates are drawn here, and the .sch files are written from this script.
OUT = sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__))

class Sch:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.n = 0
    def lab(self, x, y, net):
        self.n += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 0 {{name=l{self.n} lab={net}}}")
    def text(self, x, y, s, size=0.4):
        s = s.replace("{", "").replace("}", "")
        self.lines.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")
    def pin(self, kind, x, y, net, i):
        self.lines.append(f"C {{devices/{kind}.sym}} {x} {y} 0 0 {{name=p{i} lab={net}}}")
    def mos(self, kind, name, d, g, s, b, w, l, ng, x, y):
        sym = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}[kind]
        self.lines.append(f"C {{sg13g2_pr/{sym}.sym}} {x} {y} 0 0 {{name={name} l={l} w={w} ng={ng} m=1 model={sym} spiceprefix=X}}")
        top, bot = (d, s) if kind == "n" else (s, d)
        self.lab(x + 20, y - 30, top); self.lab(x - 20, y, g); self.lab(x + 20, y + 30, bot); self.lab(x + 20, y, b)
    def tg(self, name, a, b, gn, gp, wn, wp, l, x, y):
        """Transmission gate a<->b: NMOS gate gn, PMOS gate gp, bodies at vss and vdd."""
        self.mos("n", name + "n", a, gn, b, "vss", wn, l, 1, x, y)
        self.mos("p", name + "p", a, gp, b, "vdd", wp, l, 1, x + 120, y)
    def inv(self, name, a, y_, wn, wp, x, y, l="0.13u"):
        self.mos("p", name + "p", y_, a, "vdd", "vdd", wp, l, 1, x, y)
        self.mos("n", name + "n", y_, a, "vss", "vss", wn, l, 1, x, y + 80)
    def res(self, name, p, m, body, w, l, x, y):
        self.lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} w={w} l={l} model=rppd body={body} spiceprefix=X b=0 m=1}}")
        self.lab(x, y - 30, p); self.lab(x, y + 30, m)
    def cpar(self, name, net, c, x, y):
        self.lines.append(f"C {{sg13g2_pr/cap_cpara.sym}} {x} {y} 0 0 {{name={name} model=cparasitic C={c} spiceprefix=X}}")
        self.lab(x, y - 30, net); self.lab(x, y + 30, "vss")
    def write(self, path):
        self.lines.append("T {Written by xschem/draw_dac.py. Change the script and run it, not this file.} -600 -460 0 0 0.4 0.4 {}")
        open(path, "w").write("\n".join(self.lines) + "\n")


# Sizes, each with its reason (also written onto the schematics)
SEG_W, SEG_L = "1u", "36u"          # 36 squares of rppd, ~9.3 kOhm each: 63 of them give ~586 kOhm at tt, ~530 kOhm at bcs and 85 C (DR5: at least 500 kOhm)
EN_W, EN_NG = "80u", 16             # enable PMOS: ~32 Ohm at tt, ~38 Ohm at ss_cold, under the 50 Ohm budget (span error ~0.006%)
TG_WN, TG_WP, TG_L = "0.5u", "2u", "0.3u"   # tree TG: PMOS carries the 0.7..1.0 V range at ss_cold; L=0.3u has lower Vth than 0.13u (reverse short-channel), Ron <= 9 kOhm
BY_WN, BY_WP, BY_L = "0.5u", "2u", "0.3u"   # bypass TG: same cell, ~2 fF of junction on the output pin, pA leakage when off


def test_dac():
    s = Sch()
    ports = [("ipin", "refp"), ("ipin", "refn"), ("ipin", "en")] + [("ipin", f"d{k}") for k in range(6)] + \
            [("opin", "dacp"), ("opin", "dacn"), ("iopin", "vdd"), ("iopin", "vss")]
    for i, (kind, net) in enumerate(ports):
        s.pin(kind, -600, i * 40, net, i + 1)
    s.text(-600, -400, "test_dac: 6-bit differential rppd-string DAC. dacp = tap i, dacn = tap 63-i, i = d5..d0. tap 0 = refn, tap 63 = string top (refp through the enable PMOS).")
    s.text(-600, -360, "String: 63 rppd segments w=1u l=36u (36 sq, ~9.3 kOhm tt): ~586 kOhm tt, ~530 kOhm at res_bcs 85 C, so >= 500 kOhm (DR5) and ~0.5 uA.")
    s.text(-600, -320, "Enable: PMOS w=80u ng=16 l=0.13u, ~32 Ohm tt / 38 Ohm ss_cold: under 50 Ohm of the string, span error < 0.01%. Body on refp: its drain junction has no bias when on.")
    s.text(-600, -280, "Trees: TG nmos 0.5u/0.3u + pmos 2u/0.3u, Ron <= 9 kOhm over 0.7..1.0 V at ss_cold (6 levels ~ 54 kOhm, below the ~150 kOhm string tap resistance), pA leakage, ~2 fF a node.")
    s.text(-600, -240, "Code inverters: 1u/2u, each bit's true and complement drive up to 128 TG gates (~0.4 pF) in a few ns; the pin sees one inverter.")
    # enable inverter and switch
    s.inv("Mien", "en", "enb", "1u", "2u", -300, 400)
    s.mos("p", "Men", "refp", "enb", "top", "refp", EN_W, "0.13u", EN_NG, -100, 400)
    s.cpar("Cenb", "enb", "5f", -300, 700)
    s.cpar("Crefp", "refp", "5f", -200, 700)
    s.cpar("Ctop", "top", "5f", -100, 700)
    # string: R_k between tap k (top) and tap k-1
    tap = lambda k: "refn" if k == 0 else ("top" if k == 63 else f"t{k}")
    for k in range(1, 64):
        s.res(f"R{k}", tap(k), tap(k - 1), "vss", SEG_W, SEG_L, 0, (64 - k) * 100)
    # code bit inverters: dk -> dkb -> dkt
    for k in range(6):
        s.inv(f"Mib{k}", f"d{k}", f"d{k}b", "1u", "2u", -300, 1000 + k * 400)
        s.inv(f"Mit{k}", f"d{k}b", f"d{k}t", "1u", "2u", -150, 1000 + k * 400)
        s.cpar(f"Cb{k}", f"d{k}b", "10f", -300, 1200 + k * 400)
        s.cpar(f"Ct{k}", f"d{k}t", "10f", -150, 1200 + k * 400)
    # trees. p: node pL_j picks p(L-1)_(2j+1) when dL=1; n: picks the other one (63-i is i with every bit inverted)
    for tree, x0 in (("p", 400), ("n", 1800)):
        prev = [tap(k) for k in range(64)]
        for L in range(6):
            cur = []
            for j in range(len(prev) // 2):
                node = ("dac" + tree) if L == 5 else f"{tree}{L}_{j}"
                one, zero = (f"d{L}t", f"d{L}b") if tree == "p" else (f"d{L}b", f"d{L}t")
                x, y = x0 + L * 220, (j * 2 ** (L + 1)) * 100 + 2 ** L * 50
                s.tg(f"M{tree}{L}_{j}h", prev[2 * j + 1], node, one, zero, TG_WN, TG_WP, TG_L, x, y)
                s.tg(f"M{tree}{L}_{j}l", prev[2 * j], node, zero, one, TG_WN, TG_WP, TG_L, x, y + 100)
                cur.append(node)
            prev = cur
    s.cpar("Cdacp", "dacp", "5f", 1600, 3400)
    s.cpar("Cdacn", "dacn", "5f", 3000, 3400)
    s.write(os.path.join(OUT, "test_dac.sch"))


def bypass_mux():
    s = Sch()
    ports = [("iopin", "dacp"), ("iopin", "dacn"), ("iopin", "outp"), ("iopin", "outn"), ("ipin", "bypass"),
             ("opin", "off"), ("opin", "offb"), ("iopin", "vdd"), ("iopin", "vss")]
    for i, (kind, net) in enumerate(ports):
        s.pin(kind, -600, i * 40, net, i + 1)
    s.text(-600, -320, "bypass_mux: TG dacp-outp and dacn-outn, on only while bypass is high (DR3: no switch in the signal path in normal mode).")
    s.text(-600, -280, "TG nmos 0.5u/0.3u + pmos 2u/0.3u: Ron <= 9 kOhm over 0.7..1.0 V at ss_cold (the DAC behind it is ~150 kOhm), ~2 fF of junction on each output pin, pA off leakage at ff_hot.")
    s.text(-600, -240, "off = bypass (opens the buffer's PMOS load headers, pulls its tails to vss), offb = its complement (tail enable). Final drivers 2u/4u hold header gates and tail nets firmly.")
    # bypass -> bb (shared first stage)
    s.inv("Mia", "bypass", "bb", "1u", "2u", 0, 400)
    # TG gate drive: sw = bypass (nmos gates), bb (pmos gates)
    s.inv("Mis", "bb", "sw", "0.5u", "1u", 200, 400)
    s.tg("Mtgp", "dacp", "outp", "sw", "bb", BY_WN, BY_WP, BY_L, 500, 400)
    s.tg("Mtgn", "dacn", "outn", "sw", "bb", BY_WN, BY_WP, BY_L, 500, 600)
    # off chain: bb -> off ; offb chain: bb -> ob1 -> offb
    s.inv("Mio", "bb", "off", "2u", "4u", 0, 800)
    s.inv("Mic", "bb", "ob1", "1u", "2u", 200, 800)
    s.inv("Mid", "ob1", "offb", "2u", "4u", 400, 800)
    for i, (net, c) in enumerate((("off", "20f"), ("offb", "20f"), ("outp", "3f"), ("outn", "3f"), ("dacp", "5f"), ("dacn", "5f"), ("bb", "2f"), ("sw", "2f"))):
        s.cpar(f"C{net}", net, c, 800 + i * 100, 1000)
    s.write(os.path.join(OUT, "bypass_mux.sch"))


test_dac()
bypass_mux()


def symbol(name, left, right):
    """A box symbol whose pin order is the port order (left side top to bottom, then right side)."""
    h = 20 * max(len(left), len(right)) + 20
    L = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
         'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
         f"B 4 -100 -20 100 {h - 20} {{}}", f"T {{@symname}} -40 {h - 15} 0 0 0.3 0.3 {{}}", "T {@name} -40 -40 0 0 0.3 0.3 {}"]
    for side, pins in ((-1, left), (1, right)):
        for i, (net, d) in enumerate(pins):
            y = i * 20
            x = side * 120
            L.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={net} dir={d}}}")
            L.append(f"L 7 {x} {y} {side * 100} {y} {{}}")
            L.append(f"T {{{net}}} {side * 95 - (len(net) * 8 if side > 0 else 0)} {y - 6} 0 0 0.2 0.2 {{}}")
    open(os.path.join(OUT, name + ".sym"), "w").write("\n".join(L) + "\n")


symbol("test_dac", [("refp", "in"), ("refn", "in"), ("en", "in")] + [(f"d{k}", "in") for k in range(6)],
       [("dacp", "out"), ("dacn", "out"), ("vdd", "inout"), ("vss", "inout")])
symbol("bypass_mux", [("dacp", "inout"), ("dacn", "inout"), ("outp", "inout"), ("outn", "inout"), ("bypass", "in")],
       [("off", "out"), ("offb", "out"), ("vdd", "inout"), ("vss", "inout")])
