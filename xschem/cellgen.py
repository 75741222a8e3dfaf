#!/usr/bin/env python3
"""Draws the generated leaf cells (predrv, curbuf, sst_leg, leg_dec, level_dec, strongarm, cmp_mux,
zq_replica) as xschem sheets and symbols.

Run it from anywhere; it rewrites their .sch and .sym files in xschem/cells.
"""
import sys
from pathlib import Path

CELLS = Path(__file__).resolve().parent / "cells"
HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
GENERATED = "Drawn by xschem/cellgen.py: edit the script and run it again"

COLUMN = 220
ROW = 200
PER_ROW = 8


class Sheet:
    """Devices, resistors and wire loads of one cell, placed in labelled groups."""

    def __init__(self, name, inputs, outputs, wire_scale="", extra_params=(), inouts=("vdd", "vss")):
        self.name = name
        self.inputs = list(inputs)
        self.outputs = list(outputs)
        self.inouts = list(inouts)
        self.wire_scale = wire_scale
        self.params = [("wire", "0.15f")] + list(extra_params)
        self.lines = []
        self.nets = set()
        self.labels = 0
        self.count = {"p": 0, "n": 0, "R": 0, "C": 0}
        self.y = 0
        self.x = 0
        self.in_row = 0

    # placement

    def group(self, title, note=None):
        if self.in_row:
            self.y += ROW
        self.y += 120
        self.lines.append(f"T {{{title}}} 0 {self.y - 100} 0 0 0.35 0.35 {{}}")
        if note:
            self.lines.append(f"T {{{note}}} 0 {self.y - 60} 0 0 0.2 0.2 {{}}")
        self.x = 0
        self.in_row = 0

    def _place(self):
        x, y = self.x, self.y
        self.in_row += 1
        self.x += COLUMN
        if self.in_row == PER_ROW:
            self.x = 0
            self.y += ROW
            self.in_row = 0
        return x, y

    def _label(self, x, y, net, flip):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {1 if flip else 0} {{name=l{self.labels} lab={net}}}")
        self.nets.add(net)

    # elements

    def mos(self, kind, drain, gate, source, fins, name=None, flavour="rvt"):
        """kind is 'p' or 'n'; the bulk goes to the matching rail."""
        self.count[kind] += 1
        name = name or f"{kind}{self.count[kind]}"
        x, y = self._place()
        symbol = f"{kind}mos_{flavour}"
        self.lines.append(f"C {{{symbol}.sym}} {x} {y} 0 0 {{name={name} nfin={_escape(fins)}}}")
        top, bottom = (source, drain) if kind == "p" else (drain, source)
        self._label(x - 20, y, gate, False)
        self._label(x + 20, y - 30, top, True)
        self._label(x + 20, y + 30, bottom, True)
        self._label(x + 20, y, "vdd" if kind == "p" else "vss", True)

    def resistor(self, top, bottom, value):
        self.count["R"] += 1
        x, y = self._place()
        self.lines.append(f"C {{res.sym}} {x + 20} {y} 0 0 {{name=R{self.count['R']} value=\"{_escape(value)}\" m=1}}")
        self._label(x + 20, y - 30, top, True)
        self._label(x + 20, y + 30, bottom, True)

    def capacitor(self, top, bottom, value):
        self.count["C"] += 1
        x, y = self._place()
        self.lines.append(f"C {{capa.sym}} {x + 20} {y} 0 0 {{name=C{self.count['C']} m=1 value=\"{_escape(value)}\"}}")
        self._label(x + 20, y - 30, top, True)
        self._label(x + 20, y + 30, bottom, True)

    def wire_loads(self, nets):
        scale = f"*{self.wire_scale}" if self.wire_scale else ""
        for net in nets:
            self.count["C"] += 1
            x, y = self._place()
            value = f"{{wire{scale}*cfactor}}"
            self.lines.append(f"C {{capa.sym}} {x + 20} {y} 0 0 {{name=C{self.count['C']} m=1 value=\"{_escape(value)}\"}}")
            self._label(x + 20, y - 30, net, True)
            self._label(x + 20, y + 30, "vss", True)

    def note(self, text):
        self.lines.append(f"T {{{text}}} 0 {self.y + ROW + 40} 0 0 0.2 0.2 {{}}")
        self.y += 60

    # static CMOS gates: the first input sits nearest the output in every stack

    def inv(self, out, a, fins=1):
        self.mos("p", out, a, "vdd", fins)
        self.mos("n", out, a, "vss", fins)

    def nand(self, out, inputs, fins=1):
        for a in inputs:
            self.mos("p", out, a, "vdd", fins)
        self._stack("n", out, inputs, "vss", fins)

    def nor(self, out, inputs, fins=1):
        self._stack("p", out, inputs, "vdd", fins)
        for a in inputs:
            self.mos("n", out, a, "vss", fins)

    def aoi21(self, out, a, b, c, fins=1):
        """out = not (a and b or c)"""
        self._stack("n", out, [a, b], "vss", fins)
        self.mos("n", out, c, "vss", fins)
        self.mos("p", out, a, f"{out}_t", fins)
        self.mos("p", out, b, f"{out}_t", fins)
        self.mos("p", f"{out}_t", c, "vdd", fins)

    def oai21(self, out, a, b, c, fins=1):
        """out = not ((a or b) and c)"""
        self.mos("n", out, a, f"{out}_s", fins)
        self.mos("n", out, b, f"{out}_s", fins)
        self.mos("n", f"{out}_s", c, "vss", fins)
        self._stack("p", out, [a, b], "vdd", fins)
        self.mos("p", out, c, "vdd", fins)

    def aoi22(self, out, a, b, c, d, fins=1):
        """out = not (a and b or c and d)"""
        self._stack("n", out, [a, b], "vss", fins, tag="s")
        self._stack("n", out, [c, d], "vss", fins, tag="u")
        for g in (a, b):
            self.mos("p", out, g, f"{out}_t", fins)
        for g in (c, d):
            self.mos("p", f"{out}_t", g, "vdd", fins)

    def _stack(self, kind, out, inputs, rail, fins, tag="s"):
        node = out
        for k, a in enumerate(inputs):
            below = rail if k == len(inputs) - 1 else f"{out}_{tag}{k + 1}"
            self.mos(kind, node, a, below, fins)
            node = below

    # output

    def local_nets(self):
        ports = set(self.inputs) | set(self.outputs) | set(self.inouts)
        return sorted(net for net in self.nets if net not in ports)

    def schematic(self):
        text = [HEADER.rstrip("\n")]
        pins = ([("ipin", p) for p in self.inputs] + [("opin", p) for p in self.outputs]
                + [("iopin", p) for p in self.inouts])
        for k, (kind, net) in enumerate(pins):
            text.append(f"C {{{kind}.sym}} -400 {k * 40} 0 0 {{name=p{k + 1} lab={net}}}")
        text.append(f"T {{{GENERATED}}} 0 -200 0 0 0.25 0.25 {{}}")
        return "\n".join(text + self.lines) + "\n"

    def symbol(self):
        left = self.inputs
        right = self.outputs + self.inouts
        height = 20 * max(len(left), len(right)) + 20
        fmt = " ".join(f"{key}=@{key}" for key, _ in self.params)
        template = " ".join(f"{key}={value}" for key, value in self.params)
        text = [
            "v {xschem version=3.4.7 file_version=1.2}", "G {}",
            f"K {{type=subcircuit\nformat=\"@name @pinlist @symname {fmt}\"\ntemplate=\"name=x1 {template}\"\n}}",
            "V {}", "S {}", "E {}",
            f"B 4 -80 -10 80 {height} {{}}",
        ]
        for k, net in enumerate(left):
            y = 10 + 20 * k
            text += [f"L 4 -100 {y} -80 {y} {{}}",
                     f"B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} {{name={net} dir=in}}",
                     f"T {{{net}}} -75 {y - 6} 0 0 0.15 0.15 {{}}"]
        for k, net in enumerate(right):
            y = 10 + 20 * k
            direction = "out" if net in self.outputs else "inout"
            text += [f"L 4 80 {y} 100 {y} {{}}",
                     f"B 5 97.5 {y - 2.5} 102.5 {y + 2.5} {{name={net} dir={direction}}}",
                     f"T {{{net}}} 75 {y - 6} 0 1 0.15 0.15 {{}}"]
        text += ["T {@symname} -60 -30 0 0 0.2 0.2 {}", f"T {{@name}} -60 {height + 5} 0 0 0.2 0.2 {{}}"]
        return "\n".join(text) + "\n"


