"""tx_ctrl testbench: bring-up around the calibration model, registers and the data word."""

import math
import random

import cocotb
import numpy as np
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer

import cases
import harness
from harness import ADDR, read, write
from txmodel import calibration, prbs

ZQ_RESET, LEVEL_RESET, TRIM_RESET = 64, 0, 32
RANGES = {"zq_pu": (0, 127), "zq_pd": (0, 127), "level": (-31, 31), "cmp_trim": (0, 63)}
FAILED_BIT = {"cmp_trim": harness.STATUS_TRIM_FAILED, "zq_pu": harness.STATUS_PU_FAILED,
              "zq_pd": harness.STATUS_PD_FAILED, "level": harness.STATUS_LEVEL_FAILED}
REGISTER = {"zq_pu": "ZQ_PU", "zq_pd": "ZQ_PD", "level": "LEVEL", "cmp_trim": "CMP_TRIM"}


# Bring-up around the model

async def bringup(dut, case, comparator_settings=None, overrides=None):
    replicas = harness.corner_replicas(case["corner"], **case["replicas"])
    comparator = harness.corner_comparator(case["corner"], **(comparator_settings or case["comparator"]))
    model = harness.ModelComparator(dut, replicas, comparator).start()
    try:
        for name, value in (overrides or {}).items():
            await write(dut, name, value)
        cycles = await harness.wait_bringup(dut)
        found = await harness.results(dut)
    finally:
        model.stop()
    dut._log.info("%s: %d cycles, %d strobes, %s", case["name"], cycles, model.strobes,
                  {key: value for key, value in found.items() if key != "ports"})
    return found, model, replicas, comparator


def searched(found):
    """Codes of steps 2 to 4 as their searches gave them, whatever an override applies."""
    view = dict(found)
    view["ZQ_PU"] = (found["PU_A"] + found["PU_B"] + 1) // 2
    view["ZQ_PD"] = (found["PD_A"] + found["PD_B"] + 1) // 2
    view["LEVEL"] = (found["LVL_A"] + found["LVL_B"] + 65) // 2 - 32
    return view


def expected(zq_pu, zq_pd, replicas, comparator):
    """Model crossings at the codes that the earlier steps applied, and the
    tolerance of each: one code of quantisation and three sigma of the
    comparator's noise, in codes."""
    codes = calibration.expected_codes(replicas, zq_pu, zq_pd)
    steps = dict(codes.pop("step_v"), cmp_trim=comparator.trim_step)
    codes["cmp_trim"] = calibration.TRIM_MID - comparator.offset / comparator.trim_step
    # A node that no code moves (the zq pin open) has no step and clips, so its tolerance is unused
    tolerance = {name: 1.0 + 3 * comparator.noise / step if step > 0 else math.inf for name, step in steps.items()}
    return codes, tolerance


def step_problems(found, name, crossing, tolerance, clip=None, near=True):
    """A code whose crossing lies past an end of its range must clip there with
    its failed bit set. Otherwise, when near is set, it must lie within the
    tolerance of the model's crossing, and its failed bit must be clear unless
    the crossing is within a code of an end."""
    low, high = RANGES[name]
    code = found[REGISTER[name]]
    failed = bool(found["STATUS"] & FAILED_BIT[name])
    problems = []
    side = "low" if crossing < low else "high" if crossing > high else None
    if side != clip:
        problems.append(f"{name}: the model puts the crossing at {crossing:.2f}, "
                        f"so the case does not clip as intended ({clip})")
    if side is not None:
        end = low if side == "low" else high
        if code != end or not failed:
            problems.append(f"{name}: crossing past the {side} end, found {code} with failed = {failed}")
        if name == "level" and not found["STATUS"] & harness.STATUS_LEVEL_CLAMPED:
            problems.append("level: clipped without the clamp flag")
        return problems
    if near and abs(code - crossing) > tolerance:
        problems.append(f"{name}: found {code}, the model's crossing is {crossing:.2f} (tolerance {tolerance:.2f})")
    if failed and low + 1 <= crossing <= high - 1:
        problems.append(f"{name}: failed bit set for a crossing at {crossing:.2f}")
    return problems


