..
   ============================================================================
   design_notes.rst    design failures met, with cause and fix
   ============================================================================

Design notes
============

1  Design failures
------------------

Each note gives the failure as it was seen, its cause and the fix now in the
circuit or bench. Figures come from block benches on the schematic at the
corner named.

1.1  Input switch with no model
   The series and shunt gates of input_switch first used pfet_01v8_lvt at
   L = 0.25 um, and ngspice stopped with no valid model. The kit bins that
   device from L = 0.35 um only. The PMOS gates are now 6/0.35 and the NMOS
   gates 3/0.35, so the two sides inject alike.

1.2  Trim DAC bias short by 6%
   The bias block sank 2.26 uA at ibp_dac at tt instead of 2.4 uA. The sink
   was scaled by width alone (1.92 um against 4 um), and the narrow device
   carries less than its share. Its width is now 2.04 um.

1.3  Subtractor mirrors near triode
   Self-biased NMOS cascodes with their gates on Z left the standard bottom
   pair 0 to 30 mV from triode, and the current gain fell by 0.43 to 0.56%.
   The cascode gates now sit on a fixed Vbn, an lvt diode plus a resistor
   drop.

1.4  Subtractor sources of low output resistance
   Self-cascode I_B sources gave only 1.4 MOhm at Z, which cost 0.26% of
   gain. They are now true cascodes whose gate sits one resistor drop below
   the source gate.

1.5  Turnaround cascode in triode at ss_hot
   One PMOS cascode gate served the turnaround and the I_B sources. With out
   at 1.3 V at ss_hot the turnaround cascode entered triode and its ratio fell
   by 2.7%. The bias resistor is now tapped twice, so the turnaround gets the
   smaller drop.

1.6  Comparator decided backwards at tt
   The 130 kOhm preamp outputs took about 190 mV of kickback from the latch
   input pair, which reversed a 6 mV difference. A 200 fF MIM capacitor now
   sits on each preamp output.

1.7  Comparator favoured one side
   A NAND SR latch loaded the two StrongARM outputs differently, depending on
   its state. Each latch output now drives its own inverter into a NOR SR
   latch, with a dummy inverter balancing the loads.

1.8  Comparator decided backwards at ff_cold
   With the preamp output common mode at 1.36 V, the fast common-mode
   discharge coupled through the cross-coupled NMOS onto the opposite
   output. The latch tail was cut from 1/0.5 to 0.5/1, which lengthens the
   integration before regeneration.

1.9  Comparator decisions lost to the time step
   With a 1 ns step limit the comparator gave wrong and erratic decisions at
   ±1.75 mV, a numerical fault rather than a circuit one. The whole-circuit
   bench now holds the step near 0.1 ns for 12 ns after every strobe edge,
   by a 1 GHz bench source that is gated by a window.

1.10  Bench vectors lost between analyses
   The first cmrr and psrr benches kept the differential gain in a vector of
   an earlier analysis, and ngspice dropped it when the next analysis made a
   new plot. The gain is now carried across in a control variable.

1.11  Follower bandwidth of 1 MHz
   The first conveyor gave a whole-amplifier bandwidth of 1.15 MHz at tt and
   0.92 MHz at ss_hot (run of the first cut at every corner, schematic). In
   differential mode X drives RX/2, so the loop carries the X stage's gain of
   about 0.13, and about 1.5 pF of copy gates sat on the drive node. The X
   stage now has shorter copy devices at the same area and 12.7 uA in each
   side, the pair has a 13.5 uA tail with a buffer of 1.4 times its gm, and
   the compensation is cross-coupled. C1 (3 pF) comes from the cell's own X
   and C10 (1.6 pF) from the other X into the same buffer, so common mode
   sees their sum and differential mode their difference (now 3.2 and 1.5 pF,
   note 1.40). The bandwidth rose
   to 3.8 to 5.5 MHz on the schematic (before the change of 2.1).

1.12  Common-mode loop without margin
   Raising the pair current alone, or halving C1 alone, left the common-mode
   loop with 0 to 30 degrees of margin. Above gm24/C1 that loop flattens at
   gm1/gm24, near 0 dB, into a resonance at 13 to 15 MHz. The buffer current
   now scales with the tail, and the X stage is faster.

1.13  CMRR lost to the drift of each follower's offset
   With mismatch, cmrr_dc fell to 64.9 dB at ss_cold (seed 8) and to 67.2 dB
   after the bandwidth rework. Each follower's offset held a term of its
   random current imbalance over the pair gm, and the pair gm moved by 6% over
   0.7 to 1.1 V because the L 3 tail loses current at the low end. The two
   followers' offsets then drifted apart by 0.12 mV. The tail and every ibn
   mirror now have L 6, and the fold mirror M10 and M11 is 4/8, which halves
   both terms. The worst of 10 samples at each corner rose to 73.2 dB
   (ss_cold). The slower ibn line lengthens the start-up to 4.2 us at
   ss_cold, inside the 10 us row but beyond the 3 us aim.

1.14  Loop bench gave garbage at ss_hot
   Breaking both loops with 10 MH and 100 F gave a differential loop gain that
   jumped about above 10 kHz at ss_hot, vcm 1.1 V, and a phase margin of
   -183 degrees. Smaller L and C did the same. The loops are now broken by a
   series voltage source at each sense input, which is a gate, and the result
   agrees with the block bench of the conveyor within 2 degrees.

1.15  Comparator latch undefined at power-up
   The operating point that the startup bench takes as its reference found
   the comparator's SR latch at mid-rail, drawing 85 uA of shoot-through, so
   the circuit read as 20% short of its operating point. Source stepping with
   a nodeset resolved it at tt, but at ss_hot both Newton and source stepping
   failed and the transient operating point ran for over 18 minutes. The
   latch had no defined state while idle. A third NOR input on latch_q, driven
   by the inverted enable, now clears the latch whenever cmp_en is low, so
   cmp_out powers up and idles low and the operating point is unique.

1.16  Copy gates of unequal finger width
   Changing nf so that a copy's finger width differed from its diode's moved
   the copied current by about 10%. Every copy keeps the finger width of its
   reference.

1.17  Common-mode oscillation of the first conveyor
   With C1 returned to the fold mirror's cascode node, the first conveyor
   oscillated rail to rail near 1 MHz. The mirror's signal current fed
   forward through C1 into the floating X node. C1 now returns through a
   common-gate buffer (M24, M25) that carries no signal current.

1.18  Flat common-mode loop gain with a weak buffer
   With a 2.5 uA buffer the common-mode loop gain stayed flat at
   gm_pair/gm_buffer above the compensation zero and never crossed 0 dB.
   The buffer's gm must exceed the pair's, so it runs at 1.4 times the pair
   gm.

