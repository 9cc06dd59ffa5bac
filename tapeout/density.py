"""The kit's density deck on the filled test tile, judged, and on the macro alone, reported (run from the project root with $PYTHON_EXE)."""

import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

try:
    import klayout.db as db
    import klayout.rdb as rdb
except ImportError:
    sys.exit("density: this Python has no klayout module, run it with $PYTHON_EXE")

TILE = ("build/gds/epigap_tile.gds", "epigap_tile")
MACRO = ("build/gds/epigap.gds", "epigap")
MACRO_BOUNDARY = (189, 4)
RUNS = Path("build/density")
TIMEOUT = 300

LAYERS = ["Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2", "LBE"]
FILL_LAYERS = {"Activ": 1, "GatPoly": 5, "Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
               "TopMetal1": 126, "TopMetal2": 134}
FILL = 22

# Every rule of the deck: its layer, its kind and the entry of its limit in the kit's rule values
RULES = {
    "AFil.g": ("Activ", "min", "AFil_g"),
    "AFil.g1": ("Activ", "max", "AFil_g1"),
    "AFil.g2": ("Activ", "window min", "AFil_g2"),
    "AFil.g3": ("Activ", "window max", "AFil_g3"),
    "GFil.g": ("GatPoly", "min", "GFil_g"),
    "M1.j": ("Metal1", "min", "M1_j"),
    "M1.k": ("Metal1", "max", "M1_k"),
}
for number in range(2, 6):
    RULES[f"M{number}.j"] = (f"Metal{number}", "min", "Mn_j")
    RULES[f"M{number}.k"] = (f"Metal{number}", "max", "Mn_k")
for number in range(1, 6):
    RULES[f"M{number}Fil.h"] = (f"Metal{number}", "window min", "MFil_h")
    RULES[f"M{number}Fil.k"] = (f"Metal{number}", "window max", "MFil_k")
for number in (1, 2):
    RULES[f"TM{number}.c"] = (f"TopMetal{number}", "min", f"TM{number}_c")
    RULES[f"TM{number}.d"] = (f"TopMetal{number}", "max", f"TM{number}_d")
RULES["LBE.i"] = ("LBE", "max", "LBE_i")
for short, layer in [("M1", "Metal1"), ("M2", "Metal2"), ("M3", "Metal3"), ("M4", "Metal4"), ("M5", "Metal5"),
                     ("TM1", "TopMetal1"), ("TM2", "TopMetal2")]:
    RULES[f"Slt.i_{short}"] = (layer, "slit", "Slt_i")
WINDOW = {"Activ": "AFil_g_w"}

LOG_LINE = re.compile(r"Memory Usage \([^)]*\) : (.*)$")


class DensityError(Exception):
    pass


def kit_paths():
    if "PDK_ROOT" not in os.environ:
        raise DensityError("PDK_ROOT is not set")
    drc = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/drc"
    for path in (drc / "run_drc.py", drc / "rule_decks/density.drc", drc / "rule_decks/sg13g2_tech_default.json"):
        if not path.is_file():
            raise DensityError(f"the kit's density deck is incomplete: {path} is missing")
    if shutil.which("klayout") is None:
        raise DensityError("klayout is not on the PATH")
    return drc


