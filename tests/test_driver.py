import importlib.util
import math
import re
import runpy
import subprocess
from pathlib import Path

import numpy as np
import pytest

from txmodel import bringup, calibration, driver, output_impedance

ROOT = Path(__file__).resolve().parent.parent

VDD = 0.7

WEIGHTS = driver.LEG_WEIGHTS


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
    low = driver.enabled(False, 127, 64)
    assert ("main", "down") in low and ("zpd6", "down") in low and ("zpd5", "down") not in low
    assert ("post4", "down") in low and ("post4", "up") not in low and ("pre2", "down") in low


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
    # code 64 adds 32 units and code 127 adds 63.5
    assert found["z_reset_high"] == pytest.approx(4000.0 / 96, rel=1e-6)
    assert found["z_reset_low"] == pytest.approx(4400.0 / 96, rel=1e-6)
    assert found["z_top_high"] == pytest.approx(4000.0 / 127.5, rel=1e-6)
    assert found["z_top_low"] == pytest.approx(4400.0 / 127.5, rel=1e-6)
    assert found["z_high"] == pytest.approx(50.0, rel=1e-6)
    assert found["z_low"] == pytest.approx(50.0, rel=1e-6)
    assert found["v_high"] == pytest.approx(0.525, abs=1e-6)
    assert found["v_low"] == pytest.approx(0.175, abs=1e-6)
    assert found["g_total"] == pytest.approx(0.02, rel=1e-6)
    unit = 0.5 * (1 / 4000.0 + 1 / 4400.0)
    assert found["g_pre"] == pytest.approx([unit, 2 * unit, 4 * unit], rel=1e-6)
    assert found["g_post"] == pytest.approx([w * unit for w in driver.POST_WEIGHTS], rel=1e-6)


def test_figures_at_given_codes_follow_the_trim_legs():
    # 4000 ohm units: zq_pu 16 adds 8 units, so 72 units give 55.6 ohm; the
    # pull-down at code 48 stays at 50 ohm.
    branches = linear_branches(4000.0, 4400.0)
    found = driver.figures_at(branches, VDD, 16, 48)
    assert found["z_high"] == pytest.approx(4000.0 / 72, rel=1e-6)
    assert found["z_low"] == pytest.approx(50.0, rel=1e-6)
    assert driver.figures_at(branches, VDD, 32, 48) == driver.solve(branches, VDD)
    for codes in ((128, 48), (32, -1), (31.5, 48), (True, 48)):
        with pytest.raises(ValueError):
            driver.figures_at(branches, VDD, *codes)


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
    assert "vmode1 mode1_drive 0 pwl(0 0 50p 0)" in text
    assert " lvl5 mode0 mode1 txp txn vdd 0 tx_driver" in text


def test_code_values_cover_every_port_with_the_mode_last():
    values = driver.code_values(85, 42, pre=6, post=40, level=-8, mode=driver.MODES["pulldown"])
    assert set(values) == set(driver.CODE_PORTS)
    assert [values[f"post{k}"] for k in range(6)] == [0, 0, 0, 1, 0, 1]
    assert [values[f"lvl{k}"] for k in range(6)] == [0, 0, 0, 1, 1, 1]
    assert [values[f"zqpu{k}"] for k in range(7)] == [1, 0, 1, 0, 1, 0, 1]
    assert (values["mode0"], values["mode1"]) == (1, 1)
    assert driver.code_values(0, 0, mode=driver.MODES["midlevel"])["mode0"] == 1
    assert driver.code_values(0, 0, mode=driver.MODES["pullup"])["mode1"] == 1
    assert driver.CODE_PORTS[-2:] == ["mode0", "mode1"]


# NaN and garbled tables

def test_table_reader_gives_columns_by_name(tmp_path):
    table = tmp_path / "run.dat"
    table.write_text(" time v(txp) v(txn)\n 0 0.5 0.2\n 1e-12 0.52 0.18\n")
    found = driver.read_table(table)
    assert list(found["v(txp)"]) == [0.5, 0.52]
    assert list(found["time"]) == [0.0, 1e-12]


@pytest.mark.parametrize("text", [
    " time v(txp)\n 0 0.5\n 1\n",
    " time v(txp)\n",
    " time v(txp)\n 0 nan\n 1 0.5\n",
    " time v(txp)\n 0 0.5\n 1 -nan\n",
    " time v(txp)\n 0 0.5\n 1 inf\n",
    " time v(txp)\n 0 0.5\n 1 0.5x\n",
    " time v(txp)\n 1 0.5\n 0 0.5\n",
    " v(txp) time\n 0 0.5\n 1 0.5\n",
])
def test_table_reader_refuses_nan_and_garbled_tables(tmp_path, text):
    table = tmp_path / "run.dat"
    table.write_text(text)
    with pytest.raises(ValueError):
        driver.read_table(table)


def test_table_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(ValueError):
        driver.read_table(tmp_path / "none.dat")


