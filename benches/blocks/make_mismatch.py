# ============================================================================
# make_mismatch.py    types out the 30-copy mismatch decks
# ============================================================================
import os
import sys

COPIES = 3
FOLDER = os.path.dirname(os.path.abspath(__file__))

NOTE = """* Typed out by benches/blocks/make_mismatch.py, which is committed beside it.
* Every copy is a separate instance with its own bias cell, so each draws its
* own mismatch. The model bench runs this deck ten times with mismatch on,
* each time with its own fixed seed. Three copies to a deck, because ngspice's
* subcircuit and parameter expansion grows faster than the number of copies
* (104 s for 30 conveyors)."""

KLU = """
* KLU, because Sparse 1.3 spends seconds building the matrix of a few copies
.option klu"""

RULE = "* " + "-" * 76

SUPPLY = """vsupply supply 0 dc {vdd}
lbond   supply vdd_wire 2n
rbond   vdd_wire vdd 0.1
ibias   0 ibias {ibias}"""

# the copy's own vref feed, which the bias cell divides for the DAC reference
VREF = """vrefsrc ref_src 0 {vref}
rref    ref_src vref 10"""


def bias(vref="vref"):
    return f"xbias   vdd 0 ibias {vref} ibn_fd ibp_fd ibn_sub ibp_sub ibp_dac ibn_cmp dac_force dac_force bias"

Z_LEVELS = """* Z levels at tt; the model bench writes each corner's own levels over
* these two lines
.param vz_p = 1.0443
.param vz_n = 1.0443"""


def copies(pattern):
    return "\n".join(pattern.format(n=n) for n in range(1, COPIES + 1))


def deck(name, title, body, klu=True):
    note = NOTE + "\n" + KLU if klu else NOTE
    return f"* {name}.sp    {title}\n{RULE}\n{note}\n\n{body.strip()}\n.end\n"


# ----------------------------------------------------------------------------
# resistor ratio
# ----------------------------------------------------------------------------
def passives():
    return deck("passives_mismatch", f"RX and RL of {COPIES} gain_res copies", f"""
* one copy, X- and the RL end at vref held
.subckt passives_copy xp out
vxn     xn 0 dc 0.9
vrl     rl_end 0 dc {{vref}}
xres    xp xn out rl_end 0 gain_res
.ends passives_copy

* copies, driven at X+ and at out
{copies("x{n} xp{n} out{n} passives_copy")}
{copies("vxp{n} xp{n} 0 dc 0.9 ac 1")}
{copies("vo{n} out{n} 0 dc {{vref}} ac 1")}
{copies(".save i(vxp{n}) i(vo{n})")}

.control
ac lin 1 100 100
write passives_mismatch.raw
.endc
""")


# ----------------------------------------------------------------------------
# subtractor gains and quiet current
# ----------------------------------------------------------------------------
def subtractor():
    return deck("subtractor_mismatch", f"{COPIES} subtractor copies, Z+ and Z- gains", f"""
* one copy, Z driven by 1 A/V from the shared drive nodes
.subckt subtractor_copy drive_p drive_n zp zn out
{SUPPLY}
{VREF}
{bias()}
gzp     0 zp drive_p 0 1
gzn     0 zn drive_n 0 1
xsub    vdd 0 zp zn zp zn out ibn_sub ibp_sub subtractor
.ends subtractor_copy

* shared drive
vdrive_p drive_p 0 dc 0 ac 0
vdrive_n drive_n 0 dc 0 ac 0

* copies, out held at vref
{copies("x{n} drive_p drive_n zp{n} zn{n} out{n} subtractor_copy")}
{copies("vout{n} out{n} 0 dc {{vref}}")}
{copies(".save i(vout{n}) v(zp{n}) v(zn{n})")}

.control
op
write subtractor_mismatch_op.raw

alter @vdrive_p[acmag] = 1
ac lin 1 100 100
write subtractor_mismatch_zp.raw

alter @vdrive_p[acmag] = 0
alter @vdrive_n[acmag] = 1
ac lin 1 100 100
write subtractor_mismatch_zn.raw
.endc
""")


