"""Whole-lane bench: driver and model at the corner, then PRBS7 through the transistor lane and the channel."""

import argparse
import json
import math
import os
import re
import resource
import shutil
import struct
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from txmodel import ami, channel, driver, leg_skew, measure, model, prbs, stimulus, timing  # noqa: E402

UI = 62.5e-12
STEP = 0.5e-12

# Largest transient step of the lane, from the step study (make step-study).
# At 2 ps the switch phases moved 0.32 ps from a 1 ps run, and at 3 ps
# ngspice stopped with a time step too small at 1.06 ns.
LANE_STEP = 1.75e-12

# Looser tolerances and clocks and d8 from B-sources, which set no
# breakpoints, cut the lane's Newton iterations by a fifth and kept its eye
# and switch phases within the step study's bounds (doc/step_study.rst).
LANE_OPTIONS = "abstol=1e-9,vntol=1e-5,reltol=2e-3"
SMOOTH_SOURCES = True

# Stream lengths in 8-bit words. The far end leaves its idle 0 V when the
# lane's power-up state reaches it, at least 9 UI before the first word's
# bits. In the model the compared bits' eye height after that idle start is
# the same with one lead-in word as with two at every corner's LMS codes
# (benches/lead_in_study.py, doc/lane_levers.rst), so one is sent.
LEAD_WORDS = 1
PRBS_WORDS = 16
COMPARED = 127
PREAMBLE_WORDS = 8
SINGLE_WORDS = 8
MAX_LATENCY = 96

# tx_ctrl's comparator trim after reset, for trial codes
TRIM_RESET = 32
REFERENCE_OHM = 400

# Bench clock timing (s). CK4G[k] rises at T_CLOCK + k UI at the source. CK2G
# rises 3 UI after a CK4G[0] edge less the ser2 delay, so that the ser2
# outputs change midway between two rank-1 edges.
T_CLOCK = 100e-12
CK2G_LEAD = 20e-12
D8_LAUNCH = 40e-12
CLOCK_EDGE = 15e-12
RAMP = 50e-12
DATA_EDGE = 20e-12

# The run stops this many UI after the last compared bit is sent: 8 UI before
# the far-end decisions start, 15 UI of latency at tt, up to 2.5 UI of sampling
# phase and eye window, and 4.5 UI to spare for the slow corners. A lane that
# needs more shows as too few bits at the far end, never as a pass.
FLIGHT_UI = 30

# The first bits reach the far end about 15 UI after the decisions start
# (pipeline and channel), so the sampling phase is searched from 16 UI on.
SEARCH_DELAY_UI = 16

# LMS takes the cursor delays of the leg-skew run at its own codes, and
# each round costs one such run (about 43 CPU s at tt)
SKEW_ROUNDS = 3
TOGETHER = {"pre": 0.0, "main": 0.0, "post": 0.0}

PROGRESS_SECONDS = 10
PROGRESS_FILE = "progress.txt"
RAW_FILE = "lane.raw"
RAW_HEAD = 65536

# Wire load of every local net, and the cells that the doubled-wire lane loads with twice it
WIRE = 0.15e-15
DOUBLED_CELLS = ("mux", "pre")

# Supply probes of tx_lane's blocks. The lane bench runs its own copy of the
# levels in which each block's instances take their supply from a rail of
# their own, fed from vdd by a zero-volt source. The levels themselves keep
# every supply pin on vdd, because the extra nodes kept the driver's DC decks
# from converging. The blocks' energies must add up to the supply's within
# SPLIT_TOLERANCE_PCT.
BLOCKS = {
    "clkbuf": "xser.vclkbuf",
    "ser2": "xser.vser2",
    "retime": "xser.vretime",
    "mux4": "xser.vmux4",
    "decode": "xdrv.vdecode",
    "curbuf": "xdrv.vcurbuf",
    "predrv": "xdrv.vpredrv",
    "leg": "xdrv.vleg",
    "replica": "xcal.vreplica",
    "reference": "xcal.vreference",
    "comparator": "xcal.vcomparator",
}
SPLIT_TOLERANCE_PCT = 1.0
LEVELS = ("tx_serialiser", "tx_driver", "tx_cal", "tx_lane")

# Instance name patterns of each level and the rail they take
RAILS = {
    "tx_serialiser": ((r"xbuf", "clkbuf"), (r"xser2$", "ser2"), (r"x(r1|bal|l|pp|pn)[pn]?\d", "retime"),
                      (r"x(main|pre|post)_[pn]$", "mux4")),
    "tx_driver": ((r"xdec_", "decode"), (r"xlevel$", "decode"), (r"xbuf_", "curbuf"), (r"xpd_", "predrv"),
                  (r"xsw_", "leg")),
    "tx_cal": ((r"xrep$", "replica"), (r"rmid_top$", "reference"), (r"x(mux|cmp)$", "comparator")),
}


class BenchError(RuntimeError):
    pass


def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir", "corner", "vdd")}
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: run this bench through signoff") from None


def post_legs(post):
    """Post legs (weights 1, 2, 4, 8, 16, 16) that leg_dec selects for a binary code, clamped to 47."""
    post = min(post, 47)
    low = [(post >> bit) & 1 for bit in range(4)]
    return low + [int(post >= 16), int(post >= 32)]


def probes(pre, post):
    """Switch gates of the txp main leg and of a selected pre and post leg, where there is one."""
    found = {"main": "v(xlane.xdrv.gn_main_p)"}
    pre_legs = [(min(pre, 6) >> bit) & 1 for bit in range(3)]
    for name, legs in (("pre", pre_legs), ("post", post_legs(post))):
        if any(legs):
            found[name] = f"v(xlane.xdrv.gn_{name}{legs.index(1)}_p)"
    return found


def code_bits(value, width):
    if not 0 <= value < 1 << width:
        raise BenchError(f"code {value} does not fit in {width} bits")
    return [(value >> bit) & 1 for bit in range(width)]


