"""Figures of epigap's benches, taken from ngspice output."""

from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """Input that a measurement cannot judge."""


class NoCrossing(MeasureError):
    """The loop gain never falls through 0 dB inside the sweep."""

    def __init__(self, message, peak_gain_db):
        super().__init__(f"{message} (peak loop gain {peak_gain_db:.2f} dB)")
        self.peak_gain_db = peak_gain_db


# Input checks

def _vector(name, values, kind=float, minimum_length=1):
    if kind is float and np.iscomplexobj(values):
        raise MeasureError(f"{name} must be real, got complex values")
    try:
        array = np.asarray(values, dtype=kind)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum_length:
        raise MeasureError(f"{name} needs at least {minimum_length} points, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} contains NaN or inf")
    return array


def _real_scalar(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise MeasureError(f"{name} is {number}")
    return number


def _same_length(**arrays):
    lengths = {name: array.size for name, array in arrays.items()}
    if len(set(lengths.values())) != 1:
        raise MeasureError(f"mismatched lengths: {lengths}")


def _frequency_axis(frequency):
    if np.any(frequency <= 0):
        raise MeasureError("frequency must be positive")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must be strictly increasing")


# wrdata files

def read_wrdata(path, complex_names=None):
    """Read a file written by ngspice's wrdata with wr_singlescale and wr_vecnames set.

    Returns a dict from lower-case vector name to numpy array, the scale
    (time, frequency, v-sweep, ...) included. ngspice 45 writes a complex
    vector as two columns, real then imaginary, and repeats its name over
    both in the header. A real vector written twice in a row looks the same,
    so by default a repeated pair whose two columns are equal in every row is
    refused. Pass complex_names to name the complex vectors outright, and
    every other column is then taken as real.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # header
    header = [name.lower() for name in lines[0].split()]
    if not header or any(_is_number(name) for name in header):
        raise MeasureError(f"{path}: no header line of vector names (set wr_vecnames)")

    # rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            raise MeasureError(f"{path}:{number}: blank line inside the data")
        if len(fields) != len(header):
            raise MeasureError(
                f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least 2 are needed")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        column = int(np.argwhere(~np.isfinite(table))[0][1])
        raise MeasureError(f"{path}: NaN or inf in column {header[column]!r}")

    # vectors
    if isinstance(complex_names, str):
        complex_names = (complex_names,)
    if complex_names is not None:
        complex_names = {name.lower() for name in complex_names}
    vectors = {}
    column = 0
    while column < len(header):
        name = header[column]
        paired = column + 1 < len(header) and header[column + 1] == name
        if complex_names is not None:
            if name in complex_names and not paired:
                raise MeasureError(f"{path}: {name!r} is not written as a complex pair")
            paired = name in complex_names
        elif paired and np.array_equal(table[:, column], table[:, column + 1]):
            raise MeasureError(
                f"{path}: {name!r} has two equal columns, which may be a real vector written "
                "twice. Pass complex_names to say which vectors are complex")
        if name in vectors:
            raise MeasureError(
                f"{path}: vector {name!r} appears twice (was wr_singlescale set?)")
        if paired:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            vectors[name] = table[:, column]
            column += 1
    if complex_names is not None and not complex_names <= vectors.keys():
        missing = sorted(complex_names - vectors.keys())
        raise MeasureError(f"{path}: no column for {missing}")
    return vectors


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# Temperature coefficient

def box_tc(temperature, vref):
    """Box-method temperature coefficient in ppm/C."""
    temperature = _vector("temperature", temperature, minimum_length=3)
    vref = _vector("vref", vref, minimum_length=3)
    _same_length(temperature=temperature, vref=vref)

    order = np.argsort(temperature)
    temperature = temperature[order]
    vref = vref[order]
    if np.any(np.diff(temperature) == 0):
        raise MeasureError("repeated temperature points")

    mean = vref.mean()
    if mean <= 0:
        raise MeasureError(f"mean VREF is {mean:g} V, not positive")

    # A perfectly flat VREF means the temperature never reached the circuit.
    span = vref.max() - vref.min()
    if span == 0:
        raise MeasureError("VREF is identical at every temperature")
    return span / (mean * (temperature[-1] - temperature[0])) * 1e6


# Settling

def settling_time(time, value, start, band=0.01, final=None):
    """Time after start of the last exit from the band |value - final| <= band * |final|.

    The exit is interpolated linearly between samples. Returns 0.0 when the
    signal is inside the band from start to the end. final defaults to the
    last sample. A signal that ends outside the band has not settled and is
    refused.
    """
    time = _vector("time", time, minimum_length=2)
    value = _vector("value", value, minimum_length=2)
    _same_length(time=time, value=value)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must be strictly increasing")
    start = _real_scalar("start", start)
    if not time[0] <= start <= time[-1]:
        raise MeasureError(f"start {start:g} s is outside the run, {time[0]:g} to {time[-1]:g} s")
    if np.count_nonzero(time >= start) < 2:
        raise MeasureError("fewer than 2 samples at or after start")
    band = _real_scalar("band", band)
    if band <= 0:
        raise MeasureError(f"band must be positive, got {band:g}")
    final = value[-1] if final is None else _real_scalar("final", final)
    if final == 0:
        raise MeasureError(f"final value {final:g} cannot set a relative band")

    # window from start
    after = time > start
    window_time = np.concatenate(([start], time[after]))
    window_value = np.concatenate(([np.interp(start, time, value)], value[after]))

    limit = band * abs(final)
    outside = np.abs(window_value - final) > limit
    if not outside.any():
        return 0.0
    if outside[-1]:
        raise MeasureError("the signal is outside the band at the end of the run")

    # last exit
    last = np.flatnonzero(outside)[-1]
    edge = final + limit if window_value[last] > final else final - limit
    fraction = (edge - window_value[last]) / (window_value[last + 1] - window_value[last])
    crossing = window_time[last] + fraction * (window_time[last + 1] - window_time[last])
    return crossing - start


# Loop stability

def phase_margin(frequency, loop_gain):
    """Phase margin in degrees and its crossing frequency in Hz.

    loop_gain is the complex T(f) of a negative-feedback loop, positive real
    at low frequency, so the margin is 180 + phase(T) at |T| = 1 with the
    phase unwrapped from the lowest frequency. Where |T| falls through 1
    several times, the smallest margin is returned. |T| is interpolated in
    log-log and the phase linearly in log f. Raises NoCrossing when |T| never
    reaches 1 or never falls below it.
    """
    frequency = _vector("frequency", frequency, minimum_length=2)
    loop_gain = _vector("loop_gain", loop_gain, complex, minimum_length=2)
    _same_length(frequency=frequency, loop_gain=loop_gain)
    _frequency_axis(frequency)
    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise MeasureError("loop gain is exactly zero at some frequency")

    # 0 dB crossings going down
    level = np.log10(magnitude)
    falling = np.flatnonzero((level[:-1] >= 0) & (level[1:] < 0))
    peak_gain_db = 20 * level.max()
    if level.max() < 0:
        raise NoCrossing("loop gain never reaches 0 dB", peak_gain_db)
    if level[-1] >= 0:
        if falling.size:
            raise MeasureError("loop gain is above 0 dB again at the top of the sweep")
        raise NoCrossing("loop gain never falls below 0 dB", peak_gain_db)

    # The unwrap needs a known starting branch. Refuse a sweep that starts past 90 degrees.
    if loop_gain[0].real <= 0:
        raise MeasureError(
            f"loop gain phase is {np.degrees(np.angle(loop_gain[0])):.1f} degrees at the lowest "
            "frequency, so the sweep starts too high or the loop sign is wrong")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if np.any(np.abs(np.diff(phase)) > 90):
        raise MeasureError("phase moves more than 90 degrees between samples, so sweep more finely")

    # smallest margin
    fraction = level[falling] / (level[falling] - level[falling + 1])
    log_frequency = np.log10(frequency)
    crossings = 10 ** (log_frequency[falling]
                       + fraction * (log_frequency[falling + 1] - log_frequency[falling]))
    margins = 180 + phase[falling] + fraction * (phase[falling + 1] - phase[falling])
    worst = np.argmin(margins)
    return float(margins[worst]), float(crossings[worst])


def tian_loop_gain(v_voltage_run, i_voltage_run, v_current_run, i_current_run):
    """Loop gain T from Tian's two AC runs.

    The loop is broken by a 0 V probe source Vprobe from node x (positive
    terminal) to node y, with a 0 A current source pushing current into x
    (in ngspice, Iprobe 0 x). Node x may sit on either side of the break. In
    the voltage run Vprobe has AC 1 and Iprobe AC 0, in the current run the
    reverse. v is V(x) and i is ngspice's I(Vprobe), the current flowing
    from x through Vprobe to y. T is positive real at low frequency for a
    negative-feedback loop, as phase_margin expects.
    """
    v1 = _vector("v_voltage_run", v_voltage_run, complex)
    i1 = _vector("i_voltage_run", i_voltage_run, complex)
    v2 = _vector("v_current_run", v_current_run, complex)
    i2 = _vector("i_current_run", i_current_run, complex)
    _same_length(v_voltage_run=v1, i_voltage_run=i1, v_current_run=v2, i_current_run=i2)

    # Equal runs mean the probe sources were not switched between them.
    if np.array_equal(v1, v2) and np.array_equal(i1, i2):
        raise MeasureError("voltage and current runs are identical")

    inner = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    if np.any(inner == 0):
        raise MeasureError("Tian's formula is singular at some frequency")
    outer = 1 - 1 / inner
    if np.any(outer == 0):
        raise MeasureError("Tian's formula is singular at some frequency")
    return -1 / outer


# Supply rejection

def dc_rejection(vdd, vref, low=2.7, high=3.6):
    """DC supply rejection in dB over low <= VDD <= high."""
    vdd = _vector("vdd", vdd, minimum_length=2)
    vref = _vector("vref", vref, minimum_length=2)
    _same_length(vdd=vdd, vref=vref)
    low = _real_scalar("low", low)
    high = _real_scalar("high", high)
    if not low < high:
        raise MeasureError(f"empty supply range {low:g} to {high:g} V")

    order = np.argsort(vdd)
    vdd = vdd[order]
    vref = vref[order]
    if np.any(np.diff(vdd) == 0):
        raise MeasureError("repeated supply points")
    if vdd[0] > low or vdd[-1] < high:
        raise MeasureError(
            f"sweep {vdd[0]:g} to {vdd[-1]:g} V does not cover {low:g} to {high:g} V")

    inside = (vdd > low) & (vdd < high)
    window = np.concatenate((np.interp([low, high], vdd, vref), vref[inside]))
    span = window.max() - window.min()
    if span == 0:
        raise MeasureError("VREF does not move with the supply at all")
    return 20 * np.log10((high - low) / span)


def ac_rejection(frequency, transfer, at_hz):
    """Supply rejection in dB at at_hz from the complex transfer VREF/VDD."""
    frequency = _vector("frequency", frequency, minimum_length=2)
    transfer = _vector("transfer", transfer, complex, minimum_length=2)
    _same_length(frequency=frequency, transfer=transfer)
    _frequency_axis(frequency)
    at_hz = _real_scalar("at_hz", at_hz)
    if not frequency[0] <= at_hz <= frequency[-1]:
        raise MeasureError(
            f"{at_hz:g} Hz is outside the sweep, {frequency[0]:g} to {frequency[-1]:g} Hz")
    magnitude = np.abs(transfer)
    if np.any(magnitude == 0):
        raise MeasureError("transfer is exactly zero at some frequency")

    level = np.interp(np.log10(at_hz), np.log10(frequency), np.log10(magnitude))
    return -20 * level
