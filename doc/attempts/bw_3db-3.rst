..
   ============================================================================
   bw_3db-3.rst    third attempt, bias mirror units alone
   ============================================================================

bw_3db, attempt 3
=================

Setting back the mismatch of one device group at a time in sample 1 at
ff_hot_low showed that the bias cell's mirror units, which set ibn_fd and
with it the conveyor's tails and pair gm, carry the spread of the bandwidth
(design notes, 1.37). The attempt enlarged those units at the same W/L.
On a scratch copy with 10 samples at ff_hot_low and vcm 0.7 V, four times
the area gave 2.150 MHz worst and nine times the area 2.199 MHz, against
2.015 MHz before. The spread fell about three times, but the nominal
2.30 MHz left no room for it, so the units of nine times the area were kept
and the nominal crossing was raised in attempt 4.
