import math
import shutil

import numpy as np
import pytest

from test_calibration import UNIT_DOWN, UNIT_UP, VDD, resistor_branches
from txmodel import calibration, driver, output_impedance

COMPARATOR = {"offset_v": 0.0, "trim_step_v": 1.5e-3, "trim_low_v": -48e-3, "trim_high_v": 46.5e-3,
              "decision_s": 100e-12}


# Slope and worst side

def test_slope_of_a_resistor_gives_its_value():
    volts = 0.45 + np.array([-4e-3, 0.0, 4e-3])
    assert output_impedance.slope_impedance(volts, (0.6 - volts) / 47.0) == pytest.approx(47.0, rel=1e-9)
    assert output_impedance.slope_impedance(volts, (0.6 - volts) / 23.5) == pytest.approx(23.5, rel=1e-9)


def test_a_rising_current_is_refused():
    volts = np.array([0.3, 0.31])
    with pytest.raises(ValueError):
        output_impedance.slope_impedance(volts, (volts - 0.1) / 50.0)


@pytest.mark.parametrize("volts, currents", [
    ([0.3], [1e-3]),
    ([0.3, 0.3], [1e-3, 2e-3]),
    ([0.3, 0.31], [1e-3, math.nan]),
    ([0.3, 0.31, 0.32], [1e-3, 2e-3]),
])
def test_garbled_forced_points_are_refused(volts, currents):
    with pytest.raises(ValueError):
        output_impedance.slope_impedance(volts, currents)


@pytest.mark.parametrize("first, second, wanted", [(47.0, 52.0, ("p", 47.0)), (52.0, 47.0, ("n", 47.0)),
                                                   (56.0, 45.0, ("p", 56.0)), (45.0, 56.0, ("n", 56.0))])
def test_worst_side_is_the_one_farther_from_50_in_both_orders(first, second, wanted):
    value, side = output_impedance.worst({"p": first, "n": second})
    assert (side, value) == wanted


@pytest.mark.parametrize("impedances", [{"p": 50.0}, {"p": 50.0, "n": math.nan}, {"p": 50.0, "n": -3.0},
                                        {"p": 50.0, "n": 49.0, "x": 48.0}])
def test_worst_side_refuses_a_missing_or_garbled_side(impedances):
    with pytest.raises(ValueError):
        output_impedance.worst(impedances)


# Reading the runs

LOG = """Circuit: * tx_driver output impedance at fixed codes
v(txp_one) = 4.812345e-01
v(txn_one) = 2.1e-01
v(txp_zero) = 2.200000e-01
v(txn_zero) = 4.700000e-01
impedance_analysis_done
"""


def test_levels_are_read_from_the_print_lines():
    assert output_impedance.read_levels(LOG) == {"one": (0.4812345, 0.21), "zero": (0.22, 0.47)}


@pytest.mark.parametrize("text", [LOG.replace("v(txn_zero) = 4.700000e-01\n", ""),
                                  LOG.replace("4.700000e-01", "nan"),
                                  LOG.replace("4.700000e-01", "garbage"),
                                  LOG + "v(txp_one) = 4.9e-01\n"])
def test_garbled_levels_are_refused(text):
    with pytest.raises(ValueError):
        output_impedance.read_levels(text)


def test_garbled_forced_tables_are_refused(tmp_path):
    path = tmp_path / "forced.dat"
    with pytest.raises(ValueError):
        output_impedance.read_forced(path)
    path.write_text("v-sweep v(delta)\n-0.004 -0.004\n0 0\n")
    with pytest.raises(ValueError):
        output_impedance.read_forced(path)
    path.write_text("v-sweep v(delta)\n-0.004 -0.004\n0 x\n0.004 0.004\n")
    with pytest.raises(ValueError):
        output_impedance.read_forced(path)


# A resistor network in ngspice

