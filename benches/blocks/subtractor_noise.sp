* subtractor_noise.sp    subtractor noise into its real load
* ----------------------------------------------------------------------------

* supply through a bond wire, bias from the bias cell
vsupply supply 0 dc {vdd} ac 0
lbond   supply vdd_wire 2n
rbond   vdd_wire vdd 0.1
ibias   0 ibias {ibias}
xbias   vdd 0 ibias vref ibn_fd ibp_fd ibn_sub ibp_sub ibp_dac ibn_cmp dac_force dac_force bias

izp     0 zp dc 0 ac 1
izn     0 zn dc 0
xsub    vdd 0 zp zn zp zn out ibn_sub ibp_sub subtractor
vrefsrc ref_src 0 {vref}
rref    ref_src vref 10
vx      x 0 dc 0.9
xres    x x out vref 0 gain_res
cload   out 0 2p

.control
noise v(out) izp dec 20 1k 1meg
setplot previous
write subtractor_noise.raw inoise_spectrum

* point 40 of the sweep is 100 kHz
let noise_100k_pa = inoise_spectrum[40] * 1e12
echo "noise_100k_pa = $&noise_100k_pa"
.endc
.end
