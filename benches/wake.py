"""Power-down current, wake time and pulse recovery from the wake deck's transient."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from epigap import measure, state

# Edges of the deck's PWRDN source, and the windows that the figures average over
RAMP = 1e-6
WAKE = 50e-6
PULSE = 120e-6
PULSE_END = PULSE + 1.01e-6
WINDOW = 5e-6


def edges(time, drive, level):
    """Falling and rising edges of the PWRDN source at half its high level."""
    high = drive > level / 2
    change = np.flatnonzero(np.diff(high.astype(int)))
    return [(time[index + 1], "rise" if high[index + 1] else "fall") for index in change]


def window(time, values, end, length=WINDOW):
    """Samples in the length before end, end itself left out."""
    inside = (time >= end - length) & (time < end)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError(f"fewer than 2 samples between {end - length:g} and {end:g} s")
    return values[inside]


def figures(data, level):
    """Every figure of the wake bench from its transient, as a dict of printed values."""
    time = data["time"]
    vref = data["v(vref)"]
    enable = data["v(xdut.xstartup.en)"]
    supply = -data["i(vsup)"]

    # After the ramp, the source must show exactly the edges that the figures assume
    seen = [edge for edge in edges(time, data["v(drive)"], level) if edge[0] > RAMP]
    expected = [(WAKE, "fall"), (PULSE, "rise"), (PULSE_END, "fall")]
    if len(seen) != len(expected) or any(
            kind != want or abs(at - when) > 20e-9 for (at, kind), (when, want) in zip(seen, expected)):
        raise measure.MeasureError(f"PWRDN edges {seen} differ from the deck's {expected}")

    # Power-down, the last 5 us before the wake
    result = {
        "pd_current": float(np.mean(window(time, supply, WAKE))) * 1e9,
        "pd_vref": float(np.max(np.abs(window(time, vref, WAKE)))) * 1e3,
        "pd_vref_peak": float(np.max(np.abs(vref[time <= WAKE]))) * 1e3,
    }

    # Wake, up to the pulse
    awake = time <= PULSE
    state.check(window(time, vref, PULSE), window(time, enable, PULSE),
                window(time, supply, PULSE), "before the pulse")
    result["wake_final"] = float(np.mean(window(time, vref, PULSE)))
    result["wake_time"] = measure.settling_time(time[awake], vref[awake], WAKE, band=0.01,
                                                final=result["wake_final"]) * 1e6
    result["wake_enable"] = float(np.max(window(time, enable, PULSE)))

    # Collectors of Q1, Q2 and Q3 from the wake on
    after = time >= WAKE
    result["wake_collector_peak"] = max(float(np.max(data[name][after]))
                                        for name in ["v(xdut.a)", "v(xdut.b)", "v(vref)"])

    # Recovery after the pulse, to the end of the run
    state.check(window(time, vref, time[-1]), window(time, enable, time[-1]),
                window(time, supply, time[-1]), "end of the run")
    result["final_vref"] = float(np.mean(window(time, vref, time[-1])))
    result["pulse_recovery"] = measure.settling_time(time, vref, PULSE_END, band=0.01,
                                                     final=result["final_vref"]) * 1e6
    return result


def main():
    level = float(os.environ["SIGNOFF_DVDD"])
    try:
        data = measure.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "wake.txt")
        result = figures(data, level)
    except measure.MeasureError as error:
        raise SystemExit(f"wake: {error}") from None
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