FAKE_DRIVER = """* tx_driver stand-in for the test: each pad a Thevenin source of its main cursor
.subckt tx_driver {ports} wdrv=0.15f
ep tp 0 main_p 0 1
rp tp txp 46
en tn 0 main_n 0 1
rn tn txn 53
.ends
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_impedance_of_a_resistor_network_in_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=0.7\n.param rfactor=1.0\n.param cfactor=1.0\n.param rref_factor=1.0\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    ports = " ".join(driver.CURSORS + driver.CODE_PORTS + ["txp", "txn", "vdd", "vss"])
    fake = tmp_path / "tx_driver.sp"
    fake.write_text(FAKE_DRIVER.format(ports=ports))
    found = output_impedance.measure(header, netlist, tmp_path / "run", 60, 48, 3, driver_deck=fake)
    assert found["p"]["high"] == pytest.approx(46.0, rel=1e-4)
    assert found["p"]["low"] == pytest.approx(46.0, rel=1e-4)
    assert found["n"]["high"] == pytest.approx(53.0, rel=1e-4)
    assert found["n"]["low"] == pytest.approx(53.0, rel=1e-4)
    # the data driver's 50 ohm cursor source carries no current, so each pad
    # divides 0.7 V across 46 + 100 + 53 ohm
    assert found["p"]["v_high"] == pytest.approx(0.7 * (100 + 53) / 199, rel=1e-4)
    assert found["n"]["v_low"] == pytest.approx(0.7 * 53 / 199, rel=1e-4)


# The model's impedance and its error stack

def weak_replica(branches):
    """Replica A and the pull-down replica half a code (a quarter unit) weak."""
    ideal = calibration.ideal_replica(branches)
    volts = ideal.volts
    quarter_up = 0.25 * (VDD - volts) / UNIT_UP / calibration.REPLICA_SCALE
    quarter_down = 0.25 * volts / UNIT_DOWN / calibration.REPLICA_SCALE
    return calibration.ReplicaCurves(volts, ideal.pull_up_a - quarter_up, ideal.pull_up_b,
                                     ideal.pull_down - quarter_down)


def test_model_impedance_of_the_resistor_driver():
    found = output_impedance.model_impedances(resistor_branches(), 60, 48, 0)
    for side in driver.SIDES:
        assert found[side]["high"] == pytest.approx(UNIT_UP / 94, rel=1e-4)
        assert found[side]["low"] == pytest.approx(UNIT_DOWN / 88, rel=1e-4)
    trimmed = output_impedance.model_impedances(resistor_branches(), 60, 48, 8)
    assert trimmed["p"]["high"] == pytest.approx(UNIT_UP / 95, rel=1e-4)
    assert trimmed["n"]["low"] == pytest.approx(UNIT_DOWN / 89, rel=1e-4)
    assert trimmed["p"]["low"] == pytest.approx(UNIT_DOWN / 88, rel=1e-4)
    assert trimmed["n"]["high"] == pytest.approx(UNIT_UP / 94, rel=1e-4)


def stack_of(replica, rref_factor=1.0, residues=(0.0, 0.0), applied=None):
    branches = resistor_branches()
    model = calibration.CornerModel(branches, replica(branches), COMPARATOR)
    applied = applied or {"zq_pu": 60, "zq_pd": 48, "level": 0}
    return output_impedance.error_stack(model, VDD, rref_factor, residues, applied)


def terms(stack):
    return dict(stack["terms"])


def test_a_half_code_weak_replica_leaves_no_scale_error():
    stacks = stack_of(weak_replica)
    for key, stack in stacks.items():
        assert stack["total"] == pytest.approx(0.0, abs=1e-3)
        assert all(value == pytest.approx(0.0, abs=0.01) for value in terms(stack).values()), key
        assert stack["crossing"] == pytest.approx(60.0 if key[1] == "high" else 48.0, abs=0.01)


def test_an_exact_replica_shows_the_half_code_of_the_floor():
    # Half a code is a quarter unit of the 94 that make 50 ohm, +0.266%
    high = stack_of(calibration.ideal_replica)[("p", "high")]
    assert terms(high)["replica scale and bias point"] == pytest.approx(100 * (94 / 93.75 - 1), rel=0.02)
    assert terms(high)["quantisation"] == pytest.approx(-100 * (94 / 93.75 - 1), rel=0.02)


def test_the_reference_moves_the_pull_up_and_the_pull_down_alike():
    stacks = stack_of(weak_replica, rref_factor=0.99, applied={"zq_pu": 62, "zq_pd": 50, "level": 0})
    high, low = stacks[("n", "high")], stacks[("n", "low")]
    assert terms(high)["reference"] == pytest.approx(-1.0, abs=0.02)
    assert terms(low)["pull-up reference"] == pytest.approx(-1.0, abs=0.02)
    assert sum(terms(high).values()) == pytest.approx(high["total"], abs=1e-9)
    assert sum(terms(low).values()) == pytest.approx(low["total"], abs=1e-9)
    assert high["total"] == pytest.approx(100 * (UNIT_UP / 95 / 50 - 1), rel=1e-3)


def test_the_level_trim_shows_on_its_own_halves():
    stacks = stack_of(weak_replica, applied={"zq_pu": 60, "zq_pd": 48, "level": 8})
    assert terms(stacks[("p", "high")])["level trim"] == pytest.approx(100 * (94 / 95 - 1), rel=1e-3)
    assert terms(stacks[("n", "low")])["level trim"] == pytest.approx(100 * (88 / 89 - 1), rel=1e-3)
    assert terms(stacks[("n", "high")])["level trim"] == pytest.approx(0.0, abs=1e-9)
    assert terms(stacks[("p", "low")])["level trim"] == pytest.approx(0.0, abs=1e-9)


def test_a_comparator_residue_is_cancelled_by_the_swap():
    offset = stack_of(weak_replica, residues=(3e-3, 3e-3))
    for key in offset:
        assert abs(terms(offset[key])["comparator residue"]) < 0.02


@pytest.mark.parametrize("straight, swapped, sign", [(3e-3, 1e-3, 1), (1e-3, 3e-3, -1)])
def test_unequal_residues_move_the_mean_by_half_their_difference(straight, swapped, sign):
    # The mean crossing moves by (swapped - straight) / 2 of node voltage, so
    # 1 mV lower puts the pull-up code lower and the impedance higher.
    replicas = calibration.Replicas(resistor_branches(), weak_replica(resistor_branches()), VDD)
    step_v = calibration.expected_codes(replicas)["step_v"]["zq_pu"]
    codes = 1e-3 / step_v
    wanted = sign * 100 * (94 / (94 - 0.5 * codes) - 1)
    high = stack_of(weak_replica, residues=(straight, swapped))[("p", "high")]
    assert terms(high)["comparator residue"] == pytest.approx(wanted, rel=0.1)


def test_a_replica_far_off_is_taken_at_the_end_of_the_range():
    def strong(branches):
        ideal = calibration.ideal_replica(branches)
        return calibration.ReplicaCurves(ideal.volts, 3 * ideal.pull_up_a, ideal.pull_up_b, ideal.pull_down)
    stacks = stack_of(strong, applied={"zq_pu": 0, "zq_pd": 48, "level": 0})
    assert "zq_pu replica" in stacks[("p", "high")]["clipped"]
    assert math.isfinite(stacks[("p", "high")]["total"])
