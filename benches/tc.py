"""Trim search and box TC of VREF over -40 to 125 C."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from epigap import measure, model, spice, state, units

CODES = model.CODES


def sweep_deck(paths, start):
    deck = spice.deck_head("epigap tc", [paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"],
                                         paths["cells"]])
    deck += ".param code=4 cload=0\n"
    deck += spice.TESTBENCH.format(supply="dc {vdd}", macro=paths["macro"])
    deck += spice.nodeset(start)
    deck += ".control\nsave v(vref) v(xdut.xstartup.en) i(vsup)\n"
    deck += "set wr_singlescale\nset wr_vecnames\n"
    for code in CODES:
        deck += f"alterparam code={code}\nreset\n"
        for part, sweep in [("trim", "27 100 73"), ("hot", "25 125 5"), ("cold", "25 -40 -5")]:
            deck += f"dc temp {sweep}\n"
            deck += f"wrdata {part}_{code}.txt v(vref) v(xdut.xstartup.en) i(vsup)\n"
    deck += ".endc\n.end\n"
    return deck


def main():
    paths = spice.environment()
    paths["cells"] = Path.cwd() / "cells" / "epigap.spice"
    paths["macro"] = Path.cwd() / "benches" / "macro.inc"
    folder = paths["SIGNOFF_DIR"]
    spice.write_spiceinit(folder)
    start = spice.powerup_state(paths, folder, code=4, temp=25)
    spice.run(sweep_deck(paths, start), "sweeps", folder)

    slopes, tcs, curves, chords = {}, {}, {}, {}
    for code in CODES:
        trim = measure.read_wrdata(folder / f"trim_{code}.txt")
        hot = measure.read_wrdata(folder / f"hot_{code}.txt")
        cold = measure.read_wrdata(folder / f"cold_{code}.txt")
        # Every temperature must be the running state, not the replica's zero-current one
        for part, data in [("27/100 C", trim), ("25 to 125 C", hot), ("25 to -40 C", cold)]:
            state.check(data["v(vref)"], data["v(xdut.xstartup.en)"], -data["i(vsup)"],
                        f"code {code}, {part}")
        sweep = trim["temp-sweep"]
        if not np.allclose(sweep, [27, 100]):
            raise spice.SimulationError(f"trim sweep has temperatures {sweep}")
        chords[code] = trim["v(vref)"]
        slopes[code] = (trim["v(vref)"][1] - trim["v(vref)"][0]) / 73
        temperature = np.concatenate([cold["temp-sweep"][::-1], hot["temp-sweep"][1:]])
        vref = np.concatenate([cold["v(vref)"][::-1], hot["v(vref)"][1:]])
        expected = np.arange(-40, 126, 5)
        if temperature.size != expected.size or not np.allclose(temperature, expected):
            raise spice.SimulationError(f"code {code}: sweep is not -40 to 125 C in 5 C steps")
        tcs[code] = measure.box_tc(temperature, vref)
        curves[code] = (temperature, vref)

    # The search sees VREF at 27 and 100 C at code 4 alone, as a production trim would; the bow
    # and the step of each code come from the model at this corner
    units.make_blocks(macro=False)
    blocks = model.read_blocks(folder, names=["npn", "rppd", "switch", "bias", "leak"])
    predicted = model.predict(model.fit_corner(blocks))
    plan = model.trim_plan(predicted)
    vref_27, vref_100 = chords[4]
    code = model.pick_code(predicted, vref_27, vref_100)

    for c in CODES:
        print(f"tc_code{c} = {tcs[c]:.3f}")
        print(f"slope_code{c} = {slopes[c]*1e6:.3f}")
    print(f"target_slope = {plan['target_slope']*1e6:.3f}")
    print(f"model_curvature = {plan['curvature']*1e9:.3f}")
    print(f"code = {code}")
    print(f"model_box_tc = {model.predicted_box_tc(predicted, code, vref_27, vref_100):.3f}")
    print(f"box_tc = {tcs[code]:.3f}")
    print(f"best_code = {min(tcs, key=tcs.get)}")

    temperature, vref = curves[code]
    rise = vref[np.isclose(temperature, 125)][0] - vref[np.isclose(temperature, 100)][0]
    print(f"hot_rise = {rise * 1e3:.4f}")

    np.savetxt(folder / "vref_trimmed.txt", np.column_stack([temperature, vref]),
               header="temp_c vref_v", comments="")


if __name__ == "__main__":
    main()
