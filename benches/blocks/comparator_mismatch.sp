* comparator_mismatch.sp    trip points of 3 comparators by bisection
* ----------------------------------------------------------------------------
* Typed out by benches/blocks/make_mismatch.py, which is committed beside it.
* Every copy is a separate instance with its own bias cell, so each draws its
* own mismatch. The model bench runs this deck ten times with mismatch on,
* each time with its own fixed seed. Three copies to a deck, because ngspice's
* subcircuit and parameter expansion grows faster than the number of copies
* (104 s for 30 conveyors).

* KLU, because Sparse 1.3 spends seconds building the matrix of a few copies
.option klu

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply level, readable by the control section
.csparam rail = {vdd}

* one copy as in comparator_offset.sp: inp sees RL and 2 pF from its own
* vdiff source, inm sees vref through 10 ohm, enable and strobe through kit
* buffers, and a logic input loads cmp_out
.subckt comparator_copy ref_src test_src enable_src strobe_src cmp_out
vsupply supply 0 dc {vdd}
lbond   supply vdd_wire 2n
rbond   vdd_wire vdd 0.1
ibias   0 ibias {ibias}
xbias   vdd 0 ibias inm ibn_fd ibp_fd ibn_sub ibp_sub ibp_dac ibn_cmp dac_force dac_force bias
rref     ref_src inm 10
rout     test_src inp 10k
cload    inp 0 2p
xbuf_en  enable_src 0 0 vdd vdd cmp_en  sky130_fd_sc_hd__buf_2
xbuf_clk strobe_src 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_2
xdut     vdd 0 inp inm cmp_en cmp_clk cmp_out ibn_cmp comparator
xload    cmp_out 0 0 vdd vdd cmp_load sky130_fd_sc_hd__buf_2
.ends comparator_copy

* shared reference, enable and strobe
vrefsrc ref_src 0 {vref}
venable enable_src 0 pwl(0 0 0.5u 0 0.5002u {vdd})
vstrobe strobe_src 0 pulse(0 {vdd} 3u 200p 200p 0.4998u 1u)

* copies, each with its own difference under search
vdiff1 test_src1 ref_src dc 0
vdiff2 test_src2 ref_src dc 0
vdiff3 test_src3 ref_src dc 0
x1 ref_src test_src1 enable_src strobe_src cmp_out1 comparator_copy
x2 ref_src test_src2 enable_src strobe_src cmp_out2 comparator_copy
x3 ref_src test_src3 enable_src strobe_src cmp_out3 comparator_copy
.save v(cmp_out1)
.save v(cmp_out2)
.save v(cmp_out3)

* Holds the step near 0.1 ns for 12 ns after each strobe edge. A coarser step
* upsets the StrongARM decision at inputs of a millivolt or less. Elsewhere
* the step may reach 10 ns, which gave the same trip points as 1 ns at tt.
vwindow window 0 pulse(0 1 2.999u 0.1n 0.1n 12n 0.5u)
bfine   fine 0 v = v(window) * sin(6.2832e9 * time)
cfine   fine 0 1f

.control
set rail_text = "$&rail"
set unclean = 0

* search range at out, 25.6 mV / 2^8 = 0.1 mV
set low1 = -0.0128
set high1 = 0.0128
set seen_low1 = 0
set seen_high1 = 0
set low2 = -0.0128
set high2 = 0.0128
set seen_low2 = 0
set seen_high2 = 0
set low3 = -0.0128
set high3 = 0.0128
set seen_low3 = 0
set seen_high3 = 0

repeat 8
  let middle = ($low1 + $high1) / 2
  set middle1 = "$&middle"
  alter @vdiff1[dc] = $middle1
  let middle = ($low2 + $high2) / 2
  set middle2 = "$&middle"
  alter @vdiff2[dc] = $middle2
  let middle = ($low3 + $high3) / 2
  set middle3 = "$&middle"
  alter @vdiff3[dc] = $middle3
  tran 1n 4.5u 0 10n

  * the second strobe decides, the first must be clean too
  meas tran first1 find v(cmp_out1) at=3.499u
  meas tran second1 find v(cmp_out1) at=4.499u
  let clean = ((first1 lt 0.1 * $rail_text) or (first1 gt 0.9 * $rail_text)) and ((second1 lt 0.1 * $rail_text) or (second1 gt 0.9 * $rail_text))
  if clean eq 0
    let count = $unclean + 1
    set unclean = "$&count"
  end
  if second1 gt 0.5 * $rail_text
    set high1 = $middle1
    set seen_high1 = 1
  else
    set low1 = $middle1
    set seen_low1 = 1
  end
  meas tran first2 find v(cmp_out2) at=3.499u
  meas tran second2 find v(cmp_out2) at=4.499u
  let clean = ((first2 lt 0.1 * $rail_text) or (first2 gt 0.9 * $rail_text)) and ((second2 lt 0.1 * $rail_text) or (second2 gt 0.9 * $rail_text))
  if clean eq 0
    let count = $unclean + 1
    set unclean = "$&count"
  end
  if second2 gt 0.5 * $rail_text
    set high2 = $middle2
    set seen_high2 = 1
  else
    set low2 = $middle2
    set seen_low2 = 1
  end
  meas tran first3 find v(cmp_out3) at=3.499u
  meas tran second3 find v(cmp_out3) at=4.499u
  let clean = ((first3 lt 0.1 * $rail_text) or (first3 gt 0.9 * $rail_text)) and ((second3 lt 0.1 * $rail_text) or (second3 gt 0.9 * $rail_text))
  if clean eq 0
    let count = $unclean + 1
    set unclean = "$&count"
  end
  if second3 gt 0.5 * $rail_text
    set high3 = $middle3
    set seen_high3 = 1
  else
    set low3 = $middle3
    set seen_low3 = 1
  end
  destroy all
end

* trip points at out, and copies left without one
let missing = 0
let unclean_runs = $unclean
let offset1 = ($low1 + $high1) / 2
if ($seen_low1 eq 0) or ($seen_high1 eq 0)
  let missing = missing + 1
end
let offset2 = ($low2 + $high2) / 2
if ($seen_low2 eq 0) or ($seen_high2 eq 0)
  let missing = missing + 1
end
let offset3 = ($low3 + $high3) / 2
if ($seen_low3 eq 0) or ($seen_high3 eq 0)
  let missing = missing + 1
end
write comparator_mismatch.raw offset1 offset2 offset3 missing unclean_runs
.endc
.end