def signed_bits(value, width):
    if not -(1 << (width - 1)) <= value < 1 << (width - 1):
        raise BenchError(f"code {value} does not fit in {width} signed bits")
    return code_bits(value & ((1 << width) - 1), width)


def code_pins(codes):
    """Static input pins of tx_lane in port order, each with its bit.

    The comparator's inputs are those that tx_ctrl holds in the data mode:
    no strobe, select 0, no swap and the trim code that bring-up applied.
    """
    groups = [
        ("pre", code_bits(codes["pre"], 3)),
        ("post", code_bits(codes["post"], 6)),
        ("zqpu", code_bits(codes["zq_pu"], 7)),
        ("zqpd", code_bits(codes["zq_pd"], 7)),
        ("lvl", signed_bits(codes["level"], 6)),
        ("mode", code_bits(codes.get("mode", 0), 2)),
        ("cmp_clk", [0]),
        ("cmp_sel", code_bits(0, 2)),
        ("cmp_swap", [0]),
        ("cmp_trim", code_bits(codes.get("cmp_trim", TRIM_RESET), 6)),
    ]
    return {name if len(bits) == 1 else f"{name}{index}": bit
            for name, bits in groups for index, bit in enumerate(bits)}


def choose_codes(env, folder, ffe, trial=None, skew=True):
    """Port codes of the lane, the model's eye at them and the calibration's result.

    tx_ctrl's bring-up runs in Icarus against this corner's calibration model
    (branch, replica and comparator runs), and its zq and level codes are taken. The
    driver's figures at those codes give the pulse response, LMS chooses the
    taps (settled_taps), and a second bring-up writes them through the
    registers and reads every code back. With skew set, the leg skew of the
    run at the chosen codes is reported. With the FFE off the first
    bring-up's codes are taken and nothing more is run. Trial codes skip all
    of it.
    """
    if trial:
        pre, post, zq_pu, zq_pd = (int(value) for value in trial.split(","))
        return {"pre": pre, "post": post, "zq_pu": zq_pu, "zq_pd": zq_pd, "level": 0, "mode": 0}, None, None, None

    from txmodel import bringup, calibration

    header, netlist = env["header"], env["netlist"]
    corner_model = calibration.measure(header, netlist, folder / "calibration")
    params = {"vdd": float(env["vdd"]), "rref_factor": corner_param("rref_factor")}
    first = bringup.run_bringup(corner_model, params, folder=folder / "bringup_first")

    if ffe == "off":
        return untapped_codes(first), None, first, corner_model.branches
    found = driver.characterise(header, netlist, folder / "driver", transient=True, branches=corner_model.branches,
                                zq=(first["zq_pu"], first["zq_pd"]), skew=False)
    _, pulse = model.pulse_response(dict(found, cursor_delay_ps=TOGETHER), channel.diff_abcd, ui=UI, dt=STEP)

    def lms(delays):
        chosen = model.lms_codes(pulse, dict(found, cursor_delay_ps=delays), UI)
        return chosen["pre"], chosen["post"]

    def skew_run(pre, post):
        return leg_skew.measure_codes(header, netlist, folder / "skew", pre, post, first["zq_pu"], first["zq_pd"],
                                      first["level"])

    def eye(codes, delays):
        return eye_at(pulse, found, codes, delays)

    (pre, post), found["cursor_delay_ps"], found_skew = settled_taps(lms, skew_run, eye)
    (folder / "driver.json").write_text(json.dumps(found, indent=1))

    applied = bringup.run_bringup(corner_model, params, pre, post, folder=folder / "bringup")
    calibrated = ("zq_pu", "zq_pd", "level", "cmp_trim", "status", "timeout")
    if any(applied[name] != first[name] for name in calibrated):
        raise BenchError(f"the second bring-up found other codes: {applied} against {first}")
    if (applied["pre"], applied["post"]) != (pre, post):
        raise BenchError(f"tx_ctrl applies pre {applied['pre']} and post {applied['post']}, not {pre} and {post}")

    codes = {name: applied[name] for name in ("pre", "post", "zq_pu", "zq_pd", "level")}
    codes["mode"] = 0
    if skew:
        applied["leg_skew_ps"], applied["leg_skew_gate"] = found_skew["skew_ps"], found_skew["worst"]
    model_eye = model.model_eye(pulse, model.tap_weights(pre, post, found), UI, STEP,
                                delays=model.cursor_delays(found))
    return codes, model_eye, applied, corner_model.branches


def eye_at(pulse, found, codes, delays):
    """The model's eye height (V) at FFE codes (pre, post) with the cursor delays {pre, main, post} (ps)."""
    timed = dict(found, cursor_delay_ps=delays)
    return model.model_eye(pulse, model.tap_weights(*codes, timed), UI, STEP,
                           delays=model.cursor_delays(timed))["eye_height"]


def settled_taps(lms, skew_run, eye, rounds=SKEW_ROUNDS):
    """FFE codes that LMS chooses at the cursor delays of the leg-skew run at those same codes, the delays and that run.

    LMS first runs with the three cursors switching together. The leg-skew
    run at its codes gives the delays that LMS runs with again, until the
    codes hold. A cursor with no leg at the codes (pre or post code 0) keeps
    the delay that LMS ran with, since its weight is zero there. lms maps
    delays {pre, main, post} (ps) to (pre, post), skew_run maps (pre, post)
    to leg_skew.measure_codes' result, and eye maps codes and delays to the
    model's eye height.
    """
    delays = dict(TOGETHER)
    codes = lms(delays)
    measured_at = {}
    for _ in range(rounds):
        found = skew_run(*codes)
        measured = found["cursor_delay_ps"]
        delays = driver.cursor_delays({group: delays[group] if measured.get(group) is None else measured[group]
                                       for group in ("pre", "post")})
        measured_at[codes] = (delays, found)
        again = lms(delays)
        if again == codes:
            return codes, delays, found

        # LMS can swing between neighbouring codes whose delays each point to
        # the other. Both are measured by then, so we keep the better eye.
        if again in measured_at:
            order = list(measured_at)
            cycle = order[order.index(again):]
            best = max(cycle, key=lambda chosen: eye(chosen, measured_at[chosen][0]))
            return (best, *measured_at[best])
        codes = again
    raise BenchError(f"LMS did not settle on codes in {rounds} leg-skew runs: it moved on to {codes}")


