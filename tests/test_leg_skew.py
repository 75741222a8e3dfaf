from pathlib import Path

import numpy as np
import pytest

from txmodel import leg_skew, mismatch

ROOT = Path(__file__).resolve().parents[1]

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
    text, _, _ = leg_skew.skew_deck("/h/header.spice", "/h/cells.spice", 0.7, 2, 32, 57, 61, -1, 2 * leg_skew.WIRE,
                                    "d.dat")
    muxes = [line for line in text.splitlines() if line.startswith("xmux_")]
    assert len(muxes) == 6 and all(line.endswith(" mux4 wire=3e-16") for line in muxes)
    driver = next(line for line in text.splitlines() if line.startswith("xd "))
    assert driver.endswith(" tx_driver wpre=3e-16")
    assert "wdrv" not in text


# settled start

def test_run_stop_has_the_known_length():
    assert leg_skew.run_stop(1) == pytest.approx(31.25 + 7 * 62.5 + 150.0 + 31.25)
    assert leg_skew.run_stop(2) - leg_skew.run_stop(1) == pytest.approx(250.0)


@pytest.mark.parametrize("warm_up", [0, -1, 1.5, True, "1"])
def test_run_stop_refuses_a_garbled_warm_up(warm_up):
    with pytest.raises(ValueError):
        leg_skew.run_stop(warm_up)


def test_measured_events_skip_the_warm_up():
    edges = 100.0 + UI * np.arange(12)
    assert leg_skew.measured_events(edges, 1) == pytest.approx((350.0, 537.5))
    assert leg_skew.measured_events(edges[::-1], 2) == pytest.approx((600.0, 787.5))


def test_measured_events_refuse_a_short_run():
    edges = 100.0 + UI * np.arange(7)
    with pytest.raises(ValueError, match="fewer than 8"):
        leg_skew.measured_events(edges, 1)
    with pytest.raises(ValueError, match="stop"):
        leg_skew.measured_events(100.0 + UI * np.arange(8), 1, stop=537.5 + 20.0)


def pulse_at(source, time_ps):
    """Value of a pulse source of a deck line at a time, for one-period shapes as clock_source writes them."""
    fields = source.split("pulse(")[1].rstrip(")").split()
    low, high, delay, rise, fall, width, period = [float(f.rstrip("p")) for f in fields]
    phase = (time_ps - delay) % period if time_ps >= delay else None
    if phase is None:
        return low
    if phase < rise:
        return low + (high - low) * phase / rise
    if phase < rise + width:
        return high
    if phase < rise + width + fall:
        return high + (low - high) * (phase - rise - width) / fall
    return low


@pytest.mark.parametrize("rise", [31.25, 93.75, 156.25, 218.75])
def test_clock_source_runs_as_if_it_always_had(rise):
    source = leg_skew.clock_source("vck ck 0", rise, 0.7)
    reference = f"vck ck 0 pulse(0 0.7 {rise - 250.0:g}p 15p 15p 110p 250p)"
    for time_ps in np.arange(0.0, 800.0, 2.5):
        # an ordinary pulse that started a period early, read one period on
        assert pulse_at(source, time_ps) == pytest.approx(pulse_at(reference, time_ps + 250.0), abs=1e-9)


def test_clocks_hold_lane_three_at_the_start():
    states = [pulse_at(leg_skew.clock_source("v", leg_skew.FIRST_EDGE_PS + k * UI, 0.7), 0.0) for k in range(4)]
    assert states == [0.0, 0.0, 0.7, 0.7]


DRIVER_TEXT = """
.subckt tx_driver a b out vdd vss wpre=1f
xdec a b sel0 sel_b0 vdd vss leg_dec
xlevel b lv0 vdd vss level_dec
xother a sel0 x vdd vss predrv w=1
.ends
"""


