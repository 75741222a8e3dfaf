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