def untapped_codes(applied):
    """Port codes of the FFE-off lane from the first bring-up, which writes taps of 0.

    The driver is characterised only for LMS and the model's eye, so the
    FFE-off lane takes no more than the calibrated codes.
    """
    codes = {name: applied[name] for name in ("pre", "post", "zq_pu", "zq_pd", "level")}
    if (codes["pre"], codes["post"]) != (0, 0):
        raise BenchError(f"tx_ctrl applies pre {codes['pre']} and post {codes['post']} with taps of 0 written")
    codes["mode"] = 0
    return codes


def sampling_phase(t, v, window_start, tstop):
    """Start of the decision window, moved so that the eye sits mid-UI, and the sampling phase in it.

    The decisions start before the first bits reach the far end, so the phase
    is searched SEARCH_DELAY_UI later, a whole number of UI, over data. The
    eye's phase axis does not wrap, so a second pass centres the opening.
    """
    search_start = window_start + SEARCH_DELAY_UI * UI
    span = min(64 * UI, tstop - search_start - 2 * UI)
    opened = measure.eye(t, v, UI, search_start, search_start + span)
    shift = opened["best_phase"] - UI / 2
    opened = measure.eye(t, v, UI, search_start + shift, search_start + shift + span)
    return window_start + shift, opened["best_phase"]


def cpu_seconds():
    """CPU time of this process and of its finished children, user and system."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def corner_param(name):
    """A parameter of the corner that signoff puts in the environment."""
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise BenchError(f"SIGNOFF_{name.upper()} is {text!r}, not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise BenchError(f"SIGNOFF_{name.upper()} is {value}")
    return value


def sent_bits(pattern, words=None, lead=LEAD_WORDS):
    """The bit stream, the part that fixes the latency and the part that is compared.

    Both parts are (start, length) in the stream. The single-one pattern
    follows a PRBS7 preamble, which fixes the latency, and its errors are
    counted with the preamble's, so that a one in the wrong slot of the word
    shows as errors.
    """
    if pattern == "prbs7":
        words = words or PRBS_WORDS
        if words < 2 or lead < 1:
            raise BenchError(f"need 2 PRBS7 words or more and a lead-in word or more, got {words} and {lead}")
        bits = prbs.prbs7(8 * (lead + words))
        compared = (8 * lead, min(COMPARED, 8 * words - 1))
        return bits, compared, compared
    if pattern == "single":
        preamble = prbs.prbs7(8 * PREAMBLE_WORDS)
        single = np.tile(np.array([1, 0, 0, 0, 0, 0, 0, 0], dtype=np.uint8), SINGLE_WORDS)
        bits = np.concatenate([preamble, single])
        return bits, (8, preamble.size - 8), (8, bits.size - 8)
    raise BenchError(f"unknown pattern {pattern}")


def count_errors(bits, decided, search, compared, max_latency):
    """Latency fixed on the search part, then the errors of the compared part at it.

    The latency is the lowest with the fewest errors over the search part,
    where sent bit k is taken as far-end slot k + latency. Returns
    (latency, errors).
    """
    start, length = search
    limit = min(max_latency, decided.size - start - length)
    if limit < 0:
        raise BenchError(f"{decided.size} far-end bits cannot hold the {length} bits from bit {start}")
    latency, _, _ = measure.align_bits(bits[start:start + length], decided[start:], limit, count=length)
    first, count = compared
    received = decided[first + latency:first + latency + count]
    if received.size < count:
        raise BenchError(f"only {received.size} of {count} bits reached the far end in the run")
    return latency, int(np.count_nonzero(received != bits[first:first + count]))


def timeline(end):
    """CK2G's first rising edge, and the stop time of a run whose compared bits end before bit end."""
    ck2g_rise = T_CLOCK + 3 * UI - CK2G_LEAD
    return ck2g_rise, ck2g_rise + (end + FLIGHT_UI) * UI


def wire_loads(wire, doubled=False):
    """Wire loads of tx_lane's mux4, curbuf and predrv cells, with mux4 and predrv at twice wire if doubled."""
    if not 0 < wire < 1e-14:
        raise BenchError(f"a wire load of {wire} F is outside (0, 10 fF)")
    return {cell: f"{wire * (2 if doubled and cell in DOUBLED_CELLS else 1):.4g}" for cell in ("mux", "drv", "pre")}


def block_probes():
    return [f"i(v.xlane.{path})" for path in BLOCKS.values()]


def supply_rails(text, rails):
    """A level with the supply pin of each listed instance on a rail of its own, fed by a zero-volt source.

    A subcircuit instance's supply is the node before vss, ahead of its cell
    name, and a resistor's is whichever of its two nodes is vdd.
    """
    lines = re.sub(r"\n\+ ?", " ", text).splitlines()
    found = []
    used = []
    for line in lines:
        words = line.split()
        rail = next((rail for pattern, rail in rails if words and re.match(pattern, words[0])), None)
        if rail:
            if words[0].startswith("x"):
                nodes = [word for word in words if "=" not in word]
                position = len(nodes) - 3
                if nodes[position] != "vdd" or nodes[position + 1] != "vss":
                    raise BenchError(f"{words[0]} has no vdd and vss before its cell")
            elif "vdd" in words[1:3]:
                position = words.index("vdd", 1, 3)
            else:
                raise BenchError(f"{words[0]} does not reach vdd")
            words[position] = f"vdd_{rail}"
            line = " ".join(words)
            used.append(rail)
        found.append(line)
    missing = {rail for _, rail in rails} - set(used)
    if missing:
        raise BenchError(f"no instance takes the rails {sorted(missing)}")
    header = next((index for index, line in enumerate(found) if line.startswith(".subckt ")), None)
    if header is None:
        raise BenchError("the level holds no .subckt line")
    sources = [f"v{rail} vdd vdd_{rail} 0" for rail in dict.fromkeys(used)]
    return "\n".join(found[:header + 1] + ["", "* supply probes", *sources] + found[header + 1:]) + "\n"


