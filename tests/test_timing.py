import numpy as np
import pytest

from txmodel import timing


def ramp_wave(edges, step=0.5e-12, span=400e-12, ramp=10e-12):
    """A 0 to 1 V wave with linear 10 ps ramps centred on the given (time, rising) edges."""
    time = np.arange(0.0, span, step)
    wave = np.zeros_like(time) if edges[0][1] else np.ones_like(time)
    for t, rising in edges:
        part = np.clip((time - (t - ramp / 2)) / ramp, 0.0, 1.0)
        wave = np.where(time >= t - ramp / 2, part if rising else 1.0 - part, wave)
    return time, wave


def test_crossings_known_times():
    time, wave = ramp_wave([(100e-12, True), (230e-12, False), (310e-12, True)])
    assert timing.crossings(time, wave, 0.5, "rise") == pytest.approx([100e-12, 310e-12], abs=1e-15)
    assert timing.crossings(time, wave, 0.5, "fall") == pytest.approx([230e-12], abs=1e-15)
    assert timing.crossings(time, wave, 0.5) == pytest.approx([100e-12, 230e-12, 310e-12], abs=1e-15)


def test_crossings_level_moves_time():
    time, wave = ramp_wave([(100e-12, True), (230e-12, False)])
    # At 0.75 V the rising edge is 2.5 ps late and the falling edge 2.5 ps early
    assert timing.crossings(time, wave, 0.75, "rise")[0] == pytest.approx(102.5e-12, abs=1e-15)
    assert timing.crossings(time, wave, 0.75, "fall")[0] == pytest.approx(227.5e-12, abs=1e-15)


def test_crossings_rejects_unknown_edge():
    time, wave = ramp_wave([(100e-12, True)])
    with pytest.raises(ValueError):
        timing.crossings(time, wave, 0.5, "up")


def test_margins_unequal_both_orders():
    edges = [100e-12, 300e-12]
    setups, holds = timing.capture_margins(edges, [70e-12, 140e-12, 290e-12, 330e-12])
    assert [m for m, _ in setups] == pytest.approx([30e-12, 10e-12])
    assert [m for m, _ in holds] == pytest.approx([40e-12, 30e-12])
    assert timing.worst(m for m, _ in setups) == pytest.approx(10e-12)
    assert timing.worst(m for m, _ in holds) == pytest.approx(30e-12)

    setups, holds = timing.capture_margins(edges, [90e-12, 115e-12, 250e-12, 360e-12])
    assert timing.worst(m for m, _ in setups) == pytest.approx(10e-12)
    assert timing.worst(m for m, _ in holds) == pytest.approx(15e-12)
    assert [k for _, k in holds] == [1, 3]


def test_margins_subtract_setup_and_hold():
    setups, holds = timing.capture_margins([100e-12], [60e-12, 180e-12], setup=5e-12, hold=3e-12)
    assert setups[0][0] == pytest.approx(35e-12)
    assert holds[0][0] == pytest.approx(77e-12)


def test_margins_reject_unordered_changes():
    with pytest.raises(ValueError):
        timing.capture_margins([100e-12], [180e-12, 60e-12])


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        timing.worst([])


def test_cause_labels_by_preceding_edge():
    labels = timing.cause([50e-12, 120e-12, 260e-12, 400e-12], [100e-12, 350e-12], [225e-12])
    assert labels == [None, "rise", "fall", "rise"]


def test_logic_at():
    time, wave = ramp_wave([(100e-12, True), (230e-12, False)])
    assert list(timing.logic_at(time, wave, [50e-12, 150e-12, 300e-12], 0.5)) == [0, 1, 0]


def write_table(path, text):
    path.write_text(text)
    return path


def test_read_table(tmp_path):
    path = write_table(tmp_path / "w.txt", " time v(a) v(b)\n 0 0.1 0.7\n 1e-12 0.2 0.6\n 2e-12 0.3 0.5\n")
    time, waves = timing.read_table(path, ["v(b)", "v(a)"])
    assert time == pytest.approx([0, 1e-12, 2e-12])
    assert waves["v(a)"] == pytest.approx([0.1, 0.2, 0.3])
    assert waves["v(b)"] == pytest.approx([0.7, 0.6, 0.5])


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n",
    " time v(b)\n 0 0.1\n 1e-12 0.2\n 2e-12 0.3\n",
    " time v(a)\n 0 0.1\n 1e-12 nope\n 2e-12 0.3\n",
    " time v(a)\n 0 0.1\n 1e-12 0.2 0.4\n 2e-12 0.3\n",
    " time v(a)\n 0 0.1\n 2e-12 0.2\n 1e-12 0.3\n",
    " time v(a)\n 0 0.1\n 1e-12 nan\n 2e-12 0.3\n",
])
def test_read_table_rejects_bad_input(tmp_path, text):
    path = write_table(tmp_path / "w.txt", text)
    with pytest.raises(ValueError):
        timing.read_table(path, ["v(a)"])


