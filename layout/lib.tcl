# ============================================================================
# lib.tcl    device rows and channel routing for Magic
# ============================================================================
# Devices come from the kit's generators, one unit of some fingers each, with
# its own tap ring. Units of a row share ring stripes. Every terminal rises on
# metal3 to a metal4 track in the channel above its row, and nets that reach
# more than one channel meet on a metal3 spine left of the rows.

namespace eval draw {
    variable device
    variable ports   {}
    variable rows    {}
    variable row
    variable unit
    variable units   {}
    variable power   {}
    variable made
    variable riser_pitch 0.64
    variable track_pitch 0.66
    variable spine_pitch 0.72
    variable power_width 2.0
    variable stripe      0.17
}

# ----------------------------------------------------------------------------
# numbers
# ----------------------------------------------------------------------------
proc draw::snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc draw::internal {value} {
    return [expr {int(round($value * 200.0))}]
}

proc draw::place {x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
}

proc draw::rect {layer x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    paint $layer
}

# ----------------------------------------------------------------------------
# schematic netlist
# ----------------------------------------------------------------------------
# Sizes and nets are read from the xschem netlist, so the drawing cannot
# drift from the schematic. A wire-load capacitor there is an error, because
# a drawn cell's schematic must hold none.
proc draw::netlist {path cell} {
    variable device
    variable ports
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text

    set inside 0
    foreach line [split $text "\n"] {
        if {[regexp {^\.subckt\s+(\S+)\s*(.*)$} $line -> name pins]} {
            if {$name eq $cell} {
                set inside 1
                set ports $pins
            }
            continue
        }
        if {!$inside || [string match {\**} $line] || [string trim $line] eq ""} continue
        if {[string match .ends* $line]} break
        if {![string match X* $line]} {
            error "$path: element that no generator draws: $line"
        }
        set words [regexp -inline -all {\S+} $line]
        set at [lsearch -glob $words sky130_fd_pr__*]
        if {$at < 2} {error "$path: no kit model in: $line"}
        set name  [string range [lindex $words 0] 1 end]
        set model [string map {sky130_fd_pr__ ""} [lindex $words $at]]
        set nets  [lrange $words 1 [expr {$at - 1}]]
        set entry [dict create model $model nets $nets]
        foreach key {W L nf} {
            if {[regexp "\\s$key=(\[0-9.eE+-\]+)" $line -> value]} {
                dict set entry $key $value
            }
        }
        if {[string match *fet* $model]} {
            dict set entry kind mos
        } elseif {[string match cap_mim* $model]} {
            dict set entry kind mim
        } elseif {[string match res_* $model]} {
            dict set entry kind res
        } else {
            error "$path: no drawing for $model"
        }
        set device($name) $entry
    }
    if {!$inside} {error "$path: no subcircuit $cell"}
}

