..
   ============================================================================
   datasheet.rst    tinyshunt-amp electrical datasheet
   ============================================================================

tinyshunt-amp datasheet
=======================

1  Description
--------------

tinyshunt-amp is a current-mode instrumentation amplifier with a gain of 10
for the drop across an on-die sense resistor, in the sky130A PDK. An FDCCII
copies the input difference onto RX (2 kOhm), a current subtractor of two
level-shifted cascode mirrors returns the Z difference through RL (10 kOhm)
to a 0.9 V reference, and the gain is 2RL/RX. After every reset the
calibration logic trims the input offset with a signed 6-bit current DAC
at the Z nodes, then reconnects the inputs and asserts done. The DAC's unit current comes from vref/3 over a resistor of
the same poly as RX, so its input-referred step stays near 0.625 mV at
every corner.

The conveyor, the subtractor and the gain resistors are drawn, and every
figure of the amplifier is simulated with their extracted netlists
(capacitance only). The other leaves are simulated from their schematics
with junction areas and estimated wire loads. Unless a section says
otherwise, a figure is the worst over the corners of section 4, both ends of
the input common-mode range and the mismatch samples of the run named.

The specification names Wilson mirrors for the subtractor. A Wilson puts
its output device on the gate node of its matched pair, so the Z- side
would hold out at the pair's Vgs plus a Vdsat or more, 0.64 to 0.68 V over
the corners with -40 mV at the input (operating points, schematic), above
the 0.5 V low end of out. Each Z node feeds a cascode mirror instead, whose
common gate is driven from Z through an lvt source follower. Its matched
pair runs at equal Vds under cascodes on one bias, its input sits at 0.96
to 1.19 V with -40 mV at the input, and its local loop keeps the phase
margin of the z_mirror_pm row.


2  Block diagram
----------------

The signal path and the calibration loop are shown below.

::

   inp ── input_switch ── Y+ ┐            ┌── X+ ── RX ── X- ──┐
   inn ── input_switch ── Y- ┴─ fdccii ───┤                    │
                                          └── Z+, Z- ── subtractor ── out ── RL ── vref
                                trim_dac ───── Z+ or Z- ──┘              │
   ibias ── bias ── 5 uA, DAC reference                  comparator (out against vref)
                                                                         │ cmp_out
                                        cal_sar ── conn, zero, trim5..0, half, cmp_en, cmp_clk, done

3  Pins
-------

The analog IP has the pins below. The calibration logic drives the digital
inputs through kit buffers on the same supply.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Function
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V
     - analog and logic supply
   * - inp, inn
     - input
     - 0.7 to 1.1 V common mode, ±40 mV
     - shunt terminals
   * - vref
     - input
     - 0.9 V, 10 ohm or less
     - RL return, comparator and trim DAC reference
   * - ibias
     - input
     - 10 uA into the pin
     - bias current
   * - out
     - output
     - 0.9 V ± 0.4 V into 2 pF
     - amplified drop
   * - conn, zero
     - digital input
     - vss or vdd
     - series switches on, shunt of Y+ to Y- on
   * - trim5 to trim0, half
     - digital input
     - vss or vdd
     - sign, magnitude and half unit of the trim
   * - cmp_en, cmp_clk
     - digital input
     - vss or vdd
     - comparator enable and strobe
   * - cmp_out
     - digital output
     - vss or vdd
     - high when out is above vref

4  Operating conditions
-----------------------

The corners below bound the operating range. Every bench feeds the inputs
from 100 ohm, vref from 10 ohm and the supply through a bond wire of 2 nH
and 0.1 ohm, and loads out with 2 pF.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80
     - 27
     - nominal
   * - ss_cold
     - ss
     - 1.71
     - -20
     - high
   * - ss_hot
     - ss
     - 1.71
     - 105
     - high
   * - ff_cold
     - ff
     - 1.89
     - -20
     - low
   * - ff_hot_low
     - ff
     - 1.71
     - 105
     - low

The fifth corner, ff_hot_low, is the corner of least bandwidth that the
ranges allow, and the gain, bandwidth and PSRR rows are held there too.

