"""SST driver characterisation from transistor runs of tx_driver."""
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
from scipy import optimize

ROOT = Path(__file__).resolve().parent.parent
DRIVER_DECK = ROOT / "spice" / "tx_driver.sp"
# The kit cell comes in its schematic view (the CDL), whose pins are A VDD VSS Y.
BUFFER = "BUFx6f_ASAP7_75t_R"

ZQ_TOP = 127
ZQ_RESET = 64
POST_TOP = 47
TARGET_OHM = 50.0
LOAD_OHM = 100.0
PAD_CAP = "150f"
UI_PS = 62.5
CODE_OHM = 1000.0
DATA_OHM = 50.0
EDGE_PS = 15.0

SIDES = ("p", "n")
HALVES = ("up", "down")
PRE_WEIGHTS = (1, 2, 4)
POST_WEIGHTS = (1, 2, 4, 8, 16, 16)
ZQ_WEIGHTS = (0.5, 1, 2, 4, 8, 16, 32)
LEVEL_WEIGHTS = (0.125, 0.25, 0.5, 1, 2)
LEGS = (["main"] + [f"pre{k}" for k in range(3)] + [f"post{k}" for k in range(6)]
        + [f"zpu{k}" for k in range(7)] + [f"zpd{k}" for k in range(7)] + [f"lvl{k}" for k in range(5)])
LEG_WEIGHTS = {"main": 10}
LEG_WEIGHTS.update({f"pre{k}": w for k, w in enumerate(PRE_WEIGHTS)})
LEG_WEIGHTS.update({f"post{k}": w for k, w in enumerate(POST_WEIGHTS)})
LEG_WEIGHTS.update({f"zpu{k}": w for k, w in enumerate(ZQ_WEIGHTS)})
LEG_WEIGHTS.update({f"zpd{k}": w for k, w in enumerate(ZQ_WEIGHTS)})
LEG_WEIGHTS.update({f"lvl{k}": w for k, w in enumerate(LEVEL_WEIGHTS)})

CURSORS = ["main_p", "pre_p", "post_p", "main_n", "pre_n", "post_n"]
CODE_PORTS = ([f"pre{k}" for k in range(3)] + [f"post{k}" for k in range(6)]
              + [f"zqpu{k}" for k in range(7)] + [f"zqpd{k}" for k in range(7)] + [f"lvl{k}" for k in range(6)]
              + ["mode0", "mode1"])
MODES = {"data": 0, "midlevel": 1, "pullup": 2, "pulldown": 3}

# branch sweep timeline, ps
SUPPLY_RAMP_PS = 50.0
SETTLE_PS = 150.0
SWEEP_PS = 200.0
SWEEP_STEPS_PS = (2.0, 1.0)
SWEEP_MARGIN = 0.05
GRID_POINTS = 141
SLOPE_WINDOW = 0.02

# data run through the cursor muxes, ps
CLOCK_START_PS = 100.0
LEAD_BITS = 4
RUN_BITS = 7
TAIL_BITS = 3
# The whole data run reads settled levels, the first bit and the crossing, which
# a 2 ps step gives as the 1 ps one does (swing within 0.01%, deemph_min_db
# within 0.001 dB at tt), at half the cost. The rise that the model takes
# keeps the 1 ps step, because a 2 ps step lengthens it by 1.5%.
DATA_STEPS_PS = (2.0, 1.0, 0.5)
RISE_STEPS_PS = (1.0, 0.5)
# Levels of a bit are read this far into it, counted from the pad's own
# crossing at the bit's start. Later than this, the gate edges of the next
# bit already kick the pad through the switches (12 mV at tt).
SAMPLE_UI = 0.625
# The model needs only the rise, which is read by the seventh one. Its run
# stops 9 UI after the first one is sent, which leaves 148 ps for the pad's
# delay (127 ps at ss_105). A later crossing is run again to 10 UI, which
# leaves 211 ps.
RISE_STOPS_UI = (9, 10)
# Pad waveforms kept for the IBIS V-t tables, around the first one's crossing, ps
EDGE_LEAD_UI = 1
EDGE_SPAN_UI = 5
EDGE_GRID_PS = 1.0

# code run: static cursors, codes stepped state by state, ps
CODE_START_PS = 150.0
STATE_PS = 140.0
# Hold of a settled state by the highest post bit that its code change flips.
# The select of a larger leg settles more slowly: 145, 180, 250, 385, 630 and
# 635 ps to 0.1% at ss_105, and the first state, which also waits out the
# start-up, 215 ps. The holds keep about 15% in hand.
POST_HOLDS_PS = (170.0, 210.0, 290.0, 440.0, 720.0, 720.0)
FIRST_HOLD_PS = 250.0
# A peak state moves nothing at the pads when the decoder is right, so it is
# short. A code whose select is decoded wrong shows in its settled state, and
# a leg that fails to follow the post cursor spoils the peak of every code
# that selects it, which the short states still see. Past the first, no peak
# state moved by 0.05% over 80 ps at tt or ss_105, so 40 ps leaves the code
# edge (15 ps) and the settling window behind it.
PEAK_PS = 40.0
PEAK_STEP_PS = 170.0
# The trim enables and mode overrides fan out to many predrv gates (180 ps at
# ss_105 for a mode change).
LEVEL_CHANGE_PS = 160.0
CODE_CHANGE_PS = 280.0
# A state that starts with a code change is watched over its last 30% only,
# since the legs that it turns off need the rest to get there.
WATCHED_PART = 0.3
CODE_STEPS_PS = (5.0, 3.0, 2.0)
# A run with the de-emphasis sweep is five times as long and tries 7.5 ps
# first, which takes 27% fewer time points at tt and moves no de-emphasis
# level by more than 2e-5 dB. The fast corners stalled at 7.5 ps (ff_m40 in
# the start-up, ff_105 after 1 ns), and they skip the sweep.
SWEEP_CODE_STEPS_PS = (7.5,) + CODE_STEPS_PS
SETTLE_WINDOW_PS = 20.0
SETTLE_RELATIVE = 1e-3
SETTLE_ABSOLUTE = 5e-5
OFF_MARGIN = 0.1
MIDLEVEL_STEP = 8
TRIM_PATTERNS = ((0b1010101, 0b0101010), (0b0101010, 0b1010101))
DEEMPHASIS_LIMIT_DB = 9.0


# Code arithmetic

def bits(value, width):
    if not 0 <= value < 2 ** width:
        raise ValueError(f"code {value} does not fit in {width} bits")
    return [(value >> k) & 1 for k in range(width)]


def twos(value, width):
    if not -(2 ** (width - 1)) <= value < 2 ** (width - 1):
        raise ValueError(f"level {value} does not fit in {width} bits")
    return bits(value % 2 ** width, width)


def post_legs(code):
    """Post legs that leg_dec selects for a post code, by its table.

    Bits 0 to 3 select the 1, 2, 4 and 8 unit legs. 16 to 31 adds one 16-unit
    leg and 32 to 47 both. Codes 48 to 63 saturate at 47. The de-emphasis
    figures never use this: they come from the transistor decoder.
    """
    if not 0 <= code < 64:
        raise ValueError(f"post code {code} outside 0..63")
    code = min(code, POST_TOP)
    legs = [k for k in range(4) if code >> k & 1]
    if code >= 16:
        legs.append(4)
    if code >= 32:
        legs.append(5)
    return legs


