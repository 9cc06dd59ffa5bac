"""Node-equation model of the epigap core, fitted to block data of one corner."""

import re
from pathlib import Path

import numpy as np
from scipy import optimize

from epigap import measure

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

# Units of the drawn core and the replica. They are design constants on purpose: a slip in the
# circuit must show as a disagreement, not be followed by the model.
Q1_UNITS = 8
Q2_UNITS = 80
Q3_UNITS = 8
QA_UNITS = 8
QB_UNITS = 80
R1_UNITS = 4
R3_UNITS = 12
R3_HIGH_UNITS = 2
R2_FIXED_UNITS = 35
# R2 trim segments in units, bit 0 to bit 2; a segment is shorted by its switch when the bit is 0
R2_SEGMENT_UNITS = (1, 2, 4)
# Fine segments, FINE0 and FINE1: a quarter and a half unit, made of four and two units in parallel
R2_FINE_PARALLEL = (4, 2)
RB_UNITS = 6
RB_HIGH_UNITS = 1
# Mirror units of 12.8 by 5.6 um: the diode MD, the copy MA into QA and 13 output units into VREF
MIRROR_UNIT_AREA = 12.8 * 5.6
MIRROR_OUTPUT_UNITS = 13

# Resistors of the macro that make noise at VREF, by the kit's model
RESISTOR_UNITS = {
    "res_rppd": (R1_UNITS + R3_UNITS + R2_FIXED_UNITS + sum(R2_SEGMENT_UNITS)
                 + sum(R2_FINE_PARALLEL) + RB_UNITS),
    "rmod_rhigh": R3_HIGH_UNITS + RB_HIGH_UNITS,
    "rmod_rsil": 0,
}

TEMPERATURES = np.arange(-40, 126, 5.0)
CODES = range(8)
FINE_CODES = range(4)
DEFAULT_FINE = 2
# Every trim setting, as (coarse code, fine code)
SETTINGS = [(code, fine) for code in CODES for fine in FINE_CODES]
DEFAULT = (4, DEFAULT_FINE)

# Per-unit collector current window of the fits. Q2 runs near 20 nA a unit and Q1 near 2 uA.
FIT_WINDOW = (1e-9, 1e-5)

BLOCK_TITLE = "# epigap block data: "
BLOCKS = {
    "npn": ["temp", "vce", "vbe", "ic", "ib", "ie", "is"],
    "rppd": ["temp", "vcm", "r"],
    "rhigh": ["temp", "vcm", "r"],
    "switch": ["temp", "vb", "ron0", "ron1", "ron2", "ronf0", "ronf1"],
    "bias": ["temp", "vref", "i0"],
    "bias_noise": ["freq", "in"],
    "leak": ["temp", "vb", "icancel"],
    "mirror": ["temp", "gmid_out", "gmid_copy"],
    "macro": ["code", "fine", "temp", "vref", "va", "vb", "isup"],
}


class BlockError(ValueError):
    """A block file is missing, garbled or off its grid."""


def thermal_voltage(temp):
    return BOLTZMANN * (np.asarray(temp) + KELVIN) / CHARGE


# Block files

def read_block(folder, name):
    path = Path(folder) / f"{name}.txt"
    if not path.is_file():
        raise BlockError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3 or lines[0].strip() != BLOCK_TITLE + name:
        raise BlockError(f"{path}: no block header")
    columns = lines[1].split()
    if columns != BLOCKS[name]:
        raise BlockError(f"{path}: columns {columns}, expected {BLOCKS[name]}")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BlockError(f"{path}, line {number}: not a number") from None
        if len(values) != len(columns) or not np.all(np.isfinite(values)):
            raise BlockError(f"{path}, line {number}: expected {len(columns)} finite numbers")
        rows.append(values)
    table = np.array(rows)
    return {column: table[:, index] for index, column in enumerate(columns)}


