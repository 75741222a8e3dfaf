import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("cellgen", ROOT / "xschem" / "cellgen.py")
cellgen = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cellgen)


@pytest.mark.parametrize("build", [cellgen.predrv, cellgen.curbuf, cellgen.sst_leg, cellgen.leg_dec, cellgen.level_dec,
                                   cellgen.strongarm, cellgen.cmp_mux, cellgen.zq_replica])
def test_committed_sheets_are_the_drawn_ones(build):
    sheet = build()
    assert (ROOT / "xschem" / "cells" / f"{sheet.name}.sch").read_text() == sheet.schematic()
    assert (ROOT / "xschem" / "cells" / f"{sheet.name}.sym").read_text() == sheet.symbol()


def test_gates_put_the_first_input_next_to_the_output():
    sheet = cellgen.Sheet("probe", ["a", "b"], ["y"])
    sheet.nand("y", ["a", "b"])
    text = sheet.schematic()
    assert "lab=a}" in text and "lab=y_s1}" in text
    devices = [line for line in text.split("\n") if line.startswith("C {nmos_rvt.sym}")]
    assert len(devices) == 2
    assert sheet.count == {"p": 2, "n": 2, "R": 0, "C": 0}


def capped_nets(text):
    lines = text.split("\n")
    return {lines[k + 1].split("lab=")[1].rstrip("}") for k, line in enumerate(lines) if line.startswith("C {capa.sym}")}


@pytest.mark.parametrize("build", [cellgen.predrv, cellgen.curbuf, cellgen.leg_dec, cellgen.level_dec,
                                   cellgen.strongarm, cellgen.cmp_mux, cellgen.zq_replica])
def test_every_local_net_has_a_wire_load(build):
    sheet = build()
    assert set(sheet.local_nets()) <= capped_nets(sheet.schematic())


def test_a_missing_wire_load_is_seen():
    sheet = cellgen.Sheet("probe", ["a"], ["y"])
    sheet.inv("mid", "a")
    sheet.inv("y", "mid")
    sheet.wire_loads(["y"])
    assert "mid" not in capped_nets(sheet.schematic())
