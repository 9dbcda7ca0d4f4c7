* ============================================================================
* tinyshunt.spice    top level of the current-mode amplifier
* ============================================================================
* The leaves come from the xschem netlists in build/netlist. The core brings
* out the follower sense inputs sp and sn and the Z mirror sense inputs zsp and
* zsn, so that the loop benches can break those loops there. tinyshunt ties
* sp and sn to xp and xn at the RX terminals, and zsp and zsn to zp and zn.
* The bias cell's trim reference loop is closed inside the core, where one net
* joins dac_force and dac_sense.

* ----------------------------------------------------------------------------
* core, sense inputs open
* ----------------------------------------------------------------------------
.subckt tinyshunt_core vdd vss inp inn vref ibias out conn zero
+ trim5 trim4 trim3 trim2 trim1 trim0 half cmp_en cmp_clk cmp_out xp xn sp sn
+ zp zn zsp zsn

* bias
xbias   vdd vss ibias vref ibn_fd ibp_fd ibn_sub ibp_sub ibp_dac ibn_cmp dac_force dac_force
+ bias

* input switches
xswitch vdd vss inp inn yp yn conn zero input_switch

* conveyor and gain resistors
xconv   vdd vss yp yn xp xn sp sn zp zn ibn_fd ibp_fd fdccii
xres    xp xn out vref vss gain_res

* subtractor and trim
xsub    vdd vss zp zn zsp zsn out ibn_sub ibp_sub subtractor
xtrim   vdd vss zp zn trim5 trim4 trim3 trim2 trim1 trim0 half ibp_dac trim_dac

* comparator
xcmp    vdd vss out vref cmp_en cmp_clk cmp_out ibn_cmp comparator

* Wiring between cells, estimated. A drawn cell's extraction brings back
* only its own wires, so the estimates of the schematics moved here: 10 fF at
* the conveyor and 15 fF at gain_res on each X node.
cwire_xp  xp  vss 25f
cwire_xn  xn  vss 25f
cwire_zp  zp  vss 10f
cwire_zn  zn  vss 10f
cwire_out out vss 20f

.ends tinyshunt_core

* ----------------------------------------------------------------------------
* product, follower and Z mirror loops closed
* ----------------------------------------------------------------------------
.subckt tinyshunt vdd vss inp inn vref ibias out conn zero
+ trim5 trim4 trim3 trim2 trim1 trim0 half cmp_en cmp_clk cmp_out
xcore vdd vss inp inn vref ibias out conn zero trim5 trim4 trim3 trim2 trim1 trim0
+ half cmp_en cmp_clk cmp_out xp xn xp xn zp zn zp zn tinyshunt_core
.ends tinyshunt
