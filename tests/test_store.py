import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from txmodel import store

ROOT = Path(__file__).resolve().parents[1]

HEADER = """* tt
.include {models}
.option seed=1 klu
.temp 25
.param vdd=0.7
.param rfactor=1.0
"""

NETLIST = """* cells
.subckt inv a y vdd vss wire=0.15f
* sized for the load
NM1 y a vss vss nmos_rvt l=20n nfin=2
NM2 y a vdd vdd pmos_rvt l=20n nfin=2
.ends inv

.subckt top a y vdd vss
x1 a m vdd vss inv wire=0.15f
x2 m
+ y vdd vss inv
.ends top
"""

UNUSED = """
.subckt spare a y vdd vss
NM1 y a vss vss nmos_rvt l=20n nfin=1
.ends spare
"""


@pytest.fixture
def corner(tmp_path, monkeypatch):
    monkeypatch.setenv("TXMODEL_STORE", str(tmp_path / "store"))
    store.RECORDS.clear()
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    models = tmp_path / "7nm_TT.pm"
    models.write_text(".model nmos_rvt nmos level=72\n")
    header.write_text(HEADER.format(models=models))
    netlist.write_text(NETLIST)
    source = tmp_path / "work_module.py"
    source.write_text("STEP = 1\n")
    module = SimpleNamespace(__name__="work_module", __file__=str(source))
    return SimpleNamespace(header=header, netlist=netlist, source=source, module=module, folder=tmp_path,
                           models=models)


def key(corner, arguments=None):
    return store.key_of("test", corner.header, [corner.netlist], ["top"], arguments or {"code": 3},
                        [corner.module])[0]


def deck_writer(corner, cell="top", calls=None):
    def build(work):
        if calls is not None:
            calls.append(work)
        (work / "run.sp").write_text(f"* run\n.include {corner.header}\n.include {corner.netlist}\n"
                                     f"x1 in out vdd 0 {cell}\n.control\nrun\n.endc\n.end\n")
        return {"volts": [0.0, 0.35, 0.7]}
    return build


def fetch(corner, build, arguments=None):
    return store.fetch("test", build, corner.header, [corner.netlist], ["top"], arguments or {"code": 3},
                       [corner.module])


# Key

def test_key_follows_a_called_cell(corner):
    before = key(corner)
    corner.netlist.write_text(NETLIST.replace("nfin=2\nNM2", "nfin=3\nNM2"))
    assert key(corner) != before


def test_key_follows_a_header_param(corner):
    before = key(corner)
    corner.header.write_text(HEADER.format(models=corner.models).replace("vdd=0.7", "vdd=0.665"))
    assert key(corner) != before


def test_key_follows_the_model_cards(corner):
    before = key(corner)
    corner.models.write_text(".model nmos_rvt nmos level=72 nfin=2\n")
    assert key(corner) != before


def test_key_follows_the_arguments_and_the_source(corner):
    before = key(corner)
    assert key(corner, {"code": 4}) != before
    corner.source.write_text("STEP = 2\n")
    assert key(corner) != before


def test_key_ignores_comments_and_unused_cells(corner):
    before = key(corner)
    corner.header.write_text(HEADER.format(models=corner.models).replace("* tt", "* tt, second run")
                             + "* trailing note\n")
    corner.netlist.write_text(NETLIST + UNUSED)
    assert key(corner) == before


def test_a_cell_that_nothing_defines_is_refused(corner):
    corner.netlist.write_text(NETLIST.replace(".subckt inv", ".subckt buf").replace(".ends inv", ".ends buf"))
    with pytest.raises(store.StoreError, match="inv"):
        key(corner)


# Builds and reuse

def test_second_call_reuses(corner):
    calls = []
    first = fetch(corner, deck_writer(corner, calls=calls))
    second = fetch(corner, deck_writer(corner, calls=calls))
    assert first == second == {"volts": [0.0, 0.35, 0.7]}
    assert len(calls) == 1
    assert [record["action"] for record in store.RECORDS] == ["built", "reused"]
    assert store.reused_cpu_s() == 0


