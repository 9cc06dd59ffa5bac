"""The core's Python model against the macro, at one corner."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from epigap import measure, model, units

SHOWN = [-40.0, 25.0, 125.0]


def circuit_curves(macro):
    """VREF(T) of every (code, fine) setting that the macro's sweep holds."""
    curves = {}
    for setting in sorted(set(zip(macro["code"].astype(int), macro["fine"].astype(int)))):
        rows = np.isclose(macro["code"], setting[0]) & np.isclose(macro["fine"], setting[1])
        order = np.argsort(macro["temp"][rows])
        curves[setting] = macro["vref"][rows][order]
    return curves


def print_parameters(fits):
    print("model parameters, one npn13G2 unit, rppd unit, closed switch, bias and canceller:")
    print("  T/C    NF      IS/A       RE/ohm  VAF/V  NB     IBS/A      Isub(0.7V)/A"
          "  R/ohm  Rhigh/ohm  Ron0/ohm  I0/uA   Icancel/nA")
    for temp in SHOWN:
        fit = fits[temp]
        npn = fit["npn"]
        print(f"  {temp:5.0f}  {npn['nf']:.4f}  {npn['is0']:.3e}  {npn['re']:6.1f}  {npn['vaf']:5.1f}"
              f"  {npn['nb']:.3f}  {npn['ibs']:.3e}  {model.substrate_current(npn, 0.7):.3e}"
              f"  {model.value(fit['rppd'], 0.5):6.0f}  {model.value(fit['rhigh'], 0.005):9.0f}"
              f"  {model.value(fit['switch']['ron0'], 0.6):8.1f}"
              f"  {model.value(fit['bias'], 1.04) * 1e6:6.3f}  {model.value(fit['leak'], 0.65) * 1e9:6.3f}")


def main():
    folder = units.make_blocks()
    blocks = model.read_blocks(folder)
    fits = model.fit_corner(blocks)
    print_parameters(fits)

    predicted = model.predict(fits)
    circuit = circuit_curves(blocks["macro"])
    temps = model.TEMPERATURES
    print("VREF/V, model against circuit:")
    print("  code fine  " + "  ".join(f"{temp:6.0f} C model/circuit" for temp in SHOWN)
          + "  worst/mV")
    worst = 0.0
    for setting in circuit:
        error = np.abs(predicted[setting] - circuit[setting]) * 1e3
        worst = max(worst, error.max())
        shown = "  ".join(f"{np.interp(t, temps, predicted[setting]):.5f}/"
                          f"{np.interp(t, temps, circuit[setting]):.5f}" for t in SHOWN)
        print(f"  {setting[0]}    {setting[1]}     {shown}  {error.max():.3f}")
    print(f"vref_error = {worst:.4f}")

    # Trim from the circuit's VREF at 27 and 100 C at the default codes, as production would
    plan = model.trim_plan(predicted)
    vref_27, vref_100 = (np.interp(t, temps, circuit[model.DEFAULT]) for t in (27, 100))
    setting = model.pick_setting(predicted, vref_27, vref_100)
    boxes = {swept: measure.box_tc(temps, circuit[swept]) for swept in circuit}
    best = min(boxes, key=boxes.get)
    print(f"model_curvature = {plan['curvature'] * 1e9:.3f}")
    print(f"model_code = {setting[0]}")
    print(f"model_fine = {setting[1]}")
    print(f"model_box_tc = {model.predicted_box_tc(predicted, setting, vref_27, vref_100):.3f}")
    if setting in boxes:
        print(f"box_tc_at_model_code = {boxes[setting]:.3f}")
    print(f"best_swept_code = {best[0]}")
    print(f"best_swept_fine = {best[1]}")
    print(f"model_vref_27 = {np.interp(27, temps, predicted[model.DEFAULT]):.6f}")
    print(f"vref_27 = {vref_27:.6f}")

    # Spread at the grid point next to 27 C, and noise at the corner's own temperature
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    spread, terms = model.spread(fits, 25.0, model.DEFAULT, model.kit_sigmas(models))
    print("model spread terms at 25 C, default codes, sigma/mV: "
          + ", ".join(f"{name} {value * 1e3:.3f}" for name, value in terms.items()))
    print(f"model_spread = {spread:.5f}")
    corner_temp = temps[np.argmin(np.abs(temps - float(os.environ["SIGNOFF_TEMP"])))]
    noise = blocks["bias_noise"]
    density = model.noise_density(fits[corner_temp], corner_temp, model.DEFAULT,
                                  (noise["freq"], noise["in"]))
    print(f"model_noise_1k = {density * 1e9:.2f}")


if __name__ == "__main__":
    main()
