"""Calibration model of a corner: the zq replicas, the mid-level pads and the comparator, from their benches."""

import json
import math
from pathlib import Path

import numpy as np
from scipy import optimize

from txmodel import driver

REFERENCE_OHM = 400.0
REPLICA_SCALE = 8
LOAD_OHM = 100.0
TRIM_STEP_V = 1.5e-3
TRIM_MID = 32
ZQ_TOP = 127
LEVEL_TOP = 31
CLOCK_HZ = 500e6
BACKSTEP = 0.5

# ngspice's transient is noiseless, so the comparator's noise is a stand-in
NOISE_STAND_IN_V = 0.2e-3
NOISE_SEED = 1

FFE_LEGS = ["main"] + [f"pre{k}" for k in range(3)] + [f"post{k}" for k in range(6)]
# Mid-level split: these legs conduct their pull-down half, the rest of the FFE legs their pull-up half
MID_DOWN_LEGS = ("post4", "post5")
LEVEL_LEGS = [f"lvl{k}" for k in range(len(driver.LEVEL_WEIGHTS))]

MODE_DATA, MODE_MID, MODE_PULL_UP, MODE_PULL_DOWN = 0, 1, 2, 3
SELECT_MID, SELECT_REPLICA, SELECT_PADS = 0, 1, 2


# Conducting branches of one side

def _code_bits(code, width, top):
    code = int(code)
    if not 0 <= code <= top:
        raise ValueError(f"code {code} outside 0..{top}")
    return driver.bits(code, width)


def pull_up_replica_legs(zq_pu):
    on = {(leg, "up") for leg in FFE_LEGS}
    on |= {(f"zpu{k}", "up") for k, bit in enumerate(_code_bits(zq_pu, 7, ZQ_TOP)) if bit}
    return on


def pull_down_replica_legs(zq_pd):
    on = {(leg, "down") for leg in FFE_LEGS}
    on |= {(f"zpd{k}", "down") for k, bit in enumerate(_code_bits(zq_pd, 7, ZQ_TOP)) if bit}
    return on


def mid_level_legs(side, zq_pu, zq_pd, level):
    """Branches of one side in mode 01: 32 FFE units up, 32 down, both trim banks
    as coded, and the level legs of the half that the sign of level selects."""
    level = int(level)
    if not -LEVEL_TOP <= level <= LEVEL_TOP:
        raise ValueError(f"level {level} outside -{LEVEL_TOP}..{LEVEL_TOP}")
    on = {(leg, "down" if leg in MID_DOWN_LEGS else "up") for leg in FFE_LEGS}
    on |= {(f"zpu{k}", "up") for k, bit in enumerate(_code_bits(zq_pu, 7, ZQ_TOP)) if bit}
    on |= {(f"zpd{k}", "down") for k, bit in enumerate(_code_bits(zq_pd, 7, ZQ_TOP)) if bit}
    if level:
        half = "up" if (level > 0) == (side == "p") else "down"
        on |= {(LEVEL_LEGS[k], half) for k, bit in enumerate(driver.bits(abs(level), 5)) if bit}
    return on


# Replica curves

def falling_inverse(volts, current, target):
    """Voltage at which a falling current curve reaches target, clamped to the grid ends."""
    if target >= current[0]:
        return float(volts[0])
    if target <= current[-1]:
        return float(volts[-1])
    return float(np.interp(target, current[::-1], volts[::-1]))


