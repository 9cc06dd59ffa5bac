"""Trim search and box TC of VREF over -40 to 125 C."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from epigap import measure, model, spice, state, units

CODES = model.CODES
DEFAULT = model.DEFAULT
PARTS = [("trim", "27 100 73"), ("hot", "25 125 5"), ("cold", "25 -40 -5")]
REVERSED = [("trim", "100 27 -73"), ("hot", "125 25 -5"), ("cold", "-40 25 5")]

# A curve that is one running state is smooth on the 5 C grid, and its three sweeps agree where
# they meet. The bow and the hot-end rise give second differences of tens of uV.
SMOOTH = 2e-3
AGREE = 0.2e-3


class SweepError(RuntimeError):
    """A code's sweeps that are not one running state."""


def sweep_deck(paths, start, settings, every_node=False, parts=PARTS):
    deck = spice.deck_head("epigap tc", [paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"],
                                         paths["cells"]])
    if every_node:
        # Newton never converges from a nodeset here (doc/failures/tc-sweep-operating-point.md),
        # and with every node set each failed attempt costs seconds of matrix loads
        deck += ".option noopiter\n"
    deck += f".param code={settings[0][0]} fine={settings[0][1]} cload=0\n"
    deck += spice.TESTBENCH.format(supply="dc {vdd}", macro=paths["macro"])
    deck += spice.nodeset(start)
    deck += ".control\nsave v(vref) v(xdut.xstartup.en) i(vsup)\n"
    deck += "set wr_singlescale\nset wr_vecnames\n"
    for code, fine in settings:
        deck += f"alterparam code={code}\nalterparam fine={fine}\nreset\n"
        for part, sweep in parts:
            deck += f"dc temp {sweep}\n"
            deck += f"wrdata {part}_{code}_{fine}.txt v(vref) v(xdut.xstartup.en) i(vsup)\n"
    deck += ".endc\n.end\n"
    return deck


def name(setting):
    return f"code {setting[0]}, fine {setting[1]}"


def read_code(folder, setting):
    """Chord at 27 and 100 C and VREF(T) of one setting, refused unless one smooth running state."""
    code, fine = setting
    data = {}
    for part, _ in PARTS:
        sweep = measure.read_wrdata(folder / f"{part}_{code}_{fine}.txt")
        found = state.problems(sweep["v(vref)"], sweep["v(xdut.xstartup.en)"], -sweep["i(vsup)"])
        if found:
            raise SweepError(f"{name(setting)}, {part} sweep: " + ", ".join(found))
        order = np.argsort(sweep["temp-sweep"])
        data[part] = (sweep["temp-sweep"][order], sweep["v(vref)"][order])
    (trim_t, trim), (hot_t, hot), (cold_t, cold) = data["trim"], data["hot"], data["cold"]
    if not np.allclose(trim_t, [27, 100]):
        raise spice.SimulationError(f"trim sweep has temperatures {trim_t}")
    temperature = np.concatenate([cold_t, hot_t[1:]])
    vref = np.concatenate([cold, hot[1:]])
    expected = np.arange(-40, 126, 5)
    if temperature.size != expected.size or not np.allclose(temperature, expected):
        raise spice.SimulationError(f"{name(setting)}: sweep is not -40 to 125 C in 5 C steps")

    bend = np.max(np.abs(np.diff(vref, 2)))
    if bend > SMOOTH:
        raise SweepError(f"{name(setting)}: VREF jumps by {bend * 1e3:.2f} mV between 5 C steps")
    meeting = [abs(hot[0] - cold[-1]), abs(trim[0] - np.interp(27, temperature, vref)),
               abs(trim[1] - np.interp(100, temperature, vref))]
    if max(meeting) > AGREE:
        raise SweepError(f"{name(setting)}: sweeps differ by {max(meeting) * 1e3:.2f} mV where they meet")
    return trim, temperature, vref


def sweep_alone(paths, folder, setting, starts):
    """One setting in decks of its own, from each start in turn until one gives a running state."""
    code, fine = setting
    refused = []
    for index, (description, start, every_node, parts) in enumerate(starts):
        for part, _ in PARTS:
            (folder / f"{part}_{code}_{fine}.txt").unlink(missing_ok=True)
        log = f"sweeps_{code}_{fine}_{index}"
        try:
            spice.run(sweep_deck(paths, start(setting), [setting], every_node, parts), log, folder)
            result = read_code(folder, setting)
        except (spice.SimulationError, measure.MeasureError, SweepError) as error:
            refused.append(f"{description}: {error}")
            reason = error if isinstance(error, SweepError) else f"stopped, see {log}.log"
            print(f"# {name(setting)} swept alone, {description}: {reason}")
            continue
        print(f"# {name(setting)} swept alone, {description}")
        return result
    raise spice.SimulationError(f"{name(setting)}: no start gave a running state; " + "; ".join(refused))


