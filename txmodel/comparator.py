"""Transistor decisions of cmp_mux and strongarm, and the comparator's figures."""
import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from txmodel import driver

INPUTS = ("vmid", "zq", "pdn", "txp", "txn")
SELECT_MID, SELECT_REPLICA, SELECT_PADS, SELECT_MID_ALSO = 0, 1, 2, 3
TRIM_MID = 32
TRIM_TOP = 63
NOMINAL_STEP_V = 1.5e-3
TRIM_FRACTION = 0.149

# Thevenin resistance of each input's source. vmid is taken as a divider of
# two 10 kohm resistors with 1 pF of decoupling, zq is the 400 ohm reference
# against a 1/8 replica of 400 ohm, pdn two 1/8 replicas against each other,
# and the pads the 50 ohm driver.
SOURCE_OHM = {"vmid": 5000.0, "zq": 200.0, "pdn": 200.0, "txp": 50.0, "txn": 50.0}
SOURCE_CAP = {"vmid": "1p", "zq": "150f", "txp": "150f", "txn": "150f"}
CONTROL_OHM = 1000.0
BUFFER = "BUFx2_ASAP7_75t_R"

# timeline, s. The run starts from ramped supplies with the inputs and trim
# nodes preset to their levels, because an operating point of the hold latch
# often fails and vmid's decoupling takes 5 ns to charge.
SUPPLY_RAMP = 50e-12
EDGE = 20e-12
START = 0.5e-9
CLOCK_HIGH = 1e-9
AFTER_FALL = 50e-12
SETTLE = 0.95e-9

# ngspice stalls (time step too small) when a step longer than about 2 ps
# lands on the latch's regeneration, which takes some 15 ps, and at ff_m40 a
# reset edge stalled at 2 ps too. A run that stalls is run again at the next
# step.
MAX_STEPS = (2e-12, 1e-12, 0.5e-12)

# A prior strobe must beat the largest offset plus the whole trim range.
PRIOR_OVERDRIVE_V = 0.15

# At ff_m40 every strobe run stalled at 2 ps and every DAC run at 10 ps, so
# each ran twice. Once a step has stalled at a corner, the later runs of the
# same kind in this process start at the step that ran (position in steps,
# by header and step list).
_first_step = {}


@dataclass(frozen=True)
class Strobe:
    inputs: dict
    trim: int = TRIM_MID
    swap: int = 0
    select: int = SELECT_PADS
    mode0: int = 0

    def check(self):
        missing = [name for name in INPUTS if name not in self.inputs]
        if missing:
            raise ValueError(f"no voltage for input {missing[0]}")
        if any(not math.isfinite(float(self.inputs[name])) for name in INPUTS):
            raise ValueError("an input voltage is not finite")
        if not 0 <= int(self.trim) <= TRIM_TOP:
            raise ValueError(f"trim {self.trim} outside 0..{TRIM_TOP}")
        selects = (SELECT_MID, SELECT_REPLICA, SELECT_PADS, SELECT_MID_ALSO)
        if self.select not in selects or self.swap not in (0, 1) or self.mode0 not in (0, 1):
            raise ValueError(f"select {self.select}, swap {self.swap} or mode0 {self.mode0} out of range")
        return self


def selected(strobe):
    """(v(inp), v(inn)) that cmp_mux passes for this strobe."""
    v = strobe.inputs
    if strobe.select == SELECT_REPLICA:
        pair = (v["pdn"] if strobe.mode0 else v["zq"], v["vmid"])
    elif strobe.select == SELECT_PADS:
        pair = (v["txp"], v["txn"])
    else:
        pair = (v["vmid"], v["vmid"])
    return pair[::-1] if strobe.swap else pair


def expected(strobe):
    """Decision of an offset-free comparator with the nominal trim step."""
    positive, negative = selected(strobe)
    return positive - negative + (strobe.trim - TRIM_MID) * NOMINAL_STEP_V > 0


