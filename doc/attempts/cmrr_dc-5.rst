..
   ============================================================================
   cmrr_dc-5.rst    fifth attempt at the CMRR row, the pair's gm, not kept
   ============================================================================

cmrr_dc, attempt 5
==================

After attempt 4 the common-mode gain still rests on the pair gm, which
rises 5% from vcm 0.7 to 1.1 V at ss_cold: the tail runs at 0.188 V of Vds
at the low end, where its output conductance is 2.09 uS at 13.3 uA, and
the body effect moves the pair's gm/Id. The split of attempt 4 (.sens on
the nominal schematic deck of the cmrr bench at ss_cold, commit 8963e6c,
86.0 uV/V at the worst step) was run on two copies of the netlist:

- Tail M3 at 672/12 in place of 336/6, the same W/L: 69.2 uV/V. Its
  output conductance barely changed (2.25 uS at 15.1 uA), and the tail
  current rose 13% because its L no longer matches the ibn diode, so most
  of the gain came from a larger pair gm.
- The body of each input pair tied to its tail: 54.1 uV/V. The tail gains
  32 mV of Vds and the pair's gm/Id stops moving with the source.

Neither was run with mismatch samples, and neither was kept. The body tie
needs an isolated p-well for each pair, on deep n-well, which the drawn
core does not have; it is the step to take when the conveyor is drawn
again. The longer tail doubles the area of M3 and moves the tail current
away from its mirror ratio.
