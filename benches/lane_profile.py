"""Lane cost by device group: a short trial lane, then the same deck with one group at a time replaced by its recorded outputs."""

import argparse
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from lane_make import commit as commit_label, simple_table  # noqa: E402

CONFIG = "signoff/tx16.toml"
UI = 62.5e-12
TRIAL = "--codes 2,32,57,61 --words 2 --single-at none"
STOP_UI = 40
INIT = "set num_threads=1\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n"

# Device groups: the level, the instances taken out, and the nets whose
# recorded waveforms stand in for them. A net is named as it is inside its
# level, and the level's instance path gives its name in the lane.
GROUPS = (
    ("ser2", "tx_serialiser", r"xser2$", [f"s{k}" for k in range(4)] + [f"sb{k}" for k in range(4)]),
    ("retime", "tx_serialiser", r"x(r1|bal|l|pp|pn)[pn]?\d$",
     [f"{name}{side}{k}" for name in ("l", "p") for side in ("p", "n") for k in range(4)]),
    ("mux4", "tx_serialiser", r"x(main|pre|post)_[pn]$",
     [f"{name}_{side}" for side in ("p", "n") for name in ("main", "pre", "post")]),
    ("clkbuf", "tx_serialiser", r"xbuf", ["c2g", "c0", "c1", "c2", "c3"]),
    ("curbuf", "tx_driver", r"xbuf_", None),
    ("predrv", "tx_driver", r"xpd_", None),
    ("leg", "tx_driver", r"xsw_", ["txp", "txn"]),
    ("decoder", "tx_driver", r"x(dec_|level$)", None),
    ("tx_cal", "tx_lane", r"xcal$", ["cmp_out", "cmp_done"]),
    ("channel", "lane", r"xchannel$", None),
)
PATHS = {"tx_serialiser": "xlane.xser.", "tx_driver": "xlane.xdrv.", "tx_lane": "xlane.", "lane": ""}
PARENTS = {"tx_serialiser": "tx_lane", "tx_driver": "tx_lane", "tx_lane": "lane"}

# A recorded waveform keeps the points where its slope changes by more than this (V)
KINK = 0.5e-3

# Inputs in port order of the cells whose outputs are found from the netlist
INPUTS = {"leg_dec": 25, "level_dec": 8, "curbuf": 1, "predrv": 8}


class ProfileError(RuntimeError):
    pass


def joined(text):
    return re.sub(r"\n\+ ?", " ", text).splitlines()


def instance_nodes(line):
    """Nodes of an X line, without its cell name and parameters."""
    words = [word for word in line.split() if "=" not in word]
    return words[1:-1], words[-1]


def group_outputs(text, pattern, listed):
    """Nets that a group drives: as listed, or the outputs of its cells found from their input counts."""
    if listed is not None:
        return listed
    found = []
    for line in joined(text):
        if line.split() and re.match(pattern, line.split()[0]):
            nodes, cell = instance_nodes(line)
            found += nodes[INPUTS[cell]:-2]
    if not found:
        raise ProfileError(f"no instance matches {pattern}")
    return list(dict.fromkeys(found))


def without_group(text, pattern, replay, trace):
    """A level or deck without the group's instances, each of its output nets driven by its recorded waveform."""
    kept, taken = [], 0
    for line in joined(text):
        if line.split() and re.match(pattern, line.split()[0]):
            taken += 1
            continue
        kept.append(line)
    if not taken:
        raise ProfileError(f"no instance matches {pattern}")
    ground = "vss" if any(line.startswith(".subckt") for line in kept) else "0"
    # Each stand-in is a behavioural current into 1 ohm. A PWL voltage source
    # makes every recorded point a breakpoint, and a behavioural voltage source
    # stopped the run without curbuf with a time step too small at 155 ps.
    sources = []
    for net in replay:
        sources += [f"rreplay_{net} {net} {ground} 1", f"breplay_{net} {ground} {net} i=pwl(time, {trace(net)})"]
    end = next((index for index, line in enumerate(kept) if line.startswith(".ends")), None)
    if ground == "vss" and end is None:
        raise ProfileError("the level has no .ends")
    if end is None:
        end = next(index for index, line in enumerate(kept) if line.startswith(".tran"))
    return "\n".join(kept[:end] + ["* recorded stand-ins", *sources] + kept[end:]) + "\n", taken


