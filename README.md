# tinyshunt-amp

tinyshunt-amp is a self-calibrating current-mode instrumentation amplifier for
per-rail current telemetry, built on the sky130A PDK. It reads the drop across
an on-die sense resistor at a gain of 10 and a 0.9 V reference, and it trims
its own input offset each time it leaves reset.

## 1 Design

The input difference is copied by a fully differential second-generation
current conveyor (FDCCII) onto RX between its X+ and X- terminals. The X
currents are copied to the Z outputs, and a current subtractor of two
level-shifted cascode mirrors and a PMOS turnaround turns their difference
into a current through RL, which returns to vref. The specification names
Wilson mirrors there; a Wilson's Z- output would sit above the 0.5 V low end
of out, and doc/datasheet.rst, section 1, gives the departure and its
figures. The gain is 2RL/RX, with
RX = 2 kOhm and RL = 10 kOhm of one res_high_po unit. A common-mode input
moves both X terminals together and drives no current through RX, so the
rejection does not rest on resistor matching.

```
 inp ── input_switch ── Y+ ┐            ┌── X+ ── RX ── X- ──┐
 inn ── input_switch ── Y- ┴─ fdccii ───┤                    │
                                        └── Z+, Z- ── subtractor ── out ── RL ── vref
                              trim_dac ───── Z+ or Z- ──┘              │
 ibias ── bias ── 5 uA, DAC reference                  comparator (out against vref)
                                                                       │ cmp_out
                                      cal_sar ── conn, zero, trim5..0, half, cmp_en, cmp_clk, done
```

After reset release the calibration logic opens the series input switches,
shorts Y+ to Y-, and runs a successive-approximation search of a signed 6-bit
trim DAC at the Z nodes against a preamp and StrongARM comparator. A half unit
then centres the residual, the inputs are reconnected and done is asserted,
12 clock cycles after release with a 1 MHz clock. The DAC's unit current is
taken from vref/3 over a res_high_po resistor in the bias cell, so its
input-referred step of about 0.625 mV follows RX over the corners.

The conveyor, the subtractor and the gain resistors are drawn in Magic, and
every bench simulates their extracted netlists. The other leaves are
simulated from their schematics.

The architecture follows the current-mode instrumentation amplifier of
S. Ahmadi and S. J. Azhari, "Design of a current-mode instrumentation
amplifier with very high CMRR, wide bandwidth, low power and a new structure
based on a fully differential second-generation current conveyor" (in
Persian), section 2, redesigned here for a single 1.8 V supply, on-chip
calibration and the sky130A devices.

## 2 Blocks

The analog blocks are xschem leaf cells joined by a hand-written SPICE top
level. Four leaves are typed out by the short Python script beside them, and
three are drawn by the Magic Tcl script named in the last column.

| Block | Source | Function | Layout |
|---|---|---|---|
| bias | cells/bias.sch | 10 uA bench input, plain 5 uA copies to every block from mirror units of L 6, trim DAC reference of vref/3 over res_high_po | |
| input_switch | cells/input_switch.sch | lvt series gates (conn) and shunt gate (zero), driven through a cross-coupled NAND interlock so that neither turns on before the other is off | |
| fdccii | cells/fdccii.py, .sch | lvt input pairs, folded cascode with long fold sources and buffer return on their own diode lines, class-AB X and Z with NMOS-side translinear control | layout/fdccii.tcl |
| gain_res | cells/gain_res.sch | RX (2 units) and RL (10 units), with dummies | layout/gain_res.tcl |
| subtractor | cells/subtractor.py, .sch | cascode I_B sources, lvt cascode mirrors whose common gate a source follower drives from Z, lvt turnaround into out | layout/subtractor.tcl |
| trim_dac | cells/trim_dac.py, .sch | cascoded units of a third of the bias cell's reference (0.62 uA at tt), weights 1 to 16 and a half unit, steered by trim5 | |
| comparator | cells/comparator.py, .sch | preamp, StrongARM latch and SR latch, unpowered after calibration | |
| tinyshunt | spice/tinyshunt.spice | top level, sense inputs tied to X and Z, wiring estimates between cells | |
| cal_sar | rtl/cal_sar.sv | reset synchroniser, sequence and search, co-simulated through d_cosim | |

