* whole_ac.sp    whole amplifier as transistors, ac drive as the ac bench
* ----------------------------------------------------------------------------
.include spice/tinyshunt.spice

* supply through a bond wire
vsupply supply 0 {vdd}
lbond   supply vdd_wire 2n
rbond   vdd_wire vdd 0.1

* inputs from 100 ohm about 0.9 V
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

* amplifying state: series switches on, trim at zero, comparator idle
xdut vdd 0 inp inn vref ibias out vdd 0 0 0 0 0 0 0 0 0 0 cmp_out tinyshunt
cload out 0 2p

.control
ac dec 20 100 1g
write whole_ac.raw v(out)

* point 60 of the sweep is 100 kHz
let gain_100k = mag(v(out)[60])
echo "gain_100k = $&gain_100k"
.endc
.end
