#!/usr/bin/env python3
"""Driver bench: zq codes, impedance before and after calibration, swing, de-emphasis through leg_dec, and the mode overrides."""
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from txmodel import ami, bringup, calibration, driver, ibis, output_impedance  # noqa: E402
from txmodel.measure import report  # noqa: E402

# The de-emphasis rows hold at tt and the slow corners only, and the sweep is
# the costliest part of the bench, so the fast process leaves it out. It goes by
# process, not corner name, so that crossed corners of slow process sweep too.
DEEMPHASIS_PROCESSES = ("tt", "ss")


def calibrated(header, netlist, folder, branches, vdd):
    """Bring-up on the corner model, then the impedance of both sides on transistors at the codes applied."""
    rref_factor = driver.read_param(header, "rref_factor")
    corner_model = calibration.measure(header, netlist, folder / "calibration", branches=branches)
    settings = corner_model.comparator_settings()
    applied = bringup.run_bringup(corner_model, {"vdd": vdd, "rref_factor": rref_factor}, folder=folder / "bringup")
    measured = output_impedance.measure(header, netlist, folder / "zout", applied["zq_pu"], applied["zq_pd"],
                                        applied["level"])
    comparator = calibration.Comparator(**settings)
    residues = (comparator.residue(applied["cmp_trim"]), comparator.residue(applied["cmp_trim"], swap=True))
    stacks = output_impedance.error_stack(corner_model, vdd, rref_factor, residues, applied)
    return corner_model, applied, measured, stacks, residues


