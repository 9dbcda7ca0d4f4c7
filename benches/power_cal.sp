* power_cal.sp    power after calibration, trim code found on each sample
* ----------------------------------------------------------------------------
.include spice/tinyshunt.spice
.option klu
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply through a bond wire
vsupply supply 0 {vdd}
lbond   supply vdd_wire 2n
rbond   vdd_wire vdd 0.1

* inputs from 100 ohm at zero difference
.param vcm = 0.9
vcm     cm 0 {vcm}
vdiff   diff 0 0
eplus   src_p cm diff 0 0.5
eminus  src_n cm diff 0 -0.5
rinp    src_p inp 100
rinn    src_n inn 100

* reference and bias
vrefsrc ref_src 0 {vref}
rref    ref_src vref 10
ibias   0 ibias {ibias}

* every control pin at a DC level behind a kit buffer, as the logic drives
* it; the search starts in the calibration state, inputs open and shorted
vconn   l_conn    0 0
vzero   l_zero    0 {vdd}
vtrim5  l_trim5   0 0
vtrim4  l_trim4   0 0
vtrim3  l_trim3   0 0
vtrim2  l_trim2   0 0
vtrim1  l_trim1   0 0
vtrim0  l_trim0   0 0
vhalf   l_half    0 0
vcmp_en l_cmp_en  0 0
vcmpclk l_cmp_clk 0 0
vdone   l_done    0 0
xbuf_conn    l_conn    0 0 vdd vdd conn    sky130_fd_sc_hd__buf_2
xbuf_zero    l_zero    0 0 vdd vdd zero    sky130_fd_sc_hd__buf_2
xbuf_trim5   l_trim5   0 0 vdd vdd trim5   sky130_fd_sc_hd__buf_2
xbuf_trim4   l_trim4   0 0 vdd vdd trim4   sky130_fd_sc_hd__buf_2
xbuf_trim3   l_trim3   0 0 vdd vdd trim3   sky130_fd_sc_hd__buf_2
xbuf_trim2   l_trim2   0 0 vdd vdd trim2   sky130_fd_sc_hd__buf_2
xbuf_trim1   l_trim1   0 0 vdd vdd trim1   sky130_fd_sc_hd__buf_2
xbuf_trim0   l_trim0   0 0 vdd vdd trim0   sky130_fd_sc_hd__buf_2
xbuf_half    l_half    0 0 vdd vdd half    sky130_fd_sc_hd__buf_2
xbuf_cmp_en  l_cmp_en  0 0 vdd vdd cmp_en  sky130_fd_sc_hd__buf_2
xbuf_cmp_clk l_cmp_clk 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_2
xbuf_done    l_done    0 0 vdd vdd done    sky130_fd_sc_hd__buf_2
cdone done 0 5f

xdut vdd 0 inp inn vref ibias out conn zero trim5 trim4 trim3 trim2 trim1 trim0
+ half cmp_en cmp_clk cmp_out tinyshunt
cload out 0 2p

.control
save out vref vdd i(vsupply)

* Offset at code 0, then the mean step of the sample's own DAC over full
* scale toward the null. The search of cal_sar keeps the largest magnitude
* that has not carried out past vref, which the mean step gives to within a
* code where the DAC is monotonic. Each op opens a new plot, so values that
* outlive one are kept in variables.
op
let rail = v(vdd)
let error_zero = v(out) - v(vref)
let sign_high = error_zero gt 0
set rail_value = "$&rail"
set error_value = "$&error_zero"
set sign_value = "$&sign_high"
if sign_high
  alter @vtrim5[dc] = $rail_value
end
foreach bit 4 3 2 1 0
  alter @vtrim$bit[dc] = $rail_value
end
op
let step = abs(v(out) - v(vref) - $error_value) / 31
let magnitude = min(31, floor(abs($error_value) / step))
set magnitude_value = "$&magnitude"
foreach bit 4 3 2 1 0
  let level = $rail_value * (floor(magnitude / 2^$bit) - 2 * floor(magnitude / 2^($bit + 1)))
  alter @vtrim$bit[dc] = $&level
end

* That code, the half unit on and the amplifier reconnected with the
* comparator off, as after done. The supply current comes from a transient
* that starts at its operating point; the bias reference current is
* counted as drawn from vdd, and the offsets are referred to the input
* through the nominal gain of 10.
alter @vhalf[dc] = $rail_value
alter @vzero[dc] = 0
alter @vconn[dc] = $rail_value
alter @vdone[dc] = $rail_value
tran 10n 2u
let error_out = v(out) - v(vref)
meas tran supply_current avg i(vsupply) from=1u to=2u
meas tran vdd_level avg v(vdd) from=1u to=2u
meas tran error_after avg error_out from=1u to=2u
let power_mw = (-supply_current + @ibias[dc]) * vdd_level * 1e3
let supply_ua = -supply_current * 1e6
let offset_after_mv = error_after * 100
let offset_code0_mv = $error_value * 100
let trim_code = ($magnitude_value + 0.5) * (1 - 2 * $sign_value)
echo "offset_code0_mv = $&offset_code0_mv"
echo "trim_code = $&trim_code"
echo "offset_after_mv = $&offset_after_mv"
echo "supply_ua = $&supply_ua"
echo "power_mw = $&power_mw"
.endc
.end
