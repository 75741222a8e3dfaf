"""Calibration cases of the tx_ctrl testbench, and the names of every test that the logic bench expects."""

CORNERS = ("tt", "ss_m40", "ss_105", "ff_m40", "ff_105")
OFFSET_CORNERS = ("ff_m40", "tt", "ss_m40")
OFFSETS_V = (5e-3, -5e-3, 12.5e-3, -12.5e-3, 37.5e-3, -37.5e-3)
DRIVER_OFFSET_CORNERS = ("ff_m40", "ss_m40")
NOISE_V = 0.2e-3
SEED = 7

# A level step moves txp - txn by about 0.42 mV at tt, so 20 mV needs 47 steps.
LEVEL_BEYOND_CLAMP_V = 20e-3


def _millivolts(volts):
    return f"{volts * 1e3:+g}mV"


def _case(name, check, corner="tt", comparator=None, replicas=None, clips=None):
    settings = {"noise": NOISE_V, "seed": SEED}
    settings.update(comparator or {})
    return {"name": name, "check": check, "corner": corner, "comparator": settings,
            "replicas": replicas or {}, "clips": clips or {}}


CALIBRATION = [_case(f"healthy_{corner}", "calibrated", corner) for corner in CORNERS]

CALIBRATION += [_case(f"cmp_offset_{corner}_{_millivolts(offset)}", "offset", corner, {"offset": offset})
                for corner in OFFSET_CORNERS for offset in OFFSETS_V]

CALIBRATION += [_case(f"driver_offset_{corner}_{_millivolts(driver)}_cmp_{_millivolts(offset)}", "offset",
                      corner, {"offset": offset}, {"driver_offset": driver})
                for corner in DRIVER_OFFSET_CORNERS for driver in (3e-3, -3e-3) for offset in (5e-3, -5e-3)]

CALIBRATION += [
    _case("decision_after_12_cycles", "calibrated", comparator={"decision_cycles": 12.3}),
    # cmp_done rises just before the 16th clk edge after the strobe, then just after it
    _case("decision_after_15_cycles", "calibrated", comparator={"decision_cycles": 15.7}),
    _case("decision_after_16_cycles", "timeout", comparator={"decision_cycles": 16.3}),
    _case("reference_removed", "calibrated", replicas={"reference": False}, clips={"zq_pu": "low"}),
    _case("weak_pull_up", "calibrated", replicas={"strength": {"up": 0.5}}, clips={"zq_pu": "high"}),
    _case("strong_pull_up", "calibrated", replicas={"strength": {"up": 2.0}},
          clips={"zq_pu": "low", "zq_pd": "high"}),
    _case("level_beyond_clamp_+", "calibrated", replicas={"driver_offset": LEVEL_BEYOND_CLAMP_V},
          clips={"level": "low"}),
    _case("level_beyond_clamp_-", "calibrated", replicas={"driver_offset": -LEVEL_BEYOND_CLAMP_V},
          clips={"level": "high"}),
    _case("comparator_never_decides", "timeout", comparator={"never_decides": True}),
    # A comparator stuck at one answer sends the straight and swapped searches to opposite ends.
    _case("comparator_stuck_high", "stuck", comparator={"stuck": 1}),
    _case("comparator_stuck_low", "stuck", comparator={"stuck": 0}),
    _case("decision_after_20_cycles", "timeout", comparator={"decision_cycles": 20.3}),
]

CONTROL_TESTS = [
    "reset_codes", "register_reset_values", "register_read_write", "register_read_only",
    "register_read_latency", "ffe_code_clamp", "code_overrides", "restart", "search_first_trial", "step_timeout",
    "prbs7_words", "prbs31_words", "user_words",
]

SERIALISER_TESTS = ["ser32_byte_order"]

TX_CTRL_TESTS = [case["name"] for case in CALIBRATION] + CONTROL_TESTS