def test_decoder_outputs_leave_out_the_ports():
    assert leg_skew.decoder_outputs(DRIVER_TEXT) == ["sel0", "sel_b0", "lv0"]
    nets = leg_skew.decoder_outputs()
    assert "post_sel4_b_n" in nets and "lv_en_pd4_b_p" in nets
    assert not {"pre0", "mode1", "vdd", "vss"} & set(nets)


@pytest.mark.parametrize("text", [".subckt other a\nxdec a b leg_dec\n.ends\n",
                                  ".subckt tx_driver a vdd vss\nr1 a vdd 1k\n.ends\n"])
def test_decoder_outputs_refuse_a_deck_without_them(text):
    with pytest.raises(ValueError):
        leg_skew.decoder_outputs(text)


def columns_at(**values):
    return {f"v(xd.{net})": np.array([value, 0.35]) for net, value in values.items()}


def test_settle_residue_is_the_distance_to_the_nearer_rail():
    residue, net = leg_skew.settle_residue(columns_at(a=0.0004, b=0.6992), ["a", "b"], 0.7)
    assert residue == pytest.approx(0.8, abs=1e-9)
    assert net == "b"


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_settle_residue_picks_the_worst_in_both_orders(order):
    columns = columns_at(a=0.003, b=0.6995)
    residue, net = leg_skew.settle_residue(columns, list(order), 0.7)
    assert (residue, net) == (pytest.approx(3.0), "a")


@pytest.mark.parametrize("columns, nets", [
    (columns_at(a=0.0), ["a", "b"]),
    (columns_at(a=float("nan")), ["a"]),
    (columns_at(a=0.0), []),
])
def test_settle_residue_refuses_a_missing_or_garbled_net(columns, nets):
    with pytest.raises(ValueError):
        leg_skew.settle_residue(columns, nets, 0.7)


def test_settled_by_reads_the_method():
    assert leg_skew.settled_by("Note: Starting source stepping\nNote: Source stepping completed\n") == \
        "source stepping"
    assert leg_skew.settled_by("Warning: source stepping failed\nNote: Transient op started\n"
                               "Note: Transient op finished successfully\n") == "transient"
    with pytest.raises(RuntimeError):
        leg_skew.settled_by("Note: Transient op started\nError: Transient op failed, timestep too small\n")


def run_table(delays, edges=9, stop=650.0):
    """A run's columns: every gate toggling once a UI from 100 ps plus its delay, the main gates first up."""
    times = np.arange(0.0, stop + 0.25, 0.25)
    columns = {"time": times * 1e-12}
    for gate, delay in delays.items():
        wave = square(times, 100.0, delay)
        last = 100.0 + delay + (edges - 0.5) * UI
        wave[times > last] = wave[times <= last][-1]
        columns[f"v(xd.{gate})"] = wave
    return columns


GATES = {"gp_main_p": ("p", "main", "main"), "gn_main_p": ("p", "main", "main"),
         "gp_pre1_p": ("p", "pre1", "pre"), "gp_main_n": ("n", "main", "main"),
         "gn_main_n": ("n", "main", "main"), "gn_post0_n": ("n", "post0", "post")}


def test_read_skew_finds_the_known_offsets_in_the_measured_period():
    columns = run_table({"gp_main_p": 0.0, "gn_main_p": 0.3, "gp_pre1_p": -1.2,
                         "gp_main_n": 0.0, "gn_main_n": 0.0, "gn_post0_n": 1.7})
    found = leg_skew.read_skew(columns, GATES, 0.7)
    assert found["skew_ps"] == pytest.approx(1.7, abs=0.02)
    assert found["worst"] == "gn_post0_n"
    assert found["offsets"]["gp_pre1_p"][:, 0] == pytest.approx(-1.2, abs=0.02)
    assert len(found["offsets"]["gp_pre1_p"]) == 4
    assert found["cursor_delay_ps"]["post"] > 0 > found["cursor_delay_ps"]["pre"]


def test_read_skew_fails_a_run_that_stops_before_the_period_ends():
    columns = run_table({gate: 0.0 for gate in GATES}, edges=7)
    with pytest.raises(ValueError, match="fewer than 8"):
        leg_skew.read_skew(columns, GATES, 0.7)


