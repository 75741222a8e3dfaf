"""Model bench: the corner's driver on the channel, LMS and exhaustive taps, eyes, skew cost and bathtub width."""

import argparse
import json
import math
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from run_label import commit_label, run_name  # noqa: E402
from txmodel import channel, driver, model  # noqa: E402

UI = 62.5e-12
STEP = 0.5e-12
NOISE_V = 1e-3
JITTER_S = 0.3e-12
PLOT = ROOT / "doc" / "img" / "training.png"


def corner_driver():
    try:
        header, netlist, folder = (os.environ[f"SIGNOFF_{name}"] for name in ("HEADER", "NETLIST", "DIR"))
    except KeyError as missing:
        raise RuntimeError(f"{missing} is not set: give --driver or run this bench through signoff") from None
    folder = Path(folder)
    branches = driver.measure_branches(header, netlist, folder / "branches")
    found = driver.characterise(header, netlist, folder / "driver", transient=True, branches=branches)
    (Path(folder) / "driver.json").write_text(json.dumps(found, indent=1))
    return found, "driver bench run of this corner"


def read_driver(path):
    path = Path(path)
    found = json.loads(path.read_text())
    return found, run_name(path)


def measure(found):
    """Every figure of the bench from one driver dict, in printing order."""
    delays = model.cursor_delays(found)
    _, pulse = model.pulse_response(found, channel.diff_abcd, ui=UI, dt=STEP)

    chosen = model.lms_codes(pulse, found, UI, dt=STEP)
    taps = chosen["taps"]
    trained = model.model_eye(pulse, taps, UI, STEP, delays=delays)
    best = model.best_codes(pulse, found, UI, STEP)
    off = model.model_eye(pulse, (0.0, 1.0, 0.0), UI, STEP, delays=delays)
    skew_loss = model.skew_eye_loss(pulse, taps, UI, STEP, delays=delays)
    width = model.bathtub_width(pulse, taps, 1e-12, NOISE_V, JITTER_S, ui=UI, dt=STEP, delays=delays)

    figures = {
        "pre_code": chosen["pre"],
        "post_code": chosen["post"],
        "eye_height_mv": trained["eye_height"] * 1e3,
        "eye_width_ui": trained["eye_width"],
        "best_pre_code": best["pre"],
        "best_post_code": best["post"],
        "best_eye_height_mv": best["eye"]["eye_height"] * 1e3,
        "best_eye_width_ui": best["eye"]["eye_width"],
        "eye_height_ffe_off_mv": off["eye_height"] * 1e3,
        "eye_width_ffe_off_ui": off["eye_width"],
        "skew_eye_loss_mv": skew_loss * 1e3,
        "eye_width_1e12_ui": width,
        "lms_phase_ps": chosen["phase"] * 1e12,
        "cursor_delay_pre_ps": delays[0] * 1e12,
        "cursor_delay_post_ps": delays[2] * 1e12,
        "bits_simulated": trained["bits"],
    }
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise ValueError(f"figures not finite: {', '.join(bad)}")
    return figures, chosen


def plot_training(chosen, figures, found, source, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    trace = chosen["trace"]
    figure, axes = plt.subplots(figsize=(7.2, 4.0), dpi=100)
    for column, name in enumerate(model.CURSORS):
        line, = axes.plot(trace[:, column], linewidth=1, label=f"w_{name}")
        axes.axhline(chosen["taps"][column], color=line.get_color(), linestyle=":", linewidth=1)
    axes.set_xlabel("iteration (bits)")
    axes.set_ylabel("tap weight")
    axes.set_title(
        f"LMS training (model) at {found['corner']}: pre {figures['pre_code']}, post {figures['post_code']}, "
        f"eye {figures['eye_height_mv']:.1f} mV\n"
        f"benches/model_bench.py, {commit_label()}\ndriver data: {source}", fontsize=8)
    axes.text(0.98, 0.35,
              f"dotted: weights of the chosen codes\n"
              f"sampling phase {figures['lms_phase_ps']:+.0f} ps from the pulse peak\n"
              f"exhaustive search: pre {figures['best_pre_code']}, post {figures['best_post_code']}, "
              f"eye {figures['best_eye_height_mv']:.1f} mV",
              transform=axes.transAxes, ha="right", va="center", fontsize=7)
    axes.grid(alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--driver", help="driver dict as JSON, instead of the corner's driver bench")
    parser.add_argument("--plot", nargs="?", const=str(PLOT), default=None,
                        help=f"write the LMS training plot, by default to {PLOT.relative_to(ROOT)}")
    args = parser.parse_args()

    found, source = read_driver(args.driver) if args.driver else corner_driver()
    model.check_driver(found)
    figures, chosen = measure(found)

    if args.plot:
        plot_training(chosen, figures, found, source, Path(args.plot))

    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.{3 if name.endswith('_ui') else 2}f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


def cpu_seconds():
    """CPU time of this process and of its finished ngspice runs, user and system."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # noqa: BLE001
        print(f"model bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
