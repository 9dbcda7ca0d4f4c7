..
   ============================================================================
   noise_in-1.rst    first attempt at the noise goal
   ============================================================================

noise_in, attempt 1
===================

The .noise run of the noise bench at tt on the schematic of commit bfb86b3
gives 41.8 uV from 1 kHz to 1 MHz. The per-device totals of that run, referred
to the input, put 34% of the noise power in the buffer bias sinks M25_p and
M25_n, 8% in the buffer returns M26, 26% in the input pairs M1 and M2, 10% in
the fold sources M4 and M5 and 9% in the mirrors M10 and M11. The subtractor
adds 4%, the input switches 2% and the resistors and sources the rest. Almost
all of it is channel thermal noise, and flicker noise is under 6% of the
total.

The buffer bias current enters the drive node directly, so its noise current
is divided by the pair gm alone. The attempt halved the buffer current by
halving the widths of M25 (137/6, 13 fingers), M26 (88/4) and M27 (88/3) on
both sides, in cells/fdccii.py, with nothing else changed.

The noise fell to 37.1 uV at tt and the bandwidth rose to 4.23 MHz, but the
common-mode follower loop lost its margin. The loop bench gave 32.4 degrees
at tt, vcm 0.9 V, against the 45 degrees of loop_pm, because the buffer gm
that the compensation relies on fell with the current. These figures are
from `signoff sim` of the noise, ac and loop benches at tt on the schematic
with the change applied to a copy of commit bfb86b3, and the change was not
kept.

The input pairs alone give about 21 uV, so the goal of 30 uV needs the
buffer, fold and mirror sources together under 21 uV. That calls for
degenerated sources or more pair current, and the power is already at 0.573
of the 0.6 mW limit.