# ----------------------------------------------------------------------------
# units and their local geometry
# ----------------------------------------------------------------------------
# Offsets measured on the kit's generator (guard 1, botc 0): finger pitch
# l + 0.29, diffusion shifted down by 0.155 (nfet) or 0.18 (pfet), ring 0.51
# beyond the diffusion at the sides, 0.56 below and 0.87 or 0.92 above.
proc draw::mos_unit {name fingers} {
    variable device
    set entry $device($name)
    set model [dict get $entry model]
    set nf    [dict get $entry nf]
    set width [expr {[dict get $entry W] / double($nf)}]
    set length [dict get $entry L]
    set pitch [expr {$length + 0.29}]
    set pmos  [string match p* $model]
    set shift [expr {$pmos ? 0.18 : 0.155}]
    set top   [expr {$width / 2.0 - $shift}]
    set bottom [expr {-$width / 2.0 - $shift}]
    set half  [expr {$fingers * $pitch / 2.0}]
    lassign [dict get $entry nets] drain gate source bulk

    set unit [dict create name $name kind mos model $model well [expr {$pmos ? "n" : "p"}] \
        params [list w $width l $length nf $fingers guard 1 botc 0] \
        left [expr {-$half - 0.655}] right [expr {$half + 0.655}] \
        low [expr {$bottom - 0.56}] high [expr {$top + ($pmos ? 0.92 : 0.87)}] \
        fingers $fingers]

    set columns {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend columns [expr {-$half + $i * $pitch}]
    }
    set terms {}
    if {$fingers == 1} {
        set middle [expr {min(($top + $bottom) / 2.0, $top - 0.36)}]
        set x0 [lindex $columns 0]
        set x1 [lindex $columns 1]
        lappend terms [list $source strap [expr {$x0 - 0.6}] $x0 $middle [list $x0]]
        lappend terms [list $drain  strap $x1 [expr {$x1 + 0.6}] $middle [list $x1]]
    } else {
        if {$width < 1.2} {error "$name: fingers under 1.2 um cannot take two straps"}
        set even {}
        set odd {}
        foreach x $columns index [lsearch -all $columns *] {
            if {$index % 2} {lappend odd $x} else {lappend even $x}
        }
        foreach {net columns y} [list $source $even [expr {$bottom + 0.25}] $drain $odd [expr {$top - 0.25}]] {
            set lo [lindex $columns 0]
            set hi [lindex $columns end]
            if {[llength $columns] == 1} {
                set lo [expr {$lo - 0.6}]
                set hi [expr {$hi + 0.6}]
            }
            lappend terms [list $net strap $lo $hi $y $columns]
        }
    }
    set first [expr {-$half + $pitch / 2.0}]
    set last  [expr {$half - $pitch / 2.0}]
    set reach [expr {$length / 2.0 - 0.15}]
    if {$reach < 0} {set reach 0}
    set pad [expr {$top + ($pmos ? 0.205 : 0.16)}]
    lappend terms [list $gate gate [expr {$first - $reach}] [expr {$last + $reach}] [expr {$pad + 0.145}] \
        [expr {$first - $length / 2.0 + 0.02}] [expr {$last + $length / 2.0 - 0.02}] $pad]
    set corner [expr {-$half - 0.57}]
    dict set unit bulk [list $bulk ring [expr {$corner - 0.9}] $corner [expr {[dict get $unit high] - 0.085}] $corner]
    dict set unit terms $terms
    return $unit
}

# A MIM unit has its bottom plate on metal3, with a metal4 strap at its
# right edge, and its top plate on metal4. The top plate leaves the unit on
# metal4 above the bottom plate and drops to a metal3 riser there.
proc draw::mim_unit {name} {
    variable device
    set entry $device($name)
    set width  [dict get $entry W]
    set length [dict get $entry L]
    lassign [dict get $entry nets] top bottom
    set plate_x [expr {$width / 2.0 + 0.93}]
    set plate_y [expr {$length / 2.0 + 0.2}]
    set capm_left [expr {-$width / 2.0 - 0.73}]
    set unit [dict create name $name kind mim model [dict get $entry model] well none params [list w $width l $length] \
        left [expr {-$plate_x - 0.8}] right [expr {$plate_x + 0.8}] \
        low [expr {-$length / 2.0 - 1.6}] high [expr {$length / 2.0 + 2.0}] fingers 1]
    set terms {}
    lappend terms [list $top top [expr {$capm_left + 0.5}] [expr {$capm_left + 0.5 + $width / 3.0}] [expr {$length / 2.0 + 1.6}]]
    lappend terms [list $bottom plate [expr {$capm_left + 0.5 + $width / 3.0 + 1.5}] [expr {$plate_x - 0.5}] $plate_y]
    dict set unit terms $terms
    return $unit
}

# res_high_po units stand upright with met1 heads at both ends.
proc draw::res_unit {name} {
    variable device
    set entry $device($name)
    set model [dict get $entry model]
    set length [dict get $entry L]
    if {![regexp {res_high_po_0p35} $model]} {error "$name: only res_high_po_0p35 is drawn here"}
    lassign [dict get $entry nets] plus minus bulk
    set head [expr {$length / 2.0 + 1.0}]
    set unit [dict create name $name kind res model $model well p params [list l $length guard 1] \
        left -0.825 right 0.825 low [expr {-$length / 2.0 - 2.73}] high [expr {$length / 2.0 + 2.73}] fingers 1]
    set terms {}
    lappend terms [list $plus head -1.2 -0.55 $head]
    lappend terms [list $minus head 0.55 1.2 [expr {-$head}]]
    dict set unit bulk [list $bulk ring -1.64 -0.74 [expr {$length / 2.0 + 2.645}] -0.74]
    dict set unit terms $terms
    return $unit
}