def stack_lines(stacks, measured):
    """The error stacks as two tables, terms from the model and the total measured on transistors."""
    lines = []
    for level, half in (("high", "pull-up"), ("low", "pull-down")):
        budget = output_impedance.BUDGET_PCT[level]
        lines += ["", f"{half} impedance error at the {level} level, percent of 50 ohm",
                  f"  {'cause':<28} {'side p':>8} {'side n':>8} {'budget':>8}"]
        for cause, limit in budget.items():
            values = [dict(stacks[(side, level)]["terms"])[cause] for side in driver.SIDES]
            lines.append(f"  {cause:<28} " + " ".join(f"{round(v, 3) + 0.0:+8.3f}" for v in values)
                         + f" {limit:8.1f}")
        totals = [stacks[(side, level)]["total"] for side in driver.SIDES]
        lines.append(f"  {'total, model':<28} " + " ".join(f"{v:+8.3f}" for v in totals)
                     + f" {sum(budget.values()):8.1f}")
        errors = [100 * (measured[side][level] / driver.TARGET_OHM - 1) for side in driver.SIDES]
        lines.append(f"  {'measured, transistors':<28} " + " ".join(f"{v:+8.3f}" for v in errors))
        clipped = sorted({name for side in driver.SIDES for name in stacks[(side, level)]["clipped"]})
        if clipped:
            lines.append(f"  crossings past an end of the code range, taken at the end: {', '.join(clipped)}")
    return lines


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
    branches = driver.measure_branches(header, netlist, folder / "branches")
    found = driver.solve(branches, vdd)
    zq_pu, zq_pd = found["zq_pu"], found["zq_pd"]

    # data run through the cursor muxes
    data = driver.data_transient(header, netlist, folder, zq_pu, zq_pd)

    # code run: post codes, modes and mid-level
    sweep = process is None or process in DEEMPHASIS_PROCESSES
    if not sweep:
        print(f"de-emphasis sweep skipped at {corner}: its rows hold at typical and slow process")
    states = driver.code_states(zq_pu, zq_pd, sweep)
    table, gates = driver.code_run(header, netlist, folder, states)
    code = driver.code_figures(table, gates, states, vdd)
    if code["unsettled"]:
        print("levels still moving at the end of their state: " + ", ".join(map(str, code["unsettled"])))

    # calibration and the impedance at its codes
    corner_model, applied, measured, stacks, residues = calibrated(header, netlist, folder, branches, vdd)
    zout_high, side_high = output_impedance.worst({side: measured[side]["high"] for side in driver.SIDES})
    zout_low, side_low = output_impedance.worst({side: measured[side]["low"] for side in driver.SIDES})
    figures_cmp = corner_model.comparator
    swapped = figures_cmp.get("offset_swapped_v", figures_cmp["offset_v"])
    print(f"comparator at {corner or 'this corner'} (transistors, comparator runs of this corner): offset "
          f"{1e3 * figures_cmp['offset_v']:+.2f} mV straight and {1e3 * swapped:+.2f} mV swapped at trim 32, "
          f"trim step {1e3 * figures_cmp['trim_step_v']:.3f} mV, "
          f"decision {1e12 * figures_cmp['decision_s']:.0f} ps; residue after trim {1e3 * residues[0]:+.3f} mV "
          f"straight and {1e3 * residues[1]:+.3f} mV swapped")
    print(f"comparator noise in the bring-up: {1e3 * calibration.NOISE_STAND_IN_V:.1f} mV rms, seed "
          f"{calibration.NOISE_SEED}, a stand-in, because ngspice's transient is noiseless")
    print(f"bring-up (tx_ctrl in Icarus on the corner model): zq_pu {applied['zq_pu']}, zq_pd {applied['zq_pd']}, "
          f"level {applied['level']}, cmp_trim {applied['cmp_trim']}, status {applied['status']:#04x}, "
          f"timeout {applied['timeout']:#04x}; worst sides: {side_high} high, {side_low} low")
    print("\n".join(stack_lines(stacks, measured)))

    # IBIS model at the data run's codes, read back through pyibis-ami
    model_file = ibis.write(folder, corner or "hand", ibis.read_temperature(header), vdd, branches, zq_pu, zq_pd,
                            data["edge"])
    check = ami.buffer_check(model_file, found["v_high"], found["v_low"], found["z_high"], found["z_low"])
    print(f"IBIS model written to {model_file}")
    children = os.times()

    figures = [
        ("zq_pu_code", zq_pu),
        ("zq_pd_code", zq_pd),
        ("zout_untrimmed_high_ohm", found["z_untrimmed_high"]),
        ("zout_untrimmed_low_ohm", found["z_untrimmed_low"]),
        ("zq_pu_margin_codes", driver.code_margin(zq_pu)),
        ("zq_pd_margin_codes", driver.code_margin(zq_pd)),
        ("zout_reset_high_ohm", found["z_reset_high"]),
        ("zout_reset_low_ohm", found["z_reset_low"]),
        ("zout_top_high_ohm", found["z_top_high"]),
        ("zout_top_low_ohm", found["z_top_low"]),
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
    figures += [
        ("zout_high_ohm", zout_high),
        ("zout_low_ohm", zout_low),
        ("zout_high_p_ohm", measured["p"]["high"]),
        ("zout_high_n_ohm", measured["n"]["high"]),
        ("zout_low_p_ohm", measured["p"]["low"]),
        ("zout_low_n_ohm", measured["n"]["low"]),
        ("cal_zq_pu_code", applied["zq_pu"]),
        ("cal_zq_pd_code", applied["zq_pd"]),
        ("cal_level_code", applied["level"]),
        ("cal_cmp_trim_code", applied["cmp_trim"]),
        ("cal_status", applied["status"]),
        ("cal_timeout", applied["timeout"]),
    ]
    for (side, level), stack in stacks.items():
        figures.append((f"zout_{level}_{side}_model_error_pct", stack["total"]))
    figures += [
        ("ibis_z_high_ohm", check["z_high"]),
        ("ibis_z_low_ohm", check["z_low"]),
        ("ibis_z_error_pct", check["z_error_pct"]),
        ("ibis_vt_level_error_mv", 1e3 * check["level_error_v"]),
    ]
    figures.append(("cpu_s", time.process_time() - started + children.children_user + children.children_system))
    print("\n".join(report(figures)))


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"driver bench failed: {error}", file=sys.stderr)
        sys.exit(1)
