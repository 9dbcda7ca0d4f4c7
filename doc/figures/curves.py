# ============================================================================
# curves.py    datasheet plots from bench and model runs
# ============================================================================
# make plots runs the benches and the model first, each into its own folder
# under build/plots, and passes the commit so that every plot names its run.
import argparse
import csv
import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from model.raw import RawError, read_plot  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ss_hot": "tab:red", "ff_cold": "tab:purple"}
SIZE    = (6.4, 4.0)
DPI     = 90


class PlotError(Exception):
    pass


def raw_of(folder, bench, run, name):
    path = os.path.join(folder, "spec", bench, run, name)
    if not os.path.isfile(path):
        raise PlotError(f"no {path}")
    return read_plot(path)


def save(figure, target, name):
    figure.tight_layout()
    figure.savefig(os.path.join(target, name), dpi=DPI)
    plt.close(figure)


# ----------------------------------------------------------------------------
# gain and phase
# ----------------------------------------------------------------------------
def gain_response(sweeps, target, run):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    for corner in CORNERS:
        plot = raw_of(sweeps, "ac", f"{corner}_vcm_0.9", "ac_response.raw")
        frequency = np.real(plot.scale)
        out = plot["v(out)"]
        top.semilogx(frequency, 20 * np.log10(np.abs(out)), color=COLOURS[corner], label=corner)
        bottom.semilogx(frequency, np.degrees(np.unwrap(np.angle(out))), color=COLOURS[corner])
    top.axvline(2e6, color="tab:gray", linestyle="--", label="2 MHz")
    top.set_ylabel("gain (dB)")
    top.set_ylim(-20, 25)
    top.legend(loc="lower left", fontsize=8)
    top.grid(True, which="both", alpha=0.3)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.grid(True, which="both", alpha=0.3)
    figure.suptitle(f"Differential gain into 2 pF, vcm 0.9 V, extracted core, {run}", fontsize=10)
    save(figure, target, "gain_response.png")


# ----------------------------------------------------------------------------
# supply rejection
# ----------------------------------------------------------------------------
def psrr(sweeps, target, run):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        signal = raw_of(sweeps, "psrr", f"{corner}_vcm_0.9", "psrr_dm.raw")
        supply = raw_of(sweeps, "psrr", f"{corner}_vcm_0.9", "psrr_supply.raw")
        frequency = np.real(signal.scale)
        if not np.allclose(frequency, np.real(supply.scale)):
            raise PlotError(f"psrr sweeps at {corner} have different grids")
        rejection = 20 * np.log10(np.abs(signal["v(out)"]) / np.abs(supply["v(out)"]))
        axis.semilogx(frequency, rejection, color=COLOURS[corner], label=corner)
    axis.axhline(30, color="tab:gray", linestyle="--", label="30 dB")
    axis.axvline(1e6, color="tab:gray", linestyle=":")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred PSRR (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title(f"Supply rejection through the bond wire, extracted core, {run}", fontsize=10)
    save(figure, target, "psrr.png")


# ----------------------------------------------------------------------------
# common-mode rejection
# ----------------------------------------------------------------------------
def cmrr(folder, target, run):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        runs = sorted(glob.glob(os.path.join(folder, "spec", "cmrr", f"{corner}_sample_*")))
        if not runs:
            raise PlotError(f"no cmrr samples at {corner} under {folder}")
        for index, path in enumerate(runs):
            sample = os.path.basename(path)
            signal = raw_of(folder, "cmrr", sample, "cmrr_dm.raw")
            common = raw_of(folder, "cmrr", sample, "cmrr_cm.raw")
            gain = (signal["v(out)"][-1] - signal["v(out)"][0]) / (np.real(signal.scale[-1] - signal.scale[0]))
            vcm = np.real(common.scale)
            slope = np.abs(np.diff(common["v(out)"]) / np.diff(vcm))
            middle = (vcm[1:] + vcm[:-1]) / 2
            axis.plot(middle, 20 * np.log10(abs(gain) / slope), color=COLOURS[corner], alpha=0.6,
                      linewidth=1, label=corner if index == 0 else None)
    axis.axhline(70, color="tab:gray", linestyle="--", label="70 dB")
    axis.set_xlabel("input common mode (V)")
    axis.set_ylabel("DC CMRR (dB)")
    axis.set_ylim(60, 160)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, ncol=3)
    axis.set_title(f"CMRR, 10 mismatch samples a corner, extracted core, {run}", fontsize=10)
    save(figure, target, "cmrr.png")