class ReplicaCurves:
    """Currents of the three zq replicas against their node voltage, one row a code.

    pull_up_a (against the reference at pin zq) and pull_up_b flow from the
    replica into its node and fall with the node voltage. pull_down flows from
    the node pdn into the pull-down replica and rises with it.
    """

    NAMES = ("pull_up_a", "pull_up_b", "pull_down")

    def __init__(self, volts, pull_up_a, pull_up_b, pull_down, tolerance=1e-9):
        self.volts = np.asarray(volts, dtype=float)
        if self.volts.ndim != 1 or self.volts.size < 8 or np.any(np.diff(self.volts) <= 0):
            raise ValueError("replica node grid must rise strictly and hold at least 8 points")
        for name, curves in zip(self.NAMES, (pull_up_a, pull_up_b, pull_down)):
            curves = np.asarray(curves, dtype=float)
            if curves.shape != (ZQ_TOP + 1, self.volts.size):
                raise ValueError(f"{name} is {curves.shape}, not one curve of {self.volts.size} points "
                                 f"for each code 0..{ZQ_TOP}")
            if not np.all(np.isfinite(curves)):
                raise ValueError(f"{name} holds a value that is not finite")
            signed = curves if name == "pull_down" else -curves
            if np.any(np.diff(signed, axis=1) < -tolerance):
                raise ValueError(f"{name} does not {'rise' if name == 'pull_down' else 'fall'} with the node voltage")
            setattr(self, name, curves)

    def save(self, path):
        np.savez(path, volts=self.volts, **{name: getattr(self, name) for name in self.NAMES})

    @classmethod
    def load(cls, path):
        with np.load(path) as stored:
            missing = [name for name in ("volts",) + cls.NAMES if name not in stored.files]
            if missing:
                raise ValueError(f"{path} lacks {missing}")
            return cls(stored["volts"], *(stored[name] for name in cls.NAMES))


def side_current(branches, side, conducting, strength=None):
    """Current into the pad of one side with the given (leg, half) pairs on."""
    strength = strength or {"up": 1.0, "down": 1.0}
    total = np.zeros_like(branches.volts)
    for leg in driver.LEGS:
        for half in driver.HALVES:
            if (leg, half) in conducting:
                total += strength[half] * _on_curve(branches, side, leg, half)
            else:
                total += branches.off[(side, leg, half)]
    if np.any(np.diff(total) >= 0):
        raise ValueError(f"side {side} current does not fall with pad voltage")
    return total


def _on_curve(branches, side, leg, half):
    # The sweep runs at level 0, so no level leg conducts there. A level leg
    # is taken as the main leg's branch scaled by its weight in units.
    key = (side, leg, half)
    if key in branches.on:
        return branches.on[key]
    if leg in LEVEL_LEGS:
        weight = driver.LEVEL_WEIGHTS[LEVEL_LEGS.index(leg)]
        return branches.on[(side, "main", half)] * weight / 10.0
    raise ValueError(f"no on curve for {side} {leg} {half}")


def ideal_replica(branches, side="p"):
    """Replica curves of exact 1/8 copies of one side of the driver, taken from
    its branch curves. Unlike the zq_replica cell, no replica is made weak."""
    if not isinstance(branches, driver.Branches):
        raise TypeError("branches must be a driver.Branches")
    codes = range(ZQ_TOP + 1)
    up = np.array([side_current(branches, side, pull_up_replica_legs(c)) for c in codes]) / REPLICA_SCALE
    down = np.array([-side_current(branches, side, pull_down_replica_legs(c)) for c in codes]) / REPLICA_SCALE
    return ReplicaCurves(branches.volts, up, up.copy(), down)


# Replicas and pads

