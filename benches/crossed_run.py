"""Block benches at the crossed corners, two at a time, and the table of their figures."""

import argparse
import re
import shutil
import subprocess
import sys
import threading
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "corners" / "tx16_crossed.toml"
PROJECT = ROOT / "signoff" / "tx16.toml"
LIMITS = ROOT / "signoff" / "tx16.limits.toml"
RUNS = ROOT / "build" / "crossed" / "runs"
TABLE = ROOT / "doc" / "crossed_corners_table.rst"

SKIPPED = {
    "channel": "the channel is a bench model that no corner changes",
    "logic": "the logic bench runs on the model and simulates no transistor corner",
}

# Longest first, so that the two workers finish together
ORDER = ("leg_skew", "driver", "model", "retime", "mismatch", "comparator", "tx_cal", "replica", "mux4", "leg_dec")

FIGURES = re.compile(r"^(\w+) (\w+): (.*)$")
ROW = re.compile(r"^row (\w+), ([^:]+): (\S+) .*\bat (\w+)$")
UNMEASURED = re.compile(r"^row (\w+), not measured: ")
EXIT = re.compile(r"^exit = (-?\d+)$")


# Benches and corners

def crossed_corners(config=CONFIG):
    corners = tomllib.loads(Path(config).read_text()).get("corner", [])
    if not corners:
        raise ValueError(f"{config} defines no corner")
    return [corner["name"] for corner in corners]


def block_benches(project=PROJECT):
    """Bench names of the project that run at a corner, whole lanes and corner-free benches left out."""
    names = [bench["name"] for bench in tomllib.loads(Path(project).read_text())["bench"]]
    chosen = [name for name in names if name not in SKIPPED and not name.startswith("lane")]
    return sorted(chosen, key=lambda name: ORDER.index(name) if name in ORDER else len(ORDER))


def rows(limits=LIMITS, project=PROJECT):
    """Every spec row of the locked and the project file, in file order."""
    found = []
    for path in (limits, project):
        found += tomllib.loads(Path(path).read_text()).get("spec", [])
    return found


# Runs

def run_one(bench, corner, config=CONFIG, runs=RUNS):
    folder = runs / bench
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / f"{corner}.log"
    command = ["signoff", "sim", str(Path(config).relative_to(ROOT)), bench, "--corner", corner]
    with log.open("w") as handle:
        handle.write("$ " + " ".join(command) + "\n")
        handle.flush()
        done = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
        handle.write(f"exit = {done.returncode}\n")

    # Each signoff sim of a bench empties its folder, so the run is copied out first.
    work = ROOT / "build" / "signoff" / f"{Path(config).stem}.sim.{bench}" / "spec" / bench / corner
    kept = folder / corner
    shutil.rmtree(kept, ignore_errors=True)
    if work.is_dir():
        shutil.copytree(work, kept)
    return done.returncode


def finished(bench, corner):
    """A stored run that printed its figures, whatever its exit: signoff exits 1 for any row not measured."""
    log = RUNS / bench / f"{corner}.log"
    return log.is_file() and read_log(log, bench, corner)["status"] == "ran"


