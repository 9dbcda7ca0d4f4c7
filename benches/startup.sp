* startup.sp    settling after a supply ramp with +40 mV applied
* ----------------------------------------------------------------------------
.include spice/tinyshunt.spice
.option klu

* supply through a bond wire, at its full value for the operating point and
* then ramped from zero, valid at 1 us
vsupply supply 0 pwl(0 {vdd} 1u {vdd})
lbond   supply vdd_wire 2n
rbond   vdd_wire vdd 0.1

* +40 mV from 100 ohm, bias and reference present from the start
vcm     cm 0 0.9
vdiff   diff 0 0.04
eplus   src_p cm diff 0 0.5
eminus  src_n cm diff 0 -0.5
rinp    src_p inp 100
rinn    src_n inn 100
vrefsrc ref_src 0 {vref}
rref    ref_src vref 10
ibias   0 ibias {ibias}

* control pins follow the chip supply, as they do behind the logic buffers
xdut vdd 0 inp inn vref ibias out vdd 0 0 0 0 0 0 0 0 0 0 cmp_out tinyshunt
cload out 0 2p

.control
* operating point at the full supply, for the reference current
op
let op_current = -i(vsupply)
set op_current_value = "$&op_current"

let supply_value = v(supply)
alter @vsupply[pwl] = [ 0 0 1e-6 $&supply_value ]
tran 5n 15u uic
let op_current = $op_current_value
meas tran out_end avg v(out) from=14u to=15u
meas tran vref_end avg v(vref) from=14u to=15u
meas tran current_end avg i(vsupply) from=14u to=15u
let error_out = abs(v(out) - out_end)
meas tran t_settle when error_out=4m cross=last
let settle_us = (t_settle - 1u) * 1e6
let step_out = out_end - vref_end
let current_ratio = -current_end / op_current
let alive = (step_out ge 0.2) and (abs(current_ratio - 1) le 0.1)
echo "step_out = $&step_out"
echo "current_ratio = $&current_ratio"
if alive
  echo "settle_us = $&settle_us"
end
.endc
.end