class Replicas:
    """The comparator's input voltages for every mode and code at one corner.

    The replica nodes come from the replica curves, the mid-level pads from
    the driver's branch curves. reference=False opens the zq pin, so the
    pull-up replica node goes to its rail. strength scales the conducting
    currents of a half in replicas and pads alike ({"up": 0.5} is a weak
    pull-up). driver_offset (V) is added to txp - txn in the mid-level mode.
    """

    def __init__(self, branches, replica, vdd, rref_factor=1.0, reference=True,
                 driver_offset=0.0, load_ohm=LOAD_OHM, strength=None):
        if not isinstance(branches, driver.Branches):
            raise TypeError("branches must be a driver.Branches")
        if not isinstance(replica, ReplicaCurves):
            raise TypeError("replica must be a ReplicaCurves")
        vdd = float(vdd)
        if not vdd > 0 or not math.isclose(branches.volts[-1], vdd, rel_tol=1e-3) or branches.volts[0] > 0:
            raise ValueError(f"branch grid {branches.volts[0]:.3f}..{branches.volts[-1]:.3f} V "
                             f"does not span 0..{vdd} V")
        if not replica.volts[0] < vdd / 2 < replica.volts[-1]:
            raise ValueError(f"replica grid {replica.volts[0]:.3f}..{replica.volts[-1]:.3f} V "
                             f"does not hold vdd/2 = {vdd / 2:.3f} V")
        if not (rref_factor > 0 and load_ohm > 0 and math.isfinite(driver_offset)):
            raise ValueError("rref_factor and load_ohm must be positive and driver_offset finite")
        needed = [(s, leg, half) for s in driver.SIDES for leg in FFE_LEGS for half in driver.HALVES]
        needed += [(s, f"zpu{k}", "up") for s in driver.SIDES for k in range(7)]
        needed += [(s, f"zpd{k}", "down") for s in driver.SIDES for k in range(7)]
        missing = [key for key in needed if key not in branches.on]
        if missing:
            raise ValueError(f"branch curves lack {len(missing)} on curves, first {missing[0]}")

        self.branches = branches
        self.replica = replica
        self.volts = branches.volts
        self.vdd = vdd
        self.reference_ohm = REFERENCE_OHM * rref_factor if reference else math.inf
        self.driver_offset = float(driver_offset)
        self.load_ohm = float(load_ohm)
        self.strength = {"up": 1.0, "down": 1.0}
        self.strength.update(strength or {})

    def current(self, side, conducting):
        """Current into the pad of one side with the given (leg, half) pairs on."""
        return side_current(self.branches, side, conducting, self.strength)

    @staticmethod
    def _row(curves, code):
        code = int(code)
        if not 0 <= code <= ZQ_TOP:
            raise ValueError(f"code {code} outside 0..{ZQ_TOP}")
        return curves[code]

    def pull_up_node(self, zq_pu):
        """Node of pull-up replica A against the reference: I_A(V) = V / R."""
        current = self.strength["up"] * self._row(self.replica.pull_up_a, zq_pu)
        # With the pin open the node sits where A's current reaches zero, within
        # microvolts of the rail, where the curve is too flat to invert.
        if math.isinf(self.reference_ohm):
            return float(self.replica.volts[-1])
        excess = current - self.replica.volts / self.reference_ohm
        return falling_inverse(self.replica.volts, excess, 0.0)

    def pull_down_node(self, zq_pu, zq_pd):
        """Node pdn of pull-up replica B at zq_pu against the pull-down replica at zq_pd."""
        excess = (self.strength["up"] * self._row(self.replica.pull_up_b, zq_pu)
                  - self.strength["down"] * self._row(self.replica.pull_down, zq_pd))
        return falling_inverse(self.replica.volts, excess, 0.0)

    def pads(self, zq_pu, zq_pd, level):
        """txp and txn in the mid-level mode across the differential load.

        The load current I leaves txp and enters txn: I_p(v_p) = I,
        I_n(v_n) = -I and v_p - v_n = R I. The driver offset is split evenly.
        """
        high = self.current("p", mid_level_legs("p", zq_pu, zq_pd, level))
        low = self.current("n", mid_level_legs("n", zq_pu, zq_pd, level))
        smallest = max(high[-1], -low[0])
        largest = min(high[0], -low[-1])
        if not largest > smallest:
            raise ValueError("the two sides share no current range")

        def excess(load):
            return (falling_inverse(self.volts, high, load) - falling_inverse(self.volts, low, -load)
                    - self.load_ohm * load)

        load = optimize.brentq(excess, smallest, largest, xtol=1e-13, rtol=1e-12)
        txp = falling_inverse(self.volts, high, load) + self.driver_offset / 2
        txn = falling_inverse(self.volts, low, -load) - self.driver_offset / 2
        return txp, txn

    def inputs(self, mode, select, zq_pu, zq_pd, level):
        """(v_pos, v_neg) of the comparator before its swap."""
        if select == SELECT_MID:
            return self.vdd / 2, self.vdd / 2
        if select == SELECT_REPLICA and mode == MODE_PULL_UP:
            return self.pull_up_node(zq_pu), self.vdd / 2
        if select == SELECT_REPLICA and mode == MODE_PULL_DOWN:
            return self.pull_down_node(zq_pu, zq_pd), self.vdd / 2
        if select == SELECT_PADS and mode == MODE_MID:
            return self.pads(zq_pu, zq_pd, level)
        raise ValueError(f"no comparator input is defined for cmp_sel {select} in mode {mode:02b}")


