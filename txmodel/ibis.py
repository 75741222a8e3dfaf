"""IBIS file of the transmitter at one corner, from transistor data of the driver."""

import math
import re
import shutil
from pathlib import Path

import numpy as np

from txmodel import driver

ROOT = Path(__file__).resolve().parents[1]
AMI_NAME = "tx16_ffe"
PARAMETER_FILE = ROOT / "ami" / f"{AMI_NAME}.ami"
LIBRARY = ROOT / "build" / "ami" / f"{AMI_NAME}.so"
MODEL_NAME = "tx16_sst"
COMPONENT = "mikfibertx_tx16"
VERSION = "5.1"
SIDE = "p"

# IBIS 5.1 allows 100 rows in an I-V table and 1000 in a V-t table.
IV_ROWS = 100
VT_ROWS = 1000

# The data run loads the pads with 100 ohm between them, which is 50 ohm from
# each pad to the common mode while the two sides switch together.
FIXTURE_OHM = driver.LOAD_OHM / 2
PAD_FARAD = 150e-15


def read_temperature(header):
    text = Path(header).read_text()
    match = re.search(r"^\s*\.temp\s+([0-9.eE+-]+)", text, re.M | re.I)
    if not match:
        raise ValueError(f"{header} sets no .temp")
    return float(match.group(1))


def file_name(corner):
    name = f"tx16_{corner}.ibs".lower()
    if not re.fullmatch(r"[a-z0-9_.-]{1,40}", name):
        raise ValueError(f"corner {corner!r} makes no IBIS file name")
    return name