def probed_levels(folder):
    """Copies of the hand-written levels whose blocks take their supply through probes."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    found = set()
    for name in LEVELS:
        text = (ROOT / "spice" / f"{name}.sp").read_text()
        if "vdd_" in text:
            raise BenchError(f"{name} already has supply rails")
        if name in RAILS:
            text = supply_rails(text, RAILS[name])
            found |= {rail for _, rail in RAILS[name]}
        (folder / f"{name}.sp").write_text(text)
    expected = {path.split(".")[1][1:] for path in BLOCKS.values()}
    if found != expected:
        raise BenchError(f"the levels give rails for {sorted(found)}, not {sorted(expected)}")
    return folder


def pulse_corners(start, width, period, stop, vdd):
    """Corners of a bench clock up to stop: rising from start over CLOCK_EDGE, high for width, once a period."""
    points = [(0.0, 0.0)]
    time = start
    while time < stop:
        points += [(time, 0.0), (time + CLOCK_EDGE, vdd), (time + CLOCK_EDGE + width, vdd),
                   (time + 2 * CLOCK_EDGE + width, 0.0)]
        time += period
    return points


def behavioural(name, node, points):
    """A B-source that follows points in time. Unlike a V-source it sets no breakpoints at its corners.

    pwl() carries its last segment's slope on beyond its last point, so a
    point 1 s later holds the last value.
    """
    points = [*points, (points[-1][0] + 1.0, points[-1][1])]
    pairs = [f"{time:.9g}, {value:.6g}" for time, value in points]
    rows = [", ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8)]
    return f"{name} {node} 0 v=pwl(time, " + ",\n+ ".join(rows) + ")"


def deck(env, pins, words, wire, tstop, channel_file, gates, step, levels=ROOT / "spice", options=LANE_OPTIONS,
         smooth=SMOOTH_SOURCES):
    vdd = float(env["vdd"])
    ck2g_rise, _ = timeline(0)
    lines = [
        f"* whole lane at {env['corner']}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        *(f".include {levels}/{name}.sp" for name in LEVELS),
        f".include {channel_file}",
        "",
        "* The OSDI devices have inner nodes with no DC path, so every node gets 1 Gohm to ground.",
        ".option rshunt=1e9",
        *([f".option {' '.join(options.split(','))}"] if options else []),
        "",
        "* Supplies and static inputs ramp up from 0 V: an operating point of the",
        "* whole lane does not converge in useful time, and the clocks flush every",
        "* flop well before the compared bits.",
        f"vslice vdd 0 pwl(0 0 {RAMP:.4g} {{vdd}})",
        f"vbench vddb 0 pwl(0 0 {RAMP:.4g} {{vdd}})",
        "",
        "* clocks through kit buffers",
    ]
    period = 4 * UI
    for phase in range(4):
        start = T_CLOCK + phase * UI - CLOCK_EDGE / 2
        source = f"vck{phase} ck{phase}_src 0 pulse(0 {{vdd}} {start:.6g} {CLOCK_EDGE:.6g} {CLOCK_EDGE:.6g} {period / 2 - CLOCK_EDGE:.6g} {period:.6g})"
        if smooth:
            source = behavioural(f"bck{phase}", f"ck{phase}_src", pulse_corners(start, period / 2 - CLOCK_EDGE, period, tstop, vdd))
        lines += [
            source,
            f"rck{phase} ck{phase}_src ck{phase}_in 50",
            f"xbck{phase} ck{phase}_in vddb 0 ck4g{phase} BUFx6f_ASAP7_75t_R",
        ]
    source = f"vck2g ck2g_src 0 pulse(0 {{vdd}} {ck2g_rise - CLOCK_EDGE / 2:.6g} {CLOCK_EDGE:.6g} {CLOCK_EDGE:.6g} {4 * UI - CLOCK_EDGE:.6g} {8 * UI:.6g})"
    if smooth:
        source = behavioural("bck2g", "ck2g_src", pulse_corners(ck2g_rise - CLOCK_EDGE / 2, 4 * UI - CLOCK_EDGE, 8 * UI, tstop, vdd))
    lines += [
        source,
        "rck2g ck2g_src ck2g_in 50",
        "xbck2g ck2g_in vddb 0 ck2g BUFx6f_ASAP7_75t_R",
        "",
        "* d8 from the logic, launched on CK2G rising",
    ]
    for bit, text in enumerate(stimulus.d8_pwl(words, ck2g_rise + D8_LAUNCH, 8 * UI, DATA_EDGE, vdd)):
        source = f"vd{bit} d{bit}_src 0 pwl({text})"
        if smooth:
            values = [float(word) for word in text.split()]
            source = behavioural(f"bd{bit}", f"d{bit}_src", list(zip(values[::2], values[1::2])))
        lines += [
            source,
            f"rd{bit} d{bit}_src d{bit}_in 50",
            f"xbd{bit} d{bit}_in vddb 0 d{bit} BUFx2_ASAP7_75t_R",
        ]

    lines += ["", "* static codes"]
    for pin, bit in pins.items():
        lines += [f"v{pin} {pin}_src 0 pwl(0 0 {RAMP:.4g} {vdd * bit:.4g})", f"r{pin} {pin}_src {pin} 1k"]

    saved = ["v(farp)", "v(farn)", "i(vslice)", *(f"v(ck4g{phase})" for phase in range(4)), *gates.values(),
             *block_probes()]
    lines += [
        "",
        "xlane d0 d1 d2 d3 d4 d5 d6 d7 ck2g ck4g0 ck4g1 ck4g2 ck4g3",
        "+ " + " ".join(pins) + " cmp_out cmp_done txp txn zq vdd 0 tx_lane"
        + f" wmux={wire['mux']} wdrv={wire['drv']} wpre={wire['pre']}",
        "",
        "* reference resistor on zq, and the logic's synchroniser inputs on the comparator",
        f"rref zq 0 {{{REFERENCE_OHM}*rref_factor}}",
        "czq zq 0 {150f*cfactor}",
        "xbout cmp_out vddb 0 cmp_out_load BUFx2_ASAP7_75t_R",
        "xbdone cmp_done vddb 0 cmp_done_load BUFx2_ASAP7_75t_R",
        "",
        "* pads, channel and the 100 ohm far end",
        "cpadp txp 0 {150f*cfactor}",
        "cpadn txn 0 {150f*cfactor}",
        "xchannel txp txn farp farn channel",
        "cfarp farp 0 150f",
        "cfarn farn 0 150f",
        "rtermp farp term 50",
        "rtermn farn term 50",
        "cterm term 0 10p",
        "",
        f".tran {step:.4g} {tstop:.6g} 0 {step:.4g} uic",
        ".save " + " ".join(saved),
        "",
        "* The transient goes to a raw file, whose growth the bench reports as",
        "* progress, because ngspice prints none from a control section.",
        ".control",
        "set filetype=binary",
        f"run {RAW_FILE}",
        "rusage everything",
        f"load {RAW_FILE}",
        "wrdata far.txt v(farp)-v(farn) " + " ".join(saved[2:]),
        "echo lane_done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def raw_time(path):
    """Simulated time of the last whole point in an ngspice binary raw file.

    None while the file or its header is not written yet.
    """
    path = Path(path)
    try:
        with path.open("rb") as handle:
            head = handle.read(RAW_HEAD)
            marker = head.find(b"Binary:\n")
            if marker < 0:
                if b"\nValues:" in head:
                    raise ValueError(f"{path} is an ASCII raw file, not a binary one")
                if len(head) == RAW_HEAD:
                    raise ValueError(f"{path} has no end of header in its first {RAW_HEAD} bytes")
                return None
            text = head[:marker].decode("ascii", errors="replace")
            found = re.search(r"(?m)^No\. Variables:\s*(\d+)\s*$", text)
            first = re.search(r"(?m)^Variables:\s*\n\s*0\s+(\S+)", text)
            if not found or not first or int(found[1]) < 1:
                raise ValueError(f"{path} has no count of variables or no first variable")
            if first[1].lower() != "time":
                raise ValueError(f"{path} holds {first[1]} first, not time")
            row = 8 * int(found[1])
            offset = marker + len(b"Binary:\n")
            points = (path.stat().st_size - offset) // row
            if points < 1:
                return None
            handle.seek(offset + (points - 1) * row)
            value = struct.unpack("<d", handle.read(8))[0]
    except FileNotFoundError:
        return None
    if not math.isfinite(value) or value < 0:
        raise ValueError(f"{path} ends at time {value}")
    return value


def progress_line(corner, simulated, stop, minutes):
    if simulated is None:
        return f"lane {corner}: transient starting, {minutes:.0f} min"
    return (f"lane {corner}: transient at {simulated * 1e9:.2f} of {stop * 1e9:.2f} ns "
            f"({100 * simulated / stop:.0f}%), {minutes:.0f} min into it")


def report(folder, line):
    """Write the progress line where make can follow it; signoff keeps the bench's own output."""
    part = folder / (PROGRESS_FILE + ".part")
    part.write_text(line + "\n")
    part.replace(folder / PROGRESS_FILE)


