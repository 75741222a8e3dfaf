"""Switching skew of the driver legs at their switch gates, from transistor runs of tx_driver.

The six cursor nets come from mux4 output stages clocked by the four CK4G
phases, with static lanes chosen so that every leg of a side switches on the
same clock edges. Each switching gate's vdd/2 crossings are compared with both
gates of the side's main leg.
"""
import math
import os
import re
from pathlib import Path

import numpy as np

from txmodel import driver, mismatch

ROOT = Path(__file__).resolve().parent.parent
DRIVER_DECK = ROOT / "spice" / "tx_driver.sp"

UI_PS = 62.5
PERIOD_PS = 4 * UI_PS
CLOCK_EDGE_PS = 15.0
SOURCE_OHM = 100.0
CODE_OHM = 1000.0
MAX_STEP_PS = 1.0
WIRE = 0.15e-15

# Settled start
SETTLE_PS = 2000.0
SETTLE_STEP_PS = 2.0
SETTLED_MV = 1.0
WARM_UP_PERIODS = 1

# The first clock edge comes half a UI after the settled start, and the
# main gates follow each clock edge 74 ps (ff_m40) to 129 ps (ss_105) later.
FIRST_EDGE_PS = UI_PS / 2
LATEST_GATE_PS = 150.0
EDGES_PER_PERIOD = 4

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


# Settled start

def run_stop(warm_up=WARM_UP_PERIODS):
    """End of the run in ps: the last clock edge of the measured period, its gate delay and half a UI."""
    if isinstance(warm_up, bool) or not isinstance(warm_up, int) or warm_up < 1:
        raise ValueError(f"warm-up of {warm_up!r} periods must be a whole number from 1")
    last_edge = FIRST_EDGE_PS + (EDGES_PER_PERIOD * (warm_up + 1) - 1) * UI_PS
    return last_edge + LATEST_GATE_PS + UI_PS / 2


def measured_events(times, warm_up=WARM_UP_PERIODS, stop=None):
    """(first, last) edge of the measured period among a main gate's edges since the settled start.

    The clocks start from a still driver, so each clock edge gives exactly
    one main gate edge: the first warm_up periods of edges are skipped, and
    the next period is measured. Its last edge must come half a UI before
    stop, so that a late gate's crossing is still in the run.
    """
    times = np.sort(np.asarray(times, dtype=float))
    skipped = EDGES_PER_PERIOD * warm_up
    if len(times) < skipped + EDGES_PER_PERIOD:
        raise ValueError(f"the main gate switches {len(times)} times, fewer than "
                         f"{skipped + EDGES_PER_PERIOD} for {warm_up} warm-up and one measured period")
    first, last = times[skipped], times[skipped + EDGES_PER_PERIOD - 1]
    if stop is not None and last > stop - UI_PS / 2:
        raise ValueError(f"the measured period ends at {last:.1f} ps, less than half a UI before the stop at "
                         f"{stop:.1f} ps")
    return first, last


def clock_source(name, rise, vdd):
    """A CK4G phase that rises at rise (ps) and is high for 2 UI, as it would stand at t = 0 had it always run.

    A phase that would be high at t = 0 is written as an inverted pulse
    from its next fall, so that the settle run holds it high.
    """
    rise = rise % PERIOD_PS
    width = 2 * UI_PS - CLOCK_EDGE_PS
    shape = f"{CLOCK_EDGE_PS:g}p {CLOCK_EDGE_PS:g}p {width:g}p {PERIOD_PS:g}p"
    if rise >= 2 * UI_PS:
        return f"{name} 0 pulse({vdd:.6g} 0 {rise - 2 * UI_PS:g}p {shape})"
    return f"{name} 0 pulse(0 {vdd:.6g} {rise:g}p {shape})"


