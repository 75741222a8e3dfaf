"""Output impedance after calibration: the transistor measurement at given codes and its error stack."""

import math
import re
import subprocess
from pathlib import Path

import numpy as np

from txmodel import calibration, driver

TARGET_OHM = driver.TARGET_OHM
FORCE_V = 4e-3
STATES = {"one": True, "zero": False}
# Worst-case budget of each cause of impedance error, in percent of 50 ohm
BUDGET_PCT = {
    "high": {"replica scale and bias point": 3.0, "reference": 1.0, "comparator residue": 0.2,
             "quantisation": 0.4, "level trim": 1.2},
    "low": {"replica scale and bias point": 3.0, "replica to replica": 0.8, "pull-up reference": 1.0,
            "pull-up comparator residue": 0.2, "pull-up quantisation": 0.4, "comparator residue": 0.2,
            "quantisation": 0.4, "level trim": 1.2},
}
ANALYSIS_DONE = "impedance_analysis_done"


# Worst side

def worst(impedances, target=TARGET_OHM):
    """The impedance farther from the target, and its side; p wins a tie."""
    if set(impedances) != set(driver.SIDES):
        raise ValueError(f"need one impedance for each side {driver.SIDES}, got {sorted(impedances)}")
    for side, value in impedances.items():
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"impedance of side {side} is {value}")
    side = max(driver.SIDES, key=lambda s: (abs(impedances[s] - target), s == "p"))
    return impedances[side], side


# Transistor decks

def slope_impedance(volts, currents):
    """Impedance -dV/dI of a side from its pad current at a few forced pad voltages (least squares line)."""
    volts = np.asarray(volts, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if volts.ndim != 1 or volts.shape != currents.shape or volts.size < 2:
        raise ValueError("need at least two forced points, one current for each voltage")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(currents))):
        raise ValueError("a forced point is not finite")
    if np.ptp(volts) <= 0:
        raise ValueError("the forced pad voltages do not differ")
    slope = np.polyfit(volts, currents, 1)[0]
    if not slope < 0:
        raise ValueError(f"pad current does not fall with pad voltage (slope {slope:.4g} S)")
    return -1.0 / slope


def _pads(state):
    return f"txp_{state}", f"txn_{state}"


def deck(header, netlist, vdd, zq_pu, zq_pd, level, levels=None, force=FORCE_V, driver_deck=driver.DRIVER_DECK):
    """DC deck of tx_driver in both data states, FFE off, at the given codes.

    One instance holds main high (state one, txp high) and one holds it low.
    Without levels the pads drive the 100 ohm differential load, and the
    operating point gives their levels. With levels ({state: (txp, txn)}) the
    pads are forced by sources stacked on one sweep source, which steps them
    by -force, 0 and +force around those levels.
    """
    lines = ["* tx_driver output impedance at fixed codes",
             f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}",
             f".include {Path(driver_deck).resolve()}", "",
             "* The OSDI devices have inner nodes with no DC path.",
             ".option rshunt=1e9", "", "* supply", f"vsupply vdd 0 dc {vdd:g}"]

    lines += ["", "* codes: FFE off, data mode"]
    values = driver.code_values(zq_pu, zq_pd, pre=0, post=0, level=level, mode=0)
    for net in driver.CODE_PORTS:
        lines += [f"v{net} {net}_drive 0 dc {vdd * values[net]:g}",
                  f"r{net} {net}_drive {net} {{{driver.CODE_OHM:g}*rfactor}}"]

    if levels is not None:
        lines += ["", "* sweep source under every forced pad", "vdelta delta 0 dc 0"]
    for state, txp_high in STATES.items():
        txp, txn = _pads(state)
        lines += ["", f"* state {state}: txp {'high' if txp_high else 'low'}"]
        cursors = []
        # pre_n and post_n follow main_p, so every FFE leg agrees with main
        for net in driver.CURSORS:
            high = (net in ("main_p", "pre_n", "post_n")) == txp_high
            lines += [f"v{net}_{state} {net}_{state}_drive 0 dc {vdd if high else 0.0:g}",
                      f"r{net}_{state} {net}_{state}_drive {net}_{state} {driver.DATA_OHM:g}"]
            cursors.append(f"{net}_{state}")
        lines.append(f"xd_{state} " + " ".join(cursors + driver.CODE_PORTS) + f" {txp} {txn} vdd 0 tx_driver")
        if levels is None:
            lines.append(f"rload_{state} {txp} {txn} {driver.LOAD_OHM:g}")
        else:
            high, low = levels[state]
            lines += [f"vforcep_{state} {txp} delta dc {high:.9g}", f"vforcen_{state} {txn} delta dc {low:.9g}"]

    lines += ["", ".control"]
    if levels is None:
        lines += ["op", "print " + " ".join(f"v({pad})" for state in STATES for pad in _pads(state))]
    else:
        vectors = ["v(delta)"] + [f"i(vforce{side}_{state})" for state in STATES for side in driver.SIDES]
        lines += [f"dc vdelta {-force:.6g} {force:.6g} {force:.6g}", "set wr_singlescale", "set wr_vecnames",
                  "wrdata forced.dat " + " ".join(vectors)]
    lines += [f"echo {ANALYSIS_DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(deck_text, folder, name):
    """Run one deck and return its log, refused when ngspice failed or stopped before the end."""
    folder = driver._prepare(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck_text)
    log = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(path)], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace") if log.exists() else ""
    # A singular-matrix warning during gmin stepping is routine, so only errors
    # and a missing end marker fail the run.
    failed = re.search(r"^\s*(Error|.*(could not|aborted|no convergence|stepping failed))", text, re.M | re.I)
    if result.returncode != 0 or failed or ANALYSIS_DONE not in text:
        reason = failed.group(0).strip() if failed else f"exit {result.returncode}, no end marker"
        raise RuntimeError(f"ngspice run {path} failed: {reason} (see {log})")
    return text