class Transient:
    """One ngspice run of a lane deck in a folder of its own, started without waiting for it."""

    def __init__(self, name, folder, text, tstop):
        self.name, self.folder, self.text, self.tstop = name, Path(folder), text, tstop
        self.process = None
        self.cpu = None

    def start(self, init):
        self.folder.mkdir(parents=True, exist_ok=True)
        if init.is_file() and init.resolve() != (self.folder / ".spiceinit").resolve():
            shutil.copy(init, self.folder / ".spiceinit")
        (self.folder / "lane.sp").write_text(self.text)
        (self.folder / RAW_FILE).unlink(missing_ok=True)
        with open(self.folder / "lane.log", "w") as log:
            self.process = subprocess.Popen(["ngspice", "-b", "lane.sp"], cwd=self.folder, stdout=log,
                                            stderr=subprocess.STDOUT)

    def poll(self, block=False):
        """True once ngspice has exited. Each run is reaped on its own, so that its CPU time is its own."""
        if self.cpu is not None:
            return True
        if self.process is None:
            return False
        pid, status, usage = os.wait4(self.process.pid, 0 if block else os.WNOHANG)
        if pid == 0:
            return False
        self.process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu = usage.ru_utime + usage.ru_stime
        return True

    def stop(self):
        if self.process is not None and self.cpu is None:
            self.process.kill()
            self.poll(block=True)

    def progress(self, corner, minutes):
        label = f"{corner} {self.name}" if self.name else corner
        return progress_line(label, raw_time(self.folder / RAW_FILE), self.tstop, minutes)

    def result(self):
        """Time points and CPU seconds of a finished run; a failed or short run fails."""
        log = (self.folder / "lane.log").read_text(errors="replace")
        if self.process.returncode != 0 or "lane_done" not in log or re.search(r"(?m)^(Error|.*simulation\(s\) aborted)", log):
            raise BenchError(f"ngspice failed in {self.folder}/lane.log")
        points = re.search(r"(?i)transient timepoints\s*=\s*(\d+)", log)
        if not points:
            raise BenchError(f"ngspice printed no transient time points in {self.folder}/lane.log")
        reached = raw_time(self.folder / RAW_FILE)
        if reached is None or reached < self.tstop * (1 - 1e-9):
            raise BenchError(f"the transient in {self.folder} stopped at {reached} s of {self.tstop:.6g} s")
        return int(points.group(1)), self.cpu, solver_statistics(log)