def common_problems(found, model):
    problems = list(model.violations[:5])
    ports = found["ports"]
    for name, register in REGISTER.items():
        if ports[name] != found[register]:
            problems.append(f"{register} reads {found[register]} while the port applies {ports[name]}")
    if ports["tx_en"] != 1 or ports["mode"] != 0:
        problems.append(f"after bring-up tx_en = {ports['tx_en']} and mode = {ports['mode']:02b}")
    if not found["STATUS"] & harness.STATUS_DONE or found["STATUS"] & harness.STATUS_BUSY:
        problems.append(f"STATUS {found['STATUS']:#04x} is not done and idle")
    return problems


def calibrated_problems(found, codes, tolerance, case, near=True):
    problems = []
    if found["TIMEOUT"]:
        problems.append(f"TIMEOUT {found['TIMEOUT']:#04x} with a comparator that decides")
    for name in ("cmp_trim", "zq_pu", "zq_pd", "level"):
        problems += step_problems(found, name, codes[name], tolerance[name], case["clips"].get(name),
                                  near or name == "cmp_trim")
    return problems


def timeout_problems(found):
    problems = []
    if found["TIMEOUT"] != 0x0F:
        problems.append(f"TIMEOUT reads {found['TIMEOUT']:#04x}, every step should have timed out")
    resets = {"zq_pu": ZQ_RESET, "zq_pd": ZQ_RESET, "level": LEVEL_RESET, "cmp_trim": TRIM_RESET}
    for name, value in resets.items():
        if found[REGISTER[name]] != value:
            problems.append(f"{name} is {found[REGISTER[name]]}, not its reset code {value}")
    if found["STATUS"] & 0x3E:
        problems.append(f"STATUS {found['STATUS']:#04x} flags a failure where no decision came")
    return problems


def stuck_problems(found):
    """R5 with a comparator that decides but always the same way: every step
    fails, the straight and swapped searches end at opposite ends, and the
    applied code is their clamped mean, not a reset code kept."""
    problems = []
    if found["TIMEOUT"]:
        problems.append(f"TIMEOUT {found['TIMEOUT']:#04x} with a comparator that decides")
    for name, bit in FAILED_BIT.items():
        if not found["STATUS"] & bit:
            problems.append(f"{name}: failed bit clear with a stuck comparator")
    low, high = RANGES["cmp_trim"]
    if found["CMP_TRIM"] not in (low, high):
        problems.append(f"cmp_trim: {found['CMP_TRIM']} is not at an end of its range")
    view = searched(found)
    for name, (first, second) in {"zq_pu": ("PU_A", "PU_B"), "zq_pd": ("PD_A", "PD_B"),
                                  "level": ("LVL_A", "LVL_B")}.items():
        if sorted((found[first], found[second])) != list(RANGES[name]):
            problems.append(f"{name}: straight {found[first]} and swapped {found[second]} are not the two ends")
        if found[REGISTER[name]] != view[REGISTER[name]]:
            problems.append(f"{name}: applies {found[REGISTER[name]]}, not the mean {view[REGISTER[name]]}")
    return problems


def check(problems):
    assert not problems, "\n".join(problems)


def make_calibration_test(case):
    async def run(dut):
        await harness.start(dut)
        found, model, replicas, comparator = await bringup(dut, case)
        problems = common_problems(found, model)
        if case["check"] == "timeout":
            check(problems + timeout_problems(found))
            return
        if case["check"] == "stuck":
            check(problems + stuck_problems(found))
            return
        codes, tolerance = expected(found["ZQ_PU"], found["ZQ_PD"], replicas, comparator)
        if case["check"] == "calibrated":
            check(problems + calibrated_problems(found, codes, tolerance, case))
            return

        # R1: the same part again with an offset-free comparator. Its pull-down
        # and level steps run at the codes that the offset run applied, so
        # every step sees the same inputs in both runs.
        problems += calibrated_problems(found, codes, tolerance, case, near=False)
        await harness.reset(dut)
        free = dict(case["comparator"], offset=0.0)
        overrides = {"ZQ_PU_OVR": found["ZQ_PU"], "ZQ_PD_OVR": found["ZQ_PD"], "OVERRIDE": 0x03}
        applied, model, _, comparator = await bringup(dut, case, free, overrides)
        reference = searched(applied)
        codes, tolerance = expected(found["ZQ_PU"], found["ZQ_PD"], replicas, comparator)
        problems += [f"offset-free run: {problem}" for problem in
                     common_problems(applied, model) + calibrated_problems(reference, codes, tolerance, case)]
        for name in ("zq_pu", "zq_pd", "level"):
            if abs(found[REGISTER[name]] - reference[REGISTER[name]]) > 1:
                problems.append(f"{name}: {found[REGISTER[name]]} with the offset, "
                                f"{reference[REGISTER[name]]} without")
        check(problems)
    return run


