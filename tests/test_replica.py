import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

from txmodel import driver, replica

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("cellgen", ROOT / "xschem" / "cellgen.py")
cellgen = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cellgen)
BENCH_SPEC = importlib.util.spec_from_file_location("replica_bench", ROOT / "benches" / "replica_bench.py")
bench = importlib.util.module_from_spec(BENCH_SPEC)
BENCH_SPEC.loader.exec_module(bench)

VDD = 0.7
UNIT_UP = 4610.0
UNIT_DOWN = 4695.0
TRIM_UNITS = [w / 8 for w in driver.ZQ_WEIGHTS]


def units(code, ffe=8.0):
    return ffe + sum(w for w, bit in zip(TRIM_UNITS, replica.code_bits(code)) if bit)


def ideal_curves(shift=1 / 32, points=141):
    """Replicas of ideal resistive units: A and the pull-down short by shift units, B exact."""
    volts = np.linspace(0.0, VDD, points)
    up_a = [units(c, 8 - shift) * (VDD - volts) / UNIT_UP for c in range(replica.CODES)]
    up_b = [units(c) * (VDD - volts) / UNIT_UP for c in range(replica.CODES)]
    down = [units(c, 8 - shift) * volts / UNIT_DOWN for c in range(replica.CODES)]
    return replica.Curves(volts, up_a, up_b, down)


# parameters shared with the driver

def driver_params():
    text = (ROOT / "spice" / "tx_driver.sp").read_text()
    found = {}
    for line in re.findall(r"^\.param\s+(.*)$", text, re.M):
        found.update(dict(re.findall(r"(\w+)=(\S+)", line)))
    return found


def test_replica_unit_values_are_the_drivers():
    params = driver_params()
    symbol = (ROOT / "xschem" / "cells" / "zq_replica.sym").read_text()
    template = dict(re.findall(r"(\w+)=(\S+)", re.search(r'template="([^"]*)"', symbol).group(1)))
    for name in ("ru", "rd", "rswp", "rswn"):
        assert float(template[name]) == float(params[name]), name
        assert float(cellgen.UNIT_RESISTORS[name]) == float(params[name]), name
    assert template["wire"] == "0.15f"


def leg_units(value, unit, switch):
    """Units of one leg from its resistor expression, with the switch at its nominal value."""
    expression = value.strip("{}").replace("*rfactor", "")
    resistance = eval(expression, {}, {"ru": 3520.0, "rd": 3810.0, "rswp": 1090.0, "rswn": 885.0})
    return (unit + switch) / (resistance + switch) if "-" in expression else unit / resistance


def replica_units():
    """Units of each replica's fixed legs and trim legs from the drawn sheet."""
    text = cellgen.zq_replica().schematic()
    lines = text.split("\n")
    found = {"a": [], "b": [], "d": []}
    for k, line in enumerate(lines):
        if line.startswith("C {res.sym}"):
            value = re.search(r'value="([^"]*)"', line).group(1).replace("\\", "")
            net = lines[k + 1].split("lab=")[1].rstrip("}")
            unit, switch = (4695.0 - 885.0, 885.0) if net.startswith("d_") else (4610.0 - 1090.0, 1090.0)
            found[net[0]].append((net, leg_units(value, unit, switch)))
    return found


def test_a_and_the_pull_down_are_a_quarter_trim_lsb_weak_and_b_is_exact():
    found = replica_units()
    for name in ("a", "b", "d"):
        fixed = sum(u for net, u in found[name] if "ffe" in net)
        trims = [u for net, u in found[name] if "_zq" in net]
        assert trims == pytest.approx(TRIM_UNITS, rel=1e-9)
        assert fixed == pytest.approx(8.0 if name == "b" else 8.0 - 0.25 / 8, rel=1e-9), name


# code arithmetic

def test_crossing_of_a_straight_line():
    codes = np.arange(128)
    assert replica.crossing(codes, 0.01 * (codes - 56.25), rising=True) == pytest.approx(56.25)
    assert replica.crossing(codes, -0.01 * (codes - 30.5), rising=False) == pytest.approx(30.5)


def test_crossing_beyond_the_ends():
    codes = np.arange(8)
    assert replica.crossing(codes, codes + 1.0, rising=True) == -math.inf
    assert replica.crossing(codes, codes - 10.0, rising=True) == math.inf
    assert replica.crossing(codes, codes - 10.0, rising=False) == -math.inf


def test_crossing_takes_the_first_of_a_non_monotonic_run():
    assert replica.crossing([0, 1, 2, 3], [-1.0, 1.0, -1.0, 1.0], rising=True) == pytest.approx(0.5)


def test_crossing_refuses_garbled_values():
    with pytest.raises(ValueError):
        replica.crossing([0, 1, 2], [-1.0, float("nan"), 1.0], rising=True)
    with pytest.raises(ValueError):
        replica.crossing([0, 1, 2], [-1.0, 1.0], rising=True)


