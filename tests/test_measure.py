from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from epigap.measure import (
    MeasureError,
    NoCrossing,
    ac_rejection,
    box_tc,
    dc_rejection,
    phase_margin,
    read_wrdata,
    settling_time,
    tian_loop_gain,
)

CASES = Path(__file__).parent / "cases" / "measure"

# The rc_lowpass, repeated_real and tian files were written by ngspice 45 (wrdata with
# wr_singlescale and wr_vecnames). rc_lowpass is 1 kohm and 1 uF driven by V1 (AC 1, DC swept
# 0 to 1 V). The tian files come from the two-pole loop of two_pole_loop() below, with
# Vprobe x y and Iprobe 0 x, swept at one point a decade from 100 Hz to 10 MHz.


def two_pole(frequency, gain, first_pole, second_pole):
    s = 1j * frequency
    return gain / ((1 + s / first_pole) * (1 + s / second_pole))


def two_pole_margin(gain, first_pole, second_pole):
    # |T| = 1 is a quadratic in f squared
    a = 1 / (first_pole * second_pole) ** 2
    b = 1 / first_pole ** 2 + 1 / second_pole ** 2
    c = 1 - gain ** 2
    crossing = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - np.degrees(np.arctan(crossing / first_pole) + np.arctan(crossing / second_pole))
    return margin, crossing


# read_wrdata

def test_wrdata_complex_columns_pair_up():
    data = read_wrdata(CASES / "rc_lowpass_ac.txt")
    assert sorted(data) == ["frequency", "i(v1)", "v(in)", "v(out)"]
    assert not np.iscomplexobj(data["frequency"])

    expected = 1 / (1 + 2j * np.pi * data["frequency"] * 1e3 * 1e-6)
    np.testing.assert_allclose(data["v(out)"], expected, rtol=1e-7)
    np.testing.assert_allclose(data["i(v1)"], -(1 - expected) / 1e3, rtol=1e-7)
    np.testing.assert_array_equal(data["v(in)"], np.ones(5))


def test_wrdata_complex_names_given():
    data = read_wrdata(CASES / "rc_lowpass_ac.txt", complex_names=("V(OUT)", "v(in)", "i(v1)"))
    assert np.iscomplexobj(data["v(out)"])
    with pytest.raises(MeasureError, match="complex pair"):
        read_wrdata(CASES / "rc_lowpass_dc.txt", complex_names=("v(out)",))
    with pytest.raises(MeasureError, match="appears twice"):
        read_wrdata(CASES / "rc_lowpass_ac.txt", complex_names=("v(out)",))


def test_wrdata_real_columns():
    data = read_wrdata(CASES / "rc_lowpass_dc.txt")
    np.testing.assert_array_equal(data["v-sweep"], [0, 0.5, 1])
    np.testing.assert_array_equal(data["v(out)"], [0, 0.5, 1])
    assert not np.iscomplexobj(data["v(out)"])


def test_wrdata_real_vector_written_twice_is_refused():
    with pytest.raises(MeasureError, match="complex_names"):
        read_wrdata(CASES / "repeated_real.txt")
    with pytest.raises(MeasureError, match="appears twice"):
        read_wrdata(CASES / "repeated_real.txt", complex_names=())


def test_wrdata_missing_file():
    with pytest.raises(MeasureError, match="no such file"):
        read_wrdata(CASES / "absent.txt")


