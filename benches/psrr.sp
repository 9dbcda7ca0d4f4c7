* psrr.sp    input-referred supply rejection, figure at 1 MHz
* ----------------------------------------------------------------------------
.include spice/tinyshunt.spice
.option klu

* supply through a bond wire, ripple at the source
vsupply supply 0 dc {vdd} ac 0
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

* control pins sit on the rippling supply, as the logic buffers do
xdut vdd 0 inp inn vref ibias out vdd 0 0 0 0 0 0 0 0 0 0 cmp_out tinyshunt
cload out 0 2p

.control
* Both sweeps have a point at 1 MHz, where the figure is read, and their raw
* files give the datasheet's curve.
ac dec 10 1k 100meg
write psrr_dm.raw v(out)
meas ac gain_dm find vm(out) at=1meg
set gain_dm_value = "$&gain_dm"
alter @vdiff[acmag] = 0
alter @vsupply[acmag] = 1
ac dec 10 1k 100meg
write psrr_supply.raw v(out)
meas ac gain_supply find vm(out) at=1meg
let gain_dm = $gain_dm_value
let psrr_1m_db = 20 * log10(gain_dm / gain_supply)
echo "gain_dm_1m = $&gain_dm"
echo "psrr_1m_db = $&psrr_1m_db"
.endc
.end