def on_grid(block, name, column="temp"):
    found = np.unique(block[column])
    if found.size != TEMPERATURES.size or not np.allclose(found, TEMPERATURES):
        raise BlockError(f"{name}: temperatures are not -40 to 125 C in 5 C steps")


def read_blocks(folder, names=tuple(BLOCKS)):
    blocks = {name: read_block(folder, name) for name in names}
    for name in blocks:
        if name != "bias_noise":
            on_grid(blocks[name], name)
    return blocks


# Fits

def fit_vbe(vbe, ic, temp):
    """VBE = NF VT ln(IC/IS) + RE IC, by linear least squares in (ln IC, 1, IC)."""
    vt = thermal_voltage(temp)
    basis = np.column_stack([np.log(ic), np.ones_like(ic), ic])
    (slope, offset, re), *_ = np.linalg.lstsq(basis, vbe, rcond=None)
    nf = slope / vt
    return {"nf": nf, "is": np.exp(-offset / slope), "re": re}


def fit_early(vce, saturation):
    """IS(VCE) = IS0 (1 + VCE/VAF)."""
    slope, intercept = np.polyfit(vce, saturation, 1)
    return {"is0": intercept, "vaf": intercept / slope}


def fit_base(vbe, ib, temp):
    """IB = IBS exp(VBE / (NB VT))."""
    vt = thermal_voltage(temp)
    slope, offset = np.polyfit(vbe, np.log(ib), 1)
    return {"ibs": np.exp(offset), "nb": 1 / (slope * vt)}


def fit_npn(block, temp):
    """Parameters of one npn13G2 unit at one temperature."""
    rows = np.isclose(block["temp"], temp)
    vce = block["vce"][rows]
    vbe = block["vbe"][rows]
    transport = block["ic"][rows] - block["is"][rows]
    window = (transport > FIT_WINDOW[0]) & (transport < FIT_WINDOW[1])

    # NF and RE at VCE = 0, then IS at every VCE with those held
    diode = window & np.isclose(vce, 0)
    if diode.sum() < 10:
        raise BlockError(f"npn at {temp} C: fewer than 10 points in the fit window at VCE 0")
    params = fit_vbe(vbe[diode], transport[diode], temp)
    vt = thermal_voltage(temp)
    levels = np.unique(vce)
    saturation = []
    for level in levels:
        points = window & np.isclose(vce, level)
        excess = vbe[points] - params["re"] * transport[points]
        saturation.append(np.exp(np.mean(np.log(transport[points]) - excess / (params["nf"] * vt))))
    params.update(fit_early(levels, np.array(saturation)))

    params.update(fit_base(vbe[diode], block["ib"][rows][diode], temp))

    # Collector-substrate leakage, a straight line in the collector voltage below high injection
    leak = transport < 1e-6
    params["leak_slope"], params["leak_offset"] = np.polyfit(vbe[leak] + vce[leak],
                                                             block["is"][rows][leak], 1)
    return params


def table(x, y):
    """A parabola through block points, valid over the points' span, so the node equations
    stay smooth between the few points of a sweep."""
    order = np.argsort(x)
    x, y = np.asarray(x, dtype=float)[order], np.asarray(y, dtype=float)[order]
    return {"low": x[0], "high": x[-1], "poly": np.polyfit(x, y, min(2, x.size - 1))}


def value(curve_, x):
    return np.polyval(curve_["poly"], x)


def curve(block, temp, x, y):
    rows = np.isclose(block["temp"], temp)
    return table(block[x][rows], block[y][rows])


def fit_corner(blocks):
    """Every parameter of the model, temperature by temperature."""
    fits = {}
    for temp in TEMPERATURES:
        switch = {name: curve(blocks["switch"], temp, "vb", name) for name in BLOCKS["switch"][2:]}
        fits[temp] = {
            "npn": fit_npn(blocks["npn"], temp),
            "rppd": curve(blocks["rppd"], temp, "vcm", "r"),
            "rhigh": curve(blocks["rhigh"], temp, "vcm", "r"),
            "switch": switch,
            "bias": curve(blocks["bias"], temp, "vref", "i0"),
            "leak": curve(blocks["leak"], temp, "vb", "icancel"),
        }
        if "mirror" in blocks:
            rows = np.isclose(blocks["mirror"]["temp"], temp)
            fits[temp]["mirror"] = {role: blocks["mirror"][f"gmid_{role}"][rows][0]
                                    for role in ("out", "copy")}
    return fits


