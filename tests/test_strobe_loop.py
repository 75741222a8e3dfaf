import subprocess
from pathlib import Path

import pytest

from benches import mismatch_bench
from txmodel import comparator, mismatch, strobe_loop

CELLS = Path(__file__).parent / "cases" / "strobe_loop_cells.spice"


def stand_in(tmp_path, offset, done_level=0.7):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7 rfactor=1 cfactor=1\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".param offset={offset} done_level={done_level}\n" + CELLS.read_text())
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    return str(header), str(netlist)


# closed loop in ngspice, on behavioural cells

@pytest.mark.parametrize("offset", [0.0031, -0.0047])
def test_loop_finds_a_known_offset_and_trim(tmp_path, offset):
    header, netlist = stand_in(tmp_path, offset)
    judge = mismatch_bench.Comparator(header, netlist, tmp_path, 0.7)
    try:
        found = judge.offset(32, mismatch_bench.BEFORE_SPAN, 9)
        trim = mismatch.comparator_trim(
            lambda code: judge.decide(judge.middle, judge.middle, code, 0, mismatch.SELECT_VMID), strobes=1)
        # swapped, out = 1 when txn - txp + offset > 0
        swapped = [judge.decide(judge.middle, judge.middle - offset + side, 32, 1, mismatch.SELECT_PADS)
                   for side in (0.5e-3, -0.5e-3)]
    finally:
        judge.close()
    assert found == pytest.approx(offset, abs=0.25e-3)
    # the crossing is at code 32 - offset / 1.5 mV, and the search keeps the code below it
    assert trim["trim"] == int(32 - offset / 1.5e-3)
    assert swapped == [True, False]
    assert judge.decisions == 9 + len(trim["trials"]) + 2 and judge.loop.time > 0


def test_loop_fails_when_done_never_rises(tmp_path):
    header, netlist = stand_in(tmp_path, 0.001, done_level=0.1)
    vdd = 0.7
    first = comparator.pads_strobe(vdd, 0.002)
    with strobe_loop.StrobeLoop(header, netlist, tmp_path, first) as loop:
        with pytest.raises(RuntimeError, match="done does not rise"):
            loop.decide(first)


# reading ngspice's answers

ANSWER = "time[k] = 1.2e-09\nv(out)[k] = 6.99e-01\nv(done)[k] = 7.0e-01\n"


def test_read_values():
    assert strobe_loop.read_values(ANSWER, ("time", "v(out)", "v(done)")) == {
        "time": 1.2e-9, "v(out)": 0.699, "v(done)": 0.7}


@pytest.mark.parametrize("text", [
    ANSWER.replace("v(done)[k] = 7.0e-01\n", ""),
    ANSWER.replace("6.99e-01", "6.9x"),
    ANSWER.replace("6.99e-01", "nan"),
    "",
])
def test_read_values_refuses_a_garbled_answer(text):
    with pytest.raises(RuntimeError):
        strobe_loop.read_values(text, ("time", "v(out)", "v(done)"))


def test_judge_reads_both_decisions():
    assert strobe_loop.judge(0.0, 0.7, 0.69, 0.7, 0.7) is True
    assert strobe_loop.judge(0.0, 0.7, 0.01, 0.0, 0.7) is False


@pytest.mark.parametrize("before, done, out, held", [(0.6, 0.7, 0.7, 0.7), (0.0, 0.2, 0.7, 0.7), (0.0, 0.7, 0.7, 0.1),
                                                     (0.0, 0.7, 0.1, 0.7)])
def test_judge_refuses_a_bad_strobe(before, done, out, held):
    with pytest.raises(RuntimeError):
        strobe_loop.judge(before, done, out, held, 0.7)


def test_trim_settle_grows_with_the_code_step():
    assert strobe_loop.trim_settle(39, 39) == strobe_loop.RESET
    one, sixteen = strobe_loop.trim_settle(38, 39), strobe_loop.trim_settle(48, 32)
    assert one == pytest.approx(0.25e-9 * 2.9957, rel=1e-3)
    assert sixteen == pytest.approx(one + 0.25e-9 * 2.7726, rel=1e-3)


# a stalled loop is replayed at a shorter step

class FakeLoop:
    """A loop that stalls once at the longest step, on its third strobe."""
    stalled = []

    def __init__(self, header, netlist, folder, first, max_step):
        self.max_step = max_step
        self.count = 0
        self.time = 0.0

    def decide(self, strobe):
        self.count += 1
        if self.max_step == comparator.MAX_STEPS[0] and self.count == 3:
            FakeLoop.stalled.append(self.max_step)
            raise RuntimeError("strobe loop failed: timestep too small")
        positive, negative = comparator.selected(strobe)
        return positive - negative + 0.002 > 0

    def close(self):
        pass


def test_stalled_loop_is_replayed_at_a_shorter_step():
    judge = mismatch_bench.Comparator("header", "netlist", "folder", 0.7, loop=FakeLoop)
    answers = [judge.decide(0.35 + d / 2, 0.35 - d / 2, 32, 0, mismatch.SELECT_PADS) for d in (0.01, -0.01, -0.003)]
    assert answers == [True, False, False]
    assert judge.restarts == 1 and judge.loop.max_step == comparator.MAX_STEPS[1] and judge.loop.count == 3


# DC points