for number, case in enumerate(cases.CALIBRATION):
    globals()[f"calibration_{number:02d}"] = cocotb.test(name=case["name"])(make_calibration_test(case))


HEALTHY = cases.CALIBRATION[0]


async def start_healthy(dut):
    await harness.start(dut)
    replicas = harness.corner_replicas(HEALTHY["corner"])
    comparator = harness.corner_comparator(HEALTHY["corner"], **HEALTHY["comparator"])
    model = harness.ModelComparator(dut, replicas, comparator).start()
    return model


# Reset and registers

@cocotb.test(name="reset_codes")
async def reset_codes(dut):
    model = await start_healthy(dut)
    await harness.wait_bringup(dut)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 0
    await ClockCycles(dut.clk, 3)
    await ReadOnly()
    wanted = {"tx_en": 0, "pre": 0, "post": 0, "zq_pu": ZQ_RESET, "zq_pd": ZQ_RESET, "level": LEVEL_RESET,
              "cmp_trim": TRIM_RESET}
    held = {name: getattr(dut, name).value for name in wanted}
    problems = [f"{name} = {held[name]} in reset, not {value}" for name, value in wanted.items()
                if not held[name].is_resolvable or int(held[name]) != value]
    await harness.release(dut)
    await ClockCycles(dut.clk, 8)
    if not await read(dut, "STATUS") & harness.STATUS_BUSY:
        problems.append("bring-up is not busy after reset release")
    model.stop()
    check(problems)


RESET_VALUES = {"CTRL": 0x02, "PRE": 0x00, "POST": 0x00, "OVERRIDE": 0x00,
                "ZQ_PU_OVR": 0x40, "ZQ_PD_OVR": 0x40, "LEVEL_OVR": 0x00, "TRIM_OVR": 0x20}
WIDTH = {"CTRL": 0x06, "PRE": 0x07, "POST": 0x3F, "OVERRIDE": 0x0F,
         "ZQ_PU_OVR": 0x7F, "ZQ_PD_OVR": 0x7F, "LEVEL_OVR": 0x3F, "TRIM_OVR": 0x3F}
READ_ONLY = ["STATUS", "TIMEOUT", "ZQ_PU", "ZQ_PD", "LEVEL", "CMP_TRIM", "STATE",
             "PU_A", "PU_B", "PD_A", "PD_B", "LVL_A", "LVL_B"]


@cocotb.test(name="register_reset_values")
async def register_reset_values(dut):
    model = await start_healthy(dut)
    problems = []
    for name, value in RESET_VALUES.items():
        found = await read(dut, name)
        if found != value:
            problems.append(f"{name} reads {found:#04x} after reset, not {value:#04x}")
    model.stop()
    check(problems)


@cocotb.test(name="register_read_write")
async def register_read_write(dut):
    model = await start_healthy(dut)
    await harness.wait_bringup(dut)
    problems = []
    for name, mask in WIDTH.items():
        if name == "CTRL":
            values = [0x00, 0x02, 0x04, 0x06, 0xF9, 0xFF]
        else:
            values = list(range(mask + 1)) + [0xFF, 0x80 | (0x55 & mask)]
        for value in values:
            await write(dut, name, value)
            found = await read(dut, name)
            if found != value & mask:
                problems.append(f"{name}: wrote {value:#04x}, read {found:#04x}, expected {value & mask:#04x}")
    model.stop()
    check(problems[:20])


