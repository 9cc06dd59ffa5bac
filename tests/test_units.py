"""Block files and deck writers of the model's block benches, without ngspice."""

import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from epigap import model, spice, units

CASES = Path(__file__).parent / "cases" / "units"

# raw_leak_0_hot.txt and raw_leak_0_cold.txt were written by ngspice 45 in the leak deck at tt
# (B at 0.5 V). rppd.txt is the head of a block file from the same run.

PATHS = {
    "SIGNOFF_HEADER": Path("/run/header.spice"),
    "SIGNOFF_NETLIST": Path("/run/cells.spice"),
    "cells": Path("/project/cells/epigap.spice"),
    "macro": Path("/project/benches/macro.inc"),
}


def sweep_lines(deck):
    return [line for line in deck.splitlines() if line.startswith(("dc ", "alter", "noise "))]


# Block files

def test_block_round_trip(tmp_path):
    columns = {"temp": units.TEMPERATURES, "vb": np.full(34, 0.65),
               "icancel": np.linspace(1e-11, 7e-9, 34)}
    path = units.write_block(tmp_path, "leak", columns)
    lines = path.read_text().splitlines()
    assert path.name == "leak.txt"
    assert lines[0] == "# epigap block data: leak"
    assert lines[1] == "temp vb icancel"
    assert lines[2] == "-4.000000000e+01 6.500000000e-01 1.000000000e-11"
    assert len(lines) == 36
    back = model.read_block(tmp_path, "leak")
    assert list(back) == ["temp", "vb", "icancel"]
    for name in columns:
        assert np.allclose(back[name], columns[name], rtol=1e-9, atol=0)


def test_write_block_refuses_nan(tmp_path):
    with pytest.raises(spice.SimulationError, match="NaN"):
        units.write_block(tmp_path, "bias", {"temp": [25.0, 30.0], "i0": [2e-5, np.nan]})


def test_model_reads_a_stored_block_file():
    block = model.read_block(CASES, "rppd")
    assert list(block) == ["temp", "vcm", "r"]
    assert np.allclose(block["temp"], np.arange(-40, -10, 5))
    assert np.all((block["r"] > 5000) & (block["r"] < 7000))


# Temperature sweeps

def test_outward_sweeps_start_at_25_and_meet():
    lines = units.outward_sweeps("bias_1", ["i(vforce)"]).splitlines()
    assert lines == ["dc temp 25 125 5", "wrdata raw_bias_1_hot.txt i(vforce)",
                     "dc temp 25 -40 -5", "wrdata raw_bias_1_cold.txt i(vforce)"]


def test_read_outward_joins_the_two_halves():
    data = units.read_outward(CASES, "leak_0")
    assert list(data) == ["i(vhold)"]
    current = data["i(vhold)"]
    assert current.size == 34
    # 25 C is the first row of both files and appears once
    assert current[13] == pytest.approx(4.73565432e-11)
    assert current[12] == pytest.approx(4.67401956e-11)
    assert np.all(np.diff(current) > 0)


