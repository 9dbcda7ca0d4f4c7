# ============================================================================
# cal_sar_sdf.tcl    cell delays of the cal_sar gate netlist
# ============================================================================
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design cal_sar_gates

# same load and edges as flow/constraint.sdc
set_load 0.02 [all_outputs]
set_input_transition 1.0 [all_inputs]

set sdf $::env(SDF)
write_sdf -include_typ -no_timestamp -no_version -digits 3 $sdf

# ----------------------------------------------------------------------------
# trimmed for Icarus
# ----------------------------------------------------------------------------
# Icarus reads the typical value, which the voltage and temperature of the
# header lack, and ignores timing checks, so both are taken out to keep its
# log free of errors that mean nothing.
set file [open $sdf r]
set lines [split [read $file] "\n"]
close $file

set kept {}
set in_check 0
foreach line $lines {
    if {[regexp {^\s*\(TIMINGCHECK} $line]} {
        set in_check 1
    } elseif {$in_check} {
        if {[regexp {^\s*\)\s*$} $line]} { set in_check 0 }
    } elseif {![regexp {^\s*\((VOLTAGE|TEMPERATURE) } $line]} {
        lappend kept $line
    }
}

set file [open $sdf w]
puts -nonewline $file [join $kept "\n"]
close $file
