# ============================================================================
# gain_res.tcl    RX and RL resistor array in one guard ring
# ============================================================================

# ----------------------------------------------------------------------------
# kit figures
# ----------------------------------------------------------------------------
# Sheet and cut resistances in ohm are those of the extract section of the
# kit's Magic technology file. The extraction carries capacitance only, so
# the strap resistance is counted here and printed into the build log.
array set sheet {
    metal1  0.125
    metal2  0.125
    metal3  0.047
}
array set cut {
    via1    4.5
    via2    3.41
}

# cut arrays as Magic's GDS output draws them: border, size, spacing
array set cut_rule {
    via1    {0.055 0.15 0.17}
    via2    {0.040 0.20 0.20}
}

# ----------------------------------------------------------------------------
# array
# ----------------------------------------------------------------------------
# RX sits at +-3.5 pitches from the centre. Both resistors then share the
# centroid, and the mean squared distance from it is 12.25 pitch^2 for RX
# against 11.85 for RL, so a quadratic gradient also moves the ratio little.
# Head and pitch figures are those of the generated array.
set order     {D L L X L L L L L L X L L D}
set units     [llength $order]
set pitch     6.21
set head_half 2.845
set head_in   8.175
set head_out  10.22
set strap     5.69
set ring_in   43.71
set poly_half 2.865

set device [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 \
    w 5.73 l 16.4 nx $units guard 1]

load gain_res
getcell $device child 0 0 parent 0 0

proc centre {index} {
    global pitch units
    return [expr {($index - ($units - 1) / 2.0) * $pitch}]
}