@cocotb.test(name="register_read_only")
async def register_read_only(dut):
    model = await start_healthy(dut)
    await harness.wait_bringup(dut)
    problems = []
    for name in READ_ONLY:
        before = await read(dut, name)
        for value in (0xFF, 0x00, (~before) & 0xFF):
            await write(dut, name, value)
            found = await read(dut, name)
            if found != before:
                problems.append(f"{name}: read {before:#04x}, wrote {value:#04x}, then read {found:#04x}")
    status = await read(dut, "STATUS")
    if not status & harness.STATUS_DONE:
        problems.append(f"a write to a read-only register disturbed bring-up (STATUS {status:#04x})")
    model.stop()
    check(problems)


@cocotb.test(name="register_read_latency")
async def register_read_latency(dut):
    model = await start_healthy(dut)
    await harness.wait_bringup(dut)
    stored = {"ZQ_PU_OVR": 0x11, "ZQ_PD_OVR": 0x22, "LEVEL_OVR": 0x33, "TRIM_OVR": 0x0C, "PRE": 0x05, "POST": 0x2A}
    for name, value in stored.items():
        await write(dut, name, value)

    # A new address just after each rising edge: mid-cycle reg_rdata still holds
    # the value at the address before, and after the next edge the new one.
    source = random.Random(3)
    sequence = [source.choice(list(stored))]
    while len(sequence) < 40:
        sequence.append(source.choice([name for name in stored if name != sequence[-1]]))
    problems = []
    previous = None
    for cycle, name in enumerate(sequence):
        await RisingEdge(dut.clk)
        await Timer(200, unit="ps")
        dut.reg_addr.value = ADDR[name]
        await FallingEdge(dut.clk)
        await ReadOnly()
        middle = int(dut.reg_rdata.value)
        if previous is not None and middle != stored[previous]:
            problems.append(f"cycle {cycle}: mid-cycle reg_rdata {middle:#04x} already left {previous}")
        await RisingEdge(dut.clk)
        await ReadOnly()
        after = int(dut.reg_rdata.value)
        if after != stored[name]:
            problems.append(f"cycle {cycle}: after the edge {name} reads {after:#04x}, not {stored[name]:#04x}")
        previous = name
    model.stop()
    check(problems[:10])


@cocotb.test(name="ffe_code_clamp")
async def ffe_code_clamp(dut):
    model = await start_healthy(dut)
    problems = []
    for value in range(8):
        await write(dut, "PRE", value)
        await ClockCycles(dut.clk, 2)
        applied = int(dut.pre.value)
        if applied != min(value, 6):
            problems.append(f"PRE {value} is applied as {applied}")
    for value in range(64):
        await write(dut, "POST", value)
        await ClockCycles(dut.clk, 2)
        applied = int(dut.post.value)
        if applied != min(value, 47):
            problems.append(f"POST {value} is applied as {applied}")
    model.stop()
    check(problems)


@cocotb.test(name="code_overrides")
async def code_overrides(dut):
    model = await start_healthy(dut)
    await harness.wait_bringup(dut)
    calibrated = await harness.results(dut)
    problems = []
    for pull_up, pull_down, level, trim in ((10, 100, -5, 50), (127, 0, 31, 0), (0, 127, -32, 63)):
        await write(dut, "ZQ_PU_OVR", pull_up)
        await write(dut, "ZQ_PD_OVR", pull_down)
        await write(dut, "LEVEL_OVR", level & 0x3F)
        await write(dut, "TRIM_OVR", trim)
        await write(dut, "OVERRIDE", 0x0F)
        await ClockCycles(dut.clk, 2)
        found = await harness.results(dut)
        # Level -32 has no legs, so it is applied as -31.
        wanted = {"zq_pu": pull_up, "zq_pd": pull_down, "level": max(level, -31), "cmp_trim": trim}
        for name, value in wanted.items():
            if found["ports"][name] != value or found[REGISTER[name]] != value:
                problems.append(f"override {name} = {value}: port {found['ports'][name]}, "
                                f"register {found[REGISTER[name]]}")
    await write(dut, "OVERRIDE", 0x00)
    await ClockCycles(dut.clk, 2)
    back = await harness.results(dut)
    for name, register in REGISTER.items():
        if back["ports"][name] != calibrated["ports"][name]:
            problems.append(f"{name} does not return to {calibrated['ports'][name]} when the override is cleared")
    model.stop()
    check(problems)


