# ============================================================================
# blocks.py    block testbenches that parameterise the model
# ============================================================================
import os
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from .ngspice import SimulationError, block_deck, mismatch_header, run_deck
from .raw import RawError

COPIES = 3          # per mismatch deck, as make_mismatch.py types them
RUNS   = 10         # runs of each mismatch deck, each with its own seed

# ----------------------------------------------------------------------------
# decks and the raw files each one writes
# ----------------------------------------------------------------------------
DAC_CODES = ["zero", "w1", "w2", "w4", "w8", "w16", "half", "full",
             "minus_w1", "minus_w2", "minus_w4", "minus_w8", "minus_w16", "minus_half", "minus_full"]
MISMATCH_DAC_CODES = ["zero", "w1", "w2", "w4", "w8", "w16", "half"]

RAWS = {
    "passives":            ["passives_op.raw", "passives_rx.raw", "passives_load.raw"],
    "subtractor":          ["subtractor_op.raw", "subtractor_zp.raw", "subtractor_zn.raw",
                            "subtractor_out.raw", "subtractor_supply.raw"],
    "subtractor_noise":    ["subtractor_noise.raw"],
    "follower":            ["follower_op.raw", "follower_dm.raw", "follower_cm.raw", "follower_yzp.raw",
                            "follower_yzn.raw", "follower_supply.raw", "follower_noise.raw", "follower_nodes.raw"],
    "dac":                 [f"dac_{code}.raw" for code in DAC_CODES]
                           + ["dac_zero_supply.raw", "dac_full_supply.raw", "dac_yzp.raw", "dac_yzn.raw"],
    "whole_ac":            ["whole_ac.raw"],
    "passives_mismatch":   ["passives_mismatch.raw"],
    "subtractor_mismatch": ["subtractor_mismatch_op.raw", "subtractor_mismatch_zp.raw",
                            "subtractor_mismatch_zn.raw"],
    "follower_mismatch":   ["follower_mismatch_op.raw", "follower_mismatch_ac.raw"],
    "dac_mismatch":        [f"dac_mismatch_{code}.raw" for code in MISMATCH_DAC_CODES],
    "comparator_mismatch": ["comparator_mismatch.raw"],
}

# Fixed seeds: run r of a mismatch deck takes its base plus r, at every corner.
SEEDS = {
    "passives_mismatch":   100,
    "subtractor_mismatch": 200,
    "follower_mismatch":   300,
    "dac_mismatch":        400,
    "comparator_mismatch": 500,
}

# The conveyor copies start from the nominal operating point, because from
# zero the copies together need minutes of gmin stepping. Nets that are copy
# ports carry the copy number at the top level, and the shared drive and the
# nominal deck's noise probes have no counterpart.
FOLLOWER_PORTS  = ("drive_p", "drive_n", "xp", "xn", "zp", "zn")
FOLLOWER_SHARED = ("cm", "diff", "sense_p", "sense_n")


# ----------------------------------------------------------------------------
# sweeps
# ----------------------------------------------------------------------------
def _scalar(plots, raw, vector):
    plot = plots[raw][0]
    value = plot[vector]
    if value.size != 1:
        raise SimulationError(f"{raw}: {vector} has {value.size} points, one expected")
    return float(np.real(value[0]))


def _point(plots, raw, vector):
    plot = plots[raw][0]
    value = plot[vector]
    if value.size != 1:
        raise SimulationError(f"{raw}: {vector} has {value.size} points, one expected")
    return complex(value[0])


def _sweep(plots, raw, vector, frequency=None):
    plot = plots[raw][0]
    if not plot.complex:
        raise SimulationError(f"{raw} is not an ac sweep")
    scale = np.real(plot.scale)
    if frequency is not None and (scale.shape != frequency.shape or not np.allclose(scale, frequency)):
        raise SimulationError(f"{raw} has another frequency grid")
    return plot[vector]


