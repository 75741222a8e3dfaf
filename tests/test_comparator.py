import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

from txmodel import calibration, comparator

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("comparator_bench", ROOT / "benches" / "comparator_bench.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

VDD = 0.7
MID = 0.35


def inputs(**changes):
    values = {name: MID for name in comparator.INPUTS}
    values.update(changes)
    return values


# Input select

@pytest.mark.parametrize("select, swap, mode0, pair", [
    (0, 0, 0, ("vmid", "vmid")),
    (3, 1, 0, ("vmid", "vmid")),
    (1, 0, 0, ("zq", "vmid")),
    (1, 0, 1, ("pdn", "vmid")),
    (1, 1, 1, ("vmid", "pdn")),
    (2, 0, 0, ("txp", "txn")),
    (2, 1, 1, ("txn", "txp")),
])
def test_selected_follows_cmp_sel_swap_and_mode0(select, swap, mode0, pair):
    values = {"vmid": 0.30, "zq": 0.31, "pdn": 0.32, "txp": 0.33, "txn": 0.34}
    strobe = comparator.Strobe(values, swap=swap, select=select, mode0=mode0)
    assert comparator.selected(strobe) == (values[pair[0]], values[pair[1]])


def test_expected_counts_the_trim_with_its_sign():
    strobe = comparator.Strobe(inputs(txp=MID + 1e-3, txn=MID - 1e-3), trim=31)
    assert comparator.expected(strobe)
    assert not comparator.expected(comparator.Strobe(strobe.inputs, trim=30))
    assert not comparator.expected(comparator.Strobe(strobe.inputs, trim=31, swap=1))
    assert not comparator.expected(comparator.Strobe(inputs(), trim=31))
    assert comparator.expected(comparator.Strobe(inputs(), trim=33))


@pytest.mark.parametrize("select, swap, mode0", [(0, 0, 0), (1, 0, 0), (1, 1, 1), (2, 1, 0), (3, 0, 0)])
@pytest.mark.parametrize("towards_one", [True, False])
def test_prior_overdrives_the_way_it_is_asked(select, swap, mode0, towards_one):
    strobe = comparator.Strobe(inputs(zq=MID + 2e-3, txp=MID - 3e-3), trim=63, swap=swap, select=select,
                               mode0=mode0)
    first = comparator.prior(strobe, towards_one)
    positive, negative = comparator.selected(first)
    assert positive - negative == pytest.approx((1 if towards_one else -1) * comparator.PRIOR_OVERDRIVE_V)
    assert first.trim == strobe.trim
    assert first.select in (comparator.SELECT_REPLICA, comparator.SELECT_PADS)


@pytest.mark.parametrize("change", [
    {"trim": 64}, {"trim": -1}, {"select": 4}, {"swap": 2}, {"mode0": -1},
])
def test_a_strobe_out_of_range_is_refused(change):
    with pytest.raises(ValueError):
        comparator.Strobe(inputs(), **change).check()


def test_a_missing_or_garbled_input_is_refused():
    values = inputs()
    del values["pdn"]
    with pytest.raises(ValueError, match="pdn"):
        comparator.Strobe(values).check()
    with pytest.raises(ValueError, match="finite"):
        comparator.Strobe(inputs(zq=math.nan)).check()


# Deck

def test_deck_drives_the_trim_bits_and_selects():
    strobes = [comparator.Strobe(inputs(), trim=37, swap=1, select=1, mode0=1)]
    text, stop = comparator.strobe_deck("header.sp", "netlist.sp", VDD, strobes)
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("v")}
    high = {net for net, line in lines.items() if line.endswith(f"{VDD:g})")}
    assert {"vtrim0", "vtrim2", "vtrim5", "vsel0", "vswap", "vmode0"} <= high
    assert not {"vtrim1", "vtrim3", "vtrim4", "vsel1"} & high
    assert stop == pytest.approx(comparator.START + comparator.SETTLE + comparator.CLOCK_HIGH
                                 + comparator.AFTER_FALL)
    preset = dict(item.split("=") for line in text.splitlines() if line.startswith(".ic") for item in line.split()[1:])
    trim_p, trim_n = (float(preset[f"v(xcmp.{node})"]) for node in ("trim_p", "trim_n"))
    assert trim_p - trim_n == pytest.approx(VDD * comparator.TRIM_FRACTION * 5 / 64)


