"""Datasheet of epigap, doc/datasheet.md with its plots, from the last sign-off run."""

import argparse
import csv
import datetime
import hashlib
import io
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

PROJECT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(PROJECT))

from epigap import measure

CONFIG = "signoff/epigap.toml"
RUN = "build/signoff/epigap"
DRAWS = "build/sim/draws"
DRAWS_PNG = "tc_draws.png"
LAYOUT_PNG = "epigap_core.png"
MACRO_PNG = "epigap.png"
LEF = "build/lef/epigap.lef"
MACRO_RUN = "build/signoff/epigap_macro"
DENSITY = "build/density/summary.json"
ANTENNA = "build/antenna/summary.json"
FILL_PNG = "epigap_fill.png"
MAX_PNG_BYTES = 80_000
CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
UNIT_CELLS = {"epigap_npn8", "epigap_runit", "epigap_hunit"}

PINS = [
    ("AVDD", "supply", "2.7 to 3.6 V"),
    ("DVDD", "supply", "the chip's core supply for the control pins, 1.08 to 1.32 V, or 0 V"),
    ("VSS", "ground", "substrate and return of every cell"),
    ("VREF", "output", "reference voltage, for 0 to 100 pF and no DC load"),
    ("TRIM0", "input", "trim code bit 0, static CMOS level in the DVDD domain"),
    ("TRIM1", "input", "trim code bit 1, static CMOS level in the DVDD domain"),
    ("TRIM2", "input", "trim code bit 2, static CMOS level in the DVDD domain"),
    ("PWRDN", "input", "power-down when high, static or driven CMOS level in the DVDD domain"),
    ("FINE0", "input", "fine trim bit 0 (quarter-unit segment of R2), static CMOS level in the DVDD domain"),
    ("FINE1", "input", "fine trim bit 1 (half-unit segment of R2), static CMOS level in the DVDD domain"),
]


class DatasheetError(Exception):
    """Input that the datasheet cannot be written from."""


# Inputs

def read_config(root):
    path = root / CONFIG
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    config = tomllib.loads(path.read_text())
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        extra = tomllib.loads((root / name).read_text())
        for key in ("spec", "corner", "bench"):
            config[key] = extra.get(key, []) + config.get(key, [])
    return config


def read_report(run):
    path = run / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: run signoff run {CONFIG} first")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not JSON: {error}") from None
    if "spec" not in report.get("checks", {}):
        raise DatasheetError(f"{path} has no spec check")
    return report


def read_table(run):
    """Rows of spec/table.md as dicts keyed by its header."""
    path = run / "spec" / "table.md"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if len(cells) < 2:
        raise DatasheetError(f"{path} holds no table")
    header = cells[0]
    return [dict(zip(header, row)) for row in cells[2:]]


def read_values(run):
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    values = {}
    with path.open(newline="") as handle:
        for line in csv.DictReader(handle):
            values.setdefault(line["row"], []).append((line["where"], float(line["value"])))
    return values


def git(root, *command):
    result = subprocess.run(["git", "-C", str(root), *command], capture_output=True)
    return result.stdout if result.returncode == 0 else None


def run_identity(root, run, report):
    """Date, commit and a sentence on how the commit was found."""
    finished = datetime.datetime.fromtimestamp((run / "report.json").stat().st_mtime,
                                               datetime.timezone.utc)
    date = finished.strftime("%Y-%m-%d %H:%M UTC")
    if report.get("commit"):
        commit = str(report["commit"])
        return date, commit, f"The report records commit {commit}."

    head = git(root, "rev-parse", "--short", "HEAD")
    if head is None:
        return date, "unknown", ("The report records no commit, and the checkout is not a git "
                                 "repository, so the commit is unknown.")
    commit = head.decode().strip()
    sentence = (f"The report records no commit, so {commit} is the checkout's HEAD when this "
                "datasheet was generated.")

    # Inputs that git tracks are compared with their hashes in the report
    tracked = set((git(root, "ls-tree", "-r", "--name-only", "HEAD") or b"").decode().split())
    inputs = {name: digest for name, digest in report.get("inputs", {}).items() if name in tracked}
    changed = sorted(name for name, digest in inputs.items()
                     if hashlib.sha256(git(root, "show", f"HEAD:{name}") or b"").hexdigest()
                     != digest)
    if changed:
        sentence += (f" Of the {len(inputs)} tracked inputs that the report lists, "
                     f"{len(changed)} differ from that commit: {', '.join(changed)}.")
    elif inputs:
        sentence += f" The {len(inputs)} tracked inputs that the report lists equal that commit's."
    return date, commit, sentence