# ngspice's own counts and times of a transient, from rusage everything
STATISTICS = {
    "newton_iterations": "Transient iterations",
    "rejected_steps": "Rejected timepoints",
    "load_s": "Transient load time",
    "factor_s": "Transient factor time",
    "solve_s": "Transient solve time",
    "analysis_s": "Transient analysis time",
}


def solver_statistics(log):
    """Newton iterations, rejected steps and the transient's load, factor, solve and whole times."""
    found = {}
    for name, label in STATISTICS.items():
        match = re.search(rf"(?m)^{label}\s*=\s*(\S+)\s*$", log)
        try:
            found[name] = float(match[1])
        except (TypeError, ValueError):
            raise BenchError(f"ngspice printed no number for {label}") from None
    return found


def run_transients(runs, folder, corner):
    """Run the lanes side by side, one ngspice process each. The first to fail stops the others."""
    started = time.monotonic()
    results = {}
    try:
        for run in runs:
            run.start(folder / ".spiceinit")
        while len(results) < len(runs):
            for run in runs:
                if run.name not in results and run.poll():
                    results[run.name] = run.result()
            if len(results) < len(runs):
                time.sleep(PROGRESS_SECONDS)
                minutes = (time.monotonic() - started) / 60
                report(folder, " | ".join(run.progress(corner, minutes) for run in runs if run.name not in results))
    finally:
        for run in runs:
            run.stop()
    report(folder, f"lane {corner}: transient finished after {(time.monotonic() - started) / 60:.0f} min, measuring")
    return [results[run.name] for run in runs]


