import math

import numpy as np
import pytest

from txmodel import driver

VDD = 0.7

WEIGHTS = {"main": 10}
WEIGHTS.update({f"pre{k}": w for k, w in enumerate(driver.PRE_WEIGHTS)})
WEIGHTS.update({f"post{k}": w for k, w in enumerate(driver.POST_WEIGHTS)})
WEIGHTS.update({f"zpu{k}": w for k, w in enumerate(driver.ZQ_WEIGHTS)})
WEIGHTS.update({f"zpd{k}": w for k, w in enumerate(driver.ZQ_WEIGHTS)})
WEIGHTS.update({f"lvl{k}": w for k, w in enumerate(driver.LEVEL_WEIGHTS)})


def linear_branches(unit_up=4000.0, unit_down=4400.0, points=141, sides=("p", "n")):
    """Ideal resistive legs: a unit leg is unit_up ohm to vdd and unit_down ohm to ground."""
    volts = np.linspace(0.0, VDD, points)
    on, off = {}, {}
    for side in driver.SIDES:
        for leg in driver.LEGS:
            weight = WEIGHTS[leg]
            on[(side, leg, "up")] = weight * (VDD - volts) / unit_up
            on[(side, leg, "down")] = -weight * volts / unit_down
            off[(side, leg, "up")] = np.zeros(points)
            off[(side, leg, "down")] = np.zeros(points)
    return driver.Branches(volts, on, off)


# code arithmetic

def test_nearest_code_picks_the_closest_impedance():
    codes = [10, 11, 12, 13]
    assert driver.nearest_code(codes, [56.0, 52.5, 49.0, 46.0]) == 12
    assert driver.nearest_code(codes, [56.0, 50.5, 48.0, 46.0]) == 11


def test_nearest_code_is_independent_of_which_side_is_closer():
    assert driver.nearest_code([20, 21], [50.4, 49.2]) == 20
    assert driver.nearest_code([20, 21], [50.8, 49.7]) == 21


def test_nearest_code_breaks_a_tie_to_the_lower_code():
    assert driver.nearest_code([4, 5], [51.0, 49.0]) == 4


@pytest.mark.parametrize("codes, impedances", [
    ([], []),
    ([0, 1], [50.0]),
    ([1, 0], [60.0, 50.0]),
    ([0, 1], [50.0, float("nan")]),
    ([0, 1], [50.0, -3.0]),
])
def test_garbled_code_sweeps_are_refused(codes, impedances):
    with pytest.raises(ValueError):
        driver.nearest_code(codes, impedances)


def test_code_margin_counts_to_the_nearer_end():
    assert driver.code_margin(15) == 15
    assert driver.code_margin(112) == 15
    assert driver.code_margin(93) == 34
    with pytest.raises(ValueError):
        driver.code_margin(128)
    with pytest.raises(ValueError):
        driver.code_margin(-1)


def test_code_bits_are_least_significant_first():
    assert driver.bits(6, 3) == [0, 1, 1]
    assert driver.twos(-1, 6) == [1] * 6
    assert driver.twos(-32, 6) == [0, 0, 0, 0, 0, 1]
    assert driver.twos(31, 6) == [1, 1, 1, 1, 1, 0]
    with pytest.raises(ValueError):
        driver.bits(8, 3)
    with pytest.raises(ValueError):
        driver.twos(32, 6)


@pytest.mark.parametrize("code, legs", [
    (0, []), (5, [0, 2]), (15, [0, 1, 2, 3]), (16, [4]), (17, [0, 4]), (31, [0, 1, 2, 3, 4]),
    (32, [4, 5]), (47, [0, 1, 2, 3, 4, 5]), (48, [0, 1, 2, 3, 4, 5]), (63, [0, 1, 2, 3, 4, 5]),
])
def test_post_code_selects_the_decoded_legs(code, legs):
    assert driver.post_legs(code) == legs
    assert sum(driver.POST_WEIGHTS[k] for k in legs) == min(code, 47)


def test_post_code_out_of_range_is_refused():
    with pytest.raises(ValueError):
        driver.post_legs(64)
    with pytest.raises(ValueError):
        driver.post_legs(-1)