1.19  X coupled into the bias lines
   In common mode X coupled into the weak-diode cascode lines (about
   200 kOhm) and from there into the buffer gate. The bias lines ncasc,
   pcasc, pfold and class_ab carry 1.5 pF MIM decoupling, each returned to
   the rail that its diode pulls toward.

1.20  Slow start-up of the first conveyor
   The first conveyor took 4.3 us to start: ibp mirror gates at L 6 added
   about 44 pF on a 5 uA line, and the decoupling went to the wrong rail. The
   ibp mirrors are at L 4 and the decoupling was moved, which gave 1.6 to
   2.3 us on the block. The L 6 ibn line of 1.13 later brought the whole
   amplifier back to 3.8 to 4.2 us.

1.21  Cascode bias that did not track the corners
   A weak-diode pcasc worked at ff_cold and failed at ss_hot. pcasc and pfold
   now come from self-cascode generators (a diode over a triode device,
   MB4 with MB10 and MB12 with MB13).

1.22  Wider input pair at L 1
   A wider pair at L 1 put 300 fF on X and cut the common-mode margin at
   ff_cold to 32 to 38 degrees. The pair is 80/0.5 at the same 40 um2.

1.23  Larger copies for matching
   Copies of 170 um2 (PMOS) and 70 um2 (NMOS) cut the differential bandwidth
   by 22% and left 46 degrees of common-mode margin at ff_cold, so they were
   not taken. The copies stay near 109 and 50 um2. The pull-up copies went
   to 71 um2 later, for bandwidth at ff_hot_low (note 1.37).

1.24  Translinear stack out of room at ss_cold
   Once the copies were shortened, the class-AB stack rose and left MB7 only
   24 mV at ss_cold. MB8 and M21 are now 1.8 wide, which gave 60 mV and cost
   some differential loop gain (692 to 657 at ss_hot).

1.25  Start-up reference taken at zero supply
   The first startup bench took its reference operating point with the
   supply source at its value at time zero, which was 0 V, and read a
   negative current. The source now sits at vdd for the operating point and
   is altered to the ramp before the transient.

1.26  Z mirror loops with Z capacitors alone
   The first Z mirrors (48/4 pairs, 32/1 followers, 160/2 cascodes)
   with 2 pF from each Z to vss had 17.5 degrees of margin at ff_cold with
   +40 mV and 24.8 degrees at ss_hot (z_mirror bench, schematic). The 5 uA
   level shift drives about 2.3 pF of matched gates, a second pole near
   7 MHz, while the pair crosses near 45 MHz over the Z capacitance. Larger
   Z capacitors helped little (8 pF gave 37.8 degrees). A 5 pF MIM capacitor
   from each sense input to the matched gates (CLP, CLN) now leads the
   level shift.

1.27  Light-side margin lost to the Z mirror cascodes
   With the phase-lead capacitor and the 160/2 cascodes, the lightly loaded side
   (about 7 uA at ff_cold) kept only 38.8 degrees. The cascode's 1.8 pF at
   0.2 mS put a pole near 16 MHz. The cascodes are now 80/1, which with 5 pF
   gives at least 58.1 degrees over the 24 runs of the z_mirror_pm row
   (schematic).

1.28  Z mirror margin misread by voltage injection
   Once the phase-lead capacitor loads the sense input, it is no longer a bare
   gate, and a single voltage injection read 117.8 degrees where the loop
   had 72.0. The z_mirror bench now combines a voltage and a current injection
   at the break (double injection), which holds whatever the loading.

1.29  Z too high with a standard-threshold pair
   A 24/4 nfet_01v8 pair would have put Z near 1.43 V at ss_cold at the
   largest current, and an lvt 48/4 pair with a 32/1 follower still reached
   1.274 V, where the conveyor's Z copy loses 0.7%. The pair is now lvt
   64/4 and the follower 64/1, which gives 1.217 V (operating points at
   ss_cold, vcm 1.1 V, +40 mV, full trim on Z+). The lvt pair matches
   worse, sigma 0.35 to 0.44% against about 0.24% for the standard pair,
   inside the subtractor's 0.5% of the gain budget.

1.30  Gain resistors extracted as generic poly
   The first LVS of gain_res found res_generic_po where the schematic has
   res_high_po. Magic dropped the resistors' implant layer from every GDS
   output after the first one of its session, and an in-script DRC run
   counts as one. Every layout script now writes its GDS before any DRC.

1.31  RX current probe voided
   The copy-gain bench first read the RX current as
   @b.xres.xr1.brhrpoly_5p73[i], which exists with the kit's .lib but not
   with the combined models that the sign-off loads. The next name,
   @r.xres.xr1.x0.rbody[i], held in the fdccii configuration but voided all
   six runs of make crossings, where gain_res is extracted and its devices
   are renumbered. The two RX units now sit in the deck itself, so the probe
   @r.xrx1.x0.rbody[i] keeps its name, and a renamed device still voids the
   run.

1.32  Generated units refused as overlapping subcells
   The first fdccii drawing placed every generated unit as a subcell, with
   neighbouring units sharing a ring stripe. Magic reported 2012 errors of
   layers that may not partially overlap between subcells. The drawing is
   now flattened into the cell before the GDS is written.

1.33  Gate straps notched on PMOS
   The kit's generator puts the gate contact pads 0.205 um above the
   diffusion on PMOS and 0.16 um on NMOS. A gate strap drawn at the NMOS
   offset left 45 nm notches on every PMOS unit (met1.2). The strap now
   follows the pad offset of its well. In the same first pass, via2 boxes of
   0.26 um were under Magic's 0.28 um minimum, and 0.30 um risers left
   metal3 0.02 um round via2, so risers are 0.33 um wide at a 0.64 um pitch.

1.34  Capacitor riser too close to the top plate
   A metal3 riser from a MIM top plate started 0.85 um above the top plate,
   against the 1.34 um that capm.11 asks of unrelated metal3. The top plate
   now leaves on metal4 and drops to its riser 1.6 um above the plate.

1.35  A planted bias fault that broke the model
   The first choice of the circuit fault that must move a figure of the
   model doubled the conveyor's bias copy (MP2). It raised the power to
   2.39 mW, but it also stopped the model bench, which found no -3 dB point,
   so no model figure moved. The fault planted now is
   a decimal slip on the trim DAC's bias sink (MN6, 20.4 um for 2.04 um).
   It took the power to 0.838 mW and the model's LSB from 0.588 to 6.35 mV
   at tt, with the model bench and its gain agreement unchanged
   (signoff sim at tt on a patched copy, extracted fdccii and gain_res).

1.36  Copy gain judged at the old Z level
   The copy-gain bench first held Z at 0.9 V, the level of the cascode
   mirrors that the Z mirrors replaced, while Z now rests at 1.04 to
   1.15 V. The bench now holds Z at 1.05 V. The worst copy error of its row
   moved from 0.770% to 0.743% (10 samples at ss_cold), and with Z at 1.22 V,
   the full-scale level at ss_cold, it was 0.663%.

