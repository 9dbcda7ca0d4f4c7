# ============================================================================
# records.py    calibration yield and ripple spectrum from saved parameters
# ============================================================================
import os
import sys

import numpy as np

from .bench import load_parameters
from .measure import worst
from .tinyshunt_model import (ModelError, TinyshuntModel, calibration_yield, mismatch_spreads,
                              ripple_spectrum)

SAMPLES = 20000

# ----------------------------------------------------------------------------
# spreads of the plan's budget, for comparison only
# ----------------------------------------------------------------------------
# The plan gave a DAC unit sigma of 1%, so a weight of w units has 1%/sqrt(w)
# of its share of the full scale. It had no term for the full scale itself.
# key, label, scale, unit, budget
PLAN_BUDGET = [
    ("copy_p",       "X-to-Z copy, Z+ side",        100, "%",  0.5),
    ("copy_n",       "X-to-Z copy, Z- side",        100, "%",  0.5),
    ("subtractor_p", "subtractor, Z+ to out",       100, "%",  0.5),
    ("subtractor_n", "subtractor, Z- to out",       100, "%",  0.5),
    ("ratio_rl_rx",  "RL/RX",                       100, "%",  0.2),
    ("offset_raw",   "raw offset, input-referred",  1e3, "mV", 3.0),
    ("comparator",   "comparator trip point at out", 1e3, "mV", 1.0),
    ("dac_scale",    "DAC full scale",              100, "%",  0.0),
    ("dac_w1",       "DAC weight 1",                100, "%",  1.0),
    ("dac_w2",       "DAC weight 2",                100, "%",  1.0 / np.sqrt(2)),
    ("dac_w4",       "DAC weight 4",                100, "%",  1.0 / np.sqrt(4)),
    ("dac_w8",       "DAC weight 8",                100, "%",  1.0 / np.sqrt(8)),
    ("dac_w16",      "DAC weight 16",               100, "%",  1.0 / np.sqrt(16)),
    ("dac_half",     "DAC half unit",               100, "%",  1.0),
]


def write_samples(path, result):
    table = np.column_stack([np.arange(1, result["samples"] + 1), result["codes"],
                             result["offsets"] * 1e3, result["gains"]])
    np.savetxt(path, table, delimiter=",", fmt=["%d", "%d", "%.6f", "%.6f"],
               header="sample,code,offset_after_mv,gain", comments="")


def main(arguments):
    if len(arguments) < 2:
        print("usage: python3 -m model.records OUT_FOLDER PARAMETERS.json ...", file=sys.stderr)
        return 2
    folder, paths = arguments[0], arguments[1:]
    os.makedirs(folder, exist_ok=True)

    rows = []
    spreads = {}
    offset_yields = {}
    try:
        for path in paths:
            parameters = load_parameters(path)
            corner = parameters["corner"]
            model = TinyshuntModel(parameters, parameters["temp"])
            spreads[corner] = mismatch_spreads(model)
            result = calibration_yield(model, spreads[corner], SAMPLES, seed=1)
            spectrum = ripple_spectrum(model)
            offset_yields[corner] = result["offset_yield"]
            rows.append((corner, abs(model.gain()[0]), result, spectrum))
            write_samples(os.path.join(folder, f"calibration_{corner}.csv"), result)
            np.savetxt(os.path.join(folder, f"ripple_spectrum_{corner}.csv"),
                       np.column_stack([spectrum["frequency"], spectrum["spectrum"]]),
                       delimiter=",", header="frequency_hz,out_v_peak", comments="")
        worst_corner, worst_yield = worst(offset_yields)
    except (OSError, KeyError, ValueError, ModelError) as error:
        print(f"records failed: {error}", file=sys.stderr)
        return 1

    # yield and ripple
    lines = ["| Corner | Gain | Offset yield | Gain yield | Worst offset (mV) | Gain sigma (%) "
             "| Codes | Ripple spur (dBc) | Ripple, input (uV) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner, gain, result, spectrum in rows:
        lines.append(f"| {corner} | {gain:.4f} | {result['offset_yield'] * 100:.2f}% "
                     f"| {result['gain_yield'] * 100:.2f}% | {result['offset_worst'] * 1e3:.3f} "
                     f"| {result['gain_sigma'] * 100:.3f} | {result['code_range'][0]} to {result['code_range'][1]} "
                     f"| {spectrum['spur_dbc']:.1f} | {spectrum['ripple_input_uv']:.1f} |")
    lines.append("")
    lines.append(f"{SAMPLES} model samples per corner. Lowest offset yield: {worst_yield * 100:.2f}% at {worst_corner}.")
    lines.append("Ripple: 50 mV at 1 MHz on vdd, 20 mV at 10 kHz differential input.")

    # measured spreads against the plan
    corners = [row[0] for row in rows]
    lines.append("")
    lines.append("| Spread (sigma) | Unit | Plan | " + " | ".join(corners) + " |")
    lines.append("|---|---|---|" + "---|" * len(corners))
    for key, label, scale, unit, budget in PLAN_BUDGET:
        measured = " | ".join(f"{spreads[corner][key] * scale:.3f}" for corner in corners)
        planned = f"{budget:.3f}" if budget else "none"
        lines.append(f"| {label} | {unit} | {planned} | {measured} |")
    means = " | ".join(f"{spreads[corner]['offset_raw_mean'] * 1e3:.3f}" for corner in corners)
    lines.append(f"| raw offset, mean of the copies | mV | | {means} |")
    bounds = " | ".join(f"{spreads[corner]['offset_raw_low'] * 1e3:.3f} to {spreads[corner]['offset_raw_high'] * 1e3:.3f}"
                        for corner in corners)
    lines.append(f"| raw offset sigma, 95% interval | mV | | {bounds} |")
    means = " | ".join(f"{spreads[corner]['comparator_mean'] * 1e3:.3f}" for corner in corners)
    lines.append(f"| comparator trip point, mean | mV | | {means} |")
    lines.append("")
    lines.append("Spreads from 30 mismatch copies of each block at each corner, fixed seeds.")

    text = "\n".join(lines) + "\n"
    with open(os.path.join(folder, "records.md"), "w") as handle:
        handle.write(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
