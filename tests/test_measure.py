from pathlib import Path

import numpy as np
import pytest

from txmodel.measure import align_bits, decide, energy_per_bit, eye, read_wrdata, resample
from txmodel.prbs import prbs7


def near(expected, rel=1e-9):
    # pytest.approx alone allows 1e-12 absolute, more than a whole picosecond
    # or femtojoule figure, so the tolerance here is relative only.
    return pytest.approx(expected, rel=rel, abs=0)

CASES = Path(__file__).parent / "cases"
UI = 62.5e-12
AMPLITUDE = 0.1
T0 = 0.4e-9


def nrz(levels, edge, shifts=None, t0=T0, step=0.25e-12, seed=1):
    """Waveform holding levels[k] in UI k from t0, with raised-cosine edges.

    The edge between UI k-1 and UI k crosses its midpoint at t0 + k UI +
    shifts[k]. The time grid is uneven, as ngspice's is.
    """
    levels = np.asarray(levels, dtype=float)
    shifts = np.zeros(levels.size) if shifts is None else np.asarray(shifts, dtype=float)
    rng = np.random.default_rng(seed)
    span = t0 + (levels.size + 1) * UI
    t = np.cumsum(rng.uniform(0.5, 1.5, int(span / step) + 10) * step)
    t = np.concatenate(([0.0], t[t < span]))

    v = np.full(t.size, levels[0])
    for k in range(1, levels.size):
        change = levels[k] - levels[k - 1]
        if change == 0:
            continue
        tau = np.clip((t - (t0 + k * UI + shifts[k])) / edge, -0.5, 0.5)
        v += change * 0.5 * (1 + np.sin(np.pi * tau))
    return t, v


def polar(bits):
    return AMPLITUDE * (2.0 * np.asarray(bits) - 1)


BITS = prbs7(127)
COUNT = BITS.size - 1
STOP = T0 + COUNT * UI


# read_wrdata

def test_read_wrdata_rc_step_from_ngspice():
    t, (source, output) = read_wrdata(CASES / "wrdata_rc_step.txt", 2)
    assert t.size == source.size == output.size == 114
    assert t[0] == 0 and t[-1] == near(500e-12)
    assert np.all(source[t < 100e-12] == 0)
    assert source[-1] == near(0.7)

    # 1k and 100f behind a ramp centred on 105 ps.
    expected = 0.7 * (1 - np.exp(-(500e-12 - 105e-12) / 100e-12))
    assert output[-1] == pytest.approx(expected, abs=3e-3)
    assert np.all(output <= source + 1e-12)


def write(tmp_path, text):
    path = tmp_path / "data.txt"
    path.write_text(text)
    return path


GOOD = " 0.0 0.1 0.0 0.2\n 1e-12 0.3 1e-12 0.4\n 2e-12 0.5 2e-12 0.6\n"


def test_read_wrdata_column_order(tmp_path):
    t, (first, second) = read_wrdata(write(tmp_path, GOOD), 2)
    assert t.tolist() == [0, 1e-12, 2e-12]
    assert first.tolist() == [0.1, 0.3, 0.5]
    assert second.tolist() == [0.2, 0.4, 0.6]


@pytest.mark.parametrize("text", [
    "",
    " 0.0 0.1 0.0 0.2\n",
    GOOD + " 3e-12 0.7 3e-12\n",
    GOOD.replace("0.4", "0.4x"),
    GOOD.replace("0.4", "nan"),
    GOOD.replace("2e-12 0.5 2e-12", "0.5e-12 0.5 0.5e-12"),
    GOOD.replace("1e-12 0.4", "1.5e-12 0.4"),
    "t v(a) t v(b)\n" + GOOD,
])
def test_read_wrdata_garbled_raises(tmp_path, text):
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path, text), 2)


@pytest.mark.parametrize("count", [1, 3])
def test_read_wrdata_wrong_count_raises(count):
    with pytest.raises(ValueError):
        read_wrdata(CASES / "wrdata_rc_step.txt", count)


def test_read_wrdata_missing_file_raises(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "absent.txt", 2)


# resample