@pytest.mark.parametrize("name, message", [
    ("empty.txt", "empty"),
    ("no_header.txt", "header"),
    ("non_numeric.txt", "non-numeric"),
    ("ragged_row.txt", "fields"),
    ("one_row.txt", "at least 2"),
    ("header_only.txt", "at least 2"),
    ("nan_value.txt", "NaN"),
])
def test_wrdata_garbled(name, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(CASES / name)


# box_tc

def test_box_tc_parabola():
    temperature = np.arange(-40, 126, 5)
    vref = 1.2 * (1 + 1e-6 * (temperature - 27) ** 2)

    # max at 125 C (98 K from 27 C), min at 25 C (2 K), mean of (T - 27)^2 is 89981/34
    expected = 1e-6 * (98 ** 2 - 2 ** 2) / ((1 + 1e-6 * 89981 / 34) * 165) * 1e6
    assert box_tc(temperature, vref) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(58.03, abs=0.01)


def test_box_tc_order_and_slope_sign():
    temperature = np.arange(-40, 126, 5)
    rising = 1.2 + 1e-4 * (temperature - 27)
    falling = 1.2 - 1e-4 * (temperature - 27)

    # mean of T - 27 over the grid is 15.5 K
    assert box_tc(temperature, rising) == pytest.approx(1e-4 / (1.2 + 15.5e-4) * 1e6, rel=1e-9)
    assert box_tc(temperature, falling) == pytest.approx(1e-4 / (1.2 - 15.5e-4) * 1e6, rel=1e-9)
    assert box_tc(temperature[::-1], rising[::-1]) == box_tc(temperature, rising)

    shuffled = np.random.default_rng(7).permutation(temperature.size)
    assert box_tc(temperature[shuffled], falling[shuffled]) == pytest.approx(
        box_tc(temperature, falling), rel=1e-12)


@pytest.mark.parametrize("temperature, vref, message", [
    ([-40, 125], [1.2, 1.21], "at least 3"),
    ([-40, 27, 27, 125], [1.2, 1.21, 1.21, 1.2], "repeated"),
    ([-40, 27, 125], [1.2, np.nan, 1.2], "NaN"),
    ([-40, np.inf, 125], [1.2, 1.21, 1.2], "NaN or inf"),
    ([-40, 27, 125], [1.2, 1.21, 1.2, 1.2], "mismatched"),
    ([-40, 27, 125], [-1.2, 0.0, -1.1], "not positive"),
    ([-40, 27, 125], [1.2, 1.2, 1.2], "identical"),
])
def test_box_tc_refuses(temperature, vref, message):
    with pytest.raises(MeasureError, match=message):
        box_tc(temperature, vref)


# settling_time

def test_settling_first_order():
    tau = 2e-6
    step = 1e-6
    time = np.linspace(0, step + 20 * tau, 4001)
    value = np.where(time > step, 1 - np.exp(-(time - step) / tau), 0.0)

    expected = step + tau * np.log(100)
    assert settling_time(time, value, start=0.0, final=1.0) == pytest.approx(expected, rel=1e-4)
    assert settling_time(time, value, start=step) == pytest.approx(expected - step, rel=1e-4)
    assert settling_time(time, value, start=step, band=0.02) == pytest.approx(
        tau * np.log(50), rel=1e-4)


def test_settling_last_exit_not_first():
    # overshoot to 1.05, undershoot to 0.97, last exit on the upper edge 1.01
    time = [0, 1, 2, 3, 4, 5]
    value = [0, 1.05, 0.97, 1.02, 0.995, 1.0]
    assert settling_time(time, value, start=0) == pytest.approx(3.4, abs=1e-12)

    # mirrored about 1, so the last exit is on the lower edge 0.99
    mirrored = [2 - sample for sample in value]
    assert settling_time(time, mirrored, start=0) == pytest.approx(3.4, abs=1e-12)
    assert settling_time(time, mirrored, start=0.5) == pytest.approx(2.9, abs=1e-12)


def test_settling_ringing():
    tau = 1e-6
    period = 0.4e-6
    time = np.linspace(0, 10e-6, 20001)

    def deviation(t):
        return 0.25 * np.exp(-t / tau) * np.cos(2 * np.pi * t / period)

    value = 1 + deviation(time)

    # The last peak above 1 % is at k half periods, and the exit follows it before the zero.
    peaks = np.arange(50) * period / 2
    last_peak = peaks[0.25 * np.exp(-peaks / tau) > 0.01][-1]
    expected = brentq(lambda t: abs(deviation(t)) - 0.01, last_peak, last_peak + period / 4)
    first_entry = brentq(lambda t: abs(deviation(t)) - 0.01, 0, period / 4)

    measured = settling_time(time, value, start=0.0, final=1.0)
    assert measured == pytest.approx(expected, rel=1e-4)
    assert measured > 10 * first_entry


def test_settling_inside_band_from_start():
    time = np.linspace(0, 1e-5, 11)
    value = np.full(11, 1.2)
    value[:3] = [0, 0.6, 1.0]
    assert settling_time(time, value, start=2e-6) == pytest.approx(1e-6 * (1.188 - 1.0) / 0.2)
    assert settling_time(time, value, start=3e-6) == 0.0


@pytest.mark.parametrize("time, value, start, final, message", [
    ([0, 1, 1, 2], [0, 1, 1, 1], 0, None, "increasing"),
    ([0, 1, 2], [0, 1, 1], 3, None, "outside the run"),
    ([0, 1, 2], [0, 1, 1], -1, None, "outside the run"),
    ([0, 1, 2], [0, 1, 1], 1.5, None, "fewer than 2"),
    ([0, 1, 2], [0, np.nan, 1], 0, None, "NaN"),
    ([0, 1, 2], [0, 1, 1], 0, 0.0, "final"),
    ([0, 1, 2], [1, -1, 0], 0, None, "final"),
    ([0, 1, 2], [0, 1, 1], 0, 2.0, "end of the run"),
    ([0], [0], 0, None, "at least 2"),
])
def test_settling_refuses(time, value, start, final, message):
    with pytest.raises(MeasureError, match=message):
        settling_time(time, value, start=start, final=final)


# phase_margin

def test_phase_margin_two_pole():
    frequency = np.geomspace(1, 1e8, 401)
    loop_gain = two_pole(frequency, 100, 1e3, 1e5)
    margin, crossing = phase_margin(frequency, loop_gain)

    expected_margin, expected_crossing = two_pole_margin(100, 1e3, 1e5)
    # 78.6 kHz, where the poles take 89.27 and 38.17 degrees
    assert expected_margin == pytest.approx(52.56, abs=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.05)
    assert crossing == pytest.approx(expected_crossing, rel=1e-3)


def test_phase_margin_low_margin_loop():
    frequency = np.geomspace(1, 1e9, 451)
    loop_gain = two_pole(frequency, 1000, 1e3, 1e5)
    margin, crossing = phase_margin(frequency, loop_gain)
    expected_margin, expected_crossing = two_pole_margin(1000, 1e3, 1e5)
    assert margin == pytest.approx(expected_margin, abs=0.05)
    assert margin < 20
    assert crossing == pytest.approx(expected_crossing, rel=1e-3)


def piecewise_loop(first_phase, second_phase):
    # Gain is straight in log-log and the phase straight in log f between the kinks, so
    # the interpolated crossings are exact. 0 dB falls at 10^2.55 and 10^4.55 Hz.
    log_frequency = np.linspace(1, 7, 61)
    gain_db = np.interp(log_frequency, [1, 3, 4, 5, 7], [31, -9, 11, -9, -49])
    phase = np.interp(log_frequency, [1, 2, 3, 4, 5, 7],
                      [-10, first_phase, first_phase, second_phase, second_phase, -300])
    loop_gain = 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))
    return 10 ** log_frequency, loop_gain


