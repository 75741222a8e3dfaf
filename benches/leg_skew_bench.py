#!/usr/bin/env python3
"""Leg-skew bench: switching skew of every driver leg's gates against the main leg's."""
import argparse
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from txmodel import driver, leg_skew  # noqa: E402
from txmodel.measure import report  # noqa: E402

DOUBLED_WIRE = 2 * leg_skew.WIRE

# FFE off and the heaviest select load, every pre and post leg on its own
# cursor. The lane bench measures each corner's own codes, and the doubled
# wire runs at the heaviest load alone.
CODES = ((0, 0), (6, 47))
DOUBLED_CODES = (6, 47)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--pre", type=int, help="with --post, one more code set")
    parser.add_argument("--post", type=int)
    parser.add_argument("--seed", type=int, help="threshold mismatch of this seed on the muxes and the driver")
    parser.add_argument("--settle", type=float, help="settle by a transient operating point of this many ps "
                        "in place of the DC point, for study runs only")
    parser.add_argument("--warm-up", type=int, default=leg_skew.WARM_UP_PERIODS,
                        help="warm-up periods before the measured one, for study runs only")
    args = parser.parse_args()
    if (args.pre is None) != (args.post is None):
        parser.error("--pre and --post go together")
    if args.seed is not None and args.seed < 0:
        parser.error("--seed must not be negative")
    codes = CODES + (((args.pre, args.post),) if args.pre is not None else ())

    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/work/leg_skew_bench"))
    folder.mkdir(parents=True, exist_ok=True)
    started = time.process_time()

    # zq codes from the driver's own sweep of this corner
    vdd = driver.read_vdd(header)
    found = driver.solve(driver.measure_branches(header, netlist, folder / "branches"), vdd)

    start = {"settle": args.settle, "warm_up": args.warm_up, "seed": args.seed}
    single = leg_skew.measure(header, netlist, folder, found["zq_pu"], found["zq_pd"], chosen=codes[-1],
                              others=codes[:-1], **start)
    doubled = leg_skew.measure(header, netlist, folder, found["zq_pu"], found["zq_pd"], chosen=DOUBLED_CODES,
                               others=(), wire=DOUBLED_WIRE, **start)
    children = os.times()

    if args.seed is not None:
        print(f"threshold mismatch of seed {args.seed} on {single['devices']} devices of the muxes and the driver")
    for name, result in (("single", single), ("doubled", doubled)):
        codes = result["worst_codes"]
        print(f"{name} wire: worst at pre {codes[0]} post {codes[1]}, gate {result['worst_gate']}")
        for (pre, post), method in result["settled_by"].items():
            print(f"{name} wire, pre {pre} post {post}: start settled by {method}")

    figures = [("zq_pu_used", single["zq_pu"]), ("zq_pd_used", single["zq_pd"]),
               ("leg_skew_ps", single["leg_skew_ps"]), ("leg_skew_wire2x_ps", doubled["leg_skew_ps"])]
    for (pre, post), value in single["by_codes"].items():
        figures.append((f"leg_skew_pre{pre}_post{post}_ps", value))
    for (pre, post), value in doubled["by_codes"].items():
        figures.append((f"leg_skew_wire2x_pre{pre}_post{post}_ps", value))
    for group in ("pre", "post"):
        figures.append((f"cursor_delay_{group}_ps", single["cursor_delay_ps"][group]))
    figures.append(("settle_residue_mv", max(single["settle_mv"], doubled["settle_mv"])))
    if args.seed is not None:
        figures.append(("mismatch_seed", args.seed))
    figures.append(("cpu_s", time.process_time() - started + children.children_user + children.children_system))
    print("\n".join(report(figures)))


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"leg skew bench failed: {error}", file=sys.stderr)
        sys.exit(1)