def prior(strobe, towards_one):
    """A strobe with a large overdrive towards one decision, through the same path where it can.

    vmid on both inputs cannot be pushed apart, so those selects take the
    prior through the pads.
    """
    sign = 1 if towards_one else -1
    inputs = dict(strobe.inputs)
    if strobe.select == SELECT_REPLICA:
        node = "pdn" if strobe.mode0 else "zq"
        inputs[node] = inputs["vmid"] + (-sign if strobe.swap else sign) * PRIOR_OVERDRIVE_V
        return replace(strobe, inputs=inputs)
    middle = 0.5 * (inputs["txp"] + inputs["txn"]) if strobe.select == SELECT_PADS else inputs["vmid"]
    half = 0.5 * sign * PRIOR_OVERDRIVE_V
    inputs["txp"], inputs["txn"] = middle + half, middle - half
    return replace(strobe, inputs=inputs, select=SELECT_PADS, swap=0)


# Deck

def trim_levels(vdd, trim):
    """trim_p and trim_n of the DACs with ideal switches."""
    half = vdd * TRIM_FRACTION * (trim - TRIM_MID) / 128
    return vdd / 2 + half, vdd / 2 - half


def _pwl(changes, edge=EDGE):
    """PWL points of a level that rises with the supplies to its first value and takes
    each later (time, value) from that time on, ramped over edge."""
    points = [(0.0, 0.0), (SUPPLY_RAMP, changes[0][1])]
    for time, value in changes[1:]:
        if value != points[-1][1]:
            points += [(time, points[-1][1]), (time + edge, value)]
    return " ".join(f"{t:.6e} {v:.9g}" for t, v in points)


def strobe_times(count, setup=SETTLE, high=CLOCK_HIGH, after=AFTER_FALL, start=START, lead=None):
    """Start of each slot (inputs change) and its clk rising edge, and the stop time, s.

    clk stays low for lead in the first slot when it is given, and for setup in the others.
    """
    starts, rises, time = [], [], start
    for k in range(count):
        low = lead if k == 0 and lead is not None else setup
        starts.append(time)
        rises.append(time + low)
        time += low + high + after
    return starts, rises, time