@cocotb.test(name="restart")
async def restart(dut):
    model = await start_healthy(dut)
    await harness.wait_bringup(dut)
    first = await harness.results(dut)
    await write(dut, "CTRL", 0x03)
    await ClockCycles(dut.clk, 4)
    problems = []
    status = await read(dut, "STATUS")
    if not status & harness.STATUS_BUSY or int(dut.tx_en.value):
        problems.append(f"after a restart STATUS reads {status:#04x} and tx_en is {dut.tx_en.value}")
    if await read(dut, "CTRL") != 0x02:
        problems.append("CTRL does not read restart as 0")
    await harness.wait_bringup(dut)
    second = await harness.results(dut)
    for name, register in REGISTER.items():
        if abs(second[register] - first[register]) > 1:
            problems.append(f"{name}: {first[register]} first, {second[register]} after the restart")
    if second["STATUS"] != first["STATUS"]:
        problems.append(f"STATUS {first['STATUS']:#04x} first, {second['STATUS']:#04x} after the restart")
    problems += model.violations[:5]
    model.stop()
    check(problems)


# Searched ports

STEP_TRIM, STEP_PULL_UP, STEP_PULL_DOWN, STEP_LEVEL = 1, 2, 3, 4
FIRST_TRIAL = {STEP_TRIM: ("cmp_trim", TRIM_RESET), STEP_PULL_UP: ("zq_pu", 64),
               STEP_PULL_DOWN: ("zq_pd", 64), STEP_LEVEL: ("level", 0)}


async def watch_launches(dut, cycles):
    """(step, value of the step's port on the next edge) for every search launched within cycles."""
    seen = []
    pending = None
    for _ in range(cycles):
        await RisingEdge(dut.clk)
        await ReadOnly()
        if pending is not None:
            name = FIRST_TRIAL[pending][0]
            value = getattr(dut, name).value
            seen.append((pending, harness.signed6(value) if name == "level" else int(value)))
            pending = None
        if int(dut.launch.value):
            pending = int(dut.step.value)
        if int(dut.tx_en.value):
            break
    return seen


@cocotb.test(name="search_first_trial")
async def search_first_trial(dut):
    """The searched port goes straight from its applied code to the search's first trial."""
    model = await start_healthy(dut)
    seen = await watch_launches(dut, harness.BRINGUP_CYCLES)
    model.stop()
    problems = [f"step {step}: {FIRST_TRIAL[step][0]} shows {value} on the launch, not {FIRST_TRIAL[step][1]}"
                for step, value in seen if value != FIRST_TRIAL[step][1]]
    launched = [step for step, _ in seen]
    if launched != [STEP_TRIM, STEP_PULL_UP, STEP_PULL_UP, STEP_PULL_DOWN, STEP_PULL_DOWN, STEP_LEVEL, STEP_LEVEL]:
        problems.append(f"searches launched in steps {launched}")
    check(problems)


STEP_TIMEOUT = 4096
TIMEOUT_DEPTH = 200