# ----------------------------------------------------------------------------
# rows
# ----------------------------------------------------------------------------
# A row is a list of NAME:FINGERS units, left to right, where "gap" breaks
# the shared ring and leaves room, and "gap:N" leaves N um. Neighbouring
# units of one well share their ring stripe, so one bulk riser serves the
# group, taken from the top left corner of its first unit.
proc draw::row {label items} {
    variable device
    variable rows
    variable row
    variable unit
    variable units
    variable stripe

    set x 0.0
    set members {}
    set groups {}
    set group {}
    set previous ""
    foreach item $items {
        if {[regexp {^gap(?::([0-9.]+))?$} $item -> space]} {
            if {$space eq ""} {set space 2.0}
            set x [expr {$x + $space}]
            set previous ""
            continue
        }
        lassign [split $item :] name fingers
        if {![info exists device($name)]} {error "row $label: no device $name in the schematic"}
        switch [dict get $device($name) kind] {
            mos {set shape [mos_unit $name $fingers]}
            mim {set shape [mim_unit $name]}
            res {set shape [res_unit $name]}
        }
        set well [dict get $shape well]
        if {$previous ne "" && $previous eq $well && [dict get $shape kind] eq "mos"} {
            set centre [expr {$x - $stripe - [dict get $shape left]}]
        } else {
            if {$previous ne ""} {set x [expr {$x + 2.0}]}
            set centre [expr {$x - [dict get $shape left]}]
            if {[llength $group]} {lappend groups $group}
            set group {}
        }
        set centre [snap $centre]
        dict set shape x $centre
        dict set shape y [snap [expr {-[dict get $shape low]}]]
        dict set shape row $label
        set id [llength $units]
        set unit($id) $shape
        lappend units $id
        lappend members $id
        lappend group $id
        set x [expr {$centre + [dict get $shape right]}]
        set previous [expr {[dict get $shape kind] eq "mos" ? $well : ""}]
        if {$previous eq ""} {set x [expr {$x + 2.0}]}
    }
    if {[llength $group]} {lappend groups $group}

    foreach group $groups {
        set first [lindex $group 0]
        if {[dict exists $unit($first) bulk]} {
            dict lappend unit($first) terms [dict get $unit($first) bulk]
        }
    }

    set high 0.0
    foreach id $members {
        set high [expr {max($high, [dict get $unit($id) high] - [dict get $unit($id) low])}]
    }
    set row($label) [dict create members $members width $x low 0.0 high $high]
    lappend rows $label
}

# Nets that carry supply current get wide tracks and spines.
proc draw::power_nets {nets} {
    variable power
    set power $nets
}

# ----------------------------------------------------------------------------
# risers
# ----------------------------------------------------------------------------
# Every terminal gets one metal3 riser on its own x inside its strap. Slots
# are handed out by earliest right end, which fits whenever any order fits.
proc draw::assign_risers {label} {
    variable row
    variable unit
    variable riser_pitch
    set wanted {}
    foreach id [dict get $row($label) members] {
        set x0 [dict get $unit($id) x]
        foreach term [dict get $unit($id) terms] {
            lassign $term net kind lo hi y
            lappend wanted [list [expr {$x0 + $lo}] [expr {$x0 + $hi}] $id $term]
        }
    }
    set wanted [lsort -real -index 1 $wanted]
    set last -1e9
    set placed {}
    foreach request $wanted {
        lassign $request lo hi id term
        set x [expr {max($lo, $last + $riser_pitch)}]
        set x [expr {ceil($x / 0.005 - 1e-6) * 0.005}]
        if {$x > $hi + 1e-6} {
            error "row $label: no riser room for [lindex $term 0] of [dict get $unit($id) name]"
        }
        set last $x
        lappend placed [list $x $id $term]
    }
    dict set row($label) risers $placed
}

