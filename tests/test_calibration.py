import math

import numpy as np
import pytest

from txmodel import calibration, driver

VDD = 0.7
UNIT_UP = 4700.0
UNIT_DOWN = 4400.0

WEIGHTS = driver.LEG_WEIGHTS


def resistor_branches(unit_up=UNIT_UP, unit_down=UNIT_DOWN, level_curves=False, points=141):
    """Every branch a plain resistor: a unit leg is unit_up ohm to vdd, unit_down ohm to ground.

    Like the transistor sweep, the level legs have no on curves unless level_curves is set.
    """
    volts = np.linspace(0.0, VDD, points)
    on, off = {}, {}
    for side in driver.SIDES:
        for leg in driver.LEGS:
            if level_curves or not leg.startswith("lvl"):
                on[(side, leg, "up")] = WEIGHTS[leg] * (VDD - volts) / unit_up
                on[(side, leg, "down")] = -WEIGHTS[leg] * volts / unit_down
            off[(side, leg, "up")] = np.zeros(points)
            off[(side, leg, "down")] = np.zeros(points)
    return driver.Branches(volts, on, off)


def ideal(branches=None, vdd=VDD, **options):
    """Replicas whose replica curves are exact 1/8 copies of side p."""
    branches = branches if branches is not None else resistor_branches()
    return calibration.Replicas(branches, calibration.ideal_replica(branches), vdd, **options)


def trim_units(code):
    return 0.5 * code


def divider(g_top, g_bottom):
    return VDD * g_top / (g_top + g_bottom)


# Replica nodes

@pytest.mark.parametrize("code", [0, 37, 60, 127])
def test_pull_up_replica_is_the_divider_with_the_reference(code):
    replicas = ideal()
    g_side = (64 + trim_units(code)) / UNIT_UP
    wanted = divider(g_side / 8, 1 / 400.0)
    assert replicas.pull_up_node(code) == pytest.approx(wanted, abs=2e-6)


def test_reference_factor_and_open_pin():
    branches = resistor_branches()
    low = ideal(branches, rref_factor=0.99).pull_up_node(60)
    high = ideal(branches, rref_factor=1.01).pull_up_node(60)
    assert low < VDD / 2 < high
    assert low == pytest.approx(divider(94 / UNIT_UP / 8, 1 / 396.0), abs=2e-6)
    assert ideal(branches, reference=False).pull_up_node(0) == pytest.approx(VDD)


@pytest.mark.parametrize("pull_up, pull_down", [(60, 48), (60, 0), (10, 127)])
def test_pull_down_replica_is_the_divider_of_both_replicas(pull_up, pull_down):
    replicas = ideal()
    g_up = (64 + trim_units(pull_up)) / UNIT_UP
    g_down = (64 + trim_units(pull_down)) / UNIT_DOWN
    assert replicas.pull_down_node(pull_up, pull_down) == pytest.approx(divider(g_up, g_down), abs=2e-6)


def test_strength_scales_one_half_only():
    weak = ideal(strength={"up": 0.5})
    g_side = 0.5 * (64 + trim_units(60)) / UNIT_UP
    assert weak.pull_up_node(60) == pytest.approx(divider(g_side / 8, 1 / 400.0), abs=2e-6)
    g_up = 0.5 * (64 + trim_units(60)) / UNIT_UP
    g_down = (64 + trim_units(20)) / UNIT_DOWN
    assert weak.pull_down_node(60, 20) == pytest.approx(divider(g_up, g_down), abs=2e-6)


# Mid-level pads

def thevenin(up_units, down_units):
    g_up, g_down = up_units / UNIT_UP, down_units / UNIT_DOWN
    return divider(g_up, g_down), 1.0 / (g_up + g_down)


def mid_level_difference(pull_up, pull_down, level, load):
    extra = 0.125 * abs(level)
    p_up, p_down = 32 + trim_units(pull_up), 32 + trim_units(pull_down)
    n_up, n_down = p_up, p_down
    if level > 0:
        p_up, n_down = p_up + extra, n_down + extra
    elif level < 0:
        p_down, n_up = p_down + extra, n_up + extra
    v_p, r_p = thevenin(p_up, p_down)
    v_n, r_n = thevenin(n_up, n_down)
    return (v_p - v_n) * load / (load + r_p + r_n)


@pytest.mark.parametrize("level", [-31, -5, 0, 3, 31])
def test_mid_level_difference_from_the_thevenin_sides(level):
    replicas = ideal(load_ohm=100.0)
    txp, txn = replicas.pads(60, 48, level)
    assert txp - txn == pytest.approx(mid_level_difference(60, 48, level, 100.0), abs=2e-7)
    assert 0.3 * VDD < txn < 0.7 * VDD


