"""Core model: hand-solved core, fit recovery, block files and unit counts."""

import re
from pathlib import Path

import numpy as np
import pytest

from epigap import model

ROOT = Path(__file__).resolve().parent.parent


def ideal_fit(unit_resistance, saturation, i0, nf=1.0, high_resistance=1900.0):
    """Devices with no base current, Early effect, leakage or series resistance."""
    flat = model.table([0.0, 3.0], [unit_resistance, unit_resistance])
    high = model.table([0.0, 3.0], [high_resistance, high_resistance])
    tiny = model.table([0.0, 3.0], [1e-9, 1e-9])
    return {
        "npn": {"nf": nf, "is0": saturation, "vaf": np.inf, "re": 0.0, "ibs": 0.0, "nb": 1.0,
                "leak_slope": 0.0, "leak_offset": 0.0},
        "rppd": flat,
        "rhigh": high,
        "switch": {name: tiny for name in model.BLOCKS["switch"][2:]},
        "bias": model.table([0.0, 3.0], [i0, i0]),
        "leak": model.table([0.0, 3.0], [0.0, 0.0]),
    }


def test_solver_matches_a_core_solved_by_hand():
    # Worked forward from Q2's current at 27 C, codes 4 and 2 (R2 = 39.5 units, switches shorted)
    temp, r, rhigh, saturation = 27.0, 6000.0, 1900.0, 1e-17
    vt = model.thermal_voltage(temp)
    i2 = 20e-9
    ve2 = (12 * r + 2 * rhigh) * 80 * i2
    va = vt * np.log(i2 / saturation) + ve2
    i1 = saturation * np.exp(va / vt)
    vref = va + 4 * r * 8 * i1
    vb = vref - 39.5 * r * 80 * i2
    i3 = saturation * np.exp(vb / vt)
    i0 = 8 * i1 + 80 * i2 + 8 * i3

    point, _ = model.solve(ideal_fit(r, saturation, i0, high_resistance=rhigh), temp, (4, 2))

    # Q1 and Q3 run at different densities, so IC1/IC3 is not R2/R1
    assert abs(np.log(i1 / i3)) > 1
    assert point["vref"] == pytest.approx(vref, abs=1e-7)
    assert point["b"] == pytest.approx(vb, abs=1e-7)
    assert point["i1"] == pytest.approx(i1, rel=1e-5)
    assert point["i2"] == pytest.approx(i2, rel=1e-5)
    assert point["i3"] == pytest.approx(i3, rel=1e-5)


def write_block(folder, name, rows):
    lines = [f"# epigap block data: {name}", " ".join(model.BLOCKS[name])]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in rows]
    (Path(folder) / f"{name}.txt").write_text("\n".join(lines) + "\n")


KNOWN = {"nf": 1.02, "is": 2e-18, "re": 40.0, "vaf": 60.0, "ibs": 3e-21, "nb": 1.05}


def npn_rows(temps):
    rows = []
    for temp in temps:
        vt = model.thermal_voltage(temp)
        # IS rises with temperature as a real junction's does, so the window moves
        saturation = KNOWN["is"] * np.exp(0.05 * (temp - 27))
        for vce in [0, 0.3, 0.6, 0.9, 1.2]:
            ic = np.logspace(-10, -4.5, 120)
            vbe = (KNOWN["nf"] * vt * np.log(ic / (saturation * (1 + vce / KNOWN["vaf"])))
                   + KNOWN["re"] * ic)
            ib = KNOWN["ibs"] * np.exp(0.05 * (temp - 27)) * np.exp(vbe / (KNOWN["nb"] * vt))
            leak = 1e-13 * (1 + vbe + vce)
            for row in zip(vbe, ic, ib, leak):
                v, c, b, s = row
                rows.append([temp, vce, v, c + s, b, c + b, s])
    return rows