def test_enabled_branches_follow_the_cursor_and_codes():
    high = driver.enabled(True, 3, 127)
    assert ("main", "up") in high and ("zpu0", "up") in high and ("zpu1", "up") in high
    assert ("zpu2", "up") not in high
    assert not any(leg.startswith("zpd") or leg.startswith("lvl") for leg, _ in high)
    low = driver.enabled(False, 127, 64, post=16)
    assert ("main", "down") in low and ("zpd6", "down") in low and ("zpd5", "down") not in low
    assert ("post4", "up") in low and ("post5", "down") in low and ("post0", "down") in low
    assert ("post4", "down") not in low


# KCL

def test_levels_of_two_resistors_across_the_load():
    # 40 ohm up, 60 ohm down and 100 ohm between: 3.5 mA
    volts = np.linspace(0.0, VDD, 141)
    high = (VDD - volts) / 40.0
    low = -volts / 60.0
    assert driver.solve_levels(volts, high, low) == pytest.approx((0.56, 0.21), abs=1e-9)
    assert driver.solve_levels(volts, (VDD - volts) / 60.0, -volts / 40.0) == pytest.approx((0.49, 0.14), abs=1e-9)


def test_impedance_is_the_local_slope():
    volts = np.linspace(0.0, VDD, 141)
    assert driver.impedance(volts, (VDD - volts) / 45.0, 0.5) == pytest.approx(45.0, rel=1e-9)
    # I = 0.1 (vdd - V)^2 has a slope of -0.2 (vdd - V), so 25 ohm at 0.5 V and 50 ohm at 0.6 V
    square = 0.1 * (VDD - volts) ** 2
    assert driver.impedance(volts, square, 0.5) == pytest.approx(25.0, rel=1e-6)
    assert driver.impedance(volts, square, 0.6) == pytest.approx(50.0, rel=1e-6)


def test_pad_voltage_refuses_a_rising_or_short_curve():
    volts = np.linspace(0.0, VDD, 141)
    with pytest.raises(ValueError):
        driver.pad_voltage(volts, volts / 50.0, 0.001)
    with pytest.raises(ValueError):
        driver.pad_voltage(volts, (VDD - volts) / 50.0, 0.1)


def test_linear_legs_give_the_hand_computed_codes():
    # 4000 ohm units: 80 units make 50 ohm, so zq_pu = 2 * (80 - 64) = 32.
    # 4400 ohm units: 88 units, so zq_pd = 48.
    found = driver.solve(linear_branches(4000.0, 4400.0), VDD)
    assert (found["zq_pu"], found["zq_pd"]) == (32, 48)
    assert found["z_untrimmed_high"] == pytest.approx(4000.0 / 64, rel=1e-6)
    assert found["z_untrimmed_low"] == pytest.approx(4400.0 / 64, rel=1e-6)
    assert found["z_high"] == pytest.approx(50.0, rel=1e-6)
    assert found["z_low"] == pytest.approx(50.0, rel=1e-6)
    assert found["v_high"] == pytest.approx(0.525, abs=1e-6)
    assert found["v_low"] == pytest.approx(0.175, abs=1e-6)
    assert found["g_total"] == pytest.approx(0.02, rel=1e-6)
    unit = 0.5 * (1 / 4000.0 + 1 / 4400.0)
    assert found["g_pre"] == pytest.approx([unit, 2 * unit, 4 * unit], rel=1e-6)
    assert found["g_post"] == pytest.approx([w * unit for w in driver.POST_WEIGHTS], rel=1e-6)


def test_swapped_pull_up_and_pull_down_swap_the_codes():
    found = driver.solve(linear_branches(4400.0, 4000.0), VDD)
    assert (found["zq_pu"], found["zq_pd"]) == (48, 32)
    assert found["z_untrimmed_high"] == pytest.approx(68.75, rel=1e-6)
    assert found["z_untrimmed_low"] == pytest.approx(62.5, rel=1e-6)


def test_code_choice_uses_the_impedance_at_its_own_level():
    # Pull-ups that lose conductance near vdd, as a PMOS does. Every code is
    # checked against a brute-force solve of its own levels.
    base = linear_branches(4000.0, 4000.0)
    on = dict(base.on)
    for key, curve in base.on.items():
        if key[2] == "up":
            on[key] = curve * (1.0 - 0.5 * (VDD - base.volts))
    bent = driver.Branches(base.volts, on, base.off)
    zq_pu, zq_pd = driver.choose_codes(bent)
    impedances = [driver.levels(bent, code, zq_pd)[2] for code in range(128)]
    assert zq_pu == int(np.argmin(np.abs(np.array(impedances) - 50.0)))
    assert zq_pd == 32
    assert zq_pu != 32


