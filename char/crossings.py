#!/usr/bin/env python3
"""Each block's shortest benches at the crossings of the specification's ranges, run once."""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "crossings"

# Passives at one extreme with MOS and HBT at the other. The locked limits have no such
# corner, so these runs use a copy of the configuration with these two in place of the three.
EXTRA_CORNERS = """\
[[corner]]
name = "ss_res_bcs"
process = "ss"
vdd = 2.7
temp = -40
res = "bcs"
cap = "bcs"
hbt = "wcs"
params = {dvdd = 1.08}

[[corner]]
name = "ff_res_wcs"
process = "ff"
vdd = 3.6
temp = 125
res = "wcs"
cap = "wcs"
hbt = "bcs"
params = {dvdd = 1.32}
"""

CASES = [
    ("ss_125", "signoff/epigap.toml", "ss_cold", ["temp=125"]),
    ("ff_cold", "signoff/epigap.toml", "ff_hot", ["temp=-40"]),
    ("ff_125_2v7", "signoff/epigap.toml", "ff_hot", ["vdd=2.7"]),
    ("ss_res_bcs", "build/crossings/passives.toml", "ss_res_bcs", []),
    ("ff_res_wcs", "build/crossings/passives.toml", "ff_res_wcs", []),
]

BENCHES = ["op", "loop", "psrr", "noise", "trim_ron", "tc", "wake"]

# The shifters' hardest flip: the weakest input drive (ss, DVDD 1.08 V, -40 C) against the
# strongest cross-coupled pair (AVDD 3.6 V)
SHIFT_CASE = ("ss_3v6_cold", "signoff/epigap.toml", "ss_cold", ["vdd=3.6"])

# The cases run side by side, each with this many cores
JOBS = os.environ.get("CROSSING_JOBS", "2")


def passives_config():
    text = (ROOT / "signoff" / "epigap.toml").read_text()
    lines = [line for line in text.splitlines() if not line.startswith("include")]
    head = 'kind = "models"\nkit = "ihp-sg13g2"\n\n[models]\nno_liberty = "analog macro"\n\n'
    body = "\n".join(lines).replace('corners = ["ss_cold"]', 'corners = ["ss_res_bcs"]')
    body = body.replace('corners = ["ff_hot"]', 'corners = ["ff_res_wcs"]')

    # Rows held at tt alone have no crossing
    blocks = body.split("\n[[")
    body = "\n[[".join(block for block in blocks if 'corners = ["tt"]' not in block)
    path = OUT / "passives.toml"
    path.write_text(head + EXTRA_CORNERS + "\n" + body + "\n")


def run(name, config, corner, conditions, benches, extra, tag=None):
    tag = tag or benches[0]
    command = ["signoff", "sim", config, *benches, "--corner", corner, "-j", JOBS,
               "--out", str(OUT / name / tag)]
    for condition in conditions + extra:
        command += ["--at", condition]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = OUT / f"{name}_{tag}.log"
    log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    print(f"{name} {tag}: exit {result.returncode}, {log.relative_to(ROOT)}")
    return result.returncode


def main():
    # "startup" alone reruns only the 1 us ramps, after a change that touches the power-up
    # only; "slow" runs the 1 ms ramp at 0 pF for the supply at which the macro first works
    parts = sys.argv[1:] or ["benches", "startup", "slow", "shift"]
    OUT.mkdir(parents=True, exist_ok=True)
    passives_config()

    def case(name, config, corner, conditions):
        failed = 0
        if "benches" in parts:
            failed += run(name, config, corner, conditions, BENCHES, []) != 0
        if "startup" in parts:
            failed += run(name, config, corner, conditions, ["startup"], ["ramp=1e-6"]) != 0
        if "slow" in parts:
            failed += run(name, config, corner, conditions, ["startup"],
                          ["ramp=1e-3", "cload=0"], tag="slow") != 0
        # The copy has no locked rows, so the loads of the phase-margin rows are given here
        if "benches" in parts and config.startswith("build/"):
            failed += run(name, config, corner, conditions, ["loop"], ["cload=0,1e-11,1e-10"]) != 0
        return failed

    def shift_case(name, config, corner, conditions):
        if "shift" not in parts:
            return 0
        failed = run(name, config, corner, conditions, ["codes"], []) != 0
        return failed + (run(name, config, corner, conditions, ["sequence"], ["dramp=1e-6"]) != 0)

    with ThreadPoolExecutor(len(CASES) + 1) as pool:
        futures = [pool.submit(case, *item) for item in CASES]
        futures.append(pool.submit(shift_case, *SHIFT_CASE))
        failed = sum(future.result() for future in futures)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
