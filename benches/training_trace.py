"""tx_ctrl's bring-up in Icarus against one corner's calibration model, its codes recorded every clk cycle."""

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import run_label  # noqa: E402
from txmodel import bringup, calibration  # noqa: E402



def corner_of(models, corner):
    """The calibration model of one corner from a logic bench run's models folder, and its vdd and rref_factor."""
    models = Path(models)
    settings = json.loads((models / "corners.json").read_text())
    if corner not in settings:
        raise ValueError(f"{models} holds no model of corner {corner}")
    return {"corner": corner, "vdd": float(settings[corner]["vdd"]),
            "rref_factor": float(settings[corner]["rref_factor"]),
            "model": calibration.CornerModel.load(models, corner), "models": models}


def trace(found, comparator, folder, pre=0, post=0):
    """One bring-up on found's corner model, with comparator settings replaced by those given."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    model = found["model"]
    settings = model.comparator_settings(**comparator)
    calibration.Comparator(**settings)
    model.save(folder, "bringup")
    corner = {"vdd": found["vdd"], "rref_factor": found["rref_factor"], "load_ohm": calibration.LOAD_OHM}
    (folder / "corners.json").write_text(json.dumps({"bringup": corner}))
    request = {"pre": pre, "post": post, "comparator": settings, "replicas": {},
               "answer": str(folder / "answer.json")}
    (folder / "request.json").write_text(json.dumps(request))
    passed = bringup.simulate("trace_tb", "tx_ctrl", folder / "sim",
                              {"LOGIC_MODELS": str(folder), "LOGIC_BRINGUP": str(folder / "request.json")})
    answer = folder / "answer.json"
    if passed != {"trace": True} or not answer.is_file():
        raise RuntimeError(f"trace simulation failed; see {folder / 'sim' / 'sim.log'}")
    result = json.loads(answer.read_text())
    if not result["changes"]:
        raise RuntimeError("the trace recorded no cycle")
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--models", required=True, help="models folder of a logic bench run")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--offset-mv", type=float, default=5.0,
                        help="comparator offset before its trim, in place of the measured one")
    parser.add_argument("--output", help="JSON to write, by default doc/img/training_trace_<corner>.json")
    args = parser.parse_args()

    found = corner_of(args.models, args.corner)
    comparator = {"offset": args.offset_mv * 1e-3}
    result = trace(found, comparator, ROOT / "build" / "trace" / found["corner"])
    output = Path(args.output) if args.output else ROOT / "doc" / "img" / f"training_trace_{found['corner']}.json"
    record = {
        "generator": "benches/training_trace.py",
        "commit": run_label.commit_label(),
        "corner": found["corner"],
        "models": run_label.run_name(found["models"] / "corners.json"),
        "model": "calibration model of the logic bench run: driver branch curves, zq_replica curves and the "
                 "comparator cells' figures (transistors), comparator offset replaced and noise a stand-in",
        "comparator": model_bench_settings(found["model"], comparator),
        **result,
    }
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(json.dumps(record, indent=None, separators=(",", ":")) + "\n")
    for name in ("cmp_trim", "zq_pu", "zq_pd", "level", "status", "bringup_cycles"):
        print(f"{name} = {result[name]}")
    print(f"generated {output}")


def model_bench_settings(model, comparator):
    return model.comparator_settings(**comparator)


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, OSError, RuntimeError) as error:
        print(f"training trace failed: {error}", file=sys.stderr)
        sys.exit(1)