def code_values(zq_pu, zq_pd, pre=0, post=0, level=0, mode=0):
    """Logic value of every code port of tx_driver."""
    values = dict(zip([f"pre{k}" for k in range(3)], bits(pre, 3)))
    values.update(zip([f"post{k}" for k in range(6)], bits(post, 6)))
    values.update(zip([f"zqpu{k}" for k in range(7)], bits(zq_pu, 7)))
    values.update(zip([f"zqpd{k}" for k in range(7)], bits(zq_pd, 7)))
    values.update(zip([f"lvl{k}" for k in range(6)], twos(level, 6)))
    values.update(zip(["mode0", "mode1"], bits(mode, 2)))
    return values


def enabled(high, zq_pu, zq_pd):
    """Branches of one side that conduct in the data mode, as (leg, half) pairs.

    high is the side's main cursor. Every FFE leg agrees with it, and the
    level trim is at 0.
    """
    agree = "up" if high else "down"
    on = {(leg, agree) for leg in ["main"] + [f"pre{k}" for k in range(3)] + [f"post{k}" for k in range(6)]}
    if high:
        on |= {(f"zpu{k}", "up") for k, bit in enumerate(bits(zq_pu, 7)) if bit}
    else:
        on |= {(f"zpd{k}", "down") for k, bit in enumerate(bits(zq_pd, 7)) if bit}
    return on


def nearest_code(codes, impedances, target=TARGET_OHM):
    """Code whose impedance is nearest the target; the lower code wins a tie."""
    codes = [int(c) for c in codes]
    impedances = [float(z) for z in impedances]
    if not codes or len(codes) != len(impedances):
        raise ValueError("codes and impedances must be non-empty and of equal length")
    if any(b <= a for a, b in zip(codes, codes[1:])):
        raise ValueError("codes must be strictly increasing")
    if any(not math.isfinite(z) or z <= 0 for z in impedances):
        raise ValueError("impedances must be finite and positive")
    best = min(range(len(codes)), key=lambda i: (abs(impedances[i] - target), codes[i]))
    return codes[best]


def code_margin(code, top=ZQ_TOP):
    if not 0 <= code <= top:
        raise ValueError(f"code {code} outside 0..{top}")
    return min(code, top - code)


def deemphasis_db(peak, settled):
    if not (peak > 0 and settled > 0):
        raise ValueError("peak and settled levels must be positive")
    return 20.0 * math.log10(peak / settled)


def read_vdd(header):
    return read_param(header, "vdd")


def read_param(header, name):
    text = Path(header).read_text()
    match = re.search(rf"^\s*\.param\b.*?\b{name}\s*=\s*([0-9.eE+-]+)", text, re.M | re.I)
    if not match:
        raise ValueError(f"{header} sets no {name} parameter")
    return float(match.group(1))


def finite(name, values):
    """values as a float array, refused when any of them is NaN or infinite."""
    array = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


# KCL on branch curves

class Branches:
    """I-V curves of every branch of both sides on one pad voltage grid.

    Currents flow into the pad. on[(side, leg, half)] is the branch with its
    switch conducting, off[...] with it open (leakage only).
    """

    def __init__(self, volts, on, off):
        self.volts = np.asarray(volts, dtype=float)
        if self.volts.ndim != 1 or self.volts.size < 8 or np.any(np.diff(self.volts) <= 0):
            raise ValueError("pad voltage grid must rise strictly and hold at least 8 points")
        self.on = {key: np.asarray(value, dtype=float) for key, value in on.items()}
        self.off = {key: np.asarray(value, dtype=float) for key, value in off.items()}
        for side in SIDES:
            for leg in LEGS:
                for half in HALVES:
                    if (side, leg, half) not in self.off:
                        raise ValueError(f"no off curve for {side} {leg} {half}")
        for key, curve in list(self.on.items()) + list(self.off.items()):
            if curve.shape != self.volts.shape or not np.all(np.isfinite(curve)):
                raise ValueError(f"curve {key} is not finite on the voltage grid")

    def side(self, side, conducting):
        total = np.zeros_like(self.volts)
        for leg in LEGS:
            for half in HALVES:
                key = (side, leg, half)
                if (leg, half) in conducting:
                    if key not in self.on:
                        raise ValueError(f"no on curve for {side} {leg} {half}")
                    total += self.on[key]
                else:
                    total += self.off[key]
        return total


def pad_voltage(volts, current, target):
    """Pad voltage at which a side delivers the target current into the pad."""
    volts = np.asarray(volts, dtype=float)
    current = np.asarray(current, dtype=float)
    if np.any(np.diff(current) >= 0):
        raise ValueError("side current must fall strictly with pad voltage")
    if not current[-1] <= target <= current[0]:
        raise ValueError(f"current {target:.4g} A is outside the swept range")
    return float(np.interp(target, current[::-1], volts[::-1]))


def solve_levels(volts, high, low, load=LOAD_OHM):
    """Loaded pad levels (v_high, v_low) of two sides across a differential load.

    high and low are the two sides' currents into their pads. The load current
    I leaves the high pad and enters the low one: high(v_high) = I,
    low(v_low) = -I and v_high - v_low = load * I.
    """
    volts = np.asarray(volts, dtype=float)
    high = np.asarray(high, dtype=float)
    low = np.asarray(low, dtype=float)
    smallest = max(high[-1], -low[0], 0.0)
    largest = min(high[0], -low[-1])
    if not largest > smallest:
        raise ValueError("the two sides share no current range")

    def excess(current):
        return pad_voltage(volts, high, current) - pad_voltage(volts, low, -current) - load * current

    if not excess(smallest) > 0 > excess(largest):
        raise ValueError("no loaded level inside the swept range")
    current = optimize.brentq(excess, smallest, largest, xtol=1e-12, rtol=1e-12)
    return pad_voltage(volts, high, current), pad_voltage(volts, low, -current)


def impedance(volts, current, level, window=SLOPE_WINDOW):
    """Small-signal impedance dV/dI of a side at a pad voltage, from a local quadratic fit."""
    volts = np.asarray(volts, dtype=float)
    current = np.asarray(current, dtype=float)
    near = np.abs(volts - level) <= window
    if np.count_nonzero(near) < 4:
        raise ValueError(f"too few points near {level:.4g} V to fit a slope")
    fit = np.polyfit(volts[near] - level, current[near], 2)
    slope = fit[1]
    if not slope < 0:
        raise ValueError(f"side current does not fall with pad voltage at {level:.4g} V")
    return -1.0 / slope


def levels(branches, zq_pu, zq_pd, load=LOAD_OHM):
    """Loaded levels and impedances for both data states, averaged.

    A one drives txp high and txn low, a zero the reverse. Returns v_high,
    v_low, z_high and z_low.
    """
    found = []
    for high_side, low_side in (("p", "n"), ("n", "p")):
        high = branches.side(high_side, enabled(True, zq_pu, zq_pd))
        low = branches.side(low_side, enabled(False, zq_pu, zq_pd))
        v_high, v_low = solve_levels(branches.volts, high, low, load)
        found.append((v_high, v_low, impedance(branches.volts, high, v_high),
                      impedance(branches.volts, low, v_low)))
    return tuple(float(np.mean(column)) for column in zip(*found))