def test_pwl_holds_each_level_until_its_change():
    points = comparator._pwl([(0.0, 0.2), (1e-9, 0.2), (2e-9, 0.5)], edge=1e-11).split()
    assert [float(point) for point in points] == pytest.approx(
        [0.0, 0.0, comparator.SUPPLY_RAMP, 0.2, 2e-9, 0.2, 2e-9 + 1e-11, 0.5])


# Reading strobes

def strobe_table(rise, done_delay, out_level, out_change=None, done=True, step=1e-12, span=3e-9):
    """Traces of one strobe: clk high from rise for 1 ns, done rising done_delay later,
    out going to out_level at out_change (s after the clk crossing)."""
    time = np.arange(0.0, span, step)
    clk = np.interp(time, [0, rise - 10e-12, rise + 10e-12, rise + 0.99e-9, rise + 1.01e-9, span],
                    [0, 0, VDD, VDD, 0, 0])
    done_trace = np.zeros_like(time)
    if done:
        done_trace = np.interp(time, [0, rise + done_delay - 5e-12, rise + done_delay + 5e-12, rise + 1e-9,
                                      rise + 1.02e-9, span], [0, 0, VDD, VDD, 0, 0])
    out = np.full_like(time, VDD - out_level)
    if out_change is not None:
        out[time >= rise + out_change] = out_level
    return {"time": time, "v(clk)": clk, "v(done)": done_trace, "v(out)": out}


def test_read_strobes_gives_the_delay_margin_and_decision():
    table = strobe_table(1e-9, 80e-12, VDD, out_change=60e-12)
    result, = comparator.read_strobes(table, [1e-9], 1e-9, VDD)
    assert result["decision"] is True
    assert result["delay_s"] == pytest.approx(80e-12, abs=1e-12)
    assert result["margin_s"] == pytest.approx(20e-12, abs=2e-12)
    assert result["held"]


def test_out_moving_after_done_is_caught():
    table = strobe_table(1e-9, 80e-12, 0.0, out_change=100e-12)
    result, = comparator.read_strobes(table, [1e-9], 1e-9, VDD)
    assert result["decision"] is False
    assert not result["held"]
    assert result["margin_s"] < 0


def test_done_that_never_rises_gives_no_decision():
    table = strobe_table(1e-9, 80e-12, VDD, done=False)
    result, = comparator.read_strobes(table, [1e-9], 1e-9, VDD)
    assert result["decision"] is None


def test_a_table_without_done_is_refused():
    table = strobe_table(1e-9, 80e-12, VDD)
    del table["v(done)"]
    with pytest.raises(KeyError):
        comparator.read_strobes(table, [1e-9], 1e-9, VDD)


def test_a_clock_that_does_not_rise_is_refused():
    table = strobe_table(1e-9, 80e-12, VDD)
    with pytest.raises(RuntimeError, match="clk"):
        comparator.read_strobes(table, [2e-9], 1e-9, VDD)


def result(decision, delay=80e-12, margin=10e-12, held=True):
    return {"decision": decision, "delay_s": delay, "margin_s": margin, "held": held}


@pytest.mark.parametrize("order", [1, -1])
def test_lost_summary_takes_the_worst_in_either_order(order):
    results = [result(True, 70e-12, 12e-12), result(False, 95e-12, 4e-12)][::order]
    wanted = [True, False][::order]
    summary = comparator.lost_summary(results, wanted)
    assert summary == {"lost": 0, "delay_s": 95e-12, "margin_s": 4e-12}


def test_lost_summary_counts_missing_wrong_and_unheld_decisions():
    results = [result(None), result(True), result(True, held=False), result(False)]
    summary = comparator.lost_summary(results, [True, False, True, False])
    assert summary["lost"] == 3
    with pytest.raises(ValueError):
        comparator.lost_summary(results, [True])
    with pytest.raises(RuntimeError):
        comparator.lost_summary([result(None)], [True])


# decide() around the simulator

def fake_runs(monkeypatch, replies):
    calls = []

    def run(header, netlist, folder, strobes, name):
        calls.append(strobes)
        return replies[len(calls) - 1]

    monkeypatch.setattr(comparator, "run_strobes", run)
    return calls


def test_decide_reruns_when_the_decision_follows_its_prior(monkeypatch):
    # Expected 1, so the prior goes towards 0 first; the comparator says 0 after it
    # and 1 after a prior towards 1, which is the answer taken after a 1.
    calls = fake_runs(monkeypatch, [[result(False), result(False)], [result(True), result(False)]])
    decision = comparator.decide("h", "n", "f", inputs(txp=MID + 1e-3), 32, 0, comparator.SELECT_PADS)
    assert decision is False
    assert len(calls) == 2
    first, second = (comparator.selected(run[0]) for run in calls)
    assert first[0] < first[1] and second[0] > second[1]


