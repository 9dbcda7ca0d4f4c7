* abort.sp    input switch order when rst_n aborts a calibration
* ----------------------------------------------------------------------------
.include spice/tinyshunt.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* The input holds the live 40 mV drop of the whole bench, so an overlap
* would join it to the shorted Y nodes.
.param vcm = 0.9
.param cal_in = {vcm > 1.0 ? -0.04 : 0.04}

* supply ramp from zero through a bond wire, valid at 2 us
vsupply supply 0 pwl(0 0 2u {vdd})
lbond   supply vdd_wire 2n
rbond   vdd_wire vdd 0.1

* inputs from 100 ohm
vcm     cm 0 {vcm}
vdiff   diff 0 {cal_in}
eplus   src_p cm diff 0 0.5
eminus  src_n cm diff 0 -0.5
rinp    src_p inp 100
rinn    src_n inn 100

* reference and bias
vrefsrc ref_src 0 {vref}
rref    ref_src vref 10
ibias   0 ibias {ibias}

* 1 MHz bench clock, rising at 0.5 us + k us; reset released 5 us after vdd
* and asserted again at 14.75 us, mid-high in the bit 2 cycle of the search
vclock  clock_src 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
rclock  clock_src clock 100
cclock  clock 0 20f
vreset  reset_src 0 pwl(0 0 7u 0 7.002u {vdd} 14.75u {vdd} 14.752u 0)
rreset  reset_src rst_n 100
creset  rst_n 0 20f

* logic inputs
.model to_logic adc_bridge in_low={0.5*vdd-0.1} in_high={0.5*vdd+0.1} rise_delay=100p fall_delay=100p
alogic_in [clock rst_n cmp_out] [d_clock d_rst_n d_cmp_out] to_logic

* calibration logic; both vectors run most significant bit first
.model cal_sar d_cosim simulation="$ROOT/build/cosim/cal_sar_cosim.so" delay=100p
acal [d_cmp_out d_rst_n d_clock]
+ [d_conn d_zero d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_half d_cmp_en d_cmp_clk d_done] cal_sar

* logic outputs through kit buffers on the chip supply
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=200p t_fall=200p
alogic_out [d_conn d_zero d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_half d_cmp_en d_cmp_clk d_done]
+ [l_conn l_zero l_trim5 l_trim4 l_trim3 l_trim2 l_trim1 l_trim0 l_half l_cmp_en l_cmp_clk l_done] to_analog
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

* Gear, KLU and a 20 ns step limit take the run from about 170 s to 65 s at
* tt and move the gap by about 1 ps, since the gate edges still set their
* own short steps.
.option klu method=gear

.control
save rst_n vdd done xdut.xcore.xswitch.series xdut.xcore.xswitch.series_b
+ xdut.xcore.xswitch.shunt xdut.xcore.xswitch.shunt_b
tran 5n 14.85u 0 20n uic

* switch gates, NMOS and PMOS halves
let series_n = v(xdut.xcore.xswitch.series)
let series_p = v(xdut.xcore.xswitch.series_b)
let shunt_n  = v(xdut.xcore.xswitch.shunt)
let shunt_p  = v(xdut.xcore.xswitch.shunt_b)

* reset edges and the half-supply level
meas tran t_release when v(rst_n)=0.9 rise=1
meas tran t_abort when v(rst_n)=0.9 fall=1 td=8u
meas tran vdd_abort find v(vdd) at=$&t_abort
let level = vdd_abort / 2

* A measured time keeps seven digits, 10 ps at 15 us, so every crossing is
* taken as a delay from its reset edge.

* opening: the series halves turn off, then the shunt halves turn on
meas tran series_n_off trig v(rst_n) val=0.9 rise=1 targ series_n val=$&level fall=1 td=$&t_release
meas tran series_p_off trig v(rst_n) val=0.9 rise=1 targ series_p val=$&level rise=1 td=$&t_release
meas tran shunt_n_on trig v(rst_n) val=0.9 rise=1 targ shunt_n val=$&level rise=1 td=$&t_release
meas tran shunt_p_on trig v(rst_n) val=0.9 rise=1 targ shunt_p val=$&level fall=1 td=$&t_release
let series_off = series_n_off * (series_n_off ge series_p_off) + series_p_off * (series_n_off lt series_p_off)
let shunt_on = shunt_n_on * (shunt_n_on le shunt_p_on) + shunt_p_on * (shunt_n_on gt shunt_p_on)
let open_gap_ns = (shunt_on - series_off) * 1e9

