"""Model eye of the lane's compared bits after an idle start, against the same bits in steady state, by lead-in words."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from lane_make import simple_table  # noqa: E402
from txmodel import channel, measure, model, prbs  # noqa: E402

UI = 62.5e-12
STEP = 0.5e-12
COMPARED = 127
IDLE_UI = 400
RUN_OUT_UI = 40

# The model's usual 40 UI of pulse would cut the channel's tail short of the compared bits.
SPAN_UI = 240

# The far end sits at 0 V differential until the lane's power-up state
# reaches it, 9 UI before the first sent bit.
DRIVEN_UI = 9


def stream(lead_words, driven, idle):
    """Symbols from idle (0), driven power-up bits, lead-in, compared bits and run-out, and the compared part's start."""
    sent = prbs.prbs7(8 * lead_words + COMPARED + RUN_OUT_UI)
    power_up = prbs.prbs7(driven, seed=0x2B) if driven else np.zeros(0, dtype=sent.dtype)
    if idle is None:
        # Whole periods, so that the data before runs on into the sent bits
        before = prbs.prbs7(127 * -(-IDLE_UI // 127))[-IDLE_UI:]
        return 2.0 * np.concatenate((before, power_up, sent)) - 1, IDLE_UI + driven + 8 * lead_words, sent
    symbols = np.concatenate((np.zeros(IDLE_UI), 2.0 * power_up - 1, 2.0 * sent - 1))
    return symbols, IDLE_UI + driven + 8 * lead_words, sent


def far_end(pulse, taps, symbols, delays):
    """Far-end waveform of signed symbols, 0 for an undriven UI, by the model's two-level waveform."""
    ones = np.where(symbols == 0, 1, symbols > 0).astype(np.uint8)
    zeros = np.where(symbols == 0, 0, symbols > 0).astype(np.uint8)
    # The model is linear in the symbols, so the mean of the two fills gives 0 for the idle UIs.
    return 0.5 * (model.waveform(pulse, taps, ones, UI, STEP, delays=delays)
                  + model.waveform(pulse, taps, zeros, UI, STEP, delays=delays))


def compared_eye(pulse, taps, lead_words, driven, delays, idle=True):
    symbols, start, sent = stream(lead_words, driven, True if idle else None)
    v = far_end(pulse, taps, symbols, delays)
    _, _, peak = model.cursors(pulse, UI, STEP)
    t = STEP * np.arange(v.size)
    t_start = (peak + start * model.samples_per_ui(UI, STEP)) * STEP - UI / 2
    bits = sent[8 * lead_words:8 * lead_words + COMPARED]
    return measure.eye(t, v, UI, t_start, t_start + COMPARED * UI, bits=bits)


def study(found, pre, post, words, driven):
    _, pulse = model.pulse_response(found, channel.diff_abcd, ui=UI, dt=STEP, span_ui=SPAN_UI)
    taps = model.tap_weights(pre, post, found)
    delays = model.cursor_delays(found)
    rows = []
    for lead in words:
        steady = compared_eye(pulse, taps, lead, driven, delays, idle=False)
        started = compared_eye(pulse, taps, lead, driven, delays)
        rows.append({"lead_words": lead, "steady_mv": steady["eye_height"] * 1e3, "idle_mv": started["eye_height"] * 1e3,
                     "steady_ui": steady["eye_width"], "idle_ui": started["eye_width"]})
    return rows


def table(rows):
    lines = [("lead-in words", "steady eye (mV)", "from idle (mV)", "change (%)", "steady width (UI)", "from idle (UI)")]
    for row in rows:
        change = 100 * (row["idle_mv"] - row["steady_mv"]) / row["steady_mv"]
        lines.append((f"{row['lead_words']}", f"{row['steady_mv']:.2f}", f"{row['idle_mv']:.2f}", f"{change:+.2f}",
                      f"{row['steady_ui']:.3f}", f"{row['idle_ui']:.3f}"))
    return simple_table(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--driver", required=True, help="driver figures (driver.json of a lane or model bench run)")
    parser.add_argument("--codes", default=None, help="pre,post; LMS on the driver when not given")
    parser.add_argument("--words", default="0,1,2,3", help="lead-in words to try, with commas between them")
    parser.add_argument("--driven", type=int, default=DRIVEN_UI, help="UI of power-up state before the first sent bit")
    args = parser.parse_args()
    found = json.loads(Path(args.driver).read_text())
    if args.codes:
        pre, post = (int(value) for value in args.codes.split(","))
    else:
        _, pulse = model.pulse_response(found, channel.diff_abcd, ui=UI, dt=STEP, span_ui=SPAN_UI)
        chosen = model.lms_codes(pulse, found, UI, dt=STEP)
        pre, post = chosen["pre"], chosen["post"]
    rows = study(found, pre, post, [int(word) for word in args.words.split(",")], args.driven)
    print(f"model, driver {args.driver}, pre {pre}, post {post}, {args.driven} UI driven before the first sent bit, "
          f"{COMPARED} bits compared")
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
