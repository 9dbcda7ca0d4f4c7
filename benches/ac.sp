* ac.sp    differential gain and bandwidth into 2 pF
* ----------------------------------------------------------------------------
.include spice/tinyshunt.spice
.option klu

* supply through a bond wire
vsupply supply 0 {vdd}
lbond   supply vdd_wire 2n
rbond   vdd_wire vdd 0.1

* inputs from 100 ohm
.param vcm = 0.9
vcm     cm 0 {vcm}
vdiff   diff 0 dc 0 ac 1
eplus   src_p cm diff 0 0.5
eminus  src_n cm diff 0 -0.5
rinp    src_p inp 100
rinn    src_n inn 100

* reference and bias
vrefsrc ref_src 0 {vref}
rref    ref_src vref 10
ibias   0 ibias {ibias}

* amplifying state: series switches on, trim at zero, comparator idle
xdut vdd 0 inp inn vref ibias out vdd 0 0 0 0 0 0 0 0 0 0 cmp_out tinyshunt
cload out 0 2p

.control
ac dec 40 1k 200meg
write ac_response.raw v(out)
meas ac gain_low find vm(out) at=1k
meas ac gain_at_100k find vm(out) at=100k
let corner_level = gain_low / sqrt(2)
meas ac f_3db when vm(out)=$&corner_level fall=last
let bw_mhz = f_3db / 1e6
echo "gain_100k = $&gain_at_100k"
echo "bw_mhz = $&bw_mhz"
.endc
.end
