# ============================================================================
# tinyshunt_model.py    gain, offset, trim, rejection and noise equations
# ============================================================================
import numpy as np
from scipy.integrate import trapezoid
from scipy.stats import chi2

BOLTZMANN = 1.380649e-23

# ----------------------------------------------------------------------------
# terms of the offset budget that are not mismatch
# ----------------------------------------------------------------------------
# Charge injection at the return to normal mode and settling between strobes
# are not simulated by the block decks. They stay bounded budget terms,
# drawn uniform within these bounds (V, input-referred).
BOUNDED_TERMS = {
    "injection": 0.1e-3,
    "settling":  0.05e-3,
}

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
    def offset_from(self, iz_p, iz_n, i_out, dac_p, dac_n):
        out = self.out_from_z(iz_p + dac_p, iz_n + dac_n) + i_out * self.node_impedance()
        return float(np.real(out[0] / self.gain()[0]))

    def offset(self):
        return self.offset_from(self.p["iz_p_quiet"], self.p["iz_n_quiet"], self.p["i_out_quiet"],
                                self.p["dac_zero_p"], self.p["dac_zero_n"])

    def copy_offsets(self):
        """Raw input-referred offset of each mismatch copy, from its DC quantities."""
        names = ["mm_iz_p_quiet", "mm_iz_n_quiet", "mm_i_out_quiet", "mm_dac_zero_p", "mm_dac_zero_n"]
        columns = [np.asarray(self.p[name], dtype=float) for name in names]
        if len({column.size for column in columns}) != 1:
            raise ModelError("mismatch copies differ in number between decks")
        return np.array([self.offset_from(*row) for row in zip(*columns)])

    def dac_currents(self, magnitude, negative=False, half=0):
        if not 0 <= magnitude <= 31:
            raise ModelError(f"trim magnitude {magnitude} is outside 0 to 31")
        side = "n" if negative else "p"
        prefix = "minus_" if negative else ""
        zero = self.p[f"dac_zero_{side}"]
        total = sum(self.p[f"dac_{prefix}w{weight}_{side}"] - zero for weight in WEIGHTS if magnitude & weight)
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


def relative_sigma(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)) or np.mean(values) == 0:
        raise ModelError("a spread needs at least two finite values of nonzero mean")
    return float(np.std(values, ddof=1) / abs(np.mean(values)))