## 3 Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V | analog and logic supply |
| inp, inn | input | 0.7 to 1.1 V common mode, ±40 mV | shunt terminals |
| vref | input | 0.9 V, 10 ohm or less | RL return, comparator reference and trim DAC reference |
| ibias | input | 10 uA into the pin | bias current |
| out | output | 0.9 V ± 0.4 V into 2 pF | amplified drop |
| conn, zero | digital input | vss or vdd | series switches on, shunt on |
| trim5 to trim0, half | digital input | vss or vdd | sign, magnitude, half unit |
| cmp_en, cmp_clk | digital input | vss or vdd | comparator enable and strobe |
| cmp_out | digital output | vss or vdd | high when out is above vref |

Two datasheet conditions apply. vref must be fed through 10 ohm or less,
because its source sits in series with RL, and rst_n may be released no sooner
than 5 us after vdd is valid.

## 4 Layout

fdccii and subtractor are rows of units from the kit's device generators,
each unit some fingers of one device in its own tap ring. Matched pairs are
interleaved ABBA along a row, and every terminal rises on metal3 to a metal4
track in the channel above its row. layout/lib.tcl places and routes the
rows, and it reads device sizes and nets from the xschem netlist. gain_res is
one array of 14 res_high_po_5p73 units, D L L X L L L L L L X L L D, with
every strap at the full head width and xp and xn labelled on the RX heads.
Each drawn cell has its own configuration (signoff/CELL.toml), where DRC in
the kit's KLayout deck and Magic's rules, LVS and one row on the block alone
are checked on the extraction. The figures below are from the run of
section 5.

| Cell | Area (um²) | Extracted wiring (fF) | Own row | Worst figure |
|---|---|---|---|---|
| fdccii | 116,938 | 7,556 | copy_error, at most 2.8% | 0.734%, ss_cold, sample 10 |
| subtractor | 46,775 | 2,953 | sub_gain_error, within ±1.8% | -0.669%, ss_cold, sample 6 |
| gain_res | 2,441 | 82 | gain_res_ratio, within ±1% | -0.467%, ff_cold, sample 6 |

The RX path holds 0.425 ohm of strap metal, counted by layout/gain_res.tcl
(doc/design_notes.rst, section 4). Pictures of the three cells are in
doc/figures.

## 5 Results

The table gives the worst figure of every row over its corners, common-mode
points and mismatch samples, from one whole `signoff run` of commit 0503a8f
on a clean clone with an empty HOME (`bash .ci/run`, 35 min 10 s on 8 cores
with the clone, every configuration `SIGNOFF PASS`). The commits after it
change documents and the power lines of the whole and power_cal benches,
which now take the bias reference current from its source rather than from
a second copy of its value; both printed the same power at tt. fdccii, subtractor and gain_res are simulated from their extraction
(capacitance only) and the other leaves from their schematics, which the
sign-off reports as "met on the schematic". The schematic column comes from
`signoff sim` of the ac, cmrr and psrr benches with `--schematic` in the
same clone after that run. doc/datasheet.rst, section 5, gives min, typ and
max.

| Row | Limit | Worst, extracted | Worst, schematic | Where (extracted) | Margin |
|---|---|---|---|---|---|
| gain_100k | 9.7 to 10.3 V/V | 9.871 V/V | 9.898 V/V | ss_cold, vcm 0.7 V, sample 7 | 0.17 V/V |
| bw_3db | at least 2 MHz | 2.49 MHz | 2.90 MHz | ff_hot_low, vcm 0.7 V, sample 10 | 0.49 MHz |
| cmrr_dc | at least 70 dB | 72.8 dB | 76.0 dB | ss_cold, sample 4 | 2.8 dB |
| psrr_1m | at least 30 dB | 46.4 dB | 48.7 dB | ff_hot_low, vcm 0.7 V, sample 4 | 16.4 dB |

cmrr_dc holds 10 samples at each corner. Thirty samples at each corner put
the common-mode gain at 3 sigma about the mean at 70.0 dB at ss_cold, the
worst corner, and 70.9 to 71.2 dB at the others (doc/design_notes.rst,
note 8.2, extracted core, commit 0503a8f).

gain_100k and bw_3db are small-signal figures at zero differential input.
Toward the ends of the ±40 mV input range both are lower, most at
ff_hot_low.

