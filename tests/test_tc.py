"""Sweep checks and the fallback starts of the tc command, on made-up sweep files."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location(
    "tc", Path(__file__).resolve().parent.parent / "benches" / "tc.py")
tc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tc)

from epigap import measure, spice


@pytest.fixture(autouse=True)
def corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")


def bow(temperature):
    return 1.043 - 0.2e-6 * (temperature - 42.5) ** 2


def write_sweep(path, temperature, vref, enable=0.01):
    lines = [" temp-sweep v(vref) v(xdut.xstartup.en) i(vsup)"]
    for t, v in zip(temperature, vref):
        lines.append(f" {t:.6e} {v:.9e} {enable:.6e} -2.5e-05")
    path.write_text("\n".join(lines) + "\n")


def write_code(folder, setting, shape=bow, trim_error=0.0, cold_error=0.0, cold_enable=0.01):
    trim = np.array([27.0, 100.0])
    hot = np.arange(25, 126, 5.0)
    cold = np.arange(25, -41, -5.0)
    code, fine = setting
    write_sweep(folder / f"trim_{code}_{fine}.txt", trim, shape(trim) + [trim_error, 0])
    write_sweep(folder / f"hot_{code}_{fine}.txt", hot, shape(hot))
    write_sweep(folder / f"cold_{code}_{fine}.txt", cold, shape(cold) + cold_error, cold_enable)


def test_one_smooth_state_is_read(tmp_path):
    write_code(tmp_path, (3, 2))
    chord, temperature, vref = tc.read_code(tmp_path, (3, 2))
    assert np.allclose(chord, bow(np.array([27.0, 100.0])))
    assert np.allclose(temperature, np.arange(-40, 126, 5))
    assert np.allclose(vref, bow(temperature))


def test_alternating_curve_is_refused(tmp_path):
    def alternating(temperature):
        return bow(temperature) + 10e-3 * (np.round(temperature / 5) % 2)
    write_code(tmp_path, (5, 2), shape=alternating)
    with pytest.raises(tc.SweepError, match="jumps"):
        tc.read_code(tmp_path, (5, 2))


def test_a_kink_under_the_limit_passes(tmp_path):
    # about what a strong hot-end rise gives: 1 mV over the last 25 C
    def rising(temperature):
        return bow(temperature) + 1e-3 * np.clip((temperature - 100) / 25, 0, None) ** 2
    write_code(tmp_path, (2, 2), shape=rising)
    tc.read_code(tmp_path, (2, 2))


@pytest.mark.parametrize("trim_error, cold_error", [(1e-3, 0.0), (-1e-3, 0.0), (0.0, 1e-3),
                                                    (0.0, -1e-3)])
def test_sweeps_that_disagree_are_refused(tmp_path, trim_error, cold_error):
    write_code(tmp_path, (1, 2), trim_error=trim_error, cold_error=cold_error)
    with pytest.raises(tc.SweepError):
        tc.read_code(tmp_path, (1, 2))


def test_kick_on_in_one_sweep_is_refused(tmp_path):
    write_code(tmp_path, (0, 2), cold_enable=3.0)
    with pytest.raises(tc.SweepError, match="cold sweep.*kick"):
        tc.read_code(tmp_path, (0, 2))


def test_sweeps_from_the_far_ends_read_the_same(tmp_path):
    write_code(tmp_path, (7, 2))
    for part in ["trim", "hot", "cold"]:
        path = tmp_path / f"{part}_7_2.txt"
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:1] + lines[:0:-1]) + "\n")
    chord, temperature, vref = tc.read_code(tmp_path, (7, 2))
    assert np.allclose(chord, bow(np.array([27.0, 100.0])))
    assert np.allclose(vref, bow(temperature))


def test_garbled_sweep_fails(tmp_path):
    write_code(tmp_path, (4, 2))
    (tmp_path / "hot_4_2.txt").write_text(" temp-sweep v(vref)\n 25 garbled\n")
    with pytest.raises(measure.MeasureError):
        tc.read_code(tmp_path, (4, 2))


def fake_runs(monkeypatch, folder, outcomes):
    """spice.run that writes each start's sweep files: 'good', 'jumping' or 'error'."""
    calls = []

    def run(deck, name, where):
        outcome = outcomes[len(calls)]
        calls.append(name)
        if outcome == "error":
            raise spice.SimulationError(f"{name}: Timestep too small")
        shape = bow if outcome == "good" else (lambda t: bow(t) + 5e-3 * (np.round(t / 5) % 2))
        write_code(folder, (6, 1), shape=shape)
        return ""
    monkeypatch.setattr(tc.spice, "run", run)
    return calls


STARTS = [(f"start {index}", lambda setting: {"vref": 1.04}, False, tc.PARTS) for index in range(3)]
PATHS = {"SIGNOFF_HEADER": Path("h"), "SIGNOFF_NETLIST": Path("n"), "cells": Path("c"),
         "macro": Path("m")}


def test_first_start_that_works_is_taken(tmp_path, monkeypatch, capsys):
    calls = fake_runs(monkeypatch, tmp_path, ["error", "jumping", "good"])
    chord, temperature, vref = tc.sweep_alone(PATHS, tmp_path, (6, 1), STARTS)
    assert calls == ["sweeps_6_1_0", "sweeps_6_1_1", "sweeps_6_1_2"]
    assert np.allclose(vref, bow(temperature))
    assert "start 2" in capsys.readouterr().out


def test_no_start_that_works_fails(tmp_path, monkeypatch):
    fake_runs(monkeypatch, tmp_path, ["jumping", "error", "jumping"])
    with pytest.raises(spice.SimulationError, match="no start gave a running state"):
        tc.sweep_alone(PATHS, tmp_path, (6, 1), STARTS)


def test_files_of_a_failed_start_are_not_read(tmp_path, monkeypatch):
    write_code(tmp_path, (6, 1))
    fake_runs(monkeypatch, tmp_path, ["error", "error", "error"])
    with pytest.raises(spice.SimulationError):
        tc.sweep_alone(PATHS, tmp_path, (6, 1), STARTS)
