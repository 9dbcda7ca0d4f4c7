* dac.sp    trim DAC codes into held Z nodes
* ----------------------------------------------------------------------------

* Z levels from the subtractor bench at tt; the model bench writes each
* corner's own levels over these two lines
.param vz_p = 1.0443
.param vz_n = 1.0443

* logic high for the pins, readable by the control section
.csparam high = {vdd}

* supply through a bond wire, bias from the bias cell
vsupply supply 0 dc {vdd} ac 0
lbond   supply vdd_wire 2n
rbond   vdd_wire vdd 0.1
ibias   0 ibias {ibias}
vrefsrc ref_src 0 {vref}
rref    ref_src vref 10
xbias   vdd 0 ibias vref ibn_fd ibp_fd ibn_sub ibp_sub ibp_dac ibn_cmp dac_force dac_force bias

vzp     zp 0 dc {vz_p} ac 0
vzn     zn 0 dc {vz_n} ac 0
vtrim5  trim5 0 dc 0
vtrim4  trim4 0 dc 0
vtrim3  trim3 0 dc 0
vtrim2  trim2 0 dc 0
vtrim1  trim1 0 dc 0
vtrim0  trim0 0 dc 0
vhalf   half 0 dc 0
xtrim   vdd 0 zp zn trim5 trim4 trim3 trim2 trim1 trim0 half ibp_dac trim_dac

.control
* zero
op
write dac_zero.raw i(vzp) i(vzn)
let leak_p_pa = i(vzp) * 1e12
let leak_n_pa = i(vzn) * 1e12
echo "leak_p_pa = $&leak_p_pa"
echo "leak_n_pa = $&leak_n_pa"
let zero_p = i(vzp)
set zero_p_text = "$&zero_p"
let zero_n = i(vzn)
set zero_n_text = "$&zero_n"
alter @vsupply[acmag] = 1
ac dec 20 100 1g
write dac_zero_supply.raw i(vzp) i(vzn)
alter @vsupply[acmag] = 0
alter @vzp[acmag] = 1
ac dec 20 100 1g
write dac_yzp.raw i(vzp)
alter @vzp[acmag] = 0
alter @vzn[acmag] = 1
ac dec 20 100 1g
write dac_yzn.raw i(vzn)
alter @vzn[acmag] = 0

* w1
alter @vtrim0[dc] = $&high
op
write dac_w1.raw i(vzp) i(vzn)
let unit_w1_ua = (i(vzp) - ($zero_p_text)) * 1e6
echo "unit_w1_ua = $&unit_w1_ua"

* w2
alter @vtrim1[dc] = $&high
alter @vtrim0[dc] = 0
op
write dac_w2.raw i(vzp) i(vzn)

* w4
alter @vtrim2[dc] = $&high
alter @vtrim1[dc] = 0
op
write dac_w4.raw i(vzp) i(vzn)

* w8
alter @vtrim3[dc] = $&high
alter @vtrim2[dc] = 0
op
write dac_w8.raw i(vzp) i(vzn)

* w16
alter @vtrim4[dc] = $&high
alter @vtrim3[dc] = 0
op
write dac_w16.raw i(vzp) i(vzn)
let unit_w16_ua = (i(vzp) - ($zero_p_text)) * 1e6
echo "unit_w16_ua = $&unit_w16_ua"

* half
alter @vtrim4[dc] = 0
alter @vhalf[dc] = $&high
op
write dac_half.raw i(vzp) i(vzn)
let unit_half_ua = (i(vzp) - ($zero_p_text)) * 1e6
echo "unit_half_ua = $&unit_half_ua"

* full
alter @vtrim4[dc] = $&high
alter @vtrim3[dc] = $&high
alter @vtrim2[dc] = $&high
alter @vtrim1[dc] = $&high
alter @vtrim0[dc] = $&high
op
write dac_full.raw i(vzp) i(vzn)
alter @vsupply[acmag] = 1
ac dec 20 100 1g
write dac_full_supply.raw i(vzp) i(vzn)
alter @vsupply[acmag] = 0

* minus w1
alter @vtrim5[dc] = $&high
alter @vtrim4[dc] = 0
alter @vtrim3[dc] = 0
alter @vtrim2[dc] = 0
alter @vtrim1[dc] = 0
alter @vhalf[dc] = 0
op
write dac_minus_w1.raw i(vzp) i(vzn)
let unit_minus_w1_ua = (i(vzn) - ($zero_n_text)) * 1e6
echo "unit_minus_w1_ua = $&unit_minus_w1_ua"

* minus w2
alter @vtrim1[dc] = $&high
alter @vtrim0[dc] = 0
op
write dac_minus_w2.raw i(vzp) i(vzn)

* minus w4
alter @vtrim2[dc] = $&high
alter @vtrim1[dc] = 0
op
write dac_minus_w4.raw i(vzp) i(vzn)

* minus w8
alter @vtrim3[dc] = $&high
alter @vtrim2[dc] = 0
op
write dac_minus_w8.raw i(vzp) i(vzn)

* minus w16
alter @vtrim4[dc] = $&high
alter @vtrim3[dc] = 0
op
write dac_minus_w16.raw i(vzp) i(vzn)

* minus half
alter @vtrim4[dc] = 0
alter @vhalf[dc] = $&high
op
write dac_minus_half.raw i(vzp) i(vzn)

* minus full
alter @vtrim4[dc] = $&high
alter @vtrim3[dc] = $&high
alter @vtrim2[dc] = $&high
alter @vtrim1[dc] = $&high
alter @vtrim0[dc] = $&high
op
write dac_minus_full.raw i(vzp) i(vzn)
.endc
.end
