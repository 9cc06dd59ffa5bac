"""Settling time, supply at start and collector peak from the startup deck's ramp."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from epigap import measure, spice, state


def band_entry(time, value, final, band=0.01):
    """Time at which value first comes within band * |final| of final, interpolated linearly.

    A run that starts inside the band is not a power-up, and one that never enters it
    has not started, so both are refused.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise measure.MeasureError("time and value must be equal 1-D arrays of 2 or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise measure.MeasureError("time or value contains NaN or inf")
    if np.any(np.diff(time) <= 0):
        raise measure.MeasureError("time must be strictly increasing")
    if not np.isfinite(final) or final == 0 or not band > 0:
        raise measure.MeasureError(f"final {final:g} and band {band:g} set no relative band")

    limit = band * abs(final)
    inside = np.abs(value - final) <= limit
    if not inside.any():
        raise measure.MeasureError("the signal never comes within the band")
    first = int(np.flatnonzero(inside)[0])
    if first == 0:
        raise measure.MeasureError("the signal is inside the band from the first sample")

    # crossing of the edge that was passed
    before = value[first - 1]
    edge = final - limit if before < final else final + limit
    fraction = (edge - before) / (value[first] - before)
    return time[first - 1] + fraction * (time[first] - time[first - 1])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    log = (folder / "run.log").read_text()
    peaks = spice.read_values(log, ["peak_q1", "peak_q2", "peak_q3"]).values()

    data = measure.read_wrdata(folder / "startup.txt")
    time = data["time"]
    source = data["v(sup)"]
    vref = data["v(vref)"]

    # The clock starts when the source's own ramp reaches 2.7 V. At ss_cold that is the end
    # of the ramp, since the source stops at 2.7 V and the pin, behind 10 ohm, never quite
    # gets there.
    reaching = np.nonzero(source >= 2.7 - 1e-9)[0]
    if reaching.size == 0:
        raise SystemExit("the supply source never reaches 2.7 V")
    index = reaching[0]
    if index == 0:
        raise SystemExit("the supply source starts above 2.7 V")
    start = np.interp(2.7 - 1e-9, source[index - 1:index + 1], time[index - 1:index + 1])

    # Final state: last 5 us, kick off, VREF inside the vref_corners window
    tail = time >= time[-1] - 5e-6
    final = float(np.mean(vref[tail]))
    state.check(vref[tail], data["v(xdut.xstartup.en)"][tail], -data["i(vsup)"][tail],
                "end of the ramp run")

    settling = measure.settling_time(time, vref, start, band=0.01, final=final)

    # Source voltage when VREF first enters the same band
    try:
        entry = band_entry(time, vref, final, band=0.01)
    except measure.MeasureError as error:
        raise SystemExit(f"start_supply: {error}") from None
    start_supply = float(np.interp(entry, time, source))

    print(f"clock_start_us = {start * 1e6:.4f}")
    print(f"final_vref = {final:.5f}")
    print(f"settling_time = {settling * 1e6:.4f}")
    print(f"start_supply = {start_supply:.4f}")
    print(f"collector_peak = {max(peaks):.4f}")


if __name__ == "__main__":
    main()
