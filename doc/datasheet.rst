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
wide-swing Wilson mirrors returns the Z difference through RL (10 kOhm) to a
0.9 V reference, and the gain is 2RL/RX. After every reset the calibration logic trims the input offset with a
signed 6-bit current DAC at the Z nodes, then reconnects the inputs and
asserts done.

The conveyor, the subtractor and the gain resistors are drawn, and every
figure of the amplifier is simulated with their extracted netlists
(capacitance only). The other leaves are simulated from their schematics
with junction areas and estimated wire loads. Unless a section says
otherwise, a figure is the worst over the corners of section 2, both ends of
the input common-mode range and the mismatch samples of the run named.

2  Operating conditions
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

Two conditions of use apply. vref must be fed from 10 ohm or less, because
its source resistance adds to RL. rst_n must be released 5 us or more after
vdd is valid, so that the amplifier has settled before the sign decision.

3  Electrical characteristics
-----------------------------

The figures come from `signoff run signoff/tinyshunt.toml` on commit caff5ff,
run by `bash .ci/run` on a clean clone. Mismatch uses 10 fixed samples for
the gain, bandwidth, CMRR, PSRR and comparator rows and 4 for the offset.
"Extracted" means that fdccii, subtractor and gain_res come from their
layout and the other leaves from their schematics.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Limit
     - Worst figure
     - Source
   * - Differential gain
     - 100 kHz, 2 pF
     - 9.7 to 10.3 V/V
     - 9.888 V/V
     - extracted
   * - -3 dB bandwidth
     - 2 pF
     - 2 MHz or more
     - 2.94 MHz
     - extracted
   * - DC CMRR
     - vcm 0.7 to 1.1 V, worst 25 mV step
     - 70 dB or more
     - 75.2 dB
     - extracted
   * - Input-referred PSRR
     - 1 MHz, bond wire
     - 30 dB or more
     - 50.8 dB
     - extracted
   * - Offset after calibration
     - whole circuit, logic running
     - within ±1.5 mV
     - 0.371 mV
     - extracted
   * - Offset before calibration
     - read in the zero phase
     - printed
     - -2.36 to +4.17 mV
     - extracted
   * - Calibration time
     - 1 MHz clock, from rst_n release
     - 16 us or less
     - 11.50 us
     - extracted
   * - Power after calibration
     - tt, 1.8 V, 27 C, with the 10 uA bias input
     - 0.6 mW or less
     - 0.573 mW
     - extracted
   * - Gain of the whole circuit
     - ±40 mV after calibration, transient
     - 9.7 to 10.3 V/V
     - 9.947 V/V
     - extracted
   * - Follower phase margin
     - both loops broken, both modes
     - 45 deg or more
     - 53.0 deg
     - extracted
   * - Wilson phase margin
     - both loops broken, 0 and ±40 mV, full trim on the loaded side
     - 45 deg or more
     - 57.9 deg
     - extracted
   * - Comparator offset at out
     - preamp and latch alone, 1 MHz strobe
     - within ±3 mV
     - -1.22 mV
     - schematic
   * - Start-up
     - supply ramp of 1 us, +40 mV applied, to 4 mV of final
     - 10 us or less
     - 4.62 us
     - extracted
   * - Input-referred noise
     - 1 kHz to 1 MHz, estimated from .noise at tt
     - 30 uV (goal)
     - 41.9 uV, missed
     - extracted

The gain response at the typical corner is shown below, from `make figures`
on commit d4e19b3, whose circuits are those of the run.

.. image:: figures/gain_response.png

4  Calibration
--------------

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

One LSB is 0.6 uA at a Z node, 0.59 mV input-referred at tt and 0.70 mV at
ss_hot (model, same run). The plot below shows the power-up, the
calibration and the gain steps of the whole-circuit bench at tt, from
`make figures` on the same commit.

.. image:: figures/calibration.png

 The trim range is ±31.5 LSB with the half unit.
With cmp_en low the comparator draws only leakage and its latch holds
cmp_out low.

5  Model records
---------------

The Python model takes its parameters from block benches at each corner and
agrees with the transistors on gain within 0.028% (model_gain row of the run
in section 3). Its calibration yield rests on mismatch spreads that the model
bench measures at the same corner, on 30 copies of each block (README,
section 7). `make yield` on commit 2b27ee9, with the core extracted and the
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
     - 0.622 mV
     - 0.49%
     - -12 to 11
     - -46.5 dBc
     - 95 uV
   * - ss_cold
     - 100.00%
     - 100.00%
     - 0.632 mV
     - 0.58%
     - -11 to 11
     - -50.8 dBc
     - 57 uV
   * - ss_hot
     - 100.00%
     - 100.00%
     - 0.706 mV
     - 0.44%
     - -10 to 10
     - -45.0 dBc
     - 113 uV
   * - ff_cold
     - 100.00%
     - 100.00%
     - 0.539 mV
     - 0.52%
     - -14 to 13
     - -47.3 dBc
     - 87 uV

6  Layout
---------

fdccii, subtractor and gain_res are drawn by Magic Tcl scripts from the
kit's generators. The table gives their sizes from the run of section 3,
where each passed DRC in the kit's KLayout deck and in Magic's rules, LVS
and its own row on the extraction.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um²)
     - Extracted wiring (fF)
   * - fdccii
     - 71,477
     - 5,686
   * - subtractor
     - 46,777
     - 2,788
   * - gain_res
     - 2,441
     - 82

The pictures below show the three cells.

.. image:: figures/layout_fdccii.png

.. image:: figures/layout_subtractor.png

.. image:: figures/layout_gain_res.png

7  Status
---------

signoff/pending lists every open item: the reset order on an aborted
calibration, the noise goal, the wire-load estimates inside trim_dac and
comparator, and the later work.