def test_deemphasis_of_linear_legs():
    # Equal units on both halves: 80 units a side at code 32, and w post units
    # opposing leave an open-circuit swing of (80 - 2 w) / 80. Code 25 gives
    # 8.52 dB and code 26 9.12 dB, where the list stops.
    branches = linear_branches(4000.0, 4000.0)
    peak, settled = driver.deemphasis_levels(branches, 32, 32)
    assert len(peak) == len(settled) == 27
    assert peak[0] == pytest.approx(0.35, abs=1e-6)
    for code in (0, 1, 16, 25, 26):
        assert driver.deemphasis_db(peak[code], settled[code]) == pytest.approx(
            20 * math.log10(80 / (80 - 2 * code)), abs=1e-6)
    assert len(driver.deemphasis_levels(branches, 32, 32, limit_db=6.0)[1]) == 21


def test_impedance_rising_with_the_code_is_refused():
    base = linear_branches()
    on = dict(base.on)
    on[("p", "zpu6", "up")] = -base.on[("p", "zpu6", "up")]
    on[("n", "zpu6", "up")] = -base.on[("n", "zpu6", "up")]
    with pytest.raises(ValueError):
        driver.choose_codes(driver.Branches(base.volts, on, base.off))


def test_garbled_branch_curves_are_refused():
    base = linear_branches()
    broken = dict(base.off)
    broken[("n", "lvl3", "down")] = np.full(base.volts.size, np.nan)
    with pytest.raises(ValueError):
        driver.Branches(base.volts, base.on, broken)
    missing = dict(base.off)
    del missing[("p", "main", "up")]
    with pytest.raises(ValueError):
        driver.Branches(base.volts, base.on, missing)
    short = {key: curve[:50] for key, curve in base.on.items()}
    with pytest.raises(ValueError):
        driver.Branches(base.volts, short, base.off)
    with pytest.raises(ValueError):
        driver.Branches(base.volts[::-1], base.on, base.off)
    no_on = {key: curve for key, curve in base.on.items() if key[1] != "main"}
    with pytest.raises(ValueError):
        driver.solve(driver.Branches(base.volts, no_on, base.off), VDD)


# branch sweep table

def sweep_tables(capacitance=2e-15, unit=4000.0):
    """The two sweep runs as ngspice would write them, with linear legs and inner-node capacitance."""
    _, stop = driver.sweep_timeline()
    time_ps = np.arange(0.0, stop + 1e-9, 2.0)
    corners = np.array(driver.pad_points(VDD))
    pad = np.interp(time_ps, corners[:, 0], corners[:, 1])
    slope = np.gradient(pad, time_ps * 1e-12)
    tables = []
    for txp_high in (True, False):
        table = {"time": time_ps * 1e-12, "v(txp)": pad, "v(txn)": pad}
        for side in driver.SIDES:
            conducting = driver.enabled(txp_high == (side == "p"), 127, 127)
            for leg in driver.LEGS:
                for half in driver.HALVES:
                    weight = WEIGHTS[leg]
                    resistive = weight * (VDD - pad) / unit if half == "up" else -weight * pad / unit
                    if (leg, half) not in conducting:
                        resistive = 0.0 * pad
                    table[driver.branch_vector(side, leg, half)] = resistive - capacitance * weight * slope
        tables.append(table)
    return tables


def test_sweep_tables_cancel_inner_node_capacitance():
    branches = driver.branches_from_tables(sweep_tables(), VDD)
    volts = branches.volts
    assert np.allclose(branches.on[("p", "zpu6", "up")], 32 * (VDD - volts) / 4000.0, atol=1e-9)
    assert np.allclose(branches.on[("n", "main", "down")], -10 * volts / 4000.0, atol=1e-9)
    assert np.allclose(branches.on[("p", "zpd3", "down")], -4 * volts / 4000.0, atol=1e-9)
    assert np.allclose(branches.on[("n", "zpu3", "up")], 4 * (VDD - volts) / 4000.0, atol=1e-9)
    assert np.allclose(branches.off[("p", "main", "down")], 0.0, atol=1e-9)
    assert np.allclose(branches.off[("n", "lvl4", "up")], 0.0, atol=1e-9)
    assert ("p", "zpd0", "up") not in branches.on


