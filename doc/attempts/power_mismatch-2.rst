..
   ============================================================================
   power_mismatch-2.rst    second attempt, I_B at 26.7 uA, kept
   ============================================================================

power_mismatch, attempt 2
=========================

The conveyor was left as it was, and I_B alone was lowered, since each
microampere of I_B is drawn four times from vdd. Six MPS fingers of 14.4 um
against the 16 um of MPD gave 27 uA and met the row, with 0.5607 to
0.5803 mW over 16 samples (extracted core, working tree on commit 980c444),
but a copy whose finger width differs from its reference's breaks the rule
of design note 1.16. MPD is now three fingers of 5.33 um (W/L 8, as
before) and each I_B source sixteen fingers of the same width, so I_B is
16/3 of the 5 uA unit, 26.7 uA (26.9 uA at ff_cold). The cascodes MPDC,
MPSPC and MPSNC keep wider fingers at the same current density, since they
set only the Vds of their sources; with sixteen-finger cascodes as well,
the whole-circuit bench ran 6% longer. At ff_cold with -40 mV and the full
code on the loaded side, the light Z mirror carries 3.1 uA (z_mirror bench
on the schematic).

On commit 0503a8f, `signoff sim signoff/tinyshunt.toml power_cal --corner
tt --samples 16` read 0.5560 to 0.5815 mW on the extracted core, and the
whole bench 0.5659 mW for the nominal sample. The figures of the sign-off
run are in the README, section 5. The change was kept.
