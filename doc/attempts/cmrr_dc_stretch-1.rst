..
   ============================================================================
   cmrr_dc_stretch-1.rst    first attempt at the CMRR goal
   ============================================================================

cmrr_dc_stretch, attempt 1
==========================

Without mismatch the amplifier has 148 dB of CMRR (cmrr bench at tt, no
samples), and the model puts the common-mode Z current of each side at
24 nA/V against 498 uA/V in differential mode, or 86 dB before the
subtraction. The 75 dB of the mismatch samples is therefore set by the
followers, whose mismatched pairs turn a common-mode step into a difference
at X that RX carries at the full gain.

The attempt raised the output resistance of each pair's tail by doubling M3
to 672/12 (56 fingers), which keeps its current and its Vdsat, so that the
pair current moves less over the common-mode range. The worst of 10
mismatch samples at tt went from 74.9 dB to 76.0 dB on the schematic
(`signoff sim` of the cmrr bench at tt, commit bfb86b3 against the same
commit with the change applied to a copy). The difference is within the
spread between draws, because the extra fingers change the draws, so the
tail is not the limit and the change was not kept.

The next step is to split the 10 samples by device, turning the mismatch of
one group at a time off (the input pairs, the fold sources, the mirrors
M10 and M11), to find the group that sets the common-mode drift of the
offset.