def sigma_interval(values, level=0.95):
    """Two-sided interval of a normal sigma from the sample's own sigma."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ModelError("an interval needs at least two finite values")
    sigma = np.std(values, ddof=1)
    freedom = values.size - 1
    tail = (1 - level) / 2
    return (float(sigma * np.sqrt(freedom / chi2.ppf(1 - tail, freedom))),
            float(sigma * np.sqrt(freedom / chi2.ppf(tail, freedom))))


def mismatch_spreads(model):
    """Spreads of the mismatch copies that the model bench simulated at this corner."""
    p = model.p
    try:
        offsets = model.copy_offsets()
        low, high = sigma_interval(offsets)
        comparator = np.asarray(p["mm_comparator"], dtype=float)
        spreads = {
            "copy_p":          relative_sigma(p["mm_copy_p"]),
            "copy_n":          relative_sigma(p["mm_copy_n"]),
            "subtractor_p":    relative_sigma(p["mm_a_p"]),
            "subtractor_n":    relative_sigma(p["mm_a_n"]),
            "ratio_rl_rx":     relative_sigma(np.asarray(p["mm_rl"]) / np.asarray(p["mm_rx"])),
            "offset_raw":      float(np.std(offsets, ddof=1)),
            "offset_raw_mean": float(np.mean(offsets)),
            "offset_raw_low":  low,
            "offset_raw_high": high,
            "comparator":      float(np.std(comparator, ddof=1)),
            "comparator_mean": float(np.mean(comparator)),
        }
        # The DAC's own bias moves every weight together, so the spread of
        # its full scale is kept apart from each weight's share of it.
        zero = np.asarray(p["mm_dac_zero_p"], dtype=float)
        currents = {name: np.asarray(p[f"mm_dac_{name}_p"], dtype=float) - zero
                    for name in ("w1", "w2", "w4", "w8", "w16", "half")}
        full = sum(currents[f"w{weight}"] for weight in WEIGHTS)
        spreads["dac_scale"] = relative_sigma(full)
        for name, current in currents.items():
            spreads[f"dac_{name}"] = relative_sigma(current / full)
    except KeyError as error:
        raise ModelError(f"no mismatch figure {error.args[0]}")
    return spreads


def calibration_yield(model, spreads, samples=10000, seed=1, bounded=None, compare_at=100e3):
    """Calibrates mismatch samples drawn from the measured spreads and returns residuals, gains and codes.

    spreads holds relative sigmas (copy_p, copy_n, subtractor_p, subtractor_n,
    ratio_rl_rx, dac_scale, and dac_w1 to dac_w16 and dac_half as shares of
    the full scale), the raw input-referred offset sigma (V) and the
    comparator trip point at out (mean and sigma, V).
    """
    bounded = BOUNDED_TERMS if bounded is None else bounded
    generator = np.random.default_rng(seed)
    gain_dc = abs(model.gain()[0])
    gain = abs(model.gain()[model.at(compare_at)])
    systematic = model.offset()

    # Signed input-referred step of each weight and of the half unit, on
    # either side, as the corner's DAC deck measured them.
    steps = {negative: {weight: model.trim_offset(weight, negative) for weight in WEIGHTS}
             for negative in (False, True)}
    halves = {negative: model.trim_offset(0, negative, 1) for negative in (False, True)}

    # Gain shares of the two Z paths at low frequency
    k_p, k_n = (np.abs(ratio[0]) for ratio in model.copy_ratios())
    path_p = k_p * abs(model.p["a_p"][0])
    path_n = k_n * abs(model.p["a_n"][0])
    share_p = path_p / (path_p + path_n)

    offsets = np.empty(samples)
    gains = np.empty(samples)
    codes = np.empty(samples, dtype=int)
    for sample in range(samples):
        raw = systematic + generator.normal(0, spreads["offset_raw"])

        # A trip point t at out means cmp_out is high once the residual
        # exceeds t / gain, so it enters the decision with a minus sign.
        trip = generator.normal(spreads["comparator_mean"], spreads["comparator"])
        comparator = -trip / gain_dc
        settling = generator.uniform(-bounded["settling"], bounded["settling"])

        # The same unit devices are steered to Z+ or Z-, so one draw serves both sides.
        scale = 1 + generator.normal(0, spreads["dac_scale"])
        factors = {weight: scale * (1 + generator.normal(0, spreads[f"dac_w{weight}"])) for weight in WEIGHTS}
        half_factor = scale * (1 + generator.normal(0, spreads["dac_half"]))

        def residual(magnitude, negative, half):
            shift = sum(steps[negative][weight] * factors[weight] for weight in WEIGHTS if magnitude & weight)
            return raw + shift + half * halves[negative] * half_factor

        magnitude, negative = successive_approximation(
            residual, lambda value: value + comparator + settling > 0)
        injection = generator.uniform(-bounded["injection"], bounded["injection"])
        offsets[sample] = residual(magnitude, negative, 1) + injection
        codes[sample] = -magnitude if negative else magnitude

        ratio = 1 + generator.normal(0, spreads["ratio_rl_rx"])
        side_p = (1 + generator.normal(0, spreads["copy_p"])) * (1 + generator.normal(0, spreads["subtractor_p"]))
        side_n = (1 + generator.normal(0, spreads["copy_n"])) * (1 + generator.normal(0, spreads["subtractor_n"]))
        gains[sample] = gain * ratio * (share_p * side_p + (1 - share_p) * side_n)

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
        "codes":        codes,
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