def _escape(value):
    value = str(value)
    return value.replace("{", "\\{").replace("}", "\\}")


# predrv: one unit slice of predriver, scaled by w

PREDRV_FINS = {
    "select": 3,
    "first": 2,
    "first_stack": 4,
    "first_stack_p": 4,
    "switch_on": 4,
    "switch_on_stack_p": 5,
    "switch_off": 3,
    "hold": 1,
    "gp_dummy": 2,
}


def predrv():
    s = Sheet("predrv",
              ["main", "alt", "sel", "sel_b", "en_pu", "frc_pu_b", "en_pd_b", "frc_pd"],
              ["gp", "gn"], wire_scale="w", extra_params=[("w", "1")])
    f = {key: f"{{{value}*w}}" for key, value in PREDRV_FINS.items()}

    s.group("Cursor select: x_b = not (sel ? alt : main)",
            "3 fins a unit: two tri-state inverters, so that main and alt each load their net "
            "with one fixed gate whatever the code")
    s.mos("p", "main_t", "main", "vdd", f["select"], "mp")
    s.mos("p", "x_b", "sel", "main_t", f["select"], "msp")
    s.mos("n", "x_b", "sel_b", "main_s", f["select"], "msn")
    s.mos("n", "main_s", "main", "vss", f["select"], "mn")
    s.mos("p", "alt_t", "alt", "vdd", f["select"], "ap")
    s.mos("p", "x_b", "sel_b", "alt_t", f["select"], "asp")
    s.mos("n", "x_b", "sel", "alt_s", f["select"], "asn")
    s.mos("n", "alt_s", "alt", "vss", f["select"], "an")

    s.group("Forces: hu = x or frc_pu, hd = x and not frc_pd",
            "2 fins a unit, 4 in each stack. At 4 fins the p stack slows gn's turn-off just enough to "
            "track gp's turn-on from ss_105 to ff_m40. The enables act only in the last stage, so that "
            "x_b sees the same load whether or not the other half is enabled")
    s.mos("p", "hu", "x_b", "vdd", f["first"], "uxp")
    s.mos("p", "hu", "frc_pu_b", "vdd", f["first"], "ufp")
    s.mos("n", "hu", "x_b", "hu_s", f["first_stack"], "uxn")
    s.mos("n", "hu_s", "frc_pu_b", "vss", f["first_stack"], "ufn")
    s.mos("n", "hd", "x_b", "vss", f["first"], "dxn")
    s.mos("n", "hd", "frc_pd", "vss", f["first"], "dfn")
    s.mos("p", "hd", "x_b", "hd_t", f["first_stack_p"], "dxp")
    s.mos("p", "hd_t", "frc_pd", "vdd", f["first_stack_p"], "dfp")

    s.group("Switch drivers: gp = not (hu and en_pu), gn = not (hd or en_pd_b)",
            "into 8 (gp) or 7 (gn) switch fins a unit. Turn-on goes through a stack of 4 fins (5 for the "
            "slower p stack), turn-off through one device of 3, because it starts with the channel on and "
            "more Miller charge; 1 fin holds a disabled switch off")
    s.mos("n", "gp", "hu", "gp_s", f["switch_on"], "u2n")
    s.mos("n", "gp_s", "en_pu", "vss", f["switch_on"], "uen")
    s.mos("p", "gp", "hu", "vdd", f["switch_off"], "u2p")
    s.mos("p", "gp", "en_pu", "vdd", f["hold"], "uep")
    s.mos("p", "gn", "hd", "gn_t", f["switch_on_stack_p"], "d2p")
    s.mos("p", "gn_t", "en_pd_b", "vdd", f["switch_on_stack_p"], "dep")
    s.mos("n", "gn", "hd", "vss", f["switch_off"], "d2n")
    s.mos("n", "gn", "en_pd_b", "vss", f["hold"], "den")

    s.group("gp dummy load",
            "2 fins a unit, source and drain on vdd. The extra gate load holds gp's edges back onto gn's; "
            "a gate load tracks the switch's own over the corners, where a wire load would not")
    s.mos("p", "vdd", "gp", "vdd", f["gp_dummy"], "gpd")

    s.group("Wire loads, w unit slices side by side",
            "main and alt carry the slice's share of the cursor routing; gp and gn the route to the switches")
    s.wire_loads(["main", "alt", "main_t", "main_s", "alt_t", "alt_s", "x_b", "hu", "hu_s",
                  "hd", "hd_t", "gp_s", "gn_t", "gp", "gn"])
    return s