# Sources

def bench_cells(run, bench):
    """Cells that a bench's runs held, split into extracted and schematic, or None."""
    extracted, schematic = set(), set()
    files = sorted((run / "spec" / bench).glob("*/cells.spice"))
    for path in files:
        for line in path.read_text().splitlines():
            match = re.match(r"^\* (epigap\w*)(, extracted by \w+)?\s*$", line)
            if match:
                (extracted if match.group(2) else schematic).add(match.group(1))
    return (extracted, schematic) if files else None


def describe_source(bench, cells, library):
    if cells is None:
        return "model" if bench == "model" else f"no run of {bench}"
    extracted, schematic = cells
    parts = []
    if extracted:
        parts.append("extracted " + ", ".join(sorted(extracted)))
    others = set(library) - UNIT_CELLS - extracted
    if schematic and schematic == others and extracted:
        parts.append("other cells schematic")
    elif schematic:
        parts.append("schematic " + ", ".join(sorted(schematic)))
    if bench == "model":
        return "model, against " + ", ".join(parts)
    return ", ".join(parts)


# Results table

def number(value):
    return f"{value:.5g}"


def span(values):
    if not values:
        return ""
    low, high = min(values), max(values)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def limit_text(limit):
    both = re.fullmatch(r"at least (\S+), at most (\S+)", limit)
    return f"{both.group(1)} to {both.group(2)}" if both else limit


def row_status(item, table_status):
    if item and item.get("pending"):
        return "open (pending)"
    if item and item["status"] == "fail":
        return "failed"
    text = table_status.replace(" on the schematic", "")
    if text == "missed (stretch)":
        return "missed (stretch, gates nothing)"
    return text


def results(config, report, run, values):
    table = read_table(run)
    rows = config.get("spec", [])
    if len(table) != len(rows):
        raise DatasheetError(f"spec/table.md has {len(table)} rows, {CONFIG} has {len(rows)}")
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    library = config.get("library", {}).get("cells", [])
    sources = {}

    lines = []
    for row, shown in zip(rows, table):
        if shown["Row"] != row.get("about", row["name"]):
            raise DatasheetError(f"spec/table.md row {shown['Row']!r} is not {row['name']} "
                                 f"of {CONFIG}: the configuration changed since the run")
        bench = row["figure"].split(".")[0]
        if bench not in sources:
            sources[bench] = describe_source(bench, bench_cells(run, bench), library)
        found = [value for _, value in values.get(row["name"], [])]
        typical = [value for where, value in values.get(row["name"], [])
                   if re.match(r"tt\b", where)]
        item = items.get(row["name"])
        lines.append({
            "name": row["name"],
            "about": shown["Row"],
            "limit": limit_text(shown["Limit"]),
            "unit": shown["Unit"],
            "least": number(min(found)) if found else "",
            "typical": span(typical) if found else "",
            "greatest": number(max(found)) if found else "",
            "status": row_status(item, shown["Status"]),
            "source": sources[bench],
            "note": item["text"] if item and not found else "",
            "pending": item.get("pending", "") if item else "",
        })
    return lines


# Model prediction, bench and figure of the prediction, then bench or row and figure of the circuit
MODEL_PAIRS = [
    ("VREF at 27 C, default codes (V)", ("model", "model_vref_27"), ("model", "vref_27")),
    ("Coarse code, best swept code beside it", ("model", "model_code"), ("model", "best_swept_code")),
    ("Fine code, best swept fine code beside it", ("model", "model_fine"), ("model", "best_swept_fine")),
    ("Box TC after trim (ppm/C)", ("tc", "model_box_tc"), ("tc", "box_tc")),
    ("VREF sigma/mean before trim", ("model", "model_spread"), ("row", "vref_spread")),
    ("Noise at 1 kHz (nV/rtHz)", ("model", "model_noise_1k"), ("row", "noise_1k")),
]


def bench_figures(run):
    """Every 'name = number' line that the command benches printed, by bench and run folder."""
    found = {}
    for log in sorted((run / "spec").glob("*/*/command.log")):
        bench, folder = log.parent.parent.name, log.parent.name
        for match in re.finditer(r"^(\w+)\s*=\s*(\S+)\s*$", log.read_text(), re.MULTILINE):
            found.setdefault(bench, {}).setdefault(folder, {})[match.group(1)] = float(match.group(2))
    return found