def test_sweep_tables_in_the_wrong_order_give_the_wrong_sign():
    high, low = sweep_tables()
    with pytest.raises(ValueError):
        driver.solve(driver.branches_from_tables([low, high], VDD), VDD)


def test_sweep_tables_with_a_lost_column_or_a_stalled_pad_are_refused():
    tables = sweep_tables()
    del tables[1][driver.branch_vector("n", "post5", "down")]
    with pytest.raises(KeyError):
        driver.branches_from_tables(tables, VDD)
    tables = sweep_tables()
    tables[0]["v(txn)"] = np.zeros_like(tables[0]["v(txn)"])
    with pytest.raises(ValueError):
        driver.branches_from_tables(tables, VDD)
    tables = sweep_tables()
    tables[1]["v(txp)"] = 0.5 * tables[1]["v(txp)"]
    with pytest.raises(ValueError):
        driver.branches_from_tables(tables, VDD)
    with pytest.raises(ValueError):
        driver.branches_from_tables(sweep_tables()[:1], VDD)


def test_sweep_deck_holds_every_branch_and_the_shunt():
    text, stop = driver.sweep_deck("header.sp", "cells.sp", VDD, True)
    assert ".option rshunt=1e9" in text
    assert f"tran 2p {stop:g}p 0 2p uic" in text
    for side in driver.SIDES:
        for leg in driver.LEGS:
            assert driver.branch_vector(side, leg, "up") in text
    assert "vzqpu6 zqpu6_drive 0 pwl(0 0 50p 0.7)" in text
    assert "vlvl5 lvl5_drive 0 pwl(0 0 50p 0)" in text
    assert "vmain_p main_p_drive 0 pwl(0 0 50p 0.7)" in text
    assert "vpost_n post_n_drive 0 pwl(0 0 50p 0.7)" in text
    assert "vmain_n main_n_drive 0 pwl(0 0 50p 0)" in text
    low, _ = driver.sweep_deck("header.sp", "cells.sp", VDD, False)
    assert "vmain_p main_p_drive 0 pwl(0 0 50p 0)" in low
    assert "vpre_p pre_p_drive 0 pwl(0 0 50p 0.7)" in low


# de-emphasis figures

def test_deemphasis_of_half_the_peak_is_six_db():
    assert driver.deemphasis_db(0.6, 0.3) == pytest.approx(6.0206, abs=1e-4)
    assert driver.deemphasis_db(0.3, 0.6) == pytest.approx(-6.0206, abs=1e-4)
    assert driver.deemphasis_db(0.5, 0.5) == 0.0
    with pytest.raises(ValueError):
        driver.deemphasis_db(0.5, 0.0)
    with pytest.raises(ValueError):
        driver.deemphasis_db(-0.5, 0.2)


def test_deemphasis_steps_stop_at_the_first_code_past_the_limit():
    largest, smallest, last = driver.deemphasis_steps([0.0, 0.8, 1.5, 3.0, 6.0, 9.5, 20.0])
    assert last == 5
    assert largest == pytest.approx(3.5)
    assert smallest == pytest.approx(0.7)


def test_deemphasis_steps_find_the_worst_step_in_either_place():
    assert driver.deemphasis_steps([0.0, 2.0, 2.5, 9.2])[0:2] == pytest.approx((6.7, 0.5))
    assert driver.deemphasis_steps([0.0, 6.7, 7.2, 9.2])[0:2] == pytest.approx((6.7, 0.5))


def test_a_falling_step_shows_as_negative():
    assert driver.deemphasis_steps([0.0, 1.0, 0.9, 9.5])[1] == pytest.approx(-0.1)


def test_deemphasis_steps_use_every_code_when_the_limit_is_not_reached():
    assert driver.deemphasis_steps([0.0, 1.0, 3.0])[2] == 2


@pytest.mark.parametrize("levels", [[], [0.0], [0.0, float("inf")], [10.0, 12.0]])
def test_garbled_deemphasis_is_refused(levels):
    with pytest.raises(ValueError):
        driver.deemphasis_steps(levels)


# data run