@cocotb.test(name="step_timeout")
async def step_timeout(dut):
    """No comparator that answers within 16 cycles can keep a step for 4096
    cycles, so the step counter is set close to its end in the middle of the
    pull-up step. The step must end there with its timeout bit, keep the reset
    code, and hand over to the pull-down step, which calibrates as usual."""
    model = await start_healthy(dut)
    while int(dut.step.value) != STEP_PULL_UP:
        await RisingEdge(dut.clk)
    await ClockCycles(dut.clk, TIMEOUT_DEPTH)
    problems = []
    if int(dut.step.value) != STEP_PULL_UP or int(dut.step_cycles.value) >= STEP_TIMEOUT - 8:
        problems.append(f"step {int(dut.step.value)} with {int(dut.step_cycles.value)} cycles before the jump")
    await FallingEdge(dut.clk)
    dut.step_cycles.value = STEP_TIMEOUT - 4
    last = None
    for _ in range(6):
        await RisingEdge(dut.clk)
        await ReadOnly()
        if int(dut.step.value) != STEP_PULL_UP:
            break
        last = int(dut.step_cycles.value)
    if int(dut.step.value) != STEP_PULL_DOWN:
        problems.append(f"step {int(dut.step.value)} six cycles after the jump, not the pull-down step")
    # the step must end on the edge after its counter reads STEP_TIMEOUT - 1, not a cycle early or late
    if last != STEP_TIMEOUT - 1:
        problems.append(f"the pull-up step ended with its counter at {last}, not {STEP_TIMEOUT - 1}")
    await harness.wait_bringup(dut)
    found = await harness.results(dut)
    model.stop()
    if found["TIMEOUT"] != 0x02:
        problems.append(f"TIMEOUT reads {found['TIMEOUT']:#04x}, not the pull-up step's bit alone")
    if found["ZQ_PU"] != ZQ_RESET:
        problems.append(f"zq_pu is {found['ZQ_PU']}, not its reset code {ZQ_RESET}")
    if found["STATUS"] & (harness.STATUS_PU_FAILED | harness.STATUS_PD_FAILED):
        problems.append(f"STATUS {found['STATUS']:#04x} flags a failed search")
    replicas = harness.corner_replicas(HEALTHY["corner"])
    comparator = harness.corner_comparator(HEALTHY["corner"], **HEALTHY["comparator"])
    codes, tolerance = expected(found["ZQ_PU"], found["ZQ_PD"], replicas, comparator)
    problems += step_problems(found, "zq_pd", codes["zq_pd"], tolerance["zq_pd"])
    check(problems + model.violations[:5])


# Data word

async def capture_words(dut, count):
    words = []
    for _ in range(count):
        await RisingEdge(dut.clk)
        await ReadOnly()
        words.append(int(dut.d32.value))
    return words


def word_bits(words):
    return np.array([(word >> k) & 1 for word in words for k in range(32)], dtype=np.uint8)


def sequence_errors(stream, reference):
    """Errors of a captured stream against a PRBS, phase fixed on its first 32 bits."""
    window = np.zeros(reference.size - 31, dtype=np.uint64)
    for k in range(32):
        window |= reference[k:k + window.size].astype(np.uint64) << np.uint64(k)
    first = np.uint64(sum(int(bit) << k for k, bit in enumerate(stream[:32])))
    matches = np.flatnonzero(window == first)
    if matches.size == 0:
        return None, stream.size
    phase = int(matches[0])
    if phase + stream.size > reference.size:
        return phase, stream.size
    return phase, int(np.count_nonzero(reference[phase:phase + stream.size] != stream))


async def prbs_test(dut, control, generator, length, count):
    model = await start_healthy(dut)
    await harness.wait_bringup(dut)
    await write(dut, "CTRL", control)
    await ClockCycles(dut.clk, 4)
    words = await capture_words(dut, count)
    model.stop()
    stream = word_bits(words)
    phase, errors = sequence_errors(stream, generator(length))
    dut._log.info("phase %s, %d bits, %d errors", phase, stream.size, errors)
    assert phase is not None, "the first word is not a piece of the sequence"
    assert errors == 0, f"{errors} of {stream.size} bits differ from the sequence at phase {phase}"


@cocotb.test(name="prbs7_words")
async def prbs7_words(dut):
    await prbs_test(dut, 0x02, prbs.prbs7, 127 + 64 * 32, 64)


@cocotb.test(name="prbs31_words")
async def prbs31_words(dut):
    await prbs_test(dut, 0x06, prbs.prbs31, 1 << 20, 256)


@cocotb.test(name="user_words")
async def user_words(dut):
    model = await start_healthy(dut)
    await harness.wait_bringup(dut)
    await write(dut, "CTRL", 0x00)
    source = random.Random(11)
    sent, seen = [], []
    for _ in range(80):
        await FallingEdge(dut.clk)
        word = source.getrandbits(32)
        dut.tx_data.value = word
        sent.append(word)
        await RisingEdge(dut.clk)
        await ReadOnly()
        seen.append(int(dut.d32.value))
    model.stop()

    # Latency fixed on the first eight words, then every later word compared
    latency = next((lag for lag in range(5) if seen[lag:lag + 8] == sent[:8]), None)
    assert latency is not None, "no latency of 0 to 4 cycles brings tx_data to d32"
    errors = sum(a != b for a, b in zip(seen[latency:], sent))
    assert errors == 0, f"{errors} words differ at latency {latency}"
