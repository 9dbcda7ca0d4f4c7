# ============================================================================
# blocks.py    block testbenches that parameterise the model
# ============================================================================
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from .ngspice import SimulationError, run_deck
from .raw import RawError

VCM   = 0.9      # input and X common mode (V)
SWEEP = "ac dec 20 100 1g"
NOISE = "noise {output} {source} dec 20 1k 1meg"

SUPPLY = """
* supply through a bond wire, vref through 10 ohm, bias from the bias cell
vsupply supply 0 dc {vdd} ac 0
lbond   supply vdd_wire 2n
rbond   vdd_wire vdd 0.1
vrefsrc ref_src 0 {vref}
rref    ref_src vref 10
ibias   0 ibias {ibias}
xbias   vdd 0 ibias vref ibn_fd ibp_fd ibn_sub ibp_sub ibp_dac ibn_cmp dac_force dac_force bias
"""

# ----------------------------------------------------------------------------
# resistor units, output load and input switches
# ----------------------------------------------------------------------------
PASSIVES = SUPPLY + f"""
* RX between held X nodes
vxp     xp 0 dc {VCM} ac 0
vxn     xn 0 dc {VCM}

* RL, idle comparator and 2 pF, driven at out
vo      out 0 dc {{vref}} ac 0
xres    xp xn out vref 0 gain_res
cload   out 0 2p
xcmp    vdd 0 out vref 0 0 cmp_out ibn_cmp comparator

* series gates on, 1 mV across each
vswp    sw_inp 0 dc {VCM}
vswn    sw_inn 0 dc {VCM}
vswyp   sw_yp 0 dc {VCM - 1e-3}
vswyn   sw_yn 0 dc {VCM - 1e-3}
xswitch vdd 0 sw_inp sw_inn sw_yp sw_yn vdd 0 input_switch

.control
op
write passives_op.raw i(vswp) i(vswn)
alter @vxp[acmag] = 1
{SWEEP}
write passives_rx.raw i(vxp)
alter @vxp[acmag] = 0
alter @vo[acmag] = 1
{SWEEP}
write passives_load.raw v(out) v(vref) i(vo)
.endc
.end
"""

# ----------------------------------------------------------------------------
# subtractor, ideal current drive at Z, out held at vref
# ----------------------------------------------------------------------------
SUBTRACTOR = SUPPLY + f"""
izp     0 zp dc 0 ac 0
izn     0 zn dc 0 ac 0
vout    out 0 dc {{vref}} ac 0
xsub    vdd 0 zp zn zp zn out ibn_sub ibp_sub subtractor

.control
op
write subtractor_op.raw v(zp) v(zn) i(vout)
alter @izp[acmag] = 1
{SWEEP}
write subtractor_zp.raw v(zp) v(zn) i(vout)
alter @izp[acmag] = 0
alter @izn[acmag] = 1
{SWEEP}
write subtractor_zn.raw v(zp) v(zn) i(vout)
alter @izn[acmag] = 0
alter @vout[acmag] = 1
{SWEEP}
write subtractor_out.raw i(vout)
alter @vout[acmag] = 0
alter @vsupply[acmag] = 1
{SWEEP}
write subtractor_supply.raw v(zp) v(zn) i(vout)
.endc
.end
"""

# ----------------------------------------------------------------------------
# subtractor noise into its real load
# ----------------------------------------------------------------------------
SUBTRACTOR_NOISE = SUPPLY + f"""
izp     0 zp dc 0 ac 1
izn     0 zn dc 0
xsub    vdd 0 zp zn zp zn out ibn_sub ibp_sub subtractor
vx      x 0 dc {VCM}
xres    x x out vref 0 gain_res
cload   out 0 2p

.control
{NOISE.format(output="v(out)", source="izp")}
setplot previous
write subtractor_noise.raw inoise_spectrum
.endc
.end
"""

