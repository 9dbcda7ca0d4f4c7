# ============================================================================
# records.py    calibration yield and ripple spectrum from saved parameters
# ============================================================================
import os
import sys

import numpy as np

from .bench import load_parameters
from .measure import worst
from .tinyshunt_model import ModelError, TinyshuntModel, calibration_yield, ripple_spectrum

SAMPLES = 20000


def main(arguments):
    if len(arguments) < 2:
        print("usage: python3 -m model.records OUT_FOLDER PARAMETERS.json ...", file=sys.stderr)
        return 2
    folder, paths = arguments[0], arguments[1:]
    os.makedirs(folder, exist_ok=True)

    rows = []
    offset_yields = {}
    try:
        for path in paths:
            parameters = load_parameters(path)
            corner = parameters["corner"]
            model = TinyshuntModel(parameters, parameters["temp"])
            result = calibration_yield(model, SAMPLES, seed=1)
            spectrum = ripple_spectrum(model)
            offset_yields[corner] = result["offset_yield"]
            rows.append((corner, abs(model.gain()[0]), result, spectrum))
            np.savetxt(os.path.join(folder, f"samples_{corner}.csv"),
                       np.column_stack([result["offsets"] * 1e3, result["gains"]]),
                       delimiter=",", header="offset_mv,gain", comments="")
            np.savetxt(os.path.join(folder, f"ripple_spectrum_{corner}.csv"),
                       np.column_stack([spectrum["frequency"], spectrum["spectrum"]]),
                       delimiter=",", header="frequency_hz,out_v_peak", comments="")
        worst_corner, worst_yield = worst(offset_yields)
    except (OSError, KeyError, ValueError, ModelError) as error:
        print(f"records failed: {error}", file=sys.stderr)
        return 1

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
    text = "\n".join(lines) + "\n"
    with open(os.path.join(folder, "records.md"), "w") as handle:
        handle.write(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