def admittance(plots, raw, source, frequency=None):
    """Admittance of a node that the voltage source holds and drives with 1 V ac."""
    # ngspice counts a source's current from its plus node through the source,
    # so the current that the source drives into the node carries a minus sign.
    return -_sweep(plots, raw, f"i({source})", frequency)


def _noise(plots, raw):
    plot = plots[raw][0]
    return np.real(plot.scale), np.real(plot["inoise_spectrum"])


# ----------------------------------------------------------------------------
# block runs
# ----------------------------------------------------------------------------
def follower_nodesets(plots):
    plot = plots["follower_nodes.raw"][0]
    lines = []
    for name in plot.names:
        if not (name.startswith("v(") and name.endswith(")")) or "#" in name:
            continue
        net = name[2:-1]
        if net in FOLLOWER_SHARED:
            continue
        value = float(np.real(plot[name][0]))
        for n in range(1, COPIES + 1):
            target = f"{net}{n}" if net in FOLLOWER_PORTS else f"x{n}.{net}"
            lines.append(f".nodeset v({target})={value:.6g}")
    if not lines:
        raise SimulationError("follower_nodes.raw holds no node voltages")
    return "\n".join(lines)


class BlockRuns:
    def __init__(self, corner):
        self.corner = corner
        self.folder = os.path.join(corner.root, "benches", "blocks")
        self.cpu = {}
        with open(corner.header) as handle:
            self.header = handle.read()

    def run(self, name, values=None):
        text = block_deck(self.corner, os.path.join(self.folder, f"{name}.sp"), values)
        plots, self.cpu[name] = run_deck(self.corner, name, text, RAWS[name])
        return plots

    def run_mismatch(self, name, run, values=None, netlist_lines=""):
        seed = SEEDS[name] + run
        label = f"{name}_{run}"
        header = os.path.join(self.corner.folder, "blocks", f"header_seed_{seed}.spice")
        os.makedirs(os.path.dirname(header), exist_ok=True)
        with open(header, "w") as handle:
            handle.write(mismatch_header(self.header, seed))
        text = block_deck(self.corner, os.path.join(self.folder, f"{name}.sp"), values, header, netlist_lines)
        plots, self.cpu[label] = run_deck(self.corner, label, text, RAWS[name], subfolder=label)
        return plots


def run_blocks(corner):
    """Runs every block deck at the corner, two at a time, and returns the parameters, plots and CPU times."""
    runs = BlockRuns(corner)
    plots = {}
    copies = {name: [] for name in SEEDS}

    # The conveyor and DAC decks hold Z at the level that the subtractor
    # sets, and the conveyor copies start from the nominal conveyor, so those
    # wait for it.
    with ThreadPoolExecutor(max_workers=2) as pool:
        nominal = {name: pool.submit(runs.run, name)
                   for name in ["subtractor", "passives", "subtractor_noise", "whole_ac"]}
        plots.update(nominal["subtractor"].result())
        levels = {"vz_p": _scalar(plots, "subtractor_op.raw", "v(zp)"),
                  "vz_n": _scalar(plots, "subtractor_op.raw", "v(zn)")}
        nominal["follower"] = pool.submit(runs.run, "follower", levels)
        nominal["dac"] = pool.submit(runs.run, "dac", levels)

        pending = [(name, pool.submit(runs.run_mismatch, name, run))
                   for name in ["comparator_mismatch", "passives_mismatch", "subtractor_mismatch"]
                   for run in range(1, RUNS + 1)]
        pending += [("dac_mismatch", pool.submit(runs.run_mismatch, "dac_mismatch", run, levels))
                    for run in range(1, RUNS + 1)]
        plots.update(nominal["follower"].result())
        nodesets = follower_nodesets(plots)
        pending += [("follower_mismatch", pool.submit(runs.run_mismatch, "follower_mismatch", run, levels, nodesets))
                    for run in range(1, RUNS + 1)]

        for future in nominal.values():
            plots.update(future.result())
        for name, future in pending:
            copies[name].append(future.result())

    parameters = collect(plots, levels["vz_p"], levels["vz_n"])
    parameters.update(collect_mismatch(copies))
    return parameters, plots, runs.cpu