The other rows of the same run are listed below, every one on the extracted
core unless the source says otherwise.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| offset_cal | within ±1.5 mV | -0.312 mV | ss_cold, vcm 1.1 V, sample 4 | extracted core |
| cal_time | at most 16 us | 11.50 us | every corner | extracted core |
| power | at most 0.6 mW | 0.566 mW | tt | extracted core |
| power_mismatch | at most 0.6 mW | 0.582 mW | tt, sample 9 of 16, at the code its search leaves | extracted core |
| function_tt | 9.7 to 10.3 V/V | 9.966 V/V | tt | extracted core |
| function_corners | 9.7 to 10.3 V/V | 9.939 V/V | ss_cold, vcm 0.7 V | extracted core |
| loop_pm | at least 45 deg | 50.7 deg | ss_cold, vcm 1.1 V | extracted core |
| z_mirror_pm | at least 45 deg | 57.9 deg | ff_cold, vcm 0.7 V, -40 mV | extracted core |
| dacref_pm | at least 45 deg | 64.3 deg | ff_cold | schematic |
| startup | at most 10 us | 5.14 us | ss_hot | extracted core |
| dacref_start | at most 10 us | 0.74 us | ss_cold | schematic |
| comparator_offset | within ±3 mV at out | +1.22 mV | ff_cold, sample 4 | schematic |
| abort_overlap | 0 ps | 0 ps | tt and ss_cold | extracted core |
| trim_span_pos, trim_span_neg | at least 19 mV | 19.58 mV | ss_hot, sample 4 | extracted core |
| trim_lsb_pos, trim_lsb_neg | 0.6 to 1.0 mV | 0.622 to 0.633 mV | lowest at ss_hot, sample 4 | extracted core |
| past_span_code_pos, past_span_code_neg | 31.5 toward the null | 31.5 | tt, ±30 mV planted | extracted core |
| past_span_done_pos, past_span_done_neg | at most 16 us | 11.50 us | tt | extracted core |
| model_gain | at most 1% | 0.0007% | ss_hot | model against transistors |
| logic_bench, logic_reset | 0 | 0 | Icarus | RTL |
| logic_abort_overlap, logic_abort_unknown | 0 | 0 | Icarus | RTL and gate netlist |
| flow_route | 0 violations | 0 | sky130hd | routed netlist |
| flow_setup_slow, flow_hold_slow | at least 0 ns | 46.99 ns, 0.824 ns | slow, 5% derate | routed netlist |
| flow_setup_fast, flow_hold_fast | at least 0 ns | 48.86 ns, 0.100 ns | fast, 5% derate | routed netlist |
| offset_raw | printed | -0.65 to +1.69 mV | 32 runs | extracted core |
| cmrr_dc_stretch | at least 90 dB (goal) | 72.8 dB, missed | ss_cold, sample 4 | extracted core |
| noise_in | at most 30 uV (goal) | 40.7 uV, missed | tt, estimated from .noise | extracted core |

offset_raw, the input-referred offset before calibration, is printed and
gates nothing. The 32 whole-circuit runs spread less than the model's
copies, whose sigma is 1.84 to 1.92 mV, so offsets of several millivolts
before calibration are to be expected.

The drawn blocks' own rows in the same run were copy_error 0.734%
(ss_cold, sample 10, limit 2.8%), sub_gain_error -0.669% (ss_cold,
sample 6, limit ±1.8%) and gain_res_ratio -0.467% (ff_cold, sample 6,
limit ±1%), each on its extraction with DRC and LVS clean. The areas are
116,938 um² (fdccii), 46,775 um² (subtractor) and 2,441 um² (gain_res), from
their LVS figures, so the drawn core covers 166,154 um². The conveyor grew
from 71,477 um² with its longer fold sources (doc/design_notes.rst, note
1.39).

Two figures sit close to their limits: the trim LSB at 0.622 mV against
0.6 mV, and the 3 sigma CMRR estimate at ss_cold. Power after calibration
reads 0.556 to 0.582 mW over the 16 samples of power_mismatch, each at the
code that its own search leaves, so the worst sample is 18 uW under the
limit (doc/design_notes.rst, note 1.41).

