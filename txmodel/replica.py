"""zq_replica on transistors: branch curves, direct replica nodes, and the replicas against the driver."""
import math
import re
import subprocess
from pathlib import Path

import numpy as np

from txmodel import driver

ZQ_TOP = 127
CODES = ZQ_TOP + 1
SCALE = 8
REFERENCE_OHM = 400.0
GRID_POINTS = driver.GRID_POINTS
CODE_OHM = 1000.0
WIRE_F = 1e-15
PORTS = [f"zqpu{k}" for k in range(7)] + [f"zqpd{k}" for k in range(7)] + ["mode0", "mode1"]
MODE_PULL_UP, MODE_PULL_DOWN = 2, 3

# Resistors of the cell, in the order in which xschem/cellgen.py draws them
LEGS_A = ["ffe", "ffe_short"] + [f"zq{k}" for k in range(7)]
LEGS_B = ["ffe"] + [f"zq{k}" for k in range(7)]
LEGS_DOWN = ["ffe", "ffe_short"] + [f"zq{k}" for k in range(7)]
RESISTORS = ([("a", leg) for leg in LEGS_A] + [("b", leg) for leg in LEGS_B]
             + [("d", leg) for leg in LEGS_DOWN])

# Data levels of a 50 ohm driver into 100 ohm differential, as fractions of vdd
HIGH_LEVEL = 0.75
LOW_LEVEL = 0.25


# Code arithmetic

def code_bits(code):
    if isinstance(code, bool) or int(code) != code or not 0 <= code <= ZQ_TOP:
        raise ValueError(f"zq code {code!r} outside 0..{ZQ_TOP}")
    return driver.bits(int(code), 7)


def port_values(zq_pu, zq_pd, mode):
    values = dict(zip(PORTS[:7], code_bits(zq_pu)))
    values.update(zip(PORTS[7:14], code_bits(zq_pd)))
    values.update(zip(["mode0", "mode1"], driver.bits(mode, 2)))
    return values


def crossing(codes, values, rising):
    """Fractional code at which values first reach zero, by linear interpolation.

    -inf when they are already there at the first code, +inf when they never
    get there. Unlike calibration.crossing this accepts a non-monotonic run,
    which monotonic_violations reports on its own.
    """
    codes = np.asarray(codes, dtype=float)
    signed = np.asarray(values, dtype=float) * (1.0 if rising else -1.0)
    if codes.size < 2 or codes.shape != signed.shape or not np.all(np.isfinite(signed)):
        raise ValueError("need at least two finite values, one for each code")
    if signed[0] >= 0:
        return -math.inf
    reached = np.nonzero(signed >= 0)[0]
    if reached.size == 0:
        return math.inf
    above = int(reached[0])
    low, high = signed[above - 1], signed[above]
    return float(codes[above - 1] + (codes[above] - codes[above - 1]) * (-low) / (high - low))


def search_code(fraction):
    """Code that a successive-approximation search keeps: the highest code
    below the crossing, held to the code range."""
    if math.isnan(fraction):
        raise ValueError("crossing is not a number")
    return int(min(max(math.floor(fraction), 0), ZQ_TOP))


def monotonic_violations(values, rising):
    steps = np.diff(np.asarray(values, dtype=float))
    return int(np.count_nonzero(steps < 0 if rising else steps > 0))


def margin(code):
    return min(int(code), ZQ_TOP - int(code))


# Branch curves

