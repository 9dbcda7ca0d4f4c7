* subtractor.sp    current subtractor, ideal drive at Z, out held at vref
* ----------------------------------------------------------------------------

* supply through a bond wire, bias from the bias cell
vsupply supply 0 dc {vdd} ac 0
lbond   supply vdd_wire 2n
rbond   vdd_wire vdd 0.1
ibias   0 ibias {ibias}
vrefsrc ref_src 0 {vref}
rref    ref_src vref 10
xbias   vdd 0 ibias vref ibn_fd ibp_fd ibn_sub ibp_sub ibp_dac ibn_cmp dac_force dac_force bias

izp     0 zp dc 0 ac 0
izn     0 zn dc 0 ac 0
vout    out 0 dc {vref} ac 0
xsub    vdd 0 zp zn zp zn out ibn_sub ibp_sub subtractor

.control
op
write subtractor_op.raw v(zp) v(zn) i(vout)
let vz_p = v(zp)
let vz_n = v(zn)
let i_out_quiet_na = i(vout) * 1e9
echo "vz_p = $&vz_p"
echo "vz_n = $&vz_n"
echo "i_out_quiet_na = $&i_out_quiet_na"

alter @izp[acmag] = 1
ac dec 20 100 1g
write subtractor_zp.raw v(zp) v(zn) i(vout)
let gain_zp = real(i(vout)[0])
echo "gain_zp = $&gain_zp"

alter @izp[acmag] = 0
alter @izn[acmag] = 1
ac dec 20 100 1g
write subtractor_zn.raw v(zp) v(zn) i(vout)
let gain_zn = -real(i(vout)[0])
echo "gain_zn = $&gain_zn"

alter @izn[acmag] = 0
alter @vout[acmag] = 1
ac dec 20 100 1g
write subtractor_out.raw i(vout)

alter @vout[acmag] = 0
alter @vsupply[acmag] = 1
ac dec 20 100 1g
write subtractor_supply.raw v(zp) v(zn) i(vout)
.endc
.end
