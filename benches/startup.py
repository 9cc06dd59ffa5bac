"""Settling time and collector peak from the startup deck's ramp."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from benches import state
from epigap import measure, spice

folder = Path(os.environ["SIGNOFF_DIR"])
log = (folder / "run.log").read_text()
peaks = spice.read_values(log, ["peak_q1", "peak_q2", "peak_q3"]).values()

data = measure.read_wrdata(folder / "startup.txt")
time = data["time"]
source = data["v(sup)"]

# The clock starts when the source's own ramp reaches 2.7 V. At ss_cold that is the end of
# the ramp, since the source stops at 2.7 V and the pin, behind 10 ohm, never quite gets there.
reaching = np.nonzero(source >= 2.7 - 1e-9)[0]
if reaching.size == 0:
    raise SystemExit("the supply source never reaches 2.7 V")
index = reaching[0]
if index == 0:
    raise SystemExit("the supply source starts above 2.7 V")
start = np.interp(2.7 - 1e-9, source[index - 1:index + 1], time[index - 1:index + 1])

# Final state: last 5 us, kick off, VREF inside the vref_corners window
tail = time >= time[-1] - 5e-6
final = float(np.mean(data["v(vref)"][tail]))
state.check(data["v(vref)"][tail], data["v(xdut.xstartup.en)"][tail],
            -data["i(vsup)"][tail], "end of the ramp run")

settling = measure.settling_time(time, data["v(vref)"], start, band=0.01, final=final)
print(f"clock_start_us = {start * 1e6:.4f}")
print(f"final_vref = {final:.5f}")
print(f"settling_time = {settling * 1e6:.4f}")
print(f"collector_peak = {max(peaks):.4f}")