def model_figures(run, values):
    """Rows of (quantity, {corner: (model, circuit)}) where the run holds the model's figure."""
    printed = bench_figures(run)
    rows = []
    for quantity, (bench, name), (where, circuit_name) in MODEL_PAIRS:
        cells = {}
        for corner in CORNERS:
            model = printed.get(bench, {}).get(corner, {}).get(name)
            if model is None:
                continue
            if where == "row":
                circuit = [value for place, value in values.get(circuit_name, [])
                           if re.split(r"[\s,]", place)[0] == corner]
                circuit = circuit[0] if len(circuit) == 1 else None
            else:
                circuit = printed.get(where, {}).get(corner, {}).get(circuit_name)
            cells[corner] = (model, circuit)
        if cells:
            rows.append((quantity, cells))
    return rows


def model_lines(models):
    if not models:
        return ["The model figures were not in this run. Its logs hold no figure of the model, "
                "so no model prediction is given here.", ""]
    rows = []
    for quantity, cells in models:
        shown = []
        for corner in CORNERS:
            if corner not in cells:
                shown.append("")
                continue
            model, circuit = cells[corner]
            shown.append(f"{number(model)} / " + (number(circuit) if circuit is not None
                                                   else "no circuit figure"))
        rows.append((quantity, *shown))
    return ["The Python model is fitted at each corner to block simulations of the same run (one "
            "npn13G2, one rppd unit, a closed trim switch, the bias cells and the leakage "
            "canceller), and solves the core's node equations (doc/notes/model.md). Each cell "
            "gives the model's prediction, then the circuit's figure from the same run. The "
            "circuit's spread is the 30-sample row, at tt only, and the model's is at 25 C.", "",
            *table_lines(["Quantity, model / circuit", *CORNERS], rows), ""]


# Plots

def run_folder(run, bench, name):
    folder = run / "spec" / bench / name
    if not folder.is_dir():
        raise DatasheetError(f"{folder} is missing: the run has no {bench} run {name}")
    return folder


def data_file(folder, name, complex_names=None):
    if not (folder / name).is_file():
        raise DatasheetError(f"{folder / name} is missing")
    try:
        return measure.read_wrdata(folder / name, complex_names=complex_names)
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from None


def new_figure():
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.grid(True, which="both", color="0.88", linewidth=0.6)
    return figure, axes


def png_bytes(figure, name):
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100, pil_kwargs={"optimize": True})
    plt.close(figure)
    data = buffer.getvalue()
    if len(data) > MAX_PNG_BYTES:
        raise DatasheetError(f"{name} would be {len(data)} bytes, over {MAX_PNG_BYTES}")
    return data


def plot_temperature(run, values):
    figure, axes = new_figure()
    codes = {}
    for corner in CORNERS:
        folder = run_folder(run, "tc", corner)
        path = folder / "vref_trimmed.txt"
        log = folder / "command.log"
        if not path.is_file() or not log.is_file():
            raise DatasheetError(f"{folder} lacks vref_trimmed.txt or command.log")
        table = np.loadtxt(path, skiprows=1, ndmin=2)
        if table.shape[0] < 3 or table.shape[1] != 2:
            raise DatasheetError(f"{path} does not hold temperature and VREF columns")
        text = log.read_text()
        code = re.findall(r"^code = (\d+)\s*$", text, re.MULTILINE)
        fine = re.findall(r"^fine = (\d+)\s*$", text, re.MULTILINE)
        if len(code) != 1 or len(fine) != 1:
            raise DatasheetError(f"{log} does not print the chosen codes once")
        codes[corner] = f"{code[0]}/{fine[0]}"
        axes.plot(table[:, 0], table[:, 1], color=COLOURS[corner], marker=".",
                  label=f"{corner}, codes {codes[corner]}")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("VREF (V)")
    axes.legend()
    listed = ", ".join(f"{corner} (coarse/fine {code})" for corner, code in codes.items())
    return png_bytes(figure, "vref_temperature.png"), f"tc bench at {listed}"


def plot_supply(run, values):
    figure, axes = new_figure()
    for corner in CORNERS:
        sweep = data_file(run_folder(run, "psrr", corner), "psrr_dc.txt")
        axes.plot(sweep["v(vdd)"], sweep["v(vref)"], color=COLOURS[corner], label=corner)
    axes.axvspan(2.7, 3.6, color="0.94", zorder=0)
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("VREF (V)")
    axes.legend()
    return png_bytes(figure, "vref_supply.png"), f"psrr bench at {', '.join(CORNERS)} with 0 pF"


