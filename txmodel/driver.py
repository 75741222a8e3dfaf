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
POST_TOP = 47
TARGET_OHM = 50.0
LOAD_OHM = 100.0
PAD_CAP = "150f"
UI_PS = 62.5
CODE_OHM = 1000.0
DATA_OHM = 50.0

SIDES = ("p", "n")
HALVES = ("up", "down")
PRE_WEIGHTS = (1, 2, 4)
POST_WEIGHTS = (1, 2, 4, 8, 16, 16)
ZQ_WEIGHTS = (0.5, 1, 2, 4, 8, 16, 32)
LEVEL_WEIGHTS = (0.125, 0.25, 0.5, 1, 2)
LEGS = (["main"] + [f"pre{k}" for k in range(3)] + [f"post{k}" for k in range(6)]
        + [f"zpu{k}" for k in range(7)] + [f"zpd{k}" for k in range(7)] + [f"lvl{k}" for k in range(5)])

CURSORS = ["main_p", "pre_p", "post_p", "main_n", "pre_n", "post_n"]
CODE_PORTS = ([f"pre{k}" for k in range(3)] + [f"post{k}" for k in range(6)]
              + [f"zqpu{k}" for k in range(7)] + [f"zqpd{k}" for k in range(7)] + [f"lvl{k}" for k in range(6)])

# branch sweep timeline, ps
SUPPLY_RAMP_PS = 50.0
SETTLE_PS = 150.0
SWEEP_PS = 200.0
SWEEP_STEPS_PS = (2.0, 1.0)
SWEEP_MARGIN = 0.05
GRID_POINTS = 141
SLOPE_WINDOW = 0.02

