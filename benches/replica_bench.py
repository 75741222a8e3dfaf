#!/usr/bin/env python3
"""Replica bench: zq_replica's curves and nodes at every code, its search codes, and the replicas against the driver."""
import argparse
import json
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from txmodel import driver, replica  # noqa: E402
from txmodel.measure import report  # noqa: E402

RESULT = "replica.json"
CURVES = "curves.npz"


def curve_codes(curves_found, vdd, rref_factor, zq_pu):
    """Nodes A and pdn as the curves predict them, and the crossing of the
    exact replica B against the reference, where a search without the
    half-LSB shift would land."""
    reference = replica.REFERENCE_OHM * rref_factor
    codes = range(replica.CODES)
    node_a = np.array([curves_found.node_a(c, reference) for c in codes])
    node_b = np.array([replica._falling_zero(curves_found.volts, curves_found.up_b[c] - curves_found.volts / reference)
                       for c in codes])
    node_pdn = np.array([curves_found.node_pdn(zq_pu, c) for c in codes])
    unshifted = replica.crossing(codes, node_b - vdd / 2, rising=True)
    return node_a, node_pdn, unshifted


def measure(header, netlist, folder):
    vdd = driver.read_vdd(header)
    rref_factor = replica.read_param(header, "rref_factor")

    # curves and direct nodes of the cell
    curves_found = replica.curves(header, netlist, folder)
    curves_found.save(folder / CURVES)
    nodes = replica.direct_nodes(header, netlist, folder)
    idle = replica.idle_current(header, netlist, folder)
    node_a, node_pdn, unshifted = curve_codes(curves_found, vdd, rref_factor, nodes["zq_pu"])
    curve_error = max(np.max(np.abs(node_a - nodes["zq"])), np.max(np.abs(node_pdn - nodes["pdn"])))

    # driver at the codes that the searches keep
    volts, pull_up, pull_down = replica.driver_curves(header, netlist, folder)
    errors = replica.compare(curves_found, volts, pull_up, pull_down, vdd, nodes["zq_pu"], nodes["zq_pd"])
    driver_pu, driver_pd = replica.driver_crossings(volts, pull_up, pull_down, vdd,
                                                    replica.REFERENCE_OHM * rref_factor, nodes["zq_pu"])
    data_pu, data_pd = replica.driver_data_crossings(volts, pull_up, pull_down, vdd)

    return {
        "corner": os.environ.get("SIGNOFF_CORNER", "hand"),
        "vdd": vdd,
        "zq_pu_crossing": nodes["zq_pu_crossing"],
        "zq_pd_crossing": nodes["zq_pd_crossing"],
        "zq_pu_code": nodes["zq_pu"],
        "zq_pd_code": nodes["zq_pd"],
        "zq_pu_code_unshifted": replica.search_code(unshifted),
        "driver_zq_pu_crossing": driver_pu,
        "driver_zq_pd_crossing": driver_pd,
        "driver_zq_pu_crossing_data": data_pu,
        "driver_zq_pd_crossing_data": data_pd,
        "errors": errors,
        "monotonic_violations": nodes["monotonic_violations"],
        "idle_current_ua": 1e6 * idle,
        "curve_node_error_mv": 1e3 * float(curve_error),
        "zq": nodes["zq"].tolist(),
        "pdn": nodes["pdn"].tolist(),
    }


def figures(found):
    return [
        ("zq_pu_crossing", found["zq_pu_crossing"]),
        ("zq_pd_crossing", found["zq_pd_crossing"]),
        ("zq_pu_code", found["zq_pu_code"]),
        ("zq_pd_code", found["zq_pd_code"]),
        ("zq_pu_code_unshifted", found["zq_pu_code_unshifted"]),
        ("driver_zq_pu_crossing", found["driver_zq_pu_crossing"]),
        ("driver_zq_pd_crossing", found["driver_zq_pd_crossing"]),
        ("zq_pu_rounding_codes", found["zq_pu_code"] - found["driver_zq_pu_crossing"]),
        ("zq_pd_rounding_codes", found["zq_pd_code"] - found["driver_zq_pd_crossing"]),
        ("driver_zq_pu_crossing_data", found["driver_zq_pu_crossing_data"]),
        ("driver_zq_pd_crossing_data", found["driver_zq_pd_crossing_data"]),
        ("replica_up_error_pct", found["errors"]["up_mid"]),
        ("replica_up_error_data_pct", found["errors"]["up_data"]),
        ("replica_down_error_pct", found["errors"]["down_mid"]),
        ("replica_down_error_data_pct", found["errors"]["down_data"]),
        ("node_monotonic_violations", found["monotonic_violations"]),
        ("zq_pu_margin_codes", replica.margin(found["zq_pu_code"])),
        ("zq_pd_margin_codes", replica.margin(found["zq_pd_code"])),
        ("replica_current_ua", found["idle_current_ua"]),
        ("curve_node_error_mv", found["curve_node_error_mv"]),
    ]


def plot(folders, output):
    """Codes that the replica searches keep against the driver's own
    fractional crossing, every corner, from the bench's saved results."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    results = []
    for folder in folders:
        path = Path(folder) / RESULT
        if not path.is_file():
            raise ValueError(f"no bench result at {path}")
        results.append(json.loads(path.read_text()))
    figure, axes = plt.subplots(1, 2, figsize=(10, 4.2))
    for axis, step in zip(axes, ("pu", "pd")):
        crossings = [found[f"driver_zq_{step}_crossing"] for found in results]
        low, high = math.floor(min(crossings)) - 2, math.ceil(max(crossings)) + 2
        line = np.linspace(low, high, 400)
        axis.plot(line, np.floor(line + 0.5), color="0.6", label="nearest code")
        axis.plot(line, np.floor(line), color="0.6", linestyle=":", label="floor, no shift")
        for found in results:
            x = found[f"driver_zq_{step}_crossing"]
            axis.plot(x, found[f"zq_{step}_code"], "o", label=f"{found['corner']}: replica search")
            if step == "pu":
                axis.plot(x, found["zq_pu_code_unshifted"], "x", color="k")
            axis.annotate(found["corner"], (x, found[f"zq_{step}_code"]), textcoords="offset points", xytext=(5, -12),
                          fontsize=8)
        axis.set_xlabel(f"driver's own zq_{step} crossing (code)")
        axis.set_ylabel(f"zq_{step} code of the replica search")
        axis.set_title("pull-up" + (" (x: replica B, no shift)" if step == "pu" else "") if step == "pu"
                       else "pull-down")
        axis.grid(True, alpha=0.3)
    axes[0].legend(handles=axes[0].lines[:2], fontsize=8, loc="upper left")
    figure.suptitle("zq codes of the replica searches against the driver (transistors, replica bench)", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot", nargs="+", metavar="FOLDER", help="draw the rounding figure from these runs")
    parser.add_argument("--output", default="doc/img/zq_rounding.png")
    args = parser.parse_args()
    if args.plot:
        plot(args.plot, args.output)
        return

    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/work/replica_bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.process_time()

    found = measure(header, netlist, folder)
    (folder / RESULT).write_text(json.dumps(found, indent=1))
    children = os.times()
    cpu = time.process_time() - started + children.children_user + children.children_system
    print("\n".join(report(figures(found) + [("cpu_s", cpu)])))


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"replica bench failed: {error}", file=sys.stderr)
        sys.exit(1)