def test_mid_level_rises_with_level_and_takes_the_driver_offset():
    plain = ideal()
    shifted = ideal(driver_offset=3e-3)
    differences = [np.subtract(*plain.pads(60, 48, level)) for level in range(-31, 32)]
    assert np.all(np.diff(differences) > 0)
    assert differences[31] == pytest.approx(0.0, abs=1e-9)
    assert np.subtract(*shifted.pads(60, 48, 7)) - differences[31 + 7] == pytest.approx(3e-3, abs=1e-9)


def test_level_legs_scaled_from_main_match_their_own_curves():
    scaled = ideal()
    measured = ideal(resistor_branches(level_curves=True))
    for level in (-17, 9):
        assert scaled.pads(60, 48, level) == pytest.approx(measured.pads(60, 48, level), abs=1e-9)


def test_mid_level_legs_split_the_units_evenly():
    legs = calibration.mid_level_legs("p", 0, 0, 0)
    up = sum(WEIGHTS[leg] for leg, half in legs if half == "up")
    down = sum(WEIGHTS[leg] for leg, half in legs if half == "down")
    assert (up, down) == (32, 32)
    assert ("lvl0", "up") in calibration.mid_level_legs("p", 0, 0, 1)
    assert ("lvl0", "down") in calibration.mid_level_legs("n", 0, 0, 1)
    assert ("lvl4", "down") in calibration.mid_level_legs("p", 0, 0, -16)
    with pytest.raises(ValueError):
        calibration.mid_level_legs("p", 0, 0, -32)


def test_comparator_inputs_follow_mode_and_select():
    replicas = ideal()
    assert replicas.inputs(0, 0, 64, 64, 0) == (VDD / 2, VDD / 2)
    assert replicas.inputs(2, 1, 60, 48, 0) == (replicas.pull_up_node(60), VDD / 2)
    assert replicas.inputs(3, 1, 60, 48, 0) == (replicas.pull_down_node(60, 48), VDD / 2)
    assert replicas.inputs(1, 2, 60, 48, 4) == replicas.pads(60, 48, 4)
    for mode, select in ((0, 1), (1, 1), (2, 2), (0, 2), (1, 3)):
        with pytest.raises(ValueError):
            replicas.inputs(mode, select, 60, 48, 0)


# Comparator

def test_straight_and_swapped_decisions_mirror():
    comparator = calibration.Comparator()
    for v_pos, v_neg in ((0.351, 0.350), (0.349, 0.350)):
        straight = comparator.decide(v_pos, v_neg, 32, swap=False)
        swapped = comparator.decide(v_pos, v_neg, 32, swap=True)
        assert straight == (v_pos > v_neg)
        assert swapped == (not straight)


def test_offset_stays_with_the_comparator_when_swapped():
    comparator = calibration.Comparator(offset=3e-3)
    # 2 mV below: the offset wins both ways round
    assert comparator.decide(0.348, 0.350, 32, swap=False)
    assert comparator.decide(0.348, 0.350, 32, swap=True)
    # Trim 30 takes 3 mV off, so the inputs decide again
    assert comparator.decide(0.3501, 0.350, 30, swap=False)
    assert not comparator.decide(0.3501, 0.350, 30, swap=True)
    assert comparator.residue(30) == pytest.approx(0.0)
    assert calibration.Comparator(offset=-37.5e-3).residue(57) == pytest.approx(0.0)


def test_trim_outside_six_bits_is_refused():
    comparator = calibration.Comparator()
    for trim in (-1, 64):
        with pytest.raises(ValueError):
            comparator.residue(trim)


def test_noise_is_seeded_and_of_the_stated_sigma():
    first = calibration.Comparator(noise=1e-3, seed=4)
    second = calibration.Comparator(noise=1e-3, seed=4)
    draws = [first.decide(0.351, 0.350, 32, False) for _ in range(4000)]
    assert draws == [second.decide(0.351, 0.350, 32, False) for _ in range(4000)]
    # 1 mV above with 1 mV rms: 84% ones
    assert np.mean(draws) == pytest.approx(0.841, abs=0.02)


@pytest.mark.parametrize("settings", [{"noise": -1e-3}, {"offset": math.nan}, {"decision_cycles": 0}])
def test_bad_comparator_settings_are_refused(settings):
    with pytest.raises(ValueError):
        calibration.Comparator(**settings)


# Crossings and expected codes