def test_phase_margin_worst_of_two_crossings():
    frequency, loop_gain = piecewise_loop(-150, -100)
    margin, crossing = phase_margin(frequency, loop_gain)
    assert margin == pytest.approx(30, abs=1e-9)
    assert crossing == pytest.approx(10 ** 2.55, rel=1e-9)

    frequency, loop_gain = piecewise_loop(-100, -150)
    margin, crossing = phase_margin(frequency, loop_gain)
    assert margin == pytest.approx(30, abs=1e-9)
    assert crossing == pytest.approx(10 ** 4.55, rel=1e-9)


def test_phase_margin_unwraps_past_180():
    # A margin near zero from a phase that passes -180 degrees must not read as 360.
    frequency = np.geomspace(1, 1e9, 451)
    loop_gain = two_pole(frequency, 100, 1e3, 1e5) / (1 + 1j * frequency / 2e4) ** 2
    margin, _ = phase_margin(frequency, loop_gain)
    assert margin < 0


def test_phase_margin_never_reaches_0db():
    frequency = np.geomspace(1, 1e8, 401)
    first_order = 0.5 / (1 + 1j * frequency / 1e3)
    with pytest.raises(NoCrossing) as caught:
        phase_margin(frequency, first_order)
    assert caught.value.peak_gain_db == pytest.approx(-6.02, abs=0.01)

    # Resonant peak 0.3 Q / sqrt(1 - 1/(4 Q^2)) with Q = 2, well above the first sample. The
    # peak frequency is added to the sweep because the figure is the largest sample.
    frequency = np.sort(np.append(frequency, 1e5 * np.sqrt(1 - 1 / 8)))
    s = 1j * frequency / 1e5
    resonant = 0.3 / (1 + s / 2 + s * s)
    with pytest.raises(NoCrossing) as caught:
        phase_margin(frequency, resonant)
    assert caught.value.peak_gain_db == pytest.approx(
        20 * np.log10(0.6 / np.sqrt(1 - 1 / 16)), abs=1e-6)
    assert isinstance(caught.value, MeasureError)


