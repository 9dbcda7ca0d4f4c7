* passives.sp    resistor units, output load and input switches
* ----------------------------------------------------------------------------

* supply through a bond wire, bias from the bias cell
vsupply supply 0 dc {vdd} ac 0
lbond   supply vdd_wire 2n
rbond   vdd_wire vdd 0.1
ibias   0 ibias {ibias}
xbias   vdd 0 ibias vref ibn_fd ibp_fd ibn_sub ibp_sub ibp_dac ibn_cmp dac_force dac_force bias

* RX between held X nodes
vxp     xp 0 dc 0.9 ac 0
vxn     xn 0 dc 0.9

* RL, vref feed, idle comparator and 2 pF, driven at out
vo      out 0 dc {vref} ac 0
vrefsrc ref_src 0 {vref}
rref    ref_src vref 10
xres    xp xn out vref 0 gain_res
cload   out 0 2p
xcmp    vdd 0 out vref 0 0 cmp_out ibn_cmp comparator

* series gates on, 1 mV across each
vswp    sw_inp 0 dc 0.9
vswn    sw_inn 0 dc 0.9
vswyp   sw_yp 0 dc 0.899
vswyn   sw_yn 0 dc 0.899
xswitch vdd 0 sw_inp sw_inn sw_yp sw_yn vdd 0 input_switch

.control
op
write passives_op.raw i(vswp) i(vswn)
let r_on_p_ohm = -1e-3 / i(vswp)
let r_on_n_ohm = -1e-3 / i(vswn)
echo "r_on_p_ohm = $&r_on_p_ohm"
echo "r_on_n_ohm = $&r_on_n_ohm"

alter @vxp[acmag] = 1
ac dec 20 100 1g
write passives_rx.raw i(vxp)
let rx_ohm = -1 / real(i(vxp)[0])
echo "rx_ohm = $&rx_ohm"

alter @vxp[acmag] = 0
alter @vo[acmag] = 1
ac dec 20 100 1g
write passives_load.raw v(out) v(vref) i(vo)
let rl_ohm = real(v(out)[0] - v(vref)[0]) / real(-i(vo)[0])
echo "rl_ohm = $&rl_ohm"
.endc
.end