def test_crossing_interpolates_in_both_directions():
    codes = np.arange(5)
    assert calibration.crossing(codes, [-3.0, -1.0, 1.0, 3.0, 5.0], rising=True) == pytest.approx(1.5)
    assert calibration.crossing(codes, [3.0, 1.0, -1.0, -3.0, -5.0], rising=False) == pytest.approx(1.5)
    assert calibration.crossing(codes, [-4.0, -1.0, 2.0, 3.0, 5.0], rising=True) == pytest.approx(4 / 3)


def test_crossing_past_either_end():
    codes = np.arange(4)
    assert calibration.crossing(codes, [1.0, 2.0, 3.0, 4.0], rising=True) == -math.inf
    assert calibration.crossing(codes, [-4.0, -3.0, -2.0, -1.0], rising=True) == math.inf
    assert calibration.crossing(codes, [-1.0, -2.0, -3.0, -4.0], rising=False) == -math.inf
    assert calibration.crossing(codes, [4.0, 3.0, 2.0, 1.0], rising=False) == math.inf
    # A flat node at the rail, as with the zq pin open, clips low when it should rise
    assert calibration.crossing(codes, [0.35] * 4, rising=True) == -math.inf


@pytest.mark.parametrize("values", [[-1.0, 1.0, -1.0, 2.0], [-1.0, math.nan, 1.0, 2.0], [-1.0, 1.0]])
def test_garbled_crossings_are_refused(values):
    with pytest.raises(ValueError):
        calibration.crossing(np.arange(4), values, rising=True)


def test_expected_codes_of_the_resistor_driver():
    # 94 units of 4700 ohm make 50 ohm, so the pull-up crosses at code 60 and
    # the 4400 ohm pull-down matches it with 88 units, code 48.
    replicas = ideal()
    codes = calibration.expected_codes(replicas)
    assert codes["zq_pu"] == pytest.approx(60.0, abs=1e-6)
    assert codes["zq_pd"] == pytest.approx(48.0, abs=1e-6)
    assert codes["level"] == pytest.approx(0.0, abs=1e-6)
    step = mid_level_difference(60, 48, 1, calibration.LOAD_OHM)
    assert codes["step_v"]["level"] == pytest.approx(step, rel=0.02)

    shifted = ideal(driver_offset=2e-3)
    assert calibration.expected_codes(shifted)["level"] == pytest.approx(-2e-3 / step, abs=0.1)


def test_expected_pull_down_follows_the_applied_pull_up():
    replicas = ideal()
    at_50 = calibration.expected_codes(replicas, zq_pu=50)
    assert at_50["zq_pd"] == pytest.approx(2 * ((64 + 25) * UNIT_DOWN / UNIT_UP - 64), abs=0.05)


def test_clamp_code():
    assert calibration.clamp_code(-math.inf, 0, 127) == 0
    assert calibration.clamp_code(math.inf, 0, 127) == 127
    assert calibration.clamp_code(56.6, 0, 127) == 57


def test_channel_adds_a_few_ohms():
    assert 1.0 < calibration.channel_dc_ohm() < 30.0


# Garbled inputs

def test_replicas_refuse_what_is_not_a_branch_set():
    with pytest.raises(TypeError):
        calibration.Replicas({"volts": [0, 0.7]}, calibration.ideal_replica(resistor_branches()), VDD)
    with pytest.raises(TypeError):
        calibration.Replicas(resistor_branches(), {"volts": [0, 0.7]}, VDD)


def test_replicas_refuse_a_missing_curve():
    branches = resistor_branches()
    del branches.on[("p", "zpu3", "up")]
    with pytest.raises(ValueError):
        ideal(branches)


def test_replicas_refuse_a_grid_that_misses_the_supply():
    with pytest.raises(ValueError):
        ideal(vdd=0.75)


def test_replicas_refuse_a_side_current_that_does_not_fall():
    branches = resistor_branches()
    branches.off[("p", "post5", "down")] = np.linspace(0.0, 1.0, branches.volts.size)
    with pytest.raises(ValueError):
        ideal(branches).pull_up_node(10)


def test_branches_survive_a_round_trip(tmp_path):
    branches = resistor_branches()
    calibration.save_branches(tmp_path / "tt.npz", branches)
    loaded = calibration.load_branches(tmp_path / "tt.npz")
    assert set(loaded.on) == set(branches.on) and set(loaded.off) == set(branches.off)
    assert np.array_equal(loaded.on[("n", "main", "down")], branches.on[("n", "main", "down")])