def choose_codes(branches, target=TARGET_OHM, load=LOAD_OHM, rounds=10):
    """zq_pu and zq_pd nearest the target at their own loaded levels.

    The pull-up code sets the high level that the pull-down code is judged
    at, and the reverse, so the two are chosen in turn until neither moves.
    """
    codes = list(range(ZQ_TOP + 1))
    pull_up, pull_down = ZQ_TOP // 2 + 1, ZQ_TOP // 2 + 1
    seen = []
    for _ in range(rounds):
        z_high = [levels(branches, code, pull_down, load=load)[2] for code in codes]
        _falling(z_high, "pull-up")
        pull_up = nearest_code(codes, z_high, target)
        z_low = [levels(branches, pull_up, code, load=load)[3] for code in codes]
        _falling(z_low, "pull-down")
        pull_down = nearest_code(codes, z_low, target)
        if seen and seen[-1] == (pull_up, pull_down):
            return pull_up, pull_down
        if (pull_up, pull_down) in seen:
            raise RuntimeError(f"zq codes cycle through {seen}")
        seen.append((pull_up, pull_down))
    raise RuntimeError(f"zq codes did not settle in {rounds} rounds: {seen}")


def _falling(impedances, name):
    if any(b >= a for a, b in zip(impedances, impedances[1:])):
        raise ValueError(f"{name} impedance does not fall with every code")


def leg_conductance(branches, leg, v_high, v_low, vdd):
    """Large-signal conductance of one leg: the change of pad current when it
    swaps its pull-up for its pull-down, over vdd, at both levels and sides."""
    swaps = []
    for side in SIDES:
        up = branches.on[(side, leg, "up")] + branches.off[(side, leg, "down")]
        down = branches.off[(side, leg, "up")] + branches.on[(side, leg, "down")]
        for level in (v_high, v_low):
            swaps.append(np.interp(level, branches.volts, up - down) / vdd)
    return float(np.mean(swaps))


def solve(branches, vdd, load=LOAD_OHM):
    """Codes, levels, impedances and conductances from the branch curves."""
    zq_pu, zq_pd = choose_codes(branches, load=load)
    return figures_at(branches, vdd, zq_pu, zq_pd, load)


def figures_at(branches, vdd, zq_pu, zq_pd, load=LOAD_OHM):
    """Levels, impedances and conductances at given zq codes."""
    for name, code in (("zq_pu", zq_pu), ("zq_pd", zq_pd)):
        if isinstance(code, bool) or int(code) != code or not 0 <= code <= ZQ_TOP:
            raise ValueError(f"{name} code {code!r} outside 0..{ZQ_TOP}")
    zq_pu, zq_pd = int(zq_pu), int(zq_pd)
    # A search that clips applies an end code, and a step with no decision keeps the reset code
    untrimmed = levels(branches, 0, 0, load=load)
    reset = levels(branches, ZQ_RESET, ZQ_RESET, load=load)
    top = levels(branches, ZQ_TOP, ZQ_TOP, load=load)
    v_high, v_low, z_high, z_low = levels(branches, zq_pu, zq_pd, load=load)
    current = (v_high - v_low) / load
    g_total = 0.5 * (current / (vdd - v_high) + current / v_low)
    return {
        "zq_pu": zq_pu,
        "zq_pd": zq_pd,
        "z_untrimmed_high": untrimmed[2],
        "z_untrimmed_low": untrimmed[3],
        "z_reset_high": reset[2],
        "z_reset_low": reset[3],
        "z_top_high": top[2],
        "z_top_low": top[3],
        "z_high": z_high,
        "z_low": z_low,
        "g_pre": [leg_conductance(branches, f"pre{k}", v_high, v_low, vdd) for k in range(3)],
        "g_post": [leg_conductance(branches, f"post{k}", v_high, v_low, vdd) for k in range(6)],
        "g_total": g_total,
        "v_high": v_high,
        "v_low": v_low,
    }


# Branch sweep

def sweep_timeline():
    """Start of the pad ramp and the stop time of one sweep run, ps."""
    start = SUPPLY_RAMP_PS + SETTLE_PS
    return start, start + 2 * SWEEP_PS


def pad_points(vdd):
    """PWL points (ps, V) of both pads: one triangle up and down.

    The ramp runs SWEEP_MARGIN past both rails, so that the grid 0..vdd sits
    clear of the turns, where the inner-node currents change sign.
    """
    start, _ = sweep_timeline()
    bottom, top = -SWEEP_MARGIN, vdd + SWEEP_MARGIN
    return [(0.0, 0.0), (SUPPLY_RAMP_PS, 0.0), (start, bottom), (start + SWEEP_PS, top),
            (start + 2 * SWEEP_PS, bottom)]


def branch_vector(side, leg, half):
    return f"@r.xd.xsw_{leg}_{side}.r{1 if half == 'up' else 2}[i]"


def branches_from_tables(tables, vdd, points=GRID_POINTS):
    """Branch curves from the two sweep runs' tables of time, pad voltages and
    branch currents (txp high in the first, low in the second).

    The up and down ramps are averaged at equal pad voltage, which cancels the
    current into the capacitance of each branch's inner node.
    """
    if len(tables) != 2:
        raise ValueError("the sweep needs one table for each data state")
    start, _ = sweep_timeline()
    volts = np.linspace(0.0, vdd, points)
    on, off = {}, {}
    for part, table in enumerate(tables):
        time = np.asarray(table["time"], dtype=float) * 1e12
        rising = (time >= start) & (time <= start + SWEEP_PS)
        falling = (time >= start + SWEEP_PS) & (time <= start + 2 * SWEEP_PS)
        for side in SIDES:
            pad = np.asarray(table[f"v(tx{side})"], dtype=float)
            conducting = enabled((part == 0) == (side == "p"), ZQ_TOP, ZQ_TOP)
            for leg in LEGS:
                for half in HALVES:
                    current = np.asarray(table[branch_vector(side, leg, half)], dtype=float)
                    curve = 0.5 * (_on_grid(volts, pad[rising], current[rising])
                                   + _on_grid(volts, pad[falling][::-1], current[falling][::-1]))
                    target = on if (leg, half) in conducting else off
                    target.setdefault((side, leg, half), curve)
    return Branches(volts, on, off)


def _on_grid(volts, pad, current):
    if pad.size < 8:
        raise ValueError("too few points in a pad ramp")
    if np.any(np.diff(pad) <= 0):
        raise ValueError("pad voltage is not monotonic within a ramp")
    if pad[0] > volts[0] or pad[-1] < volts[-1]:
        raise ValueError(f"pad ramp covers {pad[0]:.3f} to {pad[-1]:.3f} V, not the supply range")
    if not np.all(np.isfinite(current)):
        raise ValueError("branch current is not finite")
    return np.interp(volts, pad, current)


