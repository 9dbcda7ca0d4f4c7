* loop.sp    phase margin of both follower loops, broken at sp and sn
* ----------------------------------------------------------------------------
.include spice/tinyshunt.spice
.option klu

* supply through a bond wire
vsupply supply 0 {vdd}
lbond   supply vdd_wire 2n
rbond   vdd_wire vdd 0.1

* inputs from 100 ohm
.param vcm = 0.9
vcm     cm 0 {vcm}
rinp    cm inp 100
rinn    cm inn 100

* reference and bias
vrefsrc ref_src 0 {vref}
rref    ref_src vref 10
ibias   0 ibias {ibias}

xdut vdd 0 inp inn vref ibias out vdd 0 0 0 0 0 0 0 0 0 0 cmp_out xp xn sp sn zp zn zp zn
+ tinyshunt_core
cload out 0 2p

* Both loops broken at the sense inputs by series voltage injection. The
* sense input is a gate, so the injection point sees a high impedance on that
* side. An L and C break gave garbage above 10 kHz at ss_hot, vcm 1.1 V.
vinj_p sp xp dc 0 ac 1
vinj_n sn xn dc 0 ac 1

.control
* common mode: both injections in phase
ac dec 40 10 1g
let loop_cm = -(v(xp) + v(xn)) / (v(sp) + v(sn))
let mag_cm = abs(loop_cm)
let phase_cm = 180 / pi * cph(loop_cm)
meas ac ugf_cm when mag_cm=1 fall=1
meas ac phase_at_ugf_cm find phase_cm when mag_cm=1 fall=1
let pm_cm_deg = 180 + phase_at_ugf_cm
set pm_cm_value = "$&pm_cm_deg"
set ugf_cm_value = "$&ugf_cm"

* differential mode: injections in antiphase
alter @vinj_n[acphase] = 180
ac dec 40 10 1g
let loop_dm = -(v(xp) - v(xn)) / (v(sp) - v(sn))
let mag_dm = abs(loop_dm)
let phase_dm = 180 / pi * cph(loop_dm)
meas ac ugf_dm when mag_dm=1 fall=1
meas ac phase_at_ugf_dm find phase_dm when mag_dm=1 fall=1
meas ac loop_gain_dm find mag_dm at=10
let pm_dm_deg = 180 + phase_at_ugf_dm
let pm_cm_deg = $pm_cm_value
let ugf_cm_mhz = $ugf_cm_value / 1e6
let ugf_dm_mhz = ugf_dm / 1e6
let pm_deg = min(pm_cm_deg, pm_dm_deg)
echo "pm_cm_deg = $&pm_cm_deg"
echo "pm_dm_deg = $&pm_dm_deg"
echo "ugf_cm_mhz = $&ugf_cm_mhz"
echo "ugf_dm_mhz = $&ugf_dm_mhz"
echo "loop_gain_dm = $&loop_gain_dm"
echo "pm_deg = $&pm_deg"
.endc
.end
