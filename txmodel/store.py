"""Transistor runs done once a corner and kept under build/store, keyed by everything they depend on."""

import contextlib
import fcntl
import functools
import hashlib
import json
import os
import pickle
import re
import resource
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FORMAT = "txmodel-store 1"

# What this process built or reused, in order
RECORDS = []


class StoreError(ValueError):
    pass


def root():
    return Path(os.environ.get("TXMODEL_STORE", ROOT / "build" / "store")).resolve()


# Netlist reading

def logical_lines(text):
    """Lines of a SPICE file with continuations joined, comment and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StoreError(f"continuation line {raw!r} with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instance_cell(line):
    """Subcircuit that an x line instantiates: the last word before the parameters."""
    words = line.split()
    nodes = []
    for word in words[1:]:
        if "=" in word or word.lower() == "params:":
            break
        nodes.append(word)
    if not nodes:
        raise StoreError(f"instance line {line!r} names no subcircuit")
    return nodes[-1].lower()


def subcircuits(lines, where):
    """{name: (text, called cells)} of every .subckt block, and the lines outside them."""
    found = {}
    outside = []
    name = None
    for line in lines:
        word = line.split()[0].lower()
        if word == ".subckt":
            if name is not None:
                raise StoreError(f"{where}: .subckt {line.split()[1]} opens inside {name}")
            name = line.split()[1].lower()
            body, calls = [line], set()
        elif word == ".ends":
            if name is None:
                raise StoreError(f"{where}: .ends outside a .subckt")
            body.append(".ends")
            if name in found:
                raise StoreError(f"{where}: subcircuit {name} is defined twice")
            found[name] = ("\n".join(body), calls)
            name = None
        elif name is not None:
            body.append(line)
            if word.startswith("x"):
                calls.add(instance_cell(line))
        else:
            outside.append(line)
    if name is not None:
        raise StoreError(f"{where}: subcircuit {name} has no .ends")
    return found, outside


def library(paths):
    """Subcircuits of the netlist and of the hand-written levels, by lower-case name."""
    found = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise StoreError(f"no netlist at {path}")
        cells, _ = subcircuits(logical_lines(path.read_text(errors="replace")), path)
        for name, cell in cells.items():
            if name in found and found[name][0] != cell[0]:
                raise StoreError(f"subcircuit {name} differs between two of {[str(p) for p in paths]}")
            found[name] = cell
    return found


def closure(cells, roots):
    """Texts of the root cells and of everything they call, by name."""
    wanted = [root.lower() for root in roots]
    texts = {}
    while wanted:
        name = wanted.pop()
        if name in texts:
            continue
        if name not in cells:
            raise StoreError(f"subcircuit {name} is defined in none of the keyed netlists")
        texts[name], calls = cells[name]
        wanted += sorted(calls)
    return texts


def header_lines(header):
    """The corner header without its comment lines: models, .temp, .option and .param lines."""
    path = Path(header)
    if not path.is_file():
        raise StoreError(f"no header at {path}")
    lines = logical_lines(path.read_text(errors="replace"))
    if not lines:
        raise StoreError(f"header {path} holds nothing but comments")
    return lines


def included_digests(lines):
    """Digests of the files that the header includes, such as the model cards."""
    digests = {}
    for line in lines:
        words = line.split()
        if words[0].lower() in (".include", ".inc", ".lib"):
            path = Path(words[1].strip("'\""))
            if not path.is_file():
                raise StoreError(f"the header includes {path}, which is not there")
            digests[str(path)] = hashlib.sha256(path.read_bytes()).hexdigest()
    return digests


@functools.cache
def simulator_version():
    """ngspice's version line. A stored run from another build of the simulator is not reused."""
    try:
        found = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise StoreError(f"ngspice does not tell its version: {error}") from None
    version = re.search(r"ngspice-\S+", found.stdout)
    if not version:
        raise StoreError(f"ngspice -v printed no version: {found.stdout.strip()[:200]!r}")
    return version.group(0)


def source_digests(modules):
    # Every module of the package counts, because the work calls helpers that it does not name
    digests = {f"txmodel.{path.stem}": hashlib.sha256(path.read_bytes()).hexdigest()
               for path in sorted(Path(__file__).parent.glob("*.py"))}
    for module in modules:
        path = Path(module.__file__)
        digests[module.__name__] = hashlib.sha256(path.read_bytes()).hexdigest()
    return digests