# curbuf: cursor net buffer, sized to the legs on its net

def curbuf():
    s = Sheet("curbuf", ["in"], ["out"], extra_params=[("w1p", "1"), ("w1n", "1"), ("w2", "4")])
    s.group("Two stages, w1p and w1n fins then w2",
            "w2 is about 1.5 fins a leg unit on the output; w1p and w1n set the net's rising and falling "
            "delay against the other cursors'")
    s.mos("p", "mid", "in", "vdd", "{w1p}", "p1")
    s.mos("n", "mid", "in", "vss", "{w1n}", "n1")
    s.mos("p", "out", "mid", "vdd", "{w2}", "p2")
    s.mos("n", "out", "mid", "vss", "{w2}", "n2")
    s.group("Wire loads")
    s.wire_loads(["mid"])
    return s


# sst_leg: switches and series resistors of one leg

def sst_leg():
    s = Sheet("sst_leg", ["gp", "gn"], [], inouts=["pad", "vdd", "vss"],
              extra_params=[("w", "1"), ("up", "1"), ("down", "1"), ("rpu", "3520"), ("rpd", "3810")])
    s.group("Pull-up half",
            "8 fins a unit: the switch stays a small share of the leg at FF; up=0 leaves a 1-fin stub for a trim leg")
    s.mos("p", "up", "gp", "vdd", "{max(8*w*up,1)}", "p1")
    s.resistor("up", "pad", "{rpu*rfactor}")
    s.group("Pull-down half",
            "7 fins a unit: matches the pull-up half's resistance at tt; down=0 leaves a 1-fin stub")
    s.mos("n", "dn", "gn", "vss", "{max(7*w*down,1)}", "n1")
    s.resistor("dn", "pad", "{rpd*rfactor}")
    s.group("Wire loads", "scaled with the switch that drives each node")
    s.wire_scale = "max(w*up,1)"
    s.wire_loads(["up"])
    s.wire_scale = "max(w*down,1)"
    s.wire_loads(["dn"])
    s.note("Separate resistors, so that either half can be switched off")
    return s


