"""Trim search and box TC of VREF over -40 to 125 C."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from epigap import measure, model, spice, state, units

CODES = model.CODES
PARTS = [("trim", "27 100 73"), ("hot", "25 125 5"), ("cold", "25 -40 -5")]
REVERSED = [("trim", "100 27 -73"), ("hot", "125 25 -5"), ("cold", "-40 25 5")]

# A curve that is one running state is smooth on the 5 C grid, and its three sweeps agree where
# they meet. The bow and the hot-end rise give second differences of tens of uV.
SMOOTH = 2e-3
AGREE = 0.2e-3


class SweepError(RuntimeError):
    """A code's sweeps that are not one running state."""


def sweep_deck(paths, start, codes, every_node=False, parts=PARTS):
    deck = spice.deck_head("epigap tc", [paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"],
                                         paths["cells"]])
    if every_node:
        # Newton never converges from a nodeset here (doc/failures/tc-sweep-operating-point.md),
        # and with every node set each failed attempt costs seconds of matrix loads
        deck += ".option noopiter\n"
    deck += f".param code={codes[0]} fine={fine} cload=0\n"
    deck += spice.TESTBENCH.format(supply="dc {vdd}", macro=paths["macro"])
    deck += spice.nodeset(start)
    deck += ".control\nsave v(vref) v(xdut.xstartup.en) i(vsup)\n"
    deck += "set wr_singlescale\nset wr_vecnames\n"
    for code in codes:
        deck += f"alterparam code={code}\nreset\n"
        for part, sweep in parts:
            deck += f"dc temp {sweep}\n"
            deck += f"wrdata {part}_{code}.txt v(vref) v(xdut.xstartup.en) i(vsup)\n"
    deck += ".endc\n.end\n"
    return deck


def read_code(folder, code):
    """Chord at 27 and 100 C and VREF(T) of one code, refused unless one smooth running state."""
    data = {}
    for part, _ in PARTS:
        sweep = measure.read_wrdata(folder / f"{part}_{code}.txt")
        found = state.problems(sweep["v(vref)"], sweep["v(xdut.xstartup.en)"], -sweep["i(vsup)"])
        if found:
            raise SweepError(f"code {code}, {part} sweep: " + ", ".join(found))
        order = np.argsort(sweep["temp-sweep"])
        data[part] = (sweep["temp-sweep"][order], sweep["v(vref)"][order])
    (trim_t, trim), (hot_t, hot), (cold_t, cold) = data["trim"], data["hot"], data["cold"]
    if not np.allclose(trim_t, [27, 100]):
        raise spice.SimulationError(f"trim sweep has temperatures {trim_t}")
    temperature = np.concatenate([cold_t, hot_t[1:]])
    vref = np.concatenate([cold, hot[1:]])
    expected = np.arange(-40, 126, 5)
    if temperature.size != expected.size or not np.allclose(temperature, expected):
        raise spice.SimulationError(f"code {code}: sweep is not -40 to 125 C in 5 C steps")

    bend = np.max(np.abs(np.diff(vref, 2)))
    if bend > SMOOTH:
        raise SweepError(f"code {code}: VREF jumps by {bend * 1e3:.2f} mV between 5 C steps")
    meeting = [abs(hot[0] - cold[-1]), abs(trim[0] - np.interp(27, temperature, vref)),
               abs(trim[1] - np.interp(100, temperature, vref))]
    if max(meeting) > AGREE:
        raise SweepError(f"code {code}: sweeps differ by {max(meeting) * 1e3:.2f} mV where they meet")
    return trim, temperature, vref


def sweep_alone(paths, folder, code, starts):
    """One code in decks of its own, from each start in turn until one gives a running state."""
    refused = []
    for index, (description, start, every_node, parts) in enumerate(starts):
        for part, _ in PARTS:
            (folder / f"{part}_{code}.txt").unlink(missing_ok=True)
        try:
            spice.run(sweep_deck(paths, start(code), [code], every_node, parts),
                      f"sweeps_{code}_{index}", folder)
            result = read_code(folder, code)
        except (spice.SimulationError, measure.MeasureError, SweepError) as error:
            refused.append(f"{description}: {error}")
            reason = error if isinstance(error, SweepError) else f"stopped, see sweeps_{code}_{index}.log"
            print(f"# code {code} swept alone, {description}: {reason}")
            continue
        print(f"# code {code} swept alone, {description}")
        return result
    raise spice.SimulationError(f"code {code}: no start gave a running state; " + "; ".join(refused))


def powerup(paths, folder):
    """State nets after the code-4 power-up, with a finer step limit where the first stalls.

    Under mismatch at ff_hot some power-ups stop with "Timestep too small" just after the ramp,
    at the kick's release, and the same draw runs with a 50 ns limit
    (doc/failures/tc-sweep-operating-point.md).
    """
    for step in ["100n", "50n", "20n"]:
        try:
            return spice.powerup_state(paths, folder, code=4, temp=25, name=f"powerup_{step}",
                                       step=step)
        except spice.SimulationError:
            print(f"# power-up with a {step} step limit stopped, see powerup_{step}.log")
    raise spice.SimulationError("the code-4 power-up stopped at every step limit")


def main():
    paths = spice.environment()
    paths["cells"] = Path.cwd() / "cells" / "epigap.spice"
    paths["macro"] = Path.cwd() / "benches" / "macro.inc"
    folder = paths["SIGNOFF_DIR"]
    spice.write_spiceinit(folder)
    start = powerup(paths, folder)

    # Every code from the code-4 power-up in one deck, which almost always works
    results = {}
    try:
        spice.run(sweep_deck(paths, start, CODES), "sweeps", folder)
        for code in CODES:
            try:
                results[code] = read_code(folder, code)
            except SweepError as error:
                print(f"# {error}")
    except spice.SimulationError:
        print("# sweeps of every code in one deck stopped, see sweeps.log")

    # Gmin stepping lands in the running state or not depending on its start, so a code that
    # missed it starts again from other power-ups (doc/failures/tc-sweep-operating-point.md)
    nodes = {}
    def every_node(code):
        if code not in nodes:
            nodes[code] = spice.powerup_nodes(paths, folder, code, 25, name=f"nodes_{code}")
        return nodes[code]
    own = lambda code: spice.powerup_state(paths, folder, code, temp=25, name=f"powerup_{code}")
    starts = [
        ("state nets from its own power-up", own, False, PARTS),
        ("state nets from its own power-up, sweeps from the far ends", own, False, REVERSED),
        ("every node from the code-4 power-up", lambda code: every_node(4), True, PARTS),
        ("every node from its own power-up", every_node, True, PARTS),
        ("every node from its own power-up, sweeps from the far ends", every_node, True, REVERSED),
    ]
    missed = [code for code in CODES if code not in results]
    for code in missed:
        results[code] = sweep_alone(paths, folder, code, starts)

    slopes, tcs, curves, chords = {}, {}, {}, {}
    for code in CODES:
        chords[code], temperature, vref = results[code]
        slopes[code] = (chords[code][1] - chords[code][0]) / 73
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
    print(f"codes_swept_alone = {len(missed)}")

    temperature, vref = curves[code]
    rise = vref[np.isclose(temperature, 125)][0] - vref[np.isclose(temperature, 100)][0]
    print(f"hot_rise = {rise * 1e3:.4f}")

    np.savetxt(folder / "vref_trimmed.txt", np.column_stack([temperature, vref]),
               header="temp_c vref_v", comments="")


if __name__ == "__main__":
    main()