def decoder_outputs(text=None):
    """Nets that leg_dec and level_dec drive inside tx_driver, in deck order."""
    cells = mismatch.read_subckts(DRIVER_DECK.read_text() if text is None else text)
    if "tx_driver" not in cells:
        raise ValueError("the driver deck holds no tx_driver")
    top = cells["tx_driver"]
    ports = {pin.lower() for pin in top.pins}
    nets = []
    for line in top.body:
        positional, _ = mismatch.split_parameters(mismatch.tokens(line))
        if positional[0][0].lower() == "x" and positional[-1].lower() in ("leg_dec", "level_dec"):
            nets += [net for net in positional[1:-1] if net.lower() not in ports]
    if not nets:
        raise ValueError("tx_driver holds no leg_dec or level_dec output")
    return nets


def settle_residue(columns, nets, vdd):
    """Largest distance of a decoder output from its nearer rail at t = 0, in mV, and its net."""
    if not nets:
        raise ValueError("no decoder outputs to check")
    worst, name = -1.0, None
    for net in nets:
        key = f"v(xd.{net})"
        if key not in columns:
            raise ValueError(f"the run wrote no {key}")
        value = float(np.asarray(columns[key], dtype=float)[0])
        if not math.isfinite(value):
            raise ValueError(f"{key} is not finite at t = 0")
        distance = 1e3 * min(abs(value), abs(vdd - value))
        if distance > worst:
            worst, name = distance, net
    return worst, name


# Deck and run