# data run, ps
DATA_SETTLE_PS = 125.0
DATA_EDGE_PS = 15.0
RUN_BITS = 7
DATA_STEP_PS = 0.5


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
    """Post legs selected by a post code, as leg_dec decodes it.

    Bits 0 to 3 select the 1, 2, 4 and 8 unit legs. 16 to 31 adds one 16-unit
    leg and 32 to 47 both. Codes 48 to 63 saturate at 47.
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


def enabled(high, zq_pu, zq_pd, post=0):
    """Branches of one side that conduct, as (leg, half) pairs.

    high is the side's main cursor. Every FFE leg agrees with it, except the
    post legs that the post code selects, which oppose it (the settled level
    after a run of equal bits). The level trim is at 0.
    """
    agree, oppose = ("up", "down") if high else ("down", "up")
    flipped = {f"post{k}" for k in post_legs(post)}
    on = {("main", agree)}
    for leg in [f"pre{k}" for k in range(3)] + [f"post{k}" for k in range(6)]:
        on.add((leg, oppose if leg in flipped else agree))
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


def deemphasis_steps(levels_db, limit_db=9.0):
    """Largest and smallest step from code 0 up to the first code past the limit.

    levels_db holds the de-emphasis of post codes 0, 1, 2 ... in order. When no code
    passes the limit every code is used, and the shortfall shows in the range figure.
    """
    levels_db = [float(x) for x in levels_db]
    if len(levels_db) < 2 or any(not math.isfinite(x) for x in levels_db):
        raise ValueError("need at least two finite de-emphasis values")
    last = len(levels_db) - 1
    for code, value in enumerate(levels_db):
        if value > limit_db:
            last = code
            break
    if last == 0:
        raise ValueError("code 0 already past the limit")
    steps = [b - a for a, b in zip(levels_db[:last + 1], levels_db[1:last + 1])]
    return max(steps), min(steps), last


def read_vdd(header):
    text = Path(header).read_text()
    match = re.search(r"^\s*\.param\b.*?\bvdd\s*=\s*([0-9.eE+-]+)", text, re.M | re.I)
    if not match:
        raise ValueError(f"{header} sets no vdd parameter")
    return float(match.group(1))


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


def levels(branches, zq_pu, zq_pd, post=0, load=LOAD_OHM):
    """Loaded levels and impedances for both data states, averaged.

    A one drives txp high and txn low, a zero the reverse. Returns v_high,
    v_low, z_high and z_low.
    """
    found = []
    for high_side, low_side in (("p", "n"), ("n", "p")):
        high = branches.side(high_side, enabled(True, zq_pu, zq_pd, post))
        low = branches.side(low_side, enabled(False, zq_pu, zq_pd, post))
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


def deemphasis_levels(branches, zq_pu, zq_pd, limit_db=9.0, load=LOAD_OHM):
    """Differential peak and settled levels for post codes from 0 up to the
    first code past limit_db (every code up to 47 when none is).

    At the peak every leg agrees with main, and the settled level has the
    selected post legs opposing it. Past about 40 post units the settled level
    would change sign, so codes beyond the limit are not solved.
    """
    v_high, v_low = levels(branches, zq_pu, zq_pd, load=load)[:2]
    peak = v_high - v_low
    settled = []
    for code in range(POST_TOP + 1):
        high, low = levels(branches, zq_pu, zq_pd, post=code, load=load)[:2]
        settled.append(high - low)
        if deemphasis_db(peak, settled[-1]) > limit_db:
            break
    return [peak] * len(settled), settled


def solve(branches, vdd, load=LOAD_OHM):
    """Codes, levels, impedances and conductances from the branch curves."""
    zq_pu, zq_pd = choose_codes(branches, load=load)
    untrimmed = levels(branches, 0, 0, load=load)
    v_high, v_low, z_high, z_low = levels(branches, zq_pu, zq_pd, load=load)
    current = (v_high - v_low) / load
    g_total = 0.5 * (current / (vdd - v_high) + current / v_low)
    return {
        "zq_pu": zq_pu,
        "zq_pd": zq_pd,
        "z_untrimmed_high": untrimmed[2],
        "z_untrimmed_low": untrimmed[3],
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


def _code_values(zq_pu, zq_pd, pre=0, post=0, level=0):
    values = dict(zip([f"pre{k}" for k in range(3)], bits(pre, 3)))
    values.update(zip([f"post{k}" for k in range(6)], bits(post, 6)))
    values.update(zip([f"zqpu{k}" for k in range(7)], bits(zq_pu, 7)))
    values.update(zip([f"zqpd{k}" for k in range(7)], bits(zq_pd, 7)))
    values.update(zip([f"lvl{k}" for k in range(6)], twos(level, 6)))
    return values


def _driver_line(pads):
    return "xd " + " ".join(CURSORS + CODE_PORTS) + f" {pads} vdd 0 tx_driver"


def _includes(header, netlist):
    return [f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}",
            f".include {DRIVER_DECK}", "",
            "* The OSDI devices have inner nodes with no DC path.",
            ".option rshunt=1e9", ".option klu"]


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
    lines += _code_sources(_code_values(ZQ_TOP, ZQ_TOP), vdd)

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
        deck = folder / f"{name}.sp"

        # A long step can stall the step control, because the OSDI devices
        # have no voltage limiting, so a failed run is retried with a shorter one.
        for attempt, step in enumerate(SWEEP_STEPS_PS):
            text, stop = sweep_deck(header, netlist, vdd, txp_high, f"{name}.dat", step)
            deck.write_text(text)
            try:
                rows = _run(deck, folder, f"{name}.dat", stop)
                break
            except RuntimeError as error:
                if "too small" not in str(error).lower() or attempt == len(SWEEP_STEPS_PS) - 1:
                    raise
        tables.append({key: np.array([row[key] for row in rows]) for key in rows[0]})
    return branches_from_tables(tables, vdd)


# Data run

def bit_pwl(pattern, start, vdd, edge=DATA_EDGE_PS, ramp=SUPPLY_RAMP_PS):
    """PWL points of a bit pattern, one UI a bit from start, after a supply ramp."""
    level = [vdd * bit for bit in pattern]
    points = [(0.0, 0.0), (ramp, level[0])]
    for k in range(1, len(level)):
        if level[k] != level[k - 1]:
            at = start + k * UI_PS - edge / 2
            points += [(at, level[k - 1]), (at + edge, level[k])]
    return " ".join(f"{t:.6g}p {v:.6g}" for t, v in points)


def data_deck(header, netlist, vdd, zq_pu, zq_pd):
    """Seven ones then seven zeros from kit buffers, FFE off, into the pad load."""
    start = DATA_SETTLE_PS - UI_PS
    main = [0] + [1] * RUN_BITS + [0] * RUN_BITS
    streams = {"main": main, "pre": main[1:] + [0], "post": [0] + main[:-1]}
    stop = DATA_SETTLE_PS + (2 * RUN_BITS + 2) * UI_PS

    lines = ["* tx_driver data run"] + _includes(header, netlist)
    lines += ["", "* supplies", f"vsupply vdd 0 pwl({_ramp(vdd, 0, SUPPLY_RAMP_PS)})",
              f"vbench vddb 0 pwl({_ramp(vdd, 0, SUPPLY_RAMP_PS)})"]
    lines += ["", "* cursors through kit buffers"]
    for net in CURSORS:
        cursor, side = net.split("_")
        pattern = streams[cursor] if side == "p" else [1 - bit for bit in streams[cursor]]
        lines += [f"v{net} {net}_src 0 pwl({bit_pwl(pattern, start, vdd)})",
                  f"r{net} {net}_src {net}_in {DATA_OHM:g}",
                  f"xb{net} {net}_in vddb 0 {net} {BUFFER}"]
    lines += ["", "* codes"]
    lines += _code_sources(_code_values(zq_pu, zq_pd), vdd)
    lines += ["", "* pads", _driver_line("txp txn"), f"rload txp txn {LOAD_OHM:g}",
              f"cpadp txp 0 {PAD_CAP}", f"cpadn txn 0 {PAD_CAP}"]
    lines += ["", ".control", f"tran {DATA_STEP_PS}p {stop}p uic",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata data.dat v(txp) v(txn)", ".endc", ".end"]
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


def swing_and_rise(times, txp, txn, ones_at, zeros_at, stop):
    """Swing after seven equal bits and the 20-80% rise of txp, times in ps.

    The pad's own rising edge (its differential midpoint) sets where each bit
    lies at the pad. Each level is read in the middle of a run's last bit, and
    the low level before the rise half a UI ahead of the edge.
    """
    times = np.asarray(times, dtype=float)
    txp = np.asarray(txp, dtype=float)
    txn = np.asarray(txn, dtype=float)
    diff = txp - txn
    middle = edge_time(times, diff, 0.0, rising=True, after=ones_at)
    delay = middle - ones_at
    last_one = ones_at + delay + (RUN_BITS - 0.5) * UI_PS
    last_zero = zeros_at + delay + (RUN_BITS - 0.5) * UI_PS
    if last_zero > stop:
        raise ValueError(f"pad edge arrives {delay:.1f} ps after its input, too late for the run")
    low = float(np.interp(middle - UI_PS / 2, times, txp))
    high = float(np.interp(last_one, times, txp))
    if not high > low:
        raise ValueError("txp does not rise on the ones")
    rise = (edge_time(times, txp, low + 0.8 * (high - low), after=middle - UI_PS / 2)
            - edge_time(times, txp, low + 0.2 * (high - low), after=middle - UI_PS / 2))
    swing = float(np.interp(last_one, times, diff) - np.interp(last_zero, times, diff))
    return swing, rise


def swing_transient(header, netlist, folder, zq_pu, zq_pd):
    """Differential swing (Vppd) and txp's 20-80% rise time (ps) from the data run."""
    folder = _prepare(folder)
    vdd = read_vdd(header)
    text, stop = data_deck(header, netlist, vdd, zq_pu, zq_pd)
    deck = folder / "data.sp"
    deck.write_text(text)
    rows = _run(deck, folder, "data.dat", stop)
    times = [row["time"] * 1e12 for row in rows]
    ones_at = DATA_SETTLE_PS
    zeros_at = ones_at + RUN_BITS * UI_PS
    swing, rise = swing_and_rise(times, [row["v(txp)"] for row in rows], [row["v(txn)"] for row in rows],
                                 ones_at, zeros_at, stop)
    return {"swing_vppd": swing, "rise_ps": rise}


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