1.37  Bandwidth set by the bias cell's mismatch
   With the fifth corner, ff_hot_low, bw_3db read 2.015 MHz for sample 1 at
   vcm 0.7 V, and mismatch spread the 20 values at that corner from 2.015 to
   2.589 MHz, around a nominal 2.30 MHz. Setting back the mismatch of one
   group of devices at a time in sample 1 moved the bandwidth to 2.271 MHz
   for the bias cell and by 0.03 MHz or less for every other group, the
   class-AB loop included. The bias cell's 4/2 and 8/2 mirror units set
   ibn_fd, which fell by 6.7% in that sample, and with it the conveyor's
   tails and the pair gm. The units are now 12/6 and 24/6, nine times the
   area at the same W/L, which cuts that spread about three times. Alone
   they gave 2.199 MHz worst, so the nominal crossing was raised as well.
   At ff_hot_low the low RX leaves the X stage little gain, and the gates of
   M12 and M13 were 1.10 pF of the 1.30 pF on the drive node. The pull-up
   and its copy went from 31.2/3.5 to 20.4/3.5 and the sense device M20 with
   them, which raised the nominal bandwidth there from 2.30 to 2.52 MHz and
   the worst with mismatch to 2.401 MHz (commit cb694fa, 10 samples at each
   corner and vcm). Wider compensation caps reached the same bandwidth but
   took the differential margin at ss_cold to 48 to 51 degrees, and are
   recorded in doc/attempts. With the fold sources of note 1.39 and the C1
   and C10 of note 1.40 the worst is 2.49 MHz, at ff_hot_low, vcm 0.7 V,
   sample 10 (.ci/run on a clean clone of commit 8963e6c, extracted core).

1.38  Trim reference tail starved by a scaled copy
   Scaling the OTA tail MP5 of the trim reference with MP1, from 1.2/2 to
   3.6/6, dropped the tail from 1.19 to 0.885 uA at ss_cold. The narrow old
   device had carried 24% of MP1's current through the narrow-width effect,
   not the 15% of its W/L. MP5 is 5.2/6, which gives 1.18 uA.

1.39  CMRR set by the mismatch of the current sources
   Ten samples at each corner met cmrr_dc, but 30 samples at ss_cold on
   commit 406f5ae gave a common-mode gain of sigma 138 uV/V and a worst
   sample of 68.9 dB. The offset of each follower holds the mismatch current
   of its sources over the pair gm, and that gm moves over 0.7 to 1.1 V.
   The split is in note 8.2: the fold sources M4 and M5, the buffer return
   M26 and the fold mirror M10 and M11 set it, and the body effect of the
   pair does not. M4 and M5 are now lvt 242/8 and M26 standard Vt 143/6,
   each on its own diode line (psource, preturn), and M10 and M11 are 3/12.
   The sigma fell to 86 to 101 uV/V at the four corners of the row (note
   8.2). The L 8 sources lengthen the fold rows of the drawn conveyor, whose
   area grew from 71,477 to 116,938 um² (bounding box of the GDS, commits
   406f5ae and 8963e6c).

1.40  Loop margin lost to the new fold sources
   The L 8 fold sources and the L 12 mirror add capacitance on the fold
   nodes. With the bandwidth fix of note 1.37 merged, the differential
   margin at ss_cold, vcm 1.1 V, fell to 48.9 degrees (loop bench, C1 39 by
   39 um, C10 28 by 28 um). C1 is now 40 by 40 um (3.2 pF) and C10 27 by 27 um
   (1.5 pF): 50.7 degrees at ss_cold in differential mode and 53.5 degrees
   at ff_cold in common mode, the two lowest (loop bench on the schematic,
   commit 8963e6c). C10 of 26 um alone gave 50.3 degrees in common mode at
   ff_cold.

1.41  Power over its limit on mismatch samples
   The power row ran the nominal sample alone, 10 uW under 0.6 mW. With
   mismatch the supply current at tt moves by sigma 3.2 uA, a third of it
   through the I_B reference MPD, whose error all four I_B branches copy
   (the sources at Z+ and Z- and both sides of the turnaround). A code that
   steers units into Z+ adds about 2.2 uW a step through the turnaround. A
   first fix also halved the conveyor's psource and preturn diode lines with
   their fingers kept, which left MB16 and MB18 at 2.5 um fingers against
   the 5 um of MB15; the narrow-width effect starved the fold sources and
   the buffer return, and 2 of 16 schematic samples latched at 870 uA with
   both X pull-ups off. Copies keep their reference's finger width. I_B
   is now 16/3 of the 5 uA unit, 26.7 uA, at the finger width of MPD (note
   1.16), and the power_mismatch row holds 16 samples at tt, each at the
   code that its search leaves (doc/attempts/power_mismatch-1.rst and -2).

2  Crossings of the ranges
--------------------------

`make crossings` ran the whole amplifier's ac, whole, loop and z_mirror
benches and each block's own shortest bench (fdccii copy gain, subtractor
current gain, gain_res ratio, comparator offset), without mismatch, at six
points outside the corners of the specification. fdccii, subtractor and
gain_res were extracted. The run was made on the circuits of commit 19edb10,
and the copy-gain bench was run again on commit 8cbafcc after its RX probe
was mended (note 1.31). Every row was met at every
point. The table gives the worst figure at each point.

.. list-table::
   :header-rows: 1

   * - Point
     - gain_100k (V/V)
     - bw_3db (MHz)
     - Whole-circuit gain (V/V)
     - Offset after calibration (mV)
     - Follower margin (deg)
     - Z mirror margin (deg)
     - Subtractor gain error (%)
     - Comparator offset at out (mV)
   * - ss, 1.71 V, -20 C, passives high
     - 9.971
     - 4.63
     - 9.949
     - -0.29
     - 57.4
     - 66.3
     - -0.11
     - -0.05
   * - ff, 1.71 V, 105 C, passives low
     - 9.951
     - 2.30
     - 9.821
     - -0.18
     - 55.3
     - 68.5
     - +0.03
     - +0.05
   * - ff, 1.89 V, -20 C, passives high
     - 9.984
     - 4.45
     - 9.969
     - -0.29
     - 58.9
     - 66.2
     - -0.03
     - +0.05
   * - ss, 1.71 V, 105 C, passives low
     - 9.971
     - 2.59
     - 9.927
     - -0.23
     - 58.5
     - 57.6
     - -0.05
     - +0.05
   * - sf, 1.71 V, 105 C, passives high
     - 9.979
     - 3.25
     - 9.955
     - -0.34
     - 61.5
     - 66.5
     - -0.06
     - +0.05
   * - fs, 1.89 V, -20 C, passives low
     - 9.984
     - 3.56
     - 9.955
     - -0.19
     - 48.9
     - 57.0
     - +0.03
     - -0.05