def skew_deck(header, netlist, vdd, pre, post, zq_pu, zq_pd, level, wire, data, settle=None,
              warm_up=WARM_UP_PERIODS, seed=None):
    """The deck of one code set, its switching gates and the devices that a seed drew.

    The run starts from the DC point of the codes with the clocks held,
    or with settle (ps) from a transient operating point of that length
    alone. With a seed, the muxes and the driver are written out as copies
    of their own whose devices each carry a fixed threshold draw.
    """
    codes = {f"pre{k}": b for k, b in enumerate(driver.bits(min(pre, 7), 3))}
    codes.update({f"post{k}": b for k, b in enumerate(driver.bits(post, 6))})
    codes.update({f"zqpu{k}": b for k, b in enumerate(driver.bits(zq_pu, 7))})
    codes.update({f"zqpd{k}": b for k, b in enumerate(driver.bits(zq_pd, 7))})
    codes.update({f"lvl{k}": b for k, b in enumerate(driver.twos(level, 6))})
    codes.update({"mode0": 0, "mode1": 0})
    if settle is not None and not settle > 0:
        raise ValueError(f"settle time {settle} ps must be positive")
    stop = run_stop(warm_up)

    lines = ["* tx_driver leg skew run", f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}", f".include {DRIVER_DECK}", "",
             "* The OSDI devices have inner nodes with no DC path.",
             ".option rshunt=1e9", ".option klu", "",
             "* supplies, the bench buffers on their own",
             f"vsupply vdd 0 dc {vdd:.6g}", f"vbench vddb 0 dc {vdd:.6g}", "",
             "* CK4G phases through kit buffers, running from t = 0"]
    for k in range(4):
        lines += [clock_source(f"vck{k} ck{k}_source", FIRST_EDGE_PS + k * UI_PS, vdd),
                  f"rck{k} ck{k}_source ck{k}_in {SOURCE_OHM:g}",
                  f"xck{k} ck{k}_in vddb 0 c{k} {driver.BUFFER}"]
    lines += ["", "* static lanes", f"vhigh high_source 0 dc {vdd:.6g}",
              f"rhigh high_source high_in {SOURCE_OHM:g}", f"xhigh high_in vddb 0 high {driver.BUFFER}",
              f"rlow 0 low_in {SOURCE_OHM:g}", f"xlow low_in vddb 0 low {driver.BUFFER}", "",
              "* codes through 1k, as from a register output"]
    for net, bit in codes.items():
        lines += [f"v{net} {net}_drive 0 dc {vdd * bit:.6g}", f"r{net} {net}_drive {net} {{{CODE_OHM:g}*rfactor}}"]

    design = []
    for net in CURSORS:
        lanes = "high low high low" if net in HIGH_FIRST else "low high low high"
        design.append(f"xmux_{net} {lanes} c0 c1 c2 c3 {net} vdd 0 mux4 wire={wire:.6g}")
    design.append("xd " + " ".join(CURSORS) + " " + " ".join(codes) + f" txp txn vdd 0 tx_driver wpre={wire:.6g}")
    devices = []
    if seed is not None:
        scope = mismatch.read_parameters(Path(header).read_text())
        cells = mismatch.read_subckts(Path(netlist).read_text())
        cells.update(mismatch.read_subckts(DRIVER_DECK.read_text()))
        flat = mismatch.uniquify(design, cells, scope, seed, scope.lookup("vth_sigma_1fin"))
        design, devices = flat.top, flat.devices
        lines += ["", f"* muxes and driver with the threshold draws of seed {seed}"] + flat.subckts

    lines += ["", "* Cursor muxes. txp's main and the txn pre and post cursors show lanes 1 0 1 0,",
              "* the others 0 1 0 1, so that every leg of a side switches on the same edges."]
    lines += design[:-1]
    lines += ["", "* driver into the pad load", design[-1],
              f"rload txp txn {driver.LOAD_OHM:g}", f"cpadp txp 0 {driver.PAD_CAP}", f"cpadn txn 0 {driver.PAD_CAP}"]

    # The select nets carry up to 32 fF of decoupling and need about 1.5 ns
    # to reach their rails at ss_105, too long for a fine step. The DC point
    # is found by source stepping, and a 2 ns transient operating point at a
    # 2 ps step (5 ps fails at ff_m40) takes over where that fails.
    gates = switching_gates(pre, post, zq_pu, zq_pd, level)
    vectors = ([f"v({net})" for net in CURSORS] + [f"v(xd.{gate})" for gate in gates]
               + [f"v(xd.{net})" for net in decoder_outputs()])
    stepping = 0 if settle else 1
    lines += ["", ".control", f"optran 0 0 {stepping} {SETTLE_STEP_PS:g}p {settle or SETTLE_PS:g}p 0",
              f"tran {MAX_STEP_PS / 2:g}p {stop:g}p 0 {MAX_STEP_PS:g}p",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {data} " + " ".join(vectors),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", gates, devices


def run_deck(deck, folder, data, stop_ps):
    """Runs one deck in ngspice: its wrdata table as {name: array}, and how its start was settled."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    init = folder / ".spiceinit"
    if not init.exists() and not os.environ.get("SPICE_USERINIT_DIR"):
        osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
        init.write_text(f"set num_threads=1\nosdi {osdi}\n")
    table = driver.run_deck(deck, folder, data, stop_ps)
    log = folder / (Path(deck).stem + ".log")
    return table, settled_by(log.read_text(errors="replace"), log)


def settled_by(text, name="the log"):
    """How an ngspice log's operating point was found: "transient" or "source stepping"."""
    if re.search(r"^Note: Transient op finished successfully", text, re.M):
        return "transient"
    if re.search(r"^Note: Source stepping completed", text, re.M):
        return "source stepping"
    raise RuntimeError(f"no settle method finished (see {name})")


def read_skew(columns, gates, vdd, warm_up=WARM_UP_PERIODS):
    """Gate offsets of the measured period from one run's table, with the worst gate and the cursor delays.

    Every side's main gate must switch once a UI, so the period holds
    exactly four of its edges.
    """
    if "time" not in columns:
        raise ValueError("the table has no time column")
    times = np.asarray(columns["time"], dtype=float) * 1e12
    found = {"offsets": {}}
    groups = {}
    for side in SIDES:
        main = f"v(xd.gp_main_{side})"
        if main not in columns:
            raise ValueError(f"the run wrote no {main}")
        first, last = measured_events(switch_times(times, columns[main], vdd / 2, 0.0, times[-1])[0], warm_up,
                                      times[-1])
        # a hair wider, so that rounding keeps the first and last edge in
        span = (first - UI_PS / 2 - 1e-6, last + UI_PS / 2 + 1e-6)
        edges = {}
        for gate, (owner, _, group) in gates.items():
            if owner == side:
                key = f"v(xd.{gate})"
                if key not in columns:
                    raise ValueError(f"the run wrote no {key}")
                edges[gate] = switch_times(times, columns[key], vdd / 2, *span)
                groups[gate] = group
        offsets = gate_offsets(edges, (f"gp_main_{side}", f"gn_main_{side}"), UI_PS / 2, span)
        events = len(offsets[f"gp_main_{side}"])
        if events != EDGES_PER_PERIOD:
            raise ValueError(f"gp_main_{side} switches {events} times in the measured period "
                             f"({first:.1f} to {last:.1f} ps), not {EDGES_PER_PERIOD}")
        found["offsets"].update(offsets)
    found["skew_ps"], found["worst"] = largest_offset(found["offsets"])
    found["cursor_delay_ps"] = group_delays(found["offsets"], groups)
    return found


def measure_codes(header, netlist, folder, pre, post, zq_pu, zq_pd, level=LEVEL, wire=WIRE, settle=None,
                  warm_up=WARM_UP_PERIODS, seed=None):
    """Largest gate offset, its gate and the cursor delays at one code set, from a settled start.

    wire loads the mux4 and predrv cells alone, and the cursor buffers keep
    their 0.15 fF. A decoder output that is still more than SETTLED_MV from
    its rail when the clocks start fails the run.
    """
    vdd = driver.read_vdd(header)
    folder = Path(folder).resolve()
    tag = f"skew_{pre}_{post}_{'wire2x' if wire > 1.5 * WIRE else 'wire'}"
    text, gates, devices = skew_deck(header, netlist, vdd, pre, post, zq_pu, zq_pd, level, wire, f"{tag}.dat",
                                     settle, warm_up, seed)
    deck = folder / f"{tag}.sp"
    folder.mkdir(parents=True, exist_ok=True)
    deck.write_text(text)
    columns, method = run_deck(deck, folder, f"{tag}.dat", run_stop(warm_up))
    residue, net = settle_residue(columns, decoder_outputs(), vdd)
    if residue > SETTLED_MV:
        raise ValueError(f"{net} is {residue:.2f} mV from its rail when the clocks start, settled by {method} "
                         f"(at most {SETTLED_MV:g} mV, see {deck.with_suffix('.log')})")
    found = read_skew(columns, gates, vdd, warm_up)
    found.update({"settle_mv": residue, "settle_net": net, "settled_by": method, "devices": len(devices)})
    return found


def measure(header, netlist, folder, zq_pu, zq_pd, chosen=CHOSEN_FFE, others=OTHER_FFE, wire=WIRE, level=LEVEL,
            settle=None, warm_up=WARM_UP_PERIODS, seed=None):
    """leg_skew_ps over the code sets, and the cursor delays at the chosen codes.

    Bit 0 of both zq codes is set, so that the 0.5-unit trim legs switch and
    count. The level code must turn on the 0.125-unit leg (bit 0).
    """
    if not driver.twos(level, 6)[0]:
        raise ValueError(f"level {level} leaves the 0.125-unit level leg off")
    zq_pu, zq_pd = zq_pu | 1, zq_pd | 1
    results = {}
    for pre, post in list(others) + [tuple(chosen)]:
        results[(pre, post)] = measure_codes(header, netlist, folder, pre, post, zq_pu, zq_pd, level, wire, settle,
                                             warm_up, seed)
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
        "settle_mv": max(result["settle_mv"] for result in results.values()),
        "settled_by": {codes: result["settled_by"] for codes, result in results.items()},
        "devices": results[tuple(chosen)]["devices"],
    }