def test_search_keeps_the_code_below_the_crossing():
    assert replica.search_code(18.83) == 18
    assert replica.search_code(19.33) == 19
    assert replica.search_code(-math.inf) == 0
    assert replica.search_code(math.inf) == 127
    with pytest.raises(ValueError):
        replica.search_code(float("nan"))


def test_monotonic_violations_both_ways():
    assert replica.monotonic_violations([0.1, 0.2, 0.15, 0.3, 0.25], rising=True) == 2
    assert replica.monotonic_violations([0.1, 0.2, 0.15, 0.3, 0.25], rising=False) == 2
    assert replica.monotonic_violations([0.3, 0.2, 0.1], rising=False) == 0
    assert replica.monotonic_violations([0.3, 0.2, 0.1], rising=True) == 2


def test_margin_from_the_nearer_end():
    assert replica.margin(20) == 20
    assert replica.margin(110) == 17


def test_code_bits_refuse_a_code_out_of_range():
    for code in (-1, 128, 3.5, True):
        with pytest.raises(ValueError):
            replica.code_bits(code)


# curves

def test_node_a_of_ideal_units_is_the_divider():
    curves = ideal_curves()
    for code in (0, 56, 127):
        conductance = units(code, 8 - 1 / 32) / UNIT_UP
        expected = VDD * 400.0 * conductance / (1 + 400.0 * conductance)
        assert curves.node_a(code, 400.0) == pytest.approx(expected, abs=2e-5)
    assert curves.node_a(56, 400.0) > curves.node_a(55, 400.0) + 0.5e-3


def test_node_pdn_of_ideal_units_is_the_divider():
    curves = ideal_curves()
    up = units(60) / UNIT_UP
    down = units(20, 8 - 1 / 32) / UNIT_DOWN
    assert curves.node_pdn(60, 20) == pytest.approx(VDD * up / (up + down), abs=2e-5)
    assert curves.node_pdn(60, 21) < curves.node_pdn(60, 20)


def test_half_lsb_shift_moves_the_crossing_by_half_a_code():
    shifted, exact = ideal_curves(), ideal_curves(shift=0.0)
    codes = range(replica.CODES)
    reference = UNIT_UP / 11.52
    cross = [replica.crossing(codes, [c.node_a(k, reference) - VDD / 2 for k in codes], rising=True)
             for c in (shifted, exact)]
    assert cross[0] - cross[1] == pytest.approx(0.5, abs=0.01)


def test_impedance_of_ideal_replicas():
    curves = ideal_curves()
    assert curves.impedance("up_b", 0, 0.35) == pytest.approx(UNIT_UP / 8, rel=1e-6)
    assert curves.impedance("down", 0, 0.35) == pytest.approx(UNIT_DOWN / (8 - 1 / 32), rel=1e-6)


def test_curves_save_and_load(tmp_path):
    curves = ideal_curves()
    curves.save(tmp_path / "curves.npz")
    again = replica.Curves.load(tmp_path / "curves.npz")
    assert np.array_equal(again.up_a, curves.up_a) and np.array_equal(again.down, curves.down)


def test_curves_refuse_a_missing_or_garbled_file(tmp_path):
    curves = ideal_curves()
    np.savez(tmp_path / "short.npz", volts=curves.volts, up_a=curves.up_a, up_b=curves.up_b)
    with pytest.raises(ValueError):
        replica.Curves.load(tmp_path / "short.npz")
    broken = curves.down.copy()
    broken[3, 7] = np.nan
    with pytest.raises(ValueError):
        replica.Curves(curves.volts, curves.up_a, curves.up_b, broken)
    with pytest.raises(ValueError):
        replica.Curves(curves.volts, curves.up_a[:64], curves.up_b, curves.down)


def resistive_table(instances, volts):
    """Sweep table of ideal legs: every on leg conducts its units, every off leg nothing."""
    table = {"v-sweep": volts, "v(node)": volts}
    weights = {"ffe": 7.0, "ffe_short": 0.96875}
    weights.update({f"zq{k}": w for k, w in enumerate(TRIM_UNITS)})
    weights_b = dict(weights, ffe=8.0)
    for instance in instances:
        for name, leg in replica.RESISTORS:
            on = (instance == "xon10") == (name == "a")
            units_here = (weights_b if name == "b" else weights)[leg]
            if name == "d":
                current = -units_here * volts / UNIT_DOWN
            else:
                current = units_here * (VDD - volts) / UNIT_UP
            table[replica.resistor_vector(instance, name, leg)] = current if on else 0.0 * volts
    return table


