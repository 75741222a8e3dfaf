#!/usr/bin/env python3
"""Rank-1 setup and hold against the ser2 changes, with CK2G duty at 49% and 51%."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from txmodel import timing  # noqa: E402

UI = 62.5e-12
CK2G_PERIOD = 8 * UI
EDGE = 15e-12
DATA_DELAY = 20e-12
T0 = 200e-12

# At tt the ser2 outputs change about 45 ps after the CK2G pin, and a buffered
# CK4G phase lags its pin by about 22 ps. Raising CK2G 20 ps ahead of 3 UI after
# CK4G[0] puts the changes midway between two rank-1 edges. The same placement
# is used at every corner.
CK2G_OFFSET = 3 * UI - 20e-12

# CK2G words, bit k is d_k, the first one a lead-in
WORDS = [0x0F, 0x0F, 0xA5, 0x0F, 0x3C, 0x96]
LEAD_WORDS = 1
DUTIES = (0.49, 0.51)


def fail(message):
    print(f"retime_bench: {message}", file=sys.stderr)
    sys.exit(1)


def supply(header):
    match = re.search(r"\bvdd\s*=\s*([0-9.eE+-]+)", header.read_text())
    if not match:
        fail(f"{header} sets no vdd")
    return float(match.group(1))


def pwl(points):
    return "pwl(" + " ".join(f"{t:.4e} {v:.4f}" for t, v in points) + ")"


def clock_points(first_rise, period, duty, vdd, stop):
    """Points of a clock whose 50% crossings rise at first_rise + n period."""
    points = [(0.0, 0.0)]
    rise = first_rise
    while rise < stop:
        fall = rise + duty * period
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd),
                   (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
        rise += period
    return points


def data_points(bit, rises, vdd):
    level = [vdd * ((word >> bit) & 1) for word in WORDS]
    points = [(0.0, level[0])]
    for n in range(1, len(WORDS)):
        if level[n] != level[n - 1]:
            start = rises[n] + DATA_DELAY
            points += [(start - EDGE / 2, level[n - 1]), (start + EDGE / 2, level[n])]
    return points


def deck(folder, header, netlist, vdd, duty):
    stop = T0 + CK2G_OFFSET + (len(WORDS) + 1) * CK2G_PERIOD
    rises = [T0 + CK2G_OFFSET + n * CK2G_PERIOD for n in range(len(WORDS) + 1)]
    table = folder / f"retime_{round(duty * 100)}.txt"
    probes = ["v(ck2g)", "v(c1)", "v(c2)", "v(c3)", "v(c0)"]
    probes += [f"v(s{k})" for k in range(4)] + [f"v(sb{k})" for k in range(4)]
    probes += [f"v(r{pol}{k})" for pol in "pn" for k in range(4)]

    lines = [
        f"* ser2 and rank-1 timing, CK2G duty {duty:.2f}",
        f".include {header}",
        f".include {netlist}",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "",
        "* Clocks and data come from 15 ps PWL edges through 100 ohm. Kit buffers",
        "* in these paths made the run twenty times slower for no change in timing.",
    ]
    sources = {f"ck4g{k}": clock_points(T0 + k * UI, 4 * UI, 0.5, vdd, stop) for k in range(4)}
    sources["ck2g"] = clock_points(rises[0], CK2G_PERIOD, duty, vdd, stop)
    for bit in range(8):
        sources[f"d{bit}"] = data_points(bit, rises, vdd)
    for name, points in sources.items():
        lines += [f"v{name} {name}_src 0 {pwl(points)}", f"r{name} {name}_src {name} 100"]

    # The ser2 and rank 1 of tx_serialiser, with the lanes as rank-1 loads. The
    # cursor muxes are left out to keep the run short, since they load neither.
    lines += [
        "",
        "xbuf2g ck2g c2g vdd vss clkbuf wire=0.15f size=0.25",
    ]
    lines += [f"xbuf{k} ck4g{k} c{k} vdd vss clkbuf wire=0.15f size=1" for k in range(4)]
    lines += [
        "xser2 d0 d1 d2 d3 d4 d5 d6 d7 c2g s0 s1 s2 s3",
        "+ sb0 sb1 sb2 sb3 vdd vss ser2 wire=0.15f",
    ]
    for k in range(4):
        lines += [f"xr1p{k} s{k} c1 c3 rp{k} vdd vss retime_ff wire=0.15f",
                  f"xr1n{k} sb{k} c1 c3 rn{k} vdd vss retime_ff wire=0.15f",
                  f"xlp{k} rp{k} c{(k + 2) % 4} c{k} lp{k} vdd vss retime_ff wire=0.15f",
                  f"xln{k} rn{k} c{(k + 2) % 4} c{k} ln{k} vdd vss retime_ff wire=0.15f"]
    wired = ["c2g"] + [f"c{k}" for k in range(4)]
    wired += [f"{net}{k}" for net in ("s", "sb", "rp", "rn", "lp", "ln") for k in range(4)]
    lines += [f"cw_{net} {net} vss {{0.3f*cfactor}}" for net in wired]

    lines += [
        "",
        ".options klu",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(probes)}",
        f"tran 0.5p {stop:.4e} 0 0.5p uic",
        f"wrdata {table} {' '.join(probes)}",
        "echo retime_bench analysis done",
        ".endc",
        ".end",
    ]
    path = folder / f"retime_{round(duty * 100)}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path, table, probes, rises, stop


def simulate(path, folder):
    log = path.with_suffix(".log")
    with log.open("w") as out:
        run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out,
                             stderr=subprocess.STDOUT)
    text = log.read_text()
    if run.returncode != 0 or "retime_bench analysis done" not in text:
        fail(f"ngspice failed on {path.name}, see {log}")
    for sign in ("timestep too small", "simulation(s) aborted", "Transient solution failed"):
        if sign in text:
            fail(f"ngspice reports '{sign}' in {log}")


def analyse(table, probes, rises, duty, vdd, stop):
    time, waves = timing.read_table(table, probes)
    if time[-1] < stop - 1e-12:
        fail(f"{table} ends at {time[-1]:.3e} s, before {stop:.3e} s")
    half = vdd / 2
    falls = [rise + duty * CK2G_PERIOD for rise in rises]

    # rank-1 edges once ser2 shows the first pattern word
    edges = [t for t in timing.crossings(time, waves["v(c1)"], half, "rise")
             if rises[LEAD_WORDS] < t < stop - 4 * UI]
    if len(edges) < 2 * (len(WORDS) - LEAD_WORDS - 1):
        fail(f"only {len(edges)} rank-1 edges in {table}")

    margins = {"setup_rise": [], "hold_rise": [], "setup_fall": [], "hold_fall": []}
    for k in range(4):
        for net in (f"v(s{k})", f"v(sb{k})"):
            changes = timing.crossings(time, waves[net], half)
            labels = timing.cause(changes, rises, falls)
            setups, holds = timing.capture_margins(edges, changes)
            for margin, index in setups:
                margins[f"setup_{labels[index]}"].append(margin)
            for margin, index in holds:
                margins[f"hold_{labels[index]}"].append(margin)

    # Each rank-1 edge holds the word that CK2G launched one cycle before the
    # CK2G edge that precedes it: bits 0 to 3 after a rise, 4 to 7 after a fall.
    errors = 0
    for edge in edges:
        last_rise = max(n for n, rise in enumerate(rises) if rise < edge)
        after_fall = falls[last_rise] < edge
        word = WORDS[last_rise - 1]
        sample = edge + 2 * UI
        for k in range(4):
            bit = (word >> (k + 4 * after_fall)) & 1
            got_p = timing.logic_at(time, waves[f"v(rp{k})"], [sample], half)[0]
            got_n = timing.logic_at(time, waves[f"v(rn{k})"], [sample], half)[0]
            errors += (got_p != bit) + (got_n != 1 - bit)

    # rank 1 to lane 0, clock pin to flop output
    paths = []
    for k in range(4):
        for pol in "pn":
            changes = timing.crossings(time, waves[f"v(r{pol}{k})"], half)
            for edge in edges:
                after = changes[(changes > edge) & (changes < edge + UI)]
                if len(after):
                    paths.append(after[0] - edge)
    return margins, errors, paths


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    except KeyError as missing:
        fail(f"{missing} is not set")
    for path in (header, netlist):
        if not path.is_file():
            fail(f"{path} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nosdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi\n")

    vdd = supply(header)
    worst = {}
    errors = 0
    paths = []
    for duty in DUTIES:
        path, table, probes, rises, stop = deck(folder, header, netlist, vdd, duty)
        simulate(path, folder)
        try:
            margins, wrong, delays = analyse(table, probes, rises, duty, vdd, stop)
            for name, values in margins.items():
                worst[name] = min(worst.get(name, float("inf")), timing.worst(values))
        except ValueError as error:
            fail(f"{table.name}: {error}")
        errors += wrong
        paths += delays

    for name in ("setup_rise", "hold_rise", "setup_fall", "hold_fall"):
        print(f"{name}_ps = {worst[name] * 1e12:.2f}")
    print(f"worst_margin_ps = {min(worst.values()) * 1e12:.2f}")
    print(f"capture_errors = {errors}")
    if paths:
        print(f"path_ps = {max(paths) * 1e12:.2f}")
    else:
        fail("no rank-1 or lane transition was found")


if __name__ == "__main__":
    main()