# ----------------------------------------------------------------------------
# conveyor copy ratios and quiet Z currents
# ----------------------------------------------------------------------------
def follower():
    return deck("follower_mismatch", f"{COPIES} conveyor copies with their own RX", f"""
{Z_LEVELS}

* one copy, X outputs brought out for the ammeters
.subckt follower_copy cm diff drive_p drive_n xp xn zp zn
{SUPPLY}
{VREF}
{bias()}
eplus   yp cm diff 0 0.5
eminus  yn cm diff 0 -0.5
xconv   vdd 0 yp yn drive_p drive_n xp xn zp zn ibn_fd ibp_fd fdccii
vrl     rl_end 0 dc {{vref}}
xres    xp xn rl_end rl_end 0 gain_res
.ends follower_copy

* shared drive about 0.9 V
vcm     cm 0 dc 0.9
vdiff   diff 0 dc 0 ac 1

* copies, X current into RX and Z held
{copies("x{n} cm diff drive_p{n} drive_n{n} xp{n} xn{n} zp{n} zn{n} follower_copy")}
{copies("vsxp{n} drive_p{n} xp{n} 0")}
{copies("vsxn{n} drive_n{n} xn{n} 0")}
{copies("vzp{n} zp{n} 0 dc {{vz_p}}")}
{copies("vzn{n} zn{n} 0 dc {{vz_n}}")}
{copies(".save i(vzp{n}) i(vzn{n}) i(vsxp{n}) i(vsxn{n}) v(xp{n}) v(xn{n})")}

* The model bench adds .nodeset lines from the nominal conveyor here. They
* need Sparse 1.3, since KLU cannot add a matrix element for a nodeset.

.control
op
write follower_mismatch_op.raw
ac lin 1 100 100
write follower_mismatch_ac.raw
.endc
""", klu=False)


# ----------------------------------------------------------------------------
# trim DAC unit currents of each weight
# ----------------------------------------------------------------------------
DAC_PINS = ["trim5", "trim4", "trim3", "trim2", "trim1", "trim0", "half"]
DAC_CODES = [("zero", None), ("w1", "trim0"), ("w2", "trim1"), ("w4", "trim2"), ("w8", "trim3"),
             ("w16", "trim4"), ("half", "half")]


def dac():
    pins = " ".join(DAC_PINS)
    sources = "\n".join(f"v{pin:<6} {pin} 0 dc 0" for pin in DAC_PINS)
    steps = []
    previous = None
    for name, pin in DAC_CODES:
        if previous:
            steps.append(f"alter @v{previous}[dc] = 0")
        if pin:
            steps.append(f"alter @v{pin}[dc] = $&rail")
        steps += ["op", f"write dac_mismatch_{name}.raw", ""]
        previous = pin
    return deck("dac_mismatch", f"{COPIES} trim DAC copies, one weight at a time", f"""
{Z_LEVELS}

* logic high for the pins, readable by the control section
.csparam rail = {{vdd}}

* one copy
.subckt dac_copy {pins} zp zn
{SUPPLY}
{VREF}
{bias()}
xtrim   vdd 0 zp zn {pins} ibp_dac trim_dac
.ends dac_copy

* shared pins
{sources}

* copies, Z held
{copies("x{n} " + pins + " zp{n} zn{n} dac_copy")}
{copies("vzp{n} zp{n} 0 dc {{vz_p}}")}
{copies("vzn{n} zn{n} 0 dc {{vz_n}}")}
{copies(".save i(vzp{n}) i(vzn{n})")}

.control
{chr(10).join(steps).strip()}
.endc
""")


