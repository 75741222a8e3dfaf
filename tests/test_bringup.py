import importlib.util
from pathlib import Path

import pytest

from test_calibration import VDD, ideal, resistor_branches
from txmodel import bringup, calibration

ROOT = Path(__file__).resolve().parents[1]
CORNER = {"vdd": VDD, "rref_factor": 1.0}
COMPARATOR = {"offset_v": 0.0, "trim_step_v": 1.5e-3, "trim_low_v": -48e-3, "trim_high_v": 46.5e-3,
              "decision_s": 2.6e-9}


def resistor_model(comparator=None):
    branches = resistor_branches()
    return calibration.CornerModel(branches, calibration.ideal_replica(branches), dict(COMPARATOR, **(comparator or {})))


def load_bench():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic_bench.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# Bring-up in Icarus

def test_bringup_of_the_resistor_driver(tmp_path):
    found = bringup.run_bringup(resistor_model(), CORNER, pre=7, post=50, folder=tmp_path)
    replicas = ideal()
    codes = calibration.expected_codes(replicas, found["zq_pu"], found["zq_pd"])
    assert abs(found["zq_pu"] - 60) <= 1
    assert abs(found["zq_pd"] - codes["zq_pd"]) <= 1
    assert abs(found["level"]) <= 1
    assert abs(found["cmp_trim"] - 32) <= 1
    assert (found["status"], found["timeout"]) == (0x01, 0x00)
    assert (found["pre"], found["post"]) == (6, 47)


def test_bringup_follows_a_driver_offset_and_a_comparator_offset(tmp_path):
    found = bringup.run_bringup(resistor_model({"offset_v": -12e-3}), dict(CORNER, driver_offset=4e-3),
                                folder=tmp_path)
    replicas = ideal(driver_offset=4e-3)
    level = calibration.expected_codes(replicas, found["zq_pu"], found["zq_pd"])["level"]
    assert level < -5
    assert abs(found["level"] - level) <= 1.5
    assert abs(found["cmp_trim"] - 40) <= 1


def test_bringup_without_decisions_keeps_the_reset_codes(tmp_path):
    found = bringup.run_bringup(resistor_model(), CORNER, comparator={"never_decides": True}, folder=tmp_path)
    assert (found["zq_pu"], found["zq_pd"], found["level"], found["cmp_trim"]) == (64, 64, 0, 32)
    assert found["timeout"] == 0x0F
    assert found["status"] == 0x01


@pytest.mark.parametrize("model, params, codes", [
    (None, CORNER, {}),
    ("branches", CORNER, {}),
    ("resistors", {"vdd": VDD}, {}),
    ("resistors", dict(CORNER, temperature=25), {}),
    ("resistors", CORNER, {"pre": 8}),
    ("resistors", CORNER, {"post": 64}),
    ("resistors", dict(CORNER, vdd=0.8), {}),
    ("resistors", CORNER, {"comparator": {"trim_step": 0.0}}),
])
def test_garbled_bringup_requests_fail_before_simulating(model, params, codes, tmp_path):
    if model == "resistors":
        model = resistor_model()
    elif model == "branches":
        model = resistor_branches()
    with pytest.raises((TypeError, ValueError)):
        bringup.run_bringup(model, params, folder=tmp_path, **codes)
    assert not (tmp_path / "sim").exists()


# Results files

def test_results_count_failures_and_errors(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite name="all">'
                    '<testcase name="first" classname="tb"/>'
                    '<testcase name="second" classname="tb"><failure message="no"/></testcase>'
                    '<testcase name="third" classname="tb"><error message="crash"/></testcase>'
                    '</testsuite></testsuites>')
    assert bringup.read_results(path) == {"first": True, "second": False, "third": False}


@pytest.mark.parametrize("text", [
    "<testsuites><testsuite>",
    '<testsuites><testcase name="same"/><testcase name="same"/></testsuites>',
    "<testsuites><testcase/></testsuites>",
])
def test_garbled_results_are_refused(text, tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(text)
    with pytest.raises(RuntimeError):
        bringup.read_results(path)


# Corner headers of the logic bench

TYPICAL = """* tt
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.option seed=1
.temp 25
.param vdd=0.7
.param rfactor=1.0
.param cfactor=1.0
.param rref_factor=1.0
.param vth_sigma_1fin=0.025
"""

SLOW_COLD = {"name": "ss_m40", "process": "ss", "vdd": 0.665, "temp": -40,
             "params": {"rfactor": 1.15, "cfactor": 1.15, "rref_factor": 0.99, "vth_sigma_1fin": 0.025}}


def test_corner_header_rewrites_models_temperature_and_params():
    bench = load_bench()
    header = bench.corner_header(TYPICAL, SLOW_COLD)
    assert header.splitlines() == [
        "* ss_m40",
        ".include /opt/pdk/asap7/models/ngspice/7nm_SS.pm",
        ".option seed=1",
        ".temp -40",
        ".param vdd=0.665",
        ".param rfactor=1.15",
        ".param cfactor=1.15",
        ".param rref_factor=0.99",
        ".param vth_sigma_1fin=0.025",
    ]


@pytest.mark.parametrize("typical", [
    TYPICAL + ".param wire_scale=1.0\n",
    TYPICAL.replace(".param cfactor=1.0\n", ""),
])
def test_corner_header_refuses_params_that_do_not_match(typical):
    bench = load_bench()
    with pytest.raises(ValueError):
        bench.corner_header(typical, SLOW_COLD)