def channel_dc_ohm():
    """Differential DC resistance of the channel, in series with the far-end load."""
    from txmodel import channel
    return float(channel.diff_abcd(np.array([1.0]))[0][0, 1].real)


# Comparator

class Comparator:
    """StrongARM comparator with its offset, noise and 6-bit trim.

    Straight, it gives 1 when v_pos - v_neg + offset + (trim - 32) * trim_step
    plus a noise draw is above 0. Swapped, the inputs trade places and the
    swapped path of cmp_mux adds swap_offset to the offset. decision_cycles
    is the time (clk cycles) from the strobe to cmp_done, never_decides leaves
    cmp_done low, and stuck (0 or 1) gives that decision whatever the inputs.
    """

    def __init__(self, offset=0.0, noise=0.0, seed=1, trim_step=TRIM_STEP_V,
                 decision_cycles=1.3, never_decides=False, stuck=None, swap_offset=0.0):
        if not (math.isfinite(offset) and math.isfinite(swap_offset) and noise >= 0 and trim_step > 0
                and decision_cycles > 0):
            raise ValueError("offsets must be finite, noise non-negative, trim_step and decision_cycles positive")
        if stuck not in (None, 0, 1):
            raise ValueError(f"stuck must be 0, 1 or None, got {stuck!r}")
        self.stuck = stuck
        self.offset = float(offset)
        self.swap_offset = float(swap_offset)
        self.noise = float(noise)
        self.trim_step = float(trim_step)
        self.decision_cycles = float(decision_cycles)
        self.never_decides = bool(never_decides)
        self.random = np.random.default_rng(seed)

    def residue(self, trim, swap=False):
        trim = int(trim)
        if not 0 <= trim <= 63:
            raise ValueError(f"cmp_trim {trim} outside 0..63")
        return self.offset + (self.swap_offset if swap else 0.0) + (trim - TRIM_MID) * self.trim_step

    def decide(self, v_pos, v_neg, trim, swap):
        difference = (v_neg - v_pos) if swap else (v_pos - v_neg)
        if not math.isfinite(difference):
            raise ValueError("comparator input is not finite")
        drawn = self.random.normal(0.0, self.noise) if self.noise else 0.0
        if self.stuck is not None:
            return bool(self.stuck)
        return difference + self.residue(trim, swap) + drawn > 0


COMPARATOR_FIGURES = ("offset_v", "trim_step_v", "trim_low_v", "trim_high_v", "decision_s")