def plot_rejection(run, values):
    figure, axes = new_figure()
    for corner in CORNERS:
        ac = data_file(run_folder(run, "psrr", f"{corner}_cload_1e-11"), "psrr_ac.txt",
                       complex_names=("v(vref)",))
        axes.semilogx(ac["frequency"], -20 * np.log10(np.abs(ac["v(vref)"])),
                      color=COLOURS[corner], label=corner)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Supply rejection (dB)")
    axes.legend()
    return png_bytes(figure, "rejection.png"), f"psrr bench at {', '.join(CORNERS)} with 10 pF"


def plot_startup(run, values):
    figure, axes = new_figure()
    for cload, label, style in [("0", "0 pF", "-"), ("1e-10", "100 pF", "--")]:
        ramp = data_file(run_folder(run, "startup", f"ss_cold_cload_{cload}_ramp_1e-06"),
                         "startup.txt")
        shown = ramp["time"] <= 50e-6
        if cload == "0":
            axes.plot(ramp["time"][shown] * 1e6, ramp["v(sup)"][shown], color="0.55",
                      label="supply source")
        axes.plot(ramp["time"][shown] * 1e6, ramp["v(vref)"][shown], color="tab:blue",
                  linestyle=style, label=f"VREF, {label}")
    axes.set_xlim(0, 50)
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("Voltage (V)")
    axes.legend(loc="center right")
    return png_bytes(figure, "startup.png"), "startup bench at ss_cold with 0 and 100 pF"


def plot_wake(run, values):
    figure, axes = new_figure()
    wake = data_file(run_folder(run, "wake", "ss_cold_cload_1e-10"), "wake.txt")
    time = wake["time"] * 1e6
    axes.plot(time, wake["v(drive)"], color="0.55", label="PWRDN source")
    axes.plot(time, wake["v(xdut.xstartup.en)"], color="tab:orange", label="start-up enable")
    axes.plot(time, wake["v(vref)"], color="tab:blue", label="VREF")
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("Voltage (V)")
    axes.legend(loc="upper right")
    return png_bytes(figure, "wake.png"), "wake bench at ss_cold with 100 pF"


def plot_sequence(run, values):
    sequence = data_file(run_folder(run, "sequence", "tt_dramp_1e-06"), "sequence.txt")
    time = sequence["time"] * 1e6
    figure, (supplies, output) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True,
                                              gridspec_kw={"height_ratios": [1, 2]})
    for axes in (supplies, output):
        axes.grid(True, which="both", color="0.88", linewidth=0.6)
    supplies.plot(time, sequence["v(avdd)"], color="0.55", label="AVDD")
    supplies.plot(time, sequence["v(dvdd)"], color="tab:green", label="DVDD")
    supplies.set_ylabel("Supply (V)")
    supplies.legend(loc="center right")
    output.plot(time, sequence["v(vref)"], color="tab:blue", label="VREF")
    running = sequence["v(vref)"][sequence["v(vref)"] > 0.5]
    if running.size:
        output.set_ylim(running.min() - 0.01, running.max() + 0.01)
    output.set_xlabel("Time (us)")
    output.set_ylabel("VREF (V)")
    return png_bytes(figure, "sequence.png"), "sequence bench at tt with 1 us DVDD ramps"


def plot_noise(run, values):
    figure, axes = new_figure()
    at_1k = dict(values.get("noise_1k", []))
    corners = [corner for corner in CORNERS if (run / "spec" / "noise" / corner).is_dir()]
    if not corners:
        raise DatasheetError(f"{run / 'spec' / 'noise'} holds no run at {', '.join(CORNERS)}")
    for corner in corners:
        sweep = data_file(run_folder(run, "noise", corner), "noise_density.txt")
        density = sweep["onoise_spectrum"] * 1e9

        # The sweep must be the run that gave noise_1k, so its 1 kHz point is held to that row
        point = np.interp(3.0, np.log10(sweep["frequency"]), density)
        if corner not in at_1k or abs(point / at_1k[corner] - 1) > 0.01:
            raise DatasheetError(f"noise sweep at {corner} gives {point:.4g} nV/rtHz at 1 kHz, "
                                 f"noise_1k is {at_1k.get(corner)}")
        axes.loglog(sweep["frequency"], density, color=COLOURS[corner], label=corner)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output noise (nV/rtHz)")
    axes.legend()
    return png_bytes(figure, "noise.png"), f"noise bench at {', '.join(corners)} with 0 pF"


