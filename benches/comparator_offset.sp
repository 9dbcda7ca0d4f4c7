* comparator_offset.sp    comparator trip point by bisection
* ----------------------------------------------------------------------------
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option klu

* supply through a bond wire, bias from the bias cell
vsupply supply 0 {vdd}
lbond   supply vdd_wire 2n
rbond   vdd_wire vdd 0.1
ibias   0 ibias {ibias}
xbias   vdd 0 ibias inm ibn_fd ibp_fd ibn_sub ibp_sub ibp_dac ibn_cmp dac_force dac_force bias

* inp sees RL and the 2 pF load as at the amplifier output, and inm sees vref
* through 10 ohm, loaded by the bias cell's divider as vref is. vdiff is the
* difference under search.
vrefsrc ref_src 0 {vref}
rref    ref_src inm 10
vdiff   test_src ref_src dc 0
rout    test_src inp 10k
cload   inp 0 2p

* enable 2.5 us ahead of the first strobe, as in calibration, then two
* strobes of a 1 MHz clock, each evaluating for 0.5 us, through kit buffers
venable enable_src 0 pwl(0 0 0.5u 0 0.5002u {vdd})
vstrobe strobe_src 0 pulse(0 {vdd} 3u 200p 200p 0.4998u 1u)
xbuf_en  enable_src 0 0 vdd vdd cmp_en  sky130_fd_sc_hd__buf_2
xbuf_clk strobe_src 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_2

xdut    vdd 0 inp inm cmp_en cmp_clk cmp_out ibn_cmp comparator

* next stage, a logic input
xload   cmp_out 0 0 vdd vdd cmp_load sky130_fd_sc_hd__buf_2

* Holds the step near 0.1 ns for 12 ns after each strobe edge. A coarser step
* upsets the StrongARM decision at inputs of a millivolt or less.
vwindow window 0 pulse(0 1 2.999u 0.1n 0.1n 12n 0.5u)
bfine   fine 0 v = v(window) * sin(6.2832e9 * time)
cfine   fine 0 1f

.control
save v(cmp_out) v(vdd) v(inp) v(inm)

* search range at out and bisection steps, 200 mV / 2^11 = 0.1 mV
set low = -0.1
set high = 0.1
set seen_high = 0
set seen_low = 0
set unclean = 0
set disagree = 0
set disagree_at = ( )

repeat 11
  let middle = ($low + $high) / 2
  set middle_value = "$&middle"
  alter @vdiff[dc] = $middle_value
  tran 1n 4.5u 0 10n

  * Both strobes are read before they fall. The second one decides, and the
  * first shows whether a decision remembers the one before it.
  meas tran level_first find v(cmp_out) at=3.499u
  meas tran level_second find v(cmp_out) at=4.499u
  meas tran rail find v(vdd) at=4.499u
  let clean = ((level_first lt 0.1 * rail) or (level_first gt 0.9 * rail)) and ((level_second lt 0.1 * rail) or (level_second gt 0.9 * rail))
  let above = level_second gt 0.5 * rail
  let agree = above eq (level_first gt 0.5 * rail)
  if clean eq 0
    set unclean = 1
  end
  if agree eq 0
    let count = $disagree + 1
    set disagree = "$&count"
    set disagree_at = ( $disagree_at $middle_value )
  end

  if above
    set high = $middle_value
    set seen_high = 1
  else
    set low = $middle_value
    set seen_low = 1
  end
  destroy all
end

* trip point at the comparator input, then referred to the amplifier input
let offset_mv = ($low + $high) / 2 * 1e3
let offset_input_mv = offset_mv / 10

* widest distance from the trip point at which the two strobes disagreed
let strobe_disagreements = $disagree
let strobe_spread_mv = 0
foreach level $disagree_at
  let strobe_spread_mv = max(strobe_spread_mv, abs($level * 1e3 - offset_mv))
end
echo "strobe_disagreements = $&strobe_disagreements"
echo "strobe_spread_mv = $&strobe_spread_mv"
if $unclean eq 1
  echo "cmp_out was not within 10% of a rail at a decision"
else
  if ($seen_high eq 1) and ($seen_low eq 1)
    echo "offset_mv = $&offset_mv"
    echo "offset_input_mv = $&offset_input_mv"
  else
    echo "no trip point within 100 mV of vref"
  end
end
.endc
.end
