"""Comparator decisions in one running transient, closed by the caller between strobes."""
import math
import queue
import re
import subprocess
import threading
from pathlib import Path

from txmodel import comparator, driver

# timeline, s
START = 0.5e-9
RESET = 0.2e-9
TRIM_SETTLE = 1.5e-9

# The trim nodes settle with a time constant of some 0.25 ns, and a code
# change waits until the step left is a twentieth of one code.
TRIM_TAU = 0.25e-9
TRIM_RESIDUE = 0.05
FIRST_LOOK = 60e-12
LOOK = 30e-12
HOLD = 30e-12
LOOKS = 20
STOP = 2e-6

# Altered sources step, so each feeds its net through an RC that gives an
# edge of some 20 to 50 ps, as the logic's gates would.
CLOCK_CAP = "400f"
CONTROL_CAP = "20f"

CONTROLS = ("sel0", "sel1", "swap", "mode0") + tuple(f"trim{k}" for k in range(6))


def control_levels(strobe):
    levels = {"sel0": strobe.select & 1, "sel1": strobe.select >> 1, "swap": strobe.swap, "mode0": strobe.mode0}
    levels.update({f"trim{k}": (strobe.trim >> k) & 1 for k in range(6)})
    return levels


def source_levels(strobe, vdd):
    """DC value of every input and control source of one strobe, by source name."""
    values = {f"v{name}": float(strobe.inputs[name]) for name in comparator.INPUTS}
    values.update({f"v{net}": vdd * level for net, level in control_levels(strobe).items()})
    return values


def loop_deck(header, netlist, vdd, first, max_step):
    """Deck of cmp_mux and strongarm with DC sources that the session alters between strobes."""
    lines = ["* comparator strobes in a closed loop", f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}", "", "* The OSDI devices have inner nodes with no DC path.",
             ".option rshunt=1e9", "",
             f"vsupply vdd 0 pwl(0 0 {comparator.SUPPLY_RAMP:.3e} {vdd:g})",
             f"vbench vddb 0 pwl(0 0 {comparator.SUPPLY_RAMP:.3e} {vdd:g})",
             ".ic " + " ".join(f"v({name})={first.inputs[name]:.9g}" for name in comparator.INPUTS),
             ".ic v(xcmp.trim_p)={:.9g} v(xcmp.trim_n)={:.9g}".format(*comparator.trim_levels(vdd, first.trim))]

    values = source_levels(first, vdd)
    lines += ["", "* inputs through their source resistances"]
    for name in comparator.INPUTS:
        lines += [f"v{name} {name}_src 0 dc {values['v' + name]:.9g}",
                  f"r{name} {name}_src {name} {{{comparator.SOURCE_OHM[name]:g}*rfactor}}"]
        if name in comparator.SOURCE_CAP:
            lines.append(f"c{name} {name} 0 {{{comparator.SOURCE_CAP[name]}*cfactor}}")

    lines += ["", "* controls from the logic"]
    for net in CONTROLS:
        lines += [f"v{net} {net}_src 0 dc {values['v' + net]:.9g}",
                  f"r{net} {net}_src {net} {{{comparator.CONTROL_OHM:g}*rfactor}}", f"c{net} {net} 0 {CONTROL_CAP}"]

    lines += ["", "* strobe through a kit buffer", "vclk clk_src 0 dc 0",
              f"rclk clk_src clk_in {comparator.CONTROL_OHM / 20:g}", f"cclk clk_in 0 {CLOCK_CAP}",
              f"xbclk clk_in vddb 0 clk {comparator.BUFFER}"]

    lines += ["", "* mux, comparator, and the logic's inputs as loads",
              "xmux vmid zq pdn txp txn sel0 sel1 swap mode0 inp inn vdd 0 cmp_mux",
              "xcmp inp inn clk " + " ".join(f"trim{k}" for k in range(6)) + " out done vdd 0 strongarm",
              f"xlout out vddb 0 out_load {comparator.BUFFER}", f"xldone done vddb 0 done_load {comparator.BUFFER}"]
    lines += ["", ".end"]
    return "\n".join(lines) + "\n"


def trim_settle(before, after, reset=RESET):
    """Time with clk low before a strobe whose trim code changes from before to after, s."""
    if before == after:
        return reset
    return max(reset, TRIM_TAU * math.log(abs(after - before) / TRIM_RESIDUE))


def read_values(text, names):
    """Values of print lines such as 'v(out)[k] = 6.99e-01', by name, all finite."""
    found = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)}\[k\]\s*=\s*(\S+)\s*$", text, re.M)
        if not match:
            raise RuntimeError(f"ngspice printed no {name}")
        try:
            value = float(match.group(1))
        except ValueError:
            raise RuntimeError(f"{name} = {match.group(1)} is not a number") from None
        if not math.isfinite(value):
            raise RuntimeError(f"{name} = {match.group(1)} is not finite")
        found[name] = value
    return found


