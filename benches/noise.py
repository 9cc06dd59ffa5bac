"""Share of the resistors in the output noise, from the noise deck's device list."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from epigap import model, state

folder = Path(os.environ["SIGNOFF_DIR"])
state.operating_point()

# Every resistor of the macro, found by its model in the expanded netlist. An extracted core
# renames its instances, so names alone would miss them. A dummy with both ends on one net
# makes no noise at VREF and is left out. The counts must equal the model's.
resistors = {name: set() for name in model.RESISTOR_UNITS}
dummies = 0
for line in (folder / "listing.txt").read_text().splitlines():
    match = re.match(r"^\s*\d+\s*:\s*(n\.\S+)\s+(\S+)\s+\S+\s+(\S+)\s.*\s\S*:(\w+)\s", line)
    if not match or match.group(4) not in resistors:
        continue
    if match.group(2) == match.group(3):
        dummies += 1
    else:
        resistors[match.group(4)].add(match.group(1))
for name, expected in model.RESISTOR_UNITS.items():
    if len(resistors[name]) != expected:
        raise SystemExit(f"the expanded netlist has {len(resistors[name])} {name} resistors, "
                         f"the model {expected}")
every = set().union(*resistors.values())

parts = {}
for line in (folder / "noise_parts.txt").read_text().splitlines():
    match = re.match(r"^(\S+) = ([-+0-9.eE]+)$", line.strip())
    if match:
        parts[match.group(1)] = float(match.group(2))
if "onoise_spectrum" not in parts:
    raise SystemExit("noise device list has no total")
total = parts["onoise_spectrum"]

missing = sorted(name for name in every if f"onoise_{name}" not in parts)
if missing:
    raise SystemExit(f"{len(missing)} resistors are not in the noise list, first {missing[0]}")
silent = sorted(name for name in every if parts[f"onoise_{name}"] <= 0)
if silent:
    raise SystemExit(f"{len(silent)} resistors show no noise, first {silent[0]}")

# rhigh carries ten times rppd's 1/f coefficient, so its share is printed on its own
print(f"resistor_dummies = {dummies}")
for kit_model, label in [("res_rppd", "rppd"), ("rmod_rhigh", "rhigh")]:
    power = sum(parts[f"onoise_{name}"] ** 2 for name in resistors[kit_model])
    print(f"{label}_count = {len(resistors[kit_model])}")
    print(f"{label}_noise_1k = {power ** 0.5 * 1e9:.3f}")
    print(f"{label}_power_share = {power / total ** 2:.4f}")
