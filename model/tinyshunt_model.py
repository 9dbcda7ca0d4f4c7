# ============================================================================
# tinyshunt_model.py    gain, offset, trim, rejection and noise equations
# ============================================================================
import numpy as np
from scipy.integrate import trapezoid

BOLTZMANN = 1.380649e-23

# ----------------------------------------------------------------------------
# mismatch budgets (sigma, relative or input-referred)
# ----------------------------------------------------------------------------
SIGMA_RATIO_RL_RX = 0.002
SIGMA_COPY        = 0.005
SIGMA_SUBTRACTOR  = 0.005
SIGMA_OFFSET_RAW  = 3e-3       # V, input-referred
SIGMA_COMPARATOR  = 1e-3       # V at out
SIGMA_DAC_UNIT    = 0.01
INJECTION_MAX     = 0.1e-3     # V, input-referred, uniform
SETTLING_MAX      = 0.05e-3    # V, input-referred, uniform

OFFSET_LIMIT = 1.5e-3
GAIN_TARGET  = 10.0
GAIN_WINDOW  = 0.03

WEIGHTS = (16, 8, 4, 2, 1)


class ModelError(Exception):
    pass


class TinyshuntModel:
    def __init__(self, parameters, temp=27.0):
        self.p = parameters
        self.temp = temp
        self.frequency = np.asarray(parameters["frequency"], dtype=float)
        for name, value in parameters.items():
            array = np.asarray(value)
            if array.dtype.kind in "fc" and not np.all(np.isfinite(array)):
                raise ModelError(f"parameter {name} is not finite")

    def nearest(self, frequency):
        return int(np.argmin(np.abs(np.log(self.frequency / frequency))))

    def at(self, frequency):
        index = self.nearest(frequency)
        if abs(self.frequency[index] / frequency - 1) > 1e-6:
            raise ModelError(f"{frequency:g} Hz is not on the block sweep grid")
        return index

    # ------------------------------------------------------------------------
    # gain terms, each a complex array over the sweep
    # ------------------------------------------------------------------------
    def resistor_ratio(self):
        return 2 * self.p["rl"] / self.p["rx"]

    def follower(self):
        return self.p["vx_dm"]

    def copy_ratios(self):
        current = self.p["vx_dm"] / self.p["rx"]
        return self.p["iz_p_dm"] / current, -self.p["iz_n_dm"] / current

    def copy_ratio(self):
        k_p, k_n = self.copy_ratios()
        return (k_p + k_n) / 2

    def z_division(self):
        d_p = self.p["y_sub_p"] / (self.p["y_sub_p"] + self.p["y_fd_p"] + self.p["y_dac_p"])
        d_n = self.p["y_sub_n"] / (self.p["y_sub_n"] + self.p["y_fd_n"] + self.p["y_dac_n"])
        return d_p, d_n

    def subtractor_gain(self):
        k_p, k_n = self.copy_ratios()
        d_p, d_n = self.z_division()
        return (k_p * d_p * self.p["a_p"] + k_n * d_n * self.p["a_n"]) / (k_p + k_n)

    def node_impedance(self):
        return 1 / (self.p["y_out"] + self.p["y_load"])

    def vref_feed(self):
        return 1 / (np.real(self.p["y_load"][0]) * self.p["rl"])

    def loading(self):
        return self.node_impedance() * np.real(self.p["y_load"][0])

    def gain(self):
        return (self.resistor_ratio() * self.follower() * self.copy_ratio() * self.subtractor_gain()
                * self.vref_feed() * self.loading())

    def gain_at(self, frequency):
        return abs(self.gain()[self.at(frequency)])

    def terms(self, frequency=None):
        index = 0 if frequency is None else self.at(frequency)
        return {
            "resistor_ratio":  self.resistor_ratio(),
            "follower":        abs(self.follower()[index]),
            "copy_ratio":      abs(self.copy_ratio()[index]),
            "subtractor_gain": abs(self.subtractor_gain()[index]),
            "vref_feed":       self.vref_feed(),
            "loading":         abs(self.loading()[index]),
            "gain":            abs(self.gain()[index]),
        }

    # ------------------------------------------------------------------------
    # bandwidth
    # ------------------------------------------------------------------------
    def corner_frequency(self, response):
        magnitude = np.abs(response)
        level = magnitude[0] / np.sqrt(2)
        below = np.nonzero(magnitude < level)[0]
        if below.size == 0 or below[0] == 0:
            raise ModelError("response has no -3 dB point on the sweep")
        high = below[0]
        low = high - 1
        fraction = (magnitude[low] - level) / (magnitude[low] - magnitude[high])
        logs = np.log10(self.frequency)
        return 10 ** (logs[low] + fraction * (logs[high] - logs[low]))

    def bandwidth(self):
        return self.corner_frequency(self.gain())

    def follower_bandwidth(self):
        return self.corner_frequency(self.follower() * self.copy_ratio())

    def output_pole(self):
        return self.corner_frequency(self.loading() * self.subtractor_gain())

    # ------------------------------------------------------------------------
    # Z currents into out, and the output they give
    # ------------------------------------------------------------------------
    def out_from_z(self, current_p, current_n):
        d_p, d_n = self.z_division()
        return (self.p["a_p"] * d_p * current_p - self.p["a_n"] * d_n * current_n) * self.node_impedance()

    # ------------------------------------------------------------------------
    # offset and trim, input-referred
    # ------------------------------------------------------------------------
    def offset(self):
        current = self.out_from_z(self.p["iz_p_quiet"] + self.p["dac_zero_p"],
                                  self.p["iz_n_quiet"] + self.p["dac_zero_n"])
        current = current + self.p["i_out_quiet"] * self.node_impedance()
        return float(np.real(current[0] / self.gain()[0]))

    def dac_currents(self, magnitude, negative=False, half=0):
        if not 0 <= magnitude <= 31:
            raise ModelError(f"trim magnitude {magnitude} is outside 0 to 31")
        side = "n" if negative else "p"
        prefix = "minus_" if negative else ""
        zero = self.p[f"dac_zero_{side}"]
        if negative:
            total = magnitude * (self.p["dac_minus_w1_n"] - zero)
        else:
            total = sum(self.p[f"dac_w{weight}_p"] - zero for weight in WEIGHTS if magnitude & weight)
        if half:
            total += self.p[f"dac_{prefix}half_{side}"] - zero
        return (0.0, total) if negative else (total, 0.0)

    def trim_offset(self, magnitude, negative=False, half=0):
        current_p, current_n = self.dac_currents(magnitude, negative, half)
        return float(np.real(self.out_from_z(current_p, current_n)[0] / self.gain()[0]))

    def lsb(self, negative=False):
        return abs(self.trim_offset(1, negative))

    def half_step(self, negative=False):
        return abs(self.trim_offset(0, negative, 1))

    # ------------------------------------------------------------------------
    # common-mode and supply rejection, input-referred
    # ------------------------------------------------------------------------
    def common_mode_gain(self):
        return self.out_from_z(self.p["iz_p_cm"], self.p["iz_n_cm"])

    def cmrr_db(self):
        return float(20 * np.log10(abs(self.gain()[0]) / abs(self.common_mode_gain()[0])))

    def supply_gain(self, full_code=False):
        dac = "full" if full_code else "zero"
        y_p = self.p["y_fd_p"] + self.p["y_dac_p"]
        y_n = self.p["y_fd_n"] + self.p["y_dac_n"]
        inject_p = self.p["fd_supply_p"] + self.p[f"dac_{dac}_supply_p"] - y_p * self.p["sub_supply_zp"]
        inject_n = self.p["fd_supply_n"] + self.p[f"dac_{dac}_supply_n"] - y_n * self.p["sub_supply_zn"]
        return self.out_from_z(inject_p, inject_n) + self.p["sub_supply_out"] * self.node_impedance()

    def psrr_db(self, frequency=1e6, full_code=False):
        index = self.at(frequency)
        return float(20 * np.log10(abs(self.gain()[index]) / abs(self.supply_gain(full_code)[index])))

    # ------------------------------------------------------------------------
    # input-referred noise density
    # ------------------------------------------------------------------------
    def noise_density(self, frequency):
        thermal = 4 * BOLTZMANN * (self.temp + 273.15)
        conveyor = np.interp(frequency, self.p["fd_noise_frequency"], self.p["fd_noise"])
        index = np.interp(np.log(frequency), np.log(self.frequency), np.arange(self.frequency.size))
        gain = np.interp(index, np.arange(self.frequency.size), np.abs(self.gain()))
        d_p, _ = self.z_division()
        transfer = np.abs(self.p["a_p"] * d_p * self.node_impedance())
        transfer = np.interp(index, np.arange(self.frequency.size), transfer)
        subtractor = np.interp(frequency, self.p["sub_noise_frequency"], self.p["sub_noise"]) * transfer / gain
        switches = np.sqrt(thermal * (self.p["r_on_p"] + self.p["r_on_n"]))
        return np.sqrt(conveyor ** 2 + subtractor ** 2 + switches ** 2)

    def noise_rms(self, low=1e3, high=1e6):
        frequency = np.logspace(np.log10(low), np.log10(high), 400)
        density = self.noise_density(frequency)
        return float(np.sqrt(trapezoid(density ** 2, frequency)))