Two conditions of use apply. vref must be fed from 10 ohm or less, because
its source resistance adds to RL. rst_n must be released 5 us or more after
vdd is valid, so that the amplifier has settled before the sign decision.

5  Electrical characteristics
-----------------------------

The table is written by doc/characteristics.py from the figures of the whole
`signoff run` named in its first lines, on every configuration in signoff/.
Min and max are taken over the corners of section 4, both ends of the input
common-mode range where a row has them and the row's mismatch samples, and
typ is the median at tt. The source column is the sign-off's label for the
netlist of each run. fdccii, subtractor and gain_res are simulated from their
extraction (capacitance only) in every bench of the amplifier and the other
leaves from their schematics, and the model rows compare the model with
those transistors.

gain_100k and bw_3db are small-signal figures at zero differential input.
Toward the ends of the ±40 mV input range both are lower, most at
ff_hot_low. offset_raw, the input-referred offset before calibration, is
printed and gates nothing. The 32 whole-circuit runs spread less than the
model's copies, whose sigma is 1.84 to 1.92 mV, so offsets of several
millivolts before calibration are to be expected.

.. include:: characteristics.rst

The curves below come from `make plots` on commit 8963e6c, with the core
extracted. Gain and phase at vcm 0.9 V at every corner are shown first.

.. image:: figures/gain_response.png

The input-referred PSRR against frequency, with the supply through the bond
wire, is shown next.

.. image:: figures/psrr.png

DC CMRR over the input common-mode range is shown for the 10 mismatch
samples of each corner. Without mismatch it is above 140 dB, so the samples
set it. Thirty samples at each corner of the row give a common-mode
gain whose mean plus 3 sigma is 70.0 dB of CMRR at ss_cold, the worst
corner, and 70.9 to 71.2 dB at tt, ss_hot and ff_cold (design notes, note
8.2, extracted core, commit 0503a8f).

.. image:: figures/cmrr.png

The input-referred noise density at tt, estimated from .noise, is shown last.
Its integral from 1 kHz to 1 MHz is the noise_in figure.

.. image:: figures/noise.png

6  Calibration sequence and timing
----------------------------------

The logic counts clock cycles from the first rising edge after rst_n rises.
The comparator evaluates while cmp_clk is high, in the second half of a
cycle, and its SR latch holds the decision across the next rising edge,
where the logic samples it. The sequence is given in the table below.

.. list-table::
   :header-rows: 1

   * - Cycles
     - State
     - Action
   * - 1, 2
     - sync
     - rst_n synchronised, conn = 1, zero = 0, trim = 0, half = 0
   * - 3
     - open
     - conn = 0, cmp_en = 1
   * - 4
     - zero
     - zero = 1, amplifier and preamp settle
   * - 5
     - sign
     - strobe, trim5 = cmp_out at the next rising edge
   * - 6 to 10
     - bits 4 to 0
     - set the bit, strobe, keep it while cmp_out still equals trim5
   * - 11
     - unzero
     - zero = 0, half = 1, cmp_en = 0
   * - 12
     - done
     - conn = 1, done = 1, trim and half held until the next reset

The plot below shows the power-up, the calibration and the gain steps of
the whole-circuit bench at tt, from `make plots` on commit 8963e6c.

.. image:: figures/calibration.png

With cmp_en low the comparator draws only leakage and its latch holds
cmp_out low.

One LSB is a unit of 0.62 uA at a Z node at tt, and the trim range is
±31.5 LSB with the half unit. The DAC diode sinks the bias cell's reference
current, vref/3 forced on RT by a small OTA and follower. RT is res_high_po
as RX is, so the input-referred step follows the ratio of RX to RT and
changes little between corners. The table below gives the trim bench's
figures in the run of section 5 (extracted core, both signs and four
mismatch samples at each corner). The rows hold the span at 19 mV or more
and the LSB between 0.6 and 1.0 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - LSB (mV)
     - Span (mV)
   * - tt
     - 0.622 to 0.630
     - 19.58 or more
   * - ss_cold
     - 0.623 to 0.633
     - 19.60 or more
   * - ss_hot
     - 0.622 to 0.629
     - 19.58 or more
   * - ff_cold
     - 0.622 to 0.631
     - 19.60 or more

