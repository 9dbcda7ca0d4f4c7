..
   ============================================================================
   design_review.rst    failing cases found in the plan, and their fixes
   ============================================================================

Design review
=============

1  Scope
--------

The plan of tinyshunt-amp was read against the specification before any
circuit was drawn. Each case below is a concrete failure that the plan would
have had, worked by hand at its worst corner with real loads. The fix is part
of the first cut of the circuit. The last column names the row or run that
must show the case closed. Where that row is still listed in signoff/pending,
the case is not yet shown closed.

2  Cases
--------

The table lists each case with its severity, its fix and its cover.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 32 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Copy and mirror devices of 20 um² at gm/Id 15 give a gain sigma of
       2.1% from threshold mismatch alone, and the worst of 10 samples near
       3.7%. Calibration trims offset, not gain.
     - gain_100k and both function rows
     - Gain-path devices at gm/Id 10 or less and 50 to 700 um², budgeted by
       root sum of squares to sigma 0.75%.
     - gain_100k with 10 samples; copy_error in the fdccii configuration
   * - R2
     - A three-transistor Wilson runs its matched pair at unequal Vds. With
       the lvt early voltage the Z paths lose 5 to 11% of gain with no
       mismatch at all.
     - gain rows at every corner
     - Wide-swing Wilson mirrors whose matched devices sit under cascodes
       on one bias, so they run at equal Vds (design notes, 3.1).
     - gain_100k; sub_gain_error in the subtractor configuration
   * - R3
     - At ss_cold, vcm 1.1 V, +40 mV and trim on the same side, a plain Wilson
       puts Z at 1.2 to 1.31 V and leaves too little room for three PMOS
       stacks.
     - function at ss_cold
     - Wilson input driven through a level shift. Z reaches 1.217 V at
       ss_cold at full scale, above the plan's 0.8 V, and the conveyor's Z
       copy loses about 0.45% there (design notes, 3.1).
     - function_corners; the operating point at ss_cold in the design notes
   * - R4
     - A pfet_01v8 X output leaves 0.04 V between the X-stage gates at
       ss_cold, and a PMOS-side translinear loop needs about 2.0 V.
     - follower dead at ss_cold
     - pfet_01v8_lvt outputs and Z copies, translinear control on the NMOS
       side, no stacked standard PMOS diodes.
     - function_corners at ss_cold
   * - R5
     - With RX floating between X+ and X-, the common-mode loop has about 20
       times the differential loop gain. A loop compensated for 50 MHz in
       differential mode crosses near 230 MHz in common mode with no margin,
       and a bench that breaks sp alone measures neither mode.
     - stability of both loops
     - Follower unity gain near 10 MHz, compensation from X so that the
       common mode is the designed case. The loop bench breaks sp and sn
       together and prints both modes.
     - loop_pm, both modes at every corner and both ends of vcm
   * - R6
     - At ss_hot the LSB is 0.72 mV. The plan's own offset sum reached 1.32 to
       1.37 mV, and an offset taken as the midpoint of ±40 mV added even-order
       error, 1.57 mV in all.
     - offset_cal
     - A half unit switched in with the sign when the search ends, preamp
       input devices of 35 um² or more, offset read at zero differential
       input.
     - offset_cal; comparator_offset, 10 samples at every corner
   * - R7
     - vref fed through 100 ohm sits in series with RL and raises the gain by
       1.0 to 1.18%.
     - gain +1%
     - vref through 10 ohm in every bench, a datasheet condition.
     - gain_100k
   * - R8
     - With the supply ramped at ss_cold and rst_n released at the end of the
       ramp, the sign strobe falls before the amplifier has settled. A whole
       bench that starts from an operating point cannot see it.
     - offset_cal at power-up
     - Start-up target of 3 us, the whole bench starts from zero supply with
       uic and releases rst_n 5 us after vdd is valid.
     - the whole bench at every corner; startup
   * - R9
     - If both follower loops latch at a rail, X+ equals X- and out sits at
       vref, so a settling time taken against the run's own final value
       passes a dead circuit.
     - startup passes a dead circuit
     - The startup bench applies +40 mV and prints its figure only if out ends
       0.2 V above vref and the supply current is within 10% of the corner's
       operating point.
     - startup
   * - R10
     - With the trim polarity reversed the code runs to 31, yet a gain taken
       from ±40 mV is still 10. A comparator output between the bridge
       thresholds is read as the previous decision.
     - function rows pass with calibration broken
     - tran_gain is printed only if done rose, the offset after calibration is
       within ±1.5 mV and cmp_out was within 10% of a rail at every sampling
       edge. The final code is printed.
     - function_tt, function_corners
   * - R11
     - A logic port named after a C++ keyword stops Verilator, so no
       co-simulation library is built and every whole-bench row fails.
     - five rows cannot run
     - The port is named zero, the library is named in the build, and the
       d_cosim vectors follow Verilator's order.
     - the Makefile target of the co-simulation library
   * - S1
     - The whole bench held zero differential input through calibration. If
       the shunt switch never closed, Y+ and Y- would still hold equal
       voltages and every row would pass, while in use a live 40 mV drop at
       reset release would leave about 19 mV of false trim. Series switches
       that never open would be hidden the same way.
     - offset_cal in use
     - The whole bench holds +40 mV at vcm 0.7 V and -40 mV at vcm 1.1 V
       (and +40 mV at the typical corner) from before reset release until
       done, and reads the raw offset in the zero phase, with the shunt
       closed.
     - offset_cal, function_tt, function_corners; the planted fault
       series_pmos_on_conn, which leaves the series PMOS gates on during
       calibration and is caught by function_tt

