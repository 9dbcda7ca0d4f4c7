* z_mirror.sp    phase margin of both Z mirror loops, broken at zsp and zsn
* ----------------------------------------------------------------------------
.include spice/tinyshunt.spice
.option klu

* supply through a bond wire
vsupply supply 0 {vdd}
lbond   supply vdd_wire 2n
rbond   vdd_wire vdd 0.1

* inputs from 100 ohm, held at a differential level
.param vcm = 0.9
.param vdiff = 0
vcm     cm 0 {vcm}
vdiff   diff 0 {vdiff}
eplus   src_p cm diff 0 0.5
eminus  src_n cm diff 0 -0.5
rinp    src_p inp 100
rinn    src_n inn 100

* reference and bias
vrefsrc ref_src 0 {vref}
rref    ref_src vref 10
ibias   0 ibias {ibias}

* Full trim code, steered to the side that the input loads, so that one
* Z mirror carries its largest current and the other its smallest.
.param trim_full = 1
vsign   sign 0 {vdiff < 0 ? vdd : 0}
vcode   code 0 {trim_full > 0 ? vdd : 0}

xdut vdd 0 inp inn vref ibias out vdd 0 sign code code code code code code 0 0 cmp_out
+ xp xn xp xn zp zn zsp zsn tinyshunt_core
cload out 0 2p

* Each Z mirror is broken at its sense input, which carries the level-shift
* gate and the phase-lead capacitor CL to g, so the load there is no bare gate. A
* voltage and a current injection are combined (Middlebrook's double
* injection), which is exact whatever the loads on the two sides.
vinj_p zsp zp dc 0 ac 1
iinj_p 0 zp dc 0 ac 0
vinj_n zsn zn dc 0 ac 0
iinj_n 0 zn dc 0 ac 0

.control
save v(zp) v(zsp) v(zn) v(zsn) i(vinj_p) i(vinj_n)

* Z+ loop, voltage then current injection
ac dec 40 10 2g
let tv = -v(zp) / v(zsp)
alter @vinj_p[acmag] = 0
alter @iinj_p[acmag] = 1
ac dec 40 10 2g
let to_load = -i(vinj_p)
let ti = (1 - to_load) / to_load
let loop_p = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let mag_p = abs(loop_p)
let phase_p = 180 / pi * cph(loop_p)
meas ac ugf_p when mag_p=1 fall=1
meas ac phase_at_ugf_p find phase_p when mag_p=1 fall=1
meas ac loop_gain_p find mag_p at=10
let pm_p_deg = 180 + phase_at_ugf_p
set pm_p_value = "$&pm_p_deg"
set ugf_p_value = "$&ugf_p"
set gain_p_value = "$&loop_gain_p"

* Z- loop, voltage then current injection
alter @iinj_p[acmag] = 0
alter @vinj_n[acmag] = 1
ac dec 40 10 2g
let tv = -v(zn) / v(zsn)
alter @vinj_n[acmag] = 0
alter @iinj_n[acmag] = 1
ac dec 40 10 2g
let to_load = -i(vinj_n)
let ti = (1 - to_load) / to_load
let loop_n = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let mag_n = abs(loop_n)
let phase_n = 180 / pi * cph(loop_n)
meas ac ugf_n when mag_n=1 fall=1
meas ac phase_at_ugf_n find phase_n when mag_n=1 fall=1
meas ac loop_gain_n find mag_n at=10
let pm_n_deg = 180 + phase_at_ugf_n

* figures
let pm_p_deg = $pm_p_value
let ugf_p_mhz = $ugf_p_value / 1e6
let loop_gain_p = $gain_p_value
let ugf_n_mhz = ugf_n / 1e6
let pm_deg = min(pm_p_deg, pm_n_deg)
echo "pm_p_deg = $&pm_p_deg"
echo "pm_n_deg = $&pm_n_deg"
echo "ugf_p_mhz = $&ugf_p_mhz"
echo "ugf_n_mhz = $&ugf_n_mhz"
echo "loop_gain_p = $&loop_gain_p"
echo "loop_gain_n = $&loop_gain_n"
echo "pm_deg = $&pm_deg"
.endc
.end