def read_draws(folder):
    """Codes and box TC of each mismatch draw of a tc run over samples at tt."""
    draws = {}
    for log in sorted((folder / "spec" / "tc").glob("tt_sample_*/command.log")):
        sample = int(log.parent.name.rsplit("_", 1)[1])
        found = {}
        for name in ["code", "fine", "box_tc", "best_code", "best_fine", "best_box_tc"]:
            values = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", log.read_text(), re.MULTILINE)
            if len(values) != 1:
                raise DatasheetError(f"{log} does not print {name} once")
            found[name] = float(values[0])
        draws[sample] = found
    if not draws:
        raise DatasheetError(f"{folder} holds no tc run over samples at tt")
    return dict(sorted(draws.items()))


def plot_draws(draws, limit):
    figure, axes = new_figure()
    samples = list(draws)
    axes.plot(samples, [draw["box_tc"] for draw in draws.values()], "o", color="tab:blue",
              label="codes of the search")
    axes.plot(samples, [draw["best_box_tc"] for draw in draws.values()], "o", color="tab:orange",
              markerfacecolor="none", markersize=9, label="best swept codes")
    if limit is not None:
        axes.axhline(limit, color="tab:red", linewidth=1, label=f"row limit, {limit:g} ppm/C")
    axes.set_xlabel("Mismatch draw")
    axes.set_ylabel("Box TC after both trims (ppm/C)")
    axes.set_ylim(bottom=0)
    axes.legend()
    return png_bytes(figure, DRAWS_PNG)


def draws_lines(draws, run_name):
    if draws is None:
        return ["No tc run over mismatch draws was given (`make draws`), so the plot of the box "
                "TC over draws is left out.", ""]
    boxes = [draw["box_tc"] for draw in draws.values()]
    agree = sum(draw["box_tc"] == draw["best_box_tc"] for draw in draws.values())
    return [f"![Box TC over mismatch draws](img/{DRAWS_PNG})", "",
            f"Box TC at tt over {len(draws)} mismatch draws after both trims, from {run_name}. "
            f"The search's codes give {min(boxes):.2f} to {max(boxes):.2f} ppm/C, and they are "
            f"the best of the swept codes in {agree} of {len(draws)} draws. The tc bench sweeps "
            "every coarse code at the default fine code and every fine code at the coarse code "
            "that the search picked.", ""]


PLOTS = [
    ("vref_temperature.png", "VREF against temperature after the coarse and fine trims",
     plot_temperature),
    ("vref_supply.png", "VREF against supply", plot_supply),
    ("rejection.png", "Small-signal supply rejection against frequency with 10 pF", plot_rejection),
    ("startup.png", "Start-up from a 1 us supply ramp at ss_cold", plot_startup),
    ("wake.png", "Power-down through the supply ramp, wake-up at 50 us and a 1 us PWRDN pulse "
                 "at 120 us", plot_wake),
    ("noise.png", "Output noise density", plot_noise),
    ("sequence.png", "AVDD up with DVDD at 0 V, then DVDD up with the default code, down, up with "
                     "coarse 3 and fine 1, down, and up with PWRDN high", plot_sequence),
]

# What a plot shows that its caption alone would not
NOTES = {
    "sequence.png": "While DVDD is at 0 V the shifters hold the default codes, so VREF stays at "
                    "the default codes' value through each DVDD fall. The last DVDD ramp carries "
                    "PWRDN high, and VREF falls to VSS.",
    "rejection.png": "Each curve is the AC transfer at its corner's own supply, so its "
                     "low-frequency end is the slope of VREF against VDD there. The DC supply "
                     "rejection row instead takes the span of VREF over 2.7 to 3.6 V, which is "
                     "why the two differ at ff_hot.",
}


# Document

