* trim.sp    input-referred trim step and span of each sign
* ----------------------------------------------------------------------------
.include spice/tinyshunt.spice
.option klu
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply through a bond wire
vsupply supply 0 {vdd}
lbond   supply vdd_wire 2n
rbond   vdd_wire vdd 0.1

* inputs from 100 ohm, vdiff nulls the trim
.param vcm = 0.9
vcm     cm 0 {vcm}
vdiff   diff 0 0
eplus   src_p cm diff 0 0.5
eminus  src_n cm diff 0 -0.5
rinp    src_p inp 100
rinn    src_n inn 100

* reference and bias
vrefsrc ref_src 0 {vref}
rref    ref_src vref 10
ibias   0 ibias {ibias}

* trim pins and half at DC levels through kit buffers, inputs connected,
* comparator idle
vtrim5  l_trim5 0 0
vtrim4  l_trim4 0 0
vtrim3  l_trim3 0 0
vtrim2  l_trim2 0 0
vtrim1  l_trim1 0 0
vtrim0  l_trim0 0 0
vhalf   l_half  0 0
xbuf_trim5 l_trim5 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_2
xbuf_trim4 l_trim4 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
xbuf_trim3 l_trim3 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbuf_trim2 l_trim2 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbuf_trim1 l_trim1 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbuf_trim0 l_trim0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbuf_half  l_half  0 0 vdd vdd half  sky130_fd_sc_hd__buf_2

xdut vdd 0 inp inn vref ibias out vdd 0 trim5 trim4 trim3 trim2 trim1 trim0
+ half 0 0 cmp_out tinyshunt
cload out 0 2p

.control
save out vdd

* code 0, and the chord gains to +20 mV and -20 mV
op
let rail = v(vdd)
set rail_value = "$&rail"
let out_zero = v(out)
set out_zero_value = "$&out_zero"
alter @vdiff[dc] = 0.02
op
let gain = (v(out) - $out_zero_value) / 0.02
set gain_pos_value = "$&gain"
alter @vdiff[dc] = -0.02
op
let gain = ($out_zero_value - v(out)) / 0.02
set gain_neg_value = "$&gain"

* Full scale of each sign, with and without the half unit, nulled at the
* input: the out shift over the chord gain of its own direction, then one
* correction step at the estimated null. The figures are signed so that the
* designed direction reads positive, since trim5 low pushes out up and trim5
* high pulls it down. A code is given as its magnitude, plus 100 with the
* half unit, and negative for trim5 high.
alter @vtrim4[dc] = $rail_value
alter @vtrim3[dc] = $rail_value
alter @vtrim2[dc] = $rail_value
alter @vtrim1[dc] = $rail_value
alter @vtrim0[dc] = $rail_value
set results = ( )
foreach code 31 131 -31 -131
  let code_number = $code
  alter @vtrim5[dc] = 0
  alter @vhalf[dc] = 0
  alter @vdiff[dc] = 0
  set direction = 1
  set gain_value = $gain_pos_value
  if code_number lt 0
    alter @vtrim5[dc] = $rail_value
    set direction = -1
    set gain_value = $gain_neg_value
  end
  if abs(code_number) gt 100
    alter @vhalf[dc] = $rail_value
  end

  op
  let equivalent = (v(out) - $out_zero_value) / $gain_value
  set equivalent_value = "$&equivalent"
  let null_point = -equivalent
  set null_value = "$&null_point"
  alter @vdiff[dc] = $null_value
  op
  let equivalent = $equivalent_value + (v(out) - $out_zero_value) / $gain_value
  let shift_mv = $direction * equivalent * 1e3
  set results = ( $results "$&shift_mv" )
end

* figures
let gain_pos = $gain_pos_value
let gain_neg = $gain_neg_value
let lsb_pos_mv = $results[1] / 31
let span_pos_mv = $results[2]
let lsb_neg_mv = $results[3] / 31
let span_neg_mv = $results[4]
let half_pos_lsb = (span_pos_mv / lsb_pos_mv) - 31
let half_neg_lsb = (span_neg_mv / lsb_neg_mv) - 31
echo "gain_pos = $&gain_pos"
echo "gain_neg = $&gain_neg"
echo "half_pos_lsb = $&half_pos_lsb"
echo "half_neg_lsb = $&half_neg_lsb"
echo "lsb_pos_mv = $&lsb_pos_mv"
echo "lsb_neg_mv = $&lsb_neg_mv"
echo "span_pos_mv = $&span_pos_mv"
echo "span_neg_mv = $&span_neg_mv"
.endc
.end
