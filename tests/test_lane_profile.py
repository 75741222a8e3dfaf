import os
import sys

import numpy as np
import pytest

from benches import lane_profile

LEVEL = """* level
.subckt level a b out vdd vss
xpd_one a b vss vss vdd vss vdd vss gp_one gn_one vdd vss predrv wire=0.15f w=1
xsw_one gp_one gn_one out vdd vss sst_leg w=1
.ends level
"""


def test_outputs_of_a_cell_follow_its_inputs():
    assert lane_profile.group_outputs(LEVEL, r"xpd_", None) == ["gp_one", "gn_one"]


def test_a_group_is_replaced_by_its_recorded_nets():
    text, taken = lane_profile.without_group(LEVEL, r"xpd_", ["gp_one", "gn_one"], lambda net: "0, 0, 1e-9, 0.7")
    assert taken == 1
    assert "xpd_one" not in text and "xsw_one" in text
    assert "rreplay_gp_one gp_one vss 1\nbreplay_gp_one vss gp_one i=pwl(time, 0, 0, 1e-9, 0.7)" in text
    assert text.index("breplay_gn_one") < text.index(".ends")


def test_a_group_that_matches_nothing_fails():
    with pytest.raises(lane_profile.ProfileError):
        lane_profile.without_group(LEVEL, r"xbuf_", [], None)
    with pytest.raises(lane_profile.ProfileError):
        lane_profile.group_outputs(LEVEL, r"xbuf_", None)


def test_a_recorded_ramp_keeps_its_ends_and_corners_only():
    t = np.arange(11) * 1e-12
    v = np.clip((t - 3e-12) / 4e-12, 0, 1) * 0.7
    kept = [float(word) for word in lane_profile.pwl_text(t, v).split(", ")[::2]]
    assert kept == pytest.approx([0, 3e-12, 7e-12, 10e-12])


def test_a_long_record_is_cut_into_continuation_lines_with_rising_times():
    t = np.concatenate((np.arange(40) * 1e-12, [39e-12 + 1e-22]))
    v = np.where(np.arange(41) % 2 == 0, 0.0, 0.7)
    lines = lane_profile.pwl_text(t, v).split("\n")
    assert len(lines) == 4 and all(line.startswith("+ ") for line in lines[1:])
    assert all(line.endswith(",") for line in lines[:-1])
    times = [float(word) for word in " ".join(lines).replace("+", "").replace(",", " ").split()[::2]]
    assert len(times) == 40 and all(later > earlier for earlier, later in zip(times, times[1:]))


def test_saving_is_the_group_cost_per_bit_in_either_order():
    rows = {"baseline": {"cpu_s": 100.0, "steps": 10, "iterations": 40},
            "predrv": {"cpu_s": 60.0, "steps": 9, "iterations": 35},
            "ser2": {"cpu_s": 90.0, "steps": 10, "iterations": 40}}
    text = lane_profile.table(rows, 20, {"whole": 3000, "predrv": 1200, "ser2": 240})
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line[0].isalpha()}
    assert lines["whole"][2:7] == ["3000", "100", "5.000", "100", "10"]
    assert lines["predrv"][1:6] == ["1200", "40.0", "3.000", "2.000", "40.0"]
    assert lines["ser2"][1:6] == ["240", "8.0", "4.500", "0.500", "10.0"]


def test_a_garbled_record_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("0 0.1 0\n1e-12 0.2 1e-12\n")
    with pytest.raises(lane_profile.ProfileError):
        lane_profile.read_record(path, ["v(a)", "v(b)"])


FAKE_NGSPICE = """#!{python}
import sys
from pathlib import Path
name = Path.cwd().name
if name == "used":
    sys.exit("ngspice was run for a deck that had a result")
if name == "aborted":
    print("doAnalyses: TRAN:  Timestep too small; time = 1.5513e-10")
    print("run simulation(s) aborted")
print("Transient iterations = 7770\\nTransient timepoints = 1852")
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(FAKE_NGSPICE.format(python=sys.executable))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    return tmp_path


def test_a_run_gives_its_steps_and_iterations_and_an_aborted_run_fails(fake_ngspice):
    found = lane_profile.run(fake_ngspice / "fine", "* deck\n")
    assert (found["steps"], found["iterations"]) == (1852, 7770)
    with pytest.raises(lane_profile.ProfileError):
        lane_profile.run(fake_ngspice / "aborted", "* deck\n")


def test_reuse_keeps_a_run_of_the_same_deck_only(fake_ngspice):
    folder = fake_ngspice / "used"
    folder.mkdir()
    (folder / "lane.sp").write_text("* deck\n")
    (folder / "result.json").write_text('{"cpu_s": 80.0, "steps": 1852, "iterations": 7770}')
    assert lane_profile.run(folder, "* deck\n", reuse=True)["cpu_s"] == 80.0
    with pytest.raises(lane_profile.ProfileError):
        lane_profile.run(folder, "* other deck\n", reuse=True)
    assert not (folder / "result.json").exists()


CELLS = """.subckt inv a y vdd vss
Np y a vdd vdd pmos_rvt l=20n nfin=2
Nn y a vss vss nmos_rvt l=20n nfin=1
.ends inv
.subckt buf a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss inv
.ends buf
"""


def test_devices_are_counted_through_every_level():
    deck = "* lane\nxlane a b vdd 0 level\nxbuf c d vdd 0 buf\n"
    level = ".subckt level a out vdd vss\nxpd_one a m vdd vss buf\nxsw_one m out vdd vss inv\n.ends level\n"
    others = {name: f".subckt {name} a vdd vss\n.ends {name}\n" for name in ("tx_serialiser", "tx_lane")}
    counts = lane_profile.device_counts(deck, {"tx_driver": level.replace("level", "tx_driver"), "level": level} | others,
                                        CELLS)
    assert counts["whole"] == 10
    assert (counts["predrv"], counts["leg"]) == (4, 2)


def test_an_instance_of_an_unknown_cell_fails():
    with pytest.raises(lane_profile.ProfileError):
        lane_profile.devices(["xone a b vdd vss nokit_cell"], lane_profile.subcircuits([CELLS]))


def test_the_trial_commit_comes_from_its_note_and_a_missing_note_fails(tmp_path):
    (tmp_path / "commit.txt").write_text("commit = 3a584be\n")
    assert lane_profile.trial_commit(tmp_path) == "3a584be"
    (tmp_path / "commit.txt").write_text("commit = unknown\n")
    with pytest.raises(lane_profile.ProfileError):
        lane_profile.trial_commit(tmp_path)


def test_rounds_give_the_mean_cpu_time_and_their_spread_in_either_order():
    first = {"baseline": {"cpu_s": 100.0, "steps": 10, "iterations": 40, "commit": "abc1234"},
             "predrv": {"cpu_s": 66.0, "steps": 9, "iterations": 35, "commit": "abc1234"}}
    second = {"baseline": {"cpu_s": 120.0, "steps": 10, "iterations": 40, "commit": "def5678"},
              "predrv": {"cpu_s": 54.0, "steps": 9, "iterations": 35, "commit": "abc1234"}}
    for results in ([first, second], [second, first]):
        rows = lane_profile.mean_rows(results)
        assert rows["baseline"]["cpu_s"] == pytest.approx(110.0)
        assert rows["baseline"]["spread_pct"] == pytest.approx(100 * 20 / 110)
        assert rows["predrv"]["cpu_s"] == pytest.approx(60.0)
        assert rows["predrv"]["spread_pct"] == pytest.approx(20.0)
        assert rows["baseline"]["commits"] == ["abc1234", "def5678"]