def test_garbled_branch_files_are_refused(tmp_path):
    np.savez(tmp_path / "no_grid.npz", curve=np.zeros(4))
    with pytest.raises(ValueError):
        calibration.load_branches(tmp_path / "no_grid.npz")
    np.savez(tmp_path / "short.npz", volts=np.linspace(0, VDD, 141), **{"on|p|main|up": np.zeros(3)})
    with pytest.raises(ValueError):
        calibration.load_branches(tmp_path / "short.npz")


@pytest.mark.parametrize("stuck", [0, 1])
def test_a_stuck_comparator_ignores_its_inputs(stuck):
    comparator = calibration.Comparator(stuck=stuck, noise=1e-3)
    answers = {comparator.decide(high, low, 32, swap) for high, low in ((0.5, 0.1), (0.1, 0.5)) for swap in (False, True)}
    assert answers == {bool(stuck)}


def test_a_comparator_stuck_at_anything_else_is_refused():
    with pytest.raises(ValueError):
        calibration.Comparator(stuck=2)


# Replica curves and the corner model

def square_law_replica(points=141):
    """Replica currents that bend like a switch in series with its resistor:
    I_up = k (vdd - V)^1.5 and I_down = k V^1.5, k rising with the code."""
    volts = np.linspace(0.0, VDD, points)
    strength = 1e-3 * (1.0 + np.arange(calibration.ZQ_TOP + 1) / 64.0)[:, None]
    up = strength * (VDD - volts) ** 1.5
    down = 1.1 * strength * volts ** 1.5
    return calibration.ReplicaCurves(volts, up, 0.98 * up, down)


@pytest.mark.parametrize("code", [0, 45, 127])
def test_pull_up_node_against_the_direct_curve(code):
    from scipy import optimize
    replica = square_law_replica()
    replicas = calibration.Replicas(resistor_branches(), replica, VDD, rref_factor=0.99)
    k = 1e-3 * (1.0 + code / 64.0)
    direct = optimize.brentq(lambda v: k * (VDD - v) ** 1.5 - v / 396.0, 0.0, VDD)
    assert replicas.pull_up_node(code) == pytest.approx(direct, abs=2e-4)


@pytest.mark.parametrize("pull_up, pull_down", [(45, 45), (100, 3), (0, 127)])
def test_pull_down_node_against_the_direct_curve(pull_up, pull_down):
    from scipy import optimize
    replicas = calibration.Replicas(resistor_branches(), square_law_replica(), VDD)
    up = 0.98e-3 * (1.0 + pull_up / 64.0)
    down = 1.1e-3 * (1.0 + pull_down / 64.0)
    direct = optimize.brentq(lambda v: up * (VDD - v) ** 1.5 - down * v ** 1.5, 0.0, VDD)
    assert replicas.pull_down_node(pull_up, pull_down) == pytest.approx(direct, abs=2e-4)


def test_replica_b_and_not_a_sets_the_pull_down_node():
    replica = square_law_replica()
    swapped = calibration.ReplicaCurves(replica.volts, replica.pull_up_b, replica.pull_up_a, replica.pull_down)
    first = calibration.Replicas(resistor_branches(), replica, VDD)
    second = calibration.Replicas(resistor_branches(), swapped, VDD)
    assert first.pull_down_node(60, 60) < second.pull_down_node(60, 60)
    assert first.pull_up_node(60) > second.pull_up_node(60)


def test_the_model_takes_the_replica_bench_names():
    replica = square_law_replica()
    found = type("Curves", (), {"volts": replica.volts, "up_a": replica.pull_up_a, "up_b": replica.pull_up_b,
                                "down": replica.pull_down})()
    taken = calibration.replica_curves(found)
    assert np.array_equal(taken.pull_up_b, replica.pull_up_b) and np.array_equal(taken.pull_down, replica.pull_down)
    with pytest.raises(ValueError):
        calibration.replica_curves({"volts": replica.volts})


@pytest.mark.parametrize("garble", ["short", "nan", "rising_up", "falling_down", "grid"])
def test_garbled_replica_curves_are_refused(garble):
    replica = square_law_replica()
    volts, up, down = replica.volts, replica.pull_up_a.copy(), replica.pull_down.copy()
    if garble == "short":
        up = up[:-1]
    elif garble == "nan":
        up[3, 7] = math.nan
    elif garble == "rising_up":
        up[5] = up[5][::-1]
    elif garble == "falling_down":
        down[5] = down[5][::-1]
    else:
        volts = volts[::-1]
    with pytest.raises(ValueError):
        calibration.ReplicaCurves(volts, up, replica.pull_up_b, down)


