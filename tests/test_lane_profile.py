import numpy as np
import pytest

from benches import lane_profile

LEVEL = """* level
.subckt level a b out vdd vss
xpd_one a b vss vss vdd vss vdd vss gp_one gn_one vdd vss predrv wire=0.15f w=1
xsw_one gp_one gn_one out vdd vss sst_leg w=1
xpd_two a vdd vss vdd vss gp_two gn_two vdd vss predrv_main wire=0.15f w=2
xsw_two gp_two gn_two out vdd vss sst_leg w=2
.ends level
"""


def test_outputs_of_a_cell_follow_its_inputs():
    assert lane_profile.group_outputs(LEVEL, r"xpd_", None) == ["gp_one", "gn_one", "gp_two", "gn_two"]


def test_a_group_is_replaced_by_its_recorded_nets():
    text, taken = lane_profile.without_group(LEVEL, r"xpd_", ["gp_one", "gn_one", "gp_two", "gn_two"],
                                             lambda net: "0, 0, 1e-9, 0.7")
    assert taken == 2
    assert "xpd_one" not in text and "xpd_two" not in text and "xsw_one" in text
    assert "breplay_gp_one gp_one vss v=pwl(time, 0, 0, 1e-9, 0.7)" in text
    assert text.index("breplay_gn_one") < text.index(".ends")


def test_a_group_that_matches_nothing_fails():
    with pytest.raises(lane_profile.ProfileError):
        lane_profile.without_group(LEVEL, r"xbuf_", [], None)
    with pytest.raises(lane_profile.ProfileError):
        lane_profile.group_outputs(LEVEL, r"xbuf_", None)


def test_a_recorded_ramp_keeps_its_ends_and_corners_only():
    t = np.arange(11) * 1e-12
    v = np.clip((t - 3e-12) / 4e-12, 0, 1) * 0.7
    kept = [float(word) for word in lane_profile.pwl_text(t, v).replace(",", "").split()[::2]]
    assert kept == pytest.approx([0, 3e-12, 7e-12, 10e-12])


def test_saving_is_the_group_cost_per_bit_in_either_order():
    rows = {"baseline": {"cpu_s": 100.0, "steps": 10, "iterations": 40},
            "predrv": {"cpu_s": 60.0, "steps": 9, "iterations": 35},
            "ser2": {"cpu_s": 90.0, "steps": 10, "iterations": 40}}
    text = lane_profile.table(rows, 20, {"predrv": 1100, "ser2": 244})
    predrv = next(line for line in text.splitlines() if line.startswith("predrv"))
    ser2 = next(line for line in text.splitlines() if line.startswith("ser2"))
    assert predrv.split()[1:4] == ["1100", "2.000", "40.0"]
    assert ser2.split()[1:4] == ["244", "0.500", "10.0"]


def test_a_garbled_record_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("0 0.1 0\n1e-12 0.2 1e-12\n")
    with pytest.raises(lane_profile.ProfileError):
        lane_profile.read_record(path, ["v(a)", "v(b)"])