def strobe_deck(header, netlist, vdd, strobes, setup=SETTLE, high=CLOCK_HIGH, clocked=True, probes=(),
                max_step=MAX_STEPS[0], lead=None):
    starts, rises, stop = strobe_times(len(strobes), setup, high, lead=lead)
    lines = ["* comparator strobes through cmp_mux", f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}", "", "* The OSDI devices have inner nodes with no DC path.",
             ".option rshunt=1e9", "",
             f"vsupply vdd 0 pwl(0 0 {SUPPLY_RAMP:.3e} {vdd:g})",
             f"vbench vddb 0 pwl(0 0 {SUPPLY_RAMP:.3e} {vdd:g})",
             ".ic " + " ".join(f"v({name})={strobes[0].inputs[name]:.9g}" for name in INPUTS),
             ".ic v(xcmp.trim_p)={:.9g} v(xcmp.trim_n)={:.9g}".format(*trim_levels(vdd, strobes[0].trim))]

    lines += ["", "* inputs through their source resistances"]
    for name in INPUTS:
        changes = [(0.0, strobes[0].inputs[name])] + [(t, s.inputs[name]) for t, s in zip(starts, strobes)]
        lines += [f"v{name} {name}_src 0 pwl({_pwl(changes)})",
                  f"r{name} {name}_src {name} {{{SOURCE_OHM[name]:g}*rfactor}}"]
        if name in SOURCE_CAP:
            lines.append(f"c{name} {name} 0 {{{SOURCE_CAP[name]}*cfactor}}")

    lines += ["", "* controls from the logic"]
    controls = {"sel0": lambda s: s.select & 1, "sel1": lambda s: s.select >> 1, "swap": lambda s: s.swap,
                "mode0": lambda s: s.mode0}
    controls.update({f"trim{k}": (lambda s, k=k: (s.trim >> k) & 1) for k in range(6)})
    for net, level in controls.items():
        changes = [(0.0, vdd * level(strobes[0]))] + [(t, vdd * level(s)) for t, s in zip(starts, strobes)]
        lines += [f"v{net} {net}_src 0 pwl({_pwl(changes)})", f"r{net} {net}_src {net} {{{CONTROL_OHM:g}*rfactor}}"]

    clock = [(0.0, 0.0)]
    for rise in rises if clocked else []:
        clock += [(rise - EDGE / 2, vdd), (rise + high - EDGE / 2, 0.0)]
    lines += ["", "* strobe through a kit buffer", f"vclk clk_src 0 pwl({_pwl(clock)})",
              f"rclk clk_src clk_in {CONTROL_OHM / 20:g}", f"xbclk clk_in vddb 0 clk {BUFFER}"]

    lines += ["", "* mux, comparator, and the logic's inputs as loads",
              "xmux vmid zq pdn txp txn sel0 sel1 swap mode0 inp inn vdd 0 cmp_mux",
              "xcmp inp inn clk " + " ".join(f"trim{k}" for k in range(6)) + " out done vdd 0 strongarm",
              f"xlout out vddb 0 out_load {BUFFER}", f"xldone done vddb 0 done_load {BUFFER}"]

    vectors = " ".join(["v(clk)", "v(out)", "v(done)", "v(inp)", "v(inn)"] + [f"v({net})" for net in probes])
    lines += ["", ".control", f"save {vectors}",
              f"tran 1p {stop:.6e} 0 {max_step:.3e} uic", "rusage", "set wr_singlescale", "set wr_vecnames",
              f"wrdata strobes.dat {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


# Reading the strobes

def _crossing(times, values, level, rising, start, stop):
    """First crossing of level in [start, stop], interpolated, or None."""
    inside = np.flatnonzero((times >= start) & (times <= stop))
    if inside.size < 2:
        return None
    t, v = times[inside], values[inside]
    above = v > level
    if rising:
        hits = np.flatnonzero(~above[:-1] & above[1:])
    else:
        hits = np.flatnonzero(above[:-1] & ~above[1:])
    if hits.size == 0:
        return None
    k = hits[0]
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def read_strobes(table, rises, high, vdd):
    """Decision, clk-to-done delay and out's settling margin of every strobe.

    A strobe decides when done crosses VDD / 2 while clk is high. Its decision
    is out at the end of the high phase, and out must hold that value from
    done's crossing on (margin: done's crossing less out's last crossing).
    """
    times = table["time"]
    half = vdd / 2
    results = []
    for rise in rises:
        clock = _crossing(times, table["v(clk)"], half, True, rise - 0.2e-9, rise + 0.2e-9)
        if clock is None:
            raise RuntimeError(f"clk does not rise near {rise * 1e9:.3f} ns")
        fall = _crossing(times, table["v(clk)"], half, False, clock, clock + high + 0.2e-9)
        if fall is None:
            raise RuntimeError(f"clk does not fall after {clock * 1e9:.3f} ns")
        done = _crossing(times, table["v(done)"], half, True, clock, fall)
        if done is None:
            results.append({"decision": None, "delay_s": math.nan, "margin_s": math.nan, "held": False})
            continue
        end = np.flatnonzero(times <= fall)[-1]
        decision = bool(table["v(out)"][end] > half)
        window = (times >= clock) & (times <= fall)
        out = table["v(out)"][window] > half
        flips = np.flatnonzero(out[1:] != out[:-1])
        last = times[window][flips[-1] + 1] if flips.size else clock
        results.append({"decision": decision, "delay_s": done - clock, "margin_s": done - last,
                        "held": bool(np.all(out[times[window] >= done] == decision))})
    return results


def simulate(header, netlist, folder, strobes, setup=SETTLE, high=CLOCK_HIGH, name="strobes", clocked=True,
             probes=(), steps=MAX_STEPS, lead=None):
    """One ngspice run of strobes in turn; its table, clk rising times and VDD."""
    if not strobes:
        raise ValueError("no strobes to run")
    strobes = [s.check() for s in strobes]
    folder = driver._prepare(folder)
    vdd = driver.read_vdd(header)
    deck = folder / f"{name}.sp"
    kind = (str(Path(header).resolve()), tuple(steps))
    tried = []

    def build(step):
        tried.append(step)
        text, stop = strobe_deck(header, netlist, vdd, strobes, setup, high, clocked, probes, step, lead)
        return text, stop * 1e12

    table = driver._run_retrying(deck, folder, "strobes.dat", steps[_first_step.get(kind, 0):], build)
    _first_step[kind] = list(steps).index(tried[-1])
    return table, strobe_times(len(strobes), setup, high, lead=lead)[1], vdd


def run_strobes(header, netlist, folder, strobes, setup=SETTLE, high=CLOCK_HIGH, name="strobes"):
    """One ngspice run of strobes in turn; a list of read_strobes results."""
    table, rises, vdd = simulate(header, netlist, folder, strobes, setup, high, name)
    return read_strobes(table, rises, high, vdd)


# One decision

def decide(header, netlist, folder, inputs, trim, swap, select, mode0=0, previous=None):
    """One transistor decision of cmp_mux and strongarm, True for out = 1.

    A strobe that decided the other way comes first: the given previous
    inputs, or a large overdrive against the offset-free expectation. When
    that prior strobe and the decision agree, the run is repeated with the
    prior overdrive the other way. A comparator that follows its last
    decision either way is refused.
    """
    strobe = Strobe(dict(inputs), int(trim), int(swap), int(select), int(mode0)).check()
    if previous is not None:
        first = replace(strobe, inputs=dict(previous)).check()
        before, after = run_strobes(header, netlist, folder, [first, strobe], name="decide")
        return _decision(after, before)

    towards_one = not expected(strobe)
    for _ in range(2):
        before, after = run_strobes(header, netlist, folder, [prior(strobe, towards_one), strobe], name="decide")
        decision = _decision(after, before)
        if before["decision"] != towards_one:
            raise RuntimeError(f"the prior strobe with {PRIOR_OVERDRIVE_V * 1e3:.0f} mV of overdrive decided "
                               f"{int(before['decision'])}")
        if decision != before["decision"]:
            return decision
        towards_one = not towards_one
    raise RuntimeError("the decision follows the previous strobe whichever way it went")


def _decision(after, before):
    for label, result in (("prior", before), ("decision", after)):
        if result["decision"] is None:
            raise RuntimeError(f"done does not rise in the {label} strobe")
        if not result["held"]:
            raise RuntimeError(f"out changes after done rises in the {label} strobe")
    return after["decision"]


# Characterisation

# Codes of the DAC runs: every single bit for the superposition, and the codes
# that flip the most bits to check it. Each code has its own run, started
# from the ideal levels, because the trim nodes settle with a time constant
# of some 0.25 ns and a code change inside a run would take 3 ns.
DAC_CODES = (0, 1, 2, 4, 8, 16, 32, 31, 63)
DAC_SETTLE = 1e-9
# The threshold searches take their first guesses from these codes alone
GUESS_CODES = (0, TRIM_MID, TRIM_TOP)

# With clk held low nothing regenerates, and the DAC runs take a 10 ps step
# (their levels move by 5 nV against 2 ps). Only the power-up ramp stalled
# at 20 ps.
DAC_STEPS = (10e-12,) + MAX_STEPS

# Thresholds are searched by decisions in a shrinking bracket. Each round
# tries two inputs either side of a guess, the one expected to give 0 first,
# and a run starts with a strobe that decides 1, so that every trial decides
# after a strobe that went the other way when the guesses are good. The
# next guess is the input where the imbalance outp - outn of the two trials,
# read early in the regeneration, extrapolates to zero, or the middle of the
# bracket when that falls outside it. A point is done when its bracket is
# under BRACKET_V wide. A point whose guess comes from another point's
# threshold starts at FINAL_STEP_V and is done in one round when the guess
# holds.
LINEAR_LEVEL = 0.02
FIRST_STEP_V = 0.5e-3
FINAL_STEP_V = 0.02e-3
BRACKET_V = 0.05e-3
ROUNDS = 8
IMBALANCE = ("xcmp.outp", "xcmp.outn")

# Trial timing. clk stays low for the logic's 1 ns before every trial,
# because the comparator remembers its last decision: with 0.5 ns of reset
# the decisions at code 0 crossed over within 0.04 mV. The evaluate phase is
# cut to 0.6 ns. The trim nodes recover from the kick of the rising edge
# until the next trial, and with 0.3 ns the thresholds at codes 0 and 63
# moved by 57 uV at ss_105 against the 1 ns strobe. The first strobe of a run
# decides with 150 mV of overdrive and needs no full reset, but the trim
# nodes need some 2 ns after the supply ramp before the first trial.
TRIAL_SETTLE = SETTLE
TRIAL_HIGH = 0.6e-9
PRIOR_SETTLE = 0.5e-9

# lost-decision run: inputs of LOST_INPUT_V either side of the threshold,
# alternating, at the 500 MHz strobe. The first follows the prior's 150 mV,
# and the third repeats it to 0.02 ps, so the second and third give both
# decisions after an opposite one at LOST_INPUT_V.
LOST_STROBES = 3
LOST_INPUT_V = 1e-3
# The calibration model reads only the decision time, which the first two
# strobes give in both directions
MODEL_STROBES = 2


def pads_strobe(vdd, difference, trim=TRIM_MID, swap=0):
    middle = vdd / 2
    inputs = {"vmid": middle, "zq": middle, "pdn": middle,
              "txp": middle + difference / 2, "txn": middle - difference / 2}
    return Strobe(inputs, trim, swap, SELECT_PADS)


def trim_dac(header, netlist, folder, codes=DAC_CODES):
    """trim_p - trim_n (V) at each code with clk held low."""
    vdd = driver.read_vdd(header)
    levels = {}
    for code in codes:
        table, rises, _ = simulate(header, netlist, folder, [pads_strobe(vdd, 0.0, code)], setup=DAC_SETTLE,
                                   high=0.0, name="trim_dac", clocked=False, probes=("xcmp.trim_p", "xcmp.trim_n"),
                                   steps=DAC_STEPS)
        levels[code] = float(table["v(xcmp.trim_p)"][-1] - table["v(xcmp.trim_n)"][-1])
    return levels


def dac_model(levels):
    """Levels at all 64 codes from code 0 and the single-bit codes, and the largest
    difference from the other measured codes (V)."""
    needed = [0] + [2 ** k for k in range(6)]
    missing = [code for code in needed if code not in levels]
    if missing:
        raise ValueError(f"no DAC level at code {missing[0]}")
    weights = [levels[2 ** k] - levels[0] for k in range(6)]
    model = np.array([levels[0] + sum(w for k, w in enumerate(weights) if (code >> k) & 1) for code in range(64)])
    residual = max((abs(model[code] - value) for code, value in levels.items()), default=0.0)
    return model, float(residual)


def imbalance_at(table, rise, high, vdd):
    """outp - outn against time from the clk crossing, on a 0.5 ps grid over the high phase."""
    times = table["time"]
    clock = _crossing(times, table["v(clk)"], vdd / 2, True, rise - 0.2e-9, rise + 0.2e-9)
    if clock is None:
        raise RuntimeError(f"clk does not rise near {rise * 1e9:.3f} ns")
    grid = np.arange(0.0, high, 0.5e-12)
    difference = table[f"v({IMBALANCE[0]})"] - table[f"v({IMBALANCE[1]})"]
    return grid, np.interp(clock + grid, times, difference)


def zero_crossing(first, second, level=LINEAR_LEVEL):
    """Input at which the imbalance is zero, from two trials (input, grid, imbalance).

    Both are read at the first time where the larger of the two reaches level,
    which keeps both in the small-signal part of the regeneration.
    """
    (input1, grid, trace1), (input2, _, trace2) = first, second
    if input1 == input2:
        raise ValueError("the two trials have the same input")
    larger = np.maximum(np.abs(trace1), np.abs(trace2))
    reached = np.flatnonzero(larger >= level)
    if reached.size == 0:
        raise RuntimeError(f"outp - outn stays under {level * 1e3:.0f} mV in both trials")
    at = reached[0]
    value1, value2 = trace1[at], trace2[at]
    if value1 == value2:
        raise RuntimeError("the two trials give the same imbalance")
    return input1 - value1 * (input2 - input1) / (value2 - value1)


class Bracket:
    """Search state of one threshold in u, the input that raises the decision
    (txp - txn straight, txn - txp swapped)."""

    def __init__(self, guess, step=FIRST_STEP_V):
        self.low = -math.inf
        self.high = math.inf
        self.guess = guess
        self.step = step
        self.estimate = guess

    def trials(self):
        return self.guess - self.step, self.guess + self.step

    def update(self, trials, decisions, estimate):
        for value, decision in zip(trials, decisions):
            if decision:
                self.high = min(self.high, value)
            else:
                self.low = max(self.low, value)
        if self.low >= self.high:
            raise RuntimeError(f"decisions cross over: 0 at {self.low * 1e3:.4f} mV, 1 at {self.high * 1e3:.4f} mV")
        self.estimate = estimate
        if math.isinf(self.low) or math.isinf(self.high):
            known = self.high if math.isinf(self.low) else self.low
            direction = -1 if math.isinf(self.low) else 1
            if (estimate - known) * direction > 0:
                self.guess = estimate
            else:
                self.guess = known + direction * 4 * self.step
            self.step = FIRST_STEP_V
            return
        self.guess = estimate if self.low < estimate < self.high else 0.5 * (self.low + self.high)
        self.step = FINAL_STEP_V

    def done(self):
        return self.high - self.low <= BRACKET_V

    def value(self):
        if self.low < self.estimate < self.high:
            return self.estimate
        return 0.5 * (self.low + self.high)


def thresholds(header, netlist, folder, points, step=FIRST_STEP_V, followers=None, setup=TRIAL_SETTLE,
               high=TRIAL_HIGH):
    """Input difference txp - txn (V) at which each point's decision changes.

    points maps a name to (trim, swap, guess), and step is the first trials'
    distance from the guess. followers maps a name to (trim, swap, leader): a
    point that joins from the second round on, guessed at its leader's first
    estimate with FINAL_STEP_V. In every round, the open points of one trim
    code run in one deck.
    """
    for name, (_, _, leader) in (followers or {}).items():
        if leader not in points:
            raise ValueError(f"{name} follows {leader}, which is not a point")
    vdd = driver.read_vdd(header)
    searches = {}
    for name, (trim, swap, guess) in points.items():
        searches[name] = (trim, swap, Bracket(-guess if swap else guess, step))
    for round_number in range(ROUNDS):
        if round_number == 1:
            for name, (trim, swap, leader) in (followers or {}).items():
                _, leader_swap, lead = searches[leader]
                guess = -lead.estimate if leader_swap else lead.estimate
                searches[name] = (trim, swap, Bracket(-guess if swap else guess, FINAL_STEP_V))
        names = [name for name, (_, _, search) in searches.items() if not search.done()]
        if not names:
            break
        codes = list(dict.fromkeys(searches[name][0] for name in names))
        for code in codes:
            group = [name for name in names if searches[name][0] == code]
            strobes, trial_index = [], {}
            for name in group:
                trim, swap, search = searches[name]
                first, second = (pads_strobe(vdd, -u if swap else u, trim, swap) for u in search.trials())
                if not strobes:
                    strobes.append(prior(first, True))
                trial_index[name] = len(strobes)
                strobes += [first, second]
            table, rises, _ = simulate(header, netlist, folder, strobes, setup, high,
                                       name=f"thresholds_{'_'.join(group)}{round_number}", probes=IMBALANCE,
                                       lead=PRIOR_SETTLE)
            results = read_strobes(table, rises, high, vdd)
            if any(result["decision"] is None for result in results):
                raise RuntimeError(f"done does not rise in round {round_number + 1} of the threshold search "
                                   f"at trim {code}")
            for name in group:
                trim, swap, search = searches[name]
                first = trial_index[name]
                second = first + 1
                trials = search.trials()
                grid, trace1 = imbalance_at(table, rises[first], high, vdd)
                _, trace2 = imbalance_at(table, rises[second], high, vdd)
                estimate = zero_crossing((trials[0], grid, trace1), (trials[1], grid, trace2))
                decisions = (results[first]["decision"], results[second]["decision"])
                search.update(trials, decisions, estimate)
    missing = [name for name, (_, _, search) in searches.items() if not search.done()]
    if missing:
        raise RuntimeError(f"no threshold bracketed within {ROUNDS} rounds for {', '.join(missing)}")
    return {name: (-search.value() if swap else search.value()) for name, (_, swap, search) in searches.items()}


def lost_decisions(header, netlist, folder, threshold, count=LOST_STROBES, overdrive=LOST_INPUT_V):
    """Strobes at 500 MHz with inputs overdrive either side of threshold, alternating.

    Returns the count of strobes whose done did not rise or whose decision was
    wrong, the slowest clk-to-done delay and the smallest margin of out before
    done (s).
    """
    vdd = driver.read_vdd(header)
    wanted = [k % 2 == 0 for k in range(count)]
    strobes = [pads_strobe(vdd, threshold + (overdrive if one else -overdrive)) for one in wanted]
    strobes.insert(0, prior(strobes[0], False))
    table, rises, vdd = simulate(header, netlist, folder, strobes, name="lost_decisions", lead=PRIOR_SETTLE)
    return lost_summary(read_strobes(table, rises, CLOCK_HIGH, vdd)[1:], wanted)


def lost_summary(results, wanted):
    """Lost strobes, slowest delay and smallest out margin of a run's results."""
    if len(results) != len(wanted):
        raise ValueError(f"{len(results)} results for {len(wanted)} strobes")
    lost = sum(1 for result, one in zip(results, wanted) if result["decision"] is None
               or result["decision"] != one or not result["held"])
    decided = [result for result in results if result["decision"] is not None]
    if not decided:
        raise RuntimeError("no strobe of the 500 MHz run decided")
    return {"lost": lost, "delay_s": max(r["delay_s"] for r in decided),
            "margin_s": min(r["margin_s"] for r in decided)}


def characterise(header, netlist, folder, full=True):
    """The comparator's offset, trim and timing at the corner of header, from transistors.

    Thresholds are in txp - txn with the inputs at VDD / 2 through the pads'
    path. offset_v is the offset that adds to the input straight (out = 1 when
    txp - txn + offset_v > 0), offset_swapped_v the same with cmp_swap set
    (out = 1 when txn - txp + offset_swapped_v > 0). Without full only the
    figures that the calibration model reads are made: the DAC runs only the
    codes that guess the thresholds, and the timing run only MODEL_STROBES.
    """
    folder = Path(folder)
    levels = trim_dac(header, netlist, folder, DAC_CODES if full else GUESS_CODES)

    # The swapped threshold lies within a few uV of the straight one, and code
    # 63 adds its DAC step at the input gain of code 0. The straight search's
    # first estimate guesses the swapped point, and the final thresholds of
    # codes 32 and 0 guess code 63, because the first estimate at code 0 is
    # some 15 uV off.
    found = thresholds(header, netlist, folder, {"straight": (TRIM_MID, 0, 0.0),
                                                 "low": (0, 0, levels[TRIM_MID] - levels[0])},
                       followers={"swapped": (TRIM_MID, 1, "straight")})
    gain = (found["low"] - found["straight"]) / (levels[TRIM_MID] - levels[0])
    guess = found["straight"] + gain * (levels[TRIM_MID] - levels[TRIM_TOP])
    found.update(thresholds(header, netlist, folder, {"high": (TRIM_TOP, 0, guess)}, step=FINAL_STEP_V))
    timing = lost_decisions(header, netlist, folder, found["straight"], count=LOST_STROBES if full else MODEL_STROBES)
    return summary(found, levels, timing, full)


def summary(found, levels, timing, full=True):
    """characterise()'s figures from the thresholds (txp - txn, V), the DAC levels and the timing run."""
    trim_low = found["straight"] - found["low"]
    trim_high = found["straight"] - found["high"]
    figures = {
        "offset_v": -found["straight"],
        "offset_swapped_v": found["swapped"],
        "trim_step_v": (trim_high - trim_low) / TRIM_TOP,
        "trim_low_v": trim_low,
        "trim_high_v": trim_high,
        "decision_s": timing["delay_s"],
    }
    if not full:
        return figures

    # Each step is the DACs' own step in input terms, at the gain that the
    # two end codes give.
    model, residual = dac_model(levels)
    gain = (trim_high - trim_low) / (model[TRIM_TOP] - model[0])
    steps = gain * np.diff(model)
    figures.update({
        "trim_step_min_v": float(steps.min()),
        "trim_step_max_v": float(steps.max()),
        "trim_monotonic_violations": int(np.count_nonzero(steps <= 0)),
        "trim_gain": gain,
        "dac_residual_v": residual,
        "out_margin_s": timing["margin_s"],
        "lost_decisions": timing["lost"],
    })
    return figures