# ----------------------------------------------------------------------------
# tracks
# ----------------------------------------------------------------------------
# Left-edge packing of net segments into the channel above each row. A net
# that has a spine runs left to it.
proc draw::assign_tracks {spine_name} {
    variable rows
    variable row
    variable power
    variable track_pitch
    variable power_width
    upvar 1 $spine_name spine

    foreach label $rows {
        set span [dict create]
        foreach riser [dict get $row($label) risers] {
            lassign $riser x id term
            set net [lindex $term 0]
            if {[dict exists $span $net]} {
                lassign [dict get $span $net] lo hi
                dict set span $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
            } else {
                dict set span $net [list $x $x]
            }
        }
        set segments {}
        dict for {net range} $span {
            lassign $range lo hi
            set reach 0.5
            if {[info exists spine($net)]} {
                set lo $spine($net)
                if {$net in $power} {set reach [expr {$power_width / 2.0 + 0.1}]}
            }
            lappend segments [list [expr {$lo - $reach}] [expr {$hi + 0.5}] $net]
        }
        set segments [lsort -real -index 0 $segments]

        # supply nets first, one wide track each
        set level 0.4
        set placed {}
        foreach segment $segments {
            lassign $segment lo hi net
            if {$net ni $power} continue
            lappend placed [list $net $lo $hi [expr {$level + $power_width / 2.0}] $power_width]
            set level [expr {$level + $power_width + 0.4}]
        }

        # signal nets packed by their left ends
        set ends {}
        foreach segment $segments {
            lassign $segment lo hi net
            if {$net in $power} continue
            set chosen -1
            for {set t 0} {$t < [llength $ends]} {incr t} {
                if {[lindex $ends $t] + 0.4 <= $lo} {
                    set chosen $t
                    break
                }
            }
            if {$chosen < 0} {
                lappend ends $hi
                set chosen [expr {[llength $ends] - 1}]
            } else {
                lset ends $chosen $hi
            }
            lappend placed [list $net $lo $hi [expr {$level + 0.17 + $chosen * $track_pitch}] 0.34]
        }
        set height [expr {$level + [llength $ends] * $track_pitch + 0.6}]
        if {$height < 2.5} {set height 2.5}
        dict set row($label) tracks $placed
        dict set row($label) channel $height
    }
}

# ----------------------------------------------------------------------------
# drawing
# ----------------------------------------------------------------------------
proc draw::generated {unitdata} {
    variable made
    set model [dict get $unitdata model]
    set key "$model [dict get $unitdata params]"
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}[dict get $unitdata params]]
    }
    return $made($key)
}

proc draw::via_stack {x y {from 1}} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    if {$from <= 1} {rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]}
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc draw::terminal {x0 y0 term riser} {
    lassign $term net kind lo hi y
    set ty [expr {$y0 + $y}]
    switch $kind {
        strap {
            set columns [lindex $term 5]
            if {$columns eq ""} {
                set columns [list $lo]
            }
            foreach column $columns {
                set cx [expr {$x0 + $column}]
                rect metal1 [expr {$cx - 0.13}] [expr {$ty - 0.16}] [expr {$cx + 0.13}] [expr {$ty + 0.16}]
                rect via1 [expr {$cx - 0.13}] [expr {$ty - 0.13}] [expr {$cx + 0.13}] [expr {$ty + 0.13}]
            }
            set left  [expr {$x0 + [lindex $columns 0] - 0.16}]
            set right [expr {$x0 + [lindex $columns end] + 0.16}]
            rect metal2 [expr {min($left, $riser - 0.16)}] [expr {$ty - 0.19}] [expr {max($right, $riser + 0.16)}] [expr {$ty + 0.19}]
            via_stack $riser $ty 2
        }
        gate {
            lassign [lrange $term 5 7] bar_lo bar_hi bar_y
            rect metal1 [expr {$x0 + $bar_lo}] [expr {$y0 + $bar_y}] [expr {$x0 + $bar_hi}] [expr {$y0 + $bar_y + 0.23}]
            rect metal1 [expr {$riser - 0.13}] [expr {$ty - 0.16}] [expr {$riser + 0.13}] [expr {$ty + 0.16}]
            via_stack $riser $ty
        }
        ring {
            set cx [expr {$x0 + [lindex $term 5]}]
            rect mcon [expr {$cx - 0.085}] [expr {$ty - 0.085}] [expr {$cx + 0.085}] [expr {$ty + 0.085}]
            rect metal1 [expr {min($cx, $riser) - 0.16}] [expr {$ty - 0.16}] [expr {max($cx, $riser) + 0.16}] [expr {$ty + 0.16}]
            via_stack $riser $ty
        }
        head {
            rect metal1 [expr {$x0 - 0.13}] [expr {$ty - 0.16}] [expr {$x0 + 0.13}] [expr {$ty + 0.16}]
            rect via1 [expr {$x0 - 0.13}] [expr {$ty - 0.13}] [expr {$x0 + 0.13}] [expr {$ty + 0.13}]
            rect metal2 [expr {min($x0, $riser) - 0.16}] [expr {$ty - 0.19}] [expr {max($x0, $riser) + 0.16}] [expr {$ty + 0.19}]
            via_stack $riser $ty 2
        }
        top {
            rect metal4 [expr {$riser - 0.25}] [expr {$y0 + $y - 2.2}] [expr {$riser + 0.25}] [expr {$ty + 0.25}]
            rect via3 [expr {$riser - 0.16}] [expr {$ty - 0.16}] [expr {$riser + 0.16}] [expr {$ty + 0.16}]
        }
        plate {}
    }
}

