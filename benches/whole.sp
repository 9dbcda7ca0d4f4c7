* whole.sp    power-up, calibration and amplification, logic co-simulated
* ----------------------------------------------------------------------------
.include spice/tinyshunt.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* The trapezoidal rule rejected a quarter of its steps at the clock and latch
* edges. Gear integration with KLU gives the same figures in under half the
* time, and the step may grow to 20 ns between edges.
.option klu method=gear

* The input holds a live 40 mV drop through calibration, +40 mV at the low
* and middle common mode and -40 mV at the high one, so a shunt switch that
* never closes or a series switch that never opens leaves a false trim.
.param vcm = 0.9
.param cal_in = {vcm > 1.0 ? -0.04 : 0.04}

* supply ramp from zero through a bond wire, valid at 2 us
vsupply supply 0 pwl(0 0 2u {vdd})
lbond   supply vdd_wire 2n
rbond   vdd_wire vdd 0.1

* inputs from 100 ohm: calibration drop, zero, then -40 and +40 mV
vcm     cm 0 {vcm}
vdiff   diff 0 pwl(0 {cal_in} 19.5u {cal_in} 19.52u 0 23.5u 0 23.52u -0.04 26u -0.04 26.02u 0.04)
eplus   src_p cm diff 0 0.5
eminus  src_n cm diff 0 -0.5
rinp    src_p inp 100
rinn    src_n inn 100

* reference and bias
vrefsrc ref_src 0 {vref}
rref    ref_src vref 10
ibias   0 ibias {ibias}

* 1 MHz bench clock, rising at 0.5 us + k us; reset released 5 us after vdd
vclock  clock_src 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
rclock  clock_src clock 100
cclock  clock 0 20f
vreset  reset_src 0 pwl(0 0 7u 0 7.002u {vdd})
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

* Holds the step near 0.1 ns for 12 ns after each of the six strobe edges.
* A coarser step upsets the StrongARM decision at inputs of a millivolt or
* less.
vwindow window 0 pulse(0 1 11.999u 0.1n 0.1n 12n 1u 6)
bfine   fine 0 v = v(window) * sin(6.2832e9 * time)
cfine   fine 0 1f

xdut vdd 0 inp inn vref ibias out conn zero trim5 trim4 trim3 trim2 trim1 trim0
+ half cmp_en cmp_clk cmp_out tinyshunt
cload out 0 2p

.control
save out vref vdd rst_n done cmp_out trim5 trim4 trim3 trim2 trim1 trim0 half i(vsupply)
tran 5n 28.5u 0 20n uic
write calibration.raw v(out) v(vref) v(done)

* calibration time
meas tran t_release when v(rst_n)=0.9 rise=1
meas tran t_done when v(done)=0.9 rise=1
let done_us = (t_done - t_release) * 1e6

* output against vref: raw in the zero phase, then zero, -40 and +40 mV
let error_out = v(out) - v(vref)
meas tran raw_out avg error_out from=11.6u to=11.95u
meas tran zero_out avg error_out from=21.5u to=23.5u
meas tran low_out avg error_out from=25.5u to=26u
meas tran high_out avg error_out from=28u to=28.5u
let gain_measured = (high_out - low_out) / 0.08
let offset_before_mv = raw_out / gain_measured * 1e3
let offset_after_mv = zero_out / gain_measured * 1e3

* power over 2 us of zero input after done, the bias reference current
* counted as drawn from vdd
meas tran supply_current avg i(vsupply) from=21.5u to=23.5u
let power_mw = (-supply_current + @ibias[dc]) * v(vdd)[length(v(vdd)) - 1] * 1e3

* final code
meas tran final_trim5 find v(trim5) at=28.4u
meas tran final_trim4 find v(trim4) at=28.4u
meas tran final_trim3 find v(trim3) at=28.4u
meas tran final_trim2 find v(trim2) at=28.4u
meas tran final_trim1 find v(trim1) at=28.4u
meas tran final_trim0 find v(trim0) at=28.4u
meas tran final_half find v(half) at=28.4u
let level = v(vdd)[length(v(vdd)) - 1] / 2
let magnitude = 16 * (final_trim4 gt level) + 8 * (final_trim3 gt level) + 4 * (final_trim2 gt level) + 2 * (final_trim1 gt level) + (final_trim0 gt level)
let trim_code = magnitude * (1 - 2 * (final_trim5 gt level))
let half_on = final_half gt level

* cmp_out within 10% of a rail at each edge where the logic samples it
let clean_edges = 0
foreach edge 12.499u 13.499u 14.499u 15.499u 16.499u 17.499u
  meas tran cmp_level find v(cmp_out) at=$edge
  meas tran vdd_level find v(vdd) at=$edge
  let clean_edges = clean_edges + ((cmp_level lt 0.1 * vdd_level) or (cmp_level gt 0.9 * vdd_level))
end

let calibrated = (done_us gt 0) and (abs(offset_after_mv) le 1.5) and (clean_edges eq 6)
echo "done_us = $&done_us"
echo "offset_before_mv = $&offset_before_mv"
echo "offset_after_mv = $&offset_after_mv"
echo "power_mw = $&power_mw"
echo "trim_code = $&trim_code"
echo "half_on = $&half_on"
echo "clean_edges = $&clean_edges"
echo "gain_measured = $&gain_measured"
if calibrated
  echo "tran_gain = $&gain_measured"
end
.endc
.end