The copy error of the conveyor stayed under 0.06% with Z held at 1.05 V
(note 1.36), and the gain_res ratio was exact
at every point, since neither has mismatch in this run. The
comparator offset is the centre of the search's last 0.1 mV bin. The
crossing of fs at 1.89 V and -20 C has the least follower margin, 48.9
degrees against the 45 of the row.

2.1  Follower gain lost when fast and hot at low supply
   On commit 1d40b86 the whole-circuit gain at ±40 mV was 9.48 at ff, 105 C
   and 1.71 V, and the small-signal gain 9.78. The follower passed only 0.95
   of the input difference to X. On the side whose pull-up was nearly off,
   the drive node rose to within 0.32 V of vdd, because the lvt pull-up
   threshold is low there. The fold cascode M7 and the buffer return cascode
   M27 then sat 0.11 V into triode, and the first stage lost its gain.
   Widening M7 does not help, since its margin is pfold - drive + Vth, and a
   lower pfold made it worse (9.00 and 9.45 in two trials). The pull-up M12
   and its copies are now 31.2/3.5 at the same area, which gives more Vsg at
   the floor current and holds drive lower, and a shorter MB13 raises pfold
   by about 45 mV. The gain there is now 9.83 to 9.87. The price is bandwidth:
   the worst of the corners fell from 4.15 to 2.97 MHz, and 2.30 MHz at this
   crossing. A pull-up of L 5.2 gave 9.92 but only 1.53 MHz there. The
   pull-up is now 20.4/3.5 (note 1.37), which holds drive lower again and
   gives 9.87 to 9.93 there with the bandwidth back above 2.4 MHz.

3  Departures from the plan
---------------------------

3.1  Z mirrors of the subtractor
   The specification names Wilson mirrors. Each Z node feeds a level-shifted
   cascode mirror instead. An lvt NMOS follower of 5 uA (MNPF, MNNF) shifts
   Z down onto the gates of the matched pair, and the input and output
   cascodes sit on one bias, so the pair runs at equal Vds. The loop is
   closed from Z through the follower and the input device back to Z. The
   output current flows through no device of that loop, so the mirror is
   not a Wilson, and the bench and row that hold its margin are named
   z_mirror and z_mirror_pm. A true Wilson puts its output device on the
   gate node of its pair, so out would need the pair's Vgs plus the output
   device's Vdsat. With -40 mV at the input, that is 0.64 to 0.68 V over
   the five corners (operating points on the schematic, 47 to 54 uA in the
   Z- mirror, commit 06938ab), against the 0.5 V low end of out.

   Three figures differ from the plan. Z sits at 1.04 to 1.15 V at rest and
   reaches 1.217 V at ss_cold with the largest current, against the plan's
   0.95 to 1.02 V. The conveyor's Z copy, not the trim DAC, is then the
   lowest ceiling, and it loses about 0.45% there. The pair's drain level
   falls to 0.245 V at ff_cold with 73 uA, below the planned 0.30 V, and
   still 0.10 V above its Vdsat. Each mirror needs a 5 pF phase-lead
   capacitor as well as the 2 pF at Z (note 1.26). The mirror sense inputs
   zsp and zsn are subtractor ports, tied to zp and zn at the top level like
   the conveyor's sp and sn, so the z_mirror bench can break both loops.
   With Z above about 1.1 V the trim DAC's unit cascodes run in triode, but
   the unit devices keep 0.27 V of room and the unit current moves by under
   0.5% up to Z = 1.40 V at ss_cold.

3.2  Bias pins of the subtractor
   The subtractor's ibp pin sits 0.35 V below its PMOS diode gate and its ibn
   pin 0.3 V above its NMOS diode, because resistor drops in those branches
   set the cascode gates. The bias block's 5 uA sink must therefore work down
   to 0.55 V (ss_cold) and its source up to 0.95 V, which its 12/6 and
   24/6 units do with 0.30 V to spare at ss_cold.

3.3  Layout of the drawn cells
   fdccii and subtractor are rows of units from the kit's generator, each
   unit some fingers of one device inside its own tap ring, with the rings
   of neighbours shared. Every terminal rises on metal3 to a metal4 track in
   the channel above its row, and nets of several channels meet on metal3
   spines left of the rows, so no two nets can cross on one layer. Matched
   pairs are interleaved ABBA along a row. The single-finger pairs (M8 and
   M9, M10 and M11, M22 and M23 of each conveyor side, and MB8 with the
   translinear followers M21) stand side by side only, because a single
   finger cannot be split. The drawing reads device sizes and nets from the
   xschem netlist, so LVS compares the drawing with the same schematic that
   the benches simulate.

4  Strap resistance of gain_res
-------------------------------

The extraction carries capacitance only and LVS does not compare resistor
bodies, so the metal in series with RX and RL is counted by layout/gain_res.tcl
and printed in its build log. The table gives the counts, with the sheet
resistances of the kit's Magic technology file (metal1 and metal2
0.125 ohm/sq, metal3 0.047 ohm/sq, via1 4.5 ohm and via2 3.41 ohm a cut).
Every strap is drawn at the full head width of 5.69 um.

.. list-table::
   :header-rows: 1

   * - Segment
     - Layer
     - Length (um)
     - Squares
     - Resistance (ohm)
   * - RX strap, unit 3 to unit 10
     - metal3
     - 43.47
     - 7.64
     - 0.359
   * - RX via stacks, each end
     - via1 and via2
     -
     -
     - 0.033
   * - RL straps between neighbours (seven)
     - metal1
     - 6.21
     - 1.09
     - 0.136 each
   * - RL hops over the RX units (two)
     - metal2
     - 12.42
     - 2.18
     - 0.273 each, 0.031 of via1

The RX path holds 0.425 ohm of metal, under the 1 ohm of the plan, which is
-0.021% of gain. The RL chain holds 1.563 ohm, +0.016%. A resistance
extraction of gain_res through the sign-off with parasitics "rc" did run.
It put each terminal at a corner of its head, so it lumps head and strap
together, and after the shared head terms are taken out it gives about
0.50 ohm for the RX strap and 0.37 ohm per hop, near the counts above. The
configurations stay capacitance-only.

5  Trim span
------------

The trim bench (benches/trim.sp) drives the whole amplifier at DC with the
trim pins through kit buffers, nulls each full-scale code at the input and
divides by 31 for the LSB. Every figure in this section comes from it, on the
schematic with fdccii, subtractor and gain_res extracted.