def test_phase_margin_never_falls_below_0db():
    frequency = np.geomspace(1, 1e4, 41)
    with pytest.raises(NoCrossing) as caught:
        phase_margin(frequency, two_pole(frequency, 100, 1e3, 1e5))
    assert caught.value.peak_gain_db == pytest.approx(40, abs=1e-3)


@pytest.mark.parametrize("frequency, loop_gain, message", [
    ([1, 10, 5, 100], [10, 5, 2, 0.5], "increasing"),
    ([1, 10, 100], [10, np.nan, 0.5], "NaN"),
    ([1, 10, 100], [10, 5], "mismatched"),
    ([1, 10, 100], [-10, -5, -0.5], "loop sign"),
    ([1, 10, 100], [10, 0.5, 2], "above 0 dB again"),
    ([1, 10, 100, 1000], [10, -5, 2, 0.5], "sweep more finely"),
])
def test_phase_margin_refuses(frequency, loop_gain, message):
    with pytest.raises(MeasureError, match=message):
        phase_margin(frequency, np.asarray(loop_gain, dtype=complex))


# tian_loop_gain

def two_pole_loop(frequency):
    # Gain -A from y to a source behind 1 kohm driving x, 10 kohm at y. The probe sees the
    # 1 kohm, so the true loop gain is A (10/11) while a plain voltage ratio reads A.
    amplifier = two_pole(frequency, 100, 1e3, 1e5)
    driver, load = 1e3, 10e3
    i_voltage_run = -1 / (driver + load * (1 + amplifier))
    v_voltage_run = 1 + i_voltage_run * load
    v_current_run = 1 / (1 / load + (1 + amplifier) / driver)
    i_current_run = v_current_run / load
    return (v_voltage_run, i_voltage_run, v_current_run, i_current_run), amplifier * 10 / 11


def test_tian_known_loop():
    frequency = np.geomspace(1, 1e8, 401)
    runs, expected = two_pole_loop(frequency)
    loop_gain = tian_loop_gain(*runs)
    np.testing.assert_allclose(loop_gain, expected, rtol=1e-9)
    assert loop_gain[0].real == pytest.approx(90.9, abs=0.01)

    margin, _ = phase_margin(frequency, loop_gain)
    assert margin == pytest.approx(two_pole_margin(100 * 10 / 11, 1e3, 1e5)[0], abs=0.05)


def test_tian_ngspice_runs():
    voltage_run = read_wrdata(CASES / "tian_voltage_run.txt")
    current_run = read_wrdata(CASES / "tian_current_run.txt")
    loop_gain = tian_loop_gain(voltage_run["v(x)"], voltage_run["i(vprobe)"],
                               current_run["v(x)"], current_run["i(vprobe)"])

    frequency = voltage_run["frequency"]
    _, expected = two_pole_loop(frequency)
    # wrdata keeps 9 digits, and the top point loses some of them to cancellation
    np.testing.assert_allclose(loop_gain, expected, rtol=1e-5)


def test_tian_swapped_current_sign_is_caught():
    frequency = np.geomspace(1, 1e8, 41)
    (v1, i1, v2, i2), expected = two_pole_loop(frequency)
    assert not np.allclose(tian_loop_gain(v1, -i1, v2, -i2), expected, rtol=1e-2)


