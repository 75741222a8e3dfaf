"""Model bench: the corner's driver on the channel, LMS taps, eyes, skew cost and bathtub width."""

import argparse
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from txmodel import channel, model  # noqa: E402

UI = 62.5e-12
STEP = 0.5e-12
NOISE_V = 1e-3
JITTER_S = 0.3e-12


def corner_driver():
    try:
        header, netlist, folder = (os.environ[f"SIGNOFF_{name}"] for name in ("HEADER", "NETLIST", "DIR"))
    except KeyError as missing:
        raise RuntimeError(f"{missing} is not set: give --driver or run this bench through signoff") from None
    from txmodel import driver
    return driver.characterise(header, netlist, Path(folder) / "driver", transient=True)


def plot_training(trace, chosen, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    names = ("pre", "main", "post")
    final = chosen["taps"]
    for column, name in enumerate(names):
        line, = axes.plot(trace[:, column], linewidth=1, label=f"w_{name}")
        axes.axhline(final[column], color=line.get_color(), linestyle=":", linewidth=1)
    axes.set_xlabel("iteration (bits)")
    axes.set_ylabel("tap weight")
    axes.set_title(f"LMS training at {corner}: pre {chosen['pre']}, post {chosen['post']} (dotted: code weights)")
    axes.title.set_fontsize(9)
    axes.grid(alpha=0.3)
    axes.legend(loc="center right", fontsize=8)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--driver", help="driver dict as JSON, instead of the corner's driver bench")
    parser.add_argument("--plot", action="store_true", help="write doc/img/training.png")
    args = parser.parse_args()

    found = json.loads(Path(args.driver).read_text()) if args.driver else corner_driver()

    _, pulse = model.pulse_response(found, channel.diff_abcd, ui=UI, dt=STEP)
    chosen = model.lms_codes(pulse, found, UI, dt=STEP)
    taps = chosen["taps"]
    optimised = model.model_eye(pulse, taps, UI, STEP)
    off = model.model_eye(pulse, (0.0, 1.0, 0.0), UI, STEP)
    skew_loss = model.skew_eye_loss(pulse, taps, UI, STEP)
    width = model.bathtub_width(pulse, taps, 1e-12, NOISE_V, JITTER_S, ui=UI, dt=STEP)

    if args.plot:
        plot_training(chosen["trace"], chosen, found["corner"], ROOT / "doc" / "img" / "training.png")

    print(f"pre_code = {chosen['pre']}")
    print(f"post_code = {chosen['post']}")
    print(f"eye_height_mv = {optimised['eye_height'] * 1e3:.2f}")
    print(f"eye_width_ui = {optimised['eye_width']:.3f}")
    print(f"eye_height_ffe_off_mv = {off['eye_height'] * 1e3:.2f}")
    print(f"eye_width_ffe_off_ui = {off['eye_width']:.3f}")
    print(f"skew_eye_loss_mv = {skew_loss * 1e3:.2f}")
    print(f"eye_width_1e12_ui = {width:.3f}")
    print(f"bits_simulated = {optimised['bits']}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # noqa: BLE001
        print(f"model bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
