"""Share of the rppd resistors in the output noise, from the noise deck's device list."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import state

folder = Path(os.environ["SIGNOFF_DIR"])
state.operating_point()

total = None
resistor_power = 0.0
resistors = 0
for line in (folder / "noise_parts.txt").read_text().splitlines():
    match = re.match(r"^(\S+) = ([-+0-9.eE]+)$", line.strip())
    if not match:
        continue
    name, value = match.group(1), float(match.group(2))
    if name == "onoise_spectrum":
        total = value
    # An rppd instance's own total is its r3_cmc device, named ...xr.nr1
    elif re.fullmatch(r"onoise_n\..*\.xr\.nr1", name):
        resistor_power += value ** 2
        resistors += 1

if total is None or resistors == 0:
    raise SystemExit("noise device list has no total or no rppd entries")
if resistor_power <= 0:
    raise SystemExit(f"the {resistors} rppd resistors show no noise")
print(f"rppd_count = {resistors}")
print(f"rppd_noise_1k = {resistor_power ** 0.5 * 1e9:.3f}")
print(f"rppd_power_share = {resistor_power / total ** 2:.4f}")