def comparator_settings(figures):
    """Comparator settings from comparator.characterise's figures at one corner.

    The bench gives the input-referred offset at trim 32 (out = 1 when
    v_pos - v_neg + offset_v > 0), the trim step and the time from the clk's
    rising edge to done at 1 mV, which the logic sees in cycles of its 500 MHz
    clock. Where it also gives offset_swapped_v, the offset with cmp_swap set,
    the difference of the two goes to swap_offset. The noise is the stand-in.
    """
    missing = [name for name in COMPARATOR_FIGURES if name not in figures]
    if missing:
        raise ValueError(f"comparator figures lack {missing}")
    values = {name: float(figures[name]) for name in COMPARATOR_FIGURES}
    if not all(math.isfinite(value) for value in values.values()):
        raise ValueError(f"comparator figures {values} are not all finite")
    if not (values["trim_step_v"] > 0 and values["decision_s"] > 0):
        raise ValueError("the comparator's trim step and decision time must be positive")
    if not values["trim_low_v"] < values["trim_high_v"]:
        raise ValueError("the comparator's trim range is empty or reversed")
    swapped = float(figures.get("offset_swapped_v", values["offset_v"]))
    if not math.isfinite(swapped):
        raise ValueError("the comparator's swapped offset is not finite")
    return {"offset": values["offset_v"], "swap_offset": swapped - values["offset_v"],
            "trim_step": values["trim_step_v"], "decision_cycles": values["decision_s"] * CLOCK_HZ,
            "noise": NOISE_STAND_IN_V, "seed": NOISE_SEED}


# Corner model

class CornerModel:
    """What the calibration model of one corner is made of: the driver's
    branch curves, the replica curves and the comparator's figures."""

    def __init__(self, branches, replica, comparator):
        if not isinstance(branches, driver.Branches):
            raise TypeError("branches must be a driver.Branches")
        if not isinstance(replica, ReplicaCurves):
            raise TypeError("replica must be a ReplicaCurves")
        comparator_settings(comparator)
        self.branches = branches
        self.replica = replica
        kept = COMPARATOR_FIGURES + tuple(name for name in ("offset_swapped_v",) if name in comparator)
        self.comparator = {name: float(comparator[name]) for name in kept}

    def replicas(self, vdd, rref_factor, **options):
        return Replicas(self.branches, self.replica, vdd, rref_factor=rref_factor, **options)

    def comparator_settings(self, **overrides):
        settings = comparator_settings(self.comparator)
        settings.update(overrides)
        return settings

    def save(self, folder, name):
        folder = Path(folder)
        save_branches(folder / f"{name}.npz", self.branches)
        self.replica.save(folder / f"{name}_replica.npz")
        (folder / f"{name}_comparator.json").write_text(json.dumps(self.comparator, indent=1))

    @classmethod
    def load(cls, folder, name):
        folder = Path(folder)
        for suffix in (".npz", "_replica.npz", "_comparator.json"):
            if not (folder / f"{name}{suffix}").is_file():
                raise ValueError(f"no {name}{suffix} in {folder}")
        try:
            comparator = json.loads((folder / f"{name}_comparator.json").read_text())
        except json.JSONDecodeError as error:
            raise ValueError(f"{name}_comparator.json is not readable: {error}") from None
        return cls(load_branches(folder / f"{name}.npz"), ReplicaCurves.load(folder / f"{name}_replica.npz"),
                   comparator)


def measure(header, netlist, folder, branches=None):
    """The corner model from the driver, replica and comparator runs at the header's corner.

    The runs are made in subfolders of folder. Branch curves already measured
    in the same bench can be passed in.
    """
    from txmodel import comparator, replica

    folder = Path(folder)
    if branches is None:
        branches = driver.measure_branches(header, netlist, folder / "branches")
    curves = replica_curves(replica.curves(header, netlist, folder / "replica"))
    figures = comparator.characterise(header, netlist, folder / "comparator", full=False)
    return CornerModel(branches, curves, figures)


def replica_curves(found):
    """ReplicaCurves from the curves of the replica bench (up_a, up_b and down)."""
    if isinstance(found, ReplicaCurves):
        return found
    try:
        return ReplicaCurves(found.volts, found.up_a, found.up_b, found.down)
    except AttributeError as error:
        raise ValueError(f"the replica bench gave no usable curves: {error}") from None


# Expected codes