class Curves:
    """Currents of the three replicas against their node voltage, for every code.

    up_a[code] and up_b[code] flow from vdd through the pull-up replica into
    its node, and down[code] from pdn into the pull-down replica, so all three
    are positive in normal use. Node A then sits where up_a = V / R, and pdn
    where up_b at zq_pu equals down at zq_pd.
    """

    def __init__(self, volts, up_a, up_b, down):
        self.volts = np.asarray(volts, dtype=float)
        if self.volts.ndim != 1 or self.volts.size < 8 or np.any(np.diff(self.volts) <= 0):
            raise ValueError("node voltage grid must rise strictly and hold at least 8 points")
        self.up_a = self._checked("up_a", up_a)
        self.up_b = self._checked("up_b", up_b)
        self.down = self._checked("down", down)

    def _checked(self, name, curves):
        curves = np.asarray(curves, dtype=float)
        if curves.shape != (CODES, self.volts.size) or not np.all(np.isfinite(curves)):
            raise ValueError(f"{name} must hold {CODES} finite curves on the voltage grid")
        return curves

    def save(self, path):
        np.savez(path, volts=self.volts, up_a=self.up_a, up_b=self.up_b, down=self.down)

    @classmethod
    def load(cls, path):
        with np.load(path) as stored:
            missing = {"volts", "up_a", "up_b", "down"} - set(stored.files)
            if missing:
                raise ValueError(f"{path} lacks {sorted(missing)}")
            return cls(stored["volts"], stored["up_a"], stored["up_b"], stored["down"])

    def node_a(self, zq_pu, reference_ohm):
        """Node zq of replica A against the reference resistor to ground."""
        code_bits(zq_pu)
        return _falling_zero(self.volts, self.up_a[zq_pu] - self.volts / reference_ohm)

    def node_pdn(self, zq_pu, zq_pd):
        """Node pdn of replica B at zq_pu against the pull-down replica at zq_pd."""
        code_bits(zq_pu)
        code_bits(zq_pd)
        return _falling_zero(self.volts, self.up_b[zq_pu] - self.down[zq_pd])

    def impedance(self, name, code, level):
        """Small-signal impedance (ohm) of one replica at a node voltage."""
        curve = {"up_a": self.up_a, "up_b": self.up_b, "down": -self.down}[name][int(code)]
        return driver.impedance(self.volts, curve, level)


def _falling_zero(volts, excess):
    if np.any(np.diff(excess) >= 0):
        raise ValueError("replica current does not fall with its node voltage")
    if excess[0] <= 0:
        return float(volts[0])
    if excess[-1] >= 0:
        return float(volts[-1])
    return float(np.interp(0.0, excess[::-1], volts[::-1]))


def compose(volts, on, off, fixed, code):
    """One replica's current at a code from its legs' on and off curves.

    With the node held by a source every leg sees the same voltage whatever
    the others do, so the sum is exact.
    """
    total = np.array(fixed, dtype=float)
    for k, bit in enumerate(code_bits(code)):
        total = total + (on[k] if bit else off[k])
    return total


def curves_from_table(table, vdd, points=GRID_POINTS):
    """Curves from the sweep's table: instance xon10 in mode 10 and xon11 in
    mode 11, every code bit set, both node pins on the swept node."""
    node = np.asarray(table["v(node)"], dtype=float)
    volts = np.linspace(0.0, vdd, points)
    if node.size < 8 or np.any(np.diff(node) <= 0):
        raise ValueError("swept node voltage does not rise")
    if node[0] > volts[0] + 1e-9 or node[-1] < volts[-1] - 1e-9:
        raise ValueError(f"sweep covers {node[0]:.3f} to {node[-1]:.3f} V, not 0 to {vdd} V")

    def branch(instance, replica, leg):
        return np.interp(volts, node, np.asarray(table[resistor_vector(instance, replica, leg)], dtype=float))

    # A conducts in mode 10 and is off in mode 11; B and the pull-down the reverse
    trims = [f"zq{k}" for k in range(7)]
    up_a_fixed = branch("xon10", "a", "ffe") + branch("xon10", "a", "ffe_short")
    up_a_on = [branch("xon10", "a", leg) for leg in trims]
    up_a_off = [branch("xon11", "a", leg) for leg in trims]
    up_b_fixed = branch("xon11", "b", "ffe")
    up_b_on = [branch("xon11", "b", leg) for leg in trims]
    up_b_off = [branch("xon10", "b", leg) for leg in trims]
    # The pull-down resistors run from the switch to pdn, so their current into pdn is negative
    down_fixed = -(branch("xon11", "d", "ffe") + branch("xon11", "d", "ffe_short"))
    down_on = [-branch("xon11", "d", leg) for leg in trims]
    down_off = [-branch("xon10", "d", leg) for leg in trims]

    codes = range(CODES)
    return Curves(volts,
                  [compose(volts, up_a_on, up_a_off, up_a_fixed, c) for c in codes],
                  [compose(volts, up_b_on, up_b_off, up_b_fixed, c) for c in codes],
                  [compose(volts, down_on, down_off, down_fixed, c) for c in codes])


def resistor_vector(instance, replica, leg):
    number = RESISTORS.index((replica, leg)) + 1
    return f"@r.{instance}.r{number}[i]"


