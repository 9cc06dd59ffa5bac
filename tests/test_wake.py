"""Figures of the wake bench's post script on made-up transients with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import wake
from epigap.measure import MeasureError

VDD = 3.3
DVDD = 1.2
STEP = 10e-9


@pytest.fixture(autouse=True)
def corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_DVDD", str(DVDD))


def transient(wake_tau=2e-6, pulse_tau=3e-6, pd_amps=0.2e-9, pd_vref=2e-3, peak=1.2):
    """Supply ramp with PWRDN high, a wake at 50 us and a 1 us pulse at 120 us.

    VREF rises as 1.04 (1 - exp(-t / tau)) after each falling edge of PWRDN, so its last exit
    from the 1 % band comes tau ln(100) after the edge.
    """
    time = np.arange(0, 190e-6 + STEP / 2, STEP)
    drive = np.interp(time, [0, 1e-6, wake.WAKE, wake.WAKE + 10e-9, wake.PULSE,
                             wake.PULSE + 10e-9, wake.PULSE + 1e-6, wake.PULSE_END],
                      [0, DVDD, DVDD, 0, 0, DVDD, DVDD, 0])
    vref = np.full(time.size, pd_vref)
    woken = (time >= wake.WAKE) & (time <= wake.PULSE + 20e-9)
    vref[woken] = 1.04 * (1 - np.exp(-(time[woken] - wake.WAKE) / wake_tau))
    pulsed = (time > wake.PULSE + 20e-9) & (time < wake.PULSE_END)
    vref[pulsed] = 0.5
    recovered = time >= wake.PULSE_END
    vref[recovered] = 1.04 - 0.54 * np.exp(-(time[recovered] - wake.PULSE_END) / pulse_tau)
    running = time >= wake.WAKE
    supply = np.where(running, 25e-6, pd_amps)
    enable = np.where(running, 0.01, 0.0)
    collector_b = np.where(np.isclose(time, 60e-6), peak, 0.6)
    return {"time": time, "v(vref)": vref, "v(sup)": np.full(time.size, VDD), "v(drive)": drive,
            "v(xdut.a)": np.full(time.size, 0.68), "v(xdut.b)": collector_b,
            "v(xdut.xstartup.en)": enable, "i(vsup)": -supply}


def test_known_transient():
    result = wake.figures(transient(), DVDD)
    assert result["pd_current"] == pytest.approx(0.2, rel=1e-9)
    assert result["pd_vref"] == pytest.approx(2.0, rel=1e-9)
    assert result["wake_final"] == pytest.approx(1.04, rel=1e-6)
    assert result["wake_time"] == pytest.approx(2 * np.log(100), abs=0.02)
    assert result["pulse_recovery"] == pytest.approx(3 * np.log(0.54 / 0.0104), abs=0.02)
    assert result["wake_enable"] == pytest.approx(0.01)
    assert result["wake_collector_peak"] == pytest.approx(1.2)


def test_wake_and_pulse_are_told_apart():
    slow_wake = wake.figures(transient(wake_tau=4e-6, pulse_tau=1e-6), DVDD)
    slow_pulse = wake.figures(transient(wake_tau=1e-6, pulse_tau=4e-6), DVDD)
    assert slow_wake["wake_time"] > 2 * slow_pulse["wake_time"]
    assert slow_pulse["pulse_recovery"] > 2 * slow_wake["pulse_recovery"]


def test_negative_vref_in_power_down_counts():
    assert wake.figures(transient(pd_vref=-3e-3), DVDD)["pd_vref"] == pytest.approx(3.0)


def test_highest_collector_is_taken():
    data = transient(peak=0.5)
    data["v(xdut.a)"][np.isclose(data["time"], 70e-6)] = 1.3
    assert wake.figures(data, DVDD)["wake_collector_peak"] == pytest.approx(1.3)


def test_swapped_pwrdn_edges_fail():
    data = transient()
    data["v(drive)"] = DVDD - data["v(drive)"]
    with pytest.raises(MeasureError, match="edges"):
        wake.figures(data, DVDD)


def test_no_pulse_fails():
    data = transient()
    data["v(drive)"][data["time"] > wake.PULSE - 1e-6] = 0.0
    with pytest.raises(MeasureError, match="edges"):
        wake.figures(data, DVDD)


def test_dead_macro_fails():
    data = transient()
    data["v(vref)"][:] = 0.0
    with pytest.raises(SystemExit, match="not in the operating state"):
        wake.figures(data, DVDD)


def test_recovery_short_of_the_window_fails():
    with pytest.raises(SystemExit, match="end of the run"):
        wake.figures(transient(pulse_tau=40e-6), DVDD)


def test_short_run_fails():
    data = {name: values[:int(100e-6 / STEP)] for name, values in transient().items()}
    with pytest.raises(MeasureError):
        wake.figures(data, DVDD)


def test_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / "wake.txt").write_text("time v(vref)\n0 0.0\n1e-6 garbled\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="wake"):
        wake.main()
