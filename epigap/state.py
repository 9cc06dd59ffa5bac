"""Operating-state check shared by the benches that solve or end in a steady state."""

import os
from pathlib import Path

import numpy as np

from epigap import spice

# The vref_corners window of the specification, and the kick must be off
VREF_WINDOW = (0.95, 1.25)


def problems(vref, enable, supply_current):
    """What keeps a solution from being the running state, as a list of phrases."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = np.atleast_1d(vref)
    found = []
    if np.any(vref < VREF_WINDOW[0]) or np.any(vref > VREF_WINDOW[1]):
        found.append(f"VREF {vref.min():.4f} to {vref.max():.4f} V outside {VREF_WINDOW}")
    if np.any(np.atleast_1d(enable) > 0.3 * vdd):
        found.append("start-up kick still enabled")
    if np.any(np.atleast_1d(supply_current) < 5e-6):
        found.append("supply current under 5 uA")
    return found


def check(vref, enable, supply_current, where):
    """Refuse a solution in the replica's zero-current state or with the kick still on."""
    found = problems(vref, enable, supply_current)
    if found:
        raise SystemExit(f"{where}: not in the operating state: " + ", ".join(found))


def operating_point(where="operating point"):
    """Check the op_vref, op_enable and op_supply values that a deck printed to run.log."""
    log = (Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text()
    try:
        values = spice.read_values(log, ["op_vref", "op_enable", "op_supply"])
    except spice.SimulationError as error:
        raise SystemExit(f"{where}: {error} in run.log") from None
    check(values["op_vref"], values["op_enable"], values["op_supply"], where)