def test_an_entry_read_twice_counts_once(corner, monkeypatch):
    clock = iter(range(0, 1000, 10))
    monkeypatch.setattr(store, "cpu_seconds", lambda: next(clock))
    fetch(corner, deck_writer(corner))
    store.RECORDS.clear()
    fetch(corner, deck_writer(corner))
    fetch(corner, deck_writer(corner))
    fetch(corner, deck_writer(corner), {"code": 4})
    fetch(corner, deck_writer(corner), {"code": 4})
    assert [record["action"] for record in store.RECORDS] == ["reused", "reused", "built", "reused"]
    assert [record["cpu_s"] for record in store.RECORDS] == [10, 10, 10, 10]
    assert store.reused_cpu_s() == 10


def test_a_failed_build_leaves_no_entry(corner):
    def broken(work):
        deck_writer(corner)(work)
        raise RuntimeError("ngspice run failed")

    with pytest.raises(RuntimeError):
        fetch(corner, broken)
    assert not list((corner.folder / "store" / "test").glob("*.entry*"))
    calls = []
    fetch(corner, deck_writer(corner, calls=calls))
    assert len(calls) == 1


def test_a_deck_outside_the_keyed_cells_fails(corner):
    corner.netlist.write_text(NETLIST + UNUSED)
    with pytest.raises(store.StoreError, match="spare"):
        fetch(corner, deck_writer(corner, cell="spare"))
    assert not list((corner.folder / "store" / "test").glob("*.entry"))


def test_a_deck_that_includes_an_unkeyed_file_fails(corner):
    extra = corner.folder / "extra.sp"
    extra.write_text(UNUSED)

    def build(work):
        (work / "run.sp").write_text(f"* run\n.include {corner.header}\n.include {extra}\nx1 a b vdd 0 top\n.end\n")
        return 1

    with pytest.raises(store.StoreError, match="not keyed"):
        fetch(corner, build)


def test_a_truncated_entry_is_refused_and_built_again(corner):
    fetch(corner, deck_writer(corner))
    entry, = (corner.folder / "store" / "test").glob("*.entry")
    whole = entry.read_bytes()
    entry.write_bytes(whole[:-20])
    with pytest.raises(store.StoreError):
        store.read_entry(entry, "test", key(corner))
    calls = []
    assert fetch(corner, deck_writer(corner, calls=calls)) == {"volts": [0.0, 0.35, 0.7]}
    assert len(calls) == 1


def test_a_garbled_entry_is_refused(corner):
    fetch(corner, deck_writer(corner))
    entry, = (corner.folder / "store" / "test").glob("*.entry")
    whole = bytearray(entry.read_bytes())
    whole[-5] ^= 0xFF
    entry.write_bytes(bytes(whole))
    with pytest.raises(store.StoreError, match="digest"):
        store.read_entry(entry, "test", key(corner))


CONCURRENT = """
import sys, time
from pathlib import Path
from types import SimpleNamespace
sys.path.insert(0, {root!r})
from txmodel import store

folder = Path({folder!r})
module = SimpleNamespace(__name__="work_module", __file__=str(folder / "work_module.py"))

def build(work):
    with open(folder / "builds.txt", "a") as log:
        log.write("build\\n")
    time.sleep(1.0)
    (work / "run.sp").write_text(f"* run\\n.include {{folder / 'header.spice'}}\\nx1 a b vdd 0 top\\n.end\\n")
    return 42

print(store.fetch("test", build, folder / "header.spice", [folder / "cells.spice"], ["top"], {{"code": 3}}, [module]))
"""


def test_two_processes_started_together_build_once(corner):
    script = corner.folder / "fetch.py"
    script.write_text(CONCURRENT.format(root=str(ROOT), folder=str(corner.folder)))
    runs = [subprocess.Popen([sys.executable, str(script)], stdout=subprocess.PIPE, text=True) for _ in range(2)]
    outputs = [run.communicate(timeout=60)[0] for run in runs]
    assert all(run.returncode == 0 for run in runs)
    assert (corner.folder / "builds.txt").read_text() == "build\n"
    assert sorted(output.splitlines()[0].split()[1] for output in outputs) == ["built", "reused"]
    assert all(output.splitlines()[-1] == "42" for output in outputs)