def window_integral(t, values, start, stop):
    """Trapezoidal integral of values(t) from start to stop, both ends interpolated."""
    t = np.asarray(t, dtype=float)
    values = np.asarray(values, dtype=float)
    if t.ndim != 1 or t.shape != values.shape or t.size < 2:
        raise ValueError("time and values must be 1-D arrays of equal length, 2 points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(values))) or np.any(np.diff(t) <= 0):
        raise ValueError("time must rise strictly and every value must be finite")
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window {start:.4e} to {stop:.4e} s is outside the data or empty")
    inside = (t > start) & (t < stop)
    window_t = np.concatenate(([start], t[inside], [stop]))
    window_v = np.concatenate(([np.interp(start, t, values)], values[inside], [np.interp(stop, t, values)]))
    return float(np.sum(0.5 * (window_v[1:] + window_v[:-1]) * np.diff(window_t)))


def block_energies(t, currents, vdd, start, stop, bits):
    """Energy a bit of each block (J) from its probe's current, which flows from vdd into the block.

    A block that draws next to nothing can come out a little below zero,
    because charge coupled in from its neighbours need not balance over the
    window, so no sign is refused here. The sum is checked against the supply.
    """
    if not bits >= 1:
        raise ValueError(f"bit count must be 1 or more, got {bits}")
    return {name: vdd * window_integral(t, current, start, stop) / bits for name, current in currents.items()}


def split_difference_pct(total, blocks):
    """The blocks' sum less the supply's energy, in percent of the supply's."""
    if not blocks:
        raise ValueError("no block energies")
    if not math.isfinite(total) or total <= 0:
        raise ValueError(f"the supply's energy is {total}")
    return (sum(blocks.values()) - total) / total * 100


def circular_shift(reference, changed, period):
    """changed less reference on a circle of one period, from -period/2 to period/2."""
    return (changed - reference + period / 2) % period - period / 2


def shifts(reference, doubled):
    """Doubled-wire figures less the reference lane's, as {figure name: value} in the printed units."""
    found = {
        "eye_height_shift_mv": (doubled["eye_height"] - reference["eye_height"]) * 1e3,
        "eye_width_shift_ui": doubled["eye_width"] - reference["eye_width"],
        "energy_shift_pj_per_bit": (doubled["energy"] - reference["energy"]) * 1e12,
    }
    if set(reference["phases"]) != set(doubled["phases"]):
        raise BenchError(f"the lanes probe other gates: {sorted(reference['phases'])} and {sorted(doubled['phases'])}")
    for name in reference["phases"]:
        moved = circular_shift(reference["phases"][name], doubled["phases"][name], UI)
        found[f"{name}_switch_phase_shift_ps"] = moved * 1e12
    if "switch_skew" in reference:
        found["switch_skew_shift_ps"] = (doubled["switch_skew"] - reference["switch_skew"]) * 1e12
    return found


def measure_lane(folder, vdd, plan, gates, pattern):
    """Bits, eye, energy by block and switch phases of a finished lane, from its far.txt."""
    bits, search, compared, ck2g_rise, tstop = plan
    columns = 6 + len(gates) + len(BLOCKS)
    t, (far, supply, *rest) = measure.read_wrdata(folder / "far.txt", columns)
    clocks = rest[:4]
    waves = dict(zip(gates, rest[4:4 + len(gates)]))
    currents = dict(zip(BLOCKS, rest[4 + len(gates):]))
    grid, far_uniform = measure.resample(t, far, STEP)

    # Bits: find the sampling phase, then the latency against what was sent
    window_start, phase = sampling_phase(grid, far_uniform, ck2g_rise + 8 * UI, tstop)
    available = int((grid[-1] - window_start - phase) / UI) - 1
    decided = measure.decide(grid, far_uniform, UI, window_start, phase, available)
    latency, bit_errors = count_errors(bits, decided, search, compared, MAX_LATENCY)

    first, count = compared
    reference = bits[first:first + count]
    t_first, aligned = measure.centred_eye(grid, far_uniform, UI,
                                           window_start + phase - UI / 2 + (latency + first) * UI, reference)
    stop = t_first + count * UI
    energy = measure.energy_per_bit(t, supply, vdd, t_first, stop, count)
    blocks = block_energies(t, currents, vdd, t_first, stop, count)
    difference = split_difference_pct(energy, blocks)
    if abs(difference) > SPLIT_TOLERANCE_PCT:
        raise BenchError(f"the blocks' energies in {folder} add up to {difference:+.2f}% off the supply's")

    found = {"bit_errors": bit_errors, "bits_compared": count, "latency": latency,
             "eye_height": aligned["eye_height"], "eye_width": aligned["eye_width"], "energy": energy,
             "blocks": blocks, "split_difference_pct": difference, "phases": {},
             "eye": (grid, far_uniform, t_first, count, aligned)}
    if pattern == "prbs7":
        # Clock-to-switch delays are told modulo one UI, since every UI has a CK4G edge.
        found["phases"] = timing.switch_phases(t, clocks, waves, vdd / 2, UI)
        if len(found["phases"]) > 1:
            found["switch_skew"] = timing.circular_spread(found["phases"].values(), UI)
        if "post" in waves:
            found["post_gate_glitches"] = timing.glitches(t, waves["post"], 0.3 * vdd, 0.7 * vdd, UI / 2,
                                                          t_first, t[-1] - UI)
    return found


def lane_figures(found, points, cpu, statistics, tstop):
    """Printed figures of one measured lane."""
    figures = {
        "bit_errors": f"{found['bit_errors']}",
        "bits_compared": f"{found['bits_compared']}",
        "latency_ui": f"{found['latency']}",
        "eye_height_mv": f"{found['eye_height'] * 1e3:.2f}",
        "eye_width_ui": f"{found['eye_width']:.3f}",
        "energy_pj_per_bit": f"{found['energy'] * 1e12:.4f}",
    }
    for name, value in found["blocks"].items():
        figures[f"energy_{name}_pj_per_bit"] = f"{value * 1e12:.5f}"
    figures["energy_split_difference_pct"] = f"{found['split_difference_pct']:.4f}"
    for name, value in found["phases"].items():
        figures[f"{name}_switch_phase_ps"] = f"{value * 1e12:.2f}"
    if "switch_skew" in found:
        figures["switch_skew_ps"] = f"{found['switch_skew'] * 1e12:.2f}"
    if "post_gate_glitches" in found:
        figures["post_gate_glitches"] = f"{found['post_gate_glitches']}"
    figures.update({
        "time_steps": f"{points}",
        "newton_iterations": f"{statistics['newton_iterations']:.0f}",
        "rejected_steps": f"{statistics['rejected_steps']:.0f}",
        "load_share_pct": f"{100 * statistics['load_s'] / statistics['analysis_s']:.1f}",
        "factor_solve_share_pct": f"{100 * (statistics['factor_s'] + statistics['solve_s']) / statistics['analysis_s']:.1f}",
        "cpu_s": f"{cpu:.1f}",
        "cpu_s_per_bit": f"{cpu / (tstop / UI):.3f}",
        "bits_simulated": f"{int(tstop / UI)}",
    })
    return figures


def write_figures(path, figures):
    Path(path).write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--pattern", default="prbs7", choices=["prbs7", "single"])
    parser.add_argument("--ffe", default="on", choices=["on", "off"])
    parser.add_argument("--wire", type=float, default=WIRE)
    parser.add_argument("--wire2x", action="store_true",
                        help="a reference lane and one with the mux4 and predrv wire loads doubled, side by side")
    parser.add_argument("--step", type=float, default=LANE_STEP, help="largest transient step (s)")
    parser.add_argument("--sources", choices=["smooth", "pulse"], default="smooth" if SMOOTH_SOURCES else "pulse",
                        help="clocks and d8 from B-sources, which set no breakpoints, or from pulse and PWL sources")
    parser.add_argument("--spice-options", default=LANE_OPTIONS,
                        help="simulator options of the lane deck, with commas between them (abstol=1e-9,vntol=1e-5), or none")
    parser.add_argument("--words", type=int, default=None, help="PRBS7 words to send after the lead-in, one bit fewer compared than sent")
    parser.add_argument("--lead", type=int, default=LEAD_WORDS, help="PRBS7 words sent before the compared bits")
    parser.add_argument("--codes", default=None, help="pre,post,zq_pu,zq_pd for trial runs without the driver and model")
    parser.add_argument("--single-at", default="", help="corners, with commas between them, at which the "
                        "single-one lane runs beside the PRBS7 lane from the same preparation")
    args = parser.parse_args()
    if args.spice_options == "none":
        args.spice_options = ""
    if not 0 < args.step <= 10e-12:
        raise BenchError(f"a step of {args.step} s is outside (0, 10 ps]")
    if args.wire2x and (args.pattern, args.ffe) != ("prbs7", "on"):
        raise BenchError("the doubled-wire lane runs PRBS7 with the FFE on")
    env = environment()
    single = env["corner"] in [name for name in args.single_at.split(",") if name]
    if single and (args.pattern, args.ffe, args.wire2x) != ("prbs7", "on", False):
        raise BenchError("the single-one lane runs beside the PRBS7 lane with the FFE on and single wire loads")
    folder = Path(env["dir"])
    vdd = float(env["vdd"])

    report(folder, f"lane {env['corner']}: driver and model first")
    started = cpu_seconds()
    codes, model_eye, calibration, branches = choose_codes(env, folder, args.ffe, args.codes,
                                                 skew=args.pattern == "prbs7")
    doubled_skew = None
    if args.wire2x and calibration is not None:
        doubled_skew = leg_skew.measure_codes(env["header"], env["netlist"], folder / "skew", codes["pre"],
                                              codes["post"], codes["zq_pu"], codes["zq_pd"], codes["level"],
                                              wire=2 * args.wire)
    preparation = cpu_seconds() - started
    if calibration is not None:
        codes["cmp_trim"] = calibration["cmp_trim"]
    pins = code_pins(codes)

    # Transistor lanes side by side, the same codes in each
    channel_file = folder / "channel.sp"
    channel.write_spice(channel_file)
    gates = probes(codes["pre"], codes["post"])
    if args.wire2x:
        lanes = {"reference": (folder / "reference", wire_loads(args.wire), args.pattern),
                 "doubled": (folder / "doubled", wire_loads(args.wire, doubled=True), args.pattern)}
    else:
        lanes = {"": (folder, wire_loads(args.wire), args.pattern)}
    if single:
        lanes["single"] = (folder / "single", wire_loads(args.wire), "single")
    levels = probed_levels(folder / "spice")
    plans, runs = {}, []
    for name, (where, wire, pattern) in lanes.items():
        bits, search, compared = sent_bits(pattern, args.words if pattern == "prbs7" else None, args.lead)
        ck2g_rise, tstop = timeline(sum(compared))
        plans[name] = (bits, search, compared, ck2g_rise, tstop)
        text = deck(env, pins, stimulus.d8_words(bits), wire, tstop, channel_file, gates, args.step, levels,
                    args.spice_options, args.sources == "smooth")
        runs.append(Transient(name, where, text, tstop))
    results = dict(zip(lanes, run_transients(runs, folder, env["corner"])))

    measured = {}
    for name, (where, _, pattern) in lanes.items():
        measured[name] = measure_lane(where, vdd, plans[name], gates, pattern)
        write_figures(where / "figures.txt", lane_figures(measured[name], *results[name], plans[name][-1]))
    main_lane = "doubled" if args.wire2x else ""
    found = measured[main_lane]
    bits, _, compared, _, tstop = plans[main_lane]

    figures = lane_figures(found, *results[main_lane], tstop)
    figures.update({
        "pre_code": f"{codes['pre']}",
        "post_code": f"{codes['post']}",
        "zq_pu_code": f"{codes['zq_pu']}",
        "zq_pd_code": f"{codes['zq_pd']}",
        "level_code": f"{codes['level']}",
        "step_ps": f"{args.step * 1e12:.4g}",
        "spice_options": (args.spice_options or "none") + ",smooth_sources" * (args.sources == "smooth"),
        "preparation_cpu_s": f"{preparation:.1f}",
    })
    if calibration is not None:
        figures["cal_status"] = f"{calibration['status']}"
        figures["cal_timeout"] = f"{calibration['timeout']}"
        figures["cmp_trim_code"] = f"{calibration['cmp_trim']}"
        if "leg_skew_ps" in calibration:
            figures["leg_skew_chosen_ps"] = f"{calibration['leg_skew_ps']:.3f}"
            print(f"leg skew at the chosen codes: worst gate {calibration['leg_skew_gate']}")
    if model_eye is not None:
        figures["model_eye_height_mv"] = f"{model_eye['eye_height'] * 1e3:.2f}"
        error = abs(model_eye["eye_height"] - found["eye_height"]) / abs(found["eye_height"]) * 100
        figures["model_eye_error_pct"] = f"{error:.2f}"
        if args.pattern == "prbs7" and not args.wire2x:
            figures.update(ami.lane_figures(env["header"], branches, folder, env["corner"], codes, bits,
                                            compared, found["eye_height"]))

    if single:
        single_one = measured["single"]
        figures.update({
            "single_bit_errors": f"{single_one['bit_errors']}",
            "single_bits_compared": f"{single_one['bits_compared']}",
            "single_latency_ui": f"{single_one['latency']}",
            "single_cpu_s": f"{results['single'][1]:.1f}",
        })

    if args.wire2x:
        reference = measured["reference"]
        if reference["bit_errors"] or reference["bits_compared"] != found["bits_compared"]:
            raise BenchError(f"the reference lane has {reference['bit_errors']} errors in "
                             f"{reference['bits_compared']} bits, so the shifts mean nothing")
        figures.update({
            "reference_bit_errors": f"{reference['bit_errors']}",
            "reference_bits_compared": f"{reference['bits_compared']}",
            "reference_eye_height_mv": f"{reference['eye_height'] * 1e3:.2f}",
            "reference_eye_width_ui": f"{reference['eye_width']:.3f}",
            "reference_energy_pj_per_bit": f"{reference['energy'] * 1e12:.4f}",
            "reference_cpu_s": f"{results['reference'][1]:.1f}",
        })
        for name, value in shifts(reference, found).items():
            figures[name] = f"{value:.4f}" if name.startswith(("energy", "eye_width")) else f"{value:.2f}"
        if doubled_skew is not None:
            single = calibration["leg_skew_ps"]
            figures["reference_leg_skew_chosen_ps"] = f"{single:.3f}"
            figures["leg_skew_chosen_ps"] = f"{doubled_skew['skew_ps']:.3f}"
            figures["leg_skew_shift_ps"] = f"{doubled_skew['skew_ps'] - single:.3f}"
            print(f"leg skew with doubled wire loads: worst gate {doubled_skew['worst']}")

    if args.pattern == "prbs7":
        title = "doubled mux4 and predrv wire loads" if args.wire2x else None
        plot_eye(folder / "lane_eye.png", *found["eye"], env["corner"], title)
    figures["bench_cpu_s"] = f"{cpu_seconds():.1f}"

    # Every figure is printed only once the runs and the plot are done, so a
    # run that stops early leaves none for make to take.
    for name, value in figures.items():
        print(f"{name} = {value}")
    report(folder, f"lane {env['corner']}: done, {found['bit_errors']} errors in {found['bits_compared']} bits")


def plot_eye(path, t, v, t_first, count, found, corner, title=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(4.5, 3.2), dpi=100)
    span = 2 * UI
    start = t_first + found["best_phase"] - UI
    for index in range(count - 2):
        low = start + index * UI
        keep = (t >= low) & (t <= low + span)
        axes.plot((t[keep] - low) / UI, v[keep] * 1e3, color="tab:blue", linewidth=0.4, alpha=0.5)
    axes.set_xlabel("UI")
    axes.set_ylabel("far-end differential (mV)")
    label = f"\n{title}" if title else ""
    axes.set_title(f"benches/lane_bench.py at {corner}: {count} PRBS7 bits, transistors{label}", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
