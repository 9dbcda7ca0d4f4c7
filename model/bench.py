# ============================================================================
# bench.py    model testbench, block parameters against the transistors
# ============================================================================
import json
import os
import sys

import numpy as np

from .blocks import run_blocks, whole_response
from .measure import MeasureError, error_pct, finite
from .ngspice import Corner, SimulationError
from .raw import RawError
from .tinyshunt_model import ModelError, TinyshuntModel, mismatch_spreads

COMPARE_AT = 100e3     # Hz, as gain_100k


def save_parameters(path, parameters, corner):
    record = {"corner": corner.name, "temp": corner.temp, "vdd": corner.vdd}
    for name, value in parameters.items():
        array = np.asarray(value)
        if np.iscomplexobj(array):
            record[name] = {"real": np.real(array).tolist(), "imag": np.imag(array).tolist()}
        else:
            record[name] = array.tolist()
    with open(path, "w") as handle:
        json.dump(record, handle)


def load_parameters(path):
    with open(path) as handle:
        record = json.load(handle)
    parameters = {}
    for name, value in record.items():
        if isinstance(value, dict):
            parameters[name] = np.asarray(value["real"]) + 1j * np.asarray(value["imag"])
        elif isinstance(value, list):
            parameters[name] = np.asarray(value, dtype=float)
        else:
            parameters[name] = value
    return parameters


def main():
    try:
        corner = Corner()
        parameters, plots, cpu = run_blocks(corner)
        model = TinyshuntModel(parameters, corner.temp)
        frequency, out = whole_response(plots)
        if frequency.shape != model.frequency.shape or not np.allclose(frequency, model.frequency):
            raise SimulationError("whole amplifier sweep has another frequency grid")
        index = model.at(COMPARE_AT)
        spreads = mismatch_spreads(model)

        figures = {}
        figures["gain_model"] = model.gain_at(COMPARE_AT)
        figures["gain_transistors"] = abs(out[index])
        figures["gain_error_pct"] = error_pct(figures["gain_model"], figures["gain_transistors"])
        figures["bw_model_mhz"] = model.bandwidth() / 1e6
        figures["offset_model_mv"] = model.offset() * 1e3
        figures["lsb_model_mv"] = model.lsb() * 1e3
        figures["cmrr_model_db"] = model.cmrr_db()
        figures["psrr_model_db"] = model.psrr_db(1e6)
        figures["noise_model_nv"] = float(model.noise_density(np.array([COMPARE_AT]))[0]) * 1e9

        # measured spreads, 30 copies each
        for name in ("copy_p", "copy_n", "subtractor_p", "subtractor_n", "ratio_rl_rx"):
            figures[f"sigma_{name}_pct"] = spreads[name] * 100
        figures["sigma_offset_raw_mv"] = spreads["offset_raw"] * 1e3
        figures["mean_offset_raw_mv"] = spreads["offset_raw_mean"] * 1e3
        figures["sigma_offset_raw_low_mv"] = spreads["offset_raw_low"] * 1e3
        figures["sigma_offset_raw_high_mv"] = spreads["offset_raw_high"] * 1e3
        figures["sigma_comparator_mv"] = spreads["comparator"] * 1e3
        figures["mean_comparator_mv"] = spreads["comparator_mean"] * 1e3
        for name in ("scale", "w1", "w2", "w4", "w8", "w16", "half"):
            figures[f"sigma_dac_{name}_pct"] = spreads[f"dac_{name}"] * 100
        figures["cpu_s"] = sum(cpu.values())
        for name, value in figures.items():
            figures[name] = finite(name, value)

        save_parameters(os.path.join(corner.folder, "model_parameters.json"), parameters, corner)
        with open(os.path.join(corner.folder, "model_terms.json"), "w") as handle:
            json.dump({name: float(value) for name, value in model.terms(COMPARE_AT).items()}, handle, indent=1)
        with open(os.path.join(corner.folder, "model_spreads.json"), "w") as handle:
            json.dump({"corner": corner.name, "spreads": spreads, "cpu_s": cpu,
                       "copy_offsets": model.copy_offsets().tolist()}, handle, indent=1)
    except (SimulationError, RawError, ModelError, MeasureError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
