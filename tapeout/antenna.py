"""Antenna check of the drawn cells and the macro with the kit's antenna deck (run with $PYTHON_EXE)."""

import argparse
import json
import os
import shutil
import signal
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

CELLS = {"core": "epigap_core", "mirror": "epigap_mirror", "replica": "epigap_replica",
         "leak": "epigap_leak", "startup": "epigap_startup", "trim": "epigap_trim",
         "shift": "epigap_shift", "macro": "epigap"}
RUN_DIR = Path("build/antenna")

# Rules of the deck, and the property that holds each cumulative ratio
METALS = {"Metal1": "m1_ratio", "Metal2": "sum_m1_m2", "Metal3": "sum_m1_m3", "Metal4": "sum_m1_m4",
          "Metal5": "sum_m1_m5", "TopMetal1": "sum_m1_tm1", "TopMetal2": "sum_m1_tm2"}
VIAS = {"Via1": "sum_v1", "Via2": "sum_v1_v2", "Via3": "sum_v1_v3", "Via4": "sum_v1_v4",
        "TopVia1": "sum_v1_tv1", "TopVia2": "sum_v1_tv2"}
RATIOS = {f"Ant.{rule}_{level}": name
          for levels, rules in ((METALS, "be"), (VIAS, "df"))
          for level, name in levels.items() for rule in rules}
RULES = ["Ant.a", "Ant.c", *RATIOS, "Ant.g", "Ant.h", "Ant.i"]

# Conductors from GatPoly up to TopMetal2, each with its text layer where it has one
STACK = [(5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0),
         (67, 0), (125, 0), (126, 0), (133, 0), (134, 0)]
TEXTS = {(8, 0): (8, 25), (10, 0): (10, 25), (30, 0): (30, 25), (50, 0): (50, 25),
         (67, 0): (67, 25), (126, 0): (126, 25), (134, 0): (134, 25)}


class CheckError(Exception):
    pass


def deck_dir():
    if "PDK_ROOT" not in os.environ:
        raise CheckError("PDK_ROOT is not set")
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/drc"
    for needed in (path / "run_drc.py", path / "rule_decks/antenna.drc"):
        if not needed.is_file():
            raise CheckError(f"{needed} not found")
    if shutil.which("klayout") is None:
        raise CheckError("klayout is not on PATH")
    return path


def run_deck(deck, gds, topcell, run_dir, limit):
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    command = [sys.executable, str(deck / "run_drc.py"), f"--path={gds}", f"--topcell={topcell}",
               "--antenna_only", "--mp=1", f"--run_dir={run_dir}"]

    # The deck takes its thread count from --density_thr, which defaults to every core even with --mp=1
    command.append("--density_thr=1")

    with open(run_dir / "run.log", "w") as log:
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = process.wait(timeout=limit)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise CheckError(f"deck did not finish within {limit:g} s")
    return code


def read_report(path, topcell):
    if not path.is_file():
        raise CheckError(f"no report {path}")
    report = rdb.ReportDatabase("")
    try:
        report.load(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}")
    if report.top_cell_name != topcell:
        raise CheckError(f"report is for {report.top_cell_name!r}, not {topcell}")
    missing = sorted(set(RULES) - {category.name() for category in report.each_category()})
    if missing:
        raise CheckError(f"report lacks the rules {', '.join(missing)}")
    return report


def marker_point(polygon):
    # A point inside the marker, since the centre of an L-shaped one can fall outside it
    centre = polygon.bbox().center()
    if polygon.inside(centre):
        return centre
    return polygon.to_itype(0.001).decompose_trapezoids()[0].bbox().center().to_dtype(0.001)


def to_top(report, cell):
    # A marker in a child cell is placed through its first reference
    trans = db.DCplxTrans()
    while True:
        references = list(cell.each_reference())
        if not references:
            return trans
        trans = references[0].trans * trans
        cell = report.cell_by_id(references[0].parent_cell_id)


