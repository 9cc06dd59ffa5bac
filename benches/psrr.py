"""DC and 100 kHz supply rejection from the psrr deck's data."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from epigap import measure, state

folder = Path(os.environ["SIGNOFF_DIR"])

state.operating_point()

sweep = measure.read_wrdata(folder / "psrr_dc.txt")
inside = (sweep["v(vdd)"] >= 2.7) & (sweep["v(vdd)"] <= 3.6)
state.check(sweep["v(vref)"][inside], sweep["v(xdut.xstartup.en)"][inside],
            -sweep["i(vsup)"][inside], "DC sweep")
print(f"dc_rejection = {measure.dc_rejection(sweep['v(vdd)'], sweep['v(vref)']):.3f}")

ac = measure.read_wrdata(folder / "psrr_ac.txt", complex_names=("v(vref)",))
print(f"rejection_100k = {measure.ac_rejection(ac['frequency'], ac['v(vref)'], 1e5):.3f}")

# Beside them: the QB branch top (NB) at the ends of the supply range. I0 is not printed,
# because the drawn mirror's devices cannot be probed by name once extracted.
for end, index in [("low", 0), ("high", -1)]:
    print(f"vnb_{end} = {sweep['v(xdut.pg)'][inside][index]:.4f}")
