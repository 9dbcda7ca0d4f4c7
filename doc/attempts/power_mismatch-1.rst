..
   ============================================================================
   power_mismatch-1.rst    first attempt, lighter I_B and conveyor bias lines
   ============================================================================

power_mismatch, attempt 1
=========================

On commit 980c444 the power_cal bench read 0.581 to 0.602 mW over 20
mismatch samples at tt, and sample 15 exceeded the 0.6 mW of the power row
(extracted core). The supply current moved by sigma 3.2 uA with mismatch,
about a third of it from the subtractor's I_B reference MPD, which all four
30 uA branches copy (I_B at Z+ and Z- and both sides of the turnaround). A
code that steers units into Z+ adds about 2.2 uW a step through the
turnaround.

The attempt took I_B from 30 to 28 uA, with six MPS fingers of 14.93 um
against the 16 um of MPD, and ran the conveyor's psource and preturn diode
lines at half their current: MB16 7.5/2, MB17 55/8, MB18 5/2 and MB19
16.5/6, each with its former number of fingers. The estimate was 11.4 uA
less, or 20.5 uW.

The nominal supply current fell by 19.2 uA, to 0.5556 mW. The sinks MB16 and
MB18 now had fingers of 2.5 um against the 5 um of the nsink diode MB15,
and the narrow-width effect left them short: the fold sources M4 and M5 fell
from 9.1 to 8.0 uA and the buffer return M26 from 11.1 to 8.5 uA, under
the 11.3 uA of the buffer sink M25. With 16 samples on the schematic, 2
settled at 870 uA (1.58 mW), with both X pull-ups M12 off and the Z copies
M13 at 105 uA (`signoff sim signoff/tinyshunt.toml power_cal --corner tt
--samples 16 --schematic`, working tree on commit 980c444). The attempt was
not kept.
