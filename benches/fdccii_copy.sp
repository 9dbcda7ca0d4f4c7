* fdccii_copy.sp    X-to-Z current copy gain of the conveyor
* ----------------------------------------------------------------------------
.include build/netlist/bias.spice

* Z held at the Z mirror input level at rest, 1.04 V at tt to 1.15 V at
* ss_cold. It reaches 1.22 V at full scale, where the copy loses about 0.45%.
.param vcm = 0.9
.param vz  = 1.05

* supply through a bond wire, vref through 10 ohm, bias from the bias cell
vsupply supply 0 {vdd}
lbond   supply vdd_wire 2n
rbond   vdd_wire vdd 0.1
vrefsrc ref_src 0 {vref}
rref    ref_src vref 10
ibias   0 ibias {ibias}
xbias   vdd 0 ibias vref ibn_fd ibp_fd ibn_sub ibp_sub ibp_dac ibn_cmp dac_force dac_force bias

* Y inputs from 100 ohm. The divider splits vdiff evenly about vcm, and the
* Y gates draw no current from it.
vcm     cm 0 {vcm}
vdiff   src_p src_n dc 0
rsplitp src_p cm 1k
rsplitn src_n cm 1k
ryp     src_p yp 100
ryn     src_n yn 100

* conveyor on RX drawn as in gain_res, two res_high_po_5p73 units of L 16.4,
* sense inputs tied at the RX heads. The units sit in the deck rather than
* in gain_res, so that the probe below keeps its name when gain_res is drawn.
xconv   vdd 0 yp yn xp xn xp xn zp zn ibn_fd ibp_fd fdccii
xrx1    rx_mid xp 0 sky130_fd_pr__res_high_po_5p73 l=16.4
xrx2    xn rx_mid 0 sky130_fd_pr__res_high_po_5p73 l=16.4

* Z held at the subtractor's input level
vzp     zp 0 {vz}
vzn     zn 0 {vz}

.control
* RX current is read from the body of its first unit, by the name that the
* kit's model gives it, so that no meter sits between the conveyor and RX.
* A renamed model voids the run rather than passing it.
save v(yp) v(yn) v(xp) v(xn) i(vzp) i(vzn) i(vsupply) @r.xrx1.x0.rbody[i]

* +-10 mV at Y, about 5 uA through RX
dc vdiff -10m 10m 10m

* X+ current out of xp into RX, returned by X-
let ix = -@r.xrx1.x0.rbody[i]
let izp = i(vzp)
let izn = i(vzn)
let vx = v(xp) - v(xn)
let vy = v(yp) - v(yn)
let delta_x = ix[2] - ix[0]

* copy gains at DC, each side against its own X current
let copy_gain_p = (izp[2] - izp[0]) / delta_x
let copy_gain_n = (izn[2] - izn[0]) / (-delta_x)
let copy_gain_mean = (copy_gain_p + copy_gain_n) / 2
let copy_error_pct = 100 * max(abs(copy_gain_p - 1), abs(copy_gain_n - 1))
let mean_error_pct = 100 * (copy_gain_mean - 1)

* follower, RX and DC currents
let follow_gain = (vx[2] - vx[0]) / (vy[2] - vy[0])
let rx_ohm = (vx[2] - vx[0]) / delta_x
let ix_quiet_ua = ix[1] * 1e6
let izp_quiet_ua = izp[1] * 1e6
let izn_quiet_ua = izn[1] * 1e6
let ix_drive_ua = ix[2] * 1e6
let izp_drive_ua = izp[2] * 1e6
let izn_drive_ua = izn[2] * 1e6
let supply_ua = -i(vsupply)[1] * 1e6

echo "copy_gain_p = $&copy_gain_p"
echo "copy_gain_n = $&copy_gain_n"
echo "copy_gain_mean = $&copy_gain_mean"
echo "copy_error_pct = $&copy_error_pct"
echo "mean_error_pct = $&mean_error_pct"
echo "follow_gain = $&follow_gain"
echo "rx_ohm = $&rx_ohm"
echo "ix_quiet_ua = $&ix_quiet_ua"
echo "izp_quiet_ua = $&izp_quiet_ua"
echo "izn_quiet_ua = $&izn_quiet_ua"
echo "ix_drive_ua = $&ix_drive_ua"
echo "izp_drive_ua = $&izp_drive_ua"
echo "izn_drive_ua = $&izn_drive_ua"
echo "supply_ua = $&supply_ua"
.endc
.end
