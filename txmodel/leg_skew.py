"""Switching skew of the driver legs at their switch gates, from transistor runs of tx_driver.

The six cursor nets come from mux4 output stages clocked by the four CK4G
phases, with static lanes chosen so that every leg of a side switches on the
same clock edges. Each switching gate's vdd/2 crossings are compared with both
gates of the side's main leg.
"""
import math
import os
from pathlib import Path

import numpy as np

from txmodel import driver

ROOT = Path(__file__).resolve().parent.parent
DRIVER_DECK = ROOT / "spice" / "tx_driver.sp"

UI_PS = 62.5
CLOCK_EDGE_PS = 15.0
SOURCE_OHM = 100.0
CODE_OHM = 1000.0
SUPPLY_RAMP_PS = 50.0
CLOCK_START_PS = 100.0
MEASURE_FROM_PS = 550.0
STOP_PS = 1060.0
MAX_STEP_PS = 1.0
WIRE = 0.15e-15

CHOSEN_FFE = (4, 28)
OTHER_FFE = ((0, 0), (6, 47))
LEVEL = 1

SIDES = ("p", "n")
PRE_LEGS = 3
POST_LEGS = 6
ZQ_LEGS = 7
LEVEL_LEGS = 5

# mux4 lanes 0..3: txp's main and the txn pre and post cursors show 1 0 1 0
HIGH_FIRST = ("main_p", "pre_n", "post_n")
CURSORS = ("main_p", "pre_p", "post_p", "main_n", "pre_n", "post_n")


# Code arithmetic

def pre_legs(code):
    """Pre legs that follow the pre-cursor; leg_dec applies 7 as 6."""
    if not 0 <= code < 8:
        raise ValueError(f"pre code {code} outside 0..7")
    legs = [k for k in range(3) if code >> k & 1]
    if code == 7:
        legs.remove(0)
    return legs


def level_halves(level, side):
    """(leg, half) pairs that a signed level code enables on one side."""
    if not -32 <= level < 32:
        raise ValueError(f"level {level} outside -32..31")
    magnitude = min(abs(level), 31)
    if level == 0:
        return []
    up = (level > 0) == (side == "p")
    half = "up" if up else "down"
    return [(f"lvl{k}", half) for k in range(LEVEL_LEGS) if magnitude >> k & 1]


def switching_gates(pre, post, zq_pu, zq_pd, level):
    """Gate nets that follow data at these codes, as {net: (side, leg, group)}.

    group is the cursor that the gate follows: "main", "pre" or "post".
    """
    followers = {"pre": {f"pre{k}" for k in pre_legs(pre)},
                 "post": {f"post{k}" for k in driver.post_legs(post)}}
    gates = {}
    for side in SIDES:
        legs = ["main"] + [f"pre{k}" for k in range(PRE_LEGS)] + [f"post{k}" for k in range(POST_LEGS)]
        for leg in legs:
            group = next((name for name, members in followers.items() if leg in members), "main")
            gates[f"gp_{leg}_{side}"] = (side, leg, group)
            gates[f"gn_{leg}_{side}"] = (side, leg, group)
        for k, bit in enumerate(driver.bits(zq_pu, ZQ_LEGS)):
            if bit:
                gates[f"gp_zpu{k}_{side}"] = (side, f"zpu{k}", "main")
        for k, bit in enumerate(driver.bits(zq_pd, ZQ_LEGS)):
            if bit:
                gates[f"gn_zpd{k}_{side}"] = (side, f"zpd{k}", "main")
        for leg, half in level_halves(level, side):
            gates[f"{'gp' if half == 'up' else 'gn'}_{leg}_{side}"] = (side, leg, "main")
    return gates


# Edge times

def switch_times(times, wave, level, start, stop):
    """Crossings of level between start and stop, as (times, rising flags).

    Each crossing is linearly interpolated between the two samples around it.
    """
    times = np.asarray(times, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if times.ndim != 1 or times.shape != wave.shape or times.size < 2:
        raise ValueError("times and wave must be 1-D and of equal length")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(wave))):
        raise ValueError("times or wave hold a value that is not finite")
    if np.any(np.diff(times) <= 0):
        raise ValueError("times must rise strictly")
    above = wave > level
    found = np.nonzero(above[1:] != above[:-1])[0]
    at = times[found] + (level - wave[found]) / (wave[found + 1] - wave[found]) * (times[found + 1] - times[found])
    keep = (at >= start) & (at <= stop)
    return at[keep], above[found + 1][keep]


