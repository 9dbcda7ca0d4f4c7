..
   ============================================================================
   bw_3db-2.rst    second attempt, compensation at ff_hot_low
   ============================================================================

bw_3db, attempt 2
=================

With the fifth corner, ff_hot_low (ff, 1.71 V, 105 C, passives low), the
worst bandwidth was 2.015 MHz at vcm 0.7 V, sample 1, against the 2 MHz of
the row and the 2.3 MHz that the design aims at with mismatch (run of
commit 406f5ae, extracted core, 10 samples at each corner and vcm). The
nominal circuit gave 2.30 MHz there.

The attempt narrowed the difference between C1 (from the cell's own X) and
C10 (from the other X), which sets the differential compensation. A scratch
copy of the extraction of 406f5ae, with the MIM sizes edited, gave the
nominal bandwidth at ff_hot_low and vcm 0.7 V below.

.. list-table::
   :header-rows: 1

   * - C1, C10 (um)
     - Bandwidth (MHz)
     - Differential margin at ss_cold, vcm 1.1 V (deg)
   * - 39, 28 (as built)
     - 2.302
     - 57.4
   * - 36, 32
     - 2.533
     - 50.1
   * - 34, 34
     - 2.674
     - 45.4
   * - 39, 35
     - 2.538
     - 49.6

With the larger bias units of attempt 3 in place, C10 of 33, 34 and 35 um
gave 2.380, 2.392 and 2.443 MHz worst with mismatch, and loop_pm fell to
50.8, 49.5 and 48.2 degrees at ss_cold, vcm 1.1 V (`signoff sim
signoff/tinyshunt.toml ac --corner ff_hot_low` and `loop --corner
ss_cold,ff_cold --at vcm=0.7,1.1`). The bandwidth was bought with the
differential margin, which had 8 degrees over the row and kept only 3, so
the change was not kept.