# Device equations

def vbe(npn, ic, vce, area=1.0):
    saturation = area * npn["is0"] * (1 + vce / npn["vaf"])
    return npn["nf"] * npn["vt"] * np.log(ic / saturation) + npn["re"] * ic


def base_current(npn, vbe_value, area=1.0):
    return area * npn["ibs"] * np.exp(vbe_value / (npn["nb"] * npn["vt"]))


def substrate_current(npn, vc):
    return npn["leak_offset"] + npn["leak_slope"] * vc


def chain(unit, units, low, high):
    """Series units of one resistor model from low to high, each at its own mean voltage."""
    middle = low + (np.arange(units) + 0.5) / units * (high - low)
    return np.sum(value(unit, middle))


def r2(fit, code, vb, vref, fine=DEFAULT_FINE):
    """R2 from VREF to B at a setting: fixed units, open segments, closed switches."""
    total_units = R2_FIXED_UNITS + sum(R2_SEGMENT_UNITS) + sum(1 / n for n in R2_FINE_PARALLEL)
    unit = chain(fit["rppd"], round(total_units), vb, vref) / round(total_units)
    total = R2_FIXED_UNITS * unit
    segments = [(units * unit, (code >> bit) & 1, f"ron{bit}")
                for bit, units in enumerate(R2_SEGMENT_UNITS)]
    segments += [(unit / parallel, (fine >> bit) & 1, f"ronf{bit}")
                 for bit, parallel in enumerate(R2_FINE_PARALLEL)]
    for segment, open_, switch in segments:
        if open_:
            total += segment
        else:
            ron = value(fit["switch"][switch], vb)
            total += segment * ron / (segment + ron)
    return total


def r3(fit, ve2):
    """R3: rppd units from E2 down to the rhigh units, which end at VSS."""
    high = R3_HIGH_UNITS * value(fit["rhigh"], 0.0)
    low = R3_UNITS * value(fit["rppd"], ve2 / 2)
    tap = ve2 * high / (high + low)
    factor = fit.get("factors", {}).get("r3_high", 1.0)
    return factor * chain(fit["rhigh"], R3_HIGH_UNITS, 0.0, tap) + chain(fit["rppd"], R3_UNITS, tap, ve2)


def resistance(fit, name, point, setting=DEFAULT):
    """R1, R2 or R3 at an operating point; fit["factors"] scales one for sensitivities."""
    factor = fit.get("factors", {}).get(name, 1.0)
    if name == "r1":
        return factor * chain(fit["rppd"], R1_UNITS, point["a"], point["vref"])
    if name == "r3":
        return factor * r3(fit, point["e2"])
    code, fine = setting
    return factor * r2(fit, code, point["b"], point["vref"], fine)


# Core solution

NODES = ["vref", "a", "b", "e2"]
UNKNOWNS = NODES + ["i1", "i2", "i3"]
SCALE = np.array([1, 1, 1, 1, 1e-6, 1e-6, 1e-6])