# ----------------------------------------------------------------------------
# conveyor with the real RX, Z held at the subtractor's input level
# ----------------------------------------------------------------------------
FOLLOWER = SUPPLY + f"""
vcm     cm 0 dc {VCM} ac 0
vdiff   diff 0 dc 0 ac 1
eplus   yp cm diff 0 0.5
eminus  yn cm diff 0 -0.5
xconv   vdd 0 yp yn xp xn xp xn zp zn ibn_fd ibp_fd fdccii
vrl     rl_end 0 dc {{vref}}
xres    xp xn rl_end rl_end 0 gain_res
vzp     zp 0 dc @VZP@ ac 0
vzn     zn 0 dc @VZN@ ac 0

* Z currents as voltages for .noise, 1 V per A
hzp     sense_p 0 vzp 1
hzn     sense_n 0 vzn 1

.control
op
write follower_op.raw v(xp) v(xn) i(vzp) i(vzn)
{SWEEP}
write follower_dm.raw v(xp) v(xn) i(vzp) i(vzn)
alter @vdiff[acmag] = 0
alter @vcm[acmag] = 1
{SWEEP}
write follower_cm.raw v(xp) v(xn) i(vzp) i(vzn)
alter @vcm[acmag] = 0
alter @vzp[acmag] = 1
{SWEEP}
write follower_yzp.raw i(vzp)
alter @vzp[acmag] = 0
alter @vzn[acmag] = 1
{SWEEP}
write follower_yzn.raw i(vzn)
alter @vzn[acmag] = 0
alter @vsupply[acmag] = 1
{SWEEP}
write follower_supply.raw i(vzp) i(vzn)
alter @vsupply[acmag] = 0
alter @vdiff[acmag] = 1
{NOISE.format(output="v(sense_p,sense_n)", source="vdiff")}
setplot previous
write follower_noise.raw inoise_spectrum
.endc
.end
"""

# ----------------------------------------------------------------------------
# trim DAC into held Z nodes
# ----------------------------------------------------------------------------
DAC_PINS = ["trim5", "trim4", "trim3", "trim2", "trim1", "trim0", "half"]

# name, high pins
DAC_CODES = [
    ("zero",      []),
    ("w1",        ["trim0"]),
    ("w2",        ["trim1"]),
    ("w4",        ["trim2"]),
    ("w8",        ["trim3"]),
    ("w16",       ["trim4"]),
    ("half",      ["half"]),
    ("full",      ["trim4", "trim3", "trim2", "trim1", "trim0", "half"]),
    ("minus_w1",  ["trim5", "trim0"]),
    ("minus_half", ["trim5", "half"]),
    ("minus_full", ["trim5", "trim4", "trim3", "trim2", "trim1", "trim0", "half"]),
]


