from pathlib import Path

import pytest

from benches import flow_bench

CASES = Path(__file__).resolve().parent / "cases"


def path(slack, check="slack"):
    """One reported path, cut to its slack line."""
    state = "VIOLATED" if slack < 0 else "MET"
    return (f"Startpoint: a\nEndpoint: b\nPath Group: ck500\n"
            f"-----------------------------------------------------------------------\n"
            f"                         {slack:.4f}   {check} ({state})\n\n")


def report(setup=(120.0, 45.5), hold=(12.0, 30.0), unit="1ps",
           derates=("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500")):
    parts = [
        "[WARNING STA-1212] timing group from output port.",
        "== units", f" time {unit}", " capacitance 1fF",
        "== setup", "".join(path(slack) for slack in setup),
        "== hold", "".join(path(slack) for slack in hold),
        "== derate", *derates,
        "== area", "Design area 331 um^2 55% utilization.",
        "== cells", "cells 2297",
        "== checks", "Warning: There are 2 unconstrained endpoints.",
        "== end",
    ]
    return "\n".join(parts) + "\n"


ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 597.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 43.
[INFO DRT-0195] Start 5th stubborn tiles iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""


# Known reports

def test_case_report_figures():
    figures = flow_bench.corner_figures((CASES / "flow_timing_fast.rpt").read_text())
    assert figures["setup"] == pytest.approx(0.16133, abs=1e-6)
    assert figures["hold"] == pytest.approx(0.02330, abs=1e-6)
    assert figures["derate"] == pytest.approx(5.0)
    assert figures["area"] == pytest.approx(331.0)
    assert figures["cells"] == 2297


def test_slack_in_ns_from_ps_and_ns():
    assert flow_bench.corner_figures(report())["setup"] == pytest.approx(0.0455)
    assert flow_bench.corner_figures(report(setup=(0.120, 0.0455), unit="1ns"))["setup"] == pytest.approx(0.0455)


@pytest.mark.parametrize("order", [(120.0, -7.25, 30.0), (30.0, -7.25, 120.0), (-7.25, 30.0, 120.0)])
def test_worst_setup_in_any_order(order):
    assert flow_bench.corner_figures(report(setup=order))["setup"] == pytest.approx(-0.00725)


@pytest.mark.parametrize("order", [(12.0, 30.0), (30.0, 12.0)])
def test_worst_hold_in_both_orders(order):
    assert flow_bench.corner_figures(report(hold=order))["hold"] == pytest.approx(0.012)


# Derate read back

@pytest.mark.parametrize("derates, percent", [
    (("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500"), 5.0),
    (("set_timing_derate -early 0.9000", "set_timing_derate -late 1.0500"), 5.0),
    (("set_timing_derate -late 1.0500", "set_timing_derate -early 0.9700"), 3.0),
    (("set_timing_derate -cell_delay -early 0.9500", "set_timing_derate -net_delay -early 0.9200",
      "set_timing_derate -cell_delay -late 1.0500", "set_timing_derate -net_delay -late 1.0600"), 5.0),
    (("set_timing_derate -early 1.0500", "set_timing_derate -late 0.9500"), -5.0),
    (("set_timing_derate -late 1.0500",), 0.0),
    (("set_timing_derate -cell_delay -early 0.9500", "set_timing_derate -cell_delay -late 1.0500"), 0.0),
    ((), 0.0),
])
def test_derate(derates, percent):
    assert flow_bench.corner_figures(report(derates=derates))["derate"] == pytest.approx(percent)


# Broken reports

@pytest.mark.parametrize("section", flow_bench.SECTIONS)
def test_missing_section_fails(section):
    text = report().replace(f"== {section}\n", "")
    with pytest.raises(ValueError):
        flow_bench.corner_figures(text)


@pytest.mark.parametrize("broken", [
    report().replace("45.5000   slack", "45.5.00   slack"),
    report().replace("45.5000   slack (MET)", "-45.5000   slack (MET)"),
    report().replace("time 1ps", "time 1xs"),
    report(setup=()),
    report(hold=()),
    report(derates=("set_timing_derate -early nan",)),
    report(derates=("set_timing_derate 0.95",)),
    report().replace("Design area 331", "Design area ?"),
    report().replace("cells 2297", "cells"),
])
def test_garbled_report_fails(broken):
    with pytest.raises(ValueError):
        flow_bench.corner_figures(broken)


# Router log

def test_route_violations_last_count():
    assert flow_bench.route_violations(ROUTE_LOG.format(last=0)) == 0
    assert flow_bench.route_violations(ROUTE_LOG.format(last=3)) == 3


@pytest.mark.parametrize("log", [
    ROUTE_LOG.format(last=0).replace("[INFO DRT-0198] Complete detail routing.\n", ""),
    "[INFO DRT-0198] Complete detail routing.\n",
    ROUTE_LOG.format(last="x"),
    "",
])
def test_route_log_broken_fails(log):
    with pytest.raises(ValueError):
        flow_bench.route_violations(log)