SOLVABLE = """* divider
.option noopiter gminsteps=0
v1 a 0 dc 1
r1 a txp 1k
r2 txp txn 1k
r3 txn 0 2k
.end
"""


def test_points_solve_once_and_reuse_a_guess(tmp_path, monkeypatch):
    monkeypatch.setattr(mismatch, "source_values", lambda *args: {"v1": 1.0})
    (tmp_path / "deck.sp").write_text(SOLVABLE)
    guesses = {}
    first = mismatch.DriverPoints(tmp_path / "deck.sp", tmp_path, 0.7, 56, 59, guesses)
    assert first.point(0, "data", 0) == pytest.approx((0.75, 0.5))
    assert first.point(0, "data", 0) == pytest.approx((0.75, 0.5)) and first.runs == 1
    assert first.methods["stepping"] == 1 and (0, "data", 0) in guesses
    second = mismatch.DriverPoints(tmp_path / "deck.sp", tmp_path, 0.7, 56, 59, guesses)
    assert second.point(0, "data", 0) == pytest.approx((0.75, 0.5)) and second.methods["guess"] == 1
    assert ".nodeset v(txp)=0.75" in (tmp_path / "point1.sp").read_text()


def test_a_point_that_no_method_solves_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(mismatch, "source_values", lambda *args: {})
    (tmp_path / "deck.sp").write_text(SOLVABLE.replace("v1 a 0 dc 1", "v1 a 0 dc 1\nv2 a 0 dc 2"))
    points = mismatch.DriverPoints(tmp_path / "deck.sp", tmp_path, 0.7, 56, 59)
    with pytest.raises(RuntimeError, match="no method solved"):
        points.point(0, "data", 0)
    assert points.runs == 3


def test_a_point_that_stepping_misses_is_solved_from_a_settled_run(tmp_path, monkeypatch):
    monkeypatch.setattr(mismatch, "source_values", lambda *args: {"v1": 1.0})
    (tmp_path / "deck.sp").write_text(SOLVABLE)
    points = mismatch.DriverPoints(tmp_path / "deck.sp", tmp_path, 0.7, 56, 59)
    solve = points._run

    def stepping_fails(method, wanted, guess):
        if method != "guess":
            raise RuntimeError("source stepping failed")
        return solve(method, wanted, guess)

    monkeypatch.setattr(points, "_run", stepping_fails)
    assert points.point(0, "data", 0) == pytest.approx((0.75, 0.5))
    assert points.methods["settle"] == 1 and points.runs == 2
    assert "optran 0 0 0 2p 2n 0" in (tmp_path / "point1_settle.sp").read_text()
    assert ".nodeset v(txp)=0.75" in (tmp_path / "point2.sp").read_text()


SETTLED = "Note: Transient op started\nNote: Transient op finished successfully\nplot=op1\n" \
          "v(txp) = 1.7e-01\nv(txn) = 5.2e-01\ntxp = 1.7e-01\ntxn = 5.2e-01\n"


def test_a_settled_run_gives_its_nodes():
    assert mismatch.settled_nodes(0, SETTLED) == {"txp": 0.17, "txn": 0.52}


@pytest.mark.parametrize("code, text", [
    (0, SETTLED.replace("finished successfully", "started")),
    (0, SETTLED + "Error: Transient op failed, timestep too small\n"),
    (1, SETTLED),
    (0, SETTLED.replace("plot=op1\n", "")),
])
def test_an_unfinished_or_garbled_settling_run_is_refused(code, text):
    with pytest.raises(RuntimeError):
        mismatch.settled_nodes(code, text)


def test_a_transient_operating_point_is_refused():
    text = "Note: Transient op started\nNote: Transient op finished successfully\nplot=op1\n" \
           "v(txp) = 1.7e-01\nv(txn) = 5.2e-01\ntxp = 1.7e-01\n"
    with pytest.raises(RuntimeError, match="Transient op"):
        mismatch.solved_point(0, text)


def test_solved_point_reads_the_pads_and_nodes():
    text = "plot=op1\nv(txp) = 1.7e-01\nv(txn) = 5.2e-01\ntxp = 1.7e-01\ntxn = 5.2e-01\nxd.a#int = 1\nv1#branch = 2\n"
    found, nodes = mismatch.solved_point(0, text)
    assert found == (0.17, 0.52) and nodes == {"txp": 0.17, "txn": 0.52}


@pytest.mark.parametrize("solved, failed, first", [(0, 0, "stepping"), (9, 1, "stepping"), (9, 4, "stepping"),
                                                   (4, 2, "chain"), (0, 2, "chain"), (1, 1, "stepping")])
def test_the_chain_goes_first_where_source_stepping_fails_often(tmp_path, solved, failed, first):
    (tmp_path / "deck.sp").write_text(SOLVABLE)
    points = mismatch.DriverPoints(tmp_path / "deck.sp", tmp_path, 0.7, 56, 59, tally={"stepping": [solved, failed]})
    assert points._from_nothing()[0] == first


def test_a_warning_on_the_way_does_not_fail_a_point():
    text = "Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\n" \
           "plot=op1\nv(txp) = 1.7e-01\nv(txn) = 5.2e-01\ntxp = 1.7e-01\n"
    assert mismatch.solved_point(0, text)[0] == (0.17, 0.52)
