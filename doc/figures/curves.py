# ============================================================================
# curves.py    gain response and calibration plots for the datasheet
# ============================================================================
# Reads the raw files that the ac and whole benches write at the typical
# corner (make figures runs them first) and draws two PNG plots.
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from model.raw import RawError, read_plot  # noqa: E402


def gain_response(raw, png):
    plot = read_plot(raw)
    frequency = np.real(plot.scale)
    out = plot["v(out)"]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    gain_db = 20 * np.log10(np.abs(out))
    top.semilogx(frequency, gain_db, color="tab:blue")
    top.axhline(gain_db[0] - 3, color="tab:gray", linestyle=":", label="-3 dB")
    top.axvline(2e6, color="tab:red", linestyle="--", label="2 MHz")
    top.set_ylabel("gain (dB)")
    top.set_ylim(-20, 25)
    top.legend(loc="lower left", fontsize=8)
    top.grid(True, which="both", alpha=0.3)
    bottom.semilogx(frequency, np.degrees(np.unwrap(np.angle(out))), color="tab:blue")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.grid(True, which="both", alpha=0.3)
    figure.suptitle("Differential gain into 2 pF, tt, vcm 0.9 V, extracted core")
    figure.tight_layout()
    figure.savefig(png, dpi=100)
    plt.close(figure)


def calibration(raw, png):
    plot = read_plot(raw)
    time = np.real(plot.scale) * 1e6
    error = np.real(plot["v(out)"] - plot["v(vref)"])
    done = np.real(plot["v(done)"])
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.plot(time, error * 1e3, color="tab:blue", label="out - vref")
    axis.plot(time, done / max(done.max(), 1e-9) * 100, color="tab:orange", label="done (scaled)")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("out - vref (mV)")
    axis.set_ylim(-450, 450)
    axis.grid(True, alpha=0.3)
    axis.legend(loc="lower left", fontsize=8)
    axis.set_title("Power-up, calibration, then 0, -40 and +40 mV at the input, tt")
    figure.tight_layout()
    figure.savefig(png, dpi=100)
    plt.close(figure)


def main():
    if len(sys.argv) != 4:
        print("usage: curves.py AC_RAW WHOLE_RAW PNG_FOLDER", file=sys.stderr)
        return 2
    ac_raw, whole_raw, target = sys.argv[1:]
    try:
        gain_response(ac_raw, os.path.join(target, "gain_response.png"))
        calibration(whole_raw, os.path.join(target, "calibration.png"))
    except (RawError, OSError) as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