def whole_response(plots):
    plot = plots["whole_ac.raw"][0]
    return np.real(plot.scale), plot["v(out)"]


# ----------------------------------------------------------------------------
# parameters from the block runs
# ----------------------------------------------------------------------------
def collect(plots, vzp, vzn):
    try:
        frequency = np.real(plots["passives_rx.raw"][0].scale)
        sweep = lambda raw, vector: _sweep(plots, raw, vector, frequency)
        held = lambda raw, source: admittance(plots, raw, source, frequency)
        scalar = lambda raw, vector: _scalar(plots, raw, vector)

        p = {"frequency": frequency, "vz_p": vzp, "vz_n": vzn}

        # resistors and load
        p["rx"] = 1 / np.real(-sweep("passives_rx.raw", "i(vxp)")[0])
        load_current = -sweep("passives_load.raw", "i(vo)")
        p["rl"] = np.real((sweep("passives_load.raw", "v(out)")[0] - sweep("passives_load.raw", "v(vref)")[0])
                          / load_current[0])
        p["y_load"] = load_current
        p["r_on_p"] = 1e-3 / -scalar("passives_op.raw", "i(vswp)")
        p["r_on_n"] = 1e-3 / -scalar("passives_op.raw", "i(vswn)")

        # subtractor
        p["a_p"] = sweep("subtractor_zp.raw", "i(vout)")
        p["a_n"] = -sweep("subtractor_zn.raw", "i(vout)")
        p["y_sub_p"] = 1 / sweep("subtractor_zp.raw", "v(zp)")
        p["y_sub_n"] = 1 / sweep("subtractor_zn.raw", "v(zn)")
        p["y_out"] = held("subtractor_out.raw", "vout")
        p["i_out_quiet"] = scalar("subtractor_op.raw", "i(vout)")
        p["sub_supply_out"] = sweep("subtractor_supply.raw", "i(vout)")
        p["sub_supply_zp"] = sweep("subtractor_supply.raw", "v(zp)")
        p["sub_supply_zn"] = sweep("subtractor_supply.raw", "v(zn)")
        p["sub_noise_frequency"], p["sub_noise"] = _noise(plots, "subtractor_noise.raw")

        # conveyor
        p["vx_dm"] = sweep("follower_dm.raw", "v(xp)") - sweep("follower_dm.raw", "v(xn)")
        p["iz_p_dm"] = sweep("follower_dm.raw", "i(vzp)")
        p["iz_n_dm"] = sweep("follower_dm.raw", "i(vzn)")
        p["vx_cm"] = sweep("follower_cm.raw", "v(xp)") - sweep("follower_cm.raw", "v(xn)")
        p["iz_p_cm"] = sweep("follower_cm.raw", "i(vzp)")
        p["iz_n_cm"] = sweep("follower_cm.raw", "i(vzn)")
        p["y_fd_p"] = held("follower_yzp.raw", "vzp")
        p["y_fd_n"] = held("follower_yzn.raw", "vzn")
        p["fd_supply_p"] = sweep("follower_supply.raw", "i(vzp)")
        p["fd_supply_n"] = sweep("follower_supply.raw", "i(vzn)")
        p["iz_p_quiet"] = scalar("follower_op.raw", "i(vzp)")
        p["iz_n_quiet"] = scalar("follower_op.raw", "i(vzn)")
        p["fd_noise_frequency"], p["fd_noise"] = _noise(plots, "follower_noise.raw")

        # trim DAC
        for name in DAC_CODES:
            p[f"dac_{name}_p"] = scalar(f"dac_{name}.raw", "i(vzp)")
            p[f"dac_{name}_n"] = scalar(f"dac_{name}.raw", "i(vzn)")
        p["y_dac_p"] = held("dac_yzp.raw", "vzp")
        p["y_dac_n"] = held("dac_yzn.raw", "vzn")
        for name in ("zero", "full"):
            p[f"dac_{name}_supply_p"] = sweep(f"dac_{name}_supply.raw", "i(vzp)")
            p[f"dac_{name}_supply_n"] = sweep(f"dac_{name}_supply.raw", "i(vzn)")
    except RawError as error:
        raise SimulationError(str(error))
    return p