def judge(done_before, done, out, out_held, vdd):
    """Decision of one strobe from done and out read at its edges, True for out = 1.

    done must be low before the clk edge and high when read, and out must
    keep its side of VDD / 2 for the hold time after.
    """
    half = vdd / 2
    if done_before > half:
        raise RuntimeError("done is still high when clk rises")
    if done < half:
        raise RuntimeError("done does not rise")
    if (out > half) != (out_held > half):
        raise RuntimeError("out changes after done rises")
    return out > half


class StrobeLoop:
    """One ngspice transient of a seed's comparator that strobes on demand.

    Each decision alters the sources that change, lets them settle with clk
    low, raises clk until done rises and reads out. Strobes follow one
    another as the logic's do, so no prior strobe is needed. The run is
    stopped by conditions on time and done, never by a clock.
    """

    def __init__(self, header, netlist, folder, first, max_step=comparator.MAX_STEPS[0], name="loop", reset=RESET):
        self.folder = driver._prepare(folder)
        self.vdd = driver.read_vdd(header)
        self.first = first.check()
        self.max_step = max_step
        self.reset = reset
        self.deck = self.folder / f"{name}.sp"
        self.deck.write_text(loop_deck(header, netlist, self.vdd, self.first, max_step))
        self.log = open(self.folder / f"{name}.log", "w")
        self.current = source_levels(self.first, self.vdd)
        self.trim = self.first.trim
        self.time = 0.0
        self.decisions = 0
        self.exchanges = 0
        self.process = subprocess.Popen(["ngspice", "-p", str(self.deck)], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()
        self._send(f"set noaskquit\nsave v(clk) v(out) v(done)\nstop when time > {START:.6e}\n"
                   f"tran 1p {STOP:.6e} 0 {max_step:.3e} uic")
        self.time = START

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def _send(self, commands):
        self.exchanges += 1
        marker = f"@@loop{self.exchanges}"
        self.process.stdin.write(commands + f"\necho {marker}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.lines.get()
            if line is None:
                raise RuntimeError(f"ngspice ended in the strobe loop (see {self.log.name})")
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line)
        self.log.flush()
        text = "".join(lines)
        failed = re.search(r"^.*(\berror\b|too small|aborted|no convergence|not found|unknown).*$", text,
                           re.M | re.I)
        if failed:
            raise RuntimeError(f"strobe loop failed: {failed.group(0).strip()} (see {self.log.name})")
        return text

    def _run_until(self, time, done=False):
        """Resume to time, or until done rises when asked; the values of clk, out and done there."""
        condition = f"stop when time > {time:.6e}"
        if done:
            condition += f"\nstop when v(done) > {self.vdd / 2:.6g}"
        text = self._send(f"delete all\n{condition}\nresume\nlet k = length(time) - 1\n"
                          "print time[k]\nprint v(out)[k]\nprint v(done)[k]")
        values = read_values(text, ("time", "v(out)", "v(done)"))
        if values["time"] < self.time:
            raise RuntimeError(f"the run went back in time to {values['time']:.4e} s")
        self.time = values["time"]
        return values

    def decide(self, strobe):
        """One strobe, True for out = 1."""
        strobe = strobe.check()
        wanted = source_levels(strobe, self.vdd)
        changes = [f"alter {name} dc={value:.9g}" for name, value in wanted.items() if value != self.current[name]]
        settle = trim_settle(self.trim, strobe.trim, self.reset) if self.decisions else TRIM_SETTLE
        if changes:
            self._send("\n".join(changes))
        self.current, self.trim = wanted, strobe.trim

        before = self._run_until(self.time + settle)
        self._send(f"alter vclk dc={self.vdd:.6g}")
        edge = self.time
        seen = self._run_until(edge + FIRST_LOOK, done=True)
        looks = 1
        while seen["v(done)"] < self.vdd / 2 and looks < LOOKS:
            seen = self._run_until(self.time + LOOK, done=True)
            looks += 1
        held = self._run_until(self.time + HOLD)
        decision = judge(before["v(done)"], seen["v(done)"], seen["v(out)"], held["v(out)"], self.vdd)
        self._send("alter vclk dc=0")
        self.decisions += 1
        return decision

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("rusage traniter tranpoints trancuriters\nquit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=60)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        while not self.lines.empty():
            line = self.lines.get()
            if line is not None:
                self.log.write(line)
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.close()