5.1  Span short of 19 mV
   On commit bfffa4d the span was 18.5 mV at tt and 15.7 mV at ff_cold,
   against the ±19 mV of the specification. The 0.6 uA units give only
   31.5 x 0.6 = 18.9 mV at the nominal RX, and a fixed unit current loses
   another 15% with RX low and cold. The DAC's bias diode is now three unit
   fingers in place of four, so each unit copies 0.8 uA from the same 2.4 uA
   and the DAC draws about 6 uA more. A unit current that tracks RX would have
   held the LSB at 0.6 mV, but it needs a resistor reference, and every bias
   comes from the bench 10 uA through plain mirrors into the fixed ports of
   trim_dac.

5.2  Span spread by the DAC's bias sink
   With the 0.8 uA units alone, four mismatch samples at ff_cold spread from
   19.52 to 21.58 mV (sigma 0.88 mV), 0.5 mV above the row. The bias cell's
   sink for the DAC, MN6 at 2.04/2 (4 um² at gm/Id 14.7), sets every unit
   together and carried most of that sigma. It is now 3.35/4 (13.4 um²),
   with W set for 2.4 uA at tt against the narrow-width shift. The same
   samples now spread from 20.93 to 22.38 mV (sigma 0.60 mV). The longer sink
   gives 2.47 uA at ff_cold and 2.31 uA at ss_hot, which helps both ends of
   the LSB row. The planted decimal slip on MN6 moved with it to 33.5 um for
   3.35 um, and on a patched copy it took the power at tt to 0.860 mW.

The table gives the LSB and span of each sign (trim5 low, then high)
without mismatch, before the change (commit bfffa4d) and after it (commit
2873a1f, whose DC figures the wire loads of commit 9f49d4f leave unchanged).

.. list-table::
   :header-rows: 1

   * - Corner
     - LSB before (mV)
     - Span before (mV)
     - LSB after (mV)
     - Span after (mV)
   * - tt
     - 0.588, 0.587
     - 18.52, 18.49
     - 0.803, 0.802
     - 25.28, 25.24
   * - ss_cold
     - 0.611, 0.611
     - 19.25, 19.25
     - 0.900, 0.900
     - 28.33, 28.33
   * - ss_hot
     - 0.697, 0.696
     - 21.94, 21.92
     - 0.915, 0.914
     - 28.81, 28.78
   * - ff_cold
     - 0.499, 0.498
     - 15.72, 15.68
     - 0.697, 0.695
     - 21.93, 21.87

Over four mismatch samples at each corner the least span after the change is
20.93 mV (ff_cold, sample 2) and the LSB lies between 0.665 mV (ff_cold) and
0.931 mV (ss_hot). The half unit gives 0.48 LSB at every corner, since two
units in series carry a little under half. At 0.93 mV the offset budget after
calibration grows from 0.99 to 1.15 mV, and the power at tt rose from
0.573 to 0.585 mW. The DAC's full-scale current at
ss_cold falls by 0.07% with Z held at 1.20 V and by 0.4% at 1.35 V, so the
larger units keep their room below Z.

5.3  Offset past the span
   The past-span bench (benches/whole_past_span.sp) plants 30 mV in series
   with the X+ sense input, after the input short, and runs the logic as in
   the whole bench. At tt the search ended at +31.5 for +30 mV and at -31.5
   for -30 mV, with done 11.50 us after reset release in both, and out held
   -46.8 and +47.7 mV from vref, which agrees with the 25.3 mV span.

5.4  Wire loads in trim_dac and comparator
   The inner nodes of both cells now carry estimated wire loads of 1 to 15 fF,
   at 0.1 fF per um of minimum metal1 over routes from a floorplan of each
   cell, with equal loads on the two sides of the comparator. The comparator
   offset at out over 10 samples at tt and ss_hot stayed within -1.22 and
   +0.54 mV.

5.5  LSB moved with RX
   With units fixed by the bias mirrors, the LSB read 0.665 mV at ff_cold and
   0.931 mV at ss_hot, far from the 0.6 mV of the specification, because the
   input-referred step is the unit current times RX. The bias cell's fixed
   sink MN6 is replaced by a V/R reference. Three matched res_high_po units
   divide vref by three, a PMOS-input OTA forces that level on RT (five
   res_high_po_1p41 units, 160 kOhm at tt) through an lvt NMOS follower, and
   the follower's drain is ibp_dac. Each unit is then a third of vref/(3 RT),
   0.62 uA at tt, and the LSB follows RX/RT. A scratch estimate of the
   reference current times one RX unit, with RT held at 160 kOhm, set the
   width of RT. Over ss_cold, ss_hot and ff_cold it moved by 3.3% for 0p35
   units, 1.5% for 0p69, 0.7% for 1p41 and 0.4% for 5p73, because the kit's
   poly width shift moves narrow units more than RX. 1p41 is a quarter of the
   area of 2p85 for 0.4% more drift. The trim bench on commit 2025738, with
   four mismatch samples at each corner, reads an LSB of 0.618 to 0.633 mV
   and a span of 19.45 mV or more.

5.6  Follower without headroom at vref/2
   The first reference forced vref/2 on RT. The DAC diode's Vsg is about
   1.28 V at ss_cold with vdd at 1.62 V, so ibp_dac sits only 0.43 V above
   vss, the follower had no drain-source voltage left and the loop saturated
   with RT at 0.431 V. At vref/3 the follower keeps 0.13 V against a Vdsat
   of 0.06 V.

5.7  Systematic offset of an lvt input pair
   An lvt PMOS input pair left the OTA's output-side device close to triode,
   with 0.16 V between the tail and the follower's gate, and gave about 6 mV
   (2%) of systematic offset on RT. Standard-Vt inputs (32/2, 64 um2 for a
   sigma near 0.7 mV) remove it, and the lvt follower keeps its gate below
   the tail.

5.8  Reference loop and its start
   The reference loop is broken at the OTA's sense gate, which is a port of
   the bias cell (dac_sense, joined to dac_force at every instance) because a
   plain deck cannot break a loop inside a leaf. With 0.5 pF on the
   follower's gate the phase margin is 63.6 to 72.7 deg over the corners and
   the reference settles 0.34 to 0.63 us after a supply ramp (dacref bench,
   commit d4f85fd). The first dacref deck read the ramp's supply after the AC
   plot and so saw an empty vector, which held the supply at zero; it now
   saves the supply and reads it from the operating point. The startup
   bench's 10% window on the supply current would pass with the reference
   off, because the DAC draws only about 7% of the current, so the reference
   has its own start row.

5.9  Decimal slip on the new reference
   The planted decimal slip moved from MN6 to the RT units, drawn at L 13.753
   where 137.53 um was meant. It does not give ten times the current. The
   follower runs out of headroom, RT sits at 0.23 V and ibp_dac carries
   13 uA, about seven times its value, and the power at tt reads 0.794 mW
   (whole bench on a patched copy of commit 9a1ccee). The model bench at tt
   on a patched copy of commit 8182bb0 read an LSB of 4.45 mV against
   0.625 mV, so the slip moves a figure of the model as well.

