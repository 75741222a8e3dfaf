"""Leg skew at ff_m40 over fixed threshold-mismatch seeds, and its record in doc/leg_skew_seeds.rst."""

import argparse
import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from lane_make import commit, read_figures  # noqa: E402

CONFIG = "signoff/tx16.toml"
CORNER = "ff_m40"
SEEDS = tuple(range(11, 21))
RUNS = ROOT / "build" / "leg_skew_seeds"
OUTPUT = ROOT / "doc" / "leg_skew_seeds.rst"
FIGURES = ("leg_skew_ps", "leg_skew_pre0_post0_ps", "leg_skew_pre6_post47_ps", "leg_skew_wire2x_ps", "cpu_s")
WORKERS = 2
CODE_SETS = 3


def limit(config=ROOT / CONFIG):
    """The leg_skew row's largest value in ps."""
    rows = [row for row in tomllib.loads(Path(config).read_text()).get("spec", []) if row.get("name") == "leg_skew"]
    if len(rows) != 1 or "max" not in rows[0]:
        raise ValueError(f"{config} gives no single leg_skew row with a max")
    return float(rows[0]["max"])


def folder_of(seed, runs=RUNS):
    return Path(runs) / ("nominal" if seed is None else f"seed{seed}")


# Runs

def run_one(seed, runs=RUNS):
    """One signoff sim of the leg_skew bench at CORNER, its output kept beside the run."""
    out = folder_of(seed, runs)
    command = ["signoff", "sim", CONFIG, "leg_skew", "--corner", CORNER, "--out", str(out.relative_to(ROOT))]
    if seed is not None:
        command += ["-D", f"leg_skew_options=--seed {seed}"]
    out.parent.mkdir(parents=True, exist_ok=True)
    log = out.parent / f"{out.name}.log"
    with log.open("w") as handle:
        handle.write("$ " + " ".join(command) + "\n")
        handle.flush()
        done = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
        handle.write(f"exit = {done.returncode}\n")


def run_all(seeds, runs=RUNS, workers=WORKERS):
    def one(seed):
        print(f"leg_skew at {CORNER}, {'no mismatch' if seed is None else f'seed {seed}'}", flush=True)
        run_one(seed, runs)

    with ThreadPoolExecutor(workers) as pool:
        list(pool.map(one, seeds))


# Reading the runs

def seed_figures(text, seed):
    """The figures of one bench run from its command.log text, refused unless the run had this seed.

    signoff exits 1 when a row is missed, so a run is judged by what the
    bench printed, and a run without mismatch must print no seed.
    """
    found = read_figures(text)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"the run printed no {', '.join(missing)}")
    printed = found.get("mismatch_seed")
    if seed is None and printed is not None:
        raise ValueError(f"the run without mismatch printed seed {printed}")
    if seed is not None and printed != str(seed):
        raise ValueError(f"the run of seed {seed} printed seed {printed}")
    figures = {}
    for name in FIGURES:
        try:
            figures[name] = float(found[name])
        except ValueError:
            raise ValueError(f"{name} = {found[name]} is not a number") from None
        if not math.isfinite(figures[name]) or figures[name] < 0:
            raise ValueError(f"{name} = {found[name]} is not a finite figure of at least 0")
    worst = re.findall(r"(?m)^single wire: worst at pre (\d+) post (\d+), gate (\w+)$", text)
    if len(worst) != 1:
        raise ValueError("the run did not name its worst single-wire gate once")
    figures["worst_gate"] = f"{worst[0][2]} at ({worst[0][0]}, {worst[0][1]})"
    methods = re.findall(r"(?m)^\w+ wire, pre \d+ post \d+: start settled by (.+)$", text)
    if len(methods) != CODE_SETS or not set(methods) <= {"source stepping", "transient"}:
        raise ValueError(f"the run did not say how each of its {CODE_SETS} code sets was settled")
    figures["transient_settles"] = methods.count("transient")
    return figures


def read_run(seed, runs=RUNS):
    log = folder_of(seed, runs) / "spec" / "leg_skew" / CORNER / "command.log"
    if not log.is_file():
        raise ValueError(f"no bench output at {log}")
    try:
        return seed_figures(log.read_text(errors="replace"), seed)
    except ValueError as error:
        raise ValueError(f"{log}: {error}") from None