3  Drawn core and Wilson mirrors
--------------------------------

The change that draws fdccii, subtractor and gain_res and turns the Z mirrors
into Wilson mirrors was read the same way, with concrete cases and hand
calculation. The table lists its cases. The Z mirrors were later named for what they are,
level-shifted cascode mirrors, and the row wilson_pm became z_mirror_pm
(case L17).

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 32 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The specification names Wilson mirrors in the current subtractor, and
       the plan had wide-swing cascode mirrors at the Z nodes.
     - departs from the specification
     - Each Z mirror is a Wilson whose output device's gate is driven from
       the input node through an lvt level shift, with the matched pair at
       equal Vds (design notes, 3.1).
     - sub_gain_error at every corner, gain_100k, function_corners,
       wilson_pm
   * - L2
     - Extraction adds capacitance on the drive, buffer and X nets, where the
       schematic bandwidth had 0.97 MHz of margin.
     - bandwidth
     - Every net rises on metal3 to a metal4 track in the channel above its
       row, so no net crosses the cell. The extracted bandwidth is 0.23 MHz
       under the schematic's (README, section 5).
     - bw_3db on the extracted core at every corner with mismatch
   * - L3
     - CI signed off one configuration, while each drawn block brings its
       own.
     - drawn blocks unsigned
     - `make signoff` runs `signoff run` on every configuration in signoff/
       and fails if any run fails.
     - the CI log
   * - L4
     - At +40 mV out sits at 1.3 V under the turnaround's output stack, and
       at -40 mV at 0.5 V over the Z- Wilson output, with tens of millivolts
       to spare.
     - gain at the ends of the range
     - The operating points were read at ss_cold and ff_cold, both ends of
       vcm and ±40 mV, on the schematic of commit 51eff23. Every device of
       the out stack keeps Vds above Vdsat. The tightest are MPT2 with
       26 mV at ff_cold, +40 mV and 54 uA, and MNN2C with 119 mV at
       ss_cold, -40 mV.
     - function_corners on the extracted core
   * - R12
     - The circuit fault that moves a model figure patched the subtractor's
       schematic. Once the subtractor is drawn, every bench simulates its
       extraction, so the patch moves nothing, and after the Wilson rework it
       no longer applies.
     - breaks the fault check
     - The model-moving fault is a decimal slip on the trim DAC's bias sink
       in the bias cell, which stays schematic. The subtractor's slip is a
       layout fault, a fifth finger on the output device of the Z- Wilson
       pair.
     - the fault check of every run: power (tinyshunt), lvs (subtractor)
       and gain_100k (tinyshunt)
   * - R13
     - A Wilson is a local loop. With 1.1 pF on the matched gates and 0.8 pF
       at Z it crosses near 52 MHz with 36 degrees at 66 uA, and neither
       loop_pm nor the ac and whole benches would see it.
     - stability, unseen
     - 2 pF at each Z and a 5 pF phase-lead capacitor around each level shift
       (design notes, 1.26 and 1.27). A bench breaks both Wilsons at their
       sense inputs by double injection.
     - wilson_pm, 45 degrees or more at every corner, both ends of vcm,
       0 and ±40 mV; make crossings
   * - R14
     - Each ohm in series with RX costs 0.05% of gain, and neither a
       capacitance-only extraction nor LVS can see it.
     - gain, unseen by every row
     - xp and xn labelled on the RX heads, every strap at the full head
       width, the squares printed by the layout script. The RX path holds
       0.425 ohm.
     - design notes, section 4; a resistance extraction of gain_res, tried
       once outside CI
   * - R15
     - A gain_res row of ±0.5% against a ratio sigma of 0.28% fails about
       half of its 10-sample runs on a correct layout.
     - a correct layout fails its row
     - The row holds ±1% (3.6 sigma) over 10 samples at tt, ss_hot and
       ff_cold.
     - gain_res_ratio in the gain_res configuration

