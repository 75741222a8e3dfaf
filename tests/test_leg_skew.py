import numpy as np
import pytest

from txmodel import leg_skew

UI = 62.5
LEVEL = 0.35


def square(times, first_edge, delay=0.0, rising_first=True, edge=8.0):
    """A gate that toggles every UI from first_edge + delay, with linear edges."""
    wave = np.zeros_like(times)
    state = 0.0 if rising_first else 0.7
    for k in range(int((times[-1] - first_edge) // UI) + 1):
        at = first_edge + delay + k * UI
        target = 0.7 - state
        ramp = np.clip((times - (at - edge / 2)) / edge, 0.0, 1.0)
        wave = np.where(times >= at - edge / 2, state + (target - state) * ramp, wave if k else state)
        state = target
    return wave


TIMES = np.arange(0.0, 600.0, 0.25)


def edges_of(**delays):
    return {name: leg_skew.switch_times(TIMES, square(TIMES, 100.0, delay), LEVEL, 200.0, 550.0)
            for name, delay in delays.items()}


# crossings

def test_switch_times_interpolates_a_known_ramp():
    times = np.array([0.0, 10.0, 20.0, 30.0])
    wave = np.array([0.0, 0.0, 0.7, 0.7])
    at, rising = leg_skew.switch_times(times, wave, 0.35, 0.0, 30.0)
    assert at == pytest.approx([15.0])
    assert list(rising) == [True]


def test_switch_times_tells_the_direction():
    at, rising = leg_skew.switch_times(TIMES, square(TIMES, 100.0), LEVEL, 0.0, 600.0)
    assert at[:3] == pytest.approx([100.0, 162.5, 225.0], abs=0.01)
    assert list(rising[:3]) == [True, False, True]


def test_switch_times_keeps_the_window():
    at, _ = leg_skew.switch_times(TIMES, square(TIMES, 100.0), LEVEL, 200.0, 300.0)
    assert at == pytest.approx([225.0, 287.5], abs=0.01)


@pytest.mark.parametrize("times, wave", [
    ([0.0, 1.0, 2.0], [0.0, 0.7]),
    ([0.0, 2.0, 1.0], [0.0, 0.7, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 0.7]),
    ([0.0], [0.0]),
])
def test_switch_times_refuses_garbled_input(times, wave):
    with pytest.raises(ValueError):
        leg_skew.switch_times(times, wave, LEVEL, 0.0, 10.0)


# offsets against the main leg

def test_offsets_have_the_known_delays_and_signs():
    edges = edges_of(gp_main_p=0.0, gn_main_p=0.5, gp_post3_p=3.0, gn_pre1_p=-2.0)
    offsets = leg_skew.gate_offsets(edges, ("gp_main_p", "gn_main_p"), UI / 2)
    assert offsets["gp_post3_p"][:, 0] == pytest.approx(3.0, abs=0.02)
    assert offsets["gp_post3_p"][:, 1] == pytest.approx(2.5, abs=0.02)
    assert offsets["gn_pre1_p"][:, 0] == pytest.approx(-2.0, abs=0.02)
    assert offsets["gn_main_p"][:, 0] == pytest.approx(0.5, abs=0.02)


def test_largest_offset_counts_the_mismatch_inside_main():
    edges = edges_of(gp_main_p=0.0, gn_main_p=1.5, gp_post0_p=0.2)
    offsets = leg_skew.gate_offsets(edges, ("gp_main_p", "gn_main_p"), UI / 2)
    skew, gate = leg_skew.largest_offset(offsets)
    assert skew == pytest.approx(1.5, abs=0.02)
    assert gate in ("gp_main_p", "gn_main_p")


@pytest.mark.parametrize("first, second", [(-2.5, 1.0), (1.0, -2.5)])
def test_largest_offset_picks_the_worst_in_both_orders(first, second):
    edges = edges_of(gp_main_p=0.0, gn_main_p=0.0, gp_pre0_p=first, gp_post5_p=second)
    offsets = leg_skew.gate_offsets(edges, ("gp_main_p", "gn_main_p"), UI / 2)
    skew, gate = leg_skew.largest_offset(offsets)
    assert skew == pytest.approx(2.5, abs=0.02)
    assert gate == ("gp_pre0_p" if first == -2.5 else "gp_post5_p")


def test_a_gate_that_never_switches_fails():
    edges = edges_of(gp_main_p=0.0, gn_main_p=0.0)
    edges["gp_lvl0_p"] = leg_skew.switch_times(TIMES, np.zeros_like(TIMES), LEVEL, 200.0, 550.0)
    with pytest.raises(ValueError):
        leg_skew.gate_offsets(edges, ("gp_main_p", "gn_main_p"), UI / 2)


def test_a_gate_that_switches_against_main_fails():
    edges = edges_of(gp_main_p=0.0, gn_main_p=0.0)
    inverted = square(TIMES, 100.0, 0.5, rising_first=False)
    edges["gp_zpu0_p"] = leg_skew.switch_times(TIMES, inverted, LEVEL, 200.0, 550.0)
    with pytest.raises(ValueError, match="against main"):
        leg_skew.gate_offsets(edges, ("gp_main_p", "gn_main_p"), UI / 2)


def test_a_gate_a_whole_ui_late_fails():
    edges = edges_of(gp_main_p=0.0, gn_main_p=0.0, gp_zpu0_p=UI)
    with pytest.raises(ValueError):
        leg_skew.gate_offsets(edges, ("gp_main_p", "gn_main_p"), UI / 4)


def test_an_event_near_the_stop_is_left_out_with_the_span():
    # main's last edge in the window is at 537.5 ps; the late gate's follows at 552.5 ps, past the stop
    edges = edges_of(gp_main_p=0.0, gn_main_p=0.0, gp_post2_p=15.0)
    with pytest.raises(ValueError, match="no edge"):
        leg_skew.gate_offsets(edges, ("gp_main_p", "gn_main_p"), UI / 2)
    offsets = leg_skew.gate_offsets(edges, ("gp_main_p", "gn_main_p"), UI / 2, (200.0, 550.0))
    assert offsets["gp_post2_p"][:, 0] == pytest.approx(15.0, abs=0.02)
    assert len(offsets["gp_post2_p"]) == 4


def test_the_span_still_fails_a_gate_that_misses_an_edge_inside_it():
    edges = edges_of(gp_main_p=0.0, gn_main_p=0.0)
    wave = square(TIMES, 100.0)
    wave[(TIMES > 330.0) & (TIMES < 420.0)] = wave[TIMES == 330.0][0]
    edges["gp_post1_p"] = leg_skew.switch_times(TIMES, wave, LEVEL, 200.0, 550.0)
    with pytest.raises(ValueError):
        leg_skew.gate_offsets(edges, ("gp_main_p", "gn_main_p"), UI / 2, (200.0, 550.0))


def test_missing_main_gate_fails():
    edges = edges_of(gp_main_p=0.0, gp_post0_p=0.0)
    with pytest.raises(ValueError):
        leg_skew.gate_offsets(edges, ("gp_main_p", "gn_main_p"), UI / 2)


# cursor group delays

def test_group_delays_are_relative_to_main():
    edges = edges_of(gp_main_p=0.0, gn_main_p=1.0, gp_pre2_p=-1.5, gn_pre2_p=-0.5,
                     gp_post4_p=4.5, gp_zpu3_p=0.5)
    offsets = leg_skew.gate_offsets(edges, ("gp_main_p", "gn_main_p"), UI / 2)
    groups = {"gp_main_p": "main", "gn_main_p": "main", "gp_zpu3_p": "main",
              "gp_pre2_p": "pre", "gn_pre2_p": "pre", "gp_post4_p": "post"}
    delays = leg_skew.group_delays(offsets, groups)
    assert delays["main"] == 0.0
    assert delays["pre"] == pytest.approx(-1.5, abs=0.02)
    assert delays["post"] == pytest.approx(4.0, abs=0.02)


def test_group_without_gates_gives_none():
    edges = edges_of(gp_main_p=0.0, gn_main_p=0.0, gp_post0_p=1.0)
    offsets = leg_skew.gate_offsets(edges, ("gp_main_p", "gn_main_p"), UI / 2)
    delays = leg_skew.group_delays(offsets, {"gp_main_p": "main", "gn_main_p": "main", "gp_post0_p": "post"})
    assert delays["pre"] is None
    assert delays["post"] == pytest.approx(1.0, abs=0.02)


# codes

def test_pre_seven_is_applied_as_six():
    assert leg_skew.pre_legs(7) == [1, 2]
    assert leg_skew.pre_legs(5) == [0, 2]
    with pytest.raises(ValueError):
        leg_skew.pre_legs(8)


def test_level_halves_follow_the_sign():
    assert leg_skew.level_halves(5, "p") == [("lvl0", "up"), ("lvl2", "up")]
    assert leg_skew.level_halves(5, "n") == [("lvl0", "down"), ("lvl2", "down")]
    assert leg_skew.level_halves(-1, "p") == [("lvl0", "down")]
    assert len(leg_skew.level_halves(-32, "n")) == 5
    assert leg_skew.level_halves(0, "p") == []


def test_switching_gates_at_known_codes():
    gates = leg_skew.switching_gates(pre=4, post=28, zq_pu=1, zq_pd=2, level=1)
    assert gates["gp_pre2_p"] == ("p", "pre2", "pre")
    assert gates["gn_pre1_n"] == ("n", "pre1", "main")
    assert gates["gp_post4_p"][2] == "post"
    assert gates["gp_post0_p"][2] == "main"
    assert "gp_zpu0_p" in gates and "gn_zpd0_p" not in gates
    assert "gn_zpd1_n" in gates and "gp_zpu1_n" not in gates
    assert "gp_lvl0_p" in gates and "gn_lvl0_n" in gates and "gn_lvl0_p" not in gates




def test_doubled_wire_loads_the_muxes_and_predrv_cells_alone():
    text, _ = leg_skew.skew_deck("/h/header.spice", "/h/cells.spice", 0.7, 2, 32, 57, 61, -1, 2 * leg_skew.WIRE, "d.dat")
    muxes = [line for line in text.splitlines() if line.startswith("xmux_")]
    assert len(muxes) == 6 and all(line.endswith(" mux4 wire=3e-16") for line in muxes)
    driver = next(line for line in text.splitlines() if line.startswith("xd "))
    assert driver.endswith(" tx_driver wpre=3e-16")
    assert "wdrv" not in text
