"""Transistor runs that several benches need at one corner, each done once through the store."""

import os
import sys

from txmodel import comparator, driver, leg_skew, replica, store

DRIVER_CELLS = ["tx_driver"]
REPLICA_CELLS = ["zq_replica"]
COMPARATOR_CELLS = ["cmp_mux", "strongarm", comparator.BUFFER]
TRANSIENT_CELLS = ["tx_driver", "mux4", driver.BUFFER]


def branches(header, netlist):
    """The driver's branch I-V curves (driver.measure_branches)."""
    return store.fetch("driver_branches", lambda work: driver.measure_branches(header, netlist, work),
                       header, [netlist, driver.DRIVER_DECK], DRIVER_CELLS, modules=[driver, sys.modules[__name__]])


def replica_curves(header, netlist):
    """zq_replica's curves at every code (replica.curves)."""
    return store.fetch("replica_curves", lambda work: replica.curves(header, netlist, work),
                       header, [netlist], REPLICA_CELLS, modules=[replica, driver, sys.modules[__name__]])


def comparator_figures(header, netlist):
    """The comparator's offset, trim and timing figures (comparator.characterise)."""
    return store.fetch("comparator", lambda work: comparator.characterise(header, netlist, work),
                       header, [netlist], COMPARATOR_CELLS, modules=[comparator, driver, sys.modules[__name__]])


def driver_figures(header, netlist, transient=True, ffe=None, zq=None):
    """driver.characterise on the shared branch curves.

    Without the transient runs nothing is simulated beyond the branch curves,
    so nothing more is stored. The corner's name comes from the environment, not from the entry, so it
    is set after the fetch.
    """
    curves = branches(header, netlist)
    if not transient:
        found = driver.characterise(header, netlist, None, transient=False, ffe=ffe, branches=curves, zq=zq)
        return found
    arguments = {"ffe": None if ffe is None else [int(code) for code in ffe],
                 "zq": None if zq is None else [int(code) for code in zq]}

    def build(work):
        return driver.characterise(header, netlist, work, transient=transient, ffe=ffe, branches=curves, zq=zq)

    found = store.fetch("driver_figures", build, header, [netlist, driver.DRIVER_DECK], TRANSIENT_CELLS,
                        arguments, modules=[driver, leg_skew, sys.modules[__name__]])
    found["corner"] = os.environ.get("SIGNOFF_CORNER", "hand")
    return found