def test_read_table_missing_file(tmp_path):
    with pytest.raises(ValueError):
        timing.read_table(tmp_path / "absent.txt", ["v(a)"])


UI = 62.5e-12


def clock_set(span=800e-12, step=0.25e-12, edge=10e-12):
    time = np.arange(0.0, span, step)
    clocks = []
    for phase in range(4):
        rises = np.arange(phase * UI + 20e-12, span, 4 * UI)
        wave = np.zeros_like(time)
        for rise in rises:
            wave += np.clip((time - rise + edge / 2) / edge, 0, 1) - np.clip((time - rise - 2 * UI + edge / 2) / edge, 0, 1)
        clocks.append(wave)
    return time, clocks


def gate_at(time, delay, edge=10e-12):
    """A gate that toggles every other UI, delay after the clock edges at 20 ps + k UI."""
    wave = np.zeros_like(time)
    level = 0
    for index, edge_time in enumerate(np.arange(20e-12 + delay, time[-1] - UI, 2 * UI)):
        step = np.clip((time - edge_time + edge / 2) / edge, 0, 1)
        wave = wave + (step if index % 2 == 0 else -step)
    return wave


def test_switch_phase_known_delay():
    time, clocks = clock_set()
    phases = timing.switch_phases(time, clocks, {"main": gate_at(time, 20e-12)}, 0.5, UI)
    assert phases["main"] == pytest.approx(20e-12, rel=0.02, abs=0)


def test_switch_phase_wraps_past_one_ui():
    time, clocks = clock_set()
    phases = timing.switch_phases(time, clocks, {"slow": gate_at(time, 70e-12)}, 0.5, UI)
    assert phases["slow"] == pytest.approx(7.5e-12, rel=0.05, abs=0)


def test_circular_spread_across_the_wrap_in_both_orders():
    assert timing.circular_spread([60e-12, 2e-12], UI) == pytest.approx(4.5e-12, rel=1e-9, abs=0)
    assert timing.circular_spread([2e-12, 60e-12], UI) == pytest.approx(4.5e-12, rel=1e-9, abs=0)
    assert timing.circular_spread([10e-12, 30e-12, 20e-12], UI) == pytest.approx(20e-12, rel=1e-9, abs=0)


def test_switch_phase_needs_clocks_and_switching():
    time, clocks = clock_set()
    with pytest.raises(ValueError):
        timing.switch_phases(time, clocks, {"flat": np.zeros_like(time)}, 0.5, UI)
    with pytest.raises(ValueError):
        timing.switch_phases(time, [np.zeros_like(time)] * 4, {"main": gate_at(time, 20e-12)}, 0.5, UI)
    with pytest.raises(ValueError):
        timing.circular_spread([1e-12], UI)


def test_glitches_clean_runt_and_narrow_pulse():
    time = np.arange(0.0, 1e-9, 0.25e-12)
    clean = gate_at(time, 0.0)
    assert timing.glitches(time, clean, 0.3, 0.7, UI / 2, 0.0, time[-1]) == 0

    runt = clean.copy()
    runt += 0.5 * np.exp(-((time - 457e-12) / 5e-12) ** 2) * (clean < 0.1)
    assert timing.glitches(time, runt, 0.3, 0.7, UI / 2, 0.0, time[-1]) == 1
    assert timing.glitches(time, runt, 0.3, 0.7, UI / 2, 500e-12, time[-1]) == 0

    narrow = clean + np.clip(1 - np.abs(time - 457e-12) / 12e-12, 0, 1) * (clean < 0.1) * 1.0
    assert timing.glitches(time, narrow, 0.3, 0.7, UI / 2, 0.0, time[-1]) == 1


def test_glitches_reject_bad_input():
    with pytest.raises(ValueError):
        timing.glitches(np.arange(3.0), np.zeros(4), 0.3, 0.7, 1.0, 0.0, 2.0)
    with pytest.raises(ValueError):
        timing.glitches(np.arange(3.0), np.array([0, np.nan, 0]), 0.3, 0.7, 1.0, 0.0, 2.0)
    with pytest.raises(ValueError):
        timing.glitches(np.arange(3.0), np.zeros(3), 0.7, 0.3, 1.0, 0.0, 2.0)