All five planted faults were caught in that run. The series PMOS gates on
the wrong control left function_tt without a gain, the decimal slip on the
RT units of the DAC reference failed power (0.784 mW), a fifth finger on
the output device of the Z- mirror pair failed gain_100k (11.30 V/V) here
and LVS in the subtractor's own run, an inverted sign bit failed logic_bench,
and conn taken from the isolated flop alone failed logic_abort_overlap.

The run took 35 min 10 s on 8 cores, 1,559 s for the spec stage and 421 s
for the fault stage, which is over the 30 minutes that CI aims at. The rows,
corners, samples and points are those of the run of commit 6d7d196
(47 min 16 s, spec stage 2,419 s, fault stage 344 s), with abort_overlap,
the fifth corner, ff_hot_low, and power_mismatch added; the benches run on
KLU and the whole-circuit transients with Gear and a 20 ns step ceiling
between strobe windows, each with its figures unchanged
(doc/design_notes.rst, note 8.3). By the times of their files, the whole
bench's 41 runs took a median of 113 s each, the cmrr bench's 40 runs 71 s
and power_cal's 16 runs 21 s (353 s in all, about 3% of the stage's
simulation time), under the 8-way load of the run. The clean-clone run of
commit fe69c5e took 25 min 22 s (spec stage 1,114 s, whole-bench median
81 s) on the machine of its day. Run side by side on this machine, alone at
tt, the whole bench took 130.5 s on commit fe69c5e and 130.7 s on commit
0503a8f, so the lower I_B did not lengthen it, and most of the longer run
is the slower machine.

## 6 Building and testing

The project needs these tools on the PATH: `signoff` (the sign-off command),
xschem, Magic, netgen, KLayout, ngspice 45 with vlnggen, Verilator, Icarus
Verilog, Yosys, OpenSTA (sta) and OpenROAD, with OpenROAD-flow-scripts in $FLOW_HOME and the
sky130A PDK under $PDK_ROOT. The model and its tests need Python 3 with
numpy, scipy, pytest and spicelib (which reads the raw files), and the plots
need matplotlib. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off, and only while signoff/pending holds no row.
`SIGNOFF OPEN` means that every failure is listed in signoff/pending.

The whole-circuit bench at the typical corner:

    make sim BENCH=whole CORNER=tt

The tests, which build everything from source (netlists, layouts and the
co-simulation library), run the model's unit tests and then `signoff run` on
each drawn cell's configuration and on the whole amplifier, in that order:

    make test

.ci/run installs the packages that CI needs and calls `make test`. Three
longer records are make targets outside CI. `make yield` gives the model's
calibration yield over 20,000 samples per corner and the output spectrum under
1 MHz supply ripple (section 7), `make crossings` runs the benches at the crossings of the
ranges, and `make plots` runs the benches of the datasheet's curves at every
corner and `make yield`, then redraws the PNG files in doc/figures. The
pictures of the drawn cells need the Python that carries the klayout module
($PYTHON_EXE). doc/characteristics.py writes the datasheet's table of
electrical characteristics from the values of a whole `signoff run`.

## 7 Model

The Python model in model/ states gain, offset and trim steps, CMRR, PSRR,
bandwidth and noise density as equations whose parameters come from block
benches at the corner. Its bench (`model`, run by `python3 -m model.bench`)
compares its gain at 100 kHz with the whole amplifier as transistors, which
the locked row model_gain holds within 1%.

The block benches are plain decks in benches/blocks. Each is also a bench of
its own, with no row, so a designer can run it and read its figures:

    signoff sim signoff/tinyshunt.toml follower --corner tt --samples 0

| Bench | Deck | Figures printed |
|---|---|---|
| passives | benches/blocks/passives.sp | RX, RL, series switch resistance |
| subtractor | benches/blocks/subtractor.sp | Z levels, quiet out current, gain from Z+ and Z- |
| subtractor_noise | benches/blocks/subtractor_noise.sp | input current noise at 100 kHz |
| follower | benches/blocks/follower.sp | quiet Z currents, X follower gain, copy ratios, noise at 100 kHz |
| dac | benches/blocks/dac.sp | zero-code leakage, weights 1 and 16, half unit |
| whole_ac | benches/blocks/whole_ac.sp | gain at 100 kHz, the figure that model_gain compares |

The model bench runs the same files behind the corner's $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. The follower and DAC decks hold Z at a default level, and
the model bench writes the level that the subtractor sets over their
`.param vz_p` and `.param vz_n` lines, failing when a line is missing.

