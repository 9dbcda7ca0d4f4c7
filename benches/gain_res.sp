* gain_res.sp    RL to RX ratio of the gain resistors
* ----------------------------------------------------------------------------

* full-scale drops around the reference, 20 mV on an RX unit, 40 mV on an RL unit
vxp     xp 0 {vref + 0.02}
vxn     xn 0 {vref - 0.02}
vout    out 0 {vref + 0.4}
vrefsrc vref 0 {vref}
xdut    xp xn out vref 0 gain_res

.control
op
let rx          = 0.04 / (-i(vxp))
let rl          = 0.4 / (-i(vout))
let ratio       = rl / rx
let ratio_error = (ratio / 5 - 1) * 100
print ratio ratio_error
.endc
.end