def load_bench():
    spec = importlib.util.spec_from_file_location("driver_bench", ROOT / "benches" / "driver_bench.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_bench_report_refuses_a_nan_figure():
    bench = load_bench()
    assert bench.report([("swing_vppd", 0.7023), ("zq_pu_code", 56)]) == ["swing_vppd = 0.7023", "zq_pu_code = 56"]
    for bad in (float("nan"), float("inf"), None, "0.7", True):
        with pytest.raises(ValueError):
            bench.report([("swing_vppd", 0.7), ("rise_ps", bad)])


CALIBRATED = {"zq_pu": 40, "zq_pd": 45, "level": -1, "cmp_trim": 31, "status": 1, "timeout": 0}


def fake_bench(tmp_path, monkeypatch, midlevel_neg, measured=None, process="ff", ran=None):
    from test_ibis import ramp_edge

    ran = [] if ran is None else ran

    subprocess.run(["make", "-s", "ami"], cwd=ROOT, check=True)
    header = tmp_path / "header.spice"
    header.write_text(".temp -40\n.param vdd=0.7\n.param rref_factor=1.01\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "ff_m40")
    if process is None:
        monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_PROCESS", process)
    found = driver.solve(linear_branches(4000.0, 4400.0), VDD)
    figures = {"code_unsettled_states": 0, "unsettled": [], "mode_off_leg_violations": 0, "mode_off_legs_checked": 224,
               "mode_leg_state_errors": 0, "midlevel_move_pos_mv": 3.3, "midlevel_move_neg_mv": midlevel_neg}
    monkeypatch.setattr(driver, "measure_branches", lambda *args: linear_branches(4000.0, 4400.0))
    monkeypatch.setattr(driver, "solve", lambda *args: found)
    edge = ramp_edge(found["v_low"], found["v_high"], offset=1.5e-3)
    monkeypatch.setattr(driver, "data_transient", lambda *args: {
        "swing_vppd": 0.7, "rise_ps": 9.0, "data_delay_ps": 100.0, "deemph_min_db": 0.0, "edge": edge})
    monkeypatch.setattr(driver, "code_run", lambda header, netlist, folder, states: ran.append(states) or (None, None))
    monkeypatch.setattr(driver, "code_figures", lambda *args: figures)
    branches = linear_branches(4000.0, 4400.0)
    comparator = {"offset_v": 2e-3, "trim_step_v": 1.5e-3, "trim_low_v": -48e-3, "trim_high_v": 46.5e-3,
                  "decision_s": 90e-12}
    corner_model = calibration.CornerModel(branches, calibration.ideal_replica(branches), comparator)
    monkeypatch.setattr(calibration, "measure", lambda *args, **kw: corner_model)
    monkeypatch.setattr(bringup, "run_bringup", lambda *args, **kw: dict(CALIBRATED))
    measured = measured or {"p": {"high": 51.0, "low": 48.0}, "n": {"high": 47.5, "low": 49.0}}
    monkeypatch.setattr(output_impedance, "measure", lambda *args, **kw: measured)
    runpy.run_path(str(ROOT / "benches" / "driver_bench.py"), run_name="__main__")


def test_bench_prints_its_figures_and_skips_the_sweep_at_a_fast_corner(tmp_path, monkeypatch, capsys):
    ran = []
    fake_bench(tmp_path, monkeypatch, -3.3, ran=ran)
    printed = capsys.readouterr().out
    assert "de-emphasis sweep skipped at ff_m40" in printed
    assert [item["role"][0] for item in ran[0]] == ["midlevel"] * 4 + ["mode"] * 16
    assert "midlevel_move_neg_mv = -3.3" in printed and "zq_pu_code = 32" in printed
    assert "deemph_max_db" not in printed
    assert "zout_high_ohm = 47.5" in printed and "zout_low_ohm = 48" in printed
    assert "zout_high_p_ohm = 51" in printed and "cal_zq_pd_code = 45" in printed
    assert "zout_top_high_ohm = 31.37" in printed and "zout_reset_low_ohm = 45.83" in printed
    values = dict(line.split(" = ") for line in printed.splitlines() if " = " in line)
    found = driver.solve(linear_branches(4000.0, 4400.0), VDD)
    assert float(values["ibis_z_high_ohm"]) == pytest.approx(found["z_high"], rel=1e-4)
    assert float(values["ibis_z_low_ohm"]) == pytest.approx(found["z_low"], rel=1e-4)
    assert float(values["ibis_z_error_pct"]) < 1e-2
    assert float(values["ibis_vt_level_error_mv"]) == pytest.approx(1.5, rel=1e-3)
    assert (tmp_path / "tx16_ff_m40.ibs").is_file()
    assert "a stand-in, because ngspice's transient is noiseless" in printed
    assert "residue after trim +0.500 mV straight and +0.500 mV swapped" in printed


def test_bench_prints_the_worst_side_in_the_other_order(tmp_path, monkeypatch, capsys):
    fake_bench(tmp_path, monkeypatch, -3.3, {"p": {"high": 47.5, "low": 49.0}, "n": {"high": 51.0, "low": 48.0}})
    printed = capsys.readouterr().out
    assert "zout_high_ohm = 47.5" in printed and "zout_low_ohm = 48" in printed
    assert "worst sides: p high, n low" in printed


def test_bench_refuses_a_corner_without_its_process(tmp_path, monkeypatch):
    with pytest.raises(SystemExit) as stop:
        fake_bench(tmp_path, monkeypatch, -3.3, process=None)
    assert stop.value.code == 1


def test_bench_exits_non_zero_on_a_nan_level(tmp_path, monkeypatch):
    with pytest.raises(SystemExit) as stop:
        fake_bench(tmp_path, monkeypatch, float("nan"))
    assert stop.value.code == 1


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


def mux_output(changes_by_lane, slot):
    """What an ideal mux4 shows in a slot: the lane of its window, read mid-slot."""
    at = driver.CLOCK_START_PS + (slot + 0.5) * driver.UI_PS
    changes = changes_by_lane[slot % 4]
    return [bit for time, bit in changes if time <= at][-1]


def test_lanes_give_each_cursor_its_bit_in_every_slot():
    sent = [0, 0, 0, 0, 1, 1, 0, 1, 1, 1, 0, 0, 1, 0, 1, 1, 0, 0, 0, 1, 0]
    lanes = [driver.lane_changes(sent, j) for j in range(4)]
    copies = [driver.lane_changes(sent, j, copy=True) for j in range(4)]
    pre_inputs = [lanes[(j + 1) % 4] for j in range(4)]
    post_inputs = [copies[(j - 1) % 4] for j in range(4)]
    for slot in range(1, len(sent) - 1):
        assert mux_output(lanes, slot) == sent[slot]
        assert mux_output(pre_inputs, slot) == sent[slot + 1]
        assert mux_output(post_inputs, slot) == sent[slot - 1]


def test_lanes_change_only_while_their_windows_are_shut():
    sent = [k % 2 for k in range(24)]
    for lane in range(4):
        for copy in (False, True):
            for time, _ in driver.lane_changes(sent, lane, copy)[1:]:
                slot = (time - driver.CLOCK_START_PS) / driver.UI_PS
                # main looks in window j, pre in j - 1, post (copies) in j + 1
                used = {lane + 1} if copy else {lane, lane - 1}
                assert int(math.floor(slot)) % 4 not in {k % 4 for k in used}
                assert slot % 1 == pytest.approx(0.5)


def test_pwl_points_centre_each_edge_on_its_time():
    text = driver.pwl_points([(0.0, 0), (200.0, 1), (300.0, 1), (400.0, 0)], VDD, edge=10.0, ramp=50.0)
    assert text == "0p 0 50p 0 195p 0 205p 0.7 395p 0.7 405p 0"
    with pytest.raises(ValueError):
        driver.pwl_points([(0.0, 0), (200.0, 1), (205.0, 0)], VDD, edge=10.0)


def test_data_deck_drives_the_cursors_through_six_muxes():
    text, stop = driver.data_deck("header.sp", "cells.sp", VDD, 51, 47)
    assert text.count(" mux4\n") == 6
    assert "xmux_pre_p lp1 lp2 lp3 lp0 ck0 ck1 ck2 ck3 pre_p vdd 0 mux4" in text
    assert "xmux_post_n cn3 cn0 cn1 cn2 ck0 ck1 ck2 ck3 post_n vdd 0 mux4" in text
    assert text.count(driver.BUFFER) == 4 + 16
    assert "rload txp txn 100" in text and "cpadp txp 0 150f" in text
    assert "vzqpu1 zqpu1_drive 0 pwl(0 0 50p 0.7)" in text
    assert "vzqpu2 zqpu2_drive 0 pwl(0 0 50p 0)" in text
    assert stop == pytest.approx(driver.CLOCK_START_PS + len(driver.data_bits()) * driver.UI_PS)


def data_wave(first_one, settled_one, first_zero, settled_zero, delay=100.0, edge=20.0):
    """txp and txn of a data run with straight edges, and the first bit of each run at its own level."""
    ones_at, zeros_at, stop = driver.data_timeline()
    ui = driver.UI_PS
    rise, fall = ones_at + delay, zeros_at + delay
    corners = [(0.0, settled_zero), (rise - edge / 2, settled_zero), (rise + edge / 2, first_one),
               (rise + ui - edge / 2, first_one), (rise + ui + edge / 2, settled_one),
               (fall - edge / 2, settled_one), (fall + edge / 2, first_zero),
               (fall + ui - edge / 2, first_zero), (fall + ui + edge / 2, settled_zero), (stop, settled_zero)]
    times = np.arange(0.0, stop, 0.5)
    diff = np.interp(times, [c[0] for c in corners], [c[1] for c in corners])
    return times, 0.35 + diff / 2, 0.35 - diff / 2, ones_at, zeros_at


def test_data_figures_of_a_clean_run():
    times, txp, txn, ones_at, zeros_at = data_wave(0.35, 0.35, -0.35, -0.35)
    found = driver.data_figures(times, txp, txn, ones_at, zeros_at)
    assert found["swing_vppd"] == pytest.approx(0.7, rel=1e-9, abs=0)
    assert found["deemph_min_db"] == pytest.approx(0.0, abs=1e-9)
    # txp goes 0.175 to 0.525 V in 20 ps, so its 20-80% time is 12 ps
    assert found["rise_ps"] == pytest.approx(12.0, rel=1e-6, abs=0)
    assert found["data_delay_ps"] == pytest.approx(100.0, rel=1e-6, abs=0)


@pytest.mark.parametrize("first_one, first_zero", [(0.40, -0.35), (0.35, -0.40)])
def test_an_overshoot_on_either_run_gives_its_first_bit_level(first_one, first_zero):
    # 0.40 V against 0.35 V settled is 1.160 dB, whichever run overshoots
    times, txp, txn, ones_at, zeros_at = data_wave(first_one, 0.35, first_zero, -0.35)
    found = driver.data_figures(times, txp, txn, ones_at, zeros_at)
    assert found["deemph_min_db"] == pytest.approx(20 * math.log10(0.40 / 0.35), rel=1e-6, abs=0)
    assert found["swing_vppd"] == pytest.approx(0.7, rel=1e-9, abs=0)


def test_a_first_bit_twice_the_settled_level_gives_six_db():
    times, txp, txn, ones_at, zeros_at = data_wave(0.70, 0.35, -0.20, -0.35)
    found = driver.data_figures(times, txp, txn, ones_at, zeros_at)
    assert found["deemph_min_db"] == pytest.approx(6.0206, abs=1e-4)


def test_a_slow_first_bit_reads_below_zero_db():
    times, txp, txn, ones_at, zeros_at = data_wave(0.30, 0.35, -0.30, -0.35)
    found = driver.data_figures(times, txp, txn, ones_at, zeros_at)
    assert found["deemph_min_db"] == pytest.approx(20 * math.log10(0.30 / 0.35), rel=1e-6, abs=0)


def test_rise_of_a_run_cut_after_the_seventh_one_is_that_of_the_whole_run():
    times, txp, txn, ones_at, zeros_at = data_wave(0.35, 0.35, -0.35, -0.35, edge=10.0)
    whole = driver.data_figures(times, txp, txn, ones_at, zeros_at)["rise_ps"]
    for stop_ui in driver.RISE_STOPS_UI:
        keep = times <= ones_at + stop_ui * driver.UI_PS
        # txp goes 0.175 to 0.525 V in 10 ps, so its 20-80% time is 6 ps
        rise = driver.rise_figure(times[keep], txp[keep], txn[keep], ones_at, stop_ui)
        assert rise == pytest.approx(6.0, rel=1e-6, abs=0)
        assert rise == whole


class RiseRuns:
    """Stands in for ngspice in rise_transient: the data wave of a given pad delay, cut at each deck's stop."""

    def __init__(self, monkeypatch, delay):
        self.wave = data_wave(0.35, 0.35, -0.35, -0.35, delay=delay, edge=10.0)
        self.stops = []
        monkeypatch.setattr(driver, "read_vdd", lambda header: VDD)
        monkeypatch.setattr(driver, "_run_retrying", self.run)

    def run(self, deck, folder, data, steps, build):
        _, stop = build(steps[0])
        self.stops.append(stop)
        times, txp, txn, _, _ = self.wave
        keep = times <= stop
        return {"time": times[keep] * 1e-12, "v(txp)": txp[keep], "v(txn)": txn[keep]}


def test_the_rise_run_stops_at_nine_ui_when_the_pads_cross_in_time(monkeypatch, tmp_path):
    runs = RiseRuns(monkeypatch, delay=127.0)
    rise, edge = driver.rise_transient("header.sp", "cells.sp", tmp_path, 51, 47)
    ones_at, _, _ = driver.data_timeline()
    assert runs.stops == [pytest.approx(ones_at + 9 * driver.UI_PS)]
    assert rise == pytest.approx(6.0, rel=1e-6, abs=0)
    assert edge["crossing_ps"] == pytest.approx(driver.EDGE_LEAD_UI * driver.UI_PS, abs=0.01)


def test_a_late_crossing_runs_the_rise_again_to_ten_ui(monkeypatch, tmp_path):
    runs = RiseRuns(monkeypatch, delay=180.0)
    rise, _ = driver.rise_transient("header.sp", "cells.sp", tmp_path, 51, 47)
    ones_at, _, _ = driver.data_timeline()
    assert runs.stops == [pytest.approx(ones_at + 9 * driver.UI_PS), pytest.approx(ones_at + 10 * driver.UI_PS)]
    assert rise == pytest.approx(6.0, rel=1e-6, abs=0)


def test_a_crossing_too_late_for_either_stop_fails(monkeypatch, tmp_path):
    runs = RiseRuns(monkeypatch, delay=215.0)
    with pytest.raises(ValueError):
        driver.rise_transient("header.sp", "cells.sp", tmp_path, 51, 47)
    assert len(runs.stops) == 2


def test_rise_of_a_run_too_short_inverted_or_garbled_fails():
    times, txp, txn, ones_at, _ = data_wave(0.35, 0.35, -0.35, -0.35)
    early = times <= ones_at + 100.0 + 6 * driver.UI_PS
    with pytest.raises(ValueError):
        driver.rise_figure(times[early], txp[early], txn[early], ones_at)
    with pytest.raises(ValueError):
        driver.rise_figure(times, txn, txp, ones_at)
    times, txp, txn, ones_at, _ = data_wave(0.35, 0.35, -0.35, -0.35, delay=220.0)
    with pytest.raises(ValueError):
        driver.rise_figure(times, txp, txn, ones_at)
    broken = txp.copy()
    broken[400] = float("nan")
    with pytest.raises(ValueError):
        driver.rise_figure(times, broken, txn, ones_at)


def test_rise_deck_is_the_data_deck_stopped_early_at_the_finer_step():
    whole, _ = driver.data_deck("header.sp", "cells.sp", VDD, 51, 47)
    assert "tran 2p 1412.5p 0 2p uic" in whole
    fine, _ = driver.data_deck("header.sp", "cells.sp", VDD, 51, 47, step=driver.RISE_STEPS_PS[0])
    ones_at, _, _ = driver.data_timeline()
    short, stop = driver.data_deck("header.sp", "cells.sp", VDD, 51, 47, step=driver.RISE_STEPS_PS[0],
                                   stop=ones_at + 625.0, data="rise.dat")
    assert stop == pytest.approx(975.0)
    assert "tran 1p 975p 0 1p uic" in short and "wrdata rise.dat v(txp) v(txn)" in short
    assert short.replace("975p", "1412.5p").replace("rise.dat", "data.dat") == fine


def test_data_figures_refuse_a_late_or_inverted_run():
    times, txp, txn, ones_at, zeros_at = data_wave(0.35, 0.35, -0.35, -0.35, delay=260.0)
    with pytest.raises(ValueError):
        driver.data_figures(times, txp, txn, ones_at, zeros_at)
    times, txp, txn, ones_at, zeros_at = data_wave(0.35, 0.35, -0.35, -0.35)
    with pytest.raises(ValueError):
        driver.data_figures(times, txn, txp, ones_at, zeros_at)
    broken = txp.copy()
    broken[400] = float("nan")
    with pytest.raises(ValueError):
        driver.data_figures(times, broken, txn, ones_at, zeros_at)


# code run

def test_deemphasis_states_go_up_opposing_and_down_agreeing():
    states = driver.deemphasis_states(56, 59)
    assert len(states) == 96
    assert [item["role"] for item in states[:2]] == [("settled", 0), ("settled", 1)]
    assert states[47]["role"] == ("settled", 47) and states[48]["role"] == ("peak", 47)
    assert states[-1]["role"] == ("peak", 0)
    assert states[48]["hold"] == driver.PEAK_STEP_PS and states[49]["hold"] == driver.PEAK_PS
    assert all(item["main"] == 1 and item["post"] == 1 for item in states[:48])
    assert all(item["main"] == 1 and item["post"] == 0 for item in states[48:])
    assert states[40]["codes"]["post3"] == 1 and states[40]["codes"]["post5"] == 1
    assert all(item["codes"]["zqpu3"] == 1 and item["codes"]["zqpu0"] == 0 for item in states)


def test_mode_states_never_change_codes_and_cursors_together():
    states = driver.mode_states()
    assert len(states) == 16
    assert {item["mode"] for item in states} == set(driver.MODES)
    for before, after in zip(states, states[1:]):
        assert before["codes"] == after["codes"] or before["main"] == after["main"]
    for pattern in driver.TRIM_PATTERNS:
        for mode in driver.MODES:
            mains = {item["main"] for item in states if item["zq"] == pattern and item["mode"] == mode}
            assert mains == {0, 1}


def test_state_times_add_the_holds():
    states = [driver.state(hold=100.0), driver.state(hold=200.0), driver.state(hold=50.0)]
    starts, stop = driver.state_times(states, start=150.0)
    assert starts == [150.0, 250.0, 450.0] and stop == 500.0


def test_code_states_put_the_midlevel_first_only_without_the_sweep():
    swept = [item["role"][0] for item in driver.code_states(56, 59)]
    assert swept == ["settled"] * 48 + ["peak"] * 48 + ["mode"] * 16 + ["midlevel"] * 4
    fast = driver.code_states(20, 27, sweep=False)
    assert [item["role"][0] for item in fast] == ["midlevel"] * 4 + ["mode"] * 16
    assert [item["role"] for item in fast[:4]] == [item["role"] for item in driver.midlevel_states(20, 27)]
    assert all(item["zq"] == (20, 27) for item in fast[:4])


def test_only_a_run_with_the_deemphasis_sweep_tries_the_longer_step():
    modes = driver.mode_states() + driver.midlevel_states(56, 59)
    assert driver.code_steps(modes) == driver.CODE_STEPS_PS
    assert driver.code_steps(driver.deemphasis_states(56, 59) + modes) == driver.SWEEP_CODE_STEPS_PS
    assert driver.code_steps(driver.deemphasis_states(56, 59, top=1)) == driver.SWEEP_CODE_STEPS_PS
    assert driver.SWEEP_CODE_STEPS_PS[1:] == driver.CODE_STEPS_PS
    assert driver.SWEEP_CODE_STEPS_PS[0] > driver.CODE_STEPS_PS[0]


def test_a_code_run_that_stalls_at_the_longer_step_runs_again_at_the_next(monkeypatch, tmp_path):
    steps = []

    def run_deck(deck, folder, data, stop):
        step = float(re.search(r"tran (\S+)p", Path(deck).read_text()).group(1))
        steps.append(step)
        if step > 5.0:
            raise RuntimeError("ngspice run code.sp failed: doAnalyses: TRAN:  Timestep too small")
        return {"time": np.array([0.0, stop * 1e-12])}

    monkeypatch.setattr(driver, "run_deck", run_deck)
    monkeypatch.setattr(driver, "read_vdd", lambda header: VDD)
    driver.code_run("header.sp", "cells.sp", tmp_path, driver.deemphasis_states(56, 59, top=2))
    assert steps == [7.5, 5.0]
    steps.clear()
    driver.code_run("header.sp", "cells.sp", tmp_path, driver.mode_states())
    assert steps == [5.0]


def test_code_deck_steps_the_codes_at_the_state_boundaries():
    states = driver.deemphasis_states(56, 59, top=2)
    gates = {("zpu0", "p"): {"up": "gp_zpu0_p"}}
    text, stop = driver.code_deck("header.sp", "cells.sp", VDD, states, gates)
    holds = [driver.FIRST_HOLD_PS, driver.POST_HOLDS_PS[0], driver.POST_HOLDS_PS[1], driver.PEAK_STEP_PS]
    assert stop == driver.CODE_START_PS + sum(holds) + 2 * driver.PEAK_PS
    # codes 0 1 2 2 1 0: post0 rises at the start of state 1, falls at 2, rises at 4 and falls at 5
    starts, _ = driver.state_times(states)
    ramps = " ".join(f"{starts[k]:g}p {VDD * a:g} {starts[k] + driver.EDGE_PS:g}p {VDD * b:g}"
                     for k, a, b in ((1, 0, 1), (2, 1, 0), (4, 0, 1), (5, 1, 0)))
    assert f"vpost0 post0_drive 0 pwl(0p 0 50p 0 {ramps})" in text
    assert f"vpost_n post_n_src 0 pwl(0p 0 50p 0 {starts[3]:g}p 0 {starts[3] + driver.EDGE_PS:g}p 0.7)" in text
    assert "rmain_p main_p_src main_p 50" in text
    assert "v(xd.gp_zpu0_p)" in text and "wrdata code.dat" in text


def test_trim_gates_of_the_driver_deck():
    gates = driver.trim_gates()
    assert len(gates) == 28
    assert all(nets for nets in gates.values())
    assert all(net.lower() not in ("vdd", "vss") for nets in gates.values() for net in nets.values())


def test_trim_gates_refuse_a_deck_without_every_trim_leg(tmp_path):
    deck = tmp_path / "tx_driver.sp"
    deck.write_text("xsw_zpu0_p gp_zpu0_p vss txp vdd vss sst_leg w=1\n")
    with pytest.raises(ValueError):
        driver.trim_gates(deck)


def levels_table(states, levels, moving=None):
    starts, stop = driver.state_times(states)
    times = np.arange(0.0, stop + 1.0, 0.5)
    diff = np.full(times.shape, levels[0])
    for at, item, level in zip(starts, states, levels):
        diff[times > at] = level
    if moving is not None:
        at = starts[moving] + states[moving]["hold"]
        near = (times > at - 10.0) & (times <= at)
        diff[near] += 0.01 * (times[near] - at + 10.0)
    return times, diff


def test_state_levels_read_each_state_and_count_one_still_moving():
    states = driver.deemphasis_states(0, 0, top=1)
    times, diff = levels_table(states, [0.35, 0.34, 0.35, 0.35])
    levels, unsettled = driver.state_levels(times, diff, states)
    assert levels == pytest.approx([0.35, 0.34, 0.35, 0.35])
    assert unsettled == []
    times, diff = levels_table(states, [0.35, 0.34, 0.35, 0.35], moving=1)
    levels, unsettled = driver.state_levels(times, diff, states)
    assert unsettled == [("settled", 1)]
    assert levels[1] == pytest.approx(0.34 + 0.1, rel=1e-6, abs=0)
    times, diff = levels_table(states, [0.35, 0.34, 0.35, 0.35])
    with pytest.raises(ValueError):
        driver.state_levels(times[:-100], diff[:-100], states)


def ideal_levels(units, total=80.0, swing=0.35):
    """Peak and settled levels of a driver of total units with units of post opposing."""
    return [swing] * len(units), [swing * (total - 2 * w) / total for w in units]


def test_deemphasis_of_ideal_legs():
    # 80 units a side: code 25 gives 8.52 dB and code 26 9.12 dB
    peak, settled = ideal_levels(range(48))
    found = driver.deemphasis_figures(peak, settled)
    assert found["levels_db"][25] == pytest.approx(20 * math.log10(80 / 30), rel=1e-9, abs=0)
    assert found["deemph_step_min_db"] == pytest.approx(20 * math.log10(80 / 78), rel=1e-9, abs=0)
    assert found["deemph_step_max_db"] == pytest.approx(20 * math.log10(30 / 28), rel=1e-9, abs=0)
    # codes 40 to 47 settle at zero or below and do not count
    assert found["deemph_max_db"] == pytest.approx(20 * math.log10(80 / 2), rel=1e-9, abs=0)
    assert found["deemph_steps"] == 26


def test_a_code_past_the_limit_falling_back_below_it_is_a_negative_step():
    # post_sel4 without post5: codes 32 to 47 lose a 16-unit leg
    units = [code if code < 32 else code - 16 for code in range(48)]
    found = driver.deemphasis_figures(*ideal_levels(units))
    assert found["deemph_step_min_db"] == pytest.approx(
        20 * math.log10(80 / 48) - 20 * math.log10(80 / 18), rel=1e-9, abs=0)
    assert found["deemph_step_min_db"] < -4


@pytest.mark.parametrize("largest, smallest", [(2, 7), (7, 2)])
def test_the_worst_steps_are_found_wherever_they_are(largest, smallest):
    steps = [0.3] * 9
    steps[largest] = 1.1
    steps[smallest] = -0.2
    db = [0.0]
    for step in steps:
        db.append(db[-1] + step)
    settled = [10 ** (-x / 20) for x in db]
    found = driver.deemphasis_figures([1.0] * len(db), settled)
    assert found["deemph_step_max_db"] == pytest.approx(1.1, rel=1e-9, abs=0)
    assert found["deemph_step_min_db"] == pytest.approx(-0.2, rel=1e-9, abs=0)


def test_steps_wholly_past_the_limit_do_not_count():
    db = [0.0, 4.0, 8.5, 9.5, 9.2, 12.0, 30.0]
    settled = [10 ** (-x / 20) for x in db]
    found = driver.deemphasis_figures([1.0] * len(db), settled)
    assert found["deemph_steps"] == 3
    assert found["deemph_step_min_db"] == pytest.approx(1.0, rel=1e-9, abs=0)
    assert found["deemph_step_max_db"] == pytest.approx(4.5, rel=1e-9, abs=0)
    assert found["deemph_max_db"] == pytest.approx(30.0, rel=1e-9, abs=0)


def test_the_range_stops_at_the_first_code_that_does_not_settle_positive():
    db = [0.0, 3.0, 8.5, 9.6]
    settled = [10 ** (-x / 20) for x in db] + [-0.01, 10 ** (-40 / 20)]
    found = driver.deemphasis_figures([1.0] * len(settled), settled)
    assert found["deemph_max_db"] == pytest.approx(9.6, rel=1e-9, abs=0)
    assert found["deemph_steps"] == 3


@pytest.mark.parametrize("peak, settled", [
    ([0.35], [0.35]),
    ([0.35, 0.35], [0.35]),
    ([0.35, float("nan")], [0.35, 0.34]),
    ([0.35, 0.35], [0.35, float("inf")]),
    ([0.35, -0.01], [0.35, 0.34]),
    ([0.35, 0.35], [-0.01, 0.34]),
])
def test_garbled_deemphasis_levels_are_refused(peak, settled):
    with pytest.raises(ValueError):
        driver.deemphasis_figures(peak, settled)


def test_midlevel_moves_are_taken_against_level_zero_at_the_same_main():
    states = driver.midlevel_states(56, 59, step=8)
    assert [item["role"][1:] for item in states] == [(-8, 1), (0, 1), (0, 0), (8, 0)]
    levels = {(-8, 1): -0.0031, (0, 1): 0.0002, (0, 0): -0.0001, (8, 0): 0.0032}
    ordered = [levels[item["role"][1:]] for item in states]
    positive, negative = driver.midlevel_moves(states, ordered)
    assert positive == pytest.approx(0.0033, rel=1e-9, abs=0)
    assert negative == pytest.approx(-0.0033, rel=1e-9, abs=0)
    positive, negative = driver.midlevel_moves(states, [-level for level in ordered])
    assert positive < 0 < negative
    with pytest.raises(ValueError):
        driver.midlevel_moves(states[:3], ordered[:3])


def test_midlevel_states_need_the_override_to_move():
    # +k turns on txp's pull-up and txn's pull-down, which main low leaves off in the data mode
    states = driver.midlevel_states(56, 59)
    for item in states:
        assert item["mode"] == "midlevel" and item["codes"]["mode0"] == 1 and item["codes"]["mode1"] == 0
        if item["level"] > 0:
            assert item["main"] == 0
        if item["level"] < 0:
            assert item["main"] == 1


@pytest.mark.parametrize("leg, half, bit, mode, main, on", [
    ("zpu3", "up", 0, "midlevel", 1, False),
    ("zpu3", "up", 1, "data", 1, True),
    ("zpu3", "up", 1, "data", 0, False),
    ("zpd3", "down", 1, "data", 0, True),
    ("zpu3", "up", 1, "midlevel", 0, True),
    ("zpd3", "down", 1, "midlevel", 1, True),
    ("zpu3", "up", 1, "pullup", 0, True),
    ("zpd3", "down", 1, "pullup", 0, False),
    ("zpd3", "down", 1, "pulldown", 1, True),
    ("zpu3", "up", 1, "pulldown", 1, False),
    ("zpu3", "down", 1, "pulldown", 1, False),
])
def test_expected_leg_states_follow_the_mode_table(leg, half, bit, mode, main, on):
    assert driver.expected_on(leg, half, bit, mode, main) is on


def mode_table(states, gates, glitch=None):
    """Ideal gate waves for the mode states, with an optional glitch (state index, net, fraction of the hold)."""
    starts, stop = driver.state_times(states)
    times = np.arange(0.0, stop + 1.0, 0.5)
    table = {"time": times}
    for (leg, side), nets in gates.items():
        for half, net in nets.items():
            wave = np.zeros(times.shape)
            for at, item in zip(starts, states):
                zq_pu, zq_pd = item["zq"]
                bit = driver.bits(zq_pu if leg.startswith("zpu") else zq_pd, 7)[int(leg[3:])]
                main = item["main"] if side == "p" else 1 - item["main"]
                on = driver.expected_on(leg, half, bit, item["mode"], main)
                off_level = VDD if half == "up" else 0.0
                wave[times > at] = (VDD - off_level) if on else off_level
            table[driver.gate_vector(net)] = wave
    if glitch is not None:
        index, net, fraction = glitch
        at = starts[index] + fraction * states[index]["hold"]
        near = np.abs(times - at) <= 3.0
        table[driver.gate_vector(net)][near] = VDD / 2
    return times, table


GATES = {(f"z{kind}{k}", side): ({"up": f"gp_zpu{k}_{side}"} if kind == "pu" else {"down": f"gn_zpd{k}_{side}"})
         for kind in ("pu", "pd") for k in range(7) for side in driver.SIDES}


def test_mode_check_of_ideal_legs_finds_nothing():
    states = driver.mode_states()
    times, table = mode_table(states, GATES)
    assert driver.mode_check(times, table, states, GATES, VDD) == (0, 0, 16 * 14)


def test_mode_check_counts_a_glitch_on_an_off_leg():
    states = driver.mode_states()
    # state 1 starts with a main toggle, pattern A leaves zpu1 off
    times, table = mode_table(states, GATES, glitch=(1, "gp_zpu1_p", 0.1))
    assert driver.mode_check(times, table, states, GATES, VDD)[0] == 1
    # state 2 starts with a code change, so its first half is not watched
    times, table = mode_table(states, GATES, glitch=(2, "gp_zpu0_n", 0.2))
    assert driver.mode_check(times, table, states, GATES, VDD)[0] == 0
    times, table = mode_table(states, GATES, glitch=(2, "gp_zpu0_n", 0.8))
    assert driver.mode_check(times, table, states, GATES, VDD)[0] == 1


def test_mode_check_counts_an_enabled_leg_in_the_wrong_state():
    states = driver.mode_states()
    times, table = mode_table(states, GATES)
    # pull-up replica: pattern A's zpd1 must stay off although its bit is set
    index = [k for k, item in enumerate(states) if item["mode"] == "pullup"][0]
    starts, _ = driver.state_times(states)
    inside = (times >= starts[index]) & (times <= starts[index] + states[index]["hold"])
    table[driver.gate_vector("gn_zpd1_p")][inside] = VDD
    assert driver.mode_check(times, table, states, GATES, VDD)[1] == 1
    table[driver.gate_vector("gn_zpd1_n")] = np.full(times.shape, float("nan"))
    with pytest.raises(ValueError):
        driver.mode_check(times, table, states, GATES, VDD)


def test_cursor_delays_put_main_at_zero_and_refuse_a_missing_group():
    assert driver.cursor_delays({"pre": 1.5, "main": 0.0, "post": -2.0}) == {"pre": 1.5, "main": 0.0, "post": -2.0}
    with pytest.raises(ValueError):
        driver.cursor_delays({"pre": None, "main": 0.0, "post": 1.0})
    with pytest.raises(ValueError):
        driver.cursor_delays({"pre": 1.0, "main": 0.0, "post": float("nan")})
    with pytest.raises(ValueError):
        driver.cursor_delays({"main": 0.0, "post": 1.0})


@pytest.mark.parametrize("code, bit", [(1, 0), (5, 0), (2, 1), (6, 1), (4, 2), (8, 3), (24, 3), (40, 3), (16, 4), (32, 5)])
def test_post_holds_follow_the_highest_bit_that_flips(code, bit):
    assert driver.post_hold(code) == driver.POST_HOLDS_PS[bit]
    assert driver.post_hold(0) == driver.FIRST_HOLD_PS


# pad waveforms kept for the IBIS file

def edge_run(stop_ps=900.0):
    """txp rising and txn falling linearly over 10 ps, crossing at 300 ps, on a 0.7 ps grid."""
    times = np.arange(0.0, stop_ps, 0.7)
    rising = 0.2 + 0.3 * np.clip((times - 295.0) / 10.0, 0, 1)
    return times, rising, 0.7 - rising


def test_edge_points_window_the_first_crossing():
    edge = driver.edge_points(*edge_run(), ones_at=250.0)
    assert edge["crossing_ps"] == pytest.approx(driver.EDGE_LEAD_UI * driver.UI_PS)
    assert edge["time_ps"][0] == 0.0 and edge["time_ps"][1] == pytest.approx(1.0)
    assert edge["time_ps"][-1] == pytest.approx((driver.EDGE_LEAD_UI + driver.EDGE_SPAN_UI) * driver.UI_PS)
    # Point 66 lies at 300 - 62.5 + 66 = 303.5 ps, 85% up the edge.
    assert edge["txp"][66] == pytest.approx(0.2 + 0.3 * 0.85)
    assert edge["txn"][66] == pytest.approx(0.5 - 0.3 * 0.85)


def test_edge_points_refuse_a_run_that_stops_inside_the_window():
    with pytest.raises(ValueError, match="edge window"):
        driver.edge_points(*edge_run(500.0), ones_at=250.0)
    times, rising, falling = edge_run()
    with pytest.raises(ValueError, match="crossing"):
        driver.edge_points(times, falling, rising, ones_at=250.0)