def table_lines(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def corner_text(corner):
    parts = [f"{corner['process']}", f"{corner['vdd']} V", f"{corner['temp']} C"]
    passives = [f"{key} {corner[key]}" for key in ("res", "cap", "hbt") if key in corner]
    return ", ".join(parts + passives)


def document(config, report, run, identity, rows, models, captions, layout, draws=None,
             draws_name="", tapeout=()):
    date, commit, commit_sentence = identity
    lines = [
        "<!-- Generated by doc/datasheet.py from the last sign-off run. Do not edit by hand. -->",
        "",
        "# epigap datasheet",
        "",
        "epigap is a bandgap voltage reference macro for IHP SG13G2 that needs no operational "
        "amplifier. Its core is three npn13G2 transistors with rppd resistors. Q3 holds VREF "
        "at VBE3 + R2 IC2, where IC2 is the PTAT current that the VBE difference of Q1 and Q2 "
        "(area ratio 1:10) drives through R3, so no amplifier offset enters VREF. A cascoded "
        "hv PMOS source, biased "
        "from a PTAT replica of the core, feeds VREF. A start-up cell kicks the replica out of "
        "its zero-current state, a 3-bit coarse and a 2-bit fine trim on R2 set the temperature "
        "coefficient, and a leakage canceller returns Q2's collector-substrate current. Part of "
        "R3 is rhigh, whose negative temperature coefficient flattens the bow of VREF. VREF is "
        "near 1.03 V.",
        "",
        "## Pins",
        "",
        *table_lines(["Pin", "Direction", "Description"], PINS),
        "",
        "The TRIM and FINE pins must be tied or driven, never left open. Coarse code 4 "
        "(TRIM2..0 = 100) with fine code 2 (FINE1..0 = 10) is the untrimmed default. Each "
        "coarse step moves the temperature coefficient by about 31 ppm/C and each fine step by "
        "less than a quarter of that, because the closed fine switch and its wiring sit across "
        "the fine segment. With FINE tied to 10 the coarse ladder works alone. The codes are "
        "picked from VREF measured at 27 and 100 C at the default codes, with the model's "
        "curves (`make trim`).",
        "",
        "With PWRDN high the mirror's gate line is held at VDD, the start-up kick is clamped "
        "off, VREF is pulled to VSS and the macro draws only leakage. When PWRDN falls, the "
        "start-up cell starts the replica as it does after a supply ramp. PWRDN may be tied to "
        "VDD while the supply ramps, and tied low the macro runs as without the pin.",
        "",
        "## Operating conditions",
        "",
        *table_lines(["Condition", "Range"], [
            ("Supply VDD", "2.7 to 3.6 V"),
            ("Temperature", "-40 to 125 C"),
            ("Load on VREF", "0 to 100 pF, no DC load"),
            ("Trim codes", "coarse 0 to 7, 4 by default; fine 0 to 3, 2 by default; static"),
        ]),
        "",
        "The figures are simulated at three corners, in which MOS, HBT, resistor and capacitor "
        "corners move together:",
        "",
        *table_lines(["Corner", "Conditions"],
                     [(corner["name"], corner_text(corner)) for corner in config["corner"]]),
        "",
        "## Results",
        "",
        f"Every figure below is from the sign-off run (`signoff run {CONFIG}`, signoff "
        f"{report.get('version', 'of unknown version')}) whose report was written at {date}. "
        f"{commit_sentence} The run ended SIGNOFF {report.get('verdict', 'without a verdict')}.",
        "",
        "Min and max are over every corner and condition of the row, and typical is the tt "
        "value (a range where a row has several conditions at tt). The source says what the "
        "row's testbench simulated. signoff's own table says \"on the schematic\" for a row "
        "whose testbench also holds schematic cells.",
        "",
        *table_lines(
            ["Row", "Parameter", "Limit", "Min", "Typical", "Max", "Unit", "Status", "Source"],
            [(f"`{row['name']}`", row["about"], row["limit"], row["least"] or "none",
              row["typical"] or ("not at tt" if row["least"] else "none"),
              row["greatest"] or "none", row["unit"], row["status"], row["source"])
             for row in rows]),
        "",
    ]
    for row in rows:
        if row["note"] or row["pending"]:
            text = f"`{row['name']}` has no figure in this run ({row['note']})." if row["note"] \
                else f"`{row['name']}` is open."
            if row["pending"]:
                text += f" signoff/pending lists it as {row['pending'].rstrip('.')}."
            lines += [text, ""]

    matched = sorted(path.parent.name for path in (run / "cells").glob("*/netgen.out")
                     if "Circuits match uniquely" in path.read_text())
    if matched:
        lines += ["In this run " + ", ".join(matched) + " were extracted from their layouts in "
                  "build/gds, and netgen matched each extracted netlist to its schematic in cells/. "
                  "The unit cells that the model's block benches use alone are schematics.", ""]

    lines += ["## Model", "", *model_lines(models)]

    lines += ["## Plots", ""]
    for name, title, source in captions:
        lines += [f"![{title}](img/{name})", "",
                  f"{title}, from the {source} in the sign-off run of {date} "
                  f"(commit {commit})." + (f" {NOTES[name]}" if name in NOTES else ""), ""]
    lines += draws_lines(draws, draws_name)
    lines += ["## Layout", "", *layout_lines(layout)]
    lines += list(tapeout)
    return "\n".join(lines)


def tapeout_lines(root, lef_path):
    """Fill, density and antenna figures from the last `make density` and `make antenna`."""
    lines = ["## Tape-out", "",
             "The macro carries the kit's no-fill marker on every fill layer over its outline, so a "
             "chip's fill stays out of it and the extracted netlist stays the one simulated here. The "
             "Activ marker leaves holes over the devices themselves, where the filler's own spacing "
             "keeps fill out. AVDD, DVDD and VSS are also TopMetal1 straps, and TopMetal2 is left "
             "empty with no obstruction, so a chip's TopMetal2 stripe can cross the macro and drop "
             "vias onto the VSS and DVDD straps.", ""]
    density = root / DENSITY
    if density.is_file():
        figures = json.loads(density.read_text())
        verdict = ("passes every rule of the kit's density deck" if figures["tile_passed"]
                   else "fails the kit's density deck")
        lines += [f"In `make density` a test tile (the macro in the middle of an 800 by 800 um seal ring, filled by the "
                  f"kit's filler) {verdict}, with {figures['fill_inside_macro']} fill shapes inside "
                  "the macro. The macro's own density is for a chip's window budget, and the macro "
                  "alone is not meant to meet the chip's minimums:", "",
                  *table_lines(["Layer", "Tile (%)", "Macro alone (um2)", "Macro alone (%)"],
                               [(layer, f"{tile:.3f}", f"{figures['macro'][layer][0]:.1f}",
                                 f"{figures['macro'][layer][1]:.2f}")
                                for layer, tile in figures["tile"].items()]), ""]
    else:
        lines += [f"No density run was found ({DENSITY}: run make density).", ""]
    antenna = root / ANTENNA
    if antenna.is_file():
        cells = json.loads(antenna.read_text())["cells"]
        clean = [name for name, count in cells.items() if count == 0]
        lines += [f"In `make antenna` the kit's antenna deck finds no violation in {len(clean)} of {len(cells)} "
                  "cells (every leaf and the macro)." if len(clean) == len(cells) else
                  "The kit's antenna deck fails on " + ", ".join(
                      f"{name} ({count})" for name, count in cells.items() if count != 0) + ".", ""]
    else:
        lines += [f"No antenna run was found ({ANTENNA}: run make antenna).", ""]
    if lef_path.is_file():
        figures = []
        for name, body in re.findall(r"^\s*PIN (\w+)\n(.*?)^\s*END \1", lef_path.read_text(),
                                     re.MULTILINE | re.DOTALL):
            figures += [(name, kind, area) for kind, area in
                        re.findall(r"(ANTENNA\w+AREA) ([0-9.]+)", body)]
        if figures:
            lines += ["The LEF carries the antenna figures a chip's router needs:", "",
                      *table_lines(["Pin", "LEF figure", "Area (um2)"], figures), ""]
    lines += [f"![The macro in the filled tile](img/{FILL_PNG})", "",
              "The macro in the middle of the filled test tile, drawn by doc/layout_png.py from "
              "build/gds/epigap_tile.gds.", ""]
    return lines


def read_lef(path):
    """Size and pin rectangles of the macro's LEF abstract."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: run make gds")
    text = path.read_text()
    size = re.search(r"^\s*SIZE ([0-9.]+) BY ([0-9.]+) ;", text, re.MULTILINE)
    if not size:
        raise DatasheetError(f"{path} has no SIZE")
    width, height = float(size.group(1)), float(size.group(2))
    pins = {}
    for name, body in re.findall(r"^\s*PIN (\w+)\n(.*?)^\s*END \1", text, re.MULTILINE | re.DOTALL):
        rect = re.search(r"LAYER (\w+) ;\s*RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;", body)
        if not rect:
            raise DatasheetError(f"{path}: pin {name} has no rectangle")
        x1, y1, x2, y2 = (float(value) for value in rect.groups()[1:])
        gaps = {"left": x1, "right": width - x2, "bottom": y1, "top": height - y2}
        side = "strap, bottom to top" if y1 == 0 and y2 == height else min(gaps, key=gaps.get)
        pins[name] = (rect.group(1), side, (x1 + x2) / 2, (y1 + y2) / 2)
    return width, height, pins


def read_area(macro_run):
    """The macro's area from its sign-off report, or None where there is no such run."""
    report = macro_run / "report.json"
    if not report.is_file():
        return None
    return json.loads(report.read_text()).get("figures", {}).get("epigap.area_um2")


def layout_lines(layout):
    width, height, pins, area, macro_run = layout
    rows = [(name, side, metal, f"{x:.1f}, {y:.1f}") for name, (metal, side, x, y) in pins.items()]
    area_text = (f"Its area in the macro's sign-off run (`signoff run {macro_run}`) is {area:.0f} um2."
                 if area is not None else "No sign-off run of the macro was found, so its area "
                 "is not given here.")
    return [f"![Drawn macro](img/{MACRO_PNG})", "",
            f"The macro as drawn by layout/epigap.py, {width:.1f} by {height:.1f} um from its LEF "
            f"abstract ({LEF}). {area_text} The signal pins are on metal at the macro's edge, and the supplies are TopMetal1 straps (each also has a tab at the edge):", "",
            *table_lines(["Pin", "Side", "Metal", "Centre (um)"], rows), "",
            f"![Drawn core](img/{LAYOUT_PNG})", "",
            "Drawn core (Q1 to Q3, R1 to R3 and Cc). Both pictures are drawn by doc/layout_png.py "
            "from build/gds.", ""]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", type=Path, default=Path.cwd(),
                        help="checkout that made the run (configuration and git)")
    parser.add_argument("--run", type=Path, help=f"sign-off run folder, ROOT/{RUN} by default")
    parser.add_argument("--out", type=Path, default=PROJECT / "doc",
                        help="folder of datasheet.md and img/")
    parser.add_argument("--lef", type=Path, help=f"the macro's LEF, ROOT/{LEF} by default")
    parser.add_argument("--macro-run", type=Path,
                        help=f"the macro's sign-off run folder, ROOT/{MACRO_RUN} by default")
    parser.add_argument("--draws", type=Path,
                        help=f"tc run over mismatch draws at tt, ROOT/{DRAWS} if it is there")
    args = parser.parse_args(argv)
    run = args.run or args.root / RUN

    try:
        report = read_report(run)
        config = read_config(args.root)
        values = read_values(run)
        rows = results(config, report, run, values)
        identity = run_identity(args.root, run, report)
        width, height, pins = read_lef(args.lef or args.root / LEF)
        macro_run = args.macro_run or args.root / MACRO_RUN
        layout = (width, height, pins, read_area(macro_run), "signoff/epigap_macro.toml")
        for picture in (LAYOUT_PNG, MACRO_PNG):
            if not (args.out / "img" / picture).is_file():
                raise DatasheetError(f"{args.out / 'img' / picture} is missing: "
                                     "run doc/layout_png.py after make gds")

        pictures, captions = {}, []
        for name, title, plot in PLOTS:
            pictures[name], where = plot(run, values)
            captions.append((name, title, where))
        models = model_figures(run, values)
        draws_folder = args.draws or args.root / DRAWS
        draws = None
        if args.draws or draws_folder.is_dir():
            draws = read_draws(draws_folder)
            limits = [spec["max"] for spec in config["spec"] if spec["name"] == "box_tc_trimmed"]
            pictures[DRAWS_PNG] = plot_draws(draws, limits[0] if limits else None)
        text = document(config, report, run, identity, rows, models, captions, layout, draws,
                        f"`signoff sim {CONFIG} tc --corner tt --samples {len(draws or {})}` "
                        f"(`make draws`) in {args.draws or DRAWS}",
                        tapeout_lines(args.root, args.lef or args.root / LEF))
    except (DatasheetError, OSError, ValueError, KeyError) as error:
        sys.exit(f"datasheet: {error}; nothing was written")

    # Nothing is written until every part is ready
    (args.out / "img").mkdir(parents=True, exist_ok=True)
    for name, data in pictures.items():
        (args.out / "img" / name).write_bytes(data)
    (args.out / "datasheet.md").write_text(text)
    print(f"wrote {args.out / 'datasheet.md'} and {len(pictures)} plots")


if __name__ == "__main__":
    main()