proc draw::layout {cell} {
    variable rows
    variable row
    variable unit
    variable units
    variable power
    variable spine_pitch
    variable power_width
    variable device
    variable ports

    # risers, then spines for nets that reach several channels or a port
    foreach label $rows {assign_risers $label}
    set seen [dict create]
    foreach label $rows {
        foreach riser [dict get $row($label) risers] {
            dict lappend seen [lindex $riser 2 0] $label
        }
    }
    set spine_nets {}
    dict for {net labels} $seen {
        if {[llength [lsort -unique $labels]] > 1 || $net in $ports} {lappend spine_nets $net}
    }
    foreach net $ports {
        if {![dict exists $seen $net]} {error "port $net has no terminal in the drawing"}
    }
    set signal {}
    set supply {}
    foreach net [lsort $spine_nets] {
        if {$net in $power} {lappend supply $net} else {lappend signal $net}
    }
    set x -1.0
    foreach net [lreverse $signal] {
        set x [expr {$x - $spine_pitch}]
        set spine($net) [snap $x]
    }
    foreach net $supply {
        set x [expr {$x - 0.6 - $power_width}]
        set spine($net) [snap $x]
    }
    assign_tracks spine

    # rows from the bottom, each with its channel above
    set y 0.0
    foreach label $rows {
        set base [expr {$y - [dict get $row($label) low]}]
        dict set row($label) base $base
        set top [expr {$base + [dict get $row($label) high]}]
        dict set row($label) channel_low $top
        set y [expr {$top + [dict get $row($label) channel]}]
    }

    # generated devices, before the top cell is opened
    foreach id $units {
        generated $unit($id)
    }
    load ${cell}_draft
    box 0 0 0 0

    # units, and one n-well over the PMOS of each row
    foreach label $rows {
        set base [dict get $row($label) base]
        set wells {}
        foreach id [dict get $row($label) members] {
            set shape $unit($id)
            set x [dict get $shape x]
            set y [expr {$base + [dict get $shape y]}]
            getcell [generated $shape] child 0 0 parent [internal $x] [internal $y]
            if {[dict get $shape well] eq "n" && [dict get $shape kind] eq "mos"} {
                lappend wells [list [expr {$x + [dict get $shape left]}] [expr {$y + [dict get $shape low]}] \
                    [expr {$x + [dict get $shape right]}] [expr {$y + [dict get $shape high]}]]
            }
        }
        if {[llength $wells]} {
            set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
            foreach box $wells {
                lassign $box a b c d
                set x1 [expr {min($x1, $a)}]
                set y1 [expr {min($y1, $b)}]
                set x2 [expr {max($x2, $c)}]
                set y2 [expr {max($y2, $d)}]
            }
            rect nwell [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]
        }
    }

    # terminals, risers and tracks
    foreach label $rows {
        set base [dict get $row($label) base]
        set channel [dict get $row($label) channel_low]
        foreach track [dict get $row($label) tracks] {
            lassign $track net lo hi level width
            set ty [expr {$channel + $level}]
            set track_y($label,$net) $ty
            set half [expr {$width / 2.0}]
            rect metal4 $lo [expr {$ty - $half}] $hi [expr {$ty + $half}]
            if {[info exists spine($net)]} {lappend spine_levels($net) $ty}
        }
        foreach riser [dict get $row($label) risers] {
            lassign $riser x id term
            set x0 [dict get $unit($id) x]
            set y0 [expr {$base + [dict get $unit($id) y]}]
            terminal $x0 $y0 $term $x
            lassign $term net kind lo hi y
            set start [expr {$y0 + $y}]
            if {$kind eq "plate"} {set start [expr {$start - 0.5}]}
            if {$kind eq "top"} {set start [expr {$start - 0.05}]}
            set ty $track_y($label,$net)
            rect metal3 [expr {$x - 0.165}] [expr {$start - 0.165}] [expr {$x + 0.165}] [expr {$ty + 0.2}]
            rect via3 [expr {$x - 0.16}] [expr {$ty - 0.16}] [expr {$x + 0.16}] [expr {$ty + 0.16}]
        }
    }

    # spines
    foreach net [array names spine] {
        set levels [lsort -real $spine_levels($net)]
        set x $spine($net)
        set half [expr {$net in $power ? $power_width / 2.0 : 0.16}]
        set reach [expr {$net in $power ? $power_width / 2.0 + 0.1 : 0.5}]
        set lo [expr {[lindex $levels 0] - $reach}]
        set hi [expr {[lindex $levels end] + $reach}]
        rect metal3 [expr {$x - $half}] $lo [expr {$x + $half}] $hi
        foreach ty $levels {
            set cut [expr {$net in $power ? $half - 0.05 : 0.16}]
            set cut_y [expr {$net in $power ? $power_width / 2.0 - 0.05 : 0.16}]
            rect via3 [expr {$x - $cut}] [expr {$ty - $cut_y}] [expr {$x + $cut}] [expr {$ty + $cut_y}]
        }
        set mark($net) [list $x $lo]
    }

    # ports on their spines, other nets named on a track
    set index 1
    foreach net $ports {
        lassign $mark($net) x y
        place [expr {$x - 0.1}] [expr {$y + 0.1}] [expr {$x + 0.1}] [expr {$y + 0.3}]
        label $net c metal3
        port make $index
        incr index
    }
    foreach label $rows {
        foreach track [dict get $row($label) tracks] {
            lassign $track net lo hi level width
            if {[info exists mark($net)] || [info exists named($net)]} continue
            set named($net) 1
            set ty $track_y($label,$net)
            place [expr {$hi - 0.3}] [expr {$ty - 0.1}] [expr {$hi - 0.1}] [expr {$ty + 0.1}]
            label $net c metal4
        }
    }

    # drawn fingers against the schematic
    foreach name [array names device] {set drawn($name) 0}
    foreach id $units {
        incr drawn([dict get $unit($id) name]) [dict get $unit($id) fingers]
    }
    foreach name [lsort [array names device]] {
        set entry $device($name)
        set want [expr {[dict get $entry kind] eq "mos" ? [dict get $entry nf] : 1}]
        if {$drawn($name) != $want} {
            puts "note: $name drawn with $drawn($name) fingers or units, $want in the schematic"
        }
    }
}

# The units overlap on their shared ring stripes, which Magic refuses
# between subcells, so the drawing is flattened into the cell itself.
proc draw::finish {cell gds} {
    load ${cell}_draft
    flatten $cell
    load $cell
    select top cell
    puts "cell $cell: [box values] (internal units)"

    # The GDS goes out before any DRC run, because a later GDS output of the
    # same session drops the resistors' implant layer.
    gds write $gds
    if {[info exists ::env(LAYOUT_DRC)]} {
        drc on
        drc check
        drc catchup
        puts "magic drc: [drc listall count]"
        foreach item [drc listall why] {puts "  $item"}
    }
}
