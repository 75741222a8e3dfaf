"""tx_ctrl's bring-up in Icarus against the replica model of one corner, its codes recorded every clk cycle."""

import argparse
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import bathtub_plot  # noqa: E402
import model_bench  # noqa: E402
from txmodel import bringup, calibration, driver  # noqa: E402

PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.M)
CORNER = re.compile(r"^\*\s+(\w+)\s*$", re.M)


def corner_of(run):
    """Corner name, vdd, rref_factor and branch curves of a driver or model bench run folder.

    The model bench keeps its driver runs under driver/, the driver bench at
    the top of its folder.
    """
    run = Path(run)
    header = (run / "header.spice").read_text()
    params = dict(PARAM.findall(header))
    name = CORNER.search(header)
    if not name or "rref_factor" not in params:
        raise ValueError(f"{run / 'header.spice'} names no corner or no rref_factor")
    sweeps = run / "driver" if (run / "driver" / "sweep_high.dat").is_file() else run
    tables = [driver.read_table(sweeps / f"sweep_{part}.dat") for part in ("high", "low")]
    vdd = driver.read_vdd(run / "header.spice")
    return {"corner": name.group(1), "vdd": vdd, "rref_factor": float(params["rref_factor"]),
            "branches": driver.branches_from_tables(tables, vdd), "sweeps": sweeps}


def trace(found, comparator, folder, pre=0, post=0):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    calibration.save_branches(folder / "bringup.npz", found["branches"])
    settings = {"vdd": found["vdd"], "rref_factor": found["rref_factor"], "load_ohm": calibration.LOAD_OHM}
    (folder / "corners.json").write_text(json.dumps({"bringup": settings}))
    calibration.Comparator(**comparator)
    request = {"pre": pre, "post": post, "comparator": comparator, "replicas": {},
               "answer": str(folder / "answer.json")}
    (folder / "request.json").write_text(json.dumps(request))
    passed = bringup.simulate("trace_tb", "tx_ctrl", folder / "sim",
                              {"LOGIC_BRANCHES": str(folder), "LOGIC_BRINGUP": str(folder / "request.json")})
    answer = folder / "answer.json"
    if passed != {"trace": True} or not answer.is_file():
        raise RuntimeError(f"trace simulation failed; see {folder / 'sim' / 'sim.log'}")
    result = json.loads(answer.read_text())
    if not result["changes"]:
        raise RuntimeError("the trace recorded no cycle")
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True, help="run folder of a model or driver bench at one corner")
    parser.add_argument("--offset-mv", type=float, default=5.0, help="model comparator offset before its trim")
    parser.add_argument("--output", help="JSON to write, by default doc/img/training_trace_<corner>.json")
    args = parser.parse_args()

    found = corner_of(args.run)
    comparator = dict(bringup.HEALTHY, offset=args.offset_mv * 1e-3)
    result = trace(found, comparator, ROOT / "build" / "trace" / found["corner"])
    output = Path(args.output) if args.output else ROOT / "doc" / "img" / f"training_trace_{found['corner']}.json"
    record = {
        "generator": "benches/training_trace.py",
        "commit": model_bench.commit_label(),
        "corner": found["corner"],
        "branch_curves": bathtub_plot.run_name(found["sweeps"] / "sweep_high.dat"),
        "model": "replica and comparator of txmodel.calibration (model stand-ins, no transistor comparator or replica)",
        "comparator": comparator,
        **result,
    }
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(json.dumps(record, indent=None, separators=(",", ":")) + "\n")
    for name in ("cmp_trim", "zq_pu", "zq_pd", "level", "status", "bringup_cycles"):
        print(f"{name} = {result[name]}")
    print(f"generated {output}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, OSError, RuntimeError) as error:
        print(f"training trace failed: {error}", file=sys.stderr)
        sys.exit(1)
