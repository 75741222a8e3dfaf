"""One bring-up of tx_ctrl on a corner's calibration model, for txmodel.bringup."""

import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import ClockCycles

import harness
from txmodel import calibration


@cocotb.test(name="bringup")
async def bringup(dut):
    request = json.loads(Path(os.environ["LOGIC_BRINGUP"]).read_text())
    replicas = harness.corner_replicas("bringup", **request["replicas"])
    comparator = calibration.Comparator(**request["comparator"])

    await harness.start(dut)
    model = harness.ModelComparator(dut, replicas, comparator).start()
    await harness.write(dut, "PRE", request["pre"])
    await harness.write(dut, "POST", request["post"])
    await harness.wait_bringup(dut)
    found = await harness.results(dut)
    registers = {"pre": await harness.read(dut, "PRE"), "post": await harness.read(dut, "POST")}
    await ClockCycles(dut.clk, 2)
    applied = {"pre": int(dut.pre.value), "post": int(dut.post.value)}
    model.stop()

    assert not model.violations, "\n".join(model.violations[:5])
    assert registers == {"pre": request["pre"], "post": request["post"]}, f"FFE registers read {registers}"
    answer = {
        "zq_pu": found["ZQ_PU"], "zq_pd": found["ZQ_PD"], "level": found["LEVEL"],
        "cmp_trim": found["CMP_TRIM"], "status": found["STATUS"], "timeout": found["TIMEOUT"],
        "pre": applied["pre"], "post": applied["post"], "strobes": model.strobes,
    }
    Path(request["answer"]).write_text(json.dumps(answer))
