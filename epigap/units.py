"""Block benches that give the Python model of the core its device and cell data."""

import os
import re
from pathlib import Path

import numpy as np

from epigap import measure, spice, state
from epigap.model import BLOCK_TITLE, BLOCKS, CODES, DEFAULT, FINE_CODES, TEMPERATURES

ROOT = Path(__file__).resolve().parent.parent

# Sweep points
NPN_VCE = [0.0, 0.3, 0.6, 0.9, 1.2]
NPN_VBE = np.round(np.arange(0.3, 1.0 + 1e-9, 0.002), 6)
RPPD_VCM = [0.05, 0.5, 0.8, 1.1]
RPPD_DROP = 0.012
# The rhigh units sit at R3's VSS end and RB's, within a few mV of VSS
RHIGH_VCM = [0.005, 0.05, 0.1]
RHIGH_DROP = 0.004
SWITCH_VB = [0.4, 0.6, 0.8, 1.0]
SWITCH_CURRENT = 1.6e-6
BIAS_VREF = [0.94, 0.98, 1.02, 1.06, 1.10, 1.14]
NOISE_VREF = 1.04
NOISE_RESISTOR = 1.0
LEAK_VB = [0.35, 0.5, 0.65, 0.8, 0.95]

# Bias nets set from the block's own power-up
BIAS_NETS = ["kick", "sense", "a", "pg", "xbias.pc", "xbias.xreplica.xa",
             "xbias.xreplica.xc", "xbias.xreplica.eb", "xbias.xmirror.voc",
             "xbias.xmirror.nac", "xstartup.en", "xstartup.u1", "xstartup.u2",
             "xstartup.u3", "xstartup.u4", "xstartup.sm"]


# Block files

def write_block(folder, name, columns):
    """Write the columns (name to array, all of one length) as folder/name.txt."""
    names = list(columns)
    table = np.column_stack([np.asarray(columns[column], dtype=float) for column in names])
    if not np.all(np.isfinite(table)):
        raise spice.SimulationError(f"{name}: NaN or inf in the block data")
    lines = [BLOCK_TITLE + name, " ".join(names)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in table]
    path = Path(folder) / f"{name}.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


# Temperature sweeps

def outward_sweeps(label, vectors, start=25):
    """Control lines of two .dc temp sweeps from start, up to 125 C and down to -40 C."""
    lines = ""
    for part, sweep in [("hot", f"{start} 125 5"), ("cold", f"{start} -40 -5")]:
        lines += f"dc temp {sweep}\nwrdata raw_{label}_{part}.txt {' '.join(vectors)}\n"
    return lines


def read_outward(folder, label):
    """Join the two sweeps of outward_sweeps into one table from -40 to 125 C."""
    hot = measure.read_wrdata(Path(folder) / f"raw_{label}_hot.txt")
    cold = measure.read_wrdata(Path(folder) / f"raw_{label}_cold.txt")
    joined = {name: np.concatenate([cold[name][::-1], hot[name][1:]]) for name in hot}
    temperature = joined.pop("temp-sweep")
    if temperature.size != TEMPERATURES.size or not np.allclose(temperature, TEMPERATURES):
        raise spice.SimulationError(f"{label}: sweep is not -40 to 125 C in 5 C steps")
    return joined


def read_sweep(folder, label):
    data = measure.read_wrdata(Path(folder) / f"raw_{label}.txt")
    temperature = data.pop("temp-sweep")
    if temperature.size != TEMPERATURES.size or not np.allclose(temperature, TEMPERATURES):
        raise spice.SimulationError(f"{label}: sweep is not -40 to 125 C in 5 C steps")
    return data


def control(body, vectors):
    return (".control\nsave " + " ".join(vectors) + "\nset wr_singlescale\nset wr_vecnames\n"
            + body + ".endc\n.end\n")