def _code_rails(vdd):
    return ["* static code levels through the logic's output resistance and wire",
            f"vone one_drive 0 {vdd:g}", f"rone one_drive one {{{CODE_OHM:g}*rfactor}}",
            f"rzero zero 0 {{{CODE_OHM:g}*rfactor}}",
            f"cone one 0 {{{WIRE_F:g}*cfactor}}", f"czero zero 0 {{{WIRE_F:g}*cfactor}}"]


def _replica_line(name, zq_pu, zq_pd, mode, zq, pdn, supply="vdd"):
    values = port_values(zq_pu, zq_pd, mode)
    levels = " ".join("one" if values[port] else "zero" for port in PORTS)
    return f"{name} {levels} {zq} {pdn} {supply} 0 zq_replica"


def curves_deck(header, netlist, vdd, data="curves.dat", points=GRID_POINTS):
    step = vdd / (points - 1)
    vectors = ["v(node)"] + [resistor_vector(instance, replica, leg)
                             for instance in ("xon10", "xon11") for replica, leg in RESISTORS]
    lines = ["* zq_replica branch curves"] + _includes(header, netlist)
    lines += ["", f"vsupply vdd 0 {vdd:g}", "vnode node 0 0"] + _code_rails(vdd)
    lines += ["", "* every code bit set, both node pins on the swept node",
              _replica_line("xon10", ZQ_TOP, ZQ_TOP, MODE_PULL_UP, "node", "node"),
              _replica_line("xon11", ZQ_TOP, ZQ_TOP, MODE_PULL_DOWN, "node", "node")]
    lines += ["", ".control", "save " + " ".join(vectors),
              f"dc vnode 0 {vdd + step / 2:.9g} {step:.9g}",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {data} " + " ".join(vectors),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def curves(header, netlist, folder):
    """Curves of every code from one DC sweep of the transistor cell."""
    folder = driver._prepare(folder)
    vdd = driver.read_vdd(header)
    deck = folder / "replica_curves.sp"
    deck.write_text(curves_deck(header, netlist, vdd))
    table = run_dc(deck, folder, "curves.dat", "v-sweep")
    return curves_from_table(table, vdd)


# Direct nodes

# Hold of a state by the bit that its code change flips. The larger trim legs
# have larger gates on their 1-fin drivers, and the 4-unit leg of bit 6 takes
# about 300 ps to settle within 50 uV at tt.
HOLDS_PS = (150.0, 150.0, 150.0, 150.0, 300.0, 500.0, 800.0)
EDGE_PS = 10.0
# Largest steps tried in turn. Trapezoidal steps of 50 ps ring on the replica
# nodes by millivolts, and the pull-down run stalls at 10 ps at tt.
NODE_STEPS_PS = (5.0, 2.0)
SETTLED_V = 50e-6


def gray(state):
    """Code held in a state: the codes go by in Gray order, so that one bit
    changes at a time and a state settles without a carry's glitch."""
    return state ^ (state >> 1)


def flipped_bit(state):
    return (state & -state).bit_length() - 1 if state else 0


def state_starts():
    """Start of every state and the stop time, ps."""
    starts = [0.0]
    for number in range(1, CODES + 1):
        starts.append(starts[-1] + HOLDS_PS[flipped_bit(number - 1)])
    return np.array(starts[:-1]), starts[-1]


def code_sequence_points(bit, vdd, edge=EDGE_PS):
    """PWL points (ps, V) of one code bit while the code goes through its 128 states."""
    starts, _ = state_starts()
    points = [(0.0, 0.0)]
    level = 0
    for number, start in enumerate(starts):
        value = (gray(number) >> bit) & 1
        if value != level:
            points += [(start, vdd * level), (start + edge, vdd * value)]
            level = value
    return points


def nodes_deck(header, netlist, vdd, mode, zq_pu=0, data="nodes.dat", step=NODE_STEPS_PS[0]):
    """Transient of one replica with its reference resistor on zq while a code
    counts 0 to 127: zq_pu in mode 10, zq_pd at the given zq_pu in mode 11."""
    swept = "zqpu" if mode == MODE_PULL_UP else "zqpd"
    values = port_values(zq_pu if mode == MODE_PULL_DOWN else 0, 0, mode)
    _, stop = state_starts()
    lines = [f"* zq_replica nodes in mode {mode:02b}"] + _includes(header, netlist)
    lines += ["", f"vsupply vdd 0 {vdd:g}"] + _code_rails(vdd)

    lines += ["", "* counted code"]
    ports = []
    for port in PORTS:
        if port.startswith(swept):
            k = int(port[len(swept):])
            points = " ".join(f"{at:g}p {level:g}" for at, level in code_sequence_points(k, vdd))
            lines += [f"v{port} {port}_drive 0 pwl({points})",
                      f"r{port} {port}_drive {port} {{{CODE_OHM:g}*rfactor}}"]
            ports.append(port)
        else:
            ports.append("one" if values[port] else "zero")
    lines += [f"xr {' '.join(ports)} zq pdn vdd 0 zq_replica",
              f"rref zq 0 {{{REFERENCE_OHM:g}*rref_factor}}"]
    vectors = ["v(zq)" if mode == MODE_PULL_UP else "v(pdn)"]
    lines += ["", ".control", "save " + " ".join(vectors),
              f"tran {step:g}p {stop:g}p 0 {step:g}p",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {data} " + " ".join(vectors),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def state_values(table, name):
    """The node at the end of every code's state, by code, and the largest
    move over the state's last fifth, which must stay under SETTLED_V."""
    time = np.asarray(table["time"], dtype=float) * 1e12
    values = np.asarray(table[name], dtype=float)
    starts, stop = state_starts()
    if time[-1] < stop - 0.1:
        raise ValueError(f"node run stopped at {time[-1]:.1f} ps")
    ends_at = np.append(starts[1:], stop)
    ends = np.interp(ends_at - 1.0, time, values)
    earlier = np.interp(ends_at - 0.2 * (ends_at - starts), time, values)
    by_code = np.empty(CODES)
    by_code[[gray(number) for number in range(CODES)]] = ends
    return by_code, float(np.max(np.abs(ends - earlier)))


def direct_nodes(header, netlist, folder):
    """Pin zq at every zq_pu, then pdn at every zq_pd with B at the code that
    the pull-up search keeps; crossings, codes and the idle supply current."""
    folder = driver._prepare(folder)
    vdd = driver.read_vdd(header)
    found = {}

    table = driver._run_retrying(folder / "replica_nodes_pu.sp", folder, "nodes_pu.dat", NODE_STEPS_PS,
                                 lambda step: nodes_deck(header, netlist, vdd, MODE_PULL_UP, 0, "nodes_pu.dat", step))
    found["zq"], moving_pu = state_values(table, "v(zq)")
    found["zq_pu_crossing"] = crossing(range(CODES), found["zq"] - vdd / 2, rising=True)
    found["zq_pu"] = search_code(found["zq_pu_crossing"])

    table = driver._run_retrying(folder / "replica_nodes_pd.sp", folder, "nodes_pd.dat", NODE_STEPS_PS,
                                 lambda step: nodes_deck(header, netlist, vdd, MODE_PULL_DOWN, found["zq_pu"],
                                                         "nodes_pd.dat", step))
    found["pdn"], moving_pd = state_values(table, "v(pdn)")
    found["zq_pd_crossing"] = crossing(range(CODES), found["pdn"] - vdd / 2, rising=False)
    found["zq_pd"] = search_code(found["zq_pd_crossing"])

    found["moving_v"] = max(moving_pu, moving_pd)
    if found["moving_v"] > SETTLED_V:
        raise RuntimeError(f"a replica node still moves by {1e6 * found['moving_v']:.0f} uV at the end of its state")
    found["monotonic_violations"] = (monotonic_violations(found["zq"], rising=True)
                                     + monotonic_violations(found["pdn"], rising=False))
    return found


def idle_deck(header, netlist, vdd, data="idle.dat"):
    """Operating point of two replicas in modes 00 and 01, every bit set and
    the reference on zq, each on a supply of its own."""
    lines = ["* zq_replica supply current in modes 00 and 01"] + _includes(header, netlist)
    lines += ["", f"vsupply vdd 0 {vdd:g}"] + _code_rails(vdd) + [""]
    vectors = []
    for mode in (0, 1):
        lines += [f"vidle{mode} vdd{mode} 0 {vdd:g}",
                  _replica_line(f"xidle{mode}", ZQ_TOP, ZQ_TOP, mode, f"zq{mode}", f"pdn{mode}", f"vdd{mode}"),
                  f"rref{mode} zq{mode} 0 {{{REFERENCE_OHM:g}*rref_factor}}"]
        vectors.append(f"i(vidle{mode})")
    lines += ["", ".control", "save " + " ".join(vectors), "op", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {data} " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


def idle_current(header, netlist, folder):
    """Largest supply current (A) of a replica in modes 00 and 01."""
    folder = driver._prepare(folder)
    text, vectors = idle_deck(header, netlist, driver.read_vdd(header))
    (folder / "replica_idle.sp").write_text(text)
    path = _run(folder / "replica_idle.sp", folder, "idle.dat", r"No\. of Data Rows")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise ValueError(f"{path} does not hold one row of names and one of values")
    values = dict(zip(lines[0], lines[1]))
    missing = [name for name in vectors if name not in values]
    if missing:
        raise ValueError(f"{path} lacks {missing[0]}")
    currents = [abs(float(values[name])) for name in vectors]
    if not all(math.isfinite(value) for value in currents):
        raise ValueError(f"{path} holds a current that is not finite")
    return max(currents)


# Driver against the replicas

DRIVER_STATES = (("pu", MODE_PULL_UP), ("pd", MODE_PULL_DOWN))


def driver_deck(header, netlist, vdd, data="driver.dat", points=GRID_POINTS):
    """tx_driver in modes 10 and 11 with every zq bit set, pre = post = 0, level
    0, both pads of each instance on the swept node. The pad current of side p
    and the current of every trim leg's resistor on that side are saved."""
    step = vdd / (points - 1)
    vectors = ["v(node)"]
    lines = ["* tx_driver in the replica modes"] + _includes(header, netlist)
    lines += [f".include {driver.DRIVER_DECK}", "", f"vsupply vdd 0 {vdd:g}", "vnode node 0 0"]
    lines += _code_rails(vdd)
    for name, mode in DRIVER_STATES:
        values = driver.code_values(ZQ_TOP, ZQ_TOP, mode=mode)
        high = mode == MODE_PULL_UP
        cursors = []
        for net in driver.CURSORS:
            level = (net in ("main_p", "pre_n", "post_n")) == high
            cursors.append("one" if level else "zero")
        codes = " ".join("one" if values[port] else "zero" for port in driver.CODE_PORTS)
        lines += ["", f"* mode {mode:02b}", f"vpad_{name} node txp_{name} 0",
                  f"x{name} {' '.join(cursors)} {codes} txp_{name} node vdd 0 tx_driver"]
        vectors.append(f"i(vpad_{name})")
        for k in range(7):
            for half, number in (("up", 1), ("down", 2)):
                leg = f"zpu{k}" if half == "up" else f"zpd{k}"
                vectors.append(f"@r.x{name}.xsw_{leg}_p.r{number}[i]")
    lines += ["", ".control", "save " + " ".join(vectors),
              f"dc vnode 0 {vdd + step / 2:.9g} {step:.9g}",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {data} " + " ".join(vectors),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def driver_curves_from_table(table, vdd, points=GRID_POINTS):
    """Side p's pull-up current at every zq_pu (mode 10) and its pull-down
    current at every zq_pd (mode 11), both into the pad, on 0..vdd.

    The ammeter sits between the swept node and txp, so its current is the
    current into the pad. A trim leg that is off in its own mode is taken from
    the other mode, where its enable is gated off the same way.
    """
    node = np.asarray(table["v(node)"], dtype=float)
    volts = np.linspace(0.0, vdd, points)
    if node.size < 8 or np.any(np.diff(node) <= 0):
        raise ValueError("swept node voltage does not rise")
    if node[0] > volts[0] + 1e-9 or node[-1] < volts[-1] - 1e-9:
        raise ValueError(f"sweep covers {node[0]:.3f} to {node[-1]:.3f} V, not 0 to {vdd} V")

    def column(name):
        return np.interp(volts, node, np.asarray(table[name], dtype=float))

    result = {}
    for name, other, half, number in (("pu", "pd", "zpu", 1), ("pd", "pu", "zpd", 2)):
        every = column(f"i(vpad_{name})")
        on = [column(f"@r.x{name}.xsw_{half}{k}_p.r{number}[i]") for k in range(7)]
        off = [column(f"@r.x{other}.xsw_{half}{k}_p.r{number}[i]") for k in range(7)]
        fixed = every - sum(on)
        result[name] = np.array([compose(volts, on, off, fixed, c) for c in range(CODES)])
    return volts, result["pu"], result["pd"]


def driver_curves(header, netlist, folder):
    folder = driver._prepare(folder)
    vdd = driver.read_vdd(header)
    deck = folder / "replica_driver.sp"
    deck.write_text(driver_deck(header, netlist, vdd))
    return driver_curves_from_table(run_dc(deck, folder, "driver.dat", "v-sweep"), vdd)


def error_pct(replica_ohm, driver_ohm):
    """Error of the replica's impedance over 8 against the driver side's, in percent."""
    if not (replica_ohm > 0 and driver_ohm > 0):
        raise ValueError("impedances must be positive")
    return 100.0 * (replica_ohm / SCALE - driver_ohm) / driver_ohm


def compare(curves_found, volts, pull_up, pull_down, vdd, zq_pu, zq_pd):
    """Percent error of the replica's small-signal impedance over 8 against
    the driver side's, at vdd/2 and at the data level: replica B against the
    pull-up, the pull-down replica (with its quarter-unit shift) against the
    pull-down."""
    code_bits(zq_pu)
    code_bits(zq_pd)
    result = {}
    for name, replica, code, current, level in (
            ("up", "up_b", zq_pu, pull_up[zq_pu], HIGH_LEVEL * vdd),
            ("down", "down", zq_pd, pull_down[zq_pd], LOW_LEVEL * vdd)):
        for where, at in (("mid", vdd / 2), ("data", level)):
            driver_ohm = driver.impedance(volts, current, at)
            replica_ohm = curves_found.impedance(replica, code, at)
            result[f"{name}_{where}"] = error_pct(replica_ohm, driver_ohm)
    return result


def driver_crossings(volts, pull_up, pull_down, vdd, target=driver.TARGET_OHM):
    """Fractional codes at which the driver side's own small-signal impedance
    at its data level reaches the target."""
    z_up = [driver.impedance(volts, curve, HIGH_LEVEL * vdd) for curve in pull_up]
    z_down = [driver.impedance(volts, curve, LOW_LEVEL * vdd) for curve in pull_down]
    return (crossing(range(CODES), np.array(z_up) - target, rising=False),
            crossing(range(CODES), np.array(z_down) - target, rising=False))


def against_driver(header, netlist, folder, zq_pu, zq_pd, curves_found=None):
    """Replica against driver, in percent, at the given codes."""
    if curves_found is None:
        curves_found = curves(header, netlist, folder)
    vdd = driver.read_vdd(header)
    volts, pull_up, pull_down = driver_curves(header, netlist, folder)
    if not np.allclose(volts, curves_found.volts):
        raise ValueError("driver and replica curves are not on one voltage grid")
    return compare(curves_found, volts, pull_up, pull_down, vdd, zq_pu, zq_pd)


# ngspice plumbing

def _includes(header, netlist):
    return [f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}", "",
            "* The OSDI devices have inner nodes with no DC path.", ".option rshunt=1e9"]


def _run(deck, folder, data, done):
    folder = Path(folder).resolve()
    log = folder / (Path(deck).stem + ".log")
    data = folder / data
    if data.exists():
        data.unlink()
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace") if log.exists() else ""
    # A singular-matrix warning during gmin stepping is routine here, so only
    # errors and a missing end of the analysis fail the run.
    failed = re.search(r"^\s*(Error|.*(could not|aborted|no convergence|gmin stepping failed|source stepping failed))",
                       text, re.M | re.I)
    if result.returncode != 0 or failed or not data.exists() or not re.search(done, text, re.I):
        reason = failed.group(0).strip() if failed else f"exit {result.returncode}"
        raise RuntimeError(f"ngspice run {deck} failed: {reason} (see {log})")
    return data


def run_dc(deck, folder, data, scale):
    path = _run(deck, folder, data, r"No\. of Data Rows")
    return read_table(path, scale)


def read_table(path, scale):
    """Columns of a wrdata table with one scale column and vector names, by name."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no table at {path}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path} holds no complete table")
    names = lines[0]
    if names[0] != scale or len(set(names)) != len(names):
        raise ValueError(f"{path} does not start with a {scale} column of unique names")
    if any(len(row) != len(names) for row in lines[1:]):
        raise ValueError(f"{path} holds a row of the wrong length")
    try:
        data = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError:
        raise ValueError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a value that is not finite")
    return {name: data[:, column] for column, name in enumerate(names)}
