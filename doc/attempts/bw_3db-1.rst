..
   ============================================================================
   bw_3db-1.rst    first attempt at the bandwidth row
   ============================================================================

bw_3db, attempt 1
=================

The first cut of fdccii gave a worst bandwidth of 0.92 MHz at ss_hot, vcm
0.7 V, against 2 MHz (whole signoff run of commit 86249be, schematic). The
differential follower loop crossed near 1 MHz, because X drives RX/2 and the
loop carries the X stage's gain of about 0.13 against 1.5 pF of copy gates on
the drive node.

The attempt shortened the X copy devices at equal area and raised their
current to 12.7 uA, raised the tail to 13.5 uA with a compensation buffer of
1.4 times the pair gm, and cross-coupled the compensation (C1 from the cell's
own X, C10 from the other X). Block and whole-amplifier runs on the schematic
gave 3.8 to 5.5 MHz over the four corners and both ends of vcm, and the whole
signoff run of commit 05050b4 gave 4.15 MHz worst with mismatch. The row has
been met since. A later change for a crossing of the ranges (design notes,
2.1) lowered the worst figure to 2.97 MHz (run of commit d464050), and the
fifth corner, ff_hot_low, took it to 2.015 MHz (attempts 2 to 4).