4  Model, trim range and reset order
-----------------------------------

The model, the trim DAC and the calibration logic were read once more after
the core was drawn. The table lists the cases and what covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 32 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L5
     - The calibration yield is computed from budget spreads, so it cannot
       show a mismatch problem that the transistors have.
     - yield unfounded
     - The model bench measures each spread on 30 copies at its own corner
       (three copies a deck, ten fixed seeds), and the yield draws from
       them. The DAC's common full-scale spread, which the plan did not
       hold, is drawn as one factor per sample (design notes, section 7).
     - `make yield` records; tests/test_calibration.py, in which known
       spreads give their known yields
   * - L6
     - The model's block benches are deck strings inside model/blocks.py,
       which cannot be run or read as decks.
     - review and reuse
     - Plain decks in benches/blocks, each a bench of its own, which the
       model bench runs behind the corner's header and netlist.
     - the model bench (model_gain) in CI; tests/test_calibration.py on the
       decks and the mismatch header
   * - L7
     - Raw files were read by a hand-written parser.
     - maintenance
     - model/raw.py reads them through spicelib's RawRead, and counts the
       plot headers so that a plot without data fails too.
     - tests/test_raw.py on files that ngspice writes at test time from
       tests/cases/raw_cases.sp, whole and with nine kinds of damage
   * - L8
     - With 25 mV of raw offset planted after the input short, the search
       ended at full scale and left 6.55 mV at tt, so the span was 18.5 mV
       against the ±19 mV of the specification, and 15.7 mV at ff_cold.
     - range short
     - 0.8 uA units and a larger bias sink for the DAC first, which reached
       the span but left the LSB at 0.67 to 0.93 mV. The unit current now
       comes from vref/3 over a res_high_po resistor (section 5 below), so the LSB
       is 0.618 to 0.633 mV and the span 19.45 mV or more at every corner.
     - trim_span_pos, trim_span_neg, trim_lsb_pos, trim_lsb_neg at every
       corner with 4 samples; past_span_code and past_span_done at tt for
       each sign
   * - L9
     - rst_n in mid-calibration clears zero and sets conn from the same
       asynchronous reset, so break-before-make rests on two flops' delays.
     - input switches shorted through the source
     - conn is held low while zero is high.
     - logic_abort_overlap and logic_abort_unknown (Icarus, RTL and gate
       netlist with the zero flop slowest); the planted fault
       conn_from_flop
   * - L10
     - The datasheet had no plots.
     - documentation
     - `make plots` draws gain and phase, PSRR, CMRR, noise, the
       calibration transient, the model's offset histogram and the drawn
       cells.
     - doc/datasheet.rst

5  Trim DAC reference
--------------------

The V/R reference of the trim DAC changes the bias cell, so it was worked
through once more at its worst corners before its rows were set. The table
lists the cases and what covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 32 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_cold with vdd at 1.62 V the DAC diode holds ibp_dac 0.43 V above
       vss, so vref/2 on RT leaves the follower no headroom and the loop
       saturates.
     - range short at ss_cold
     - vref/3 on RT and a wide lvt follower, 0.13 V of Vds against 0.06 V
       of Vdsat.
     - trim_span_pos and trim_span_neg at ss_cold with 4 samples
   * - R2
     - The OTA and follower form a feedback loop on a 160 kOhm node, which
       can ring or oscillate at ff_cold.
     - unit current unstable
     - 0.5 pF on the follower's gate.
     - dacref_pm at every corner
   * - R3
     - A reference that stays off is hidden by the startup bench, because the
       DAC draws only about 7% of the supply current, inside its 10% window.
     - trim dead after power-up
     - The reference's own start figure after a supply ramp.
     - dacref_start at every corner
   * - R4
     - A narrow RT drifts against RX with the kit's poly width shift, up to
       3.3% for 0p35 units.
     - LSB spread
     - RT of 1p41 units, 0.7% drift.
     - trim_lsb_pos and trim_lsb_neg at every corner
   * - R5
     - The OTA tail and the divider could push the power over 0.6 mW.
     - power
     - A 1.2 uA tail from vdd and a divider fed from vref. The smaller units
       save more than the OTA spends.
     - power at tt
   * - R6
     - The planted decimal slip sat on MN6, which is gone.
     - fault lost
     - The slip moves to the RT units.
     - the fault dac_bias_decimal (spec:power)

6  Margins over the range
-------------------------