def head(title, paths, parents=False):
    includes = [paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"]]
    if parents:
        includes.append(paths["cells"])
    return spice.deck_head(title, includes)


# npn13G2 unit

def npn_instance(netlist):
    """Instance parameters of the npn13G2 units in epigap_core, or in epigap_npn8 if the
    core holds none itself (the schematic core)."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    for cell in ["epigap_core", "epigap_npn8"]:
        body = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", text, re.MULTILINE | re.DOTALL
                         | re.IGNORECASE)
        if not body:
            continue
        found = set()
        for line in body.group(0).splitlines():
            fields = line.split()
            if len(fields) > 5 and fields[0][0] in "xX" and fields[5].lower() == "npn13g2":
                found.add(" ".join(fields[6:]).lower())
        if len(found) > 1:
            raise spice.SimulationError(f"{cell} has npn13G2 units of several kinds: {found}")
        if found:
            return found.pop()
    raise spice.SimulationError(f"no npn13G2 unit in epigap_core or epigap_npn8 of {netlist}")


def npn_deck(paths, instance):
    # Self-heating is on as in the extracted core, and above about 0.9 V it heats the unit by
    # tens of kelvin. A 5 C step of the sweep then needs more than the default 50 iterations.
    deck = head("epigap block npn13G2", paths)
    deck += ".option itl2=1000\n"
    deck += "vbe bsup 0 0.7\nvib bsup b 0\nvce c bsup 0\nve e 0 0\nvs s 0 0\n"
    deck += f"xq c b e s npn13G2 {instance}\n"
    # Temperature is the inner sweep. With vbe inner, every new temperature restarts at 0.3 V
    # from the self-heated mA point at 1.0 V, and that operating point fails.
    body = ""
    for index, vce in enumerate(NPN_VCE):
        body += f"alter vce dc = {vce:.6g}\n"
        body += f"dc temp -40 125 5 vbe {NPN_VBE[0]} {NPN_VBE[-1]} 0.002\n"
        body += f"wrdata raw_npn_{index}.txt i(vce) i(vib) i(ve) i(vs)\n"
    return deck + control(body, ["i(vce)", "i(vib)", "i(ve)", "i(vs)"])


def npn_block(paths, folder):
    spice.run(npn_deck(paths, npn_instance(paths["SIGNOFF_NETLIST"])), "npn", folder)
    parts = []
    for index, vce in enumerate(NPN_VCE):
        data = measure.read_wrdata(Path(folder) / f"raw_npn_{index}.txt")
        temperature = np.tile(TEMPERATURES, NPN_VBE.size)
        if data["temp-sweep"].size != temperature.size or not np.allclose(data["temp-sweep"],
                                                                          temperature):
            raise spice.SimulationError(f"npn at vce {vce}: sweep is not the expected grid")

        # rows by temperature, then vbe
        def reorder(values):
            return values.reshape(NPN_VBE.size, TEMPERATURES.size).T.ravel()

        parts.append({"temp": np.repeat(TEMPERATURES, NPN_VBE.size),
                      "vce": np.full(temperature.size, vce),
                      "vbe": np.tile(NPN_VBE, TEMPERATURES.size),
                      "ic": reorder(-data["i(vce)"]), "ib": reorder(data["i(vib)"]),
                      "ie": reorder(data["i(ve)"]), "is": reorder(data["i(vs)"])})
    columns = {name: np.concatenate([part[name] for part in parts]) for name in parts[0]}

    check_npn(columns)
    return columns


def check_npn(columns):
    """Refuse unbalanced terminal currents, or a collector current that does not rise with
    vbe, as a sweep point that did not truly converge gives either."""
    residual = columns["ic"] + columns["ib"] - columns["ie"] - columns["is"]
    scale = np.abs(columns["ic"]) + np.abs(columns["ib"]) + np.abs(columns["ie"])
    worst = np.max(np.abs(residual) / (scale + 1e-12))
    if worst > 1e-4:
        raise spice.SimulationError(f"npn terminal currents do not balance, worst {worst:.2g}")
    curves = columns["ic"].reshape(-1, NPN_VBE.size)
    falling = (np.diff(curves, axis=1) <= 0) & (curves[:, 1:] > 1e-9)
    if falling.any():
        raise spice.SimulationError(
            f"npn collector current falls with vbe at {falling.sum()} points")


# Resistor units

def resistor_deck(paths, name, cell, levels, drop):
    deck = head(f"epigap block {name} unit", paths)
    deck += f"vp p 0 0.5\nvn n 0 0.5\nxr p n 0 {cell}\n"
    body = ""
    for index, vcm in enumerate(levels):
        body += f"alter vp dc = {vcm + drop / 2:.6g}\n"
        body += f"alter vn dc = {vcm - drop / 2:.6g}\n"
        body += f"dc temp -40 125 5\nwrdata raw_{name}_{index}.txt i(vp) i(vn)\n"
    return deck + control(body, ["i(vp)", "i(vn)"])


def resistor_block(paths, folder, name="rppd", cell="epigap_runit", levels=RPPD_VCM, drop=RPPD_DROP):
    spice.run(resistor_deck(paths, name, cell, levels, drop), name, folder)
    parts = []
    for index, vcm in enumerate(levels):
        data = read_sweep(folder, f"{name}_{index}")
        # The end currents differ by the leakage into the body, so we take their mean
        current = (data["i(vn)"] - data["i(vp)"]) / 2
        parts.append([TEMPERATURES, np.full(TEMPERATURES.size, vcm), drop / current])
    table = np.concatenate([np.column_stack(part) for part in parts])
    return dict(zip(["temp", "vcm", "r"], table.T))


# Trim switches

SWITCH_NODES = ["b", "s0", "s1", "s2", "f0", "f1"]
SWITCH_NAMES = BLOCKS["switch"][2:]


def switch_deck(paths):
    # The drops are about 100 uV on nodes near 1 V, so the tolerances are tightened.
    deck = head("epigap block trim switches", paths)
    deck += ".option reltol=1e-7 vntol=1e-12 abstol=1e-16\n"
    deck += "vsup vdd 0 {vdd}\nvb b 0 0.4\n"
    deck += f"iforce 0 f1 {SWITCH_CURRENT}\n"
    deck += "xtrim vdd 0 0 0 0 0 0 s0 s1 s2 f0 f1 b epigap_trim\n"
    vectors = [f"v({node})" for node in SWITCH_NODES] + ["i(vb)", "i(vsup)"]

    # drops taken in ngspice, because wrdata keeps only nine digits of each node
    drops = [f"drop{index}" for index in range(len(SWITCH_NAMES))]
    body = ""
    for index, vb in enumerate(SWITCH_VB):
        body += f"alter vb dc = {vb:.6g}\ndc temp -40 125 5\n"
        for drop, low, high in zip(drops, SWITCH_NODES, SWITCH_NODES[1:]):
            body += f"let {drop} = v({high}) - v({low})\n"
        body += f"wrdata raw_switch_{index}.txt {' '.join(drops)} i(vb) i(vsup)\n"
    return deck + control(body, vectors)


def switch_block(paths, folder):
    spice.run(switch_deck(paths), "switch", folder)
    parts = []
    for index, vb in enumerate(SWITCH_VB):
        data = read_sweep(folder, f"switch_{index}")
        chain = data["i(vb)"]
        if np.any(np.abs(chain / SWITCH_CURRENT - 1) > 1e-2):
            raise spice.SimulationError(f"switch chain at vb {vb}: current {chain.min():.4g} A")
        if np.any(np.abs(data["i(vsup)"]) > 1e-6):
            raise spice.SimulationError(f"switch chain at vb {vb}: supply draws more than leakage")
        parts.append([TEMPERATURES, np.full(TEMPERATURES.size, vb)]
                     + [data[f"drop{index}"] / chain for index in range(len(SWITCH_NAMES))])
    table = np.concatenate([np.column_stack(part) for part in parts])
    return dict(zip(["temp", "vb"] + SWITCH_NAMES, table.T))


# Bias cells

def bias_circuit(supply="dc {vdd}", resistor=None):
    """epigap_bias and the start-up cell as in the macro, VREF forced at 1.04 V.

    A is set by a copy of the core's input branch (R1 into a Q1 cluster) fed from its own
    1.04 V source, so it follows temperature as in the core, the kick releases, and VREF's
    source carries only the bias current. With resistor, VREF is fed through a noiseless
    resistor of that value for the noise run.
    """
    deck = f"vsup vdd 0 {supply}\n"
    if resistor is None:
        deck += f"vforce vref 0 {NOISE_VREF}\n"
    else:
        deck += f"vforce hold 0 {NOISE_VREF} ac 1\nrsense hold vref {resistor} noisy=0\n"
    deck += "rpwrdn pwrdn 0 1k\n"
    deck += "xbias vdd 0 vref kick sense pwrdn pg epigap_bias\n"
    deck += "xstartup vdd 0 kick a sense pwrdn epigap_startup\n"
    deck += f"vfeed feed 0 {NOISE_VREF}\n"
    deck += "xr1a feed r1m1 0 epigap_runit\nxr1b r1m1 r1m2 0 epigap_runit\n"
    deck += "xr1c r1m2 r1m3 0 epigap_runit\nxr1d r1m3 a 0 epigap_runit\n"
    deck += "xq1 a a 0 0 epigap_npn8\n"
    return deck


def bias_powerup(paths, folder, temp=None, name="bias_powerup"):
    """Bias node voltages after a supply ramp from 0 V, for nodesets."""
    deck = head("epigap block bias power-up", paths, parents=True)
    if temp is not None:
        deck += f".temp {temp}\n"
    deck += bias_circuit(supply="pwl(0 0 10u {vdd})")
    deck += ".control\nsave " + " ".join(f"v({net})" for net in BIAS_NETS) + "\n"
    deck += "tran 20n 150u 0 100n\n"
    for index, net in enumerate(BIAS_NETS):
        deck += f"meas tran state{index} find v({net}) at=150u\n"
    deck += ".endc\n.end\n"
    values = spice.read_values(spice.run(deck, name, folder),
                               [f"state{index}" for index in range(len(BIAS_NETS))])
    return {net: values[f"state{index}"] for index, net in enumerate(BIAS_NETS)}


def bias_deck(paths, start, vdd):
    deck = head("epigap block bias", paths, parents=True)
    deck += bias_circuit() + spice.nodeset(start)
    vectors = ["i(vforce)", "i(vsup)", "v(xstartup.en)"]
    body = ""
    for index, vref in enumerate(BIAS_VREF):
        body += f"alter vforce dc = {vref:.6g}\n" + outward_sweeps(f"bias_{index}", vectors)
    return deck + control(body, vectors)


def bias_block(paths, folder, vdd):
    start = bias_powerup(paths, folder, temp=25)
    spice.run(bias_deck(paths, start, vdd), "bias", folder)
    parts = []
    for index, vref in enumerate(BIAS_VREF):
        data = read_outward(folder, f"bias_{index}")
        output = data["i(vforce)"]
        own = -data["i(vsup)"] - output
        check_bias(vref, output, own, data["v(xstartup.en)"], vdd)
        parts.append([TEMPERATURES, np.full(TEMPERATURES.size, vref), output])
    table = np.concatenate([np.column_stack(part) for part in parts])
    return dict(zip(["temp", "vref", "i0"], table.T))


def check_bias(vref, output, own, enable, vdd):
    """Refuse the replica's zero-current state or a kick that is still on."""
    problems = []
    if np.any(own < 1e-6):
        problems.append(f"own supply current {own.min() * 1e6:.3f} uA")
    if np.any(output < 5e-6):
        problems.append(f"output current {output.min() * 1e6:.3f} uA")
    if np.any(enable > 0.3 * vdd):
        problems.append("start-up kick still enabled")
    if problems:
        raise spice.SimulationError(f"bias at vref {vref} V not running: " + ", ".join(problems))


def noise_deck(paths, start):
    deck = head("epigap block bias noise", paths, parents=True)
    deck += bias_circuit(resistor=NOISE_RESISTOR) + spice.nodeset(start)
    deck += ".control\nop\n"
    deck += "let noise_i0 = i(vforce)\nlet noise_supply = -i(vsup)\n"
    deck += "let noise_enable = v(xstartup.en)\n"
    deck += "print noise_i0 noise_supply noise_enable\n"
    deck += "set wr_singlescale\nset wr_vecnames\n"
    deck += "noise v(vref) vforce dec 10 10 1meg\nsetplot noise1\n"
    deck += f"let in = onoise_spectrum / {NOISE_RESISTOR}\nwrdata raw_bias_noise.txt in\n"
    return deck + ".endc\n.end\n"


def noise_block(paths, folder, vdd):
    # At the corner temperature, so it takes a power-up of its own
    start = bias_powerup(paths, folder, name="noise_powerup")
    output = spice.run(noise_deck(paths, start), "bias_noise", folder)
    values = spice.read_values(output, ["noise_i0", "noise_supply", "noise_enable"])
    check_bias(NOISE_VREF, np.array([values["noise_i0"]]),
               np.array([values["noise_supply"] - values["noise_i0"]]),
               np.array([values["noise_enable"]]), vdd)
    data = measure.read_wrdata(Path(folder) / "raw_bias_noise.txt")
    expected = 10 ** np.arange(1, 6.05, 0.1)
    if data["frequency"].size != expected.size or not np.allclose(data["frequency"], expected):
        raise spice.SimulationError("bias noise: frequencies are not 10 Hz to 1 MHz, 10 a decade")
    return {"freq": data["frequency"], "in": data["in"]}


# Mirror

# The mirror's devices by drain: the output units and the copy into QA
MIRROR_DRAINS = {"voc": "out", "nac": "copy"}


def mirror_devices(netlist):
    """Instance names in epigap_mirror of the PG-gated sg13_hv_pmos devices by role, each role a
    list, since the layout draws a unit as several fingers."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    body = re.search(r"^\.subckt\s+epigap_mirror\b.*?^\.ends", text,
                     re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise spice.SimulationError(f"no epigap_mirror in {netlist}")
    found = {role: [] for role in MIRROR_DRAINS.values()}
    for line in body.group(0).splitlines():
        fields = [field.lower() for field in line.split()]
        if (len(fields) > 5 and fields[0][0] == "x" and fields[5] == "sg13_hv_pmos"
                and fields[2:5] == ["pg", "vdd", "vdd"] and fields[1] in MIRROR_DRAINS):
            found[MIRROR_DRAINS[fields[1]]].append(fields[0])
    missing = [role for role, names in found.items() if not names]
    if missing:
        raise spice.SimulationError(f"epigap_mirror of {netlist}: no {', '.join(missing)} device")
    return found


def mirror_deck(paths, start, devices):
    deck = head("epigap block mirror gm/ID", paths, parents=True)
    deck += bias_circuit() + spice.nodeset(start)
    vectors = ["i(vforce)", "i(vsup)", "v(xstartup.en)"]
    ratios = ""
    for role, names in devices.items():
        gm = [f"@n.xbias.xmirror.{name}.nsg13_hv_pmos[gm]" for name in names]
        ids = [f"@n.xbias.xmirror.{name}.nsg13_hv_pmos[ids]" for name in names]
        vectors += gm + ids
        ratios += f"let gmid_{role} = ({' + '.join(gm)}) / ({' + '.join(ids)})\n"
    written = ["gmid_" + role for role in devices] + vectors[:3]
    body = ""
    for part, sweep in [("hot", "25 125 5"), ("cold", "25 -40 -5")]:
        body += f"dc temp {sweep}\n{ratios}wrdata raw_mirror_{part}.txt {' '.join(written)}\n"
    return deck + control(body, vectors)


def mirror_block(paths, folder, vdd):
    """gm/ID of the mirror's output units and of its copy into QA, at the bias block's
    operating point with VREF at 1.04 V."""
    start = bias_powerup(paths, folder, temp=25, name="mirror_powerup")
    devices = mirror_devices(paths["SIGNOFF_NETLIST"])
    spice.run(mirror_deck(paths, start, devices), "mirror", folder)
    data = read_outward(folder, "mirror")
    output = data["i(vforce)"]
    check_bias(NOISE_VREF, output, -data["i(vsup)"] - output, data["v(xstartup.en)"], vdd)
    columns = {"temp": TEMPERATURES}
    for role in devices:
        ratio = data[f"gmid_{role}"]
        if np.any((ratio < 1) | (ratio > 40)):
            raise spice.SimulationError(
                f"mirror {role}: gm/ID {ratio.min():.3g} to {ratio.max():.3g}")
        columns[f"gmid_{role}"] = ratio
    return columns


# Leakage canceller

def leak_deck(paths):
    deck = head("epigap block leakage canceller", paths)
    deck += f"vsup vdd 0 {{vdd}}\nvforce vref 0 {NOISE_VREF}\nvhold b 0 0.5\n"
    deck += "xleak vdd 0 vref b epigap_leak\n"
    body = ""
    for index, vb in enumerate(LEAK_VB):
        body += f"alter vhold dc = {vb:.6g}\n" + outward_sweeps(f"leak_{index}", ["i(vhold)"])
    return deck + control(body, ["i(vhold)"])


def leak_block(paths, folder):
    spice.run(leak_deck(paths), "leak", folder)
    parts = []
    for index, vb in enumerate(LEAK_VB):
        data = read_outward(folder, f"leak_{index}")
        parts.append([TEMPERATURES, np.full(TEMPERATURES.size, vb), data["i(vhold)"]])
    table = np.concatenate([np.column_stack(part) for part in parts])
    return dict(zip(["temp", "vb", "icancel"], table.T))


# Whole macro

MACRO_VECTORS = ["v(vref)", "v(xdut.a)", "v(xdut.b)", "i(vsup)", "v(xdut.xstartup.en)"]


# Every coarse code at the default fine code, and every fine code at the default coarse code
MACRO_SETTINGS = ([(code, DEFAULT[1]) for code in CODES]
                  + [(DEFAULT[0], fine) for fine in FINE_CODES if fine != DEFAULT[1]])


def macro_deck(paths, start):
    deck = head("epigap block macro", paths, parents=True)
    deck += f".param code={DEFAULT[0]} fine={DEFAULT[1]} cload=0\n"
    deck += spice.TESTBENCH.format(supply="dc {vdd}", macro=paths["macro"])
    deck += spice.nodeset(start)
    body = ""
    for code, fine in MACRO_SETTINGS:
        body += f"alterparam code={code}\nalterparam fine={fine}\nreset\n"
        body += outward_sweeps(f"macro_{code}_{fine}", MACRO_VECTORS)
    return deck + control(body, MACRO_VECTORS)


def macro_block(paths, folder):
    start = spice.powerup_state_retried(paths, folder, DEFAULT[0], temp=25, fine=DEFAULT[1])
    spice.run(macro_deck(paths, start), "macro", folder)
    parts = []
    for code, fine in MACRO_SETTINGS:
        data = read_outward(folder, f"macro_{code}_{fine}")
        supply = -data["i(vsup)"]
        state.check(data["v(vref)"], data["v(xdut.xstartup.en)"], supply,
                    f"macro code {code}, fine {fine}")
        parts.append([np.full(TEMPERATURES.size, code), np.full(TEMPERATURES.size, fine),
                      TEMPERATURES, data["v(vref)"], data["v(xdut.a)"], data["v(xdut.b)"], supply])
    table = np.concatenate([np.column_stack(part) for part in parts])
    return dict(zip(["code", "fine", "temp", "vref", "va", "vb", "isup"], table.T))


# All blocks

def make_blocks(macro=True):
    """Simulate every block at the signoff corner and write its file into SIGNOFF_DIR.

    The trim search needs only the unit blocks, so the macro's sweep and the mirror's gm/ID,
    which only the comparison and the spread use, can be left out.
    """
    paths = spice.environment()
    paths["cells"] = ROOT / "cells" / "epigap.spice"
    paths["macro"] = ROOT / "benches" / "macro.inc"
    folder = paths["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    spice.write_spiceinit(folder)

    blocks = {
        "npn": npn_block(paths, folder),
        "rppd": resistor_block(paths, folder),
        "rhigh": resistor_block(paths, folder, "rhigh", "epigap_hunit", RHIGH_VCM, RHIGH_DROP),
        "switch": switch_block(paths, folder),
        "bias": bias_block(paths, folder, vdd),
        "bias_noise": noise_block(paths, folder, vdd),
        "leak": leak_block(paths, folder),
    }
    if macro:
        blocks["mirror"] = mirror_block(paths, folder, vdd)
        blocks["macro"] = macro_block(paths, folder)
    for name, columns in blocks.items():
        write_block(folder, name, columns)
    return folder