* abort: the shunt halves turn off, then the series halves turn on
meas tran shunt_n_off trig v(rst_n) val=0.9 fall=1 td=8u targ shunt_n val=$&level fall=1 td=$&t_abort
meas tran shunt_p_off trig v(rst_n) val=0.9 fall=1 td=8u targ shunt_p val=$&level rise=1 td=$&t_abort
meas tran series_n_on trig v(rst_n) val=0.9 fall=1 td=8u targ series_n val=$&level rise=1 td=$&t_abort
meas tran series_p_on trig v(rst_n) val=0.9 fall=1 td=8u targ series_p val=$&level fall=1 td=$&t_abort
let shunt_off = shunt_n_off * (shunt_n_off ge shunt_p_off) + shunt_p_off * (shunt_n_off lt shunt_p_off)
let series_on = series_n_on * (series_n_on le series_p_on) + series_p_on * (series_n_on gt series_p_on)
let gap_ps = (series_on - shunt_off) * 1e12
let overlap_ps = (gap_ps lt 0) * abs(gap_ps)

* Each gate must cross exactly once after the abort, since a glitch
* between the first and the last crossing would escape the gap.
meas tran shunt_n_last trig v(rst_n) val=0.9 fall=1 td=8u targ shunt_n val=$&level cross=last td=$&t_abort
meas tran shunt_p_last trig v(rst_n) val=0.9 fall=1 td=8u targ shunt_p val=$&level cross=last td=$&t_abort
meas tran series_n_last trig v(rst_n) val=0.9 fall=1 td=8u targ series_n val=$&level cross=last td=$&t_abort
meas tran series_p_last trig v(rst_n) val=0.9 fall=1 td=8u targ series_p val=$&level cross=last td=$&t_abort
let single = (shunt_n_last eq shunt_n_off) and (shunt_p_last eq shunt_p_off)
+ and (series_n_last eq series_n_on) and (series_p_last eq series_p_on)

* shunt on and series off at the abort, the reverse at the end
meas tran shunt_n_before find shunt_n at=$&t_abort
meas tran shunt_p_before find shunt_p at=$&t_abort
meas tran series_n_before find series_n at=$&t_abort
meas tran series_p_before find series_p at=$&t_abort
meas tran shunt_n_after find shunt_n at=14.84u
meas tran shunt_p_after find shunt_p at=14.84u
meas tran series_n_after find series_n at=14.84u
meas tran series_p_after find series_p at=14.84u
meas tran done_after find v(done) at=14.84u
let high = 0.9 * vdd_abort
let low = 0.1 * vdd_abort
let searching = (shunt_n_before gt high) and (shunt_p_before lt low)
+ and (series_n_before lt low) and (series_p_before gt high)
let connected = (shunt_n_after lt low) and (shunt_p_after gt high)
+ and (series_n_after gt high) and (series_p_after lt low) and (done_after lt low)

* half crossings after the abort
let shunt_p_off_ns = shunt_p_off * 1e9
let shunt_n_off_ns = shunt_n_off * 1e9
let series_p_on_ns = series_p_on * 1e9
let series_n_on_ns = series_n_on * 1e9

echo "open_gap_ns = $&open_gap_ns"
echo "shunt_p_off_ns = $&shunt_p_off_ns"
echo "shunt_n_off_ns = $&shunt_n_off_ns"
echo "series_p_on_ns = $&series_p_on_ns"
echo "series_n_on_ns = $&series_n_on_ns"
echo "gap_ps = $&gap_ps"
echo "searching = $&searching"
echo "connected = $&connected"
echo "single = $&single"
if searching and connected and single
  echo "overlap_ps = $&overlap_ps"
end
.endc
.end