def test_fit_recovers_known_parameters(tmp_path):
    write_block(tmp_path, "npn", npn_rows([-40.0, 27.0, 125.0]))
    block = model.read_block(tmp_path, "npn")
    for temp in [-40.0, 27.0, 125.0]:
        params = model.fit_npn(block, temp)
        assert params["nf"] == pytest.approx(KNOWN["nf"], rel=1e-4)
        assert params["re"] == pytest.approx(KNOWN["re"], rel=1e-2)
        assert params["is0"] == pytest.approx(KNOWN["is"] * np.exp(0.05 * (temp - 27)), rel=1e-3)
        assert params["vaf"] == pytest.approx(KNOWN["vaf"], rel=1e-2)
        assert params["nb"] == pytest.approx(KNOWN["nb"], rel=1e-4)
        assert model.substrate_current(params, 1.0) == pytest.approx(2e-13, rel=1e-3)


def test_missing_block_fails(tmp_path):
    with pytest.raises(model.BlockError, match="missing"):
        model.read_block(tmp_path, "rppd")


def test_garbled_block_fails(tmp_path):
    write_block(tmp_path, "rppd", [[27.0, 0.5, 6000.0]])
    path = tmp_path / "rppd.txt"
    path.write_text(path.read_text().replace("6.000000000e+03", "6.0e+03ohm"))
    with pytest.raises(model.BlockError, match="not a number"):
        model.read_block(tmp_path, "rppd")


def test_block_with_wrong_columns_fails(tmp_path):
    path = tmp_path / "bias.txt"
    path.write_text("# epigap block data: bias\ntemp i0\n27 1e-5\n")
    with pytest.raises(model.BlockError, match="columns"):
        model.read_block(tmp_path, "bias")


def test_block_off_the_temperature_grid_fails(tmp_path):
    write_block(tmp_path, "rppd", [[temp, 0.5, 6000.0] for temp in range(-40, 120, 5)])
    with pytest.raises(model.BlockError, match="temperatures"):
        model.on_grid(model.read_block(tmp_path, "rppd"), "rppd")


def units_in(cell_file, prefix, cell):
    """Instances of a cell whose names start with prefix."""
    text = (ROOT / "cells" / cell_file).read_text()
    return len(re.findall(rf"^{prefix}\S*\s.*\s{cell}\s*$", text, re.MULTILINE | re.IGNORECASE))


def test_unit_counts_equal_the_schematic():
    per_cluster = len(re.findall(r"^xq\d+ C B E VSS npn13G2",
                                 (ROOT / "cells" / "epigap_npn8.spice").read_text(), re.MULTILINE))
    assert model.Q1_UNITS == per_cluster * units_in("epigap_core.spice", "xq1", "epigap_npn8")
    assert model.Q2_UNITS == per_cluster * units_in("epigap_core.spice", "xq2", "epigap_npn8")
    assert model.Q3_UNITS == per_cluster * units_in("epigap_core.spice", "xq3", "epigap_npn8")
    assert model.QA_UNITS == per_cluster * units_in("epigap_replica.spice", "xqa", "epigap_npn8")
    assert model.QB_UNITS == per_cluster * units_in("epigap_replica.spice", "xqb", "epigap_npn8")
    assert model.R1_UNITS == units_in("epigap_core.spice", "xr1", "epigap_runit")
    assert model.R3_UNITS == units_in("epigap_core.spice", "xr3", "epigap_runit")
    assert model.R2_FIXED_UNITS == units_in("epigap_core.spice", "xr2f", "epigap_runit")
    segments = tuple(units_in("epigap_core.spice", f"xr2t{units}", "epigap_runit")
                     for units in (1, 2, 4))
    assert segments == model.R2_SEGMENT_UNITS
    fine = tuple(units_in("epigap_core.spice", prefix, "epigap_runit") for prefix in ("xr2q", "xr2h"))
    assert fine == model.R2_FINE_PARALLEL
    assert model.R3_HIGH_UNITS == units_in("epigap_core.spice", "xr3h", "epigap_hunit")
    assert model.RB_UNITS == units_in("epigap_replica.spice", "xrb", "epigap_runit")
    assert model.RB_HIGH_UNITS == units_in("epigap_replica.spice", "xrbh", "epigap_hunit")