# ----------------------------------------------------------------------------
# comparator trip points, bisected together
# ----------------------------------------------------------------------------
def comparator():
    start = "\n".join(f"set low{n} = -0.0128\nset high{n} = 0.0128\nset seen_low{n} = 0\nset seen_high{n} = 0"
                      for n in range(1, COPIES + 1))
    alters = "\n".join(f"  let middle = ($low{n} + $high{n}) / 2\n  set middle{n} = \"$&middle\"\n"
                       f"  alter @vdiff{n}[dc] = $middle{n}" for n in range(1, COPIES + 1))
    decisions = []
    for n in range(1, COPIES + 1):
        decisions.append(f"""  meas tran first{n} find v(cmp_out{n}) at=3.499u
  meas tran second{n} find v(cmp_out{n}) at=4.499u
  let clean = ((first{n} lt 0.1 * $rail_text) or (first{n} gt 0.9 * $rail_text)) and ((second{n} lt 0.1 * $rail_text) or (second{n} gt 0.9 * $rail_text))
  if clean eq 0
    let count = $unclean + 1
    set unclean = "$&count"
  end
  if second{n} gt 0.5 * $rail_text
    set high{n} = $middle{n}
    set seen_high{n} = 1
  else
    set low{n} = $middle{n}
    set seen_low{n} = 1
  end""")
    results = "\n".join(f"let offset{n} = ($low{n} + $high{n}) / 2\n"
                        f"if ($seen_low{n} eq 0) or ($seen_high{n} eq 0)\n  let missing = missing + 1\nend"
                        for n in range(1, COPIES + 1))
    names = " ".join(f"offset{n}" for n in range(1, COPIES + 1))
    return deck("comparator_mismatch", f"trip points of {COPIES} comparators by bisection", f"""
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply level, readable by the control section
.csparam rail = {{vdd}}

* one copy as in comparator_offset.sp: inp sees RL and 2 pF from its own
* vdiff source, inm sees vref through 10 ohm, enable and strobe through kit
* buffers, and a logic input loads cmp_out
.subckt comparator_copy ref_src test_src enable_src strobe_src cmp_out
{SUPPLY}
{bias("inm")}
rref     ref_src inm 10
rout     test_src inp 10k
cload    inp 0 2p
xbuf_en  enable_src 0 0 vdd vdd cmp_en  sky130_fd_sc_hd__buf_2
xbuf_clk strobe_src 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_2
xdut     vdd 0 inp inm cmp_en cmp_clk cmp_out ibn_cmp comparator
xload    cmp_out 0 0 vdd vdd cmp_load sky130_fd_sc_hd__buf_2
.ends comparator_copy

* shared reference, enable and strobe
vrefsrc ref_src 0 {{vref}}
venable enable_src 0 pwl(0 0 0.5u 0 0.5002u {{vdd}})
vstrobe strobe_src 0 pulse(0 {{vdd}} 3u 200p 200p 0.4998u 1u)

* copies, each with its own difference under search
{copies("vdiff{n} test_src{n} ref_src dc 0")}
{copies("x{n} ref_src test_src{n} enable_src strobe_src cmp_out{n} comparator_copy")}
{copies(".save v(cmp_out{n})")}

* Holds the step near 0.1 ns for 12 ns after each strobe edge. A coarser step
* upsets the StrongARM decision at inputs of a millivolt or less. Elsewhere
* the step may reach 10 ns, which gave the same trip points as 1 ns at tt.
vwindow window 0 pulse(0 1 2.999u 0.1n 0.1n 12n 0.5u)
bfine   fine 0 v = v(window) * sin(6.2832e9 * time)
cfine   fine 0 1f

.control
set rail_text = "$&rail"
set unclean = 0

* search range at out, 25.6 mV / 2^8 = 0.1 mV
{start}

repeat 8
{alters}
  tran 1n 4.5u 0 10n

  * the second strobe decides, the first must be clean too
{chr(10).join(decisions)}
  destroy all
end

* trip points at out, and copies left without one
let missing = 0
let unclean_runs = $unclean
{results}
write comparator_mismatch.raw {names} missing unclean_runs
.endc
""")


DECKS = {"passives_mismatch": passives, "subtractor_mismatch": subtractor, "follower_mismatch": follower,
         "dac_mismatch": dac, "comparator_mismatch": comparator}


def main():
    for name, build in DECKS.items():
        with open(os.path.join(FOLDER, f"{name}.sp"), "w") as handle:
            handle.write(build())
    return 0


if __name__ == "__main__":
    sys.exit(main())