def test_resample_uneven_grid():
    rng = np.random.default_rng(3)
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(0.1e-12, 0.9e-12, 4000))))
    grid, line = resample(t, 2.0 + 3e10 * t, 0.5e-12)
    assert np.allclose(np.diff(grid), 0.5e-12)
    assert grid[0] == 0 and t[-1] - 0.5e-12 < grid[-1] <= t[-1]
    assert np.allclose(line, 2.0 + 3e10 * grid)

    _, wave = resample(t, np.sin(2 * np.pi * 8e9 * t), 0.5e-12)
    assert np.max(np.abs(wave - np.sin(2 * np.pi * 8e9 * grid))) < 2e-3


def test_resample_keeps_the_last_whole_step():
    grid, values = resample([0.0, 1e-12, 3e-12], [0.0, 1.0, 3.0], 1e-12)
    assert grid.tolist() == near([0, 1e-12, 2e-12, 3e-12])
    assert values.tolist() == near([0, 1, 2, 3])


@pytest.mark.parametrize("t, v, dt", [
    ([0.0, 2e-12, 1e-12], [0, 1, 2], 1e-12),
    ([0.0, 1e-12], [0, 1, 2], 1e-12),
    ([0.0, 1e-12], [0, 1], 0.0),
    ([0.0, 1e-12], [0, 1], -1e-12),
])
def test_resample_bad_input_raises(t, v, dt):
    with pytest.raises(ValueError):
        resample(t, v, dt)


# align_bits

SQUARE = np.array([1, 1, 0, 0] * 25)


def square_at_latency_one(flips):
    # Period 4, so latencies 1 and 5 both line up. Flips at 1 to 4 are seen
    # only at latency 1 and flips at 101 to 104 only at latency 5.
    decided = np.concatenate(([0], np.tile([1, 1, 0, 0], 27)))[:106]
    decided[flips] ^= 1
    return decided


def test_align_bits_finds_a_shifted_copy():
    sent = prbs7(127)
    decided = np.concatenate((np.ones(9, dtype=np.uint8), sent, np.zeros(20, dtype=np.uint8)))
    decided[[20, 70]] ^= 1
    assert align_bits(sent, decided, 20) == (9, 2, 127)


@pytest.mark.parametrize("flips, expected", [
    ([1, 2, 101], (5, 1, 100)),
    ([1, 101, 102, 103], (1, 1, 100)),
    ([], (1, 0, 100)),
])
def test_align_bits_fewest_errors_in_both_orders(flips, expected):
    assert align_bits(SQUARE, square_at_latency_one(flips), 5) == expected


def test_align_bits_inverted_copy_is_all_errors():
    sent = prbs7(127)
    assert align_bits(sent, np.concatenate(([0, 0], 1 - sent)), 2, count=100)[1] > 30


def test_align_bits_too_few_decided_raises():
    sent = prbs7(127)
    with pytest.raises(ValueError, match="decided bits"):
        align_bits(sent, np.concatenate(([0, 0, 0], sent[:-1])), 3)
    with pytest.raises(ValueError):
        align_bits(sent, sent, 0, count=200)


# eye

def test_eye_clean_nrz():
    t, v = nrz(polar(BITS), 0.4 * UI)
    result = eye(t, v, UI, T0, STOP, bits=BITS)
    assert result["eye_height"] == pytest.approx(2 * AMPLITUDE, rel=1e-3)
    assert result["eye_width"] == pytest.approx(1.0, abs=0.01)
    assert result["best_phase"] == pytest.approx(UI / 2, abs=0.01 * UI)
    assert result["opening"].shape == result["phases"].shape

    # Halfway up a rising edge the opening is 2A sin(pi phase / edge).
    index = np.argmin(np.abs(result["phases"] - 0.1 * UI))
    phase = result["phases"][index]
    assert result["opening"][index] == near(
        2 * AMPLITUDE * np.sin(np.pi * phase / (0.4 * UI)), rel=0.02)


def test_eye_symmetric_jitter_narrows_the_eye():
    shifts = np.random.default_rng(7).choice([-0.15, 0.15], BITS.size) * UI
    t, v = nrz(polar(BITS), 0.3 * UI, shifts)
    result = eye(t, v, UI, T0, STOP, bits=BITS)
    assert result["eye_width"] == pytest.approx(0.7, abs=0.002)
    assert result["eye_height"] == pytest.approx(2 * AMPLITUDE, rel=1e-3)
    assert result["best_phase"] == pytest.approx(UI / 2, abs=0.01 * UI)


