"""One bring-up of tx_ctrl on the replica model, with its codes recorded every clk cycle."""

import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge

import harness
from txmodel import calibration

PORTS = ("cmp_trim", "zq_pu", "zq_pd", "level", "mode", "cmp_sel", "cmp_swap", "cmp_clk", "tx_en")
INTERNAL = ("step", "swapped")
TAIL_CYCLES = 32


async def record(dut, trace):
    """Append [cycle, values] to the trace whenever a recorded signal changes at a clk rising edge."""
    cycle = 0
    last = None
    while True:
        trace["cycles"] = cycle
        await RisingEdge(dut.clk)
        await ReadOnly()
        values = {name: getattr(dut, name).value for name in PORTS + INTERNAL}
        if all(value.is_resolvable for value in values.values()):
            now = {name: int(value) for name, value in values.items()}
            now["level"] = harness.signed6(now["level"])
            if now != last:
                trace["changes"].append([cycle, now])
                last = now
        cycle += 1


@cocotb.test(name="trace")
async def trace(dut):
    request = json.loads(Path(os.environ["LOGIC_BRINGUP"]).read_text())
    replicas = harness.corner_replicas("bringup", **request["replicas"])
    comparator = calibration.Comparator(**request["comparator"])

    await harness.start(dut)
    recorded = {"changes": [], "cycles": 0}
    recorder = cocotb.start_soon(record(dut, recorded))
    model = harness.ModelComparator(dut, replicas, comparator).start()
    await harness.write(dut, "PRE", request["pre"])
    await harness.write(dut, "POST", request["post"])
    cycles = await harness.wait_bringup(dut)
    found = await harness.results(dut)
    await ClockCycles(dut.clk, TAIL_CYCLES)
    recorder.cancel()
    model.stop()

    assert not model.violations, "\n".join(model.violations[:5])
    answer = {
        "zq_pu": found["ZQ_PU"], "zq_pd": found["ZQ_PD"], "level": found["LEVEL"],
        "cmp_trim": found["CMP_TRIM"], "status": found["STATUS"], "timeout": found["TIMEOUT"],
        "codes": {name: found[name] for name in ("PU_A", "PU_B", "PD_A", "PD_B", "LVL_A", "LVL_B")},
        "strobes": model.strobes, "bringup_cycles": cycles, **recorded,
    }
    Path(request["answer"]).write_text(json.dumps(answer))
