#!/usr/bin/env python3
"""Driver bench: zq codes, untrimmed impedance, swing, rise time and post-cursor de-emphasis."""
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from txmodel import driver  # noqa: E402


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/work/driver_bench"))
    folder.mkdir(parents=True, exist_ok=True)
    started = time.process_time()

    # DC figures from the branch sweep, then the data run at the chosen codes
    vdd = driver.read_vdd(header)
    branches = driver.measure_branches(header, netlist, folder)
    found = driver.solve(branches, vdd)
    data = driver.swing_transient(header, netlist, folder, found["zq_pu"], found["zq_pd"])
    peak, settled = driver.deemphasis_levels(branches, found["zq_pu"], found["zq_pd"])
    levels = [driver.deemphasis_db(p, s) for p, s in zip(peak, settled)]
    step_max, step_min, last = driver.deemphasis_steps(levels)
    children = os.times()

    figures = [
        ("zq_pu_code", found["zq_pu"]),
        ("zq_pd_code", found["zq_pd"]),
        ("zout_untrimmed_high_ohm", found["z_untrimmed_high"]),
        ("zout_untrimmed_low_ohm", found["z_untrimmed_low"]),
        ("zq_pu_margin_codes", driver.code_margin(found["zq_pu"])),
        ("zq_pd_margin_codes", driver.code_margin(found["zq_pd"])),
        ("swing_vppd", data["swing_vppd"]),
        ("rise_ps", data["rise_ps"]),
        ("deemph_max_db", max(levels)),
        ("deemph_min_db", levels[0]),
        ("deemph_step_max_db", step_max),
        ("deemph_step_min_db", step_min),
        ("deemph_last_code", last),
        ("cpu_s", time.process_time() - started + children.children_user + children.children_system),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"driver bench failed: {error}", file=sys.stderr)
        sys.exit(1)