def worst_seed(results):
    """(seed, leg skew) of the largest leg skew; the first seed wins a tie."""
    if not results:
        raise ValueError("no seeds to pick the worst from")
    seed = max(results, key=lambda key: results[key]["leg_skew_ps"])
    return seed, results[seed]["leg_skew_ps"]


# Record

def table(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows[1:]]
    return lines + [rule]


def record(results, nominal, at, bound):
    """The text of doc/leg_skew_seeds.rst."""
    seed, worst = worst_seed(results)
    rows = [("seed", "leg skew (ps)", "at (0, 0)", "at (6, 47)", "worst gate", "doubled wire (ps)",
             "transient settles", "CPU (s)")]
    for key, figures in [(None, nominal)] + sorted(results.items()):
        rows.append(("none" if key is None else str(key), f"{figures['leg_skew_ps']:.3f}",
                     f"{figures['leg_skew_pre0_post0_ps']:.3f}", f"{figures['leg_skew_pre6_post47_ps']:.3f}",
                     figures["worst_gate"], f"{figures['leg_skew_wire2x_ps']:.3f}",
                     f"{figures['transient_settles']} of {CODE_SETS}", f"{figures['cpu_s']:.0f}"))
    total = nominal["cpu_s"] + sum(figures["cpu_s"] for figures in results.values())
    over = sum(figures["leg_skew_ps"] > bound for figures in results.values())
    if worst > bound:
        verdict = (f"Seed {seed} gives {worst:.3f} ps, which exceeds the {bound:g} ps limit of the leg_skew row, "
                   f"and {over} of the {len(results)} seeds exceed it. The leg skew at {CORNER} does not meet the "
                   "specification once threshold mismatch is drawn.")
    else:
        verdict = (f"The worst seed is {seed} at {worst:.3f} ps, {worst - nominal['leg_skew_ps']:+.3f} ps from the "
                   f"run without mismatch and {bound - worst:.3f} ps inside the {bound:g} ps limit of the leg_skew row.")
    text = [
        ".. Generated by benches/leg_skew_seeds.py (make leg-skew-seeds). Do not edit by hand.",
        "",
        "Leg skew over mismatch seeds",
        "============================",
        "",
        f"The leg_skew bench ran on the transistor schematics at {CORNER}, once without mismatch and once",
        f"for each of the seeds {SEEDS[0]} to {SEEDS[-1]} (commit {at.removesuffix('+changes')}"
        f"{' with uncommitted changes' * at.endswith('+changes')}).",
        "A seed draws a threshold shift (delvtrand) for every device of the six cursor muxes and of",
        "tx_driver, each device its own, with a sigma of 25 mV over the square root of its fins. The",
        "kit buffers that drive the clocks and lanes carry none, since they stand in for blocks outside",
        "the bench. Every run simulates three code sets from a settled start, each for one warm-up",
        "period and one measured period of 4 UI, so 24 bits a run, of which 12 are measured. The leg",
        "skew is the worse of codes (0, 0) and (6, 47), and the doubled-wire figure is reported only.",
        "Each code set starts from its DC point, found by source stepping, or by a 2 ns transient",
        "operating point where that fails (transient settles below), which costs about 25 CPU s more.",
        "The CPU seconds are the bench's own on a shared machine.",
        "",
        *table(rows),
        "",
        verdict,
        "",
        f"The {len(results) + 1} runs took {total:.0f} CPU s in all.",
    ]
    return "\n".join(text) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--reuse", action="store_true", help="read the runs already in build/leg_skew_seeds")
    parser.add_argument("--output", default=str(OUTPUT))
    args = parser.parse_args()

    bound = limit()
    started = time.time()
    noted = RUNS / "commit.txt"
    if not args.reuse:
        RUNS.mkdir(parents=True, exist_ok=True)
        noted.write_text(commit() + "\n")
        run_all([None, *SEEDS])
    if not noted.is_file():
        raise ValueError(f"{noted} does not say which commit the runs are of")
    at = noted.read_text().strip()
    nominal = read_run(None)
    results = {seed: read_run(seed) for seed in SEEDS}
    text = record(results, nominal, at, bound)
    Path(args.output).write_text(text)
    print(text)
    print(f"{(time.time() - started) / 60:.1f} min of wall time")
    return 0 if worst_seed(results)[1] <= bound else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, OSError) as error:
        print(f"leg skew seeds failed: {error}", file=sys.stderr)
        sys.exit(1)
