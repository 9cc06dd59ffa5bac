#!/usr/bin/env python3
"""Mismatch of the sg13_hv_pmos mirror unit from char/mirror_match.sp, fixed seeds."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from gmid import CORNERS, ROOT, CharError, kit_paths, run_ngspice

DECK = ROOT / "char" / "mirror_match.sp"
VDD = 3.3
IREF = 1.6e-6
OUTPUT_UNITS = 13
SAMPLES = 30
FIRST_SEED = 1
RATIO_SIGMA_BUDGET = 1.5

# the smallest strong-inversion unit at L = 2 um, the gmid.py proposal, and the unit in
# epigap_mirror, enlarged for flicker noise
SIZES = ((4.4, 2.0), (9.1, 4.0), (12.8, 5.6))

FIGURES = {
    "copy": "i(ecopy)",
    "output": "i(eout)",
    "gate": "v(gate)",
    "ids": "@n.xin.nsg13_hv_pmos[ids]",
    "gm": "@n.xin.nsg13_hv_pmos[gm]",
    "vdsat": "@n.xin.nsg13_hv_pmos[vdss]",
}


def parse_figures(log_text, folder):
    found = {}
    for line in log_text.splitlines():
        match = re.fullmatch(r"\s*(\S+) = (\S+)\s*", line)
        if match and match.group(1) in FIGURES.values():
            name = match.group(1)
            if name in found:
                raise CharError(f"{folder}: {name} printed twice")
            try:
                found[name] = float(match.group(2))
            except ValueError:
                raise CharError(f"{folder}: unparsed value in {line!r}")
    missing = [name for name in FIGURES.values() if name not in found]
    if missing:
        raise CharError(f"{folder}: no value for {', '.join(missing)}")
    return {key: found[name] for key, name in FIGURES.items()}


def simulate(folder, kit, section, temperature, seed, width, length):
    setup = (
        f".lib {kit['mos']} {section}\n"
        f".temp {temperature:g}\n"
        f".option seed={seed}\n"
        f".param width={width:g}u length={length:g}u\n"
    )
    log_text = run_ngspice(DECK, folder, kit, "setup.inc", setup)
    figures = parse_figures(log_text, folder)
    if abs(figures["ids"] - IREF) > 1e-3 * IREF:
        raise CharError(f"{folder}: input carries {figures['ids']:.4g} A, not {IREF:g} A")
    return figures


def characterise(size, build, kit):
    width, length = size
    tag = f"w{width:g}_l{length:g}".replace(".", "p")
    nominal = {}
    for corner, (section, temperature, label) in CORNERS.items():
        figures = simulate(build / tag / corner, kit, section, temperature, FIRST_SEED, width, length)
        if abs(figures["copy"] / IREF - 1) > 1e-3:
            raise CharError(f"{tag} {corner}: copy off by {figures['copy'] / IREF - 1:.2e} without mismatch")
        nominal[corner] = figures

    copy_ratio = []
    output_ratio = []
    for seed in range(FIRST_SEED, FIRST_SEED + SAMPLES):
        figures = simulate(build / tag / f"seed{seed}", kit, "mos_tt_mismatch", 27.0, seed, width, length)
        copy_ratio.append(figures["copy"] / IREF)
        output_ratio.append(figures["output"] / (OUTPUT_UNITS * IREF))
    copy_ratio = np.array(copy_ratio)
    output_ratio = np.array(output_ratio)

    # identical draws would mean the seed or the mismatch library never took effect
    if np.ptp(copy_ratio) == 0 or np.ptp(output_ratio) == 0:
        raise CharError(f"{tag}: every sample gave the same currents")
    return nominal, copy_ratio, output_ratio


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "mirror_match")
    args = parser.parse_args()
    kit = kit_paths()

    print(f"sg13_hv_pmos mirror, {IREF * 1e6:g} uA a unit, {SAMPLES} samples of mos_tt_mismatch at 27 C,"
          f" seeds {FIRST_SEED} to {FIRST_SEED + SAMPLES - 1}")
    print(f"{'W/L_um':>9}{'area_um2':>10}{'corner':>10}{'|VGS|_V':>9}{'gm/ID':>7}{'vdsat_V':>9}  (no mismatch)")
    results = []
    for size in SIZES:
        nominal, copy_ratio, output_ratio = characterise(size, args.build, kit)
        results.append((size, copy_ratio, output_ratio))
        for corner, figures in nominal.items():
            print(f"{size[0]:>5g}/{size[1]:<3g}{size[0] * size[1]:>10.1f}{CORNERS[corner][2]:>10}"
                  f"{VDD - figures['gate']:>9.3f}{figures['gm'] / figures['ids']:>7.2f}{figures['vdsat']:>9.3f}")

    print()
    print(f"{'W/L_um':>9}{'1:1_mean':>10}{'1:1_sigma_%':>13}{'13:1_mean':>11}{'13:1_sigma_%':>14}  budget {RATIO_SIGMA_BUDGET:g} %")
    for size, copy_ratio, output_ratio in results:
        copy_sigma = 100 * np.std(copy_ratio, ddof=1) / np.mean(copy_ratio)
        output_sigma = 100 * np.std(output_ratio, ddof=1) / np.mean(output_ratio)
        verdict = "meets" if max(copy_sigma, output_sigma) <= RATIO_SIGMA_BUDGET else "misses"
        print(f"{size[0]:>5g}/{size[1]:<3g}{np.mean(copy_ratio):>10.4f}{copy_sigma:>13.2f}"
              f"{np.mean(output_ratio):>11.4f}{output_sigma:>14.2f}  {verdict}")


if __name__ == "__main__":
    try:
        main()
    except CharError as error:
        print(f"mirror_match.py: {error}", file=sys.stderr)
        sys.exit(1)