def test_curves_from_a_sweep_table():
    volts = np.linspace(0.0, VDD, 141)
    curves = replica.curves_from_table(resistive_table(("xon10", "xon11"), volts), VDD)
    for code in (0, 1, 77, 127):
        assert curves.up_a[code] == pytest.approx(units(code, 7.96875) * (VDD - volts) / UNIT_UP)
        assert curves.up_b[code] == pytest.approx(units(code) * (VDD - volts) / UNIT_UP)
        assert curves.down[code] == pytest.approx(units(code, 7.96875) * volts / UNIT_DOWN)


def test_curves_refuse_a_short_or_incomplete_sweep():
    volts = np.linspace(0.0, 0.5, 141)
    with pytest.raises(ValueError):
        replica.curves_from_table(resistive_table(("xon10", "xon11"), volts), VDD)
    table = resistive_table(("xon10", "xon11"), np.linspace(0.0, VDD, 141))
    del table[replica.resistor_vector("xon11", "d", "zq3")]
    with pytest.raises(KeyError):
        replica.curves_from_table(table, VDD)


def test_compose_adds_on_legs_and_off_leakage():
    volts = np.zeros(3)
    on = [np.full(3, 2.0 ** k) for k in range(7)]
    off = [np.full(3, 1e-3) for _ in range(7)]
    assert replica.compose(volts, on, off, np.full(3, 100.0), 5)[0] == pytest.approx(100 + 1 + 4 + 5e-3)


# driver side

def driver_table(volts):
    """Driver sweep of ideal legs: the ammeter reads minus the side's current into the pad."""
    table = {"v-sweep": volts, "v(node)": volts}
    fixed_up, fixed_down = 64 * (VDD - volts) / UNIT_UP, -64 * volts / UNIT_DOWN
    for name, other in (("pu", "pd"), ("pd", "pu")):
        total = fixed_up.copy() if name == "pu" else fixed_down.copy()
        for k, weight in enumerate(driver.ZQ_WEIGHTS):
            up = weight * (VDD - volts) / UNIT_UP
            down = -weight * volts / UNIT_DOWN
            table[f"@r.x{name}.xsw_zpu{k}_p.r1[i]"] = up if name == "pu" else 0 * volts
            table[f"@r.x{name}.xsw_zpd{k}_p.r2[i]"] = down if name == "pd" else 0 * volts
            total = total + (up if name == "pu" else down)
        table[f"i(vpad_{name})"] = -total
    return table


def test_driver_curves_and_crossings_of_ideal_legs():
    volts = np.arange(0.15, 0.555, 0.005)
    found, pull_up, pull_down = replica.driver_curves_from_table(driver_table(volts), VDD)
    assert driver.impedance(found, pull_up[0], 0.525) == pytest.approx(UNIT_UP / 64, rel=1e-6)
    assert driver.impedance(found, pull_down[127], 0.175) == pytest.approx(UNIT_DOWN / 127.5, rel=1e-6)
    up_cross, down_cross = replica.driver_data_crossings(found, pull_up, pull_down, VDD)
    assert UNIT_UP / (64 + 0.5 * up_cross) == pytest.approx(50.0, rel=2e-3)
    assert UNIT_DOWN / (64 + 0.5 * down_cross) == pytest.approx(50.0, rel=2e-3)


def test_driver_crossings_at_the_replica_condition():
    volts = np.arange(0.15, 0.555, 0.005)
    found, pull_up, pull_down = replica.driver_curves_from_table(driver_table(volts), VDD)
    up_cross, down_cross = replica.driver_crossings(found, pull_up, pull_down, VDD, 396.0, 80)
    assert UNIT_UP / (64 + 0.5 * up_cross) == pytest.approx(49.5, rel=2e-3)
    pull_up_ohm = UNIT_UP / (64 + 40)
    assert UNIT_DOWN / (64 + 0.5 * down_cross) == pytest.approx(pull_up_ohm, rel=2e-3)
    with pytest.raises(ValueError):
        replica.driver_crossings(found, -pull_up, pull_down, VDD, 396.0, 80)


def test_driver_curves_refuse_a_sweep_that_misses_a_level():
    volts = np.arange(0.15, 0.40, 0.005)
    with pytest.raises(ValueError):
        replica.driver_curves_from_table(driver_table(volts), VDD)


def test_error_is_signed_and_scaled_by_eight():
    assert replica.error_pct(8 * 51.0, 50.0) == pytest.approx(2.0)
    assert replica.error_pct(8 * 50.0, 51.0) == pytest.approx(-1.96078, rel=1e-4)
    with pytest.raises(ValueError):
        replica.error_pct(0.0, 50.0)


