"""Transistor decisions of cmp_mux and strongarm, and the comparator's figures."""
import math
import os
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from txmodel import driver

INPUTS = ("vmid", "zq", "pdn", "txp", "txn")
SELECT_MID, SELECT_REPLICA, SELECT_PADS, SELECT_MID_ALSO = 0, 1, 2, 3
TRIM_MID = 32
TRIM_TOP = 63
NOMINAL_STEP_V = 1.5e-3
TRIM_FRACTION = 0.149

# Thevenin resistance of each input's source. vmid is tx_cal's divider of two
# 10 kohm resistors, zq the 400 ohm reference against a 1/8 replica of 400 ohm,
# pdn two 1/8 replicas against each other, and the pads the 50 ohm driver.
SOURCE_OHM = {"vmid": 5000.0, "zq": 200.0, "pdn": 200.0, "txp": 50.0, "txn": 50.0}
PAD_CAP = {"vmid": "1p", "zq": "150f", "txp": "150f", "txn": "150f"}
CONTROL_OHM = 1000.0
BUFFER = "BUFx2_ASAP7_75t_R"

# timeline, s. The run starts from ramped supplies with the inputs and trim
# nodes preset to their levels, because an operating point of the hold latch
# often fails and vmid's decoupling takes 5 ns to charge.
SUPPLY_RAMP = 50e-12
EDGE = 20e-12
START = 1e-9
CLOCK_HIGH = 1e-9
AFTER_FALL = 50e-12
SETTLE = 0.95e-9

# ngspice stalls (time step too small) when a step longer than about 2 ps
# lands on the latch's regeneration, which takes some 15 ps.
MAX_STEP = 2e-12

# A prior strobe must beat the largest offset plus the whole trim range.
PRIOR_OVERDRIVE_V = 0.15


@dataclass(frozen=True)
class Strobe:
    inputs: dict
    trim: int = TRIM_MID
    swap: int = 0
    select: int = SELECT_PADS
    mode0: int = 0

    def check(self):
        missing = [name for name in INPUTS if name not in self.inputs]
        if missing:
            raise ValueError(f"no voltage for input {missing[0]}")
        if any(not math.isfinite(float(self.inputs[name])) for name in INPUTS):
            raise ValueError("an input voltage is not finite")
        if not 0 <= int(self.trim) <= TRIM_TOP:
            raise ValueError(f"trim {self.trim} outside 0..{TRIM_TOP}")
        if self.select not in (0, 1, 2, 3) or self.swap not in (0, 1) or self.mode0 not in (0, 1):
            raise ValueError(f"select {self.select}, swap {self.swap} or mode0 {self.mode0} out of range")
        return self


def selected(strobe):
    """(v(inp), v(inn)) that cmp_mux passes for this strobe."""
    v = strobe.inputs
    if strobe.select == SELECT_REPLICA:
        pair = (v["pdn"] if strobe.mode0 else v["zq"], v["vmid"])
    elif strobe.select == SELECT_PADS:
        pair = (v["txp"], v["txn"])
    else:
        pair = (v["vmid"], v["vmid"])
    return pair[::-1] if strobe.swap else pair


def expected(strobe):
    """Decision of an offset-free comparator with the nominal trim step."""
    positive, negative = selected(strobe)
    return positive - negative + (strobe.trim - TRIM_MID) * NOMINAL_STEP_V > 0


def prior(strobe, towards_one):
    """A strobe with a large overdrive towards one decision, through the same path where it can.

    vmid on both inputs cannot be pushed apart, so those selects take the
    prior through the pads.
    """
    sign = 1 if towards_one else -1
    inputs = dict(strobe.inputs)
    if strobe.select == SELECT_REPLICA:
        node = "pdn" if strobe.mode0 else "zq"
        inputs[node] = inputs["vmid"] + (-sign if strobe.swap else sign) * PRIOR_OVERDRIVE_V
        return replace(strobe, inputs=inputs)
    middle = 0.5 * (inputs["txp"] + inputs["txn"]) if strobe.select == SELECT_PADS else inputs["vmid"]
    half = 0.5 * sign * PRIOR_OVERDRIVE_V
    inputs["txp"], inputs["txn"] = middle + half, middle - half
    return replace(strobe, inputs=inputs, select=SELECT_PADS, swap=0)


# Deck