def iv_tables(branches, vdd, zq_pu, zq_pd, side=SIDE):
    """[Pullup] and [Pulldown] rows of one side as (table volts, amps into the pin).

    The branch currents flow into the pad, and IBIS counts current into the
    buffer, so each side current changes sign. A pull-up row's voltage is
    vdd less the pin's. Each table holds its whole side in that state,
    leakage of the legs that are off included, so the file has no clamps.
    """
    volts = branches.volts
    if abs(volts[-1] - vdd) > 1e-9 or abs(volts[0]) > 1e-12:
        raise ValueError(f"the branch grid runs {volts[0]:.4g} to {volts[-1]:.4g} V, not 0 to vdd {vdd:.4g} V")
    stride = -(-(volts.size - 1) // (IV_ROWS - 1))
    picked = list(range(0, volts.size, stride))
    if picked[-1] != volts.size - 1:
        picked.append(volts.size - 1)
    high = -branches.side(side, driver.enabled(True, zq_pu, zq_pd))[picked]
    low = -branches.side(side, driver.enabled(False, zq_pu, zq_pd))[picked]
    pin = volts[picked]
    pullup = [(float(vdd - v), float(i)) for v, i in zip(pin[::-1], high[::-1])]
    pulldown = [(float(v), float(i)) for v, i in zip(pin, low)]
    return pullup, pulldown


def vt_tables(edge):
    """[Rising Waveform] and [Falling Waveform] rows (s, V) from driver.edge_points.

    txp rises and txn falls at the same data change, so the two tables share
    their time axis.
    """
    if not isinstance(edge, dict) or any(key not in edge for key in ("time_ps", "txp", "txn")):
        raise ValueError("the driver characterisation holds no pad waveforms (edge)")
    times = driver.finite("edge time", edge["time_ps"]) * 1e-12
    rising = driver.finite("edge txp", edge["txp"])
    falling = driver.finite("edge txn", edge["txn"])
    if not times.shape == rising.shape == falling.shape or times.size < 8:
        raise ValueError("the pad waveforms are too short or ragged")
    if times.size > VT_ROWS:
        raise ValueError(f"{times.size} waveform points, more than IBIS's {VT_ROWS}")
    if np.any(np.diff(times) <= 0):
        raise ValueError("the waveform time does not rise strictly")
    if not (rising[-1] > rising[0] and falling[-1] < falling[0]):
        raise ValueError("txp does not rise or txn does not fall in the edge window")
    return list(zip(times.tolist(), rising.tolist())), list(zip(times.tolist(), falling.tolist()))


def ramp(rows):
    """20-80% (dV, dt) of a V-t table, between its first and last values."""
    times = np.array([t for t, _ in rows])
    volts = np.array([v for _, v in rows])
    start, end = volts[0], volts[-1]
    rising = end > start
    low = start + 0.2 * (end - start)
    high = start + 0.8 * (end - start)
    t20 = driver.edge_time(times, volts, low, rising=rising, after=times[0] - 1)
    t80 = driver.edge_time(times, volts, high, rising=rising, after=t20)
    return abs(high - low), t80 - t20


def _number(value):
    return f"{value + 0.0:.6g}"


def _table(rows, scale=1.0, unit=""):
    return [f"{_number(x * scale)}{unit}  {_number(y)}  NA  NA" for x, y in rows]


def write(folder, corner, temperature, vdd, branches, zq_pu, zq_pd, edge, library=LIBRARY,
          parameters=PARAMETER_FILE):
    """Writes the corner's .ibs into folder, beside copies of the AMI library and parameter file.

    Returns the path of the .ibs.
    """
    for name, value in (("vdd", vdd), ("temperature", temperature)):
        if isinstance(value, bool) or not math.isfinite(value):
            raise ValueError(f"{name} {value!r} is not a finite number")
    library, parameters = Path(library), Path(parameters)
    for path in (library, parameters):
        if not path.is_file():
            raise ValueError(f"no {path}: make ami builds the library")
    pullup, pulldown = iv_tables(branches, vdd, zq_pu, zq_pd)
    rising, falling = vt_tables(edge)
    v_high, v_low, _, _ = driver.levels(branches, zq_pu, zq_pd)
    common = 0.5 * (v_high + v_low)
    rise = ramp(rising)
    fall = ramp(falling)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = file_name(corner)
    lines = [
        f"[IBIS Ver]      {VERSION}",
        f"[File Name]     {name}",
        "[File Rev]      1.0",
        f"[Source]        ngspice runs of tx_driver at {corner}, ASAP7 BSIM-CMG",
        "[Notes]",
        f"Driver of the mikfibertx 16 Gb/s transmitter slice at {corner}, zq codes",
        f"pu {zq_pu} and pd {zq_pd}, FFE legs agreeing with main. The I-V tables are",
        f"side {SIDE}'s branch curves combined by KCL over 0 V to vdd, the range that",
        "the sweep covers. The V-t tables are txp rising and txn falling at one",
        "data change of the data run through the cursor muxes, whose 100 ohm",
        "differential load is the fixture of 50 ohm from each pad to the common",
        "mode. C_comp is the 150 fF pad alone. The file is for one corner, so the",
        "min and max columns are NA. The AMI model applies the FFE.",
        "",
        f"[Component]     {COMPONENT}",
        "[Manufacturer]  mikfibertx",
        "[Package]",
        "R_pkg  0  NA  NA",
        "L_pkg  0  NA  NA",
        "C_pkg  0  NA  NA",
        "",
        "[Pin]  signal_name  model_name",
        f"txp    txp          {MODEL_NAME}",
        f"txn    txn          {MODEL_NAME}",
        "vdd    vdd          POWER",
        "vss    vss          GND",
        "",
        "[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max",
        "txp         txn      0V     0ns         NA          NA",
        "",
        f"[Model]         {MODEL_NAME}",
        "Model_type      Output",
        f"C_comp          {_number(PAD_FARAD * 1e15)}f  NA  NA",
        "",
        f"[Temperature Range]  {_number(temperature)}  NA  NA",
        f"[Voltage Range]      {_number(vdd)}  NA  NA",
        "",
        "[Algorithmic Model]",
        f"Executable Linux_gcc_64  {library.name}  {parameters.name}",
        "[End Algorithmic Model]",
        "",
        "[Pulldown]",
        "| voltage  I(typ)  I(min)  I(max)",
        *_table(pulldown),
        "",
        "[Pullup]",
        "| voltage  I(typ)  I(min)  I(max)",
        *_table(pullup),
        "",
        "[Ramp]",
        f"dV/dt_r  {_number(rise[0])}/{_number(rise[1] * 1e12)}p  NA  NA",
        f"dV/dt_f  {_number(fall[0])}/{_number(fall[1] * 1e12)}p  NA  NA",
        f"R_load = {_number(FIXTURE_OHM)}",
        "",
    ]
    for keyword, rows in (("Rising Waveform", rising), ("Falling Waveform", falling)):
        lines += [f"[{keyword}]", f"R_fixture = {_number(FIXTURE_OHM)}", f"V_fixture = {_number(common)}",
                  "| time  V(typ)  V(min)  V(max)", *_table(rows, 1e12, "p"), ""]
    lines.append("[End]")

    path = folder / name
    path.write_text("\n".join(lines) + "\n")
    # A library that this process has loaded is mapped from its file, so a copy
    # replaces the file by renaming a new one over it rather than rewriting it.
    for source in (library, parameters):
        target = folder / source.name
        if source.resolve() != target.resolve():
            part = folder / (source.name + ".part")
            shutil.copyfile(source, part)
            part.replace(target)
    return path
