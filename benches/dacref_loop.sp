* dacref_loop.sp    phase margin and start of the trim DAC reference loop
* ----------------------------------------------------------------------------

* supply through a bond wire, at its full value for the operating point and
* then ramped from zero, valid at 1 us
vsupply supply 0 pwl(0 {vdd} 1u {vdd})
lbond   supply vdd_wire 2n
rbond   vdd_wire vdd 0.1

* reference and bias
vrefsrc ref_src 0 {vref}
rref    ref_src vref 10
ibias   0 ibias {ibias}

* The loop is broken at the OTA's sense gate by series voltage injection,
* which draws no current there.
xbias   vdd 0 ibias vref ibn_fd ibp_fd ibn_sub ibp_sub ibp_dac ibn_cmp
+ dac_force dac_sense bias
vinj    dac_sense dac_force dc 0 ac 1

* DAC as the load on ibp_dac, every unit on the dump, Z held at the Z mirror
* input level
vzp     zp 0 1.05
vzn     zn 0 1.05
xtrim   vdd 0 zp zn 0 0 0 0 0 0 0 ibp_dac trim_dac

.control
save supply dac_force dac_sense
op
let force_op = v(dac_force)
set force_op_value = "$&force_op"

ac dec 40 10 1g
let loop_gain = -v(dac_force) / v(dac_sense)
let magnitude = abs(loop_gain)
let phase = 180 / pi * cph(loop_gain)
meas ac ugf when magnitude=1 fall=1
meas ac phase_at_ugf find phase when magnitude=1 fall=1
meas ac loop_gain_dc find magnitude at=10
let pm_deg = 180 + phase_at_ugf
let ugf_mhz = ugf / 1e6
set pm_value = "$&pm_deg"
set ugf_value = "$&ugf_mhz"
set gain_value = "$&loop_gain_dc"

* start from zero supply
setplot op1
let supply_value = v(supply)
alter @vsupply[pwl] = [ 0 0 1e-6 $&supply_value ]
tran 5n 20u uic
meas tran force_end avg v(dac_force) from=19u to=20u
let force_error = abs(v(dac_force) - force_end)
meas tran t_settle when force_error=1m cross=last
let start_us = (t_settle - 1u) * 1e6
let force_ratio = force_end / $force_op_value
let alive = abs(force_ratio - 1) le 0.01

echo "force_v = $force_op_value"
echo "loop_gain_dc = $gain_value"
echo "ugf_mhz = $ugf_value"
echo "pm_deg = $pm_value"
echo "force_ratio = $&force_ratio"
if alive
  echo "start_us = $&start_us"
end
.endc
.end
