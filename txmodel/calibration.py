"""Model of the comparator and zq replicas, standing in for their transistor cells until those exist."""

import math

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


# Replicas and pads

def _falling_inverse(volts, current, target):
    """Voltage at which a falling current curve reaches target, clamped to the grid ends."""
    if target >= current[0]:
        return float(volts[0])
    if target <= current[-1]:
        return float(volts[-1])
    return float(np.interp(target, current[::-1], volts[::-1]))


class Replicas:
    """The comparator's input voltages for every mode and code at one corner.

    reference=False opens the zq pin, so the pull-up replica node goes to its rail.
    strength scales the conducting currents of a half ({"up": 0.5} is a weak
    pull-up). driver_offset (V) is added to txp - txn in the mid-level mode.
    """

    def __init__(self, branches, vdd, rref_factor=1.0, reference=True, side="p",
                 driver_offset=0.0, load_ohm=LOAD_OHM, strength=None):
        if not isinstance(branches, driver.Branches):
            raise TypeError("branches must be a driver.Branches")
        vdd = float(vdd)
        if not vdd > 0 or not math.isclose(branches.volts[-1], vdd, rel_tol=1e-3) or branches.volts[0] > 0:
            raise ValueError(f"branch grid {branches.volts[0]:.3f}..{branches.volts[-1]:.3f} V "
                             f"does not span 0..{vdd} V")
        if side not in driver.SIDES:
            raise ValueError(f"side must be one of {driver.SIDES}")
        if not (rref_factor > 0 and load_ohm > 0 and math.isfinite(driver_offset)):
            raise ValueError("rref_factor and load_ohm must be positive and driver_offset finite")
        needed = [(s, leg, half) for s in driver.SIDES for leg in FFE_LEGS for half in driver.HALVES]
        needed += [(s, f"zpu{k}", "up") for s in driver.SIDES for k in range(7)]
        needed += [(s, f"zpd{k}", "down") for s in driver.SIDES for k in range(7)]
        missing = [key for key in needed if key not in branches.on]
        if missing:
            raise ValueError(f"branch curves lack {len(missing)} on curves, first {missing[0]}")

        self.branches = branches
        self.volts = branches.volts
        self.vdd = vdd
        self.reference_ohm = REFERENCE_OHM * rref_factor if reference else math.inf
        self.side = side
        self.driver_offset = float(driver_offset)
        self.load_ohm = float(load_ohm)
        self.strength = {"up": 1.0, "down": 1.0}
        self.strength.update(strength or {})

    def _on(self, side, leg, half):
        # The sweep runs at level 0, so no level leg conducts there. A level leg
        # is taken as the main leg's branch scaled by its weight in units.
        key = (side, leg, half)
        if key in self.branches.on:
            return self.branches.on[key]
        if leg in LEVEL_LEGS:
            weight = driver.LEVEL_WEIGHTS[LEVEL_LEGS.index(leg)]
            return self.branches.on[(side, "main", half)] * weight / 10.0
        raise ValueError(f"no on curve for {side} {leg} {half}")

    def current(self, side, conducting):
        """Current into the pad of one side with the given (leg, half) pairs on."""
        total = np.zeros_like(self.volts)
        for leg in driver.LEGS:
            for half in driver.HALVES:
                if (leg, half) in conducting:
                    total += self.strength[half] * self._on(side, leg, half)
                else:
                    total += self.branches.off[(side, leg, half)]
        if np.any(np.diff(total) >= 0):
            raise ValueError(f"side {side} current does not fall with pad voltage")
        return total

    def pull_up_node(self, zq_pu):
        """Node of the 1/8 pull-up replica against the reference: I(V) / 8 = V / R."""
        current = self.current(self.side, pull_up_replica_legs(zq_pu)) / REPLICA_SCALE
        excess = current - self.volts / self.reference_ohm
        return _falling_inverse(self.volts, excess, 0.0)

    def pull_down_node(self, zq_pu, zq_pd):
        """Node of a 1/8 pull-up replica at zq_pu against a 1/8 pull-down replica at zq_pd."""
        total = (self.current(self.side, pull_up_replica_legs(zq_pu))
                 + self.current(self.side, pull_down_replica_legs(zq_pd))) / REPLICA_SCALE
        return _falling_inverse(self.volts, total, 0.0)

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
            return (_falling_inverse(self.volts, high, load) - _falling_inverse(self.volts, low, -load)
                    - self.load_ohm * load)

        load = optimize.brentq(excess, smallest, largest, xtol=1e-13, rtol=1e-12)
        txp = _falling_inverse(self.volts, high, load) + self.driver_offset / 2
        txn = _falling_inverse(self.volts, low, -load) - self.driver_offset / 2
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
    plus a noise draw is above 0, and swapped the inputs trade places while the
    offset stays. decision_cycles is the time (clk cycles) from the strobe to
    cmp_done, never_decides leaves cmp_done low, and stuck (0 or 1) gives that
    decision whatever the inputs.
    """

    def __init__(self, offset=0.0, noise=0.0, seed=1, trim_step=TRIM_STEP_V,
                 decision_cycles=1.3, never_decides=False, stuck=None):
        if not (math.isfinite(offset) and noise >= 0 and trim_step > 0 and decision_cycles > 0):
            raise ValueError("offset must be finite, noise non-negative, trim_step and decision_cycles positive")
        if stuck not in (None, 0, 1):
            raise ValueError(f"stuck must be 0, 1 or None, got {stuck!r}")
        self.stuck = stuck
        self.offset = float(offset)
        self.noise = float(noise)
        self.trim_step = float(trim_step)
        self.decision_cycles = float(decision_cycles)
        self.never_decides = bool(never_decides)
        self.random = np.random.default_rng(seed)

    def residue(self, trim):
        trim = int(trim)
        if not 0 <= trim <= 63:
            raise ValueError(f"cmp_trim {trim} outside 0..63")
        return self.offset + (trim - TRIM_MID) * self.trim_step

    def decide(self, v_pos, v_neg, trim, swap):
        difference = (v_neg - v_pos) if swap else (v_pos - v_neg)
        if not math.isfinite(difference):
            raise ValueError("comparator input is not finite")
        drawn = self.random.normal(0.0, self.noise) if self.noise else 0.0
        if self.stuck is not None:
            return bool(self.stuck)
        return difference + self.residue(trim) + drawn > 0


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
    pull_up = crossing(codes, pull_up_nodes, rising=True)
    if zq_pu is None:
        zq_pu = clamp_code(pull_up, 0, ZQ_TOP)
    pull_down_nodes = np.array([replicas.pull_down_node(zq_pu, c) for c in codes]) - half
    pull_down = crossing(codes, pull_down_nodes, rising=False)
    if zq_pd is None:
        zq_pd = clamp_code(pull_down, 0, ZQ_TOP)
    levels = np.arange(-LEVEL_TOP, LEVEL_TOP + 1)
    differences = []
    for level in levels:
        txp, txn = replicas.pads(zq_pu, zq_pd, level)
        differences.append(txp - txn)
    level = crossing(levels, differences, rising=True)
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
