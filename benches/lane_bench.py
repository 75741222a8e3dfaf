"""Whole-lane bench: driver and model at the corner, then PRBS7 through the transistor lane and the channel."""

import argparse
import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from txmodel import channel, driver, measure, model, prbs, stimulus, timing  # noqa: E402

UI = 62.5e-12
STEP = 0.5e-12

# Largest transient step of the lane. At 0.5 ps the first 300 ps at tt took
# 92 CPU s against 51 s at 1 ps, and the lane runs at every corner in CI.
LANE_STEP = 1e-12
LEAD_WORDS = 3
MAX_LATENCY = 96

# Bench clock timing (s). CK4G[k] rises at T_CLOCK + k UI at the source. CK2G
# rises 3 UI after a CK4G[0] edge less the ser2 delay, so that the ser2
# outputs change midway between two rank-1 edges.
T_CLOCK = 200e-12
CK2G_LEAD = 20e-12
D8_LAUNCH = 40e-12
CLOCK_EDGE = 15e-12
RAMP = 50e-12
DATA_EDGE = 20e-12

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


class BenchError(RuntimeError):
    pass


def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir", "corner", "vdd")}
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: run this bench through signoff") from None


def code_bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def signed_bits(value, width):
    return code_bits(value & ((1 << width) - 1), width)


def sent_bits(pattern, words=None):
    """The bit stream, where its compared part starts, and its length.

    The single-one pattern follows a PRBS7 preamble, which fixes the latency,
    so that a one in the wrong slot of the word shows as errors.
    """
    if pattern == "prbs7":
        bits = prbs.prbs7(8 * (LEAD_WORDS + (words or 17)))
        return bits, 8 * LEAD_WORDS, min(127, 8 * (words or 17) - 8)
    if pattern == "single":
        preamble = prbs.prbs7(8 * 6)
        single = np.tile(np.array([1, 0, 0, 0, 0, 0, 0, 0], dtype=np.uint8), 8)
        return np.concatenate([preamble, single]), preamble.size, single.size
    raise BenchError(f"unknown pattern {pattern}")


