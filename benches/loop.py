"""Phase margins of the Q3 loop and the bias loop from the loop deck's Tian runs."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from epigap import measure, state

folder = Path(os.environ["SIGNOFF_DIR"])
state.operating_point()

failed = []
for loop, node, probe in [("core", "v(b)", "i(vcore)"), ("bias", "v(pd)", "i(vbias)")]:
    names = (node, probe)
    voltage_run = measure.read_wrdata(folder / f"loop_{loop}_v.txt", complex_names=names)
    current_run = measure.read_wrdata(folder / f"loop_{loop}_i.txt", complex_names=names)
    gain = measure.tian_loop_gain(voltage_run[node], voltage_run[probe],
                                  current_run[node], current_run[probe])
    frequency = voltage_run["frequency"]
    print(f"{loop}_dc_gain_db = {20 * np.log10(abs(gain[0])):.3f}")

    # A loop that never reaches 0 dB is a dead or broken circuit here, so no margin is printed
    try:
        margin, crossing = measure.phase_margin(frequency, gain)
    except measure.NoCrossing as error:
        print(f"{loop}: no unity crossing, peak loop gain {error.peak_gain_db:.2f} dB")
        failed.append(loop)
        continue
    print(f"{loop}_phase_margin = {margin:.3f}")
    print(f"{loop}_crossing_hz = {crossing:.4g}")

if failed:
    raise SystemExit(f"no unity crossing in the {' and '.join(failed)} loop")