def test_mirror_units_equal_the_schematic():
    text = (ROOT / "cells" / "epigap_mirror.spice").read_text()
    units = re.findall(r"^(xmd|xma|xmo\d+) \S+ PG VDD VDD sg13_hv_pmos w=([0-9.]+)u l=([0-9.]+)u",
                       text, re.MULTILINE)
    assert sum(name.startswith("xmo") for name, _, _ in units) == model.MIRROR_OUTPUT_UNITS
    assert len(units) == model.MIRROR_OUTPUT_UNITS + 2
    for _, width, length in units:
        assert float(width) * float(length) == pytest.approx(model.MIRROR_UNIT_AREA)


def test_spread_of_the_mirror_and_rb_against_the_replica():
    # The hand-solved core of test_solver, with the mirror's output at gm/ID 6 and its copy at 9
    temp, r, rhigh, saturation = 27.0, 6000.0, 1900.0, 1e-17
    vt = model.thermal_voltage(temp)
    i2 = 20e-9
    va = vt * np.log(i2 / saturation) + (12 * r + 2 * rhigh) * 80 * i2
    i1 = saturation * np.exp(va / vt)
    vref = va + 4 * r * 8 * i1
    i3 = saturation * np.exp((vref - 39.5 * r * 80 * i2) / vt)
    fit = ideal_fit(r, saturation, 8 * i1 + 80 * i2 + 8 * i3, high_resistance=rhigh)
    fit["mirror"] = {"out": 6.0, "copy": 9.0}
    sigmas = {"npn_area": 0.1, "rppd_sheet": 0.015, "rhigh_sheet": 0.05, "pmos_vt": 0.0045,
              "pmos_beta": 0.004}
    _, terms = model.spread({temp: fit}, temp, model.DEFAULT, sigmas)

    # Every I0 term goes through the same dVREF/d ln I0, so each is checked against the
    # replica's: sigma ln I0 = 0.1 sqrt(1/8 + 1/80) / ln 10 = 0.016104. With k = 1/ln 10, the
    # mirror's is sqrt(0.0045^2/71.68 ((6 + 9k)^2 + 36/13 + (9k)^2)
    # + 0.004^2/71.68 ((1 + k)^2 + 1/13 + k^2)) = 0.0057753
    assert terms["mirror"] / terms["i0"] == pytest.approx(0.35862, rel=1e-3)

    # RB: 6 units of 6 kohm at 0.3128 % each and one of 1.9 kohm at 1.081 %, over 37.9 kohm
    assert terms["rb"] / terms["i0"] == pytest.approx(-0.082489, rel=1e-3)


def test_trim_plan_steers_a_parabola_to_its_best_setting():
    # A coarse code steps the slope by 2 uV/K and a fine code by a quarter of that
    temps = model.TEMPERATURES
    curves = {(code, fine): 1.04 - 1.8e-7 * (temps - 42.5) ** 2
              + ((code - 4) + (fine - 2) / 4) * 2e-6 * (temps - 27)
              for code, fine in model.SETTINGS}
    plan = model.trim_plan(curves)
    assert plan["curvature"] == pytest.approx(1.8e-7, rel=1e-6)

    # A part whose chord at the default codes is 4.5 uV/K steeper than the model's needs two
    # coarse codes and one fine code up
    tilt = 4.5e-6
    vref_27 = np.interp(27, temps, curves[model.DEFAULT])
    vref_100 = np.interp(100, temps, curves[model.DEFAULT]) - tilt * 73
    setting = model.pick_setting(curves, vref_27, vref_100)
    boxes = {s: model.predicted_box_tc(curves, s, vref_27, vref_100) for s in model.SETTINGS}
    assert setting == (6, 3)
    assert setting == min(boxes, key=boxes.get)