def test_decide_returns_at_once_after_an_opposite_prior(monkeypatch):
    calls = fake_runs(monkeypatch, [[result(False), result(True)]])
    assert comparator.decide("h", "n", "f", inputs(zq=MID + 1e-3), 32, 0, comparator.SELECT_REPLICA) is True
    assert len(calls) == 1


def test_decide_refuses_memory_a_missing_done_and_a_weak_prior(monkeypatch):
    fake_runs(monkeypatch, [[result(False), result(False)], [result(True), result(True)]])
    with pytest.raises(RuntimeError, match="follows"):
        comparator.decide("h", "n", "f", inputs(txp=MID + 1e-3), 32, 0, comparator.SELECT_PADS)
    fake_runs(monkeypatch, [[result(False), result(None)]])
    with pytest.raises(RuntimeError, match="done"):
        comparator.decide("h", "n", "f", inputs(txp=MID + 1e-3), 32, 0, comparator.SELECT_PADS)
    fake_runs(monkeypatch, [[result(True), result(True)]])
    with pytest.raises(RuntimeError, match="prior"):
        comparator.decide("h", "n", "f", inputs(txp=MID + 1e-3), 32, 0, comparator.SELECT_PADS)


def test_decide_uses_the_given_previous_inputs(monkeypatch):
    calls = fake_runs(monkeypatch, [[result(True), result(False)]])
    previous = inputs(txp=MID + 0.1)
    assert comparator.decide("h", "n", "f", inputs(), 32, 0, comparator.SELECT_PADS, previous=previous) is False
    assert calls[0][0].inputs == previous


# Threshold search

def linear_trace(value, threshold, slope=1e4, grid=np.arange(0, 1e-9, 0.5e-12)):
    """An imbalance that grows with time in proportion to value - threshold."""
    return value, grid, slope * (value - threshold) * grid / 1e-10


@pytest.mark.parametrize("first, second", [(1e-3, 2e-3), (2e-3, 1e-3), (-1e-3, 0.5e-3)])
def test_zero_crossing_finds_a_known_threshold(first, second):
    threshold = 0.7e-3
    found = comparator.zero_crossing(linear_trace(first, threshold), linear_trace(second, threshold))
    assert found == pytest.approx(threshold, abs=1e-9)


def test_zero_crossing_refuses_equal_inputs_and_flat_traces():
    with pytest.raises(ValueError):
        comparator.zero_crossing(linear_trace(1e-3, 0), linear_trace(1e-3, 0))
    with pytest.raises(RuntimeError):
        comparator.zero_crossing(linear_trace(1e-3, 1e-3 + 1e-12, slope=1),
                                 linear_trace(2e-3, 2e-3 - 1e-12, slope=1))


def test_bracket_narrows_to_the_threshold():
    threshold = 0.0123e-3
    search = comparator.Bracket(1e-3)
    for _ in range(comparator.ROUNDS):
        if search.done():
            break
        trials = search.trials()
        search.update(trials, [u > threshold for u in trials], threshold + 0.3e-3)
    assert search.done()
    assert search.low < threshold < search.high
    assert search.value() == pytest.approx(threshold, abs=comparator.BRACKET_V)


def test_bracket_refuses_decisions_that_cross():
    search = comparator.Bracket(0.0)
    with pytest.raises(RuntimeError, match="cross"):
        search.update((-1e-3, 1e-3), (True, False), 0.0)


# DAC and figures

def test_dac_model_rebuilds_every_code_from_single_bits():
    weights = [1.6e-3 * 2 ** k for k in range(6)]
    levels = {0: -0.05, 63: -0.05 + sum(weights) + 2e-6}
    levels.update({2 ** k: -0.05 + w for k, w in enumerate(weights)})
    model, residual = comparator.dac_model(levels)
    assert model[37] == pytest.approx(-0.05 + 37 * 1.6e-3)
    assert residual == pytest.approx(2e-6)
    del levels[8]
    with pytest.raises(ValueError, match="8"):
        comparator.dac_model(levels)