6  Calibration logic
------------------------------

6.1  Switch overlap open to flop delays on an abort
   rst_n asserted during a calibration cleared zero and set conn (then the
   inverse of the isolated flop) from the same asynchronous reset, so the
   series switches could close before the shunt opened by the difference of
   two reset-to-output delays. conn is now taken as neither isolated nor
   zero. The abort test asserts rst_n in each of 12 states at five clock
   phases, on the RTL and on a yosys netlist of kit cells with SDF delays
   in which the zero flop leaves reset 2.00 ns after the synchronised reset
   and the isolated flop 0.75 ns after it. On the old RTL it counted 34
   overlaps on the gate netlist, the longest 1.06 ns, and none at zero delay.
   On the new RTL it counts none on either.
   The planted fault conn_from_flop, which takes conn from the isolated flop
   alone again, is caught by logic_abort_overlap.

6.2  Switch overlap in the analog drivers
   The break-before-make of note 6.1 held in the RTL and the gate netlist
   only. An abort raises conn and drops zero on the same edge, and behind
   the kit buffers the two switch gates of input_switch were above half the
   supply together for 28.8 ps at tt and 40.4 ps at ss_cold (NMOS gates
   alone). Counting the PMOS halves, whose gates sat one inverter behind,
   the abort bench read an overlap of 99.5 ps at tt and 119.3 ps at
   ss_cold on the old cell. The switch drivers now hold the order
   themselves. The PMOS gate of each switch is a NAND of its request and a
   permit, its NMOS gate is the inverse, and the permit given to the other
   switch is one more inverter, so it rises only after both halves have
   turned off. The abort bench (benches/abort.sp) asserts rst_n in the bit 2
   cycle of the search on the whole circuit and takes the order from the
   interpolated crossings of the four gates. It reads a gap of 113.7 ps at
   tt and 149.7 ps at ss_cold, and the row abort_overlap holds the overlap
   at zero. The two gates never latch each other, because the logic never
   raises conn and zero together.

6.3  Crossing times rounded to 10 ps
   The first abort bench read gaps of exactly 120 and 150 ps. A measured time
   in a control section keeps seven digits, which is 10 ps at 15 us. Every
   crossing is now a delay from its own rst_n edge (trig and targ), which
   gives 113.65 ps at tt.

7  Model fed by measured mismatch
---------------------------------

Figures in this section come from the model bench and `make yield` on commit
2b27ee9, whose block runs simulate the extracted fdccii, subtractor and
gain_res and the schematics of the other leaves, unless a note names another
source.

7.1  Block benches that no designer could run
   The block benches of the model were deck strings inside model/blocks.py,
   so they could be neither read nor run as decks. They are now plain decks
   in benches/blocks, each a bench of its own that prints its main figures,
   and the model bench runs the same files behind the corner's header and
   cell netlist. The follower and DAC decks keep a default Z level on a
   .param line, which the model bench rewrites as text, because a second
   .param line is not a safe override in ngspice.

7.2  Yield from typed-in spreads
   The calibration yield drew every random term from sigma constants of the
   plan (raw offset 3 mV, copy and subtractor 0.5%, RL/RX 0.2%, comparator
   1 mV at out, DAC unit 1%), so it could not show a mismatch problem of the
   transistors. The model bench now measures each spread on 30 copies at its
   own corner, and the yield draws from those. Charge injection and settling
   stay bounded budget terms, since they are not mismatch.

7.3  Thirty copies in one run
   The first mismatch decks held 30 copies of a block in one ngspice run. The
   30 conveyors had no operating point after 10 minutes of dynamic gmin
   stepping, and the comparator deck reached 6 of its 11 transients in 600 s.
   Timed with `rusage`, subcircuit and parameter expansion took 2.5 s for 3
   conveyors, 10.7 s for 10 and 104 s for 30, so one run of many copies saves
   nothing over several short runs. Sparse 1.3 also spent 13.3 s of matrix
   load on 6 Newton iterations at 10 copies, where KLU took 0.17 s in all.
   Each mismatch deck now holds 3 copies and runs ten times with its own
   seed, with KLU. The conveyor copies start from .nodeset lines taken from
   the nominal conveyor's operating point, which cut 3 copies from 18.7 s to
   about 3 s. That deck keeps Sparse 1.3, because KLU cannot add the matrix
   element of a nodeset and the run then aborts.

7.4  Comparator bisection too slow
   With the 1 ns print step as the largest time step, 11 transients of 3
   comparators took 56 s. Letting the step reach 10 ns outside the fine
   windows at the strobes gave the same three trip points at tt (-0.049,
   0.146 and -0.244 mV at out) in 16 s. The search now spans ±12.8 mV at out
   in 8 steps of the same 0.1 mV resolution, and a copy left without a trip
   point fails the bench.

7.5  DAC full scale spread as one
   Every DAC weight measured a spread near 3.2% at tt, weight 16 as much as
   weight 1, with a correlation of 0.93 between the two. The DAC's own bias
   (the bias cell's ibp_dac sink and the DAC's diode) scales all units
   together, a term the plan did not have. Taken as shares of the full
   scale, the weights spread by 1.1% (weight 1) down to 0.20% (weight 16),
   close to the plan's 1%/√w.
   The model now draws one full-scale factor for each sample and an own
   share error for each weight. A heavier DAC widens its LSB, so the
   residual stays within half of its own LSB.

7.6  Measured spreads
   The table gives the sigma of 30 copies at each corner against the plan,
   from `make yield` on commit 8a54dc0, after the DAC's V/R reference of
   section 5.5.

   .. list-table::
      :header-rows: 1

      * - Spread
        - Plan
        - tt
        - ss_cold
        - ss_hot
        - ff_cold
      * - X-to-Z copy, Z+ side (%)
        - 0.5
        - 0.293
        - 0.370
        - 0.271
        - 0.301
      * - X-to-Z copy, Z- side (%)
        - 0.5
        - 0.232
        - 0.291
        - 0.214
        - 0.240
      * - subtractor, Z+ to out (%)
        - 0.5
        - 0.700
        - 0.837
        - 0.623
        - 0.759
      * - subtractor, Z- to out (%)
        - 0.5
        - 0.368
        - 0.425
        - 0.317
        - 0.416
      * - RL/RX (%)
        - 0.2
        - 0.177
        - 0.177
        - 0.174
        - 0.179
      * - raw offset, input-referred (mV)
        - 3
        - 2.258
        - 2.312
        - 2.306
        - 2.227
      * - comparator trip point at out (mV)
        - 1
        - 0.674
        - 0.622
        - 0.694
        - 0.695
      * - DAC full scale (%)
        - none
        - 0.850
        - 0.926
        - 0.812
        - 0.859
      * - DAC weight 1, share (%)
        - 1
        - 1.008
        - 1.146
        - 0.943
        - 1.033
      * - DAC weight 16, share (%)
        - 0.25
        - 0.185
        - 0.210
        - 0.173
        - 0.190
      * - DAC half unit, share (%)
        - 1
        - 0.802
        - 0.914
        - 0.741
        - 0.832

   The Z+ path of the subtractor, which also passes the turnaround, spreads
   more than the plan's 0.5% at every corner. The gain sigma of the model is
   still 0.43 to 0.55%, and every sample is within 3%. The DAC's common
   full-scale spread fell from 2.8 to 3.6% on commit 2b27ee9, when the
   bias cell's MN6 sank the DAC's current, to 0.81 to 0.93% with the V/R
   reference. The raw offset reads 2.23 to 2.31 mV, below the plan's 3 mV.