# leg_dec: static decode of one side's FFE selects, trim enables and modes. Each side has
# its own instance, so that txp and txn never share a select or enable wire.



ZQ_PREDRV_WEIGHTS = (1, 1, 2, 4, 8, 16, 32)


def leg_dec_ports():
    inputs = ([f"pre{k}" for k in range(3)] + [f"post{k}" for k in range(6)]
              + [f"zqpu{k}" for k in range(7)] + [f"zqpd{k}" for k in range(7)] + ["mode0", "mode1"])
    outputs = ([f"pre_sel{k}" for k in range(3)] + [f"pre_sel{k}_b" for k in range(3)]
               + [f"post_sel{k}" for k in range(6)] + [f"post_sel{k}_b" for k in range(6)]
               + ["ffe_en_pu", "ffe_en_pd_b", "big_en_pu", "big_en_pd_b", "frc_pu_b", "frc_pd"]
               + [f"zq_en_pu{k}" for k in range(7)] + [f"zq_en_pd{k}_b" for k in range(7)])
    return inputs, outputs


def _mode_decode(s, fins=1):
    s.inv("mode0_b", "mode0", fins)
    s.inv("mode1_b", "mode1", fins)
    s.nand("not_pd", ["mode1", "mode0"])
    s.inv("is_pd", "not_pd", 2)
    s.nand("not_pu", ["mode1", "mode0_b"])