def deck(env, codes, words, wire, tstop, channel_file, gates):
    vdd = float(env["vdd"])
    lines = [
        f"* whole lane at {env['corner']}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT}/spice/tx_serialiser.sp",
        f".include {ROOT}/spice/tx_driver.sp",
        f".include {ROOT}/spice/tx_lane.sp",
        f".include {channel_file}",
        "",
        "* The OSDI devices have inner nodes with no DC path, so every node gets 1 Gohm to ground.",
        ".option rshunt=1e9",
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
        lines += [
            f"vck{phase} ck{phase}_src 0 pulse(0 {{vdd}} {start:.6g} {CLOCK_EDGE:.6g} {CLOCK_EDGE:.6g} {period / 2 - CLOCK_EDGE:.6g} {period:.6g})",
            f"rck{phase} ck{phase}_src ck{phase}_in 50",
            f"xbck{phase} ck{phase}_in vddb 0 ck4g{phase} BUFx6f_ASAP7_75t_R",
        ]
    ck2g_rise = T_CLOCK + 3 * UI - CK2G_LEAD
    lines += [
        f"vck2g ck2g_src 0 pulse(0 {{vdd}} {ck2g_rise - CLOCK_EDGE / 2:.6g} {CLOCK_EDGE:.6g} {CLOCK_EDGE:.6g} {4 * UI - CLOCK_EDGE:.6g} {8 * UI:.6g})",
        "rck2g ck2g_src ck2g_in 50",
        "xbck2g ck2g_in vddb 0 ck2g BUFx6f_ASAP7_75t_R",
        "",
        "* d8 from the logic, launched on CK2G rising",
    ]
    for bit, text in enumerate(stimulus.d8_pwl(words, ck2g_rise + D8_LAUNCH, 8 * UI, DATA_EDGE, vdd)):
        lines += [
            f"vd{bit} d{bit}_src 0 pwl({text})",
            f"rd{bit} d{bit}_src d{bit}_in 50",
            f"xbd{bit} d{bit}_in vddb 0 d{bit} BUFx2_ASAP7_75t_R",
        ]

    lines += ["", "* static codes"]
    pins = []
    for name, bits in codes.items():
        for index, bit in enumerate(bits):
            pin = f"{name}{index}"
            pins.append(pin)
            lines += [f"v{pin} {pin}_src 0 pwl(0 0 {RAMP:.4g} {vdd * bit:.4g})", f"r{pin} {pin}_src {pin} 1k"]

    lines += [
        "",
        "xlane d0 d1 d2 d3 d4 d5 d6 d7 ck2g ck4g0 ck4g1 ck4g2 ck4g3",
        "+ " + " ".join(pins) + " txp txn vdd 0 tx_lane" + f" wmux={wire['mux']} wdrv={wire['drv']}",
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
        ".control",
        f"tran {LANE_STEP:.4g} {tstop:.6g} 0 {LANE_STEP:.4g} uic",
        "rusage totiter traniter tranpoints totaltime",
        "wrdata far.txt v(farp)-v(farn) i(vslice) v(ck4g0) v(ck4g1) v(ck4g2) v(ck4g3) "
        + " ".join(gates.values()),
        "echo lane_done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, text):
    (folder / "lane.sp").write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", "lane.sp"], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = done.stdout + done.stderr
    (folder / "lane.log").write_text(log)
    if done.returncode != 0 or "lane_done" not in log or re.search(r"(?m)^(Error|.*simulation\(s\) aborted)", log):
        raise BenchError(f"ngspice failed in {folder}/lane.log")
    points = re.search(r"(?i)transient timepoints\s*=\s*(\d+)", log)
    if not points:
        raise BenchError("ngspice printed no transient time points")
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return int(points.group(1)), cpu


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--pattern", default="prbs7", choices=["prbs7", "single"])
    parser.add_argument("--ffe", default="on", choices=["on", "off"])
    parser.add_argument("--wire", type=float, default=0.15e-15)
    parser.add_argument("--words", type=int, default=None, help="PRBS7 words to send, for short trial runs")
    parser.add_argument("--codes", default=None, help="pre,post,zq_pu,zq_pd for trial runs without the driver and model")
    args = parser.parse_args()
    env = environment()
    folder = Path(env["dir"])
    vdd = float(env["vdd"])

    if args.codes:
        pre, post, zq_pu, zq_pd = (int(value) for value in args.codes.split(","))
        found, model_eye = {"zq_pu": zq_pu, "zq_pd": zq_pd}, None
    else:
        # Driver at this corner
        found = driver.characterise(env["header"], env["netlist"], folder / "driver", transient=True)
        (folder / "driver.json").write_text(json.dumps(found, indent=1))

        # Taps by LMS on the model's pulse response
        t_pulse, pulse = model.pulse_response(found, channel.diff_abcd, ui=UI, dt=STEP)
        chosen = model.lms_codes(pulse, found, UI)
        pre, post = (chosen["pre"], chosen["post"]) if args.ffe == "on" else (0, 0)
        model_eye = model.model_eye(pulse, model.tap_weights(pre, post, found), UI, STEP)

    codes = {
        "pre": code_bits(pre, 3),
        "post": code_bits(post, 6),
        "zqpu": code_bits(found["zq_pu"], 7),
        "zqpd": code_bits(found["zq_pd"], 7),
        "lvl": signed_bits(0, 6),
    }

    # Transistor lane
    bits, first, count = sent_bits(args.pattern, args.words)
    words = stimulus.d8_words(bits)
    channel_file = folder / "channel.sp"
    channel.write_spice(channel_file)
    ck2g_rise = T_CLOCK + 3 * UI - CK2G_LEAD
    tstop = ck2g_rise + 8 * UI * (words.size + 4)
    wire = {"mux": f"{args.wire:.4g}", "drv": f"{args.wire:.4g}"}
    gates = probes(pre, post)
    points, cpu = run_ngspice(folder, deck(env, codes, words, wire, tstop, channel_file, gates))

    t, (far, supply, *rest) = measure.read_wrdata(folder / "far.txt", 6 + len(gates))
    clocks, gates = rest[:4], dict(zip(gates, rest[4:]))
    grid, far_uniform = measure.resample(t, far, STEP)

    # Bits: find the sampling phase, then the latency against what was sent
    window_start = ck2g_rise + 8 * UI
    # The eye's phase axis does not wrap, so a second pass centres the opening in the UI.
    opened = measure.eye(grid, far_uniform, UI, window_start, window_start + 64 * UI)
    window_start += opened["best_phase"] - UI / 2
    opened = measure.eye(grid, far_uniform, UI, window_start, window_start + 64 * UI)
    phase = opened["best_phase"]
    available = int((grid[-1] - window_start - phase) / UI) - 1
    decided = measure.decide(grid, far_uniform, UI, window_start, phase, available)
    start, length = (first, count) if args.pattern == "prbs7" else (8, first - 8)
    latency, _, _ = measure.align_bits(bits[start:], decided[start:], min(MAX_LATENCY, available - start - length), count=length)
    reference = bits[first:first + count]
    received = decided[latency + first:latency + first + count]
    if received.size < count:
        raise BenchError(f"only {received.size} of {count} bits reached the far end in the run")
    bit_errors = int(np.count_nonzero(received != reference))

    t_first = window_start + phase - UI / 2 + (latency + first) * UI
    aligned = measure.eye(grid, far_uniform, UI, t_first, t_first + count * UI, bits=reference)
    energy = measure.energy_per_bit(t, supply, vdd, t_first, t_first + count * UI, count)

    print(f"bit_errors = {bit_errors}")
    print(f"bits_compared = {count}")
    print(f"latency_ui = {latency + first}")
    print(f"pre_code = {pre}")
    print(f"post_code = {post}")
    print(f"zq_pu_code = {found['zq_pu']}")
    print(f"zq_pd_code = {found['zq_pd']}")
    print(f"eye_height_mv = {aligned['eye_height'] * 1e3:.2f}")
    print(f"eye_width_ui = {aligned['eye_width']:.3f}")
    print(f"energy_pj_per_bit = {energy * 1e12:.4f}")
    print(f"time_steps = {points}")
    print(f"cpu_s_per_bit = {cpu / ((tstop) / UI):.3f}")
    print(f"bits_simulated = {int(tstop / UI)}")
    if model_eye is not None:
        print(f"model_eye_height_mv = {model_eye['eye_height'] * 1e3:.2f}")
        error = abs(model_eye["eye_height"] - aligned["eye_height"]) / abs(aligned["eye_height"]) * 100
        print(f"model_eye_error_pct = {error:.2f}")
    if args.pattern == "prbs7":
        # Clock-to-switch delays are told modulo one UI, since every UI has a CK4G edge.
        phases = timing.switch_phases(t, clocks, gates, vdd / 2, UI)
        for name, phase in phases.items():
            print(f"{name}_switch_phase_ps = {phase * 1e12:.2f}")
        if len(phases) > 1:
            print(f"switch_skew_ps = {timing.circular_spread(phases.values(), UI) * 1e12:.2f}")
        if "post" in gates:
            steady = timing.glitches(t, gates["post"], 0.3 * vdd, 0.7 * vdd, UI / 2, t_first, t[-1] - UI)
            print(f"post_gate_glitches = {steady}")
        plot_eye(folder / "lane_eye.png", grid, far_uniform, t_first, count, aligned, env["corner"])


def plot_eye(path, t, v, t_first, count, found, corner):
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
    axes.set_title(f"benches/lane_bench.py at {corner}: {count} PRBS7 bits, transistors", fontsize=9)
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