def test_summary_signs_and_steps():
    step = 1.6e-3
    levels = {code: (code - 32) * step for code in (0, 1, 2, 4, 8, 16, 32, 63)}
    own = 2e-3
    found = {"straight": -own, "swapped": own, "low": -own + 32 * 1.1 * step, "high": -own - 31 * 1.1 * step}
    timing = {"lost": 0, "delay_s": 90e-12, "margin_s": 8e-12}
    figures = comparator.summary(found, levels, timing)
    assert figures["offset_v"] == pytest.approx(own)
    assert figures["offset_swapped_v"] == pytest.approx(own)
    assert figures["trim_low_v"] == pytest.approx(-32 * 1.1 * step)
    assert figures["trim_high_v"] == pytest.approx(31 * 1.1 * step)
    assert figures["trim_step_v"] == pytest.approx(1.1 * step)
    assert figures["trim_step_min_v"] == pytest.approx(1.1 * step)
    assert figures["trim_gain"] == pytest.approx(1.1)
    assert figures["trim_monotonic_violations"] == 0


def test_summary_counts_a_step_that_goes_back():
    levels = {code: (code - 32) * 1.6e-3 for code in (0, 1, 2, 4, 8, 16, 32, 63)}
    levels[32] = levels[0] + 30 * 1.6e-3
    found = {"straight": 0.0, "swapped": 0.0, "low": 0.05, "high": -0.05}
    figures = comparator.summary(found, levels, {"lost": 0, "delay_s": 1e-10, "margin_s": 1e-11})
    assert figures["trim_monotonic_violations"] == 1
    assert figures["trim_step_min_v"] < 0


def test_bench_figures_are_in_millivolts_and_picoseconds():
    found = {"offset_v": 1e-3, "offset_swapped_v": -2e-3, "trim_step_v": 1.6e-3, "trim_step_min_v": 1.5e-3,
             "trim_step_max_v": 1.7e-3, "trim_low_v": -0.05, "trim_high_v": 0.049,
             "trim_monotonic_violations": 0, "trim_gain": 1.0, "dac_residual_v": 1e-6, "decision_s": 1.1e-10,
             "out_margin_s": 7e-12, "lost_decisions": 0}
    figures = dict(bench.figures(found))
    assert figures["offset_mv"] == pytest.approx(1.0)
    assert figures["offset_swapped_mv"] == pytest.approx(-2.0)
    assert figures["trim_low_mv"] == pytest.approx(-50.0)
    assert figures["decision_ps"] == pytest.approx(110.0)
    assert figures["out_margin_ps"] == pytest.approx(7.0)
    del found["decision_s"]
    with pytest.raises(KeyError):
        bench.figures(found)


def test_the_first_slot_keeps_clk_low_for_its_lead():
    starts, rises, stop = comparator.strobe_times(3, setup=1e-9, high=0.3e-9, after=0.05e-9, start=0.5e-9,
                                                  lead=0.2e-9)
    assert starts == pytest.approx([0.5e-9, 1.05e-9, 2.4e-9])
    assert rises == pytest.approx([0.7e-9, 2.05e-9, 3.4e-9])
    assert stop == pytest.approx(3.75e-9)
    assert comparator.strobe_times(2, lead=None)[1] == pytest.approx(comparator.strobe_times(2)[1])


def test_a_follower_of_no_point_is_refused():
    with pytest.raises(ValueError, match="straight"):
        comparator.thresholds("header.sp", "netlist.sp", "folder", {"low": (0, 0, 0.05)},
                              followers={"swapped": (comparator.TRIM_MID, 1, "straight")})


def test_summary_for_the_model_keeps_the_figures_that_the_model_reads():
    step = 1.6e-3
    levels = {code: (code - 32) * step for code in (0, 1, 2, 4, 8, 16, 32, 63)}
    found = {"straight": -2e-3, "swapped": 2.5e-3, "low": -2e-3 + 32 * 1.1 * step, "high": -2e-3 - 31 * 1.1 * step}
    timing = {"lost": 0, "delay_s": 90e-12, "margin_s": 8e-12}
    full = comparator.summary(found, levels, timing)
    short = comparator.summary(found, {code: levels[code] for code in comparator.GUESS_CODES}, timing, full=False)
    assert short == {name: full[name] for name in short}
    assert set(short) == set(calibration.COMPARATOR_FIGURES) | {"offset_swapped_v"}
    assert short["offset_swapped_v"] == pytest.approx(2.5e-3) and short["offset_v"] == pytest.approx(2e-3)
    with pytest.raises(ValueError):
        comparator.summary(found, {code: levels[code] for code in comparator.GUESS_CODES}, timing)