def sweep_deck(header, netlist, vdd, txp_high, data="sweep.dat", step=SWEEP_STEPS_PS[0]):
    """One sweep run with every leg agreeing with main, txp high or low."""
    _, stop = sweep_timeline()
    lines = ["* tx_driver branch I-V sweep"] + _includes(header, netlist)
    lines += ["", "* supply", f"vsupply vdd 0 pwl({_ramp(vdd, 0, SUPPLY_RAMP_PS)})"]

    # pre_n and post_n follow main_p, so every FFE leg agrees with main
    lines += ["", "* cursors"]
    for net in CURSORS:
        high = (net in ("main_p", "pre_n", "post_n")) == txp_high
        lines += [f"v{net} {net}_drive 0 pwl({_ramp(vdd if high else 0.0, 0, SUPPLY_RAMP_PS)})",
                  f"r{net} {net}_drive {net} {DATA_OHM:g}"]

    lines += ["", "* codes: every trim bit, FFE off, level 0"]
    lines += _code_sources(code_values(ZQ_TOP, ZQ_TOP), vdd)

    pads = " ".join(f"{at:g}p {volts:.6g}" for at, volts in pad_points(vdd))
    lines += ["", "* pads held by slow ramps", _driver_line("txp txn"),
              f"vpadp txp 0 pwl({pads})", f"vpadn txn 0 pwl({pads})"]

    vectors = ["v(txp)", "v(txn)"] + [branch_vector(side, leg, half)
                                      for side in SIDES for leg in LEGS for half in HALVES]
    lines += ["", ".control", "save " + " ".join(vectors),
              f"tran {step:g}p {stop:g}p 0 {step:g}p uic",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {data} " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def measure_branches(header, netlist, folder):
    folder = _prepare(folder)
    vdd = read_vdd(header)
    tables = []
    for name, txp_high in (("sweep_high", True), ("sweep_low", False)):
        tables.append(_run_retrying(folder / f"{name}.sp", folder, f"{name}.dat", SWEEP_STEPS_PS,
                                    lambda step: sweep_deck(header, netlist, vdd, txp_high, f"{name}.dat", step)))
    return branches_from_tables(tables, vdd)


# Data run through the cursor muxes

def data_bits():
    """Main cursor bits of the data run: a lead-in of zeros, seven ones, seven zeros, a tail."""
    return [0] * LEAD_BITS + [1] * RUN_BITS + [0] * RUN_BITS + [0] * TAIL_BITS


def lane_changes(bits_sent, lane, copy=False):
    """(time_ps, bit) of one quarter-rate lane: its first bit from time 0, then each change.

    Window j of a mux4 shows slot j mod 4, and slot k starts at
    CLOCK_START_PS + k UI. Lane j holds bit 4m + j and changes in the middle
    of slot 4m + j - 2, while the main and pre muxes look at other lanes. Its
    post-cursor copy P(j) changes one UI later.
    """
    if not 0 <= lane < 4:
        raise ValueError(f"lane {lane} outside 0..3")
    delay = 1.0 if copy else 0.0
    changes = [(0.0, bits_sent[lane])]
    for index in range(lane + 4, len(bits_sent), 4):
        at = CLOCK_START_PS + (index - 1.5 + delay) * UI_PS
        changes.append((at, bits_sent[index]))
    return changes


def pwl_points(changes, vdd, edge=EDGE_PS, ramp=SUPPLY_RAMP_PS):
    """PWL text of a logic signal from (time_ps, bit) changes, each a ramp centred on its time.

    The first value rises with the supplies over the first ramp ps.
    """
    level = [vdd * bit for _, bit in changes]
    points = [(0.0, 0.0), (ramp, level[0])]
    for (at, _), before, after in zip(changes[1:], level[:-1], level[1:]):
        if after == before:
            continue
        if at - edge / 2 <= points[-1][0]:
            raise ValueError(f"change at {at:g} ps comes before the last one has ended")
        points += [(at - edge / 2, before), (at + edge / 2, after)]
    return " ".join(f"{t:.6g}p {v:.6g}" for t, v in points)


def data_timeline(bits_sent=None):
    """Source time of the first one, of the first zero after the ones, and the stop time, ps."""
    bits_sent = data_bits() if bits_sent is None else bits_sent
    ones_at = CLOCK_START_PS + LEAD_BITS * UI_PS
    zeros_at = ones_at + RUN_BITS * UI_PS
    return ones_at, zeros_at, CLOCK_START_PS + len(bits_sent) * UI_PS


def data_deck(header, netlist, vdd, zq_pu, zq_pd, step=DATA_STEPS_PS[0], stop=None, data="data.dat"):
    """Seven ones then seven zeros through six mux4 instances, FFE off, into the pad load.

    stop (ps) ends the run early, with the same sources and step.
    """
    main = data_bits()
    _, _, whole = data_timeline(main)
    stop = whole if stop is None else stop
    lines = ["* tx_driver data run through the cursor muxes"] + _includes(header, netlist)
    lines += ["", "* supplies", f"vsupply vdd 0 pwl({_ramp(vdd, 0, SUPPLY_RAMP_PS)})",
              f"vbench vddb 0 pwl({_ramp(vdd, 0, SUPPLY_RAMP_PS)})"]

    lines += ["", "* four 4 GHz phases through kit buffers, CK4G[k] rising at k UI"]
    for phase in range(4):
        start = CLOCK_START_PS + phase * UI_PS - EDGE_PS / 2
        lines += [f"vck{phase} ck{phase}_src 0 pulse(0 {vdd:g} {start:g}p {EDGE_PS:g}p {EDGE_PS:g}p "
                  f"{2 * UI_PS - EDGE_PS:g}p {4 * UI_PS:g}p)",
                  f"rck{phase} ck{phase}_src ck{phase}_in {DATA_OHM:g}",
                  f"xbck{phase} ck{phase}_in vddb 0 ck{phase} {BUFFER}"]

    # The pre mux shows lane j + 1 in window j and the post mux the copy P(j - 1).
    lines += ["", "* lanes and their post-cursor copies through kit buffers"]
    for side in SIDES:
        sent = main if side == "p" else [1 - bit for bit in main]
        for lane in range(4):
            for kind, copy in (("l", False), ("c", True)):
                net = f"{kind}{side}{lane}"
                lines += [f"v{net} {net}_src 0 pwl({pwl_points(lane_changes(sent, lane, copy), vdd)})",
                          f"r{net} {net}_src {net}_in {DATA_OHM:g}",
                          f"xb{net} {net}_in vddb 0 {net} {BUFFER}"]
    clocks = "ck0 ck1 ck2 ck3"
    lines += ["", "* cursor muxes"]
    for side in SIDES:
        lanes = {"main": [f"l{side}{j}" for j in range(4)],
                 "pre": [f"l{side}{(j + 1) % 4}" for j in range(4)],
                 "post": [f"c{side}{(j - 1) % 4}" for j in range(4)]}
        for cursor, inputs in lanes.items():
            lines.append(f"xmux_{cursor}_{side} {' '.join(inputs)} {clocks} {cursor}_{side} vdd 0 mux4")

    lines += ["", "* codes: FFE off, level 0, data mode"]
    lines += _code_sources(code_values(zq_pu, zq_pd), vdd)
    lines += ["", "* pads", _driver_line("txp txn"), f"rload txp txn {LOAD_OHM:g}",
              f"cpadp txp 0 {PAD_CAP}", f"cpadn txn 0 {PAD_CAP}"]
    lines += ["", ".control", "save v(txp) v(txn)", f"tran {step:g}p {stop:g}p 0 {step:g}p uic", "rusage",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {data} v(txp) v(txn)", ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def edge_time(times, values, level, rising=True, after=0.0):
    """First crossing of level after a time, linearly interpolated."""
    for i in range(1, len(times)):
        if times[i] <= after:
            continue
        a, b = values[i - 1], values[i]
        crossed = a < level <= b if rising else a > level >= b
        if crossed:
            return times[i - 1] + (level - a) / (b - a) * (times[i] - times[i - 1])
    raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level} after {after}")


def pad_table(times, txp, txn):
    """Time and both pads as float arrays of one length, refused when short, ragged or not finite."""
    times = finite("time", times)
    txp = finite("v(txp)", txp)
    txn = finite("v(txn)", txn)
    if not times.shape == txp.shape == txn.shape or times.size < 8:
        raise ValueError("the pad table is too short or ragged")
    return times, txp, txn


def data_figures(times, txp, txn, ones_at, zeros_at):
    """Swing, rise time and the first-bit level of the data run, times in ps.

    The differential pad crossing at the start of each run marks where its
    bits lie at the pad. Each bit's level is read SAMPLE_UI into the bit,
    late enough for the first bit after a transition to have settled where
    the driver is healthy. The first bit of each run is held against the
    seventh, and deemph_min_db is the larger of the two runs' ratios in dB.
    The rise is txp's 20-80% time between the level half a UI before the
    crossing and the seventh one.
    """
    times, txp, txn = pad_table(times, txp, txn)
    diff = txp - txn
    rise_at = edge_time(times, diff, 0.0, rising=True, after=ones_at)
    fall_at = edge_time(times, diff, 0.0, rising=False, after=max(zeros_at, rise_at + (RUN_BITS - 0.5) * UI_PS))
    if fall_at - rise_at > (RUN_BITS + 0.5) * UI_PS:
        raise ValueError(f"the ones last {(fall_at - rise_at) / UI_PS:.2f} UI at the pad, not {RUN_BITS}")
    last_sample = fall_at + (RUN_BITS - 1 + SAMPLE_UI) * UI_PS
    if last_sample > times[-1]:
        raise ValueError(f"the run ends before the last zero is read at {last_sample:.1f} ps")

    def read(at):
        return float(np.interp(at, times, diff))

    first_one = read(rise_at + SAMPLE_UI * UI_PS)
    settled_one = read(rise_at + (RUN_BITS - 1 + SAMPLE_UI) * UI_PS)
    first_zero = read(fall_at + SAMPLE_UI * UI_PS)
    settled_zero = read(last_sample)
    if not (first_one > 0 and settled_one > 0 and first_zero < 0 and settled_zero < 0):
        raise ValueError("a one reads negative or a zero positive")

    return {
        "swing_vppd": settled_one - settled_zero,
        "rise_ps": rise_time(times, txp, rise_at),
        "deemph_min_db": max(deemphasis_db(first_one, settled_one), deemphasis_db(-first_zero, -settled_zero)),
        "data_delay_ps": rise_at - ones_at,
    }


def rise_time(times, txp, rise_at):
    """txp's 20-80% time between its level half a UI before the crossing at rise_at and the seventh one."""
    low = float(np.interp(rise_at - UI_PS / 2, times, txp))
    high = float(np.interp(rise_at + (RUN_BITS - 1 + SAMPLE_UI) * UI_PS, times, txp))
    if not high > low:
        raise ValueError("txp does not rise on the ones")
    start = rise_at - UI_PS / 2
    return (edge_time(times, txp, low + 0.8 * (high - low), after=start)
            - edge_time(times, txp, low + 0.2 * (high - low), after=start))


def latest_crossing(stop_ui):
    """Latest crossing after the first one is sent (ps) that a run stopped stop_ui later reads to the seventh one."""
    return (stop_ui - RUN_BITS + 1 - SAMPLE_UI) * UI_PS


def rise_figure(times, txp, txn, ones_at, stop_ui=RISE_STOPS_UI[-1]):
    """The rise time of data_figures from a data run that may end after the seventh one is read."""
    times, txp, txn = pad_table(times, txp, txn)
    rise_at = edge_time(times, txp - txn, 0.0, rising=True, after=ones_at)
    latest = latest_crossing(stop_ui)
    if rise_at - ones_at > latest:
        raise ValueError(f"the ones cross at the pads {rise_at - ones_at:.1f} ps after they are sent, "
                         f"more than {latest:.1f} ps")
    if rise_at + (RUN_BITS - 1 + SAMPLE_UI) * UI_PS > times[-1]:
        raise ValueError(f"the run ends at {times[-1]:.1f} ps, before the seventh one is read")
    return rise_time(times, txp, rise_at)


def edge_points(times, txp, txn, ones_at):
    """Both pads on a 1 ps grid from EDGE_LEAD_UI before the first one's differential crossing to EDGE_SPAN_UI after it.

    txp rises and txn falls in the window, which the IBIS writer takes as
    its rising and falling waveforms. time_ps counts from the window's start,
    and crossing_ps is the crossing in it.
    """
    times, txp, txn = pad_table(times, txp, txn)
    crossing = edge_time(times, txp - txn, 0.0, rising=True, after=ones_at)
    start = crossing - EDGE_LEAD_UI * UI_PS
    stop = crossing + EDGE_SPAN_UI * UI_PS
    if start < times[0] or stop > times[-1]:
        raise ValueError(f"the run covers {times[0]:.1f} to {times[-1]:.1f} ps, not the edge window "
                         f"{start:.1f} to {stop:.1f} ps")
    grid = start + EDGE_GRID_PS * np.arange(int(round((stop - start) / EDGE_GRID_PS)) + 1)
    return {
        "time_ps": [float(value) for value in grid - start],
        "txp": [float(value) for value in np.interp(grid, times, txp)],
        "txn": [float(value) for value in np.interp(grid, times, txn)],
        "crossing_ps": float(crossing - start),
    }


def rise_transient(header, netlist, folder, zq_pu, zq_pd):
    """rise_ps of the data run and its edge_points, from the same run stopped RISE_STOPS_UI after the first one is sent.

    A transient does not look ahead, so the shorter run gives the points of
    the whole one up to its stop, and the same rise. The next stop is tried
    only when the pads cross too late for the shorter one.
    """
    folder = _prepare(folder)
    vdd = read_vdd(header)
    ones_at, _, _ = data_timeline()
    for stop_ui in RISE_STOPS_UI:
        stop = ones_at + stop_ui * UI_PS
        table = _run_retrying(folder / "rise.sp", folder, "rise.dat", RISE_STEPS_PS,
                              lambda step: data_deck(header, netlist, vdd, zq_pu, zq_pd, step, stop, "rise.dat"))
        times, txp, txn = pad_table(table["time"] * 1e12, table["v(txp)"], table["v(txn)"])
        if edge_time(times, txp - txn, 0.0, rising=True, after=ones_at) - ones_at <= latest_crossing(stop_ui):
            break
    rise = rise_figure(times, txp, txn, ones_at, stop_ui)
    return rise, edge_points(times, txp, txn, ones_at)


def data_transient(header, netlist, folder, zq_pu, zq_pd):
    """Swing, rise time and first-bit level of the data run at the given zq codes, and its edge_points as edge."""
    folder = _prepare(folder)
    vdd = read_vdd(header)
    table = _run_retrying(folder / "data.sp", folder, "data.dat", DATA_STEPS_PS,
                          lambda step: data_deck(header, netlist, vdd, zq_pu, zq_pd, step))
    ones_at, zeros_at, _ = data_timeline()
    times = table["time"] * 1e12
    figures = data_figures(times, table["v(txp)"], table["v(txn)"], ones_at, zeros_at)
    figures["edge"] = edge_points(times, table["v(txp)"], table["v(txn)"], ones_at)
    return figures


# Code run: static cursors, one state after another

def state(hold=STATE_PS, zq_pu=0, zq_pd=0, pre=0, post=0, level=0, mode="data", main=1, pre_cursor=None,
          post_cursor=None, role=None):
    """One static state of the code run. The cursors are side p's, and side n takes their complements."""
    if mode not in MODES:
        raise ValueError(f"unknown mode {mode!r}")
    return {
        "hold": float(hold),
        "codes": code_values(zq_pu, zq_pd, pre, post, level, MODES[mode]),
        "zq": (zq_pu, zq_pd),
        "mode": mode,
        "main": main,
        "pre": main if pre_cursor is None else pre_cursor,
        "post": main if post_cursor is None else post_cursor,
        "level": level,
        "role": role,
    }


def post_hold(code):
    """Hold of the settled state at a post code, entered from the code below it."""
    if code == 0:
        return FIRST_HOLD_PS
    return POST_HOLDS_PS[((code ^ (code - 1)) + 1).bit_length() - 2]


def deemphasis_states(zq_pu, zq_pd, top=POST_TOP):
    """Post codes 0 up to top with the post cursor opposing main, then top down to 0 with it agreeing.

    With main at 1 the settled state has the previous bit equal to main, so
    post_p is 1, and the selected post legs of txp take post_n, which is 0.
    In the peak state the previous bit was a zero and every leg agrees with
    main whatever the code.
    """
    settled = [state(hold=post_hold(code), zq_pu=zq_pu, zq_pd=zq_pd, post=code, main=1, post_cursor=1,
                     role=("settled", code)) for code in range(top + 1)]
    peak = [state(hold=PEAK_STEP_PS if code == top else PEAK_PS, zq_pu=zq_pu, zq_pd=zq_pd, post=code, main=1,
                  post_cursor=0, role=("peak", code)) for code in range(top, -1, -1)]
    return settled + peak


def mode_states():
    """Both trim patterns in every mode, main high then low (or the reverse), FFE off.

    Consecutive groups share their main value at the boundary, so that a
    state starts with either a code change or a cursor change, never both.
    """
    states = []
    group = 0
    for mode in MODES:
        for pattern, (zq_pu, zq_pd) in enumerate(TRIM_PATTERNS):
            for main, hold in zip((1, 0) if group % 2 == 0 else (0, 1), (CODE_CHANGE_PS, STATE_PS)):
                states.append(state(hold=hold, zq_pu=zq_pu, zq_pd=zq_pd, mode=mode, main=main,
                                    role=("mode", mode, pattern)))
            group += 1
    return states


def midlevel_states(zq_pu, zq_pd, step=MIDLEVEL_STEP):
    """Level -step and 0 with main high, then 0 and +step with main low, in the mid-level mode.

    Each level leg is tried with main at the value that would leave it off
    in the data mode, so that only the mode's override can move txp - txn.
    """
    sequence = [(-step, 1, CODE_CHANGE_PS), (0, 1, LEVEL_CHANGE_PS), (0, 0, STATE_PS), (step, 0, LEVEL_CHANGE_PS)]
    return [state(hold=hold, zq_pu=zq_pu, zq_pd=zq_pd, level=level, mode="midlevel", main=main,
                  role=("midlevel", level, main)) for level, main, hold in sequence]


def code_states(zq_pu, zq_pd, sweep=True):
    """States of the driver bench's code run: the de-emphasis sweep, the modes and the mid-level.

    Without the sweep the mid-level states go first. At ff_m40 a 5 ps run
    stalls 20 ps after the level change to +MIDLEVEL_STEP, and with those
    states first the stalled attempt costs 7 CPU s in place of 38 before
    the run at 3 ps.
    """
    if sweep:
        return deemphasis_states(zq_pu, zq_pd) + mode_states() + midlevel_states(zq_pu, zq_pd)
    return midlevel_states(zq_pu, zq_pd) + mode_states()


def state_times(states, start=CODE_START_PS):
    """Start of each state and the stop time, ps."""
    starts = [start]
    for item in states[:-1]:
        starts.append(starts[-1] + item["hold"])
    return starts, starts[-1] + states[-1]["hold"]


def trim_gates(deck=DRIVER_DECK):
    """Gate nets of every trim leg in tx_driver, as {(leg, side): {"up": net, "down": net}}.

    A gate tied to a rail in the netlist is left out, because nothing can turn it on.
    """
    text = Path(deck).read_text().replace("\n+", " ")
    gates = {}
    for name, gp, gn in re.findall(r"(?im)^xsw_(z(?:pu|pd)\d_[pn])\s+(\S+)\s+(\S+)\s+.*\bsst_leg\b", text):
        leg, side = name.rsplit("_", 1)
        nets = {half: net for half, net in (("up", gp), ("down", gn)) if net.lower() not in ("vdd", "vss", "0")}
        gates[(leg, side)] = nets
    expected = {(f"z{kind}{k}", side) for kind in ("pu", "pd") for k in range(7) for side in SIDES}
    if set(gates) != expected:
        raise ValueError(f"{deck} does not hold the 28 trim legs as xsw_zpuK_S and xsw_zpdK_S")
    return gates


def gate_vector(net):
    return f"v(xd.{net})"


def code_deck(header, netlist, vdd, states, gates, step=CODE_STEPS_PS[0]):
    """The code run: the driver's codes and cursors stepped from state to state."""
    starts, stop = state_times(states)
    lines = ["* tx_driver code run"] + _includes(header, netlist)
    lines += ["", "* The trapezoidal rule stalled at a 5 ps step at ff_m40 (timestep too small);",
              "* Gear's rule runs it, and its de-emphasis steps at tt match within 0.001 dB.",
              ".option method=gear"]
    lines += ["", "* supply", f"vsupply vdd 0 pwl({_ramp(vdd, 0, SUPPLY_RAMP_PS)})"]

    # A kit buffer takes over 100 ps to swing main_p, which carries the select
    # inputs of every leg, so the cursors come from sources of 50 ohm instead.
    lines += ["", "* cursors"]
    for net in CURSORS:
        cursor, side = net.split("_")
        values = [item[cursor] if side == "p" else 1 - item[cursor] for item in states]
        changes = [(at + EDGE_PS / 2, value) for at, value in zip(starts, values)]
        changes[0] = (0.0, values[0])
        lines += [f"v{net} {net}_src 0 pwl({pwl_points(changes, vdd)})",
                  f"r{net} {net}_src {net} {DATA_OHM:g}"]

    lines += ["", "* codes"]
    for net in CODE_PORTS:
        changes = [(at + EDGE_PS / 2, item["codes"][net]) for at, item in zip(starts, states)]
        changes[0] = (0.0, states[0]["codes"][net])
        lines += [f"v{net} {net}_drive 0 pwl({pwl_points(changes, vdd)})",
                  f"r{net} {net}_drive {net} {{{CODE_OHM:g}*rfactor}}"]

    lines += ["", "* pads", _driver_line("txp txn"), f"rload txp txn {LOAD_OHM:g}",
              f"cpadp txp 0 {PAD_CAP}", f"cpadn txn 0 {PAD_CAP}"]
    vectors = ["v(txp)", "v(txn)"] + [gate_vector(net) for nets in gates.values() for net in nets.values()]
    lines += ["", ".control", "save " + " ".join(vectors), f"tran {step:g}p {stop:g}p 0 {step:g}p uic", "rusage",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata code.dat " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def state_levels(times, diff, states, start=CODE_START_PS):
    """txp - txn at the end of every state, and the roles of the counted states that have not settled.

    The levels of the de-emphasis and mid-level states count. One has
    settled when it moved by no more than SETTLE_RELATIVE of itself, or
    SETTLE_ABSOLUTE, over the last SETTLE_WINDOW_PS of its state. A level
    that has not is still returned, so that a slip that slows the decoder
    shows in the figures as well as in the count.
    """
    times = finite("time", times)
    diff = finite("txp - txn", diff)
    starts, stop = state_times(states, start)
    if times.size < 2 or times[-1] < stop - 0.1:
        raise ValueError(f"the code run ends at {times[-1] if times.size else 0:.1f} ps, before {stop:.1f} ps")
    found, unsettled = [], []
    for at, item in zip(starts, states):
        end = at + item["hold"]
        level = float(np.interp(end, times, diff))
        earlier = float(np.interp(end - SETTLE_WINDOW_PS, times, diff))
        counts = item["role"] and item["role"][0] in ("settled", "peak", "midlevel")
        if counts and abs(level - earlier) > max(SETTLE_RELATIVE * abs(level), SETTLE_ABSOLUTE):
            unsettled.append(item["role"])
        found.append(level)
    return found, unsettled


def deemphasis_figures(peak, settled, limit_db=DEEMPHASIS_LIMIT_DB):
    """Range and steps of the de-emphasis over post codes 0, 1, 2 ... from transistor levels.

    The range is the largest de-emphasis from code 0 up to the last code
    before the settled level first fails to be positive. A step between
    adjacent codes counts when both settled levels are positive and either
    code is at or below limit_db, so that a code past the limit followed by
    a drop back below it shows as a negative step.
    """
    peak = finite("peak levels", peak)
    settled = finite("settled levels", settled)
    if peak.shape != settled.shape or peak.ndim != 1 or peak.size < 2:
        raise ValueError("need peak and settled levels of at least two codes, one each")
    if np.any(peak <= 0):
        raise ValueError(f"the peak level is not positive at code {int(np.argmax(peak <= 0))}")
    counted = settled > 0
    if not counted[0]:
        raise ValueError("the settled level at post code 0 is not positive")
    levels = [deemphasis_db(p, s) if ok else None for p, s, ok in zip(peak, settled, counted)]
    steps = [b - a for a, b in zip(levels, levels[1:])
             if a is not None and b is not None and min(a, b) <= limit_db]
    if not steps:
        raise ValueError("no step between adjacent post codes lies in the de-emphasis range")
    leading = levels[:levels.index(None)] if None in levels else levels
    return {
        "deemph_max_db": max(leading),
        "deemph_step_max_db": max(steps),
        "deemph_step_min_db": min(steps),
        "deemph_steps": len(steps),
        "levels_db": levels,
    }


def midlevel_moves(states, levels):
    """Change of txp - txn from level 0 to +step (main low) and to -step (main high) in the mid-level mode, V."""
    found = {}
    for item, level in zip(states, levels):
        if item["role"] and item["role"][0] == "midlevel":
            found[item["role"][1:]] = level
    steps = sorted({key[0] for key in found} - {0})
    if len(found) != 4 or len(steps) != 2 or steps[0] != -steps[1]:
        raise ValueError("the mid-level states need level 0 and +k with main low, 0 and -k with main high")
    step = steps[1]
    return found[(step, 0)] - found[(0, 0)], found[(-step, 1)] - found[(0, 1)]


def expected_on(leg, half, bit, mode, main):
    """Whether a trim leg's half conducts, by the mode table.

    A leg whose code bit is 0 is off in every mode. Otherwise a pull-up trim
    leg has only its pull-up half and a pull-down trim leg only its pull-down
    half, and the mode says whether that half conducts.
    """
    own = "up" if leg.startswith("zpu") else "down"
    if not bit or half != own:
        return False
    if mode == "data":
        return bool(main) == (own == "up")
    if mode == "midlevel":
        return True
    return (mode == "pullup") == (own == "up")


def mode_check(times, table, states, gates, vdd, start=CODE_START_PS):
    """Trim legs in the mode states: off-state violations, wrong end states and legs checked.

    A leg whose code bit is 0 must keep each of its gates within OFF_MARGIN
    vdd of its off rail. A state that starts with a code change is watched
    over its last WATCHED_PART; a state that starts with a cursor change is
    watched all through, because a leg that follows main would switch there.
    Every other leg must end its state on or off as expected_on says.
    """
    times = finite("time", times)
    starts, _ = state_times(states, start)
    margin = OFF_MARGIN * vdd
    violations = misses = checked = 0
    previous = None
    for at, item in zip(starts, states):
        role = item["role"]
        code_change = previous is None or previous["codes"] != item["codes"]
        previous = item
        if not role or role[0] != "mode":
            continue
        end = at + item["hold"]
        window = (times >= (end - WATCHED_PART * item["hold"] if code_change else at)) & (times <= end)
        if np.count_nonzero(window) < 2:
            raise ValueError(f"too few points in the window of state {role}")
        zq_pu, zq_pd = item["zq"]
        for (leg, side), nets in gates.items():
            bit = bits(zq_pu if leg.startswith("zpu") else zq_pd, 7)[int(leg[3:])]
            main = item["main"] if side == "p" else 1 - item["main"]
            for half, net in nets.items():
                wave = finite(net, table[gate_vector(net)])
                # A pull-up gate is off high, a pull-down gate off low.
                off_level = vdd if half == "up" else 0.0
                if not bit:
                    checked += 1
                    if np.max(np.abs(wave[window] - off_level)) > margin:
                        violations += 1
                    continue
                final = float(np.interp(end, times, wave))
                on = abs(final - (vdd - off_level)) <= margin
                off = abs(final - off_level) <= margin
                if not (on if expected_on(leg, half, bit, item["mode"], main) else off):
                    misses += 1
    return violations, misses, checked


def code_steps(states):
    """Largest steps that the code run of these states tries in turn, ps."""
    sweep = any(item["role"] and item["role"][0] in ("settled", "peak") for item in states)
    return SWEEP_CODE_STEPS_PS if sweep else CODE_STEPS_PS


def code_run(header, netlist, folder, states):
    """Run the code run of these states; returns the table with time in ps."""
    folder = _prepare(folder)
    vdd = read_vdd(header)
    gates = trim_gates()
    table = _run_retrying(folder / "code.sp", folder, "code.dat", code_steps(states),
                          lambda step: code_deck(header, netlist, vdd, states, gates, step))
    table["time"] = table["time"] * 1e12
    return table, gates


def code_figures(table, gates, states, vdd):
    """De-emphasis, mode and mid-level figures from a code run."""
    times = table["time"]
    levels, unsettled = state_levels(times, table["v(txp)"] - table["v(txn)"], states)
    figures = {"code_unsettled_states": len(unsettled), "unsettled": unsettled}
    peak, settled = {}, {}
    for item, level in zip(states, levels):
        if item["role"] and item["role"][0] in ("peak", "settled"):
            (peak if item["role"][0] == "peak" else settled)[item["role"][1]] = level
    if peak or settled:
        codes = sorted(settled)
        if sorted(peak) != codes or codes != list(range(len(codes))):
            raise ValueError("the code run lacks a peak or a settled level of some post code")
        figures.update(deemphasis_figures([peak[c] for c in codes], [settled[c] for c in codes]))
    violations, misses, checked = mode_check(times, table, states, gates, vdd)
    positive, negative = midlevel_moves(states, levels)
    figures.update({
        "mode_off_leg_violations": violations,
        "mode_leg_state_errors": misses,
        "mode_off_legs_checked": checked,
        "midlevel_move_pos_mv": 1e3 * positive,
        "midlevel_move_neg_mv": 1e3 * negative,
    })
    return figures


# Deck helpers

def _ramp(value, start, edge):
    if start == 0:
        return f"0 0 {edge:g}p {value:g}"
    return f"0 0 {start:g}p 0 {start + edge:g}p {value:g}"


def _code_sources(values, vdd):
    lines = []
    for net in CODE_PORTS:
        lines += [f"v{net} {net}_drive 0 pwl({_ramp(vdd * values[net], 0, SUPPLY_RAMP_PS)})",
                  f"r{net} {net}_drive {net} {{{CODE_OHM:g}*rfactor}}"]
    return lines


def _driver_line(pads):
    return "xd " + " ".join(CURSORS + CODE_PORTS) + f" {pads} vdd 0 tx_driver"


def _includes(header, netlist):
    return [f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}",
            f".include {DRIVER_DECK}", "",
            "* The OSDI devices have inner nodes with no DC path.",
            ".option rshunt=1e9", ".option klu"]


# ngspice plumbing

def _prepare(folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    # signoff brings its own start-up file, and a run outside it gets the OSDI load here
    init = folder / ".spiceinit"
    if not init.exists() and not os.environ.get("SPICE_USERINIT_DIR"):
        osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
        init.write_text(f"set num_threads=1\nosdi {osdi}\n")
    return folder


def _run_retrying(deck, folder, data, steps, build):
    """Write and run a deck at each largest step in turn until one finishes.

    The OSDI devices have no voltage limiting, and a long step can stall the
    step control (timestep too small), so only that failure moves on to the
    next, shorter step.
    """
    for attempt, step in enumerate(steps):
        text, stop = build(step)
        Path(deck).write_text(text)
        try:
            return run_deck(deck, folder, data, stop)
        except RuntimeError as error:
            if "too small" not in str(error).lower() or attempt == len(steps) - 1:
                raise
    raise ValueError("no step to run at")


def run_deck(deck, folder, data, stop_ps):
    """Runs one deck in ngspice and returns its wrdata table, refused when the run failed or stopped short."""
    folder = Path(folder).resolve()
    log = folder / (Path(deck).stem + ".log")
    data = folder / data
    if data.exists():
        data.unlink()
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace") if log.exists() else ""
    failed = re.search(r"^\s*(Error|.*(could not|aborted|timestep too small|no convergence))", text, re.M | re.I)
    if result.returncode != 0 or failed or not data.exists():
        reason = failed.group(0).strip() if failed else f"exit {result.returncode}"
        raise RuntimeError(f"ngspice run {deck} failed: {reason} (see {log})")
    table = read_table(data)
    if table["time"][-1] * 1e12 < stop_ps - 0.1:
        raise RuntimeError(f"ngspice run {deck} stopped at {table['time'][-1] * 1e12:.1f} ps (see {log})")
    return table


def read_table(path):
    """Columns of a wrdata table written with wr_singlescale and wr_vecnames, by vector name.

    A missing or empty file, a short or unreadable row, a value that is not
    finite or time running backwards is refused.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no table at {path}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path} holds no complete table")
    names = lines[0]
    if names[0] != "time" or len(set(names)) != len(names):
        raise ValueError(f"{path} does not start with a time column of unique names")
    if any(len(row) != len(names) for row in lines[1:]):
        raise ValueError(f"{path} holds a row of the wrong length")
    try:
        data = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError:
        raise ValueError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path} has time running backwards")
    return {name: data[:, column] for column, name in enumerate(names)}


def cursor_delays(found):
    """cursor_delay_ps of the driver dict from a leg-skew run's group delays, main at 0."""
    delays = {"pre": found.get("pre"), "main": 0.0, "post": found.get("post")}
    for group, value in delays.items():
        if value is None or not math.isfinite(value):
            raise ValueError(f"no finite switching delay for the {group} group")
    return delays


def characterise(header, netlist, folder, transient=True, ffe=None, branches=None, zq=None, skew=True):
    """Driver figures at the header's corner.

    The DC figures (codes, impedances, levels and conductances) are the branch
    I-V curves of the transistor driver combined by KCL. One transient holds
    both pads with slow ramps and reads the current of every branch from its
    resistor, and the loaded levels into 100 ohm are solved from those curves.
    When transient is set, rise_ps and the pad waveforms of edge come from
    the data run at the chosen zq codes, and with skew set cursor_delay_ps
    comes from a leg-skew run at the FFE codes ffe (pre, post), whose pre and
    post legs switch on the same clock edges as main. Without skew it stays
    None for the caller to fill in.
    Branch curves already measured at this corner can be passed in, and zq
    (pu, pd) replaces the driver's own choice of codes.
    """
    from txmodel import leg_skew

    vdd = read_vdd(header)
    if branches is None:
        branches = measure_branches(header, netlist, folder)
    result = solve(branches, vdd) if zq is None else figures_at(branches, vdd, *zq)
    result["rise_ps"] = None
    result["edge"] = None
    result["cursor_delay_ps"] = None
    result["corner"] = os.environ.get("SIGNOFF_CORNER", "hand")
    if transient:
        result["rise_ps"], result["edge"] = rise_transient(header, netlist, folder, result["zq_pu"], result["zq_pd"])
    if transient and skew:
        pre, post = leg_skew.CHOSEN_FFE if ffe is None else ffe
        measured = leg_skew.measure_codes(header, netlist, Path(folder), pre, post, result["zq_pu"], result["zq_pd"])
        result["cursor_delay_ps"] = cursor_delays(measured["cursor_delay_ps"])
    return result