class NetNames:
    """Flat net extraction of the layout, used to name the net under a marker."""

    def __init__(self, gds, topcell):
        layout = db.Layout()
        layout.read(str(gds))
        top = layout.cell(topcell)
        top.flatten(True)
        self.extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.layers = []
        for number in STACK:
            layer = self.extractor.make_layer(layout.layer(*number), str(number))
            self.extractor.connect(layer)
            self.layers.append(layer)
            if number in TEXTS:
                texts = self.extractor.make_text_layer(layout.layer(*TEXTS[number]), f"{number} text")
                self.extractor.connect(layer, texts)
        for lower, upper in zip(self.layers, self.layers[1:]):
            self.extractor.connect(lower, upper)
        self.extractor.extract_netlist()

    def at(self, point):
        for layer in self.layers:
            net = self.extractor.probe_net(layer, point)
            if net is not None:
                return net.expanded_name()
        return "none"


def describe(report, item, names):
    rule = report.category_by_id(item.category_id()).name()
    cell = report.cell_by_id(item.cell_id())
    polygon, ratio = None, None
    for value in item.each_value():
        if value.is_polygon() and polygon is None:
            polygon = value.polygon()
        elif value.is_box() and polygon is None:
            polygon = db.DPolygon(value.box())
        elif value.is_float() and value.tag_id and report.tag_name(value.tag_id) == RATIOS.get(rule):
            ratio = value.float()
    if polygon is None:
        return f"{rule} in {cell.name()}, no marker shape"
    point = marker_point(polygon)
    text = f"{rule} at ({point.x:.2f}, {point.y:.2f}) in {cell.name()}"
    text += f", net {names.at(to_top(report, cell) * point)}"
    if ratio is not None:
        text += f", ratio {ratio:.1f}"
    return text


def check(name, deck, limit):
    topcell = CELLS[name]
    gds = Path(f"build/gds/{topcell}.gds").resolve()
    run_dir = (RUN_DIR / name).resolve()
    start = time.monotonic()
    result = {"name": name, "count": None, "lines": [], "error": None}
    try:
        if not gds.is_file():
            raise CheckError(f"{gds} not found")
        code = run_deck(deck, gds, topcell, run_dir, limit)
        report = read_report(run_dir / f"{gds.stem}_{topcell}_antenna.lyrdb", topcell)
        items = list(report.each_item())
        if code not in (0, 1) or (code == 1 and not items):
            raise CheckError(f"deck exited with {code} (see {run_dir / 'run.log'})")
        if items:
            names = NetNames(gds, topcell)
            result["lines"] = sorted(describe(report, item, names) for item in items)
        result["count"] = len(items)
    except CheckError as error:
        result["error"] = str(error)
    result["time"] = time.monotonic() - start
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", metavar="CELL",
                        help=f"cells to check, of {', '.join(CELLS)} (default: all)")
    parser.add_argument("--limit", type=float, default=120.0, help="time limit of one cell in s")
    parser.add_argument("--jobs", type=int, choices=[1, 2], default=1, help="cells run at a time")
    arguments = parser.parse_args()
    cells = arguments.cells or list(CELLS)
    unknown = [name for name in cells if name not in CELLS]
    if unknown:
        parser.error(f"unknown cell {', '.join(unknown)}")

    start = time.monotonic()
    try:
        deck = deck_dir()
    except CheckError as error:
        print(f"antenna: FAIL, {error}")
        return 1
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(lambda name: check(name, deck, arguments.limit), cells))

    failed = 0
    for result in results:
        if result["error"]:
            failed += 1
            print(f"{result['name']:8} FAIL  {result['error']}  ({result['time']:.1f} s)")
            continue
        verdict = "FAIL" if result["count"] else "pass"
        failed += bool(result["count"])
        print(f"{result['name']:8} {verdict}  {result['count']} violations  ({result['time']:.1f} s)")
        for line in result["lines"]:
            print(f"    {line}")

    total = time.monotonic() - start
    print(f"antenna: {'FAIL' if failed else 'pass'}, {failed} of {len(results)} cells failed, "
          f"{total:.1f} s in all")

    # Summary for the datasheet
    RUN_DIR.mkdir(parents=True, exist_ok=True)
    summary = {result["name"]: result["error"] or result["count"] for result in results}
    (RUN_DIR / "summary.json").write_text(json.dumps({"cells": summary, "failed": failed}, indent=1) + "\n")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
