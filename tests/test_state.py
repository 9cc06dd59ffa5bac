"""Operating-state check of the small-signal benches."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from epigap import state


@pytest.fixture(autouse=True)
def corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")


def test_running_state_passes():
    state.check([1.04, 1.05], [0.01, 0.02], [25e-6, 26e-6], "tt")


@pytest.mark.parametrize("vref", [[0.02], [1.04, 0.94], [0.94, 1.04], [1.26]])
def test_vref_outside_window_fails(vref):
    with pytest.raises(SystemExit, match="VREF"):
        state.check(vref, [0.0] * len(vref), [25e-6] * len(vref), "tt")


@pytest.mark.parametrize("enable", [[3.2, 0.0], [0.0, 3.2]])
def test_kick_still_on_fails(enable):
    with pytest.raises(SystemExit, match="kick"):
        state.check([1.04, 1.04], enable, [25e-6, 25e-6], "tt")


def test_zero_current_fails():
    with pytest.raises(SystemExit, match="supply current"):
        state.check([1.04], [0.0], [1e-9], "tt")


def test_enable_threshold_follows_supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "2.7")
    with pytest.raises(SystemExit, match="kick"):
        state.check([1.04], [0.9], [25e-6], "ss_cold")
    state.check([1.04], [0.7], [25e-6], "ss_cold")


def test_operating_point_needs_each_value_once(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text("op_vref = 1.04\nop_enable = 0.01\n")
    with pytest.raises(SystemExit, match="op_supply"):
        state.operating_point()
    (tmp_path / "run.log").write_text("op_vref = 1.04\nop_enable = 0.01\nop_supply = 2.5e-05\n")
    state.operating_point()