7.7  Raw offset of the model against the whole circuit
   The 32 whole-circuit rows of the run of 8a54dc0 printed +0.29 to
   +1.02 mV, and 8 samples at tt gave a sigma of 0.91 mV, against the
   model's 2.26 mV. The 32 rows hold only four draws, since every corner and
   vcm repeats samples 1 to 4. The table gives the input-referred sigma at
   tt, vcm 0.7 V, with its 95% interval, all on the extracted core.

   .. list-table::
      :header-rows: 1

      * - Source
        - Commit
        - Samples
        - Sigma (mV)
        - 95% interval (mV)
      * - whole bench, offset_before
        - 30f60ce
        - 16
        - 2.19
        - 1.62 to 3.39
      * - whole circuit at DC, zero state
        - 30f60ce
        - 60
        - 2.04
        - 1.73 to 2.49
      * - model, mismatch copies
        - 45b08a2
        - 30
        - 2.26
        - 1.80 to 3.04
      * - model decks, seeds of 40 runs
        - 30f60ce
        - 120
        - 1.93
        - 1.71 to 2.21
      * - whole circuit at DC, zero state
        - 8a54dc0
        - 60
        - 1.67
        - 1.41 to 2.04

   The whole bench ran as `signoff sim signoff/tinyshunt.toml whole --corner
   tt --samples 16 --at vcm=0.7`. A DC deck in the netlist order of whole.sp
   draws the same values as the whole bench, and its offsets match
   offset_before within 0.04 mV. The model's offset equation, fed the
   follower, subtractor and DAC currents taken inside that same circuit,
   gives its offset within 0.01 mV rms over 60 samples. So the model is
   right, and the 0.91 mV was a low draw: the DC deck repeats those 8 values
   on 8a54dc0, and 60 samples there give 1.67 mV. Since 26a2f4b the input
   switch holds 22 devices ahead of the conveyor, so every sample number
   draws other values. The model bench now prints the 95% interval of the
   raw offset sigma beside it, so that a single 30-copy figure is not read
   as exact.

7.8  Z admittances read with the wrong sign
   The admittances of the conveyor's and the DAC's Z ports were read as the
   current of the holding source, which ngspice counts from its plus node
   through the source, so they came out negative. A DC step of 10 mV on the
   follower deck gives +30 nS. They are now read as the current that the
   source drives into the node. The model's gain moved from 0.0154% to
   0.0004% of the transistors at tt (model bench, commit 45b08a2), and the
   raw offset sigma did not change.

8  Margins over the range
-------------------------

8.1  Operating points at ss_cold and ff_hot_low
   The conveyor's devices of side p at vcm 0.7 V, before the bandwidth and
   CMRR changes (commit 406f5ae) and after them (commit 8963e6c), each as
   before / after. The figures are ngspice operating points of the cmrr
   bench's nominal schematic deck, without mismatch; Vds is read as a
   magnitude. At ss_cold:

   .. list-table::
      :header-rows: 1

      * - Device
        - Id (uA)
        - gm/Id (1/V)
        - Vds (V)
        - Vdsat (V)
      * - M1
        - 6.70 / 6.36
        - 28.5 / 28.7
        - 1.339 / 1.364
        - 0.039 / 0.038
      * - M3
        - 13.13 / 13.27
        - 24.9 / 24.8
        - 0.190 / 0.188
        - 0.050 / 0.051
      * - M4
        - 8.65 / 9.41
        - 15.2 / 14.4
        - 0.181 / 0.158
        - 0.089 / 0.095
      * - M7
        - 2.19 / 2.54
        - 15.7 / 15.2
        - 0.677 / 0.733
        - 0.091 / 0.097
      * - M10
        - 1.95 / 3.05
        - 11.8 / 6.6
        - 0.386 / 0.369
        - 0.142 / 0.243
      * - M12
        - 12.61 / 12.33
        - 9.0 / 7.6
        - 0.354 / 0.357
        - 0.183 / 0.218
      * - M20
        - 3.23 / 3.28
        - 9.0 / 7.4
        - 0.977 / 0.976
        - 0.183 / 0.221
      * - M24
        - 10.95 / 11.06
        - 24.4 / 24.3
        - 0.444 / 0.397
        - 0.056 / 0.056
      * - M25
        - 10.95 / 11.06
        - 24.8 / 24.7
        - 0.414 / 0.412
        - 0.050 / 0.051
      * - M26
        - 10.70 / 11.57
        - 15.3 / 14.8
        - 0.194 / 0.192
        - 0.089 / 0.105
      * - M27
        - 10.70 / 11.57
        - 17.1 / 16.8
        - 0.657 / 0.709
        - 0.078 / 0.081

   At ff_hot_low:

   .. list-table::
      :header-rows: 1

      * - Device
        - Id (uA)
        - gm/Id (1/V)
        - Vds (V)
        - Vdsat (V)
      * - M1
        - 6.99 / 6.68
        - 20.6 / 20.7
        - 1.152 / 1.177
        - 0.059 / 0.058
      * - M3
        - 13.87 / 13.89
        - 18.0 / 18.0
        - 0.318 / 0.316
        - 0.075 / 0.075
      * - M4
        - 9.16 / 9.65
        - 11.1 / 10.3
        - 0.240 / 0.217
        - 0.135 / 0.147
      * - M7
        - 2.26 / 2.47
        - 11.5 / 11.3
        - 0.302 / 0.377
        - 0.140 / 0.144
      * - M10
        - 2.17 / 2.97
        - 8.8 / 5.0
        - 0.452 / 0.434
        - 0.214 / 0.342
      * - M12
        - 13.34 / 13.12
        - 6.3 / 5.4
        - 0.463 / 0.464
        - 0.275 / 0.326
      * - M20
        - 3.42 / 3.35
        - 6.3 / 5.3
        - 1.070 / 1.072
        - 0.275 / 0.329
      * - M24
        - 11.43 / 11.44
        - 18.5 / 18.5
        - 0.694 / 0.629
        - 0.081 / 0.081
      * - M25
        - 11.43 / 11.44
        - 17.9 / 17.9
        - 0.480 / 0.474
        - 0.075 / 0.075
      * - M26
        - 11.33 / 11.93
        - 11.2 / 11.1
        - 0.259 / 0.257
        - 0.135 / 0.134
      * - M27
        - 11.33 / 11.93
        - 12.7 / 12.6
        - 0.277 / 0.349
        - 0.121 / 0.123

   The tightest device is the fold source M4, 63 mV above Vdsat at ss_cold
   and 70 mV at ff_hot_low, and it was the tightest before as well, at 92 and 105 mV. M10 and M11 run at
   gm/Id 5.0 to 6.6 for a low mismatch current. The narrower pull-up M12
   runs at a higher Vdsat with its drive node lower, and the fold cascode M7
   has 75 mV more Vds at ff_hot_low.

