* follower.sp    conveyor with the real RX, Z held at the subtractor input
* ----------------------------------------------------------------------------

* Z levels from the subtractor bench at tt; the model bench writes each
* corner's own levels over these two lines
.param vz_p = 1.0443
.param vz_n = 1.0443

* supply through a bond wire, bias from the bias cell
vsupply supply 0 dc {vdd} ac 0
lbond   supply vdd_wire 2n
rbond   vdd_wire vdd 0.1
ibias   0 ibias {ibias}
vrefsrc ref_src 0 {vref}
rref    ref_src vref 10
xbias   vdd 0 ibias vref ibn_fd ibp_fd ibn_sub ibp_sub ibp_dac ibn_cmp dac_force dac_force bias

* differential drive about 0.9 V
vcm     cm 0 dc 0.9 ac 0
vdiff   diff 0 dc 0 ac 1
eplus   yp cm diff 0 0.5
eminus  yn cm diff 0 -0.5

* X outputs into RX through ammeters, sensed at the RX heads
xconv   vdd 0 yp yn drive_p drive_n xp xn zp zn ibn_fd ibp_fd fdccii
vsxp    drive_p xp 0
vsxn    drive_n xn 0
vrl     rl_end 0 dc {vref}
xres    xp xn rl_end rl_end 0 gain_res
vzp     zp 0 dc {vz_p} ac 0
vzn     zn 0 dc {vz_n} ac 0

* Z currents as voltages for .noise, 1 V per A
hzp     sense_p 0 vzp 1
hzn     sense_n 0 vzn 1

.control
op
write follower_op.raw v(xp) v(xn) i(vzp) i(vzn) i(vsxp) i(vsxn)

* every node, for the mismatch copies' starting point
write follower_nodes.raw all
let iz_p_quiet_na = i(vzp) * 1e9
let iz_n_quiet_na = i(vzn) * 1e9
echo "iz_p_quiet_na = $&iz_p_quiet_na"
echo "iz_n_quiet_na = $&iz_n_quiet_na"

ac dec 20 100 1g
write follower_dm.raw v(xp) v(xn) i(vzp) i(vzn) i(vsxp) i(vsxn)
let follower_gain = real(v(xp)[0] - v(xn)[0])
let copy_p = real(i(vzp)[0] / i(vsxp)[0])
let copy_n = real(i(vzn)[0] / i(vsxn)[0])
echo "follower_gain = $&follower_gain"
echo "copy_p = $&copy_p"
echo "copy_n = $&copy_n"

alter @vdiff[acmag] = 0
alter @vcm[acmag] = 1
ac dec 20 100 1g
write follower_cm.raw v(xp) v(xn) i(vzp) i(vzn)

alter @vcm[acmag] = 0
alter @vzp[acmag] = 1
ac dec 20 100 1g
write follower_yzp.raw i(vzp)

alter @vzp[acmag] = 0
alter @vzn[acmag] = 1
ac dec 20 100 1g
write follower_yzn.raw i(vzn)

alter @vzn[acmag] = 0
alter @vsupply[acmag] = 1
ac dec 20 100 1g
write follower_supply.raw i(vzp) i(vzn)

alter @vsupply[acmag] = 0
alter @vdiff[acmag] = 1
noise v(sense_p,sense_n) vdiff dec 20 1k 1meg
setplot previous
write follower_noise.raw inoise_spectrum

* point 40 of the sweep is 100 kHz
let noise_100k_nv = inoise_spectrum[40] * 1e9
echo "noise_100k_nv = $&noise_100k_nv"
.endc
.end