def trim_level(vdd, trim):
    """trim_n of the DAC with ideal switches; trim_p sits at VDD / 2."""
    return vdd / 2 - vdd * TRIM_FRACTION * (trim - TRIM_MID) / 64


def _pwl(changes, edge=EDGE):
    """PWL points of a level that rises with the supplies to its first value and takes
    each later (time, value) from that time on, ramped over edge."""
    points = [(0.0, 0.0), (SUPPLY_RAMP, changes[0][1])]
    for time, value in changes[1:]:
        if value != points[-1][1]:
            points += [(time, points[-1][1]), (time + edge, value)]
    return " ".join(f"{t:.6e} {v:.9g}" for t, v in points)


def strobe_times(count, setup=SETTLE, high=CLOCK_HIGH, after=AFTER_FALL, start=START):
    """Start of each slot (inputs change) and its clk rising edge, and the stop time, s."""
    slot = setup + high + after
    starts = [start + k * slot for k in range(count)]
    return starts, [s + setup for s in starts], start + count * slot


def strobe_deck(header, netlist, vdd, strobes, setup=SETTLE, high=CLOCK_HIGH):
    starts, rises, stop = strobe_times(len(strobes), setup, high)
    lines = ["* comparator strobes through cmp_mux", f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}", "", "* The OSDI devices have inner nodes with no DC path.",
             ".option rshunt=1e9", "",
             f"vsupply vdd 0 pwl(0 0 {SUPPLY_RAMP:.3e} {vdd:g})",
             f"vbench vddb 0 pwl(0 0 {SUPPLY_RAMP:.3e} {vdd:g})",
             ".ic " + " ".join(f"v({name})={strobes[0].inputs[name]:.9g}" for name in INPUTS),
             f".ic v(xcmp.trim_p)={vdd / 2:.9g} v(xcmp.trim_n)={trim_level(vdd, strobes[0].trim):.9g}"]

    lines += ["", "* inputs through their source resistances"]
    for name in INPUTS:
        changes = [(0.0, strobes[0].inputs[name])] + [(t, s.inputs[name]) for t, s in zip(starts, strobes)]
        lines += [f"v{name} {name}_src 0 pwl({_pwl(changes)})",
                  f"r{name} {name}_src {name} {{{SOURCE_OHM[name]:g}*rfactor}}"]
        if name in PAD_CAP:
            lines.append(f"c{name} {name} 0 {{{PAD_CAP[name]}*cfactor}}")

    lines += ["", "* controls from the logic"]
    controls = {"sel0": lambda s: s.select & 1, "sel1": lambda s: s.select >> 1, "swap": lambda s: s.swap,
                "mode0": lambda s: s.mode0}
    controls.update({f"trim{k}": (lambda s, k=k: (s.trim >> k) & 1) for k in range(6)})
    for net, level in controls.items():
        changes = [(0.0, vdd * level(strobes[0]))] + [(t, vdd * level(s)) for t, s in zip(starts, strobes)]
        lines += [f"v{net} {net}_src 0 pwl({_pwl(changes)})", f"r{net} {net}_src {net} {{{CONTROL_OHM:g}*rfactor}}"]

    clock = [(0.0, 0.0)]
    for rise in rises:
        clock += [(rise - EDGE / 2, vdd), (rise + high - EDGE / 2, 0.0)]
    lines += ["", "* strobe through a kit buffer", f"vclk clk_src 0 pwl({_pwl(clock)})",
              f"rclk clk_src clk_in {CONTROL_OHM / 20:g}", f"xbclk clk_in vddb 0 clk {BUFFER}"]

    lines += ["", "* mux, comparator, and the logic's inputs as loads",
              "xmux vmid zq pdn txp txn sel0 sel1 swap mode0 inp inn vdd 0 cmp_mux",
              "xcmp inp inn clk " + " ".join(f"trim{k}" for k in range(6)) + " out done vdd 0 strongarm",
              f"xlout out vddb 0 out_load {BUFFER}", f"xldone done vddb 0 done_load {BUFFER}"]

    lines += ["", ".control", "save v(clk) v(out) v(done) v(inp) v(inn)",
              f"tran 1p {stop:.6e} 0 {MAX_STEP:.3e} uic", "rusage", "set wr_singlescale", "set wr_vecnames",
              "wrdata strobes.dat v(clk) v(out) v(done) v(inp) v(inn)", ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


# Reading the strobes

def _crossing(times, values, level, rising, start, stop):
    """First crossing of level in [start, stop], interpolated, or None."""
    inside = np.flatnonzero((times >= start) & (times <= stop))
    if inside.size < 2:
        return None
    t, v = times[inside], values[inside]
    above = v > level
    if rising:
        hits = np.flatnonzero(~above[:-1] & above[1:])
    else:
        hits = np.flatnonzero(above[:-1] & ~above[1:])
    if hits.size == 0:
        return None
    k = hits[0]
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def read_strobes(table, rises, high, vdd):
    """Decision, clk-to-done delay and out's settling margin of every strobe.

    A strobe decides when done crosses VDD / 2 while clk is high. Its decision
    is out at the end of the high phase, and out must hold that value from
    done's crossing on (margin: done's crossing less out's last crossing).
    """
    times = table["time"]
    half = vdd / 2
    results = []
    for rise in rises:
        clock = _crossing(times, table["v(clk)"], half, True, rise - 0.2e-9, rise + 0.2e-9)
        if clock is None:
            raise RuntimeError(f"clk does not rise near {rise * 1e9:.3f} ns")
        fall = _crossing(times, table["v(clk)"], half, False, clock, clock + high + 0.2e-9)
        if fall is None:
            raise RuntimeError(f"clk does not fall after {clock * 1e9:.3f} ns")
        done = _crossing(times, table["v(done)"], half, True, clock, fall)
        if done is None:
            results.append({"decision": None, "delay_s": math.nan, "margin_s": math.nan, "held": False})
            continue
        end = np.flatnonzero(times <= fall)[-1]
        decision = bool(table["v(out)"][end] > half)
        window = (times >= clock) & (times <= fall)
        out = table["v(out)"][window] > half
        flips = np.flatnonzero(out[1:] != out[:-1])
        last = times[window][flips[-1] + 1] if flips.size else clock
        results.append({"decision": decision, "delay_s": done - clock, "margin_s": done - last,
                        "held": bool(np.all(out[times[window] >= done] == decision))})
    return results


def run_strobes(header, netlist, folder, strobes, setup=SETTLE, high=CLOCK_HIGH, name="strobes"):
    """One ngspice run of strobes in turn; a list of read_strobes results."""
    if not strobes:
        raise ValueError("no strobes to run")
    strobes = [s.check() for s in strobes]
    folder = _prepare(folder)
    vdd = driver.read_vdd(header)
    text, stop = strobe_deck(header, netlist, vdd, strobes, setup, high)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    table = driver.run_deck(deck, folder, "strobes.dat", stop * 1e12)
    return read_strobes(table, strobe_times(len(strobes), setup, high)[1], high, vdd)


def _prepare(folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    init = folder / ".spiceinit"
    if not init.exists() and not os.environ.get("SPICE_USERINIT_DIR"):
        osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
        init.write_text(f"set num_threads=1\nosdi {osdi}\n")
    return folder


# One decision

def decide(header, netlist, folder, inputs, trim, swap, select, mode0=0, previous=None):
    """One transistor decision of cmp_mux and strongarm, True for out = 1.

    A strobe that decided the other way comes first: the given previous
    inputs, or a large overdrive against the offset-free expectation. When
    that prior strobe and the decision agree, the run is repeated with the
    prior overdrive the other way. A comparator that follows its last
    decision either way is refused.
    """
    strobe = Strobe(dict(inputs), int(trim), int(swap), int(select), int(mode0)).check()
    if previous is not None:
        first = replace(strobe, inputs=dict(previous)).check()
        before, after = run_strobes(header, netlist, folder, [first, strobe], name="decide")
        return _decision(after, before)

    towards_one = not expected(strobe)
    for attempt in range(2):
        before, after = run_strobes(header, netlist, folder, [prior(strobe, towards_one), strobe], name="decide")
        decision = _decision(after, before)
        if before["decision"] != towards_one:
            raise RuntimeError(f"the prior strobe with {PRIOR_OVERDRIVE_V * 1e3:.0f} mV of overdrive decided "
                               f"{int(before['decision'])}")
        if decision != before["decision"]:
            return decision
        towards_one = not towards_one
    raise RuntimeError("the decision follows the previous strobe whichever way it went")


def _decision(after, before):
    for label, result in (("prior", before), ("decision", after)):
        if result["decision"] is None:
            raise RuntimeError(f"done does not rise in the {label} strobe")
        if not result["held"]:
            raise RuntimeError(f"out changes after done rises in the {label} strobe")
    return after["decision"]
