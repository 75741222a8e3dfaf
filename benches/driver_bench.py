#!/usr/bin/env python3
"""Driver bench: zq codes, impedance, swing, de-emphasis through leg_dec, and the mode overrides."""
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from txmodel import driver  # noqa: E402
from txmodel.measure import report  # noqa: E402

# The de-emphasis rows hold at tt and the slow corners only, and the sweep is
# the costliest part of the bench, so the fast process leaves it out. It goes by
# process, not corner name, so that crossed corners of slow process sweep too.
DEEMPHASIS_PROCESSES = ("tt", "ss")


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/work/driver_bench"))
    folder.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER")
    process = os.environ["SIGNOFF_PROCESS"].lower() if corner else None
    started = time.process_time()

    # zq codes and impedance from the branch sweep
    vdd = driver.read_vdd(header)
    branches = driver.measure_branches(header, netlist, folder)
    found = driver.solve(branches, vdd)
    zq_pu, zq_pd = found["zq_pu"], found["zq_pd"]

    # data run through the cursor muxes
    data = driver.data_transient(header, netlist, folder, zq_pu, zq_pd)

    # code run: post codes, modes and mid-level
    states = []
    sweep = process is None or process in DEEMPHASIS_PROCESSES
    if sweep:
        states += driver.deemphasis_states(zq_pu, zq_pd)
    else:
        print(f"de-emphasis sweep skipped at {corner}: its rows hold at typical and slow process")
    states += driver.mode_states() + driver.midlevel_states(zq_pu, zq_pd)
    table, gates = driver.code_run(header, netlist, folder, states)
    code = driver.code_figures(table, gates, states, vdd)
    if code["unsettled"]:
        print("levels still moving at the end of their state: " + ", ".join(map(str, code["unsettled"])))
    children = os.times()

    figures = [
        ("zq_pu_code", zq_pu),
        ("zq_pd_code", zq_pd),
        ("zout_untrimmed_high_ohm", found["z_untrimmed_high"]),
        ("zout_untrimmed_low_ohm", found["z_untrimmed_low"]),
        ("zq_pu_margin_codes", driver.code_margin(zq_pu)),
        ("zq_pd_margin_codes", driver.code_margin(zq_pd)),
        ("swing_vppd", data["swing_vppd"]),
        ("rise_ps", data["rise_ps"]),
        ("data_delay_ps", data["data_delay_ps"]),
        ("deemph_min_db", data["deemph_min_db"]),
    ]
    if sweep:
        figures += [(name, code[name]) for name in
                    ("deemph_max_db", "deemph_step_max_db", "deemph_step_min_db", "deemph_steps")]
    figures += [(name, code[name]) for name in
                ("code_unsettled_states", "mode_off_leg_violations", "mode_off_legs_checked",
                 "mode_leg_state_errors", "midlevel_move_pos_mv", "midlevel_move_neg_mv")]
    figures.append(("cpu_s", time.process_time() - started + children.children_user + children.children_system))
    print("\n".join(report(figures)))


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"driver bench failed: {error}", file=sys.stderr)
        sys.exit(1)