def residuals(x, fit, temp, setting, areas, inject):
    """KCL at VREF, A, B and E2 and the three VBE equations, in V and uA."""
    vref, va, vb, ve2, i1, i2, i3 = x * SCALE
    npn = dict(fit["npn"], vt=thermal_voltage(temp))
    if min(i1, i2, i3) <= 0:
        return np.full(7, 1e3)
    vbe2 = va - ve2
    point = {"vref": vref, "a": va, "b": vb, "e2": ve2}
    ir1 = (vref - va) / resistance(fit, "r1", point)
    ir2 = (vref - vb) / resistance(fit, "r2", point, setting)
    r3 = resistance(fit, "r3", point)
    i0 = value(fit["bias"], vref)
    cancel = value(fit["leak"], vb)

    node_vref = i0 - ir1 - ir2 - Q3_UNITS * (i3 + substrate_current(npn, vref)) + inject[0]
    node_a = (ir1 - Q1_UNITS * (i1 + base_current(npn, va, areas["q1"]) + substrate_current(npn, va))
              - Q2_UNITS * base_current(npn, vbe2, areas["q2"]) + inject[1])
    node_b = (ir2 - Q2_UNITS * (i2 + substrate_current(npn, vb))
              - Q3_UNITS * base_current(npn, vb, areas["q3"]) + cancel + inject[2])
    node_e2 = Q2_UNITS * (i2 + base_current(npn, vbe2, areas["q2"])) - ve2 / r3 + inject[3]

    device_1 = va - vbe(npn, i1, 0.0, areas["q1"])
    device_2 = vbe2 - vbe(npn, i2, vb - ve2, areas["q2"])
    device_3 = vb - vbe(npn, i3, vref, areas["q3"])
    return np.array([node_vref * 1e6, node_a * 1e6, node_b * 1e6, node_e2 * 1e6,
                     device_1, device_2, device_3])


NOMINAL_AREAS = {"q1": 1.0, "q2": 1.0, "q3": 1.0}
START = np.array([1.04, 0.70, 0.65, 0.11, 2.0, 0.02, 0.5])


def solve(fit, temp, setting=DEFAULT, areas=None, inject=(0, 0, 0, 0), start=None):
    """Operating point of the core at a (code, fine) setting: node voltages and per-unit currents."""
    areas = areas or NOMINAL_AREAS
    guess = START if start is None else start
    result = optimize.root(residuals, guess, args=(fit, temp, setting, areas, np.asarray(inject)),
                           method="hybr", options={"xtol": 1e-13})
    # hybr can report poor progress once it is at the floor of rounding; the residual decides
    if np.max(np.abs(result.fun)) > 1e-9:
        raise ArithmeticError(f"core at {temp} C, setting {setting}: {result.message}")
    point = dict(zip(UNKNOWNS, result.x * SCALE))

    # Block data are interpolated, never extrapolated
    for name, span, voltage in [("bias", fit["bias"], point["vref"]), ("leak", fit["leak"], point["b"]),
                                ("switch", fit["switch"]["ron0"], point["b"])]:
        if not span["low"] <= voltage <= span["high"]:
            raise BlockError(f"{name} at {temp} C, setting {setting}: the operating point {voltage:.4f} V "
                             f"is outside the block's sweep, {span['low']} to {span['high']} V")
    return point, result.x


def vref_curve(fits, setting):
    values, start = [], None
    for temp in TEMPERATURES:
        point, start = solve(fits[temp], temp, setting, start=start)
        values.append(point["vref"])
    return np.array(values)


def predict(fits):
    """VREF(T) at every (code, fine) setting, from -40 to 125 C."""
    return {setting: vref_curve(fits, setting) for setting in SETTINGS}


# Trim

def chord_slope(temperature, vref):
    return (np.interp(100, temperature, vref) - np.interp(27, temperature, vref)) / 73


def curvature(temperature, vref):
    """Curvature k of VREF = V0 - k (T - Tv)^2, fitted over the whole range."""
    return -np.polyfit(temperature, vref, 2)[0]


def trim_plan(curves):
    """The bow at the default codes, and the 27/100 C chord slope of a parabola with that bow centred."""
    k = curvature(TEMPERATURES, curves[DEFAULT])
    vertex = (TEMPERATURES[0] + TEMPERATURES[-1]) / 2
    target = -k * ((100 - vertex) ** 2 - (27 - vertex) ** 2) / 73
    return {"curvature": k, "target_slope": target}