def test_compare_at_matching_scale_is_zero_and_sees_a_weak_driver():
    curves = ideal_curves(shift=0.0)
    volts = np.linspace(0.0, VDD, 141)
    pull_up = np.array([units(c) * 8 * (VDD - volts) / UNIT_UP for c in range(replica.CODES)])
    pull_down = np.array([-units(c) * 8 * volts / UNIT_DOWN for c in range(replica.CODES)])
    found = replica.compare(curves, volts, pull_up, pull_down, VDD, 56, 59)
    assert all(abs(value) < 1e-6 for value in found.values())
    found = replica.compare(curves, volts, 0.5 * pull_up, pull_down, VDD, 56, 59)
    assert found["up_mid"] == pytest.approx(-50.0, rel=1e-6)
    assert found["down_mid"] == pytest.approx(0.0, abs=1e-6)


# code run

def test_gray_order_changes_one_bit_a_state():
    codes = [replica.gray(n) for n in range(replica.CODES)]
    assert sorted(codes) == list(range(replica.CODES))
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(codes, codes[1:]))
    assert replica.flipped_bit(64) == 6 and replica.flipped_bit(12) == 2


def test_code_sequence_holds_each_code_at_the_end_of_its_state():
    starts, stop = replica.state_starts()
    ends = np.append(starts[1:], stop) - 1.0
    levels = []
    for bit in range(7):
        times, values = zip(*replica.code_sequence_points(bit, VDD))
        levels.append(np.interp(ends, times, values) > VDD / 2)
    held = [sum(int(levels[bit][n]) << bit for bit in range(7)) for n in range(replica.CODES)]
    assert held == [replica.gray(n) for n in range(replica.CODES)]


def node_run(values_by_code, tail=0.0):
    """Table of a node that steps to each code's value at its state's start."""
    starts, stop = replica.state_starts()
    time, node = [], []
    for number, start in enumerate(starts):
        end = starts[number + 1] if number + 1 < len(starts) else stop
        value = values_by_code[replica.gray(number)]
        time += [start + 1.0, end - 0.5 * (end - start), end]
        node += [value + tail, value + tail, value]
    return {"time": np.array(time) * 1e-12, "v(zq)": np.array(node)}


def test_state_values_map_states_back_to_codes():
    expected = 0.28 + 0.001 * np.arange(replica.CODES)
    found, moving = replica.state_values(node_run(expected), "v(zq)")
    assert found == pytest.approx(expected)
    assert moving == pytest.approx(0.0, abs=1e-12)
    _, moving = replica.state_values(node_run(expected, tail=2e-4), "v(zq)")
    assert moving > replica.SETTLED_V


def test_state_values_refuse_a_run_that_stopped_short():
    table = node_run(np.zeros(replica.CODES))
    table["time"] = table["time"][:-10]
    table["v(zq)"] = table["v(zq)"][:-10]
    with pytest.raises(ValueError):
        replica.state_values(table, "v(zq)")


# tables

def test_read_table_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(ValueError):
        replica.read_table(tmp_path / "none.dat", "v-sweep")
    path = tmp_path / "garbled.dat"
    path.write_text("v-sweep v(node)\n0 0\n0.1 abc\n")
    with pytest.raises(ValueError):
        replica.read_table(path, "v-sweep")
    path.write_text("time v(node)\n0 0\n0.1 0.1\n")
    with pytest.raises(ValueError):
        replica.read_table(path, "v-sweep")
    path.write_text("v-sweep v(node)\n0 0\n0.1 0.1\n")
    assert replica.read_table(path, "v-sweep")["v(node)"][1] == pytest.approx(0.1)


def test_read_param_refuses_a_missing_parameter(tmp_path):
    header = tmp_path / "header.sp"
    header.write_text(".param vdd=0.7\n.param rref_factor=0.99\n")
    assert replica.read_param(header, "rref_factor") == pytest.approx(0.99)
    with pytest.raises(ValueError):
        replica.read_param(header, "rfactor")


# bench

def test_bench_figures_sign_of_the_rounding():
    found = {"zq_pu_crossing": 20.9, "zq_pd_crossing": 27.2, "zq_pu_code": 20, "zq_pd_code": 27,
             "zq_pu_code_unshifted": 19, "driver_zq_pu_crossing": 20.4, "driver_zq_pd_crossing": 26.6,
             "driver_zq_pu_crossing_data": 21.0, "driver_zq_pd_crossing_data": 26.0,
             "errors": {"up_mid": 0.5, "up_data": 1.0, "down_mid": -0.5, "down_data": -1.0},
             "monotonic_violations": 0, "idle_current_ua": 0.2, "curve_node_error_mv": 0.01}
    figures = dict(bench.figures(found))
    assert figures["zq_pu_rounding_codes"] == pytest.approx(-0.4)
    assert figures["zq_pd_rounding_codes"] == pytest.approx(0.4)
    assert figures["zq_pu_margin_codes"] == 20 and figures["zq_pd_margin_codes"] == 27
    assert figures["replica_down_error_data_pct"] == -1.0
