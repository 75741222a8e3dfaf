import json
import sys

import numpy as np
import pytest

from benches import lead_in_study
from txmodel import model, prbs

UI = lead_in_study.UI
STEP = lead_in_study.STEP
STEPS = model.samples_per_ui(UI, STEP)


def short_pulse(tail_mv=0.0):
    """A 100 mV pulse one UI wide, 5 UI into a 300 UI record, with a flat tail of tail_mv after it."""
    t = np.arange(300 * STEPS) * STEP
    p = 0.1 * np.exp(-0.5 * ((t - 5.5 * UI) / (0.2 * UI)) ** 2)
    p[t > 7 * UI] += tail_mv * 1e-3
    return p


def test_idle_symbols_give_no_far_end_and_data_matches_the_model():
    p = short_pulse()
    symbols = np.array([0.0] * 20 + [1, -1, -1, 1] * 5)
    v = lead_in_study.far_end(p, (0.0, 1.0, 0.0), symbols, None)
    bits = (symbols > 0).astype(np.uint8)
    direct = model.waveform(p, (0.0, 1.0, 0.0), np.concatenate((np.ones(20, np.uint8), bits[20:])), UI, STEP)
    assert np.max(np.abs(v[:18 * STEPS])) < 1e-9
    assert np.allclose(v[28 * STEPS:44 * STEPS], direct[28 * STEPS:44 * STEPS], atol=1e-12)


def test_steady_stream_runs_the_prbs_on_into_the_sent_bits():
    symbols, start, sent = lead_in_study.stream(1, 9, None)
    bits = (symbols > 0).astype(np.uint8)
    assert start == lead_in_study.IDLE_UI + 9 + 8
    assert np.array_equal(bits[-sent.size:], sent)
    assert np.array_equal(bits[:lead_in_study.IDLE_UI][-127:], prbs.prbs7(127))
    idle, _, _ = lead_in_study.stream(1, 9, True)
    assert not np.any(idle[:lead_in_study.IDLE_UI]) and np.all(np.abs(idle[lead_in_study.IDLE_UI:]) == 1)


def test_a_pulse_without_a_tail_leaves_the_compared_eye_as_in_steady_state():
    p = short_pulse()
    steady = lead_in_study.compared_eye(p, (0.0, 1.0, 0.0), 1, 9, None, idle=False)
    started = lead_in_study.compared_eye(p, (0.0, 1.0, 0.0), 1, 9, None)
    assert steady["eye_height"] == pytest.approx(0.2, abs=2e-3)
    assert started["eye_height"] == pytest.approx(steady["eye_height"], abs=1e-9)


def test_a_long_tail_moves_the_eye_and_more_lead_in_moves_it_less():
    p = short_pulse(tail_mv=0.1)
    moved = []
    for lead in (1, 3):
        steady = lead_in_study.compared_eye(p, (0.0, 1.0, 0.0), lead, 9, None, idle=False)
        started = lead_in_study.compared_eye(p, (0.0, 1.0, 0.0), lead, 9, None)
        moved.append(abs(started["eye_height"] - steady["eye_height"]))
    assert moved[0] > 1e-4 and moved[1] < moved[0]


def test_table_gives_the_change_with_its_sign_in_either_order():
    rows = [{"lead_words": 1, "steady_mv": 100.0, "idle_mv": 99.0, "steady_ui": 0.8, "idle_ui": 0.79},
            {"lead_words": 2, "steady_mv": 99.0, "idle_mv": 100.0, "steady_ui": 0.79, "idle_ui": 0.8}]
    lines = lead_in_study.table(rows).splitlines()
    assert lines[3].split() == ["1", "100.00", "99.00", "-1.00", "0.800", "0.790"]
    assert lines[4].split() == ["2", "99.00", "100.00", "+1.01", "0.790", "0.800"]


@pytest.mark.parametrize("text", [None, "{\"z_high\": 50}"])
def test_a_missing_or_incomplete_driver_fails(tmp_path, monkeypatch, text):
    path = tmp_path / "driver.json"
    if text is not None:
        path.write_text(text)
    monkeypatch.setattr(sys, "argv", ["lead_in_study.py", "--driver", str(path), "--codes", "2,32"])
    with pytest.raises((OSError, ValueError, KeyError, json.JSONDecodeError)):
        lead_in_study.main()