def run_all(benches, corners, reuse, workers=2):
    """Each worker takes a whole bench, so that no bench runs at two corners at once."""
    pending = list(benches)
    lock = threading.Lock()

    def worker():
        while True:
            with lock:
                if not pending:
                    return
                bench = pending.pop(0)
            for corner in corners:
                if reuse and finished(bench, corner):
                    continue
                print(f"{bench} at {corner}", flush=True)
                run_one(bench, corner)

    threads = [threading.Thread(target=worker) for _ in range(workers)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()


# Reading the logs

def read_log(path, bench, corner):
    """Figures, signoff's row lines and the exit of one bench's run at one corner.

    A log without its exit line gives status "unfinished", and one that
    printed no figure line of the bench gives "failed", with signoff's
    words on the bench's failure as message. signoff exits 1 for
    a row that a bench leaves unmeasured, so the exit alone fails no run.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such log")
    figures, verdicts, status, message = {}, {}, None, None
    for line in path.read_text().splitlines():
        if match := EXIT.match(line):
            status = match.group(1)
        elif match := UNMEASURED.match(line):
            verdicts[match.group(1)] = {"verdict": "not measured", "value": None, "corner": corner}
        elif match := ROW.match(line):
            name, verdict, value, corner = match.groups()
            verdicts[name] = {"verdict": verdict, "value": value, "corner": corner}
        elif (match := FIGURES.match(line)) and match.group(1, 2) == (bench, corner):
            # signoff shortens a long figure line to its first figures and "and N more"
            pairs = re.sub(r" and \d+ more$", "", match.group(3)).split(", ")
            named = [re.fullmatch(r"(\w+)=(\S+)", pair) for pair in pairs]
            if not any(named):
                message = match.group(3)
                continue
            if not all(named):
                raise ValueError(f"{path}: unreadable figure line {match.group(3)[:80]!r}")
            for found in named:
                figures[found.group(1)] = float(found.group(2))
    if status is None:
        state = "unfinished"
    else:
        state = "ran" if figures else "failed"
    return {"figures": figures, "verdicts": verdicts, "status": state, "exit": status, "message": message}


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    if row.get("stretch"):
        return f"reported ({row.get('unit', '')})"
    return " and ".join(parts) + f" {row.get('unit', '')}".rstrip()


def locked_corners(row):
    return ", ".join(row["corners"]) if "corners" in row else "every"


def cell(run, row, corner):
    if run is None:
        return "not run"
    bench, figure = row["figure"].split(".", 1)
    verdict = run["verdicts"].get(row["name"])
    if verdict and verdict["corner"] == corner:
        return verdict["verdict"] if verdict["value"] is None else f"{verdict['value']} ({verdict['verdict']})"
    if run["status"] != "ran" and figure not in run["figures"]:
        return "run unfinished" if run["status"] == "unfinished" else "run failed"
    if figure not in run["figures"]:
        return "not printed"
    return f"{run['figures'][figure]:g} (table)"


def table(benches, corners, spec_rows, runs=RUNS):
    """reStructuredText list-table of every row whose figure comes from a bench that ran here."""
    logs = {}
    for bench in benches:
        for corner in corners:
            path = runs / bench / f"{corner}.log"
            logs[bench, corner] = read_log(path, bench, corner) if path.is_file() else None

    lines = [".. Generated by benches/crossed_run.py (make crossed) from the run logs in build/crossed/runs. Do not edit by hand.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - row", "     - limit", "     - locked corners"]
    lines += [f"     - {corner}" for corner in corners]
    for row in spec_rows:
        bench = row["figure"].split(".", 1)[0]
        if bench not in benches:
            continue
        lines += [f"   * - {row['name']}", f"     - {limit_text(row)}", f"     - {locked_corners(row)}"]
        lines += [f"     - {cell(logs[bench, corner], row, corner)}" for corner in corners]

    lines += ["", ".. list-table::", "   :header-rows: 1", "", "   * - figure"]
    lines += [f"     - {corner}" for corner in corners]
    for bench in benches:
        names = []
        for corner in corners:
            run = logs[bench, corner]
            names += [name for name in (run["figures"] if run else {}) if name not in names]
        for name in names:
            lines.append(f"   * - {bench}.{name}")
            for corner in corners:
                run = logs[bench, corner]
                value = run["figures"].get(name) if run else None
                lines.append("     -" if value is None else f"     - {value:g}")

    lines += ["", ".. list-table::", "   :header-rows: 1", "", "   * - bench"]
    lines += [f"     - {corner}" for corner in corners]
    for bench in benches:
        lines.append(f"   * - {bench}")
        for corner in corners:
            run = logs[bench, corner]
            if run is None:
                lines.append("     - not run")
            elif run["exit"] is None:
                lines.append(f"     - {run['status']}")
            else:
                lines.append(f"     - {run['status']} (exit {run['exit']})")
    failed = [(bench, corner, logs[bench, corner]["message"]) for bench in benches for corner in corners
              if logs[bench, corner] and logs[bench, corner]["status"] == "failed"]
    if failed:
        lines += ["", "Runs that printed no figure, in signoff's words:", ""]
        lines += [f"* {bench} at {corner}: {(message or 'no message').replace(f'{ROOT}/', '')}"
                  for bench, corner, message in failed]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--bench", action="append", help="run only this bench (repeatable)")
    parser.add_argument("--reuse", action="store_true", help="keep stored runs that printed their figures")
    parser.add_argument("--workers", type=int, default=2, choices=(1, 2), help="benches at once")
    parser.add_argument("--table-only", action="store_true", help="write the table from the stored logs")
    args = parser.parse_args()

    corners = crossed_corners()
    benches = block_benches()
    chosen = args.bench or benches
    unknown = sorted(set(chosen) - set(benches))
    if unknown:
        raise ValueError(f"no crossed run for {', '.join(unknown)}")
    for name, reason in SKIPPED.items():
        print(f"{name} skipped: {reason}")

    if not args.table_only:
        run_all(chosen, corners, args.reuse, args.workers)
    TABLE.write_text(table(benches, corners, rows()))
    print(f"table written to {TABLE.relative_to(ROOT)}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, OSError) as error:
        print(f"crossed run failed: {error}", file=sys.stderr)
        sys.exit(1)