@pytest.mark.parametrize("choices, centre", [
    ([0.0, 0.15], (1 + 0.15) / 2),
    ([-0.15, 0.0], (1 - 0.15) / 2),
])
def test_eye_late_or_early_edges_move_the_best_phase(choices, centre):
    shifts = np.random.default_rng(11).choice(choices, BITS.size) * UI
    t, v = nrz(polar(BITS), 0.3 * UI, shifts)
    result = eye(t, v, UI, T0, STOP, bits=BITS)
    assert result["eye_width"] == pytest.approx(0.85, abs=0.002)
    assert result["best_phase"] == pytest.approx(centre * UI, abs=0.01 * UI)


def test_eye_isi_closes_the_height():
    alpha = 0.2
    signs = 2.0 * BITS - 1
    levels = AMPLITUDE * (signs - alpha * np.roll(signs, 1))
    t, v = nrz(levels, 0.4 * UI)
    result = eye(t, v, UI, T0, STOP, bits=BITS)
    assert result["eye_height"] == pytest.approx(2 * AMPLITUDE * (1 - alpha), rel=1e-3)
    assert 0.6 < result["eye_width"] < 1.0


@pytest.mark.parametrize("bit, change, height", [
    (1, -0.03, 2 * AMPLITUDE - 0.03),
    (0, +0.05, 2 * AMPLITUDE - 0.05),
])
def test_eye_worst_one_or_worst_zero(bit, change, height):
    levels = polar(BITS)
    slot = int(np.flatnonzero(BITS[40:] == bit)[0]) + 40
    levels[slot] += change
    t, v = nrz(levels, 0.4 * UI)
    assert eye(t, v, UI, T0, STOP, bits=BITS)["eye_height"] == pytest.approx(height, rel=1e-3)


@pytest.mark.parametrize("notch, width, centre", [
    (0.3, 0.692, (0.34 + 0.8) / 2),
    (0.7, 0.692, (0.2 + 0.66) / 2),
])
def test_eye_widest_of_two_openings(notch, width, centre):
    # A 0.25 V notch of 0.04 UI half-width on one bit closes the eye for
    # 0.016 UI around it, which leaves two spans of unequal width.
    t, v = nrz(polar(BITS), 0.4 * UI)
    slot = int(np.flatnonzero(BITS[60:] == 1)[0]) + 60
    distance = np.abs(t - (T0 + (slot + notch) * UI)) / (0.04 * UI)
    v = v - 0.25 * np.clip(1 - distance, 0, None)
    result = eye(t, v, UI, T0, STOP, bits=BITS)
    assert result["eye_width"] == pytest.approx(width, abs=0.002)
    assert result["best_phase"] == pytest.approx(centre * UI, abs=0.01 * UI)
    assert result["eye_height"] == pytest.approx(2 * AMPLITUDE, rel=1e-3)


def test_eye_phase_is_measured_from_t_start():
    t, v = nrz(polar(BITS), 0.4 * UI, t0=T0 + 0.1 * UI)
    result = eye(t, v, UI, T0, STOP, bits=BITS)
    assert result["best_phase"] == pytest.approx(0.6 * UI, abs=0.01 * UI)
    assert result["eye_width"] == pytest.approx(0.9, abs=0.002)


def test_eye_without_bits_matches_with_bits():
    alpha = 0.2
    signs = 2.0 * BITS - 1
    t, v = nrz(AMPLITUDE * (signs - alpha * np.roll(signs, 1)) + 0.09, 0.4 * UI)
    known = eye(t, v, UI, T0, STOP, bits=BITS)
    found = eye(t, v, UI, T0, STOP, threshold=0.09)
    assert found["eye_height"] == near(known["eye_height"])
    assert found["eye_width"] == near(known["eye_width"])
    assert found["best_phase"] == near(known["best_phase"])