The mismatch decks in benches/blocks hold three copies of a block fixture,
each copy with its own bias cell, and are typed out by
benches/blocks/make_mismatch.py. The model bench runs each deck ten times
with mismatch on and a fixed seed per run (base 100 to 500 plus the run), so
every spread comes from 30 copies. The spreads are listed below.

| Spread | Deck | Measured as |
|---|---|---|
| X-to-Z copy, each side | follower_mismatch.sp | Z current over the X current into the copy's own RX, 100 Hz |
| subtractor, Z+ and Z- to out | subtractor_mismatch.sp | out current per Z current, 100 Hz |
| RL/RX | passives_mismatch.sp | ratio of the two resistances of one gain_res |
| raw offset | follower, subtractor and DAC copies | the model's offset equation fed with each copy's quiet Z currents, quiet out current and zero-code leakage |
| comparator | comparator_mismatch.sp | trip point at out, three comparators bisected together in 8 transients |
| DAC | dac_mismatch.sp | full-scale current, and each weight and the half unit as a share of it |

The calibration yield draws 20,000 samples from these spreads and from the
corner's measured DAC steps, and runs the search of cal_sar on each. Charge
injection (±0.1 mV) and settling (±0.05 mV) are not mismatch and stay
bounded budget terms. `make yield` runs the model bench at tt, ss_cold, ss_hot
and ff_cold and writes build/model/records.md, with the yield, worst residual,
code range and a table of spreads against the plan, and
build/model/calibration_CORNER.csv with the code, residual offset and gain of
every sample. The model bench takes 210 to 234 CPU seconds per corner
(`make yield` on commit 8963e6c, with other runs sharing the cores for part
of it).

The table gives the records of that run, from the model fed by the extracted
core and the schematics of the other leaves. The LSB is the model's, from the
DAC steps of its block bench.

| Corner | Offset yield | Gain yield | Worst offset | Gain sigma | Codes | LSB | model_gain |
|---|---|---|---|---|---|---|---|
| tt | 100.00% | 100.00% | 0.617 mV | 0.466% | -12 to 12 | 0.625 mV | 0.0004% |
| ss_cold | 100.00% | 100.00% | 0.609 mV | 0.545% | -12 to 12 | 0.627 mV | 0.0002% |
| ss_hot | 100.00% | 100.00% | 0.616 mV | 0.423% | -12 to 12 | 0.625 mV | 0.0006% |
| ff_cold | 100.00% | 100.00% | 0.610 mV | 0.500% | -12 to 12 | 0.626 mV | 0.0003% |

The raw offset sigma of the model's copies reads 1.84 to 1.92 mV over the
corners on this commit, against 2.23 to 2.31 mV on commit 8a54dc0. Each
comes from 30 copies, whose 95% interval spans about 1.5 to 2.5 mV, so the
two runs do not differ beyond their draws (doc/design_notes.rst, note 7.7,
gives the model against the whole circuit).

The spreads that the same run measured, against the constants of the plan,
are in build/model/records.md after `make yield`; doc/design_notes.rst,
section 7.6, tables those of an earlier run against the plan.

## 8 Open items

signoff/pending holds three open items. The noise goal is a stretch row
that gates nothing (40.7 uV against 30 uV, one attempt in doc/attempts).
fdccii and subtractor are drawn through the shared layout/lib.tcl, which
reads sizes and nets from the xschem netlist and assigns the channel tracks
itself, and their matched rows have no dummies at the ends; each is still
to be redrawn as a script of its own, as gain_res is, with every device and
wire at its own coordinates, end dummies and mirrored halves. Their DRC,
LVS and own rows pass on the present drawing. Every
locked row and every row of the project's own is met. Two are met with
little margin, as section 5 gives: the trim LSB and the CMRR at 3 sigma at
ss_cold. The next step for
the CMRR is an isolated p-well for each input pair with its body on its
tail, which the split puts at about 75 dB at 3 sigma
(doc/attempts/cmrr_dc-5.rst) and which needs deep n-well in the drawn
conveyor. The second gain range and the chopping of the input pairs are
later work of the specification and are not part of this release. Design
failures met so far are in doc/design_notes.rst, and the review of the plan
and its later changes in doc/design_review.rst.
