* subtractor_gain.sp    current gain of the subtractor from each Z input
* ----------------------------------------------------------------------------
* The bias cell stays a schematic, so its netlist is read here.
.include build/netlist/bias.spice

* supply through a bond wire, vref through 10 ohm, bias from the bias cell
vsupply supply 0 {vdd}
lbond   supply vdd_wire 2n
rbond   vdd_wire vdd 0.1
vrefsrc ref_src 0 {vref}
rref    ref_src vref 10
ibias   0 ibias {ibias}
xbias   vdd 0 ibias vref ibn_fd ibp_fd ibn_sub ibp_sub ibp_dac ibn_cmp dac_force dac_force bias

* Z inputs as the conveyor drives them, a current with 5 MOhm beside it
izp     0 zp dc 0
izn     0 zn dc 0
rzp     zp 0 5meg
rzn     zn 0 5meg

* out held at the reference, sense inputs tied as at the top level
vout    out 0 {vref}
xsub    vdd 0 zp zn zp zn out ibn_sub ibp_sub subtractor

.control
save v(zp) v(zn) i(vout)

* quiescent levels
op
let z_p_v = v(zp)
let z_n_v = v(zn)
let out_quiet_ua = 1e6 * i(vout)
set z_p_value = "$&z_p_v"
set z_n_value = "$&z_n_v"
set quiet_value = "$&out_quiet_ua"

* Z+ over the full swing
dc izp -20u 20u 20u
let gain_p = (i(vout)[2] - i(vout)[0]) / 40u
let z_p_max_v = vecmax(v(zp))
set gain_p_value = "$&gain_p"
set z_p_max_value = "$&z_p_max_v"

* Z- over the full swing
dc izn -20u 20u 20u
let gain_n = (i(vout)[0] - i(vout)[2]) / 40u
let z_n_max_v = vecmax(v(zn))

* figures
let gain_p = $gain_p_value
let z_p_max_v = $z_p_max_value
let z_p_v = $z_p_value
let z_n_v = $z_n_value
let out_quiet_ua = $quiet_value
let sub_gain = (gain_p + gain_n) / 2
let gain_error_pct = 100 * (sub_gain - 1)
let imbalance_pct = 100 * (gain_p - gain_n) / sub_gain
echo "gain_p = $&gain_p"
echo "gain_n = $&gain_n"
echo "sub_gain = $&sub_gain"
echo "gain_error_pct = $&gain_error_pct"
echo "imbalance_pct = $&imbalance_pct"
echo "z_p_v = $&z_p_v"
echo "z_n_v = $&z_n_v"
echo "z_p_max_v = $&z_p_max_v"
echo "z_n_max_v = $&z_n_max_v"
echo "out_quiet_ua = $&out_quiet_ua"
.endc
.end
