"""The macro's xschem symbol, placed in a small schematic and netlisted by xschem in batch mode."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "tests" / "cases" / "symbol" / "place_epigap.sch"


def subckt_ports():
    text = (ROOT / "cells" / "epigap.spice").read_text()
    return re.search(r"^\.subckt epigap (.*)$", text, re.MULTILINE).group(1).split()


@pytest.fixture
def netlist(tmp_path):
    # A missing xschem fails the test, never skips it
    xschem = shutil.which("xschem")
    assert xschem, "xschem is not on PATH"
    rc = tmp_path / "xschemrc"
    rc.write_text(f"append XSCHEM_LIBRARY_PATH :{ROOT / 'cells'}\n")
    result = subprocess.run(
        [xschem, "-x", "-q", "-n", "-s", "--rcfile", str(rc), "-o", str(tmp_path),
         "-N", "place_epigap.spice", str(SCHEMATIC)],
        capture_output=True, text=True, timeout=120, env={"HOME": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 0, result.stdout + result.stderr
    return (tmp_path / "place_epigap.spice").read_text()


def test_symbol_pins_reach_the_call_in_subckt_order(netlist):
    calls = [line.split() for line in netlist.splitlines() if line.startswith("x7 ")]
    assert len(calls) == 1, netlist
    call = calls[0]
    assert call[-1] == "epigap"
    # Each pin of the test schematic is labelled net_<pin>
    assert call[1:-1] == [f"net_{port.lower()}" for port in subckt_ports()]


def test_symbol_has_every_port_once():
    text = (ROOT / "cells" / "epigap.sym").read_text()
    pins = re.findall(r"^B 5 .*\{name=(\w+) dir=\w+\}$", text, re.MULTILINE)
    assert pins == subckt_ports()
