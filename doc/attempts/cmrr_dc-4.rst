..
   ============================================================================
   cmrr_dc-4.rst    fourth attempt at the CMRR row, for 3 sigma, kept
   ============================================================================

cmrr_dc, attempt 4
==================

Ten samples at each corner met the row, but 30 samples at ss_cold on commit
406f5ae gave a common-mode gain of sigma 138 uV/V and a worst sample of
68.9 dB, so the 70 dB did not hold at 3 sigma.

The split put a voltage source in series with the gate of every conveyor
device and read the DC sensitivity of out to each at 17 common-mode points
from 0.7 to 1.1 V (ngspice .sens on the nominal schematic deck of the cmrr
bench at ss_cold). Each sensitivity, times the Pelgrom sigma of the device's
threshold, gives its share of the common-mode gain, summed in squares. The
worst step is 0.700 to 0.725 V. On commit 406f5ae the groups gave 95.3 uV/V
for the fold sources M4 and M5, 78.3 for the buffer return M26, 57.6 for
the fold mirror M10 and M11, 26.6 for the buffer sink M25, 17.2 for the fold
cascodes and 3.7 for the input pairs, 140 uV/V in all, against the 138 of
the samples. Each source's mismatch current is divided by a pair gm that
rises 5% from 0.7 to 1.1 V, three quarters of it from the tail current and
a quarter from the pair's gm/Id (operating points at ss_cold, commit
8963e6c).

Tries on the way, each on a copy of the netlist at ss_cold:

- M4, M5 and M26 at standard Vt and L 8 on a new source line from ibn: 77.2
  uV/V, but the start-up at ss_cold took 11.3 us against the 10 us of the
  row, since the line waits for the slow L 6 ibn mirrors.
- The same at L 4, 6 and 8 on a line started from ibp: start-up 4.4, 4.2
  and 7.7 us.
- M4, M5 and M26 all lvt on one psource line at L 8, 10, 12 and 14: the
  follower's differential loop gain at ff_cold fell to 470, 400, 345 and
  302, against 791 for the kept change.

The kept change has M4 and M5 lvt 242/8 on their own psource diode line,
M26 standard Vt 143/6 on its own preturn line, both lines started from ibp
through a small nsink diode, and M10 and M11 at 3/12. The split gives 78.8
uV/V on that commit (4bdf332) and 86.0 uV/V on commit 8963e6c, with the
bandwidth change merged (55.0 fold sources, 43.7 buffer return, 35.4
mirror, 29.2 buffer sink). Start-up at ss_cold took 4.48 us on that commit,
and the loop margin stayed above 50 degrees once C1 and C10 were resized
(design notes, 1.40).

With the same 30 mismatch draws (`signoff sim signoff/tinyshunt.toml cmrr
--samples 30`, extracted core), commit eac5365 before the change and
8963e6c after it gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Sigma before (uV/V)
     - Sigma after (uV/V)
     - Worst before (dB)
     - Worst after (dB)
   * - tt
     - 125.7
     - 86.3
     - 69.5
     - 72.4
   * - ss_cold
     - 149.2
     - 101.1
     - 68.1
     - 71.6

The 3 sigma estimate is in doc/design_notes.rst, note 8.2.