def crossing(codes, values, rising, tolerance=1e-6):
    """Fractional code at which values, rising or falling with the code, change
    sign, by linear interpolation.

    The result is -inf when the values are already past zero at the first code
    (a search would clip at the low end) and +inf when they never get there (it
    would clip at the high end). Steps against the trend smaller than tolerance
    are taken as flat.
    """
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    if codes.size < 2 or codes.shape != values.shape or not np.all(np.isfinite(values)):
        raise ValueError("need at least two finite values, one for each code")
    signed = values if rising else -values
    if np.any(np.diff(signed) < -tolerance):
        raise ValueError("values are not monotonic in the code")
    if signed[0] >= 0:
        return -math.inf
    if signed[-1] < 0:
        return math.inf
    above = int(np.argmax(signed >= 0))
    low, high = signed[above - 1], signed[above]
    return float(codes[above - 1] + (codes[above] - codes[above - 1]) * (-low) / (high - low))


def backstep_tolerance(values):
    """Largest step against the trend that a search's crossing takes as flat.

    zq_replica's replica A steps back by about a quarter of a code at every
    16-code carry at ss_105, so a step back of less than half the mean step
    is let through, and the crossing is the first one.
    """
    return max(BACKSTEP * float(np.mean(np.abs(np.diff(values)))), 1e-6)


def clamp_code(value, low, high):
    if value < low:
        return low
    if value > high:
        return high
    return int(round(value))


def expected_codes(replicas, zq_pu=None, zq_pd=None):
    """Offset-free crossings of the pull-up, pull-down and level searches, and
    the mean input step (V) of one code of each.

    Each step is judged at the codes that the steps before it apply: the
    pull-down at zq_pu, the level at both. A code not given is the previous
    crossing rounded and clamped to its range.
    """
    codes = np.arange(ZQ_TOP + 1)
    half = replicas.vdd / 2
    pull_up_nodes = np.array([replicas.pull_up_node(c) for c in codes]) - half
    pull_up = crossing(codes, pull_up_nodes, rising=True, tolerance=backstep_tolerance(pull_up_nodes))
    if zq_pu is None:
        zq_pu = clamp_code(pull_up, 0, ZQ_TOP)
    pull_down_nodes = np.array([replicas.pull_down_node(zq_pu, c) for c in codes]) - half
    pull_down = crossing(codes, pull_down_nodes, rising=False, tolerance=backstep_tolerance(pull_down_nodes))
    if zq_pd is None:
        zq_pd = clamp_code(pull_down, 0, ZQ_TOP)
    levels = np.arange(-LEVEL_TOP, LEVEL_TOP + 1)
    differences = []
    for level in levels:
        txp, txn = replicas.pads(zq_pu, zq_pd, level)
        differences.append(txp - txn)
    level = crossing(levels, differences, rising=True, tolerance=backstep_tolerance(differences))
    steps = {name: float(np.mean(np.abs(np.diff(values)))) for name, values in
             (("zq_pu", pull_up_nodes), ("zq_pd", pull_down_nodes), ("level", differences))}
    return {"zq_pu": pull_up, "zq_pd": pull_down, "level": level, "step_v": steps}


# Branch curves on file, for the simulator's Python

def save_branches(path, branches):
    arrays = {"volts": branches.volts}
    for kind, curves in (("on", branches.on), ("off", branches.off)):
        for (side, leg, half), curve in curves.items():
            arrays[f"{kind}|{side}|{leg}|{half}"] = curve
    np.savez(path, **arrays)


def load_branches(path):
    with np.load(path) as stored:
        if "volts" not in stored.files:
            raise ValueError(f"{path} holds no pad voltage grid")
        curves = {"on": {}, "off": {}}
        for name in stored.files:
            if name == "volts":
                continue
            parts = name.split("|")
            if len(parts) != 4 or parts[0] not in curves:
                raise ValueError(f"{path} holds an unknown array {name}")
            curves[parts[0]][tuple(parts[1:])] = stored[name]
        return driver.Branches(stored["volts"], curves["on"], curves["off"])