def test_edge_time_interpolates_and_knows_the_direction():
    times = [0.0, 10.0, 20.0, 30.0]
    rising = [0.0, 0.0, 1.0, 1.0]
    assert driver.edge_time(times, rising, 0.2) == pytest.approx(12.0)
    assert driver.edge_time(times, rising, 0.8) == pytest.approx(18.0)
    falling = [1.0, 1.0, 0.0, 0.0]
    assert driver.edge_time(times, falling, 0.2, rising=False) == pytest.approx(18.0)
    with pytest.raises(ValueError):
        driver.edge_time(times, falling, 0.5)


def ramp_wave(times, start, width, low, high):
    return low + (high - low) * np.clip((times - start) / width, 0.0, 1.0)


def test_swing_and_rise_of_straight_edges():
    # txp rises 0.175 to 0.525 V in 20 ps, 30 ps after the input edge, so 20-80% is 12 ps
    ones_at, zeros_at = 100.0, 100.0 + 7 * 62.5
    stop = zeros_at + 8 * 62.5
    times = np.arange(0.0, stop, 0.5)
    txp = ramp_wave(times, ones_at + 30, 20, 0.175, 0.525) - ramp_wave(times, zeros_at + 30, 30, 0.0, 0.35)
    txn = 0.7 - txp
    swing, rise = driver.swing_and_rise(times, txp, txn, ones_at, zeros_at, stop)
    assert swing == pytest.approx(1.4 * 0.5, abs=1e-9)
    assert rise == pytest.approx(12.0, abs=1e-6)


def test_swing_and_rise_refuse_a_falling_one():
    ones_at, zeros_at = 100.0, 100.0 + 7 * 62.5
    stop = zeros_at + 8 * 62.5
    times = np.arange(0.0, stop, 0.5)
    txp = ramp_wave(times, ones_at + 30, 20, 0.525, 0.175)
    with pytest.raises(ValueError):
        driver.swing_and_rise(times, txp, 0.7 - txp, ones_at, zeros_at, stop)


def test_bit_pwl_places_edges_on_the_ui():
    text = driver.bit_pwl([0, 1, 1, 0], 100.0, VDD, edge=10.0, ramp=50.0)
    assert text == "0p 0 50p 0 157.5p 0 167.5p 0.7 282.5p 0.7 292.5p 0"


def test_data_deck_drives_cursors_through_kit_buffers():
    text, stop = driver.data_deck("header.sp", "cells.sp", VDD, 51, 47)
    assert text.count(driver.BUFFER) == 6
    assert "rload txp txn 100" in text and "cpadp txp 0 150f" in text
    assert ".option rshunt=1e9" in text
    assert "vzqpu0 zqpu0_drive 0 pwl(0 0 50p 0.7)" in text
    assert "vzqpu1 zqpu1_drive 0 pwl(0 0 50p 0.7)" in text
    assert "vzqpu2 zqpu2_drive 0 pwl(0 0 50p 0)" in text
    assert stop > driver.DATA_SETTLE_PS + 14 * driver.UI_PS


# plumbing

def test_read_vdd(tmp_path):
    header = tmp_path / "header.sp"
    header.write_text(".temp 25\n.param vdd=0.665 rfactor=1.15 cfactor=1.15\n")
    assert driver.read_vdd(header) == pytest.approx(0.665)
    header.write_text(".temp 25\n.param rfactor=1.15\n")
    with pytest.raises(ValueError):
        driver.read_vdd(header)
    with pytest.raises(OSError):
        driver.read_vdd(tmp_path / "missing.sp")


def test_bench_table_reader_refuses_a_truncated_table(tmp_path):
    table = tmp_path / "run.dat"
    table.write_text(" time v(txp)\n 0 0.5\n 1\n")
    with pytest.raises(RuntimeError):
        driver._read_table(table)
    table.write_text(" time v(txp)\n")
    with pytest.raises(RuntimeError):
        driver._read_table(table)
    table.write_text(" time v(txp)\n 0 0.5\n 1 0.52\n")
    assert [row["v(txp)"] for row in driver._read_table(table)] == [0.5, 0.52]


def test_swing_and_rise_refuse_an_edge_too_late_for_the_run():
    ones_at, zeros_at = 100.0, 100.0 + 7 * 62.5
    stop = zeros_at + 8 * 62.5
    times = np.arange(0.0, stop, 0.5)
    txp = ramp_wave(times, ones_at + 150, 20, 0.175, 0.525)
    with pytest.raises(ValueError):
        driver.swing_and_rise(times, txp, 0.7 - txp, ones_at, zeros_at, stop)