def dac_deck(vdd):
    lines = [SUPPLY, "vzp     zp 0 dc @VZP@ ac 0", "vzn     zn 0 dc @VZN@ ac 0"]
    for pin in DAC_PINS:
        lines.append(f"v{pin:<6} {pin} 0 dc 0")
    lines.append("xtrim   vdd 0 zp zn " + " ".join(DAC_PINS) + " ibp_dac trim_dac")
    lines += ["", ".control"]
    high = set()
    for name, pins in DAC_CODES:
        for pin in DAC_PINS:
            wanted = pin in pins
            if wanted != (pin in high):
                lines.append(f"alter @v{pin}[dc] = {vdd if wanted else 0}")
        high = set(pins)
        lines += ["op", f"write dac_{name}.raw i(vzp) i(vzn)"]
        if name in ("zero", "full"):
            lines += ["alter @vsupply[acmag] = 1", SWEEP, f"write dac_{name}_supply.raw i(vzp) i(vzn)",
                      "alter @vsupply[acmag] = 0"]
        if name == "zero":
            lines += ["alter @vzp[acmag] = 1", SWEEP, "write dac_yzp.raw i(vzp)", "alter @vzp[acmag] = 0",
                      "alter @vzn[acmag] = 1", SWEEP, "write dac_yzn.raw i(vzn)", "alter @vzn[acmag] = 0"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# whole amplifier as transistors, as the ac testbench drives it
# ----------------------------------------------------------------------------
def whole_deck(root):
    return f"""
.include "{root}/spice/tinyshunt.spice"
vsupply supply 0 {{vdd}}
lbond   supply vdd_wire 2n
rbond   vdd_wire vdd 0.1

vcm     cm 0 {VCM}
vdiff   diff 0 dc 0 ac 1
eplus   src_p cm diff 0 0.5
eminus  src_n cm diff 0 -0.5
rinp    src_p inp 100
rinn    src_n inn 100

vrefsrc ref_src 0 {{vref}}
rref    ref_src vref 10
ibias   0 ibias {{ibias}}

xdut vdd 0 inp inn vref ibias out vdd 0 0 0 0 0 0 0 0 0 0 cmp_out tinyshunt
cload out 0 2p

.control
{SWEEP}
write whole_ac.raw v(out)
.endc
.end
"""


# ----------------------------------------------------------------------------
# sweeps and runs
# ----------------------------------------------------------------------------
def _scalar(plots, raw, vector):
    plot = plots[raw][0]
    value = plot[vector]
    if value.size != 1:
        raise SimulationError(f"{raw}: {vector} has {value.size} points, one expected")
    return float(np.real(value[0]))


def _sweep(plots, raw, vector, frequency=None):
    plot = plots[raw][0]
    if not plot.complex:
        raise SimulationError(f"{raw} is not an ac sweep")
    scale = np.real(plot.scale)
    if frequency is not None and (scale.shape != frequency.shape or not np.allclose(scale, frequency)):
        raise SimulationError(f"{raw} has another frequency grid")
    return plot[vector]


def _noise(plots, raw):
    plot = plots[raw][0]
    return np.real(plot.scale), np.real(plot["inoise_spectrum"])


# ----------------------------------------------------------------------------
# block runs
# ----------------------------------------------------------------------------
def run_blocks(corner):
    def first(job):
        return job()

    def passives():
        return run_deck(corner, "passives", PASSIVES,
                        ["passives_op.raw", "passives_rx.raw", "passives_load.raw"])

    def subtractor():
        return run_deck(corner, "subtractor", SUBTRACTOR,
                        ["subtractor_op.raw", "subtractor_zp.raw", "subtractor_zn.raw",
                         "subtractor_out.raw", "subtractor_supply.raw"])

    def subtractor_noise():
        return run_deck(corner, "subtractor_noise", SUBTRACTOR_NOISE, ["subtractor_noise.raw"])

    # Two ngspice processes at a time. The conveyor and DAC need the Z level
    # that the subtractor sets, so they run second.
    with ThreadPoolExecutor(max_workers=2) as pool:
        plots = {}
        for result in pool.map(first, [subtractor, passives]):
            plots.update(result)
        vzp = _scalar(plots, "subtractor_op.raw", "v(zp)")
        vzn = _scalar(plots, "subtractor_op.raw", "v(zn)")

        def fill(text):
            return text.replace("@VZP@", f"{vzp:.6f}").replace("@VZN@", f"{vzn:.6f}")

        def follower():
            return run_deck(corner, "follower", fill(FOLLOWER),
                            ["follower_op.raw", "follower_dm.raw", "follower_cm.raw", "follower_yzp.raw",
                             "follower_yzn.raw", "follower_supply.raw", "follower_noise.raw"])

        def dac():
            raws = [f"dac_{name}.raw" for name, _ in DAC_CODES]
            raws += ["dac_zero_supply.raw", "dac_full_supply.raw", "dac_yzp.raw", "dac_yzn.raw"]
            return run_deck(corner, "dac", fill(dac_deck(corner.vdd)), raws)

        for result in pool.map(first, [follower, dac, subtractor_noise]):
            plots.update(result)
    return collect(plots, vzp, vzn)


def run_whole(corner):
    plots = run_deck(corner, "whole", whole_deck(corner.root), ["whole_ac.raw"])
    plot = plots["whole_ac.raw"][0]
    return np.real(plot.scale), plot["v(out)"]


# ----------------------------------------------------------------------------
# parameters from the block runs
# ----------------------------------------------------------------------------
def collect(plots, vzp, vzn):
    try:
        frequency = np.real(plots["passives_rx.raw"][0].scale)
        sweep = lambda raw, vector: _sweep(plots, raw, vector, frequency)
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
        p["y_out"] = -sweep("subtractor_out.raw", "i(vout)")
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
        p["y_fd_p"] = sweep("follower_yzp.raw", "i(vzp)")
        p["y_fd_n"] = sweep("follower_yzn.raw", "i(vzn)")
        p["fd_supply_p"] = sweep("follower_supply.raw", "i(vzp)")
        p["fd_supply_n"] = sweep("follower_supply.raw", "i(vzn)")
        p["iz_p_quiet"] = scalar("follower_op.raw", "i(vzp)")
        p["iz_n_quiet"] = scalar("follower_op.raw", "i(vzn)")
        p["fd_noise_frequency"], p["fd_noise"] = _noise(plots, "follower_noise.raw")

        # trim DAC
        for name, _ in DAC_CODES:
            p[f"dac_{name}_p"] = scalar(f"dac_{name}.raw", "i(vzp)")
            p[f"dac_{name}_n"] = scalar(f"dac_{name}.raw", "i(vzn)")
        p["y_dac_p"] = sweep("dac_yzp.raw", "i(vzp)")
        p["y_dac_n"] = sweep("dac_yzn.raw", "i(vzn)")
        for name in ("zero", "full"):
            p[f"dac_{name}_supply_p"] = sweep(f"dac_{name}_supply.raw", "i(vzp)")
            p[f"dac_{name}_supply_n"] = sweep(f"dac_{name}_supply.raw", "i(vzn)")
    except RawError as error:
        raise SimulationError(str(error))
    return p