# ----------------------------------------------------------------------------
# noise
# ----------------------------------------------------------------------------
def noise(folder, target, run):
    plot = raw_of(folder, "noise", "tt", "noise_density.raw")
    frequency = np.real(plot.scale)
    density = np.real(plot["inoise_spectrum"])
    figure, axis = plt.subplots(figsize=SIZE)
    axis.loglog(frequency, density * 1e9, color="tab:blue")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (nV/rtHz)")
    axis.grid(True, which="both", alpha=0.3)
    axis.set_title(f"Input-referred noise density, .noise at tt, extracted core, {run}", fontsize=10)
    save(figure, target, "noise.png")


# ----------------------------------------------------------------------------
# calibration transient
# ----------------------------------------------------------------------------
def calibration(folder, target, run):
    plot = raw_of(folder, "whole", "tt_vcm_0.9", "calibration.raw")
    time = np.real(plot.scale) * 1e6
    error = np.real(plot["v(out)"] - plot["v(vref)"])
    done = np.real(plot["v(done)"])
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(time, error * 1e3, color="tab:blue", label="out - vref")
    axis.plot(time, done / max(done.max(), 1e-9) * 100, color="tab:orange", label="done (scaled)")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("out - vref (mV)")
    axis.set_ylim(-450, 450)
    axis.grid(True, alpha=0.3)
    axis.legend(loc="lower left", fontsize=8)
    axis.set_title(f"Power-up, calibration, then 0, -40 and +40 mV, tt, extracted core, {run}", fontsize=9)
    save(figure, target, "calibration.png")


# ----------------------------------------------------------------------------
# offset after calibration, model
# ----------------------------------------------------------------------------
def offset_yield(model, target, run):
    figure, axis = plt.subplots(figsize=SIZE)
    bins = np.linspace(-1.5, 1.5, 61)
    for corner in CORNERS:
        path = os.path.join(model, f"calibration_{corner}.csv")
        if not os.path.isfile(path):
            raise PlotError(f"no {path}")
        with open(path) as handle:
            rows = list(csv.DictReader(handle))
        if not rows or "offset_after_mv" not in rows[0]:
            raise PlotError(f"{path} has no offset_after_mv column")
        offsets = np.array([float(row["offset_after_mv"]) for row in rows])
        axis.hist(offsets, bins=bins, histtype="step", color=COLOURS[corner],
                  label=f"{corner}, {offsets.size} samples")
    axis.axvline(-1.5, color="tab:gray", linestyle="--")
    axis.axvline(1.5, color="tab:gray", linestyle="--")
    axis.set_xlabel("input-referred offset after calibration (mV)")
    axis.set_ylabel("samples")
    axis.legend(fontsize=8)
    axis.set_title(f"Offset after calibration, model with measured spreads, {run}", fontsize=10)
    save(figure, target, "offset_yield.png")


def main():
    parser = argparse.ArgumentParser(description="datasheet plots")
    parser.add_argument("--sweeps", required=True, help="signoff sim folder of ac and psrr at every corner")
    parser.add_argument("--cmrr", required=True, help="signoff sim folder of cmrr with mismatch samples")
    parser.add_argument("--noise", required=True, help="signoff sim folder of noise at tt")
    parser.add_argument("--whole", required=True, help="signoff sim folder of whole at tt")
    parser.add_argument("--model", required=True, help="folder of make yield")
    parser.add_argument("--run", required=True, help="commit of the run")
    parser.add_argument("target")
    arguments = parser.parse_args()
    run = f"run of {arguments.run}"
    try:
        gain_response(arguments.sweeps, arguments.target, run)
        psrr(arguments.sweeps, arguments.target, run)
        cmrr(arguments.cmrr, arguments.target, run)
        noise(arguments.noise, arguments.target, run)
        calibration(arguments.whole, arguments.target, run)
        offset_yield(arguments.model, arguments.target, run)
    except (RawError, PlotError, OSError, ValueError, KeyError) as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