The limits gained a fifth corner, ff_hot_low (ff, 1.71 V, 105 C, passives
low), on gain_100k, bw_3db and psrr_1m. The landing that met them was read
once more for margin where the ranges and the mismatch distribution reach.
The table lists its cases and what covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 32 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L14
     - bw_3db at ff_hot_low, vcm 0.7 V, sample 1 read 2.015 MHz, and
       mismatch alone spread the 20 values at that corner from 2.015 to
       2.589 MHz. The redraw and a second gain range will load out further.
     - bandwidth at the new corner
     - The bias cell's mismatch set the spread through ibn_fd (design notes,
       1.37): its mirror units are now 12/6 and 24/6. The X pull-up and its
       copy are 20.4/3.5, which takes load off the drive node. Worst figure
       2.49 MHz at ff_hot_low, vcm 0.7 V, sample 10, the worst of the five
       corners with mismatch (extracted core, README section 5).
     - bw_3db at five corners with 10 samples at both ends of vcm; loop_pm
   * - L15
     - The 40 samples of cmrr_dc spanned 74.85 to 109 dB, but 30 samples at
       ss_cold gave a common-mode gain of sigma 138 uV/V, 68.9 dB at worst,
       so 70 dB did not hold at 3 sigma.
     - CMRR over the mismatch distribution
     - A per-device split (design notes, 8.2) put the common-mode drift of
       the offset in the fold sources, the buffer return and the fold
       mirror, not in the pair's body effect. The sources are now long, on
       their own diode lines, and the mirror is 3/12. The 3 sigma estimate
       is 70.0 dB at ss_cold from 30 samples, and 71.4 dB from the split (design notes, 8.2).
     - cmrr_dc at four corners with 10 samples; the 30-sample estimate in
       the design notes
   * - L16
     - An abort by rst_n raises conn and drops zero on the same edge. In
       the whole circuit a series and a shunt gate were past half the
       supply together for 99.5 ps at tt and 119.3 ps at ss_cold, counting
       the PMOS halves (28.8 and 40.4 ps for the NMOS gates alone).
     - input shorted through the switches
     - input_switch drives its gates through a cross-coupled NAND
       interlock: a series gate turns on only once the shunt gate is low,
       and the reverse (design notes, 6.2). The gap is now 113.7 ps at tt
       and 149.7 ps at ss_cold.
     - abort_overlap at tt and ss_cold (benches/abort.sp); the planted
       fault series_pmos_on_conn
   * - L17
     - The Z mirrors were called Wilson mirrors, but the output current
       flows through no device of their feedback loop. A true Wilson holds
       its Z- output near Vgs + Vdsat, above the 0.5 V low end of out at
       -40 mV.
     - departs from the specification, misnamed
     - Each is named a level-shifted cascode mirror in the schematic, the
       benches, the README and the datasheet, which states the departure
       and the true Wilson's floor of 0.64 to 0.68 V (design notes, 3.1).
     - function_corners at ss_cold at -40 mV; z_mirror_pm; the datasheet's
       description
   * - L18
     - The model put the raw offset at sigma 2.26 mV, while 32 whole-circuit
       rows printed +0.29 to +1.02 mV.
     - yield figure in doubt
     - A whole-circuit run of 16 samples at tt gave 2.19 mV and 60 DC
       samples 2.04 mV; the 32 rows held four draws, a low one. The model
       was right; its Z admittances had the wrong sign, now mended, and it
       prints the 95% interval of the sigma (design notes, 7.7 and 7.8).
     - the model's offset against those runs in the design notes; the
       model's own tests
   * - L19
     - CI ran 47 min 16 s on 8 cores, the whole bench 63% of it.
     - CI out of its time
     - KLU on every bench with an operating point but noise, Gear with a
       20 ns step ceiling outside the strobe windows on the whole-circuit
       transients, and a 10 ns ceiling outside the comparator's windows,
       each with its figures unchanged (design notes, 8.3).
     - the CI time in the README, from a clean clone
   * - L20
     - Power after calibration reached 0.602 mW on one of 16 mismatch samples
       at tt; the power row held the nominal sample alone.
     - power limit missed
     - I_B from 30 to 26.7 uA.
     - power_mismatch row
   * - L21
     - gain_100k and bw_3db were printed without their input level, and
       offset_raw's 32 runs read as the whole offset before trim.
     - documents mislead
     - Both stated: zero differential input; the model's 1.84 to 1.92 mV
       sigma.
     - README and datasheet, section 5

7  Checked and not taken
------------------------

A recount of the subtractor at 150 uA counted the output leg twice. From vdd
its branches are the two I_B sources, the turnaround input and the output leg,
so the total stays 266 uA (0.48 mW). A revised raw offset of sigma 3 mV
changes only the printed row, since the trim range at ff_cold covers 5 sigma
once its span reaches 19 mV (case L8).