# ----------------------------------------------------------------------------
# calibration over mismatch samples
# ----------------------------------------------------------------------------
def successive_approximation(residual, compare):
    """Runs the cal_sar search on residual(magnitude, negative, half)."""
    negative = compare(residual(0, False, 0))
    magnitude = 0
    for weight in WEIGHTS:
        trial = magnitude | weight
        if compare(residual(trial, negative, 0)) == negative:
            magnitude = trial
    return magnitude, negative


def calibration_yield(model, samples=10000, seed=1):
    generator = np.random.default_rng(seed)
    gain = abs(model.gain()[0])
    systematic = model.offset()
    steps = {negative: (model.lsb(negative), model.half_step(negative)) for negative in (False, True)}

    offsets = np.empty(samples)
    gains = np.empty(samples)
    codes = np.empty(samples, dtype=int)
    for sample in range(samples):
        raw = systematic + generator.normal(0, SIGMA_OFFSET_RAW)
        comparator = generator.normal(0, SIGMA_COMPARATOR) / gain
        settling = generator.uniform(-SETTLING_MAX, SETTLING_MAX)
        units = {weight: weight + generator.normal(0, SIGMA_DAC_UNIT * np.sqrt(weight)) for weight in WEIGHTS}
        half_unit = 1 + generator.normal(0, SIGMA_DAC_UNIT)

        def residual(magnitude, negative, half):
            lsb, half_step = steps[negative]
            shift = sum(units[weight] for weight in WEIGHTS if magnitude & weight) * lsb
            shift += half * half_unit * half_step
            return raw - shift if negative else raw + shift

        magnitude, negative = successive_approximation(
            residual, lambda value: value + comparator + settling > 0)
        offsets[sample] = residual(magnitude, negative, 1) + generator.uniform(-INJECTION_MAX, INJECTION_MAX)
        codes[sample] = -magnitude if negative else magnitude
        ratio = (1 + generator.normal(0, SIGMA_RATIO_RL_RX)) * (1 + generator.normal(0, SIGMA_COPY))
        gains[sample] = gain * ratio * (1 + generator.normal(0, SIGMA_SUBTRACTOR))

    return {
        "samples":      samples,
        "offset_yield": float(np.mean(np.abs(offsets) <= OFFSET_LIMIT)),
        "gain_yield":   float(np.mean(np.abs(gains / GAIN_TARGET - 1) <= GAIN_WINDOW)),
        "offset_worst": float(np.max(np.abs(offsets))),
        "offset_sigma": float(np.std(offsets)),
        "gain_sigma":   float(np.std(gains / gain)),
        "code_range":   (int(codes.min()), int(codes.max())),
        "offsets":      offsets,
        "gains":        gains,
    }