def predicted_box_tc(curves, setting, vref_27, vref_100):
    """Box TC at a setting, with the model's curve tilted to the chord measured at the default."""
    tilt = (vref_100 - vref_27) / 73 - chord_slope(TEMPERATURES, curves[DEFAULT])
    vref = curves[setting] + tilt * (TEMPERATURES - 27)
    return measure.box_tc(TEMPERATURES, vref)


def pick_setting(curves, vref_27, vref_100):
    """Coarse and fine code with the lowest predicted box TC, from VREF at 27 and 100 C measured
    at the default codes.

    Matching the chord to the target slope of a centred parabola chose code 4 where code 3 was
    better in 3 of 16 mismatch seeds at tt, because VREF(T) is not quite a parabola.
    """
    return min(curves, key=lambda setting: predicted_box_tc(curves, setting, vref_27, vref_100))


# Spread and noise

def kit_sigmas(models):
    """Mismatch sigmas of the kit: npn13G2 area, rppd and rhigh sheet resistance, and the
    sg13_hv_pmos threshold (V um) and current factor (um)."""
    hbt = Path(models, "sg13g2_hbt_mod_mismatch.lib").read_text(encoding="latin-1")
    area = re.search(r"\.subckt npn13G2 .*?qarea='agauss\(1,\s*([0-9.eE+-]+)", hbt, re.S)
    resistors = Path(models, "resistors_mod_mismatch.lib").read_text(encoding="latin-1")
    rppd = re.search(r"\.subckt rppd .*?smm_rsh=([0-9.eE+-]+)", resistors, re.S)
    rhigh = re.search(r"\.subckt rhigh .*?smm_rsh=([0-9.eE+-]+)", resistors, re.S)
    mos = Path(models, "sg13g2_moshv_mismatch.lib").read_text(encoding="latin-1")
    threshold = re.search(r"sg13g2_hv_pmos_delvto_mm\s*=\s*([0-9.eE+-]+)", mos)
    factor = re.search(r"sg13g2_hv_pmos_factuo_mm\s*=\s*([0-9.eE+-]+)", mos)
    if not area or not rppd or not rhigh or not threshold or not factor:
        raise BlockError(f"{models}: no npn13G2 area, rppd or rhigh sheet, or hv PMOS sigma found")
    return {"npn_area": float(area.group(1)), "rppd_sheet": float(rppd.group(1)) / 100,
            "rhigh_sheet": float(rhigh.group(1)) / 100, "pmos_vt": float(threshold.group(1)),
            "pmos_beta": float(factor.group(1))}


