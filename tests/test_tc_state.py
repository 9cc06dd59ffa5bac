"""Decks of the tc command."""

import importlib.util
from pathlib import Path

spec = importlib.util.spec_from_file_location(
    "tc", Path(__file__).resolve().parent.parent / "benches" / "tc.py")
tc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tc)

PATHS = {
    "SIGNOFF_HEADER": Path("/run/header.spice"),
    "SIGNOFF_NETLIST": Path("/run/cells.spice"),
    "cells": Path("/project/cells/epigap.spice"),
    "macro": Path("/project/benches/macro.inc"),
}


def test_sweep_deck_sets_every_node_of_its_own_code():
    start = {"vref": 1.0635, "xdut.xleak.xd1.s1": 5.5e-09, "xdut.xcore.x61.t": 0.007}
    deck = tc.sweep_deck(PATHS, 5, start)
    assert ".param code=5 cload=0\n" in deck
    assert ".nodeset v(vref)=1.0635 v(xdut.xleak.xd1.s1)=5.5e-09 v(xdut.xcore.x61.t)=0.007\n" in deck
    assert ".option noopiter\n" in deck
    assert "alterparam" not in deck
    assert [line for line in deck.splitlines() if line.startswith("dc ")] == [
        "dc temp 27 100 73", "dc temp 25 125 5", "dc temp 25 -40 -5"]
    assert "wrdata cold_5.txt v(vref) v(xdut.xstartup.en) i(vsup)" in deck