# ----------------------------------------------------------------------------
# output spectrum under supply ripple
# ----------------------------------------------------------------------------
def ripple_spectrum(model, ripple=0.05, signal=0.02, signal_frequency=10e3, ripple_frequency=1e6,
                    rate=64e6, points=2 ** 16, vref=0.9):
    signal_frequency = round(signal_frequency * points / rate) * rate / points
    ripple_frequency = round(ripple_frequency * points / rate) * rate / points
    time = np.arange(points) / rate
    gain_signal = model.gain()[model.nearest(signal_frequency)]
    supply = model.supply_gain()[model.nearest(ripple_frequency)]
    out = (vref + abs(gain_signal) * signal * np.sin(2 * np.pi * signal_frequency * time)
           + abs(supply) * ripple * np.sin(2 * np.pi * ripple_frequency * time + np.angle(supply)))
    window = np.hanning(points)
    spectrum = np.abs(np.fft.rfft((out - out.mean()) * window)) * 2 / window.sum()
    bins = np.fft.rfftfreq(points, 1 / rate)
    tone = spectrum[np.argmin(np.abs(bins - signal_frequency))]
    spur = spectrum[np.argmin(np.abs(bins - ripple_frequency))]
    return {
        "frequency":         bins,
        "spectrum":          spectrum,
        "signal_out":        float(tone),
        "ripple_out":        float(spur),
        "spur_dbc":          float(20 * np.log10(spur / tone)),
        "ripple_input_uv":   float(spur / abs(model.gain()[model.nearest(ripple_frequency)]) * 1e6),
    }