An offset past the span ends the search at full scale toward the null. With
30 mV of either sign planted after the input short at tt, the code was
±31.5 and done rose 11.50 us after reset release. The power after
calibration is 0.566 mW at tt for the nominal sample in the same run, and
0.556 to 0.582 mW over 16 mismatch samples at tt, each at the code that its
own search leaves (power_mismatch row).

An abort by rst_n at any point clears zero and isolated from the same
reset, and conn is taken as neither isolated nor zero, so the series
switches close only after the shunt has opened, whatever the flops' delays.
The logic's abort test asserts rst_n in every state at five clock phases, on
the RTL and on the gate netlist with the zero flop slowest out of reset, and
counts no overlap of conn and zero. Behind the kit buffers conn and zero
still change together on an abort, so input_switch holds the order itself:
each switch's gates are driven from a NAND of its request and a permit that
rises only once both halves of the other switch are off. The abort bench
asserts rst_n in mid-search on the whole circuit and takes the order from
the four gate voltages (abort_overlap row).

7  Model records
----------------

The Python model takes its parameters from block benches at each corner and
agrees with the transistors on gain within 0.0007% (model_gain row of the
run of section 5). Its calibration yield rests on mismatch spreads that the
model bench measures at the same corner, on 30 copies of each block (README,
section 7). `make yield` on commit 8963e6c, with the core extracted and the
other leaves as schematics, gave the records below from 20,000 model samples
per corner with the full search and the half unit. The ripple case is 50 mV at
1 MHz on vdd with 20 mV at 10 kHz on the input.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset yield (±1.5 mV)
     - Gain yield (±3%)
     - Worst offset
     - Gain sigma
     - Codes
     - 1 MHz spur
     - Ripple, input-referred
   * - tt
     - 100.00%
     - 100.00%
     - 0.617 mV
     - 0.47%
     - -12 to 12
     - -49.9 dBc
     - 63 uV
   * - ss_cold
     - 100.00%
     - 100.00%
     - 0.609 mV
     - 0.55%
     - -12 to 12
     - -59.4 dBc
     - 21 uV
   * - ss_hot
     - 100.00%
     - 100.00%
     - 0.616 mV
     - 0.42%
     - -12 to 12
     - -47.7 dBc
     - 81 uV
   * - ff_cold
     - 100.00%
     - 100.00%
     - 0.610 mV
     - 0.50%
     - -12 to 12
     - -49.9 dBc
     - 63 uV

The histogram below shows the residual offset of those samples at each
corner.

.. image:: figures/offset_yield.png

8  Layout
---------

fdccii, subtractor and gain_res are drawn by Magic Tcl scripts from the
kit's generators. fdccii and subtractor go through a shared script that
reads their sizes and nets from the schematic netlist and assigns channel
tracks, and their matched rows have no end dummies; both are still to be
redrawn device by device. The table gives their sizes from the run of section 5,
where each passed DRC in the kit's KLayout deck and in Magic's rules, LVS
and its own row on the extraction.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um²)
     - Extracted wiring (fF)
   * - fdccii
     - 116,938
     - 7,556
   * - subtractor
     - 46,775
     - 2,953
   * - gain_res
     - 2,441
     - 82

The pictures below show the three cells.

.. image:: figures/layout_fdccii.png

.. image:: figures/layout_subtractor.png

.. image:: figures/layout_gain_res.png

9  Status
---------

signoff/pending lists three open items: the noise goal, which is a stretch
row and gates nothing, and the redrawing of fdccii and subtractor as scripts
of their own with end dummies on their matched rows (section 8). Every
locked row and every row of the project's own
is met; the trim LSB (0.622 mV against 0.6 mV) and the CMRR at 3 sigma at
ss_cold are met with little margin, and power after calibration with 18 uW
on the worst of 16 mismatch samples. The later work of the specification (a
second gain range and chopping of the input pairs) is not part of this
release.