def short_deck(text, stop, saved, record):
    """The lane deck cut to stop, saving saved and writing them to record when it is given."""
    text = re.sub(r"(?m)^\.tran (\S+) \S+ (.*)$", lambda match: f".tran {match[1]} {stop:.6g} {match[2]}", text)
    text = re.sub(r"(?m)^\.save .*$", ".save " + " ".join(saved), text)
    control = ["run", "rusage totiter traniter tranpoints"]
    if record:
        control.append(f"wrdata {record} " + " ".join(saved))
    text = re.sub(r"(?s)\.control\n.*?\.endc", ".control\n" + "\n".join(control) + "\n.endc", text)
    return text


def run(folder, text, reuse=False):
    """CPU seconds, steps and iterations of one ngspice run, or those of an earlier run of the same deck with reuse."""
    kept = folder / "result.json"
    if reuse and kept.is_file() and (folder / "lane.sp").is_file() and (folder / "lane.sp").read_text() == text:
        return json.loads(kept.read_text())
    kept.unlink(missing_ok=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(INIT.format(pdk=os.environ.get("PDK_ROOT", "/opt/pdk")))
    (folder / "lane.sp").write_text(text)
    with open(folder / "lane.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "lane.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    log = (folder / "lane.log").read_text(errors="replace")
    steps = re.search(r"Transient timepoints\s*=\s*(\d+)", log)
    iterations = re.search(r"Transient iterations\s*=\s*(\d+)", log)
    if status or not steps or not iterations or re.search(r"(?m)^(Error|.*aborted)", log):
        raise ProfileError(f"ngspice failed in {folder}/lane.log")
    found = {"cpu_s": usage.ru_utime + usage.ru_stime, "steps": int(steps[1]), "iterations": int(iterations[1]),
             "commit": commit_label()}
    kept.write_text(json.dumps(found))
    return found


def read_record(path, names):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(names):
        raise ProfileError(f"{path} holds {data.shape} values, not {len(names)} waveforms")
    return {name: (data[:, 2 * index], data[:, 2 * index + 1]) for index, name in enumerate(names)}


def ports(text):
    line = next((line for line in joined(text) if line.startswith(".subckt ")), "")
    return [word for word in line.split()[2:] if "=" not in word]


def lane_name(levels, level, net):
    """Name of a level's net in the lane: a port takes the name of the parent's net, which is the same here."""
    while level != "lane" and net in ports(levels[level]):
        level = PARENTS[level]
    return f"v({PATHS[level]}{net})"


def pwl_text(t, v):
    """Time-value pairs of a recorded waveform for a B-source pwl(), ten pairs a continuation line."""
    bend = np.abs(np.diff(v, 2)) > KINK
    keep = np.concatenate(([True], bend, [True]))
    pairs, last = [], -1.0
    for time, value in zip(t[keep], v[keep]):
        text = f"{time:.9g}"
        if float(text) > last:
            pairs.append(f"{text}, {value:.5g}")
            last = float(text)
    return ",\n+ ".join(", ".join(pairs[start:start + 10]) for start in range(0, len(pairs), 10))


def profile(source, out, stop_ui, jobs=2, reuse=False, rounds=1):
    """Baseline and one run a group out, from a finished trial lane in source, each rounds times."""
    deck = (source / "lane.sp").read_text()
    stop = stop_ui * UI
    levels = {name: (source / "spice" / f"{name}.sp").read_text() for name in ("tx_serialiser", "tx_driver", "tx_lane")}
    levels["lane"] = deck

    outputs = {}
    for name, level, pattern, listed in GROUPS:
        outputs[name] = group_outputs(levels[level], pattern, listed) if name != "channel" else []
    saved = {lane_name(levels, level, net): (name, net) for name, level, _, _ in GROUPS for net in outputs[name]}
    names = list(saved)

    base_folder = out / "baseline"
    rows = {"baseline": run(base_folder, short_deck(deck, stop, names, "record.txt"), reuse)}
    traces = read_record(base_folder / "record.txt", names)
    by_net = {saved[name]: traces[name] for name in names}

    decks = {}
    for name, level, pattern, _ in GROUPS:
        folder = out / name
        folder.mkdir(parents=True, exist_ok=True)
        if name == "channel":
            # Ideal through connection into the 100 ohm far end: the same DC load.
            text, _ = without_group(deck, pattern, [], None)
            text = text.replace("* recorded stand-ins", "* channel stand-in\nrthroughp txp farp 1\nrthroughn txn farn 1")
        else:
            changed, _ = without_group(levels[level], pattern, outputs[name],
                                       lambda net, name=name: pwl_text(*by_net[(name, net)]))
            if level == "lane":
                text = changed
            else:
                (folder / f"{level}.sp").write_text(changed)
                text = deck.replace(f"{source.resolve()}/spice/{level}.sp", f"{folder.resolve()}/{level}.sp")
        decks[name] = short_deck(text, stop, ["v(farp)"], None)

    # The runs are independent, so they go jobs at a time. Later rounds run
    # the baseline again beside the groups, so that it sees the same load.
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = [{name: pool.submit(run, out / name, text, reuse) for name, text in decks.items()}]
        decks["baseline"] = short_deck(deck, stop, names, "record.txt")
        for count in range(2, rounds + 1):
            found.append({name: pool.submit(run, out / f"round{count}" / name, text, reuse)
                          for name, text in decks.items()})
        results = [{name: future.result() for name, future in round_found.items()} for round_found in found]
    results[0]["baseline"] = rows["baseline"]
    return mean_rows(results)


def mean_rows(results):
    """Each deck's CPU seconds averaged over the rounds, with the first round's counts and the rounds' spread (%)."""
    rows = {}
    for name in results[0]:
        times = [result[name]["cpu_s"] for result in results]
        mean = sum(times) / len(times)
        rows[name] = results[0][name] | {"cpu_s": mean, "spread_pct": 100 * (max(times) - min(times)) / mean,
                                         "commits": sorted({result[name]["commit"] for result in results})}
    return rows


def table(rows, stop_ui, devices):
    """The profile table: each group's devices, the CPU s a bit without it, and the saving as its share of the lane."""
    base = rows["baseline"]
    whole = devices["whole"]
    lines = [("group", "devices", "of the lane (%)", "CPU s a bit out", "saving a bit", "share (%)", "steps",
              "iterations")]
    lines.append(("whole lane", f"{whole}", "100", f"{base['cpu_s'] / stop_ui:.3f}", "", "100", f"{base['steps']}",
                  f"{base['iterations']}"))
    for name, row in rows.items():
        if name == "baseline":
            continue
        saving = base["cpu_s"] - row["cpu_s"]
        lines.append((name, f"{devices[name]}", f"{100 * devices[name] / whole:.1f}", f"{row['cpu_s'] / stop_ui:.3f}",
                      f"{saving / stop_ui:.3f}", f"{100 * saving / base['cpu_s']:.1f}", f"{row['steps']}",
                      f"{row['iterations']}"))
    return simple_table(lines)


def subcircuits(texts):
    """Body lines of every .subckt in the texts, by name."""
    found = {}
    for text in texts:
        for match in re.finditer(r"(?ms)^\.subckt (\S+).*?^\.ends", "\n".join(joined(text))):
            found[match[1]] = match[0].splitlines()[1:-1]
    return found


def devices(lines, cells):
    """BSIM-CMG devices (N lines) in lines, through every subcircuit instance."""
    count = 0
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0][0] in "Nn":
            count += 1
        elif words[0][0] in "Xx":
            _, cell = instance_nodes(line)
            if cell not in cells:
                raise ProfileError(f"{words[0]} is a {cell}, which no netlist defines")
            count += devices(cells[cell], cells)
    return count


def device_counts(deck, levels, cells):
    """Devices of the whole deck and of each group, counted through the netlists."""
    known = subcircuits([cells, *levels.values()])
    top = [line for line in joined(deck) if line.split() and line.split()[0][0] in "Xx"]
    counts = {"whole": devices(top, known)}
    for name, level, pattern, _ in GROUPS:
        if level != "lane" and level not in known:
            raise ProfileError(f"no netlist defines {level}")
        text = deck if level == "lane" else "\n".join(known[level])
        chosen = [line for line in joined(text) if line.split() and re.match(pattern, line.split()[0])]
        counts[name] = devices(chosen, known)
    return counts


def trial_commit(source):
    """Commit of a trial lane, as the profile or make's lane wrapper noted it beside the run."""
    for name in ("commit.txt", "run.txt"):
        path = source / name
        if path.is_file():
            found = re.search(r"(?m)^commit = (\S+)$", path.read_text())
            if found and found[1] != "unknown":
                return found[1]
    raise ProfileError(f"{source} notes no commit of its trial lane")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/lane_profile")
    parser.add_argument("--stop-ui", type=int, default=STOP_UI)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--reuse", action="store_true", help="keep the runs whose deck has not changed")
    parser.add_argument("--rounds", type=int, default=2, help="runs of every deck, whose CPU times are averaged")
    parser.add_argument("--output", default="doc/lane_profile.rst")
    parser.add_argument("--source", default=None, help="a finished trial lane folder, in place of a new trial run")
    args = parser.parse_args()
    out = ROOT / args.out
    source = Path(args.source) if args.source else out / "trial" / "spec" / "lane" / "tt"
    if not args.source:
        # The trial lane's rows are not met (too few bits), so signoff's status says nothing here.
        command = ["signoff", "sim", CONFIG, "lane", "--corner", "tt", "--out", str(out / "trial"),
                   "-D", f"lane_options={TRIAL}"]
        at = commit_label()
        subprocess.run(command, cwd=ROOT, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
        if (source / "figures.txt").is_file():
            (source / "commit.txt").write_text(f"commit = {at}\n")
    if not (source / "figures.txt").is_file():
        raise ProfileError(f"the trial lane left no figures in {source}")
    trial = trial_commit(source)
    deck = (source / "lane.sp").read_text()
    levels = {name: (source / "spice" / f"{name}.sp").read_text() for name in ("tx_serialiser", "tx_driver", "tx_cal", "tx_lane")}
    channel = (source / "channel.sp").read_text()
    counts = device_counts(deck, levels | {"channel": channel}, (source / "cells.spice").read_text())
    rows = profile(source, out, args.stop_ui, args.jobs, args.reuse, args.rounds)
    commits = sorted({commit for row in rows.values() for commit in row["commits"]})
    spread = max(row["spread_pct"] for row in rows.values())
    together = {1: "one at a time", 2: "two at a time"}.get(args.jobs, f"{args.jobs} at a time")
    text = "\n".join([
        ".. Generated by benches/lane_profile.py (make lane-profile). Do not edit by hand.",
        "",
        "Lane cost by device group",
        "-------------------------",
        "",
        f"We ran the trial lane (lane_bench.py {TRIAL},",
        f"transistors, tt, commit {trial}) for {args.stop_ui} UI from power-up in one ngspice process.",
        "Then the same deck ran once for each group with the group taken out and its output nets",
        "driven by the waveforms recorded in the whole run (behavioural currents into 1 ohm, which set",
        "no breakpoints). The channel is replaced by two 1 ohm through connections into the same",
        "far-end load. A group's saving is its cost, and its share is that saving over the whole run's",
        "CPU time. Its input loads go with it, so the groups that drive it get a little cheaper too.",
        "Steps and iterations are those of the run without the group.",
        "",
        f"Every deck ran {args.rounds} times ({together}, commit {', '.join(commits)}), the whole lane",
        "beside the groups after the first round, and the CPU times are the means. The runs shared the",
        f"machine with other benches, and the rounds of one deck differed by up to {spread:.0f}% of its",
        "mean, so a saving below that much of the lane says little about its group.",
        "",
        table(rows, args.stop_ui, counts),
    ])
    (ROOT / args.output).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ProfileError as error:
        print(f"lane profile failed: {error}", file=sys.stderr)
        sys.exit(1)