def leg_dec():
    inputs, outputs = leg_dec_ports()
    s = Sheet("leg_dec", inputs, outputs)
    inner, buffer, select = 1, 2, 4

    s.group("Mode decode", "inverters 4 fins: each feeds about 20 fins of the mode outputs")
    _mode_decode(s, 4)

    s.group("Force outputs", "16 fins: each reaches all 22 predrvs of the side, 268 fins of gate each way")
    s.nor("frc_pu_b", ["mode1", "mode0"], 16)
    s.nand("frc_pd", ["mode1_b", "mode0_b"], 16)

    s.group("Mode enables", "4 fins: 32 units of predrv, 160 fins")
    s.nand("ffe_en_pu", ["mode1", "mode0"], 4)
    s.aoi22("ffe_en_pd_b", "mode1", "mode0", "mode1_b", "mode0_b", 4)
    s.inv("big_en_pu", "mode0", 4)
    s.nor("big_en_pd_b", ["mode1_b", "mode0"], 4)

    s.group("Pre-cursor selects, 7 clamped to 6",
            "4 fins on each output; tx_driver holds the select nets with decoupling")
    s.nand("pre12_b", ["pre1", "pre2"], inner)
    s.nand("pre_sel0_b", ["pre0", "pre12_b"], select)
    s.inv("pre_sel0", "pre_sel0_b", select)
    for k in (1, 2):
        s.inv(f"pre_sel{k}_b", f"pre{k}", select)
        s.inv(f"pre_sel{k}", f"pre_sel{k}_b", select)

    s.group("Post-cursor selects, 48 and up clamped to 47", "2 fins inside, 4 fins on each output")
    s.nand("post_sat_b", ["post4", "post5"], buffer)
    for k in range(6):
        s.inv(f"post{k}_b", f"post{k}", buffer)
    for k in range(4):
        s.nand(f"post_sel{k}", [f"post{k}_b", "post_sat_b"], select)
        s.inv(f"post_sel{k}_b", f"post_sel{k}", select)
    s.nand("post_sel4", ["post4_b", "post5_b"], select)
    s.inv("post_sel4_b", "post_sel4", select)
    s.inv("post_sel5", "post5_b", select)
    s.inv("post_sel5_b", "post_sel5", select)

    s.group("Impedance trim enables, gated by the replica modes",
            "1 fin inside; outputs 1 fin for two units of their trim predrv, at least 2, to settle in 250 ps at ss_105")
    for k, weight in enumerate(ZQ_PREDRV_WEIGHTS):
        size = max(buffer, weight // 2)
        s.inv(f"zqpu{k}_b", f"zqpu{k}", inner)
        s.nor(f"zq_en_pu{k}", [f"zqpu{k}_b", "is_pd"], size)
        s.nand(f"zq_en_pd{k}_b", [f"zqpd{k}", "not_pu"], size)

    s.group("Wire loads", "every local net and output")
    s.wire_loads(s.local_nets() + outputs)
    return s


# level_dec: both sides' level leg enables from the signed level code and the modes

def level_dec_ports():
    inputs = [f"lvl{k}" for k in range(6)] + ["mode0", "mode1"]
    outputs = []
    for side in ("p", "n"):
        outputs += [f"lv_en_pu{k}_{side}" for k in range(5)] + [f"lv_en_pd{k}_b_{side}" for k in range(5)]
    return inputs, outputs


def level_dec():
    inputs, outputs = level_dec_ports()
    s = Sheet("level_dec", inputs, outputs)
    inner, drive = 1, 2

    s.group("Mode decode", "1 fin: static, settled before data")
    _mode_decode(s)

    s.group("Level magnitude, -32 clamped to 31", "1 fin: static")
    for k in range(6):
        s.inv(f"lvl{k}_b", f"lvl{k}", inner)
    s.nor("below2_b", ["lvl0", "lvl1"], inner)
    s.inv("below2", "below2_b", inner)
    s.nor("below3_b", ["below2", "lvl2"], inner)
    s.inv("below3", "below3_b", inner)
    s.nor("below4_b", ["below3", "lvl3"], inner)
    s.inv("below4", "below4_b", inner)
    s.nor("level_min", ["below4", "lvl4"], inner)
    s.aoi22("negated1", "lvl1", "lvl0", "lvl1_b", "lvl0_b", inner)
    s.aoi22("negated2", "lvl2", "below2", "lvl2_b", "below2_b", inner)
    s.aoi22("negated3", "lvl3", "below3", "lvl3_b", "below3_b", inner)
    for k, term in enumerate(["lvl0", "negated1", "negated2", "negated3"]):
        s.oai21(f"negative{k}_b", term, "level_min", "lvl5", inner)
        s.inv(f"negative{k}", f"negative{k}_b", inner)
    s.oai21("negative4_b", "lvl4_b", "below4_b", "lvl5", inner)
    s.inv("negative4", "negative4_b", inner)

    s.group("Level enables: txp pull-up and txn pull-down for t > 0, the reverse for t < 0",
            "2 fins on each output into one level predrv; each side has its own gates")
    for k in range(5):
        s.nor(f"lv_en_pu{k}_p", [f"lvl{k}_b", "lvl5", "is_pd"], drive)
        s.nand(f"lv_en_pd{k}_b_n", [f"lvl{k}", "lvl5_b", "not_pu"], drive)
        s.nand(f"lv_en_pd{k}_b_p", [f"negative{k}", "not_pu"], drive)
        s.nor(f"lv_en_pu{k}_n", [f"negative{k}_b", "is_pd"], drive)

    s.group("Wire loads", "every local net and output")
    s.wire_loads(s.local_nets() + outputs)
    return s


# strongarm: the calibration comparator with its offset trim

# Two DACs drive the trim pair's gates apart by TRIM_FRACTION * VDD / 64 a
# code around VDD / 2. The trim pair is a copy of the input pair on the same
# nodes, so it balances an input of exactly minus its own difference,
# whatever the bias and the device law.
TRIM_FRACTION = 0.149
TRIM_OHM = 10e3


def trim_resistors(fraction=TRIM_FRACTION, total=TRIM_OHM):
    """Bit resistors (bit 0 first), and the resistors to VDD and to ground of
    the DAC whose bits are inverted (trim_n), in ohms. trim_p's DAC swaps the
    last two.

    Bit k ties 2^k units of conductance to its inverter. Code 32 puts both
    nodes at VDD / 2, and each node's Thevenin resistance is total.
    """
    units = 128 / fraction
    unit = units * total
    bits = [unit / 2 ** k for k in range(6)]
    return bits, unit / (units / 2 - 31), unit / (units / 2 - 32)


def strongarm():
    s = Sheet("strongarm", ["inp", "inn", "clk"] + [f"trim{k}" for k in range(6)], ["out", "done"])

    s.group("Input and trim pairs",
            "16 fins slvt: 8.8 mV pair sigma, and 0.33 V of common mode still turns them on at ss_m40. "
            "The trim pair copies the input pair, so its step is the DACs' step over bias and corner")
    s.mos("n", "xn", "inp", "tail", 16, "in1", "slvt")
    s.mos("n", "xp", "inn", "tail", 16, "in2", "slvt")
    s.mos("n", "xn", "trim_p_gate", "tail", 16, "tr1", "slvt")
    s.mos("n", "xp", "trim_n_gate", "tail", 16, "tr2", "slvt")

    s.group("Tail", "32 fins: sinks the four pairs' 64 fins without starving them at ss_m40")
    s.mos("n", "tail", "clk", "vss", 32, "tail")

    s.group("Latch", "8 fins each side")
    s.mos("n", "outn", "outp", "xn", 8, "ln1")
    s.mos("n", "outp", "outn", "xp", 8, "ln2")
    s.mos("p", "outn", "outp", "vdd", 8, "lp1")
    s.mos("p", "outp", "outn", "vdd", 8, "lp2")

    s.group("Reset", "4 fins: every inner node back at VDD within the 1 ns low phase, so no decision is left")
    s.mos("p", "outn", "clk", "vdd", 4, "rs1")
    s.mos("p", "outp", "clk", "vdd", 4, "rs2")
    s.mos("p", "xn", "clk", "vdd", 4, "rs3")
    s.mos("p", "xp", "clk", "vdd", 4, "rs4")

    s.group("Output buffers",
            "1 fin, the only load on outp and outn. The hold latch and the done gate sit behind them, "
            "because their state after a decision loaded outp and outn unequally and gave the next "
            "decision several mV of memory")
    s.inv("outp_b", "outp")
    s.inv("outn_b", "outn")
    s.inv("outp_d", "outp_b")
    s.inv("outn_d", "outn_b")

    s.group("Hold latch: outn low sets out, outp low clears it",
            "1 fin. Both outputs dip together before they part, which the latch rides out "
            "because out is read only once done is high")
    s.nand("q", ["outn_d", "q_b"])
    s.nand("q_b", ["outp_d", "q"])
    s.inv("out", "q_b", 2)

    s.group("Done: outp and outn differ",
            "Five inverters behind the XNOR, so that done, seven gates from outn, rises after out, "
            "five gates at most")
    s.aoi22("done_b", "outp_d", "outn_b", "outn_d", "outp_b")
    s.inv("done_d1", "done_b")
    s.inv("done_d2", "done_d1")
    s.inv("done_d3", "done_d2")
    s.inv("done_d4", "done_d3")
    s.inv("done", "done_d4", 2)

    bits, top, bottom = trim_resistors()
    s.group("Trim DACs: trim_p rises and trim_n falls as the code rises",
            f"Bit k drives {bits[0] / 1e6:.3f} Mohm / 2^k into each node from inverters of 2^k fins, "
            "so every bit keeps the same ratio of switch to resistor and the DACs stay linear. "
            "Equal 10 kohm sources and 20 fF on both nodes, so the two trim gates take equal kicks")
    for k, ohm in enumerate(bits):
        s.inv(f"bit{k}_b", f"trim{k}", 2 ** k)
        s.inv(f"bit{k}", f"bit{k}_b", 2 ** k)
        s.resistor(f"bit{k}_b", "trim_n", f"{{{ohm:.6g}*rfactor}}")
        s.resistor(f"bit{k}", "trim_p", f"{{{ohm:.6g}*rfactor}}")
    s.resistor("vdd", "trim_n", f"{{{top:.6g}*rfactor}}")
    s.resistor("trim_n", "vss", f"{{{bottom:.6g}*rfactor}}")
    s.resistor("vdd", "trim_p", f"{{{bottom:.6g}*rfactor}}")
    s.resistor("trim_p", "vss", f"{{{top:.6g}*rfactor}}")
    s.capacitor("trim_p", "vss", "{20f*cfactor}")
    s.capacitor("trim_n", "vss", "{20f*cfactor}")

    s.group("Trim gate paths",
            "The select and swap gates of cmp_mux copied, always on: the inputs take a kick of some 50 mV "
            "through them when clk rises, and the trim pair must take the same, or its step no longer follows the DACs")
    for node in ("trim_p", "trim_n"):
        s.mos("n", f"{node}_mid", "vdd", node, 4, flavour="slvt")
        s.mos("p", f"{node}_mid", "vss", node, 4, flavour="slvt")
        s.mos("n", f"{node}_gate", "vdd", f"{node}_mid", 8, flavour="slvt")
        s.mos("p", f"{node}_gate", "vss", f"{node}_mid", 8, flavour="slvt")

    s.group("Wire loads", "every local net and output")
    s.wire_loads(s.local_nets() + s.outputs)
    return s


# cmp_mux: the comparator's input select and swap

def cmp_mux():
    s = Sheet("cmp_mux", ["vmid", "zq", "pdn", "txp", "txn", "sel0", "sel1", "swap", "mode0"], ["inp", "inn"])

    s.group("Input inverters", "1 fin: static while the comparator strobes")
    for net in ("sel0", "sel1", "swap", "mode0"):
        s.inv(f"{net}_b", net)

    s.group("Select decode",
            "cmp_sel 01 puts the replica on side a, 10 the pads on a and b, 00 and 11 vmid on both")
    s.nor("pads", ["sel1_b", "sel0"])
    s.inv("pads_b", "pads")
    s.nand("rep_b", ["sel0", "sel1_b"])
    s.inv("rep", "rep_b")
    s.nor("mid_a", ["pads", "rep"])
    s.inv("mid_a_b", "mid_a")
    s.nor("zq_a", ["rep_b", "mode0"])
    s.inv("zq_a_b", "zq_a")
    s.nor("pdn_a", ["rep_b", "mode0_b"])
    s.inv("pdn_a_b", "pdn_a")

    s.group("Side a and side b",
            "4 fins slvt each way: with the swap gate in series the path is 2.6 kohm at VDD / 2 at ss_m40 "
            "(2.0 kohm at tt), which settles a new input within the 1 ns low phase. "
            "Two gates held off on side b give it side a's four junctions")
    for node, source, enable in (("side_a", "vmid", "mid_a"), ("side_a", "zq", "zq_a"),
                                 ("side_a", "pdn", "pdn_a"), ("side_a", "txp", "pads"),
                                 ("side_b", "vmid", "pads_b"), ("side_b", "txn", "pads")):
        s.mos("n", node, enable, source, 4, flavour="slvt")
        s.mos("p", node, f"{enable}_b" if enable != "pads_b" else "pads", source, 4, flavour="slvt")
    for source in ("zq", "pdn"):
        s.mos("n", "side_b", "vss", source, 4, flavour="slvt")
        s.mos("p", "side_b", "vdd", source, 4, flavour="slvt")

    s.group("Swap", "8 fins slvt each way: in series with the select gates, so twice their width")
    for output, straight, crossed in (("inp", "side_a", "side_b"), ("inn", "side_b", "side_a")):
        s.mos("n", output, "swap_b", straight, 8, flavour="slvt")
        s.mos("p", output, "swap", straight, 8, flavour="slvt")
        s.mos("n", output, "swap", crossed, 8, flavour="slvt")
        s.mos("p", output, "swap_b", crossed, 8, flavour="slvt")

    s.group("Wire loads", "every local net and output")
    s.wire_loads(s.local_nets() + s.outputs)
    return s
# zq_replica: 1/8-scale pull-up and pull-down replicas for the impedance calibration

# Unit slice values of tx_driver, which a test holds equal to spice/tx_driver.sp
UNIT_RESISTORS = {"ru": "3520", "rd": "3810", "rswp": "1090", "rswn": "885"}
REPLICA_TRIM_WEIGHTS = ("0.0625", "0.125", "0.25", "0.5", "1", "2", "4")
# Half a trim LSB at the replica's scale comes off the FFE block of replica A
# and of the pull-down replica: 7 units and a 31/32-unit leg in place of 8.
REPLICA_FFE_SHORT = "0.96875"


def replica_leg(s, kind, drain, gate, node, weight, rail):
    """One replica leg of weight units (8 p or 7 n fins and ru or rd a unit).

    The switch takes the weight's share of the unit's fins, rounded and at
    least one, and the resistor makes up the unit's total with the switch at
    its nominal resistance. The driver's fractional legs keep the unit switch
    so that their predrv sees a unit's load, which a static replica does not
    need, and four of them at 1/8 scale would add up to more than the 1-unit
    leg at ss_105."""
    unit_fins, unit, switch = (8, "ru", "rswp") if kind == "p" else (7, "rd", "rswn")
    exact = unit_fins * float(weight)
    fins = max(round(exact), 1)
    s.mos(kind, drain, gate, rail, str(fins))
    if fins == exact:
        value = f"{{{unit}/{weight}*rfactor}}"
    elif fins == unit_fins:
        value = f"{{(({unit}+{switch})/{weight}-{switch})*rfactor}}"
    else:
        value = f"{{(({unit}+{switch})/{weight}-{switch}*{unit_fins}/{fins})*rfactor}}"
    s.resistor(drain, node, value)


def zq_replica():
    inputs = [f"zqpu{k}" for k in range(7)] + [f"zqpd{k}" for k in range(7)] + ["mode0", "mode1"]
    s = Sheet("zq_replica", inputs, [], inouts=["zq", "pdn", "vdd", "vss"],
              extra_params=list(UNIT_RESISTORS.items()))

    s.group("Mode decode: A on in mode 10, B and the pull-down on in mode 11",
            "1 fin: static gates, settled long before the first strobe")
    s.inv("mode0_b", "mode0")
    s.nand("pu_on_b", ["mode1", "mode0_b"])
    s.inv("pu_on", "pu_on_b")
    s.nand("pd_on_b", ["mode1", "mode0"])
    s.inv("pd_on", "pd_on_b")

    s.group("Trim gates", "1 fin: each holds one static switch gate")
    for k in range(7):
        s.nand(f"ga{k}", [f"zqpu{k}", "pu_on"])
    for k in range(7):
        s.nand(f"gb{k}", [f"zqpu{k}", "pd_on"])
    for k in range(7):
        s.nand(f"gd{k}_b", [f"zqpd{k}", "pd_on"])
        s.inv(f"gd{k}", f"gd{k}_b")

    s.group("Pull-up replica A, vdd to zq",
            "1/8 of one side's pull-up, less a quarter of a trim LSB, so that the search's floor lands on "
            "the nearest code: 64 FFE units as 7 units and a 31/32-unit leg, trim legs 0.5 to 32 at 1/8. "
            "Below a unit the switch shrinks with the weight, to 1 fin, and the resistor makes up the unit's total")
    replica_leg(s, "p", "a_ffe", "pu_on_b", "zq", "7", "vdd")
    replica_leg(s, "p", "a_ffe_short", "pu_on_b", "zq", REPLICA_FFE_SHORT, "vdd")
    for k, weight in enumerate(REPLICA_TRIM_WEIGHTS):
        replica_leg(s, "p", f"a_zq{k}", f"ga{k}", "zq", weight, "vdd")

    s.group("Pull-up replica B, vdd to pdn",
            "exactly 1/8 of one side's pull-up: it holds the applied zq_pu code")
    replica_leg(s, "p", "b_ffe", "pd_on_b", "pdn", "8", "vdd")
    for k, weight in enumerate(REPLICA_TRIM_WEIGHTS):
        replica_leg(s, "p", f"b_zq{k}", f"gb{k}", "pdn", weight, "vdd")

    s.group("Pull-down replica, pdn to vss",
            "1/8 of one side's pull-down, less a quarter of a trim LSB like A: 7 units and a 31/32-unit leg, "
            "trim legs 0.5 to 32 at 1/8, 7 fins a unit rounded to whole fins")
    replica_leg(s, "n", "d_ffe", "pd_on", "pdn", "7", "vss")
    replica_leg(s, "n", "d_ffe_short", "pd_on", "pdn", REPLICA_FFE_SHORT, "vss")
    for k, weight in enumerate(REPLICA_TRIM_WEIGHTS):
        replica_leg(s, "n", f"d_zq{k}", f"gd{k}", "pdn", weight, "vss")

    s.group("Wire loads", "every local net; a switch node carries one for each unit of its switch")
    legs = [("a_ffe", 7), ("b_ffe", 8), ("d_ffe", 7)]
    legs += [(f"{prefix}_zq{k}", max(float(weight), 1)) for prefix in ("a", "b", "d")
             for k, weight in enumerate(REPLICA_TRIM_WEIGHTS)]
    switch_nets = {net for net, _ in legs} | {"a_ffe_short", "d_ffe_short"}
    s.wire_loads([net for net in s.local_nets() if net not in switch_nets])
    for net, units in legs + [("a_ffe_short", 1), ("d_ffe_short", 1)]:
        s.wire_scale = f"{units:g}" if units != 1 else ""
        s.wire_loads([net])
    s.wire_scale = ""
    return s


def main():
    for build in (predrv, curbuf, sst_leg, leg_dec, level_dec, strongarm, cmp_mux, zq_replica):
        sheet = build()
        (CELLS / f"{sheet.name}.sch").write_text(sheet.schematic())
        (CELLS / f"{sheet.name}.sym").write_text(sheet.symbol())
        devices = sheet.count["p"] + sheet.count["n"]
        print(f"{sheet.name}: {devices} devices, {sheet.count['C']} wire loads")
    return 0


if __name__ == "__main__":
    sys.exit(main())
