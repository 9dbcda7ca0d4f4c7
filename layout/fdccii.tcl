# ============================================================================
# fdccii.tcl    FDCCII core in rows of kit devices
# ============================================================================
source [file join [file dirname [info script]] lib.tcl]

draw::netlist ../../netlist/fdccii.spice fdccii
draw::power_nets {vdd vss}

# ----------------------------------------------------------------------------
# tails, buffer sinks and the NMOS bias
# ----------------------------------------------------------------------------
draw::row tail_low    {M3_p:14 M3_n:14 MB3:2 MB11:2 MB15:1 MB16:3 MB18:2}
draw::row tail_high   {M3_p:14 M3_n:14 MB6:1}
draw::row buffer_low  {M25_p:13 M25_n:13 MB1:6}
draw::row buffer_high {M25_p:13 M25_n:13 MB1:6}

# ----------------------------------------------------------------------------
# NMOS signal devices, the two sides mirrored about the translinear stack
# ----------------------------------------------------------------------------
# Matched pairs are interleaved ABBA, so each pair shares one centroid.
draw::row signal_n {
    M24_p:4 M24_p:4
    M1_p:2 M2_p:2 M2_p:2 M1_p:2 M1_p:2 M2_p:2 M2_p:2 M1_p:2
    M8_p:1 M9_p:1 M10_p:1 M11_p:1 M22_p:1 M23_p:1
    M18_p:1 M19_p:1 M19_p:1 M18_p:1
    M16_p:1 M17_p:1 M17_p:1 M16_p:1 M21_p:1
    MB9:1 MB8:1
    M21_n:1 M16_n:1 M17_n:1 M17_n:1 M16_n:1
    M18_n:1 M19_n:1 M19_n:1 M18_n:1
    M23_n:1 M22_n:1 M11_n:1 M10_n:1 M9_n:1 M8_n:1
    M1_n:2 M2_n:2 M2_n:2 M1_n:2 M1_n:2 M2_n:2 M2_n:2 M1_n:2
    M24_n:4 M24_n:4
}

# ----------------------------------------------------------------------------
# PMOS signal devices
# ----------------------------------------------------------------------------
# The pull-up, its Z copy and the quarter sense device share one centroid.
draw::row signal_p {
    M6_p:1 M7_p:1 M7_p:1 M6_p:1
    M14_p:1 M15_p:1 M15_p:1 M14_p:1 M14_p:1 M15_p:1 M15_p:1 M14_p:1
    M12_p:1 M13_p:1 M13_p:1 M12_p:1 M20_p:1 M12_p:1 M13_p:1 M13_p:1 M12_p:1
    gap
    M12_n:1 M13_n:1 M13_n:1 M12_n:1 M20_n:1 M12_n:1 M13_n:1 M13_n:1 M12_n:1
    M14_n:1 M15_n:1 M15_n:1 M14_n:1 M14_n:1 M15_n:1 M15_n:1 M14_n:1
    M6_n:1 M7_n:1 M7_n:1 M6_n:1
}

# Eleven fingers a side, the second half mirrors the first with the devices
# swapped, so each pair shares one centroid. The source diodes and the
# buffer return sources close each row, the lvt units apart from the
# standard ones.
draw::row fold_p {
    M4_p:2 M5_p:2 M4_p:2 M5_p:2 M4_p:2 M5_p:1
    M4_p:1 M5_p:2 M4_p:2 M5_p:2 M4_p:2 M5_p:2
    MB17:5 gap M26_p:7 M26_p:6
}
draw::row fold_n {
    M4_n:2 M5_n:2 M4_n:2 M5_n:2 M4_n:2 M5_n:1
    M4_n:1 M5_n:2 M4_n:2 M5_n:2 M4_n:2 M5_n:2
    MB14:2 gap M26_n:7 M26_n:6 MB19:3
}

# ----------------------------------------------------------------------------
# buffer cascodes, PMOS bias and capacitors
# ----------------------------------------------------------------------------
draw::row feed      {M27_p:8 M27_p:8 M27_n:8 M27_n:8 MB2:4 MB2:4 MB7:5 MB5:2 MB4:1 MB10:1 MB12:2 MB13:1}
draw::row caps_low  {C1_p C10_p C2 C3}
draw::row caps_high {C1_n C10_n C4 C5}

draw::layout fdccii
draw::finish fdccii ../../gds/fdccii.gds
quit -noprompt