8.2  CMRR at three sigma
   The cmrr bench prints cm_gain_uv, the signed common-mode slope of out at
   the worst 25 mV step over 0.7 to 1.1 V, over the differential gain, in
   uV/V; 70 dB is 316 uV/V. Thirty samples at each corner of the row
   (`signoff sim signoff/tinyshunt.toml cmrr --corner C --samples 30`,
   extracted core, commit 0503a8f) gave the table below, within 0.2 uV/V
   of commit 8963e6c in every mean and sigma:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Mean (uV/V)
        - Sigma (uV/V)
        - 95% interval of sigma
        - Worst sample (dB)
        - Mean ± 3 sigma (dB)
      * - tt
        - +15.1
        - 86.3
        - 68.7 to 116.0
        - 72.4
        - 71.2
      * - ss_cold
        - +12.1
        - 101.1
        - 80.5 to 135.9
        - 71.6
        - 70.0
      * - ss_hot
        - +17.7
        - 87.4
        - 69.6 to 117.5
        - 72.8
        - 71.1
      * - ff_cold
        - +15.5
        - 89.3
        - 71.1 to 120.1
        - 72.6
        - 70.9

   The means, +12 to +18 uV/V, lie about one standard error (16 to 19
   uV/V) from zero, and the four corners share their draws. The worst corner is ss_cold, and its estimate of the common-mode gain at 3
   sigma about the mean is 316 uV/V, which is 70.0 dB, with no margin. The
   per-device split of attempt 4 (doc/attempts/cmrr_dc-4.rst) gives a
   sigma of 86.0 uV/V there, a linear estimate without sampling error,
   which puts 3 sigma at 71.4 dB. The same 30 draws on commit eac5365,
   before the change, gave sigma 149.2 uV/V at ss_cold and 125.7 at tt, so
   the estimate rose from 66.8 to 70.0 dB at ss_cold and from 68.4 to 71.2
   dB at tt.

   The split at ss_cold on commit 8963e6c, in uV/V at the worst step:

   .. list-table::
      :header-rows: 1

      * - Group
        - Devices
        - Share (uV/V)
      * - fold sources
        - M4, M5
        - 55.0
      * - buffer return
        - M26
        - 43.7
      * - fold mirror
        - M10, M11
        - 35.4
      * - buffer sink
        - M25
        - 29.2
      * - fold cascodes
        - M6, M7
        - 17.7
      * - mirror cascodes
        - M8, M9
        - 4.4
      * - X stage
        - M12 to M23
        - 3.1
      * - input pairs
        - M1, M2
        - 3.0
      * - tails
        - M3
        - 2.0

   Every share is a mismatch current divided by a pair gm that moves with
   the common mode, so the lever that remains is that gm. An isolated
   p-well for each pair with its body on the tail cuts the split to 54.1
   uV/V (attempt 5), about 75 dB at 3 sigma, and needs deep n-well in the
   drawn core.
   A smaller lever, not tried: at tt M26 returns 0.7 uA more than M25
   sinks, on both sides alike, so each pair splits its 13.9 uA as 6.6 and
   7.3 uA and the fold mirror carries 3.1 uA, where matched buffer currents
   would leave 2.8 uA; the mirror's share grows with its current.

8.3  Run time of the benches
   CI took 47 min 16 s on commit 6d7d196, and the whole bench was 63% of the
   summed run time. Each bench that changed was run before and after its
   change on the same circuit (commit 406f5ae), with the same samples, as
   `signoff sim` at one or two corners. The table gives the CPU time of
   each command, under other load, and the figures at tt.

   .. list-table::
      :header-rows: 1

      * - Bench
        - Change
        - CPU s before / after
        - Figures at tt, before and after
      * - ac
        - KLU
        - 73 / 56 (tt, ff_hot_low, 2 samples)
        - gain_100k 9.9472 to 9.9803, bw 3.2309 to 3.5997 MHz at vcm 0.7 V;
          the same
      * - psrr
        - KLU
        - 73 / 50 (tt, ff_hot_low, 2 samples)
        - psrr_1m 53.283 to 53.794 dB at vcm 0.7 V; the same
      * - trim
        - KLU
        - 266 / 143 (tt, ss_cold, 2 samples)
        - lsb_pos 0.62449 to 0.62657 mV; every figure the same
      * - comparator
        - KLU; the step may grow to 10 ns outside the strobe windows
        - 93 / 24 (tt, ff_cold, 2 samples)
        - offset -0.244 to 0.830 mV; the same
      * - loop
        - KLU
        - 65 / 42 (tt, ss_hot)
        - pm_dm 63.809 degrees at vcm 0.7 V; the same
      * - startup
        - KLU
        - 94 / 49 (tt, ss_cold)
        - settle 4.3744 us; the same
      * - z_mirror
        - KLU
        - 158 / 129 (ff_cold)
        - pm 58.244 degrees at vcm 0.7 V, -40 mV; the same
      * - cmrr
        - KLU
        - 63 / 53 a run (tt, commit 8963e6c, 10 and 30 samples)
        - samples 1 to 10: cmrr_db within 0.0004 dB and cm_gain_uv within
          0.0013 uV/V of each other
      * - whole, whole_past_span
        - KLU with Gear; the step may grow to 20 ns outside the six strobe
          windows
        - about 270 / 81 s a run under the 8-way load of CI (median of the
          41 runs, CI runs of commits 6d7d196 and fe69c5e)
        - vcm 0.7 V, nominal and 2 samples: offset_cal -0.2563 and +0.0800
          mV, power 0.5763 mW, function_tt 9.9594, the same; cal_time 11.501
          and 11.5014 us, offset_raw 0.67052 and 0.67049 mV

   A Gear step of 20 ns in the startup bench moved settle_us from 4.374 to
   4.408 us at tt, so that bench keeps its 5 ns step ceiling. The noise bench
   keeps Sparse, since .noise is not run on KLU here. The model's thirty-copy
   deck keeps Sparse 1.3 (note 7.3).