def test_read_skew_fails_without_a_main_gate():
    columns = run_table({gate: 0.0 for gate in GATES if gate != "gp_main_n"})
    with pytest.raises(ValueError, match="gp_main_n"):
        leg_skew.read_skew(columns, GATES, 0.7)


def test_deck_starts_from_the_dc_point_and_settles_by_a_transient_on_request():
    text, _, devices = leg_skew.skew_deck("/h/header.spice", "/h/cells.spice", 0.7, 0, 0, 65, 65, 1, leg_skew.WIRE,
                                          "d.dat")
    assert devices == []
    assert "uic" not in text and "pwl" not in text
    assert "optran 0 0 1 2p 2000p 0" in text
    assert f"tran 0.5p {leg_skew.run_stop():g}p 0 1p" in text
    assert "v(xd.post_sel5_b_n)" in text
    text, _, _ = leg_skew.skew_deck("/h/header.spice", "/h/cells.spice", 0.7, 0, 0, 65, 65, 1, leg_skew.WIRE, "d.dat",
                                    settle=3000.0, warm_up=2)
    assert "optran 0 0 0 2p 3000p 0" in text
    assert f"tran 0.5p {leg_skew.run_stop(2):g}p 0 1p" in text


CELLS = ("mux4", "predrv", "curbuf", "sst_leg", "leg_dec", "level_dec")


@pytest.fixture
def cell_files(tmp_path):
    netlists = [ROOT / "build" / "xschem" / f"{cell}.spice" for cell in CELLS]
    missing = [str(path) for path in netlists if not path.is_file()]
    assert not missing, f"make netlists first: {missing}"
    cells = tmp_path / "cells.spice"
    cells.write_text("\n".join(path.read_text() for path in netlists))
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n.param rfactor=1\n.param cfactor=1\n.param vth_sigma_1fin=0.025\n")
    return header, cells


def test_a_seed_draws_every_device_its_own_threshold(cell_files):
    header, cells = cell_files
    text, _, devices = leg_skew.skew_deck(header, cells, 0.7, 6, 47, 65, 65, 1, leg_skew.WIRE, "d.dat", seed=11)
    assert len(devices) > 1000
    paths = [device.path for device in devices]
    assert len(set(paths)) == len(paths)
    assert any(path.startswith("xmux_main_p.") for path in paths)
    assert any(path.startswith("xd.xpd_post4_n.") for path in paths)

    # one 25 mV / sqrt(fins) draw a device, as mismatch.unit_draw gives it
    device = next(device for device in devices if device.path.startswith("xd.xpd_main_p."))
    assert device.sigma == pytest.approx(0.025 / np.sqrt(device.fins))
    assert device.delvtrand == pytest.approx(device.sigma * mismatch.unit_draw(11, device.path))
    draws = np.array([device.delvtrand / device.sigma for device in devices])
    assert abs(draws.mean()) < 0.1 and 0.9 < draws.std() < 1.1
    assert text.count("delvtrand=") == len(devices)
    assert "\nxd " in text and " tx_driver_u" in text


def test_seeds_repeat_and_differ(cell_files):
    header, cells = cell_files
    first = leg_skew.skew_deck(header, cells, 0.7, 0, 0, 65, 65, 1, leg_skew.WIRE, "d.dat", seed=11)[0]
    again = leg_skew.skew_deck(header, cells, 0.7, 0, 0, 65, 65, 1, leg_skew.WIRE, "d.dat", seed=11)[0]
    other = leg_skew.skew_deck(header, cells, 0.7, 0, 0, 65, 65, 1, leg_skew.WIRE, "d.dat", seed=12)[0]
    assert first == again and first != other


def test_a_garbled_seed_fails(cell_files):
    header, cells = cell_files
    with pytest.raises(ValueError):
        leg_skew.skew_deck(header, cells, 0.7, 0, 0, 65, 65, 1, leg_skew.WIRE, "d.dat", seed=-3)
