#!/usr/bin/env python3
"""gm/ID tables of sg13_hv_nmos and sg13_hv_pmos from char/gmid.sp."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "char" / "gmid.sp"
TABLE = ROOT / "char" / "gmid_sg13_hv.txt"

DEVICES = ("pmos", "nmos")
LENGTHS = {"l05": 0.5, "l1": 1.0, "l2": 2.0, "l4": 4.0, "l8": 8.0}
KIT_MIN_LENGTH = {"nmos": 0.45, "pmos": 0.40}
GMID_POINTS = tuple(range(4, 25, 2))
QUANTITIES = ("ids", "gm", "gds", "cgg")

# name: (kit library section, temperature in C, label)
CORNERS = {
    "tt": ("mos_tt", 27.0, "tt 27 C"),
    "ss": ("mos_ss", -40.0, "ss -40 C"),
    "ff": ("mos_ff", 125.0, "ff 125 C"),
}
CORNER_GMID = (8, 12)
CORNER_LENGTHS = ("l2", "l4")

SWEEP_START, SWEEP_STOP, SWEEP_STEP = 0.0, 3.0, 2e-3

# bias branch sizing, each row (role, device, length tag, current in A, target gm/ID)
BRANCH_CURRENT = 1.6e-6
OUTPUT_UNITS = 13
SIZING = (
    ("mirror unit", "pmos", "l4", BRANCH_CURRENT, 8.0),
    ("pmos cascode unit", "pmos", "l05", BRANCH_CURRENT, 15.0),
    ("nmos cascode", "nmos", "l1", BRANCH_CURRENT, 15.0),
)
SATURATION_MARGIN = 0.1


class CharError(Exception):
    pass


def kit_paths():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CharError("PDK_ROOT is not set")
    ngspice_dir = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    paths = {
        "psp": ngspice_dir / "osdi" / "psp103.osdi",
        "psp_nqs": ngspice_dir / "osdi" / "psp103_nqs.osdi",
        "mos": ngspice_dir / "models" / "cornerMOShv.lib",
    }
    for path in paths.values():
        if not path.is_file():
            raise CharError(f"kit file missing: {path}")
    return paths


def run_ngspice(deck, folder, kit, setup_name, setup_text):
    """Run one deck in its own folder, with the kit lines in an include file. Returns the log."""
    folder.mkdir(parents=True, exist_ok=True)

    # the kit's parameter file also declares the nqs (rfmode) cards, so load both to keep the log clean
    (folder / ".spiceinit").write_text(
        "set num_threads=1\n"
        "set ng_nomodcheck\n"
        f"osdi {kit['psp']}\n"
        f"osdi {kit['psp_nqs']}\n"
    )
    (folder / setup_name).write_text(setup_text)
    shutil.copyfile(deck, folder / deck.name)

    log_file = folder / "ngspice.log"
    try:
        with open(log_file, "w") as log:
            status = subprocess.run(
                ["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT
            ).returncode
    except FileNotFoundError:
        raise CharError("ngspice is not on the PATH")
    log_text = log_file.read_text(errors="replace")

    # ngspice reports many deck errors with a zero exit code
    errors = [line for line in log_text.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if status != 0 or errors:
        detail = "\n  ".join(errors[:5]) or f"exit code {status}"
        raise CharError(f"ngspice failed in {folder} (see {log_file.name}):\n  {detail}")
    return log_text


def deck_width_um(deck_text):
    match = re.search(r"^\.param\b.*\bwidth=([0-9.]+)u\b", deck_text, re.MULTILINE)
    if not match:
        raise CharError(f"{DECK.name}: no '.param width=...u' line")
    return float(match.group(1))


def run_corner(corner, folder, kit):
    section, temperature, _ = CORNERS[corner]
    result_file = folder / "sweep.dat"
    if result_file.exists():
        result_file.unlink()
    setup = f".lib {kit['mos']} {section}\n.temp {temperature:g}\n"
    run_ngspice(DECK, folder, kit, "corner.inc", setup)
    if not result_file.is_file():
        raise CharError(f"ngspice wrote no {result_file.name} in {folder}")
    return parse_sweep(result_file)


def parse_sweep(path):
    lines = path.read_text().splitlines()
    if not lines:
        raise CharError(f"{path}: empty")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CharError(f"{path}:{number}: unparsed line: {line[:80]!r}")
        if len(values) != len(names):
            raise CharError(f"{path}:{number}: {len(values)} fields, header has {len(names)}")
        rows.append(values)

    data = np.array(rows)
    expected = int(round((SWEEP_STOP - SWEEP_START) / SWEEP_STEP)) + 1
    if data.shape[0] != expected:
        raise CharError(f"{path}: {data.shape[0]} sweep points, expected {expected}")
    columns = dict(zip(names, data.T))
    gate = columns[names[0]]
    if abs(gate[0] - SWEEP_START) > 1e-9 or abs(gate[-1] - SWEEP_STOP) > 1e-9:
        raise CharError(f"{path}: sweep runs {gate[0]} to {gate[-1]} V")

    sweep = {"vgs": gate}
    for device in DEVICES:
        prefix = "xn" if device == "nmos" else "xp"
        for tag in LENGTHS:
            instance = f"@n.{prefix}_{tag}.nsg13_hv_{device}"
            curves = {}
            for quantity in QUANTITIES:
                name = f"{instance}[{quantity}]"
                if name not in columns:
                    raise CharError(f"{path}: column {name} missing")
                curves[quantity] = columns[name]
            sweep[device, tag] = curves
    return sweep


def falling_branch(sweep, device, tag, corner):
    """Indices from the gm/ID peak up to the top of the sweep, where gm/ID falls with |VGS|."""
    curves = sweep[device, tag]
    for quantity in QUANTITIES:
        if np.any(curves[quantity] <= 0):
            raise CharError(f"{device} {tag} at {corner}: {quantity} not positive everywhere")
    gmid = curves["gm"] / curves["ids"]
    branch = slice(int(np.argmax(gmid)), None)
    if np.any(np.diff(gmid[branch]) >= 0):
        raise CharError(f"{device} {tag} at {corner}: gm/ID does not fall steadily above its peak")
    return branch


def interpolate(sweep, device, tag, width_um, corner, targets):
    """Values at each gm/ID target, taken on the strong-inversion side of the gm/ID peak."""
    curves = sweep[device, tag]
    branch = falling_branch(sweep, device, tag, corner)

    # np.interp needs a rising abscissa, so walk the branch backwards
    reverse = slice(None, None, -1)
    gmid = (curves["gm"] / curves["ids"])[branch][reverse]
    columns = {
        "log_ids": np.log(curves["ids"]),
        "vgs": sweep["vgs"],
        "gain": curves["gm"] / curves["gds"],
        "ft": curves["gm"] / (2 * math.pi * curves["cgg"]),
    }
    points = {}
    for target in targets:
        if not gmid[0] <= target <= gmid[-1]:
            raise CharError(
                f"{device} {tag} at {corner}: gm/ID {target} outside {gmid[0]:.2f} to {gmid[-1]:.2f}"
            )
        value = {key: float(np.interp(target, gmid, column[branch][reverse])) for key, column in columns.items()}
        points[target] = {
            "id_per_w": math.exp(value["log_ids"]) / (width_um * 1e-6),
            "vgs": value["vgs"],
            "gain": value["gain"],
            "ft": value["ft"],
        }
    return points


def bias_at_density(sweep, device, tag, width_um, corner, density):
    """|VGS| and gm/ID where the swept device runs at a given ID/W (A/m)."""
    curves = sweep[device, tag]
    branch = falling_branch(sweep, device, tag, corner)
    log_ids = np.log(curves["ids"][branch])
    if np.any(np.diff(log_ids) <= 0):
        raise CharError(f"{device} {tag} at {corner}: ID does not rise steadily with |VGS|")
    target = math.log(density * width_um * 1e-6)
    if not log_ids[0] <= target <= log_ids[-1]:
        raise CharError(f"{device} {tag} at {corner}: ID/W {density:.3g} A/m outside the sweep")
    vgs = float(np.interp(target, log_ids, sweep["vgs"][branch]))
    gmid = float(np.interp(target, log_ids, (curves["gm"] / curves["ids"])[branch]))
    return vgs, gmid


def size_branches(sweeps, tables, width_um):
    """Width for each SIZING row, rounded to 0.1 um, and its bias at every corner."""
    proposals = []
    for role, device, tag, current, target in SIZING:
        points = tables["tt"][device, tag]
        gmid_grid = np.array(GMID_POINTS, dtype=float)
        log_density = np.log([points[value]["id_per_w"] for value in GMID_POINTS])
        density = math.exp(float(np.interp(target, gmid_grid, log_density)))
        width = round(current / density * 1e6, 1)
        actual_density = current / (width * 1e-6)
        bias = {
            corner: bias_at_density(sweeps[corner], device, tag, width_um, corner, actual_density)
            for corner in CORNERS
        }
        proposals.append(
            {"role": role, "device": device, "width": width, "length": LENGTHS[tag],
             "current": current, "bias": bias}
        )
    return proposals


def write_table(tables, proposals, width_um):
    lines = [
        "# Generated by char/gmid.py from char/gmid.sp. Do not edit by hand, rerun the script.",
        f"# tt, 27 C, |VDS| = 0.6 V, source and bulk at the rail, W = {width_um:g} um, one finger.",
        "# gm, gds and cgg are the PSP instance's operating-point values. fT = gm / (2 pi cgg).",
        "",
        f"{'device':<14}{'L_um':>6}{'gm/ID':>7}{'ID/W_uA/um':>12}{'|VGS|_V':>9}{'gm/gds':>9}{'fT_MHz':>10}",
    ]
    for device in DEVICES:
        for tag, length in LENGTHS.items():
            points = tables["tt"][device, tag]
            for target in GMID_POINTS:
                point = points[target]
                ft = point["ft"] / 1e6
                ft_text = f"{ft:.0f}" if ft >= 100 else f"{ft:.3g}"
                lines.append(
                    f"{'sg13_hv_' + device:<14}{length:>6g}{target:>7d}"
                    f"{point['id_per_w']:>12.4g}{point['vgs']:>9.3f}"
                    f"{point['gain']:>9.1f}{ft_text:>10}"
                )
        lines.append("")

    lines.append("# |VGS| in V at the process and temperature extremes, same bias")
    header = f"{'device':<14}{'L_um':>6}"
    for corner in CORNERS:
        for target in CORNER_GMID:
            header += f"{corner + '@' + str(target):>9}"
    lines.append(header)
    for device in DEVICES:
        for tag in CORNER_LENGTHS:
            row = f"{'sg13_hv_' + device:<14}{LENGTHS[tag]:>6g}"
            for corner in CORNERS:
                for target in CORNER_GMID:
                    row += f"{tables[corner][device, tag][target]['vgs']:>9.3f}"
            lines.append(row)

    lines += [
        "",
        f"# Bias branch sizes at {BRANCH_CURRENT * 1e6:g} uA, read from the sweeps at that ID/W.",
        "# |VGS| is given at the same current at every corner. The minimum |VDS| is 2/(gm/ID) at the corner",
        f"# of lowest gm/ID plus {SATURATION_MARGIN:g} V. The nmos cascode has VSB = 0 here, so body effect adds to its VGS.",
    ]
    labels = "  ".join(f"|VGS| {CORNERS[corner][2]}" for corner in CORNERS)
    lines.append(f"# {'role':<18}{'W/L_um':>9}{'gm/ID tt':>10}  {labels}  min |VDS|")
    for proposal in proposals:
        bias = proposal["bias"]
        vds_min = 2 / min(gmid for _, gmid in bias.values()) + SATURATION_MARGIN
        size = f"{proposal['width']:g}/{proposal['length']:g}"
        row = f"# {proposal['role']:<18}{size:>9}{bias['tt'][1]:>10.1f}"
        for corner in CORNERS:
            row += f"{bias[corner][0]:>{len('  |VGS| ') + len(CORNERS[corner][2])}.3f}"
        row += f"{vds_min:>11.2f} V"
        lines.append(row)
    lines.append(
        f"# The 1:1 copy is one mirror unit and the output copy is {OUTPUT_UNITS} separate unit instances"
        f" ({OUTPUT_UNITS * BRANCH_CURRENT * 1e6:.1f} uA)."
    )
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "gmid")
    parser.add_argument("--output", type=Path, default=TABLE)
    args = parser.parse_args()

    for device in DEVICES:
        for length in LENGTHS.values():
            if length < KIT_MIN_LENGTH[device]:
                raise CharError(f"L = {length} um is below the kit's minimum for sg13_hv_{device}")

    kit = kit_paths()
    width_um = deck_width_um(DECK.read_text())
    sweeps = {}
    tables = {}
    for corner in CORNERS:
        sweeps[corner] = run_corner(corner, args.build / corner, kit)
        targets = GMID_POINTS if corner == "tt" else CORNER_GMID
        tables[corner] = {
            (device, tag): interpolate(sweeps[corner], device, tag, width_um, corner, targets)
            for device in DEVICES
            for tag in LENGTHS
        }

    proposals = size_branches(sweeps, tables, width_um)
    lines = write_table(tables, proposals, width_um)
    args.output.write_text("\n".join(lines) + "\n")
    print(f"wrote {args.output} ({len(lines)} lines)")


if __name__ == "__main__":
    try:
        main()
    except CharError as error:
        print(f"gmid.py: {error}", file=sys.stderr)
        sys.exit(1)