def test_read_outward_refuses_a_short_sweep(tmp_path):
    shutil.copy(CASES / "raw_leak_0_hot.txt", tmp_path)
    lines = (CASES / "raw_leak_0_cold.txt").read_text().splitlines()
    (tmp_path / "raw_leak_0_cold.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(spice.SimulationError, match="5 C steps"):
        units.read_outward(tmp_path, "leak_0")


# npn13G2 unit

@pytest.mark.parametrize("netlist, instance", [
    ("extracted_core.spice", "nx=1"),
    ("schematic_core.spice", "nx=1 selft=0"),
])
def test_npn_instance_follows_the_core(netlist, instance):
    assert units.npn_instance(CASES / netlist) == instance


def test_npn_instance_refuses_mixed_units():
    with pytest.raises(spice.SimulationError, match="several kinds"):
        units.npn_instance(CASES / "mixed_core.spice")


def test_npn_deck_sweeps_every_vce():
    deck = units.npn_deck(PATHS, "nx=1")
    assert "xq c b e s npn13G2 nx=1\n" in deck
    assert "vce c bsup 0\n" in deck and "vs s 0 0\n" in deck
    expected = []
    for vce in ["0", "0.3", "0.6", "0.9", "1.2"]:
        expected += [f"alter vce dc = {vce}", "dc temp -40 125 5 vbe 0.3 1.0 0.002"]
    assert sweep_lines(deck) == expected
    assert units.NPN_VBE.size == 351


def npn_columns(ic, ib, ie, substrate):
    size = units.NPN_VBE.size
    return {"ic": np.full(size, ic), "ib": np.full(size, ib),
            "ie": np.full(size, ie), "is": np.full(size, substrate)}


def test_check_npn_refuses_unbalanced_currents():
    columns = npn_columns(1e-6, 1e-8, 1.01e-6, 0.0)
    columns["ic"] = np.geomspace(1e-12, 1e-3, units.NPN_VBE.size)
    columns["ie"] = columns["ic"] + columns["ib"]
    units.check_npn(columns)
    columns["ie"][200] *= 1.01
    with pytest.raises(spice.SimulationError, match="balance"):
        units.check_npn(columns)


def test_check_npn_refuses_a_falling_collector_current():
    columns = npn_columns(0, 1e-8, 0, 0)
    columns["ic"] = np.geomspace(1e-12, 1e-3, units.NPN_VBE.size)
    columns["ic"][300] = columns["ic"][299] / 2
    columns["ie"] = columns["ic"] + columns["ib"]
    with pytest.raises(spice.SimulationError, match="falls"):
        units.check_npn(columns)


# Other blocks

def test_resistor_decks_centre_the_drop_on_vcm():
    deck = units.resistor_deck(PATHS, "rppd", "epigap_runit", units.RPPD_VCM, units.RPPD_DROP)
    lines = sweep_lines(deck)
    assert lines[:3] == ["alter vp dc = 0.056", "alter vn dc = 0.044", "dc temp -40 125 5"]
    assert len(lines) == 12
    assert "xr p n 0 epigap_runit" in deck

    deck = units.resistor_deck(PATHS, "rhigh", "epigap_hunit", units.RHIGH_VCM, units.RHIGH_DROP)
    assert sweep_lines(deck)[:2] == ["alter vp dc = 0.007", "alter vn dc = 0.003"]
    assert "xr p n 0 epigap_hunit" in deck
    assert "wrdata raw_rhigh_2.txt i(vp) i(vn)" in deck


def test_switch_deck_closes_every_switch():
    deck = units.switch_deck(PATHS)
    assert "xtrim vdd 0 0 0 0 0 0 s0 s1 s2 f0 f1 b epigap_trim\n" in deck
    assert "iforce 0 f1 1.6e-06\n" in deck
    assert "let drop4 = v(f1) - v(f0)" in deck
    assert [line for line in sweep_lines(deck) if line.startswith("alter")] == [
        "alter vb dc = 0.4", "alter vb dc = 0.6", "alter vb dc = 0.8", "alter vb dc = 1"]


def test_bias_deck_forces_vref_over_the_range_of_the_corners():
    start = {"kick": 1.45, "xbias.pg": 2.4}
    deck = units.bias_deck(PATHS, start, 3.3)
    assert ".nodeset v(kick)=1.45 v(xbias.pg)=2.4\n" in deck
    assert f".include {PATHS['cells']}\n" in deck
    assert "xstartup vdd 0 kick a sense pwrdn epigap_startup\n" in deck
    assert [line for line in sweep_lines(deck) if line.startswith("alter")] == [
        "alter vforce dc = 0.94", "alter vforce dc = 0.98", "alter vforce dc = 1.02",
        "alter vforce dc = 1.06", "alter vforce dc = 1.1", "alter vforce dc = 1.14"]
    assert sweep_lines(deck).count("dc temp 25 -40 -5") == 6


def test_noise_deck_uses_a_noiseless_resistor():
    deck = units.noise_deck(PATHS, {"kick": 1.45})
    assert "rsense hold vref 1.0 noisy=0\n" in deck
    assert "vforce hold 0 1.04 ac 1\n" in deck
    assert "noise v(vref) vforce dec 10 10 1meg" in deck
    assert ".temp" not in deck


def test_leak_deck_holds_b():
    deck = units.leak_deck(PATHS)
    assert "xleak vdd 0 vref b epigap_leak\n" in deck
    assert "vforce vref 0 1.04\n" in deck
    assert [line for line in sweep_lines(deck) if line.startswith("alter")] == [
        "alter vhold dc = 0.35", "alter vhold dc = 0.5", "alter vhold dc = 0.65",
        "alter vhold dc = 0.8", "alter vhold dc = 0.95"]


def test_macro_deck_runs_every_code_and_fine_code_from_the_nodeset():
    deck = units.macro_deck(PATHS, {"vref": 1.04})
    assert ".nodeset v(vref)=1.04\n" in deck
    settings = re.findall(r"alterparam code=(\d)\nalterparam fine=(\d)\nreset\n", deck)
    assert settings == [(str(code), "2") for code in range(8)] + [("4", "0"), ("4", "1"), ("4", "3")]
    assert "wrdata raw_macro_7_2_cold.txt v(vref) v(xdut.a) v(xdut.b) i(vsup)" in deck


def test_mirror_devices_of_the_schematic():
    devices = units.mirror_devices(units.ROOT / "cells" / "epigap_mirror.spice")
    assert devices == {"out": [f"xmo{unit}" for unit in range(1, 14)], "copy": ["xma"]}


EXTRACTED_MIRROR = """\
.subckt epigap_mirror VDD VSS NA PD PG PC VREF PWRDN
X0 nac PG VDD VDD sg13_hv_pmos ad=2.176p pd=13.48u as=2.176p ps=13.48u w=6.4u l=5.6u
X2 VDD VDD VDD VDD sg13_hv_pmos ad=2.176p pd=13.48u as=0 ps=0 w=6.4u l=5.6u
X3 voc PG VDD VDD sg13_hv_pmos ad=2.176p pd=13.48u as=2.176p ps=13.48u w=6.4u l=5.6u
X5 voc PG VDD VDD sg13_hv_pmos ad=2.176p pd=13.48u as=2.176p ps=13.48u w=6.4u l=5.6u
X13 PD PG VDD VDD sg13_hv_pmos ad=2.176p pd=13.48u as=2.176p ps=13.48u w=6.4u l=5.6u
X20 nac PG VDD VDD sg13_hv_pmos ad=2.176p pd=13.48u as=2.176p ps=13.48u w=6.4u l=5.6u
X25 VREF PC voc voc sg13_hv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.5u
.ends
"""


def test_mirror_devices_take_every_finger_of_the_layout(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED_MIRROR)
    assert units.mirror_devices(path) == {"out": ["x3", "x5"], "copy": ["x0", "x20"]}
    path.write_text(EXTRACTED_MIRROR.replace("X0 nac", "X0 nad").replace("X20 nac", "X20 nad"))
    with pytest.raises(spice.SimulationError, match="no copy"):
        units.mirror_devices(path)


def test_mirror_deck_sums_the_fingers_of_each_role():
    deck = units.mirror_deck(PATHS, {"kick": 1.45}, {"out": ["x3", "x5"], "copy": ["x0"]})
    assert ("let gmid_out = (@n.xbias.xmirror.x3.nsg13_hv_pmos[gm] + "
            "@n.xbias.xmirror.x5.nsg13_hv_pmos[gm]) / (@n.xbias.xmirror.x3.nsg13_hv_pmos[ids] + "
            "@n.xbias.xmirror.x5.nsg13_hv_pmos[ids])\n") in deck
    assert "vforce vref 0 1.04\n" in deck
    assert sweep_lines(deck) == ["dc temp 25 125 5", "dc temp 25 -40 -5"]
    assert ("wrdata raw_mirror_cold.txt gmid_out gmid_copy i(vforce) i(vsup) v(xstartup.en)"
            in deck)


# Bias state

def test_check_bias_passes_the_running_state():
    units.check_bias(1.04, np.full(34, 2.2e-5), np.full(34, 4e-6), np.full(34, 0.01), 3.3)


@pytest.mark.parametrize("output, own, enable, message", [
    (1e-12, 1e-10, 0.01, "own supply current"),
    (1e-12, 4e-6, 0.01, "output current"),
    (2.2e-5, 4e-6, 3.2, "kick"),
])
def test_check_bias_refuses_other_states(output, own, enable, message):
    with pytest.raises(spice.SimulationError, match=message):
        units.check_bias(1.04, np.array([output]), np.array([own]), np.array([enable]), 3.3)