def test_eye_wrong_bits_close_the_eye():
    t, v = nrz(polar(BITS), 0.4 * UI)
    assert eye(t, v, UI, T0, STOP, bits=np.roll(BITS, 1))["eye_height"] < -AMPLITUDE
    inverted = eye(t, v, UI, T0, STOP, bits=1 - BITS)
    assert inverted["eye_height"] == pytest.approx(-2 * AMPLITUDE, rel=1e-3)
    assert inverted["eye_width"] == 0


def test_eye_bad_input_raises():
    t, v = nrz(polar(BITS), 0.4 * UI)
    with pytest.raises(ValueError):
        eye(t, v, UI, T0, t[-1] + 4 * UI, bits=BITS)
    with pytest.raises(ValueError):
        eye(t, v, UI, T0, STOP, bits=np.full(BITS.size, 1))
    with pytest.raises(ValueError):
        eye(t, v, UI, T0, STOP, bits=BITS * 2)
    with pytest.raises(ValueError):
        eye(t, np.full(t.size, AMPLITUDE), UI, T0, STOP)


# decide

def test_decide_recovers_the_bits():
    t, v = nrz(polar(BITS), 0.4 * UI)
    assert np.array_equal(decide(t, v, UI, T0, 0.5 * UI, COUNT), BITS[:COUNT])
    assert np.array_equal(decide(t, -v, UI, T0, 0.5 * UI, COUNT), 1 - BITS[:COUNT])
    assert np.array_equal(decide(t, v, UI, T0, 1.5 * UI, 100), BITS[1:101])


def test_decide_uses_the_threshold():
    t, v = nrz(0.7 * BITS, 0.4 * UI)
    assert np.array_equal(decide(t, v, UI, T0, 0.5 * UI, COUNT, threshold=0.35), BITS[:COUNT])
    assert decide(t, v, UI, T0, 0.5 * UI, COUNT, threshold=0.8).sum() == 0


def test_decide_outside_the_data_raises():
    t, v = nrz(polar(BITS), 0.4 * UI)
    with pytest.raises(ValueError):
        decide(t, v, UI, T0, 0.5 * UI, BITS.size + 5)
    with pytest.raises(ValueError):
        decide(t, v, UI, -UI, 0.5 * UI, 4)


# energy_per_bit

def test_energy_constant_current():
    t = np.linspace(0, 2e-9, 301)
    current = np.full(t.size, -2e-3)
    assert energy_per_bit(t, current, 0.7, 0.5e-9, 1.5e-9, 16) == near(0.7 * 2e-3 * 1e-9 / 16)
    assert energy_per_bit(t, current, 0.7, 0.5e-9, 1.5e-9, np.zeros(16)) == near(87.5e-15)


def test_energy_charge_pulses():
    # One triangle of 4 mA peak and 20 ps base in every UI, 40 fC each.
    corners = []
    for k in range(32):
        start = k * UI + 10e-12
        corners += [(k * UI, 0.0), (start, 0.0), (start + 10e-12, -4e-3), (start + 20e-12, 0.0)]
    t, current = np.array(corners).T
    per_bit = energy_per_bit(t, current, 0.665, 0.0, 30 * UI, 30)
    assert per_bit == near(0.665 * 40e-15)


def test_energy_window_between_samples():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    current = -(1e-3 + 1e6 * t)
    start, stop = 0.3e-9, 2.6e-9
    charge = 1e-3 * (stop - start) + 0.5e6 * (stop ** 2 - start ** 2)
    assert energy_per_bit(t, current, 0.7, start, stop, 1) == near(0.7 * charge)


def test_energy_bad_input_raises():
    t = np.linspace(0, 2e-9, 301)
    with pytest.raises(ValueError):
        energy_per_bit(t, np.full(t.size, 2e-3), 0.7, 0.5e-9, 1.5e-9, 16)
    with pytest.raises(ValueError):
        energy_per_bit(t, np.full(t.size, -2e-3), 0.7, 0.5e-9, 2.5e-9, 16)
    with pytest.raises(ValueError):
        energy_per_bit(t, np.full(t.size, -2e-3), 0.7, 1.5e-9, 0.5e-9, 16)
    with pytest.raises(ValueError):
        energy_per_bit(t, np.full(t.size, -2e-3), 0.7, 0.5e-9, 1.5e-9, 0)
