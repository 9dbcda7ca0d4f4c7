# ============================================================================
# cal_sar_gates.tcl    cal_sar synthesised to sky130_fd_sc_hd cells
# ============================================================================
# Every command goes through yosys, since Tcl's own rename would be taken in
# place of the yosys one.
set rtl     $::env(RTL)
set liberty $::env(LIBERTY)
set netlist $::env(NETLIST)

# ----------------------------------------------------------------------------
# synthesis
# ----------------------------------------------------------------------------
yosys read_liberty -lib $liberty
yosys read_slang $rtl
yosys synth -top cal_sar -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
yosys opt_clean -purge
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO

# ----------------------------------------------------------------------------
# names
# ----------------------------------------------------------------------------
# Each flop is named after the register it holds (zero_reg, isolated_reg),
# because tests/cases/abort_reset_skew.sdf addresses them by name. The module
# is renamed so that a bench can hold it beside the RTL.
yosys rename -wire -suffix _reg t:sky130_fd_sc_hd__df*
yosys rename cal_sar cal_sar_gates
yosys opt_clean
yosys write_verilog -noattr -noexpr $netlist
