* cmrr.sp    dc common-mode rejection, input-referred
* ----------------------------------------------------------------------------
.include spice/tinyshunt.spice

* KLU, about 40% faster than Sparse here, with the same sample figures
.option klu

* supply through a bond wire
vsupply supply 0 {vdd}
lbond   supply vdd_wire 2n
rbond   vdd_wire vdd 0.1

* inputs from 100 ohm
vcm     cm 0 0.9
vdiff   diff 0 0
eplus   src_p cm diff 0 0.5
eminus  src_n cm diff 0 -0.5
rinp    src_p inp 100
rinn    src_n inn 100

* reference and bias
vrefsrc ref_src 0 {vref}
rref    ref_src vref 10
ibias   0 ibias {ibias}

xdut vdd 0 inp inn vref ibias out vdd 0 0 0 0 0 0 0 0 0 0 cmp_out tinyshunt
cload out 0 2p

.control
* differential gain at mid common mode
dc vdiff -0.01 0.01 0.02
write cmrr_dm.raw v(out)
let gain_dm = (v(out)[1] - v(out)[0]) / 0.02
set gain_dm_value = "$&gain_dm"

* worst common-mode slope over 0.7 to 1.1 V, in 25 mV steps
dc vcm 0.7 1.1 0.025
write cmrr_cm.raw v(out)
let gain_dm = $gain_dm_value
let step = (v(out)[1,16] - v(out)[0,15]) / 0.025
let slope = abs(step)
let gain_cm = vecmax(slope)
let cmrr_db = 20 * log10(abs(gain_dm) / gain_cm)

* signed slope at the worst step, input-referred in uV/V
let index = 0
let worst = 0
while index < length(slope)
  if slope[index] = gain_cm
    let worst = step[index]
  end
  let index = index + 1
end
let cm_gain_uv = 1e6 * worst / gain_dm

echo "gain_dm = $&gain_dm"
echo "cmrr_db = $&cmrr_db"
echo "cm_gain_uv = $&cm_gain_uv"
.endc
.end