# ----------------------------------------------------------------------------
# per-copy figures from the mismatch decks
# ----------------------------------------------------------------------------
def collect_mismatch(copies):
    """Per-copy figures over every run of each mismatch deck, copies in run order."""
    def gather(name, figure):
        values = []
        for plots in copies[name]:
            for n in range(1, COPIES + 1):
                values.append(figure(plots, n))
        if len(values) != RUNS * COPIES:
            raise SimulationError(f"{name}: {len(values)} copies, {RUNS * COPIES} expected")
        return np.array(values)

    def point(raw, vector):
        return lambda plots, n: _point(plots, raw, vector.format(n=n))

    def scalar(raw, vector):
        return lambda plots, n: _scalar(plots, raw, vector.format(n=n))

    def ratio(raw, top, bottom):
        return lambda plots, n: (_point(plots, raw, top.format(n=n)) / _point(plots, raw, bottom.format(n=n))).real

    try:
        p = {}

        # resistor units, driven at 100 Hz
        p["mm_rx"] = -1 / gather("passives_mismatch", point("passives_mismatch.raw", "i(vxp{n})")).real
        p["mm_rl"] = -1 / gather("passives_mismatch", point("passives_mismatch.raw", "i(vo{n})")).real

        # subtractor gains and quiet current
        p["mm_a_p"] = gather("subtractor_mismatch", point("subtractor_mismatch_zp.raw", "i(vout{n})")).real
        p["mm_a_n"] = -gather("subtractor_mismatch", point("subtractor_mismatch_zn.raw", "i(vout{n})")).real
        p["mm_i_out_quiet"] = gather("subtractor_mismatch", scalar("subtractor_mismatch_op.raw", "i(vout{n})"))

        # conveyor copy ratios against each copy's own X current, and Z at rest
        ac = "follower_mismatch_ac.raw"
        p["mm_copy_p"] = gather("follower_mismatch", ratio(ac, "i(vzp{n})", "i(vsxp{n})"))
        p["mm_copy_n"] = gather("follower_mismatch", ratio(ac, "i(vzn{n})", "i(vsxn{n})"))
        p["mm_iz_p_quiet"] = gather("follower_mismatch", scalar("follower_mismatch_op.raw", "i(vzp{n})"))
        p["mm_iz_n_quiet"] = gather("follower_mismatch", scalar("follower_mismatch_op.raw", "i(vzn{n})"))

        # DAC currents of each weight, and the zero-code leakage
        for code in MISMATCH_DAC_CODES:
            raw = f"dac_mismatch_{code}.raw"
            p[f"mm_dac_{code}_p"] = gather("dac_mismatch", scalar(raw, "i(vzp{n})"))
            p[f"mm_dac_{code}_n"] = gather("dac_mismatch", scalar(raw, "i(vzn{n})"))

        # comparator trip points at out
        raw = "comparator_mismatch.raw"
        for plots in copies["comparator_mismatch"]:
            missing = _scalar(plots, raw, "missing")
            unclean = _scalar(plots, raw, "unclean_runs")
            if missing or unclean:
                raise SimulationError(f"comparator_mismatch: {missing:.0f} copies without a trip point, "
                                      f"{unclean:.0f} decisions not at a rail")
        p["mm_comparator"] = gather("comparator_mismatch", scalar(raw, "offset{n}"))
    except RawError as error:
        raise SimulationError(str(error))
    return p