def test_replica_curves_survive_a_round_trip(tmp_path):
    replica = square_law_replica()
    replica.save(tmp_path / "tt_replica.npz")
    loaded = calibration.ReplicaCurves.load(tmp_path / "tt_replica.npz")
    assert np.array_equal(loaded.pull_up_a, replica.pull_up_a) and np.array_equal(loaded.volts, replica.volts)
    np.savez(tmp_path / "lacking.npz", volts=replica.volts, pull_up_a=replica.pull_up_a)
    with pytest.raises(ValueError):
        calibration.ReplicaCurves.load(tmp_path / "lacking.npz")


FIGURES = {"offset_v": -4e-3, "trim_step_v": 1.4e-3, "trim_low_v": -46e-3, "trim_high_v": 45e-3,
           "decision_s": 120e-12}


def test_comparator_settings_from_its_figures():
    settings = calibration.comparator_settings(FIGURES)
    assert settings["offset"] == -4e-3 and settings["trim_step"] == 1.4e-3
    # 120 ps at 500 MHz is 0.06 of a cycle
    assert settings["decision_cycles"] == pytest.approx(0.06)
    assert (settings["noise"], settings["seed"]) == (0.2e-3, 1)
    comparator = calibration.Comparator(**settings)
    assert comparator.residue(35) == pytest.approx(0.2e-3)


@pytest.mark.parametrize("change", [{"decision_s": 0.0}, {"trim_step_v": -1e-3}, {"offset_v": math.nan},
                                    {"trim_low_v": 50e-3}, {"offset_v": "x"}])
def test_garbled_comparator_figures_are_refused(change):
    with pytest.raises(ValueError):
        calibration.comparator_settings(dict(FIGURES, **change))
    lacking = dict(FIGURES)
    del lacking["decision_s"]
    with pytest.raises(ValueError):
        calibration.comparator_settings(lacking)


def test_corner_model_survives_a_round_trip(tmp_path):
    branches = resistor_branches()
    model = calibration.CornerModel(branches, square_law_replica(), FIGURES)
    model.save(tmp_path, "ss_105")
    loaded = calibration.CornerModel.load(tmp_path, "ss_105")
    assert loaded.comparator == FIGURES
    assert np.array_equal(loaded.replica.pull_down, model.replica.pull_down)
    assert loaded.replicas(VDD, 0.99).pull_up_node(40) == model.replicas(VDD, 0.99).pull_up_node(40)
    assert loaded.comparator_settings(offset=0.0)["offset"] == 0.0
    (tmp_path / "ss_105_comparator.json").write_text("{")
    with pytest.raises(ValueError):
        calibration.CornerModel.load(tmp_path, "ss_105")
    (tmp_path / "ss_105_replica.npz").unlink()
    with pytest.raises(ValueError):
        calibration.CornerModel.load(tmp_path, "ss_105")


def test_a_small_backstep_at_a_carry_is_taken_as_flat():
    # one step back of a quarter of the mean step, as replica A gives at ss_105
    values = np.array([-3.0, -2.0, -1.0, -0.25, -0.5, 0.5, 1.5, 2.5])
    tolerance = calibration.backstep_tolerance(values)
    assert calibration.crossing(np.arange(8), values, rising=True, tolerance=tolerance) == pytest.approx(4.5)
    deeper = np.array([-3.0, -2.0, -1.0, 0.5, -0.9, 0.5, 1.5, 2.5])
    with pytest.raises(ValueError):
        calibration.crossing(np.arange(8), deeper, rising=True, tolerance=calibration.backstep_tolerance(deeper))


def test_the_swapped_path_keeps_its_own_offset():
    settings = calibration.comparator_settings(dict(FIGURES, offset_swapped_v=-1e-3))
    assert settings["swap_offset"] == pytest.approx(3e-3)
    comparator = calibration.Comparator(**settings)
    assert comparator.residue(32) == pytest.approx(-4e-3)
    assert comparator.residue(32, swap=True) == pytest.approx(-1e-3)
    # swapped, 2 mV on v_neg over v_pos against -1 mV of offset decides 1, and 0.5 mV does not
    assert comparator.decide(0.35, 0.352, 32, True) and not comparator.decide(0.35, 0.3505, 32, True)
    model = calibration.CornerModel(resistor_branches(), square_law_replica(), dict(FIGURES, offset_swapped_v=-1e-3))
    assert model.comparator_settings()["swap_offset"] == pytest.approx(3e-3)
    with pytest.raises(ValueError):
        calibration.comparator_settings(dict(FIGURES, offset_swapped_v=math.nan))
