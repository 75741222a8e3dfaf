"""Typical lane for make: signoff sim with its progress on the terminal, then make's status from the lane's own figures."""

import argparse
import math
import re
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/tx16.toml"
PENDING = ROOT / "signoff" / "pending"
PROGRESS_FILE = "progress.txt"
RUN_FILE = "run.txt"
FOLLOW_SECONDS = 30
MIN_BITS = 127
SHOWN = ("bit_errors", "bits_compared", "eye_height_mv", "eye_width_ui", "energy_pj_per_bit",
         "pre_code", "post_code", "step_ps", "cpu_s_per_bit", "bits_simulated", "switch_skew_ps")


def read_figures(text):
    """Lines of the form name = value, values kept as text."""
    return dict(re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", text))


def simple_table(lines):
    """An RST simple table of rows of strings, the first row its header."""
    widths = [max(len(line[column]) for line in lines) for column in range(len(lines[0]))]
    rule = "  ".join("=" * width for width in widths)
    body = ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    return "\n".join([rule, body[0], rule, *body[1:], rule]) + "\n"


def verdict(figures):
    """(passed, reason) from the lane's own figures: no bit errors over 127 compared bits or more."""
    try:
        errors = float(figures["bit_errors"])
        compared = float(figures["bits_compared"])
    except KeyError as missing:
        return False, f"the lane printed no {missing.args[0]}, so it did not run to its end"
    except ValueError:
        return False, "the lane printed a bit count that is not a number"
    if not (math.isfinite(errors) and math.isfinite(compared)) or errors != int(errors) or compared != int(compared):
        return False, f"bit_errors = {figures['bit_errors']} and bits_compared = {figures['bits_compared']} are not whole numbers"
    if compared < MIN_BITS:
        return False, f"only {int(compared)} bits were compared, fewer than {MIN_BITS}"
    if errors != 0:
        return False, f"{int(errors)} bit errors in {int(compared)} bits"
    return True, f"no bit errors in {int(compared)} bits"


def open_rows(lines, pending):
    """Rows that signoff printed as missed or not measured, each with its line in signoff/pending or None."""
    keys = {}
    for line in pending.splitlines():
        words = line.split(maxsplit=1)
        if words and not line.startswith("#"):
            keys[words[0]] = line
    found = []
    for line in lines:
        match = re.match(r"row (\S+), (missed|not measured)\b", line)
        if match:
            found.append((line.strip(), keys.get(f"tx16:spec:{match[1]}")))
    return found


def commit():
    """Short hash of HEAD, marked when tracked files differ from it."""
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    try:
        return git("rev-parse", "--short", "HEAD") + "+changes" * bool(git("status", "--porcelain", "--untracked-files=no"))
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def follow(process, folder, corner, started):
    """Print the bench's progress line at least every FOLLOW_SECONDS until signoff ends."""
    shown = None
    while process.poll() is None:
        time.sleep(1)
        minutes = (time.time() - started) / 60
        due = shown is None or time.time() - shown >= FOLLOW_SECONDS
        if not due:
            continue
        progress = folder / PROGRESS_FILE
        line = None
        if progress.is_file() and progress.stat().st_mtime >= started:
            line = progress.read_text().strip()
        print(f"[{minutes:4.0f} min] {line or f'lane {corner}: signoff is preparing the run'}", flush=True)
        shown = time.time()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=None, help="signoff's output folder (default build/signoff/tx16.sim.lane)")
    parser.add_argument("--options", default="", help="extra options of the lane bench")
    parser.add_argument("--copy", default=None, help="folder that takes the eye plot and the figures")
    args = parser.parse_args()

    out = Path(args.out or "build/signoff/tx16.sim.lane")
    folder = out / "spec" / "lane" / args.corner
    command = ["signoff", "sim", CONFIG, "lane", "--corner", args.corner]
    if args.out:
        command += ["--out", args.out]
    if args.options:
        command += ["-D", f"lane_options={args.options}"]
    print(" ".join(command), flush=True)

    # signoff prints nothing until the run ends, so its lines are passed on as they come.
    at = commit()
    started = time.time()
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    printed = []

    def relay():
        for line in process.stdout:
            printed.append(line)
            print(line, end="", flush=True)

    reader = threading.Thread(target=relay)
    reader.start()
    try:
        follow(process, ROOT / folder, args.corner, started)
    except KeyboardInterrupt:
        process.terminate()
        raise
    reader.join()
    process.wait()

    wall = time.time() - started
    log = ROOT / folder / "command.log"
    fresh = log.is_file() and log.stat().st_mtime >= started
    if fresh:
        (ROOT / folder / RUN_FILE).write_text(f"commit = {at}\nwall_s = {wall:.0f}\ncommand = {' '.join(command)}\n")
    figures = read_figures(log.read_text(errors="replace")) if fresh else {}
    passed, reason = verdict(figures)

    print()
    if fresh:
        print(f"Figures: {folder / 'command.log'}")
        for name in SHOWN:
            if name in figures:
                print(f"  {name} = {figures[name]}")
    else:
        print(f"No figures: {folder / 'command.log'} was not written by this run")
    plot = ROOT / folder / "lane_eye.png"
    if args.copy and fresh and plot.is_file():
        target = ROOT / args.copy
        target.mkdir(parents=True, exist_ok=True)
        shutil.copy(plot, target / f"eye_{args.corner}.png")
        shutil.copy(log, target / f"figures_{args.corner}.txt")
        print(f"Eye plot: {args.copy}/eye_{args.corner}.png (from {folder / 'lane_eye.png'})")
    elif fresh and plot.is_file():
        print(f"Eye plot: {folder / 'lane_eye.png'}")

    rows = open_rows(printed, PENDING.read_text() if PENDING.is_file() else "")
    if rows:
        print("Rows not met in this run (they do not decide make's status):")
        for line, entry in rows:
            print(f"  {line}")
            print(f"    {'open in signoff/pending: ' + entry if entry else 'not in signoff/pending'}")
    if process.returncode != 0:
        print(f"signoff sim exited with {process.returncode}; make's status comes from the lane's own figures.")

    print(f"Lane {args.corner}: {'passed' if passed else 'FAILED'}, {reason}, {wall / 60:.1f} min at {at}.")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
