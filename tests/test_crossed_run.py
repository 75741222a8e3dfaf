import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import crossed_run  # noqa: E402

LOG = ROOT / "tests" / "cases" / "crossed_leg_skew.log"
SKEW_ROW = {"name": "leg_skew", "figure": "leg_skew.leg_skew_ps", "max": 2, "unit": "ps"}
PRE_ROW = {"name": "pre_zero", "figure": "leg_skew.leg_skew_pre0_post0_ps", "max": 2, "unit": "ps",
           "corners": ["tt"]}


def test_log_figures_and_verdicts():
    run = crossed_run.read_log(LOG, "leg_skew", "ss_hv_m40")
    assert run["status"] == "ran"
    assert run["figures"]["leg_skew_ps"] == pytest.approx(1.0398)
    assert run["figures"]["cursor_delay_pre_ps"] == pytest.approx(-0.084656)
    assert run["verdicts"]["leg_skew"]["verdict"] == "met on the schematic"
    assert crossed_run.cell(run, SKEW_ROW, "ss_hv_m40") == "1.0398 (met on the schematic)"
    assert crossed_run.cell(run, PRE_ROW, "ss_hv_m40") == "0.5855 (table)"


def test_row_not_measured(tmp_path):
    log = tmp_path / "unmeasured.log"
    log.write_text(LOG.read_text().replace(
        "row leg_skew, met on the schematic: 1.0398 ps (at most 2) at ss_hv_m40",
        "row leg_skew, not measured: 1 of 1 runs gave no value: at ss_hv_m40, no line 'leg_skew_ps = number' "
        "was printed; see build/x/command.log"))
    run = crossed_run.read_log(log, "leg_skew", "ss_hv_m40")
    assert crossed_run.cell(run, SKEW_ROW, "ss_hv_m40") == "not measured"
    log.write_text(LOG.read_text().replace(
        "row leg_skew, met on the schematic: 1.0398 ps (at most 2) at ss_hv_m40",
        "row leg_skew, not measured: leg_skew_ps is 1.0398 against at most 2 ps, so it seems not to be printed in ps"))
    run = crossed_run.read_log(log, "leg_skew", "ss_hv_m40")
    assert crossed_run.cell(run, SKEW_ROW, "ss_hv_m40") == "not measured"


def test_verdict_of_another_corner_is_not_taken():
    run = crossed_run.read_log(LOG, "leg_skew", "ss_hv_m40")
    assert crossed_run.cell(run, SKEW_ROW, "ff_lv_105") == "1.0398 (table)"


def test_figures_of_another_bench_are_ignored():
    run = crossed_run.read_log(LOG, "retime", "ss_hv_m40")
    assert run["figures"] == {}
    assert run["status"] == "failed"


def test_exit_lines(tmp_path):
    text = LOG.read_text()
    unmeasured = tmp_path / "unmeasured.log"
    unmeasured.write_text(text.replace("exit = 0", "exit = 1"))
    run = crossed_run.read_log(unmeasured, "leg_skew", "ss_hv_m40")
    assert (run["status"], run["exit"]) == ("ran", "1")
    failed = tmp_path / "failed.log"
    failed.write_text("$ signoff sim\nexit = 1\n")
    assert crossed_run.read_log(failed, "leg_skew", "ss_hv_m40")["status"] == "failed"
    stalled = tmp_path / "stalled.log"
    stalled.write_text("leg_skew ss_hv_m40: the command of bench leg_skew exited with 1: timestep too small\n"
                       "exit = 1\n")
    run = crossed_run.read_log(stalled, "leg_skew", "ss_hv_m40")
    assert run["status"] == "failed" and "timestep too small" in run["message"]
    unfinished = tmp_path / "unfinished.log"
    unfinished.write_text(text.replace("exit = 0\n", ""))
    run = crossed_run.read_log(unfinished, "leg_skew", "ss_hv_m40")
    assert run["status"] == "unfinished"
    assert crossed_run.cell(run, PRE_ROW, "ss_hv_m40") == "0.5855 (table)"
    assert crossed_run.cell({"status": "failed", "figures": {}, "verdicts": {}}, PRE_ROW, "x") == "run failed"


def test_shortened_figure_line(tmp_path):
    log = tmp_path / "short.log"
    log.write_text(LOG.read_text().replace(", cpu_s=328.48", ", cpu_s=328.48 and 7 more"))
    run = crossed_run.read_log(log, "leg_skew", "ss_hv_m40")
    assert run["figures"]["cpu_s"] == pytest.approx(328.48)


def test_garbled_and_missing_logs(tmp_path):
    garbled = tmp_path / "garbled.log"
    garbled.write_text(LOG.read_text().replace("zq_pd_used=85", "zq_pd_used 85"))
    with pytest.raises(ValueError):
        crossed_run.read_log(garbled, "leg_skew", "ss_hv_m40")
    nonnumber = tmp_path / "nonnumber.log"
    nonnumber.write_text(LOG.read_text().replace("zq_pd_used=85", "zq_pd_used=eighty"))
    with pytest.raises(ValueError):
        crossed_run.read_log(nonnumber, "leg_skew", "ss_hv_m40")
    with pytest.raises(ValueError):
        crossed_run.read_log(tmp_path / "absent.log", "leg_skew", "ss_hv_m40")


def test_limits_and_benches():
    assert crossed_run.limit_text({"min": 45, "max": 55, "unit": "ohm"}) == "at least 45 and at most 55 ohm"
    assert crossed_run.limit_text({"stretch": True, "unit": "ps"}) == "reported (ps)"
    benches = crossed_run.block_benches()
    assert "channel" not in benches and "logic" not in benches
    assert not [name for name in benches if name.startswith("lane")]
    assert benches[0] == "leg_skew"
    assert len(crossed_run.crossed_corners()) == 4