def key_of(name, header, netlists, roots, arguments, modules):
    """SHA-256 of the work's name, header, cell closure, arguments and source."""
    lines = header_lines(header)
    content = {
        "format": FORMAT,
        "name": name,
        "header": lines,
        "included": included_digests(lines),
        "simulator": simulator_version(),
        "cells": closure(library(netlists), roots),
        "arguments": arguments,
        "source": source_digests(modules),
    }
    text = json.dumps(content, sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest(), content["cells"]


# Deck check

def check_decks(folder, allowed_cells, allowed_includes):
    """Refuse a deck that includes a file or instantiates a cell outside the key."""
    allowed_includes = {Path(path).resolve() for path in allowed_includes}
    decks = sorted(Path(folder).rglob("*.sp"))
    if not decks:
        raise StoreError(f"the work wrote no deck in {folder}")
    for deck in decks:
        lines = []
        control = False
        for line in logical_lines(deck.read_text(errors="replace")):
            word = line.split()[0].lower()
            if word == ".control":
                control = True
            elif word == ".endc":
                control = False
            elif not control:
                lines.append(line)
        local, outside = subcircuits(lines, deck)
        instances = {instance_cell(line) for line in outside if line.split()[0].lower().startswith("x")}
        for _, calls in local.values():
            instances |= calls
        stray = sorted(instances - set(allowed_cells) - set(local))
        if stray:
            raise StoreError(f"{deck} instantiates {stray}, outside the keyed cells")
        for line in outside:
            words = line.split()
            if words[0].lower() in (".include", ".inc", ".lib"):
                included = Path(words[1].strip("'\"")).resolve()
                if included not in allowed_includes:
                    raise StoreError(f"{deck} includes {included}, which is not keyed")


# Entries

def write_entry(path, name, key, cpu_s, result):
    payload = pickle.dumps({"name": name, "key": key, "cpu_s": cpu_s, "result": result},
                           protocol=pickle.HIGHEST_PROTOCOL)
    digest = hashlib.sha256(payload).hexdigest()
    part = path.with_name(path.name + ".part")
    with open(part, "wb") as handle:
        handle.write(f"{FORMAT} {digest} {len(payload)}\n".encode())
        handle.write(payload)
        handle.flush()
        os.fsync(handle.fileno())
    part.replace(path)


def read_entry(path, name, key):
    """(result, cpu_s) of an entry, refused unless whole and of this work and key."""
    data = Path(path).read_bytes()
    first, _, payload = data.partition(b"\n")
    words = first.decode(errors="replace").rsplit(" ", 2)
    if len(words) != 3 or words[0] != FORMAT or not words[2].isdigit():
        raise StoreError(f"{path} does not start with a {FORMAT} line")
    if len(payload) != int(words[2]):
        raise StoreError(f"{path} holds {len(payload)} bytes of {words[2]}")
    if hashlib.sha256(payload).hexdigest() != words[1]:
        raise StoreError(f"{path} does not match its digest")
    stored = pickle.loads(payload)
    if stored.get("name") != name or stored.get("key") != key:
        raise StoreError(f"{path} holds {stored.get('name')} {stored.get('key')}, not {name} {key}")
    return stored["result"], float(stored["cpu_s"])


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


@contextlib.contextmanager
def locked(path):
    with open(path, "a") as handle:
        fcntl.flock(handle.fileno(), fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(handle.fileno(), fcntl.LOCK_UN)


def _note(action, name, key, cpu_s, path):
    RECORDS.append({"action": action, "name": name, "key": key, "cpu_s": cpu_s})
    print(f"store: {action} {name}, key {key[:16]}, {cpu_s:.1f} CPU s at its build ({path})", flush=True)


def _reuse(path, name, key):
    try:
        result, cpu_s = read_entry(path, name, key)
    except FileNotFoundError:
        return None
    except (StoreError, pickle.UnpicklingError, EOFError, AttributeError, ImportError, KeyError,
            TypeError, ValueError) as error:
        print(f"store: refused {path}: {error}", flush=True)
        return None
    return result, cpu_s


def fetch(name, build, header, netlists, roots, arguments=None, modules=()):
    """Result of build(folder) for this key, built here or read from the store.

    netlists are every file whose subcircuits the work's decks may use, the
    corner's netlist first. roots are the cells that the decks instantiate.
    The build runs in a fresh folder of the store, and every deck it writes
    is checked against the keyed cells and files before its result is kept.
    """
    arguments = arguments or {}
    key, cells = key_of(name, header, netlists, roots, arguments, modules)
    folder = root() / name
    folder.mkdir(parents=True, exist_ok=True)
    entry = folder / f"{key}.entry"

    found = _reuse(entry, name, key)
    if found:
        _note("reused", name, key, found[1], entry)
        return found[0]

    with locked(folder / f"{key}.lock"):
        found = _reuse(entry, name, key)
        if found:
            _note("reused", name, key, found[1], entry)
            return found[0]

        work = folder / key
        if work.exists():
            shutil.rmtree(work)
        work.mkdir()
        started = cpu_seconds()
        result = build(work)
        check_decks(work, cells, [header, *netlists])
        cpu_s = cpu_seconds() - started
        write_entry(entry, name, key, cpu_s, result)
    _note("built", name, key, cpu_s, entry)
    return result


def reused_cpu_s():
    """CPU of the builds that this process read instead of running, as their entries give it.

    An entry read twice counts once, and one that this process built counts
    in its own CPU time instead.
    """
    built = {(record["name"], record["key"]) for record in RECORDS if record["action"] == "built"}
    reused = {(record["name"], record["key"]): record["cpu_s"] for record in RECORDS
              if record["action"] == "reused"}
    return sum(cpu_s for run, cpu_s in reused.items() if run not in built)