def run_deck(drc, gds, topcell, name):
    if not Path(gds).is_file():
        raise DensityError(f"{gds} is missing: run make gds first")
    folder = RUNS / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    command = [sys.executable, str(drc / "run_drc.py"), f"--path={gds}", f"--topcell={topcell}", "--density_only",
               "--mp=1", "--density_thr=1", f"--run_dir={folder}"]

    # A new session, so that on a time-out the runner and the klayout it started end together
    start = time.monotonic()
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                               start_new_session=True)
    try:
        output, _ = process.communicate(timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise DensityError(f"{name}: the density deck did not finish within {TIMEOUT} s")
    seconds = time.monotonic() - start
    (folder / "runner.log").write_text(output)
    if process.returncode not in (0, 1):
        raise DensityError(f"{name}: the deck's runner failed (exit {process.returncode}), see {folder}/runner.log")

    stem = Path(gds).stem
    result = read_log(folder / f"{stem}_{topcell}_density.log", name)
    result["violations"] = read_report(folder / f"{stem}_{topcell}_density.lyrdb", topcell, name)
    result["seconds"] = seconds
    result["rules"] = rule_values(drc, output, name)

    # The runner exits 1 on a violation and also on a crash, so its code must agree with the report
    flagged = any(result["violations"].values())
    if flagged != (process.returncode == 1):
        raise DensityError(f"{name}: the runner's exit {process.returncode} disagrees with its report, "
                           f"see {folder}/runner.log")
    return result


def read_log(path, name):
    if not path.is_file():
        raise DensityError(f"{name}: the deck wrote no log {path}")
    messages = []
    for line in path.read_text(errors="replace").splitlines():
        match = LOG_LINE.search(line)
        if match:
            messages.append(match.group(1).strip())

    result = {"executed": [], "area": {}, "density": {}, "limits": {}}
    for message in messages:
        if match := re.fullmatch(r"Executing rule (\S+)", message):
            result["executed"].append(match.group(1))
        elif match := re.match(r"Using (prBoundary \(189/0\)|EdgeSeal\.boundary \(39/4\)) for chip area", message):
            result["chip"] = match.group(1)
        elif message.startswith("No prBoundary found. Using layout extent"):
            result["chip"] = "layout extent"
        elif match := re.fullmatch(r"Using bbox \(([-\d.]+),([-\d.]+);([-\d.]+),([-\d.]+)\) for density window origin\.",
                                   message):
            result["bbox"] = [float(value) for value in match.groups()]
        elif match := re.fullmatch(r"Total Area\s*=\s*([\d.]+) um\^2", message):
            result["total"] = float(match.group(1))
        elif match := re.fullmatch(r"(\w+)\s+Area\s*=\s*([\d.]+) \S+", message):
            result["area"][match.group(1)] = float(match.group(2))
        elif match := re.fullmatch(r"(\w+)\s+Density % =\s*([\d.]+)%\s*\[(.*)\]", message):
            result["density"][match.group(1)] = float(match.group(2))
            limits = dict(re.findall(r"(Min|Max) = ([\d.]+)%", match.group(3)))
            result["limits"][match.group(1)] = {key: float(value) for key, value in limits.items()}
        elif match := re.fullmatch(r"KLayout DRC run for density table completed in ([\d.]+) seconds", message):
            result["deck_seconds"] = float(match.group(1))

    for key in ("chip", "bbox", "total", "deck_seconds"):
        if key not in result:
            raise DensityError(f"{name}: the deck's log {path} has no {key.replace('_', ' ')} line, "
                               "so the deck did not finish or its log changed")
    missing = [layer for layer in LAYERS if layer not in result["area"] or layer not in result["density"]]
    if missing:
        raise DensityError(f"{name}: the deck's density table has no line for {', '.join(missing)}")

    # Figures from the areas, with more digits than the table; each must round to the table's
    result["figure"] = {}
    for layer in LAYERS:
        figure = 100 * result["area"][layer] / result["total"]
        if abs(figure - result["density"][layer]) > 0.006:
            raise DensityError(f"{name}: {layer} is {result['density'][layer]} % in the deck's table but "
                               f"{figure:.3f} % from its areas")
        result["figure"][layer] = figure

    unknown = [rule for rule in result["executed"] if rule not in RULES]
    skipped = [rule for rule in RULES if rule not in result["executed"]]
    if unknown or skipped:
        raise DensityError(f"{name}: the deck ran rules this step does not know ({', '.join(unknown) or 'none'}) "
                           f"or left out rules it knows ({', '.join(skipped) or 'none'})")
    return result


def read_report(path, topcell, name):
    if not path.is_file():
        raise DensityError(f"{name}: the deck wrote no report {path}")
    database = rdb.ReportDatabase("")
    try:
        database.load(str(path))
    except RuntimeError as error:
        raise DensityError(f"{name}: cannot read the report {path}: {error}")
    if database.top_cell_name != topcell:
        raise DensityError(f"{name}: the report {path} is for {database.top_cell_name!r}, not {topcell}")

    violations = {}
    for category in database.each_category():
        items = []
        for item in database.each_item_per_category(category.rdb_id()):
            text = [value.string() for value in item.each_value() if value.is_string()]
            ratio = [line.split(":", 1)[1].strip() for line in text if line.startswith("ratio_percent")]
            items.append(ratio[0] if ratio else "marker")
        violations[category.name()] = items
    return violations


def rule_values(drc, output, name):
    # The runner picks the kit's rule values file and the deck lays it over the defaults
    match = re.search(r"Using DRC JSON file: (\S+)", output)
    if not match:
        raise DensityError(f"{name}: the runner did not say which rule values it used")
    try:
        values = json.loads((drc / "rule_decks/sg13g2_tech_default.json").read_text())["drc_rules"]
        values.update(json.loads(Path(match.group(1)).read_text()).get("drc_rules", {}))
    except (OSError, KeyError, ValueError) as error:
        raise DensityError(f"{name}: cannot read the kit's rule values: {error}")
    return values


def judge_tile(result):
    rules = result["rules"]
    failures = []
    x1, y1, x2, y2 = result["bbox"]
    print(f"chip area {result['total']:.2f} um2 from {result['chip']}, ({x1:g}, {y1:g}) to ({x2:g}, {y2:g}) um")

    # The deck's window check returns no window when a single window covers the chip, so on a tile of
    # exactly one window each window rule is judged here from the deck's own figure for the whole tile.
    windows = {layer: float(rules[WINDOW.get(layer, "MFil_h_w")]) for layer in LAYERS}
    one_window = {layer: x2 - x1 == size and y2 - y1 == size for layer, size in windows.items()}
    if all(one_window[layer] for layer in FILL_LAYERS):
        print("the tile is one density window, so each window rule is judged from the figure for the whole tile")
    else:
        failures.append("the tile is not exactly one density window, so its window rules are not judged")

    print(f"\n{'rule':<10}{'layer':<11}{'figure':>10}  {'limit':<12}{'margin':>9}  result")
    for rule, (layer, kind, key) in RULES.items():
        limit = 100 * float(rules[key])
        flagged = result["violations"].get(rule, [])
        if kind == "slit":
            verdict = "fail" if flagged else "pass"
            plates = f"{len(flagged)} plates"
            print(f"{rule:<10}{layer:<11}{plates:>10}  {'slit >= ' + f'{limit:g} %':<12}{'':>9}  {verdict}")
        else:
            figure = result["figure"][layer]
            low = kind.endswith("min")
            margin = figure - limit if low else limit - figure
            outside = margin < 0
            if kind.startswith("window") and not one_window[layer]:
                outside = False
            verdict = "fail" if flagged or outside else "pass"
            bound = (">= " if low else "<= ") + f"{limit:g} %"
            print(f"{rule:<10}{layer:<11}{figure:>8.3f} %  {bound:<12}{margin:>7.3f} %  {verdict}")
        if verdict == "fail":
            failures.append(f"{rule} ({layer})" + (f": {', '.join(flagged)}" if flagged else ""))

    for category, items in result["violations"].items():
        if items and category not in RULES:
            failures.append(f"{category}: {len(items)} markers of a rule this step does not know")
    return failures


def fill_inside_macro(gds, topcell):
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(topcell)
    macro = layout.cell(MACRO[1])
    boundary = layout.find_layer(*MACRO_BOUNDARY)
    if top is None or macro is None or boundary is None:
        raise DensityError(f"{gds} holds no {topcell} with the macro {MACRO[1]} and its outline")
    outline = db.Region()
    for instance in top.each_inst():
        if instance.cell_index == macro.cell_index():
            outline += db.Region(macro.begin_shapes_rec(boundary)).transformed(instance.cplx_trans)
    if outline.is_empty():
        raise DensityError(f"{gds}: the macro is not placed in {topcell}, or has no outline")

    inside = {}
    for layer, number in FILL_LAYERS.items():
        index = layout.find_layer(number, FILL)
        if index is not None:
            count = db.Region(top.begin_shapes_rec(index)).overlapping(outline).count()
            if count:
                inside[layer] = count
    return inside


def print_macro(result):
    print(f"chip area {result['total']:.2f} um2 from {result['chip']}")
    print(f"\n{'layer':<11}{'area um2':>11}{'density':>10}  chip limits")
    for layer in LAYERS:
        limits = result["limits"].get(layer, {})
        span = ", ".join(f"{key.lower()} {limits[key]:g} %" for key in ("Min", "Max") if key in limits)
        print(f"{layer:<11}{result['area'][layer]:>11.2f}{result['figure'][layer]:>8.2f} %  {span}")
    missed = [rule for rule, items in result["violations"].items() if items]
    print(f"\nrules the macro misses on its own (not judged): {', '.join(missed) or 'none'}")


def main():
    start = time.monotonic()
    try:
        drc = kit_paths()

        print(f"== density deck on the tile {TILE[0]} ({TILE[1]})")
        tile = run_deck(drc, *TILE, "tile")
        print(f"deck run {tile['seconds']:.1f} s (the deck itself {tile['deck_seconds']:.1f} s)")
        failures = judge_tile(tile)
        inside = fill_inside_macro(*TILE)
        for layer, count in inside.items():
            failures.append(f"{count} {layer} fill shapes inside the macro's outline")
        print(f"\nfill inside the macro's outline: {sum(inside.values())} shapes")

        print(f"\n== density deck on the macro alone {MACRO[0]} ({MACRO[1]})")
        macro = run_deck(drc, *MACRO, "macro")
        print(f"deck run {macro['seconds']:.1f} s (the deck itself {macro['deck_seconds']:.1f} s)")
        print_macro(macro)
    except DensityError as error:
        sys.exit(f"density: {error}")

    print(f"\ndensity step {time.monotonic() - start:.1f} s")

    # Summary for the datasheet
    summary = {"tile_passed": not failures, "fill_inside_macro": sum(inside.values()),
               "tile": {layer: tile["figure"][layer] for layer in LAYERS},
               "macro": {layer: [macro["area"][layer], macro["figure"][layer]] for layer in LAYERS}}
    (RUNS / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    if failures:
        print("density: the tile FAILS:")
        for failure in failures:
            print(f"  {failure}")
        sys.exit(1)
    print("density: the tile passes the kit's density deck with no fill inside the macro")


if __name__ == "__main__":
    main()