proc um {value} {
    return [format "%.3fum" $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# head band on one side, from head_in outward over the strap width
proc band {side} {
    global head_in strap
    if {$side eq "top"} {
        return [list $head_in [expr {$head_in + $strap}]]
    }
    return [list [expr {-$head_in - $strap}] [expr {-$head_in}]]
}

proc head_box {index side} {
    global head_half head_in head_out
    set x [centre $index]
    if {$side eq "top"} {
        return [list [expr {$x - $head_half}] $head_in [expr {$x + $head_half}] $head_out]
    }
    return [list [expr {$x - $head_half}] [expr {-$head_out}] [expr {$x + $head_half}] [expr {-$head_in}]]
}

proc cuts {via side_length} {
    global cut_rule
    lassign $cut_rule($via) border size space
    return [expr {int(floor(($side_length - 2 * $border + $space) / ($size + $space) + 1e-6))}]
}

# ----------------------------------------------------------------------------
# straps
# ----------------------------------------------------------------------------
puts "order $order, pitch $pitch um, strap width $strap um"

proc log_segment {name layer length width} {
    global sheet
    set squares [expr {$length / $width}]
    set ohms    [expr {$squares * $sheet($layer)}]
    puts [format "strap %-8s %-7s %6.2f um by %4.2f um  %5.2f sq at %5.3f ohm/sq  %6.3f ohm" \
        $name $layer $length $width $squares $sheet($layer) $ohms]
    return $ohms
}

proc log_vias {name via side_length} {
    global cut
    set count [expr {[cuts $via $side_length] ** 2}]
    set ohms  [expr {$cut($via) / $count}]
    puts [format "vias  %-8s %-7s %4d cuts at %4.2f ohm  %6.3f ohm" $name $via $count $cut($via) $ohms]
    return $ohms
}

# metal1 strap between neighbours, over both heads and outward
proc strap_metal1 {name first second side} {
    global head_half
    lassign [band $side] y1 y2
    set x1 [expr {[centre $first] - $head_half}]
    set x2 [expr {[centre $second] + $head_half}]
    rect metal1 $x1 $y1 $x2 $y2
    return [log_segment $name metal1 [expr {[centre $second] - [centre $first]}] [expr {$y2 - $y1}]]
}

# square pad on one head, stacked from metal1 up to the strap layer
proc via_stack {index side top_layer name} {
    global head_half
    lassign [band $side] y1 y2
    set x [centre $index]
    set x1 [expr {$x - $head_half}]
    set x2 [expr {$x + $head_half}]
    set inset 0.1
    set side_length [expr {$x2 - $x1 - 2 * $inset}]

    rect metal1 $x1 $y1 $x2 $y2
    rect metal2 $x1 $y1 $x2 $y2
    rect via1 [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    set ohms [log_vias "$name.$index" via1 $side_length]

    if {$top_layer eq "metal3"} {
        rect metal3 $x1 $y1 $x2 $y2
        rect via2 [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
        set ohms [expr {$ohms + [log_vias "$name.$index" via2 $side_length]}]
    }
    return $ohms
}

# strap on an upper metal from one head to another
proc strap_upper {name first second side layer} {
    global head_half
    lassign [band $side] y1 y2
    set ohms [via_stack $first $side $layer $name]
    set ohms [expr {$ohms + [via_stack $second $side $layer $name]}]
    set x1 [expr {[centre $first] - $head_half}]
    set x2 [expr {[centre $second] + $head_half}]
    rect $layer $x1 $y1 $x2 $y2
    set length [expr {[centre $second] - [centre $first]}]
    return [expr {$ohms + [log_segment $name $layer $length [expr {$y2 - $y1}]]}]
}

# RX from the xp head of unit 3 down, across to unit 10 and up to xn
set rx_ohms [strap_upper rx1 3 10 bottom metal3]

# RL chain from out (unit 1, top) to vref (unit 12, top)
set rl_ohms 0
foreach {name first second side layer} {
    rl1  1  2  bottom metal1
    rl2  2  4  top    metal2
    rl3  4  5  bottom metal1
    rl4  5  6  top    metal1
    rl5  6  7  bottom metal1
    rl6  7  8  top    metal1
    rl7  8  9  bottom metal1
    rl8  9  11 top    metal2
    rl9  11 12 bottom metal1
} {
    if {$layer eq "metal1"} {
        set ohms [strap_metal1 $name $first $second $side]
    } else {
        set ohms [strap_upper $name $first $second $side $layer]
    }
    set rl_ohms [expr {$rl_ohms + $ohms}]
}

puts [format "RX path in metal %.3f ohm, %+.4f%% of gain" $rx_ohms [expr {-$rx_ohms / 2000.0 * 100}]]
puts [format "RL chain in metal %.3f ohm, %+.4f%% of gain" $rl_ohms [expr {$rl_ohms / 10000.0 * 100}]]

# ----------------------------------------------------------------------------
# dummies to the guard ring
# ----------------------------------------------------------------------------
foreach index {0 13} {
    set x [centre $index]
    if {$x < 0} {
        set x1 [expr {-$ring_in}]
        set x2 [expr {$x - $poly_half}]
    } else {
        set x1 [expr {$x + $poly_half}]
        set x2 $ring_in
    }
    rect locali $x1 [expr {$head_in - 0.055}] $x2 [expr {$head_out + 0.06}]
    rect locali $x1 [expr {-$head_out - 0.06}] $x2 [expr {-$head_in + 0.055}]
}

# ----------------------------------------------------------------------------
# ports
# ----------------------------------------------------------------------------
# xp and xn sit on the RX heads, so no metal lies in series between the
# sensed point and RX.
set number 1
foreach {name index side} {
    xp    3   top
    xn    10  top
    out   1   top
    vref  12  top
    vss   0   top
} {
    lassign [head_box $index $side] x1 y1 x2 y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c metal1
    port make $number
    incr number
}

# ----------------------------------------------------------------------------
# output and check
# ----------------------------------------------------------------------------
# Write the GDS before the DRC run. Any later output in the same session,
# after a DRC run or a first write, loses the RPM implant of the resistors,
# and they extract as res_generic_po.
gds write ../../gds/gain_res.gds

select top cell
drc style drc(full)
drc on
drc check
drc catchup
puts [drc listall why]
quit -noprompt