def gate_offsets(edges, main, window, span=None):
    """Time of every gate's edges against the main leg's two gates, in ps.

    edges maps a gate to its (times, rising) crossings; main names the side's
    main gp and gn. The main gp edges set the events. span, the (start, stop)
    in which the crossings were found, keeps only the events at least window
    inside it, so that a gate that crosses just after the stop is not taken
    for one that never switches. For every event and gate, the gate's nearest
    crossing must lie within window and go the same way as main's. Returns
    {gate: array of (t - t_main_gp, t - t_main_gn)} with one row for each
    event.
    """
    gp, gn = main
    if gp not in edges or gn not in edges:
        raise ValueError(f"main gates {gp} and {gn} must both be given")
    events, directions = (np.asarray(values) for values in edges[gp])
    if span is not None:
        inside = (events >= span[0] + window) & (events <= span[1] - window)
        events, directions = events[inside], directions[inside]
    if len(events) == 0:
        raise ValueError(f"{gp} does not switch in the window")
    matched = {}
    for gate, (times, rising) in edges.items():
        times = np.asarray(times, dtype=float)
        if len(times) == 0:
            raise ValueError(f"gate {gate} does not switch")
        rows = []
        for event, direction in zip(events, directions):
            nearest = int(np.argmin(np.abs(times - event)))
            if abs(times[nearest] - event) > window:
                raise ValueError(f"gate {gate} has no edge within {window} ps of {event:.1f} ps")
            if bool(rising[nearest]) != bool(direction):
                raise ValueError(f"gate {gate} switches against main at {event:.1f} ps")
            rows.append(times[nearest])
        matched[gate] = np.array(rows)
    reference = np.stack([matched[gp], matched[gn]], axis=1)
    return {gate: times[:, None] - reference for gate, times in matched.items()}


def largest_offset(offsets):
    """Largest magnitude over every gate, event and main gate; (ps, gate)."""
    if not offsets:
        raise ValueError("no gate offsets")
    worst, name = -1.0, None
    for gate, rows in offsets.items():
        rows = np.asarray(rows, dtype=float)
        if rows.size == 0 or not np.all(np.isfinite(rows)):
            raise ValueError(f"gate {gate} has no finite offsets")
        value = float(np.max(np.abs(rows)))
        if value > worst:
            worst, name = value, gate
    return worst, name


def group_delays(offsets, groups):
    """Mean switching time of each cursor group's gates against main's, in ps.

    The main time of an event is the mean of its two gates. A group with no
    gate gives None.
    """
    delays = {}
    for group in ("pre", "main", "post"):
        members = [np.mean(offsets[gate], axis=1) for gate, owner in groups.items() if owner == group]
        delays[group] = float(np.mean(np.concatenate(members))) if members else None
    if delays["main"] is None:
        raise ValueError("no gate follows main")
    main = delays["main"]
    return {group: (None if value is None else value - main) for group, value in delays.items()}


# Deck and run

def _pwl_ramp(value):
    return f"pwl(0 0 {SUPPLY_RAMP_PS:g}p {value:.6g})"