def read_levels(log_text):
    """Loaded pad levels {state: (txp, txn)} from the operating point's print lines."""
    levels = {}
    for state in STATES:
        found = []
        for pad in _pads(state):
            match = re.findall(rf"^v\({pad}\)\s*=\s*(\S+)\s*$", log_text, re.M)
            if len(match) != 1:
                raise ValueError(f"the operating point prints v({pad}) {len(match)} times")
            try:
                value = float(match[0])
            except ValueError:
                raise ValueError(f"v({pad}) = {match[0]!r} is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"v({pad}) is not finite")
            found.append(value)
        levels[state] = tuple(found)
    return levels


def read_forced(path, points=3):
    """Columns of the forced sweep's table by vector name, refused when short or garbled."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no forced sweep table at {path}")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(rows) != points + 1:
        raise ValueError(f"{path} holds {len(rows) - 1} points, not {points}")
    names = rows[0]
    if any(len(row) != len(names) for row in rows[1:]):
        raise ValueError(f"{path} holds a row of the wrong length")
    try:
        data = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError:
        raise ValueError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a value that is not finite")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def side_impedances(levels, table):
    """Impedance of each side at the high and low level from the forced sweep.

    The current of a forcing source flows from the pad through it, so it is
    the side's own current into the pad.
    """
    delta = table.get("v(delta)")
    if delta is None:
        raise ValueError("the forced sweep holds no v(delta)")
    found = {side: {} for side in driver.SIDES}
    for state, txp_high in STATES.items():
        for side, pad_level in zip(driver.SIDES, levels[state]):
            name = f"i(vforce{side}_{state})"
            if name not in table:
                raise ValueError(f"the forced sweep holds no {name}")
            high = txp_high == (side == "p")
            found[side]["high" if high else "low"] = slope_impedance(pad_level + delta, table[name])
            found[side]["v_high" if high else "v_low"] = pad_level
    return found


def measure(header, netlist, folder, zq_pu, zq_pd, level, force=FORCE_V, driver_deck=driver.DRIVER_DECK):
    """Pull-up impedance at the high level and pull-down impedance at the low
    level of each side, on transistors, FFE off, at the given codes."""
    vdd = driver.read_vdd(header)
    folder = Path(folder)
    loaded = run(deck(header, netlist, vdd, zq_pu, zq_pd, level, driver_deck=driver_deck), folder, "zout_loaded")
    levels = read_levels(loaded)
    for state, (txp, txn) in levels.items():
        if not (STATES[state] == (txp > txn) and 0 < min(txp, txn) and max(txp, txn) < vdd):
            raise ValueError(f"state {state} settles at txp {txp:.4f} V and txn {txn:.4f} V")
    data = folder / "forced.dat"
    if data.exists():
        data.unlink()
    run(deck(header, netlist, vdd, zq_pu, zq_pd, level, levels, force, driver_deck), folder, "zout_forced")
    return side_impedances(levels, read_forced(data))


# Model of the error

def conducting(side, high, zq_pu, zq_pd, level):
    """Branches of one side in the data mode, with the level legs that the
    sign of level gives it: txp's pull-up and txn's pull-down for level > 0."""
    on = driver.enabled(high, zq_pu, zq_pd)
    if level:
        half = "up" if (level > 0) == (side == "p") else "down"
        if (half == "up") == high:
            on |= {(calibration.LEVEL_LEGS[k], half) for k, bit in enumerate(driver.bits(abs(level), 5)) if bit}
    return on


def model_impedances(branches, zq_pu, zq_pd, level=0, load=driver.LOAD_OHM):
    """{side: {"high": ohm, "low": ohm}} from the branch curves, as the transistor measurement takes them."""
    found = {side: {} for side in driver.SIDES}
    for high_side, low_side in (("p", "n"), ("n", "p")):
        high = calibration.side_current(branches, high_side, conducting(high_side, True, zq_pu, zq_pd, level))
        low = calibration.side_current(branches, low_side, conducting(low_side, False, zq_pu, zq_pd, level))
        v_high, v_low = driver.solve_levels(branches.volts, high, low, load)
        found[high_side]["high"] = driver.impedance(branches.volts, high, v_high)
        found[low_side]["low"] = driver.impedance(branches.volts, low, v_low)
    return found


def _clamped(value, note, name):
    if value < 0 or value > calibration.ZQ_TOP:
        note.append(name)
        return min(max(value, 0.0), float(calibration.ZQ_TOP))
    return value


def _crossing(values, rising, note, name):
    codes = np.arange(calibration.ZQ_TOP + 1)
    tolerance = calibration.backstep_tolerance(values)
    return _clamped(calibration.crossing(codes, values, rising, tolerance), note, name)


def _row(curves, code):
    """A replica curve at a fractional code, linear between its two codes."""
    low = int(math.floor(code))
    high = min(low + 1, calibration.ZQ_TOP)
    part = code - low
    return (1 - part) * curves[low] + part * curves[high]


class Stack:
    """Loop codes of the impedance calibration, step by step, from the corner model.

    Each search keeps the highest code below its crossing, and replica A and
    the pull-down replica are made half a code weak, so the code that a
    search aims at is its crossing less half a code. Every entry is such a
    fractional code, and the impedance error of each cause is the difference
    of the driver's own impedance between two neighbouring entries.
    """

    def __init__(self, model, vdd, rref_factor, residues):
        self.model = model
        self.vdd = float(vdd)
        self.rref_factor = float(rref_factor)
        self.straight, self.swapped = (float(value) for value in residues)
        self.clipped = []

    def _pull_up(self, rref_factor, shift):
        replica = self.model.replica
        current = replica.pull_up_a
        nodes = []
        for code in range(calibration.ZQ_TOP + 1):
            excess = current[code] - replica.volts / (calibration.REFERENCE_OHM * rref_factor)
            nodes.append(calibration.falling_inverse(replica.volts, excess, 0.0) - self.vdd / 2 + shift)
        return nodes

    def _pull_down(self, source, shift):
        """pdn against source(V), the current that the upper half delivers into pdn."""
        replica = self.model.replica
        nodes = []
        for code in range(calibration.ZQ_TOP + 1):
            excess = source - replica.pull_down[code]
            nodes.append(calibration.falling_inverse(replica.volts, excess, 0.0) - self.vdd / 2 + shift)
        return nodes

    def _mean(self, nodes_of, rising, name):
        """Mean of the straight and swapped crossings. Straight, the comparator
        decides on node - vdd/2 + residue, and swapped on vdd/2 - node + residue."""
        straight = _crossing(nodes_of(self.straight), rising, self.clipped, name)
        swapped = _crossing(nodes_of(-self.swapped), rising, self.clipped, name)
        return 0.5 * (straight + swapped)

    def pull_up(self):
        rising = True
        replica = _crossing(self._pull_up(1.0, 0.0), rising, self.clipped, "zq_pu replica") - 0.5
        reference = _crossing(self._pull_up(self.rref_factor, 0.0), rising, self.clipped, "zq_pu reference") - 0.5
        residue = self._mean(lambda shift: self._pull_up(self.rref_factor, shift), rising, "zq_pu residue") - 0.5
        return {"replica": replica, "reference": reference, "residue": residue}

    def pull_down(self, pull_up, applied_pu):
        """pull_up holds the pull-up's loop codes, applied_pu the code that replica B holds."""
        replica = self.model.replica
        rising = False
        resistor = (self.vdd - replica.volts) / calibration.REFERENCE_OHM
        codes = {"replica": _crossing(self._pull_down(resistor, 0.0), rising, self.clipped, "zq_pd replica") - 0.5}
        for name, code in (("replica_to_replica", pull_up["replica"]), ("pu_reference", pull_up["reference"]),
                           ("pu_residue", pull_up["residue"]), ("pu_quantisation", applied_pu)):
            source = _row(replica.pull_up_b, code)
            codes[name] = _crossing(self._pull_down(source, 0.0), rising, self.clipped, f"zq_pd {name}") - 0.5
        source = _row(replica.pull_up_b, applied_pu)
        codes["residue"] = self._mean(lambda shift: self._pull_down(source, shift), rising, "zq_pd residue") - 0.5
        return codes


def _percent(value):
    return 100.0 * (value - TARGET_OHM) / TARGET_OHM


def error_stack(model, vdd, rref_factor, residues, applied, load=driver.LOAD_OHM):
    """Impedance error of each side and level, by cause, in percent of 50 ohm.

    applied holds the codes that the logic applied (zq_pu, zq_pd, level).
    residues (V) are the comparator's input-referred offsets left after its
    trim, straight and swapped. Returns {(side, "high" or "low"): {"terms": [(cause, percent)],
    "total": percent, "clipped": [...]}}; the terms add up to the total.
    """
    branches = model.branches
    zq_pu, zq_pd, level = int(applied["zq_pu"]), int(applied["zq_pd"]), int(applied["level"])
    codes = np.arange(calibration.ZQ_TOP + 1)
    high = [model_impedances(branches, code, zq_pd, 0, load) for code in codes]
    low = [model_impedances(branches, zq_pu, code, 0, load) for code in codes]
    trimmed = model_impedances(branches, zq_pu, zq_pd, level, load)

    loop = Stack(model, vdd, rref_factor, residues)
    pull_up = loop.pull_up()
    clipped = {"high": sorted(set(loop.clipped))}
    pull_down = loop.pull_down(pull_up, zq_pu)
    clipped["low"] = sorted(set(loop.clipped))

    stacks = {}
    for side in driver.SIDES:
        for name, curve, steps, code in (
                ("high", [found[side]["high"] for found in high],
                 [("replica scale and bias point", pull_up["replica"]), ("reference", pull_up["reference"]),
                  ("comparator residue", pull_up["residue"]), ("quantisation", zq_pu)], zq_pu),
                ("low", [found[side]["low"] for found in low],
                 [("replica scale and bias point", pull_down["replica"]),
                  ("replica to replica", pull_down["replica_to_replica"]),
                  ("pull-up reference", pull_down["pu_reference"]),
                  ("pull-up comparator residue", pull_down["pu_residue"]),
                  ("pull-up quantisation", pull_down["pu_quantisation"]),
                  ("comparator residue", pull_down["residue"]), ("quantisation", zq_pd)], zq_pd)):
            if np.any(np.diff(curve) >= 0):
                raise ValueError(f"side {side} {name} impedance does not fall with every code")
            impedance = lambda at: float(np.interp(at, codes, curve))  # noqa: E731
            terms = []
            before = TARGET_OHM
            for cause, at in steps:
                now = impedance(at)
                terms.append((cause, _percent(now) - _percent(before)))
                before = now
            terms.append(("level trim", _percent(trimmed[side][name]) - _percent(impedance(code))))
            own = calibration.crossing(codes, np.array(curve) - TARGET_OHM, rising=False)
            stacks[(side, name)] = {"terms": terms, "total": _percent(trimmed[side][name]),
                                    "crossing": own, "clipped": clipped[name]}
    return stacks
