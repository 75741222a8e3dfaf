#!/usr/bin/env python3
"""Channel testbench: one UI pulse through the ngspice ladder, checked against an FFT of the RLGC model's S21."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from txmodel import channel  # noqa: E402

UI = 62.5e-12
RAMP = 12.5e-12  # 0 to 100%, so 10 ps from 10% to 90%
START = 100e-12
STOP = 3e-9
STEP = 0.5e-12
REFERENCE_STEP = 0.25e-12
SWING = 1.0  # open-circuit differential
PLOT = ROOT / "doc" / "img" / "channel_loss.png"


def source_corners():
    """PWL corners of the open-circuit differential source, 62.5 ps wide at half height."""
    top = UI - RAMP
    times = [0.0, START, START + RAMP, START + RAMP + top, START + 2 * RAMP + top]
    volts = [0.0, 0.0, SWING, SWING, 0.0]
    return times, volts


def source(time):
    times, volts = source_corners()
    return np.interp(time, times, volts)


def deck(header, subckt, data):
    times, volts = source_corners()
    plus = " ".join(f"{t * 1e12:.4g}p {v / 2:.6g}" for t, v in zip(times, volts))
    minus = " ".join(f"{t * 1e12:.4g}p {-v / 2:.6g}" for t, v in zip(times, volts))
    pad = f"{channel.PAD_FARAD * 1e15:.6g}f"
    half = channel.REFERENCE_OHMS / 2
    return f"""* channel pulse testbench
.include {header}
.include {subckt}

* 100 ohm differential source with 10 ps edges
Vsp srcp 0 PWL({plus})
Vsn srcn 0 PWL({minus})
Rsp srcp inp {half:g}
Rsn srcn inn {half:g}

* pads on both ends, 100 ohm differential load
Cpadip inp 0 {pad}
Cpadin inn 0 {pad}
Xchannel inp inn outp outn channel
Cpadop outp 0 {pad}
Cpadon outn 0 {pad}
Rlp outp 0 {half:g}
Rln outn 0 {half:g}

.control
tran {STEP * 1e12:g}p {STOP * 1e9:g}n 0 {STEP * 1e12:g}p
wrdata {data} v(outp)-v(outn)
rusage trantime
echo channel_tran_done
.endc
.end
"""


def run_transient(work, header):
    subckt = channel.write_spice(work / "channel.sp")
    data = work / "channel_pulse.txt"
    data.unlink(missing_ok=True)
    deck_path = work / "channel_tb.cir"
    deck_path.write_text(deck(header, subckt.name, data.name))
    log_path = work / "channel_tb.log"
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    log = log_path.read_text(errors="replace")

    # ngspice can exit 0 from an aborted run, so the log and the data are checked too
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}, see {log_path}")
    if "channel_tran_done" not in log or not data.exists():
        raise RuntimeError(f"transient did not finish, see {log_path}")
    values = np.loadtxt(data)
    if values.ndim != 2 or values.shape[1] < 2 or values[-1, 0] < STOP * (1 - 1e-6):
        raise RuntimeError(f"transient stopped before {STOP * 1e9:g} ns, see {log_path}")
    match = re.search(r"Transient analysis time\s*=\s*([0-9.eE+-]+)", log)
    cpu = float(match.group(1)) if match else float("nan")
    return values[:, 0], values[:, 1], cpu


def plot(frequency, model_db, ladder_db, time, simulated, reference, note):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    left.plot(frequency / 1e9, model_db, label="RLGC model")
    left.plot(frequency / 1e9, ladder_db, "--", label="SPICE ladder")
    left.axvline(8, color="grey", lw=0.6)
    left.set(xlabel="frequency (GHz)", ylabel="SDD21 (dB)", title="loss, pads excluded")
    left.grid(alpha=0.3)
    left.legend(fontsize=8)

    right.plot(time * 1e9, reference * 1e3, label="FFT of S21")
    right.plot(time * 1e9, simulated * 1e3, "--", label="ngspice")
    right.set(xlabel="time (ns)", ylabel="far end (mVd)", title="62.5 ps pulse, 1 Vd source, pads")
    right.set_xlim(0, 1.5)
    right.grid(alpha=0.3)
    right.legend(fontsize=8)

    figure.suptitle(note, fontsize=8)
    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT, dpi=72)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", action="store_true", help=f"also write {PLOT.relative_to(ROOT)}")
    arguments = parser.parse_args()

    header = os.environ.get("SIGNOFF_HEADER")
    work = os.environ.get("SIGNOFF_DIR")
    if not header or not work:
        sys.exit("SIGNOFF_HEADER and SIGNOFF_DIR must be set")
    header = Path(header).resolve()
    if not header.is_file():
        sys.exit(f"no header file {header}")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)

    try:
        sim_time, simulated, cpu = run_transient(work, header)
    except RuntimeError as error:
        sys.exit(str(error))

    time = np.arange(0, STOP + REFERENCE_STEP / 2, REFERENCE_STEP)
    reference = channel.reference_pulse(time, source(time))
    error = channel.pulse_error_pct(sim_time, simulated, time, reference)
    delay = channel.peak_time(sim_time, simulated) - channel.peak_time(time, source(time))
    loss = -channel.sdd21_db([8e9])[0]
    ladder_loss = -20 * np.log10(np.abs(channel.s_from_abcd(channel.ladder_diff_abcd([8e9]), 100)[0, 1, 0]))

    print(f"loss_8ghz_db = {loss:.3f}")
    print(f"ladder_loss_8ghz_db = {ladder_loss:.3f}")
    print(f"pulse_error_pct = {error:.3f}")
    print(f"pulse_peak_mv = {1e3 * reference.max():.2f}")
    print(f"delay_ps = {1e12 * delay:.1f}")
    print(f"elements = {channel.element_count()}")
    print(f"tran_cpu_s = {cpu:.3f}")

    if arguments.plot:
        frequency = np.linspace(0, 30e9, 301)
        model_db = channel.sdd21_db(frequency)
        ladder_db = 20 * np.log10(np.abs(channel.s_from_abcd(channel.ladder_diff_abcd(frequency), 100)[:, 1, 0]))
        version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
        found = re.search(r"ngspice-\S+", version)
        note = (f"benches/channel_bench.py --plot, {found.group(0) if found else 'ngspice'}: "
                f"{loss:.2f} dB at 8 GHz, pulse error {error:.2f}% of peak")
        plot(frequency, model_db, ladder_db, sim_time, simulated, np.interp(sim_time, time, reference), note)


if __name__ == "__main__":
    main()
