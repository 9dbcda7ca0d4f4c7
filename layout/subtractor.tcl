# ============================================================================
# subtractor.tcl    Z mirrors, I_B sources and turnaround in rows
# ============================================================================
source [file join [file dirname [info script]] lib.tcl]

draw::netlist ../../netlist/subtractor.spice subtractor
draw::power_nets {vdd vss}

# ----------------------------------------------------------------------------
# bias resistors and capacitors
# ----------------------------------------------------------------------------
draw::row passives {RN gap RP1 gap RP2 CZP CZN CLP CLN}

# ----------------------------------------------------------------------------
# Z mirrors
# ----------------------------------------------------------------------------
# Each matched pair is interleaved ABBA finger by finger, so the input and
# output devices of a mirror share one centroid.
draw::row level_shift {
    MNPF:4 MNPS:1 MNB:1 MNNS:1 MNPF:4 MNNF:4 MNNF:4
}
draw::row mirror_pair {
    MNP1:1 MNP2:1 MNP2:1 MNP1:1 MNP1:1 MNP2:1 MNP2:1 MNP1:1
    gap
    MNN1:1 MNN2:1 MNN2:1 MNN1:1 MNN1:1 MNN2:1 MNN2:1 MNN1:1
}
draw::row mirror_cascode {
    MNP1C:2 MNP2C:2 MNP2C:2 MNP1C:2 MNP1C:2 MNP2C:2 MNP2C:2 MNP1C:2
    gap
    MNN1C:2 MNN2C:2 MNN2C:2 MNN1C:2 MNN1C:2 MNN2C:2 MNN2C:2 MNN1C:2
}

# ----------------------------------------------------------------------------
# I_B sources and the turnaround
# ----------------------------------------------------------------------------
draw::row sources {
    MPD:3 MPDC:1
    MPSP:8 MPSN:8 MPSN:8 MPSP:8
    MPSPC:3 MPSNC:3 MPSNC:3 MPSPC:3
}
draw::row turnaround {
    MPT1:4 MPT2:4 MPT2:4 MPT1:4 MPT1:4 MPT2:4 MPT2:4 MPT1:4
}
draw::row turnaround_cascode {
    MPT1C:8 MPT2C:8 MPT2C:8 MPT1C:8 MPT1C:8 MPT2C:8 MPT2C:8 MPT1C:8
}

draw::layout subtractor
draw::finish subtractor ../../gds/subtractor.gds
quit -noprompt