def spread(fits, temp, setting, sigmas, unit_area=23.0, high_area=4 * 5.35):
    """Sigma of VREF before trim from the npn area draws, the resistors' sheet draws and the
    mirror's threshold and current-factor draws."""
    fit = fits[temp]
    point, base = solve(fit, temp, setting)
    terms = {}
    step = 1e-3

    # npn areas: a cluster of n units has an area sigma of sigma / sqrt(n)
    for name, units in [("q1", Q1_UNITS), ("q2", Q2_UNITS), ("q3", Q3_UNITS)]:
        areas = dict(NOMINAL_AREAS, **{name: 1 + step})
        moved, _ = solve(fit, temp, setting, areas=areas, start=base)
        terms[name] = (moved["vref"] - point["vref"]) / step * sigmas["npn_area"] / np.sqrt(units)

    # I0 from the replica's QA against QB: ln I0 moves with their VBE difference over VT ln 10
    vt = thermal_voltage(temp)
    delta = vt * np.log(QB_UNITS / QA_UNITS)
    i0 = value(fit["bias"], point["vref"])
    moved, _ = solve(fit, temp, setting, inject=(i0 * step, 0, 0, 0), start=base)
    per_ln_i0 = (moved["vref"] - point["vref"]) / step
    terms["i0"] = per_ln_i0 * vt * sigmas["npn_area"] * np.sqrt(1 / QA_UNITS + 1 / QB_UNITS) / delta

    # Mirror: every unit draws a threshold and a current factor. The output's 13 units average,
    # MA's error moves I0 as the replica's VBE difference does (share), and MD's draw enters both.
    threshold = sigmas["pmos_vt"] / np.sqrt(MIRROR_UNIT_AREA)
    factor = sigmas["pmos_beta"] / np.sqrt(MIRROR_UNIT_AREA)
    share = vt / delta
    out, copy = fit["mirror"]["out"], share * fit["mirror"]["copy"]
    variance = (threshold ** 2 * ((out + copy) ** 2 + out ** 2 / MIRROR_OUTPUT_UNITS + copy ** 2)
                + factor ** 2 * ((1 + share) ** 2 + 1 / MIRROR_OUTPUT_UNITS + share ** 2))
    terms["mirror"] = per_ln_i0 * np.sqrt(variance)

    # RB: I0 falls as RB rises. Its rppd units average and its rhigh unit is drawn on its own.
    sheet = sigmas["rppd_sheet"] / np.sqrt(unit_area)
    high_sheet = sigmas["rhigh_sheet"] / np.sqrt(high_area)
    low = RB_UNITS * value(fit["rppd"], 0.0)
    high = RB_HIGH_UNITS * value(fit["rhigh"], 0.0)
    terms["rb"] = -per_ln_i0 * np.hypot(low * sheet / np.sqrt(RB_UNITS),
                                        high * high_sheet / np.sqrt(RB_HIGH_UNITS)) / (low + high)

    # Resistors: one unit's sheet draw scales as the kit's sigma over the root of its area in
    # um^2, and R2/R3 and R2/R1 move VREF; the units of each resistor average. The rhigh part
    # of R3 is drawn on its own.
    for name, units, sigma in [("r1", R1_UNITS, sheet), ("r3", R3_UNITS, sheet),
                               ("r2", R2_FIXED_UNITS + 4, sheet),
                               ("r3_high", R3_HIGH_UNITS, high_sheet)]:
        scaled = dict(fit, factors={name: 1 + step})
        moved, _ = solve(scaled, temp, setting, start=base)
        terms[name] = (moved["vref"] - point["vref"]) / step * sigma / np.sqrt(units)

    sigma = np.sqrt(sum(value ** 2 for value in terms.values()))
    return sigma / point["vref"], terms


def noise_density(fit, temp, setting, bias_noise):
    """Output noise at 1 kHz: shot noise of the npn clusters, resistor thermal noise and I0 noise.

    Transfers are taken at DC, since Cc and the junctions add no pole below some 100 kHz.
    """
    point, base = solve(fit, temp, setting)
    step = 1e-9
    transfer = {}
    for index, node in enumerate(NODES):
        inject = np.zeros(4)
        inject[index] = step
        moved, _ = solve(fit, temp, setting, inject=inject, start=base)
        transfer[node] = (moved["vref"] - point["vref"]) / step
    transfer["0"] = 0.0

    npn = dict(fit["npn"], vt=thermal_voltage(temp))
    vbe2 = point["a"] - point["e2"]
    shot = 2 * CHARGE
    thermal = 4 * BOLTZMANN * (temp + KELVIN)
    sources = [
        ("a", "0", shot * Q1_UNITS * (point["i1"] + base_current(npn, point["a"]))),
        ("b", "e2", shot * Q2_UNITS * point["i2"]),
        ("a", "e2", shot * Q2_UNITS * base_current(npn, vbe2)),
        ("vref", "0", shot * Q3_UNITS * point["i3"]),
        ("b", "0", shot * Q3_UNITS * base_current(npn, point["b"])),
        ("vref", "a", thermal / resistance(fit, "r1", point)),
        ("vref", "b", thermal / resistance(fit, "r2", point, setting)),
        ("e2", "0", thermal / resistance(fit, "r3", point)),
    ]
    power = sum(density * (transfer[high] - transfer[low]) ** 2 for high, low, density in sources)
    frequency, current = bias_noise
    power += (np.interp(3.0, np.log10(frequency), current) * transfer["vref"]) ** 2
    return np.sqrt(power)