@pytest.mark.parametrize("full, codes, strobes", [(True, comparator.DAC_CODES, 3), (False, (0, 32, 63), 2)])
def test_characterise_runs_the_dac_codes_and_strobes_that_it_needs(monkeypatch, tmp_path, full, codes, strobes):
    ran, timed = [], []

    def trim_dac(header, netlist, folder, run_codes=comparator.DAC_CODES):
        ran.extend(run_codes)
        return {code: (code - 32) * 1.6e-3 for code in run_codes}

    def thresholds(header, netlist, folder, points, step=None, followers=None):
        found = {name: -1e-3 + (32 - trim) * 1.6e-3 for name, (trim, _, _) in points.items()}
        found.update({name: 1e-3 for name in (followers or {})})
        return found

    def lost_decisions(header, netlist, folder, threshold, count=comparator.LOST_STROBES):
        timed.append(count)
        return {"lost": 0, "delay_s": 9e-11, "margin_s": 8e-12}

    monkeypatch.setattr(comparator, "trim_dac", trim_dac)
    monkeypatch.setattr(comparator, "thresholds", thresholds)
    monkeypatch.setattr(comparator, "lost_decisions", lost_decisions)
    figures = comparator.characterise("header.sp", "cells.sp", tmp_path, full=full)
    assert tuple(ran) == tuple(codes) and timed == [strobes]
    assert figures["trim_step_v"] == pytest.approx(1.6e-3)
    assert figures["decision_s"] == pytest.approx(9e-11)
    assert ("dac_residual_v" in figures) == full and ("lost_decisions" in figures) == full


class StallingSpice:
    """Stands in for ngspice: a strobe run stalls at any step above the corner's largest."""

    def __init__(self, monkeypatch, largest):
        self.largest = largest
        self.steps = []
        monkeypatch.setattr(comparator, "_first_step", {})
        monkeypatch.setattr(comparator.driver, "read_vdd", lambda header: 0.7)
        monkeypatch.setattr(comparator.driver, "run_deck", self.run)

    def run(self, deck, folder, data, stop):
        step = float(re.search(r"^tran \S+ \S+ 0 (\S+)", Path(deck).read_text(), re.M).group(1))
        self.steps.append(step)
        if step > self.largest[Path(deck).parent.name]:
            raise RuntimeError(f"ngspice run {deck} failed: doAnalyses: TRAN:  Timestep too small")
        return {"time": np.array([0.0, stop * 1e-12])}


def strobe_run(tmp_path, corner, steps=comparator.MAX_STEPS):
    strobe = comparator.pads_strobe(0.7, 1e-3)
    comparator.simulate(tmp_path / corner / "header.sp", "cells.sp", tmp_path / corner, [strobe], steps=steps)


def test_a_step_that_stalled_is_not_tried_again_at_that_corner(monkeypatch, tmp_path):
    spice = StallingSpice(monkeypatch, {"ff_m40": 1e-12, "tt": 2e-12})
    strobe_run(tmp_path, "ff_m40")
    strobe_run(tmp_path, "ff_m40")
    assert spice.steps == [2e-12, 1e-12, 1e-12]
    spice.steps.clear()
    strobe_run(tmp_path, "tt")
    strobe_run(tmp_path, "tt")
    assert spice.steps == [2e-12, 2e-12]


def test_the_dac_runs_keep_their_own_first_step(monkeypatch, tmp_path):
    spice = StallingSpice(monkeypatch, {"ff_m40": 2e-12})
    strobe_run(tmp_path, "ff_m40", comparator.DAC_STEPS)
    strobe_run(tmp_path, "ff_m40")
    strobe_run(tmp_path, "ff_m40", comparator.DAC_STEPS)
    assert spice.steps == [10e-12, 2e-12, 2e-12, 2e-12]


def test_a_run_that_stalls_at_every_step_fails_and_the_next_tries_them_all(monkeypatch, tmp_path):
    spice = StallingSpice(monkeypatch, {"ff_m40": 0.1e-12})
    with pytest.raises(RuntimeError):
        strobe_run(tmp_path, "ff_m40")
    assert spice.steps == list(comparator.MAX_STEPS)
    spice.largest["ff_m40"] = 2e-12
    strobe_run(tmp_path, "ff_m40")
    assert spice.steps[-1] == 2e-12
