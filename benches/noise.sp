* noise.sp    input-referred noise, 1 kHz to 1 MHz
* ----------------------------------------------------------------------------
.include spice/tinyshunt.spice
.options sparse

* supply through a bond wire
vsupply supply 0 {vdd}
lbond   supply vdd_wire 2n
rbond   vdd_wire vdd 0.1

* inputs from 100 ohm, common mode at mid range
vcm     cm 0 0.9
vdiff   diff 0 dc 0 ac 1
eplus   src_p cm diff 0 0.5
eminus  src_n cm diff 0 -0.5
rinp    src_p inp 100
rinn    src_n inn 100

* reference and bias
vrefsrc ref_src 0 {vref}
rref    ref_src vref 10
ibias   0 ibias {ibias}

xdut vdd 0 inp inn vref ibias out vdd 0 0 0 0 0 0 0 0 0 0 cmp_out tinyshunt
cload out 0 2p

.control
noise v(out) vdiff dec 20 1k 1meg 1
setplot noise1
write noise_density.raw inoise_spectrum onoise_spectrum
setplot noise2
let noise_uv_rms = inoise_total * 1e6
echo "noise_uv_rms = $&noise_uv_rms"
.endc
.end