class Sweeper:
    """VREF(T) of trim settings: all in one deck from the default power-up, and a setting that
    missed the running state again from other power-ups."""

    def __init__(self, paths, folder, start):
        self.paths, self.folder, self.start = paths, folder, start
        self.nodes = {}
        self.alone = 0

        # Gmin stepping lands in the running state or not depending on its start
        # (doc/failures/tc-sweep-operating-point.md)
        own = lambda setting: spice.powerup_state(
            paths, folder, setting[0], temp=25, name=f"powerup_{setting[0]}_{setting[1]}",
            fine=setting[1])
        self.starts = [
            ("state nets from its own power-up", own, False, PARTS),
            ("state nets from its own power-up, sweeps from the far ends", own, False, REVERSED),
            ("every node from the default power-up", lambda setting: self.every_node(DEFAULT),
             True, PARTS),
            ("every node from its own power-up", self.every_node, True, PARTS),
            ("every node from its own power-up, sweeps from the far ends", self.every_node, True,
             REVERSED),
        ]

    def every_node(self, setting):
        if setting not in self.nodes:
            self.nodes[setting] = spice.powerup_nodes(
                self.paths, self.folder, setting[0], 25,
                name=f"nodes_{setting[0]}_{setting[1]}", fine=setting[1])
        return self.nodes[setting]

    def sweep(self, settings, log):
        results = {}
        try:
            spice.run(sweep_deck(self.paths, self.start, settings), log, self.folder)
            for setting in settings:
                try:
                    results[setting] = read_code(self.folder, setting)
                except SweepError as error:
                    print(f"# {error}")
        except spice.SimulationError:
            print(f"# sweeps of {len(settings)} settings in one deck stopped, see {log}.log")
        for setting in settings:
            if setting not in results:
                results[setting] = sweep_alone(self.paths, self.folder, setting, self.starts)
                self.alone += 1
        return results


def main():
    paths = spice.environment()
    paths["cells"] = Path.cwd() / "cells" / "epigap.spice"
    paths["macro"] = Path.cwd() / "benches" / "macro.inc"
    folder = paths["SIGNOFF_DIR"]
    spice.write_spiceinit(folder)
    start = spice.powerup_state_retried(paths, folder, DEFAULT[0], temp=25, fine=DEFAULT[1])
    sweeper = Sweeper(paths, folder, start)

    # Every coarse code at the default fine code
    results = sweeper.sweep([(code, DEFAULT[1]) for code in CODES], "sweeps")

    # The search sees VREF at 27 and 100 C at the default codes alone, as a production trim
    # would; the bow and the step of each setting come from the model at this corner
    units.make_blocks(macro=False)
    blocks = model.read_blocks(folder, names=["npn", "rppd", "rhigh", "switch", "bias", "leak"])
    predicted = model.predict(model.fit_corner(blocks))
    plan = model.trim_plan(predicted)
    vref_27, vref_100 = results[DEFAULT][0]
    setting = model.pick_setting(predicted, vref_27, vref_100)

    # Every fine code at the coarse code that the search picked
    fines = [(setting[0], fine) for fine in model.FINE_CODES if (setting[0], fine) not in results]
    results.update(sweeper.sweep(fines, "sweeps_fine"))

    slopes, tcs, curves = {}, {}, {}
    for swept, (chord, temperature, vref) in results.items():
        slopes[swept] = (chord[1] - chord[0]) / 73
        tcs[swept] = measure.box_tc(temperature, vref)
        curves[swept] = (temperature, vref)

    for code in CODES:
        print(f"tc_code{code} = {tcs[code, DEFAULT[1]]:.3f}")
        print(f"slope_code{code} = {slopes[code, DEFAULT[1]]*1e6:.3f}")
    for fine in model.FINE_CODES:
        print(f"tc_fine{fine} = {tcs[setting[0], fine]:.3f}")
        print(f"slope_fine{fine} = {slopes[setting[0], fine]*1e6:.3f}")
    print(f"target_slope = {plan['target_slope']*1e6:.3f}")
    print(f"model_curvature = {plan['curvature']*1e9:.3f}")
    print(f"code = {setting[0]}")
    print(f"fine = {setting[1]}")
    print(f"model_box_tc = {model.predicted_box_tc(predicted, setting, vref_27, vref_100):.3f}")
    print(f"box_tc = {tcs[setting]:.3f}")
    best = min(tcs, key=tcs.get)
    print(f"best_code = {best[0]}")
    print(f"best_fine = {best[1]}")
    print(f"best_box_tc = {tcs[best]:.3f}")
    print(f"codes_swept_alone = {sweeper.alone}")

    temperature, vref = curves[setting]
    rise = vref[np.isclose(temperature, 125)][0] - vref[np.isclose(temperature, 100)][0]
    print(f"hot_rise = {rise * 1e3:.4f}")

    np.savetxt(folder / "vref_trimmed.txt", np.column_stack([temperature, vref]),
               header="temp_c vref_v", comments="")


if __name__ == "__main__":
    main()