def skew_deck(header, netlist, vdd, pre, post, zq_pu, zq_pd, level, wire, data):
    codes = {f"pre{k}": b for k, b in enumerate(driver.bits(min(pre, 7), 3))}
    codes.update({f"post{k}": b for k, b in enumerate(driver.bits(post, 6))})
    codes.update({f"zqpu{k}": b for k, b in enumerate(driver.bits(zq_pu, 7))})
    codes.update({f"zqpd{k}": b for k, b in enumerate(driver.bits(zq_pd, 7))})
    codes.update({f"lvl{k}": b for k, b in enumerate(driver.twos(level, 6))})
    codes.update({"mode0": 0, "mode1": 0})

    lines = ["* tx_driver leg skew run", f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}", f".include {DRIVER_DECK}", "",
             "* The OSDI devices have inner nodes with no DC path.",
             ".option rshunt=1e9", ".option klu", "",
             "* supplies, the bench buffers on their own",
             f"vsupply vdd 0 {_pwl_ramp(vdd)}", f"vbench vddb 0 {_pwl_ramp(vdd)}", "",
             "* CK4G phases through kit buffers"]
    for k in range(4):
        start = CLOCK_START_PS + k * UI_PS
        lines += [f"vck{k} ck{k}_source 0 pulse(0 {vdd:.6g} {start:g}p {CLOCK_EDGE_PS:g}p {CLOCK_EDGE_PS:g}p "
                  f"{2 * UI_PS - CLOCK_EDGE_PS:g}p {4 * UI_PS:g}p)",
                  f"rck{k} ck{k}_source ck{k}_in {SOURCE_OHM:g}",
                  f"xck{k} ck{k}_in vddb 0 c{k} {driver.BUFFER}"]
    lines += ["", "* static lanes", f"vhigh high_source 0 {_pwl_ramp(vdd)}",
              f"rhigh high_source high_in {SOURCE_OHM:g}", f"xhigh high_in vddb 0 high {driver.BUFFER}",
              f"rlow 0 low_in {SOURCE_OHM:g}", f"xlow low_in vddb 0 low {driver.BUFFER}", "",
              "* Cursor muxes. txp's main and the txn pre and post cursors show lanes 1 0 1 0,",
              "* the others 0 1 0 1, so that every leg of a side switches on the same edges."]
    for net in CURSORS:
        lanes = "high low high low" if net in HIGH_FIRST else "low high low high"
        lines.append(f"xmux_{net} {lanes} c0 c1 c2 c3 {net} vdd 0 mux4 wire={wire:.6g}")
    lines += ["", "* codes through 1k, as from a register output"]
    for net, bit in codes.items():
        lines += [f"v{net} {net}_drive 0 {_pwl_ramp(vdd * bit)}", f"r{net} {net}_drive {net} {{{CODE_OHM:g}*rfactor}}"]
    lines += ["", "* driver into the pad load",
              "xd " + " ".join(CURSORS) + " " + " ".join(codes) + f" txp txn vdd 0 tx_driver wpre={wire:.6g}",
              f"rload txp txn {driver.LOAD_OHM:g}", f"cpadp txp 0 {driver.PAD_CAP}", f"cpadn txn 0 {driver.PAD_CAP}"]

    gates = switching_gates(pre, post, zq_pu, zq_pd, level)
    vectors = [f"v({net})" for net in CURSORS] + [f"v(xd.{gate})" for gate in gates]
    lines += ["", ".control", f"tran {MAX_STEP_PS / 2:g}p {STOP_PS:g}p 0 {MAX_STEP_PS:g}p uic",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {data} " + " ".join(vectors),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", gates


def run_deck(deck, folder, data, stop_ps):
    """Runs one deck in ngspice and returns its wrdata table as {name: array}."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    init = folder / ".spiceinit"
    if not init.exists() and not os.environ.get("SPICE_USERINIT_DIR"):
        osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
        init.write_text(f"set num_threads=1\nosdi {osdi}\n")
    return driver.run_deck(deck, folder, data, stop_ps)


def measure_codes(header, netlist, folder, pre, post, zq_pu, zq_pd, level=LEVEL, wire=WIRE):
    """Largest gate offset, its gate and the cursor delays at one code set.

    wire loads the mux4 and predrv cells alone, and the cursor buffers keep
    their 0.15 fF.
    """
    vdd = driver.read_vdd(header)
    folder = Path(folder).resolve()
    tag = f"skew_{pre}_{post}_{'wire2x' if wire > 1.5 * WIRE else 'wire'}"
    text, gates = skew_deck(header, netlist, vdd, pre, post, zq_pu, zq_pd, level, wire, f"{tag}.dat")
    deck = folder / f"{tag}.sp"
    folder.mkdir(parents=True, exist_ok=True)
    deck.write_text(text)
    columns = run_deck(deck, folder, f"{tag}.dat", STOP_PS)
    times = columns["time"] * 1e12
    found = {"skew_ps": 0.0, "worst": None, "offsets": {}}
    groups = {}
    for side in SIDES:
        edges = {}
        for gate, (owner, _, group) in gates.items():
            if owner == side:
                edges[gate] = switch_times(times, columns[f"v(xd.{gate})"], vdd / 2, MEASURE_FROM_PS, STOP_PS)
                groups[gate] = group
        offsets = gate_offsets(edges, (f"gp_main_{side}", f"gn_main_{side}"), UI_PS / 2,
                               (MEASURE_FROM_PS, STOP_PS))
        found["offsets"].update(offsets)
    found["skew_ps"], found["worst"] = largest_offset(found["offsets"])
    found["cursor_delay_ps"] = group_delays(found["offsets"], groups)
    return found


def measure(header, netlist, folder, zq_pu, zq_pd, chosen=CHOSEN_FFE, others=OTHER_FFE, wire=WIRE, level=LEVEL):
    """leg_skew_ps over the code sets, and the cursor delays at the chosen codes.

    Bit 0 of both zq codes is set, so that the 0.5-unit trim legs switch and
    count. The level code must turn on the 0.125-unit leg (bit 0).
    """
    if not driver.twos(level, 6)[0]:
        raise ValueError(f"level {level} leaves the 0.125-unit level leg off")
    zq_pu, zq_pd = zq_pu | 1, zq_pd | 1
    results = {}
    for pre, post in list(others) + [tuple(chosen)]:
        results[(pre, post)] = measure_codes(header, netlist, folder, pre, post, zq_pu, zq_pd, level, wire)
    worst_codes = max(results, key=lambda codes: results[codes]["skew_ps"])
    skew = results[worst_codes]["skew_ps"]
    if not math.isfinite(skew):
        raise ValueError("leg skew is not finite")
    return {
        "leg_skew_ps": skew,
        "worst_codes": worst_codes,
        "worst_gate": results[worst_codes]["worst"],
        "by_codes": {codes: result["skew_ps"] for codes, result in results.items()},
        "cursor_delay_ps": results[tuple(chosen)]["cursor_delay_ps"],
        "zq_pu": zq_pu,
        "zq_pd": zq_pd,
        "wire": wire,
    }