@pytest.mark.parametrize("runs, message", [
    (([1, 2], [1, 2], [1, 2], [1, 2]), "identical"),
    (([1, 2], [1, 2], [3, np.nan], [1, 2]), "NaN"),
    (([1, 2], [1, 2], [3], [1, 2]), "mismatched"),
    (([0, 0], [0, 0], [0, 1], [0, 0]), "singular"),
])
def test_tian_refuses(runs, message):
    with pytest.raises(MeasureError, match=message):
        tian_loop_gain(*runs)


# dc_rejection and ac_rejection

def test_dc_rejection_line():
    # 2.7 and 3.6 V fall between samples, and VREF collapses below the window
    vdd = np.arange(2.0, 4.01, 0.25)
    vref = np.where(vdd >= 2.5, 1.2 + 1e-3 * (vdd - 2.7), 0.3)
    assert dc_rejection(vdd, vref) == pytest.approx(60, abs=1e-9)
    assert dc_rejection(vdd, 2.4 - vref) == pytest.approx(60, abs=1e-9)
    assert dc_rejection(vdd[::-1], vref[::-1]) == pytest.approx(60, abs=1e-9)
    assert dc_rejection(vdd, 1.2 + 2e-3 * (vdd - 2.7), low=3.0, high=3.5) == pytest.approx(
        20 * np.log10(0.5 / 1e-3), abs=1e-9)


def test_dc_rejection_worst_inside_window():
    vdd = np.array([2.7, 3.0, 3.3, 3.6])
    bump = np.array([1.2, 1.2009, 1.2, 1.2])
    dip = np.array([1.2, 1.2, 1.1991, 1.2])
    assert dc_rejection(vdd, bump) == pytest.approx(60, abs=1e-6)
    assert dc_rejection(vdd[::-1], dip[::-1]) == pytest.approx(60, abs=1e-6)


@pytest.mark.parametrize("vdd, vref, message", [
    ([2.8, 3.0, 3.6], [1.2, 1.201, 1.202], "does not cover"),
    ([2.7, 3.0, 3.5], [1.2, 1.201, 1.202], "does not cover"),
    ([2.7, 3.0, 3.6], [1.2, 1.2, 1.2], "does not move"),
    ([2.7, 3.0, 3.6], [1.2, np.inf, 1.2], "NaN or inf"),
    ([2.7, 3.0, 3.0, 3.6], [1.2, 1.201, 1.201, 1.202], "repeated"),
    ([2.7], [1.2], "at least 2"),
])
def test_dc_rejection_refuses(vdd, vref, message):
    with pytest.raises(MeasureError, match=message):
        dc_rejection(vdd, vref)


def test_ac_rejection_line():
    # |VREF/VDD| rises 20 dB a decade and is 0.01 at 100 kHz
    frequency = np.geomspace(13, 7e7, 60)
    transfer = 1j * frequency / 1e7
    assert ac_rejection(frequency, transfer, 1e5) == pytest.approx(40, abs=1e-9)
    assert ac_rejection(frequency, transfer * np.exp(1j), 1e6) == pytest.approx(20, abs=1e-9)

    # second order on a coarse sweep, where only log-log interpolation is exact
    coarse = np.geomspace(13, 7e7, 8)
    assert ac_rejection(coarse, (1j * coarse / 1e7) ** 2, 1e5) == pytest.approx(80, abs=1e-9)


@pytest.mark.parametrize("frequency, transfer, at_hz, message", [
    ([10, 100, 1000], [0.01, 0.02, 0.05], 1e4, "outside"),
    ([10, 100, 1000], [0.01, 0.02, 0.05], 1, "outside"),
    ([10, 100, 1000], [0.01, np.nan, 0.05], 50, "NaN"),
    ([10, 1000, 100], [0.01, 0.02, 0.05], 50, "increasing"),
    ([10], [0.01], 10, "at least 2"),
])
def test_ac_rejection_refuses(frequency, transfer, at_hz, message):
    with pytest.raises(MeasureError, match=message):
        ac_rejection(frequency, np.asarray(transfer, dtype=complex), at_hz)