def _run(deck, folder, data, stop_ps):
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
    rows = _read_table(data)
    if rows[-1]["time"] * 1e12 < stop_ps - 0.1:
        raise RuntimeError(f"ngspice run {deck} stopped at {rows[-1]['time'] * 1e12:.1f} ps (see {log})")
    return rows


def _read_table(path):
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    rows = [[float(x) for x in line.split()] for line in lines[1:] if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        raise RuntimeError(f"{path} holds no complete table")
    return [dict(zip(names, row)) for row in rows]


def characterise(header, netlist, folder, transient=True):
    """Driver figures at the header's corner.

    The DC figures (codes, impedances, levels and conductances) are the branch
    I-V curves of the transistor driver combined by KCL. One transient holds
    both pads with slow ramps and reads the current of every branch from its
    resistor, and the loaded levels into 100 ohm are solved from those curves.
    rise_ps comes from a data run at the chosen codes when transient is set.
    """
    vdd = read_vdd(header)
    branches = measure_branches(header, netlist, folder)
    result = solve(branches, vdd)
    result["rise_ps"] = None
    result["corner"] = os.environ.get("SIGNOFF_CORNER", "hand")
    if transient:
        result["rise_ps"] = swing_transient(header, netlist, folder, result["zq_pu"], result["zq_pd"])["rise_ps"]
    return result
