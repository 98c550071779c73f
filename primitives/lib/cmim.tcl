# cap_cmim arrays: unit capacitors in groups, one ring of dummies, plates brought out on Metal3 and Metal4

namespace eval cmim {
    # space between the Metal5 plates of neighbouring columns (M5.f for plates over 10 um)
    variable column_gap 0.6
    # horizontal tracks in the channel under each active row, and the buses to their right
    variable track_first 2.0
    variable track_pitch 0.8
    variable track_width 0.3
    variable channel_margin 0.75
    variable bus_clearance 1.0
    # TopMetal1 tab in the middle of the plate, as wide as the narrowest top plate
    variable tab_half 0.82
}

# Group of each active position, numbered row by row from the lower left. The positions are
# paired with their images through the centre, and every group takes whole pairs, so linear
# gradients cancel. Groups with an odd count take the centre or share the innermost pairs.
proc cmim::arrangement {rows columns groups} {
    set total [expr {$rows * $columns}]
    set centre_row [expr {($rows - 1) / 2.0}]
    set centre_column [expr {($columns - 1) / 2.0}]
    set pairs {}
    set centre ""
    for {set index 0} {$index < $total} {incr index} {
        set image [expr {$total - 1 - $index}]
        if {$image == $index} {
            set centre $index
        } elseif {$index < $image} {
            set row [expr {$index / $columns}]
            set column [expr {$index % $columns}]
            set distance [expr {hypot($row - $centre_row, $column - $centre_column)}]
            lappend pairs [list [format %.6f $distance] $index $image]
        }
    }
    set pairs [lsort -real -index 0 [lsort -integer -index 1 $pairs]]

    set assigned [lrepeat $total 0]
    set odd {}
    set count 0
    foreach size $groups {
        incr count
        if {$size % 2} {
            lappend odd [list $size $count]
        }
    }
    set odd [lsort -integer -index 0 [lsort -integer -index 1 $odd]]
    set left [dict create]
    set count 0
    foreach size $groups {
        dict set left [incr count] $size
    }

    # The smallest odd group takes the centre, and the other odd groups share pairs two by two.
    if {$centre ne "" && [llength $odd]} {
        set group [lindex $odd 0 1]
        lset assigned $centre $group
        dict incr left $group -1
        set odd [lrange $odd 1 end]
    }
    foreach {first second} $odd {
        set pair [lindex $pairs 0]
        set pairs [lrange $pairs 1 end]
        lset assigned [lindex $pair 1] [lindex $first 1]
        lset assigned [lindex $pair 2] [lindex $second 1]
        dict incr left [lindex $first 1] -1
        dict incr left [lindex $second 1] -1
    }

    # Whole pairs go, inner first, to the group with the largest share still to place. A tie goes
    # to the group with fewer units already beside the pair, which interleaves the groups.
    set needed [dict map {group units} $left {expr {$units / 2}}]
    foreach pair $pairs {
        set best ""
        foreach group [dict keys $needed] {
            set still [dict get $left $group]
            if {$still == 0} continue
            set share [expr {double($still) / [dict get $needed $group]}]
            set beside 0
            foreach index [lrange $pair 1 2] {
                set row [expr {$index / $columns}]
                set column [expr {$index % $columns}]
                foreach {dr dc} {-1 0 1 0 0 -1 0 1} {
                    set r [expr {$row + $dr}]
                    set c [expr {$column + $dc}]
                    if {$r < 0 || $r >= $rows || $c < 0 || $c >= $columns} continue
                    if {[lindex $assigned [expr {$r * $columns + $c}]] == $group} {
                        incr beside
                    }
                }
            }
            set key [list $share [expr {-$beside}]]
            if {$best eq "" || [lindex $key 0] > [lindex $best_key 0] + 1e-9 ||
                    (abs([lindex $key 0] - [lindex $best_key 0]) < 1e-9 && [lindex $key 1] > [lindex $best_key 1])} {
                set best $group
                set best_key $key
            }
        }
        lset assigned [lindex $pair 1] $best
        lset assigned [lindex $pair 2] $best
        dict incr left $best -2
    }
    return $assigned
}

proc cmim::ports {groups} {
    set ports {}
    for {set group 1} {$group <= [llength $groups]} {incr group} {
        lappend ports t$group b$group
    }
    lappend ports dum
    return $ports
}

# Plate size and pitch of a unit. The channel under each active row holds its tracks.
proc cmim::geometry {parameters} {
    variable column_gap
    variable track_first
    variable track_pitch
    variable track_width
    variable channel_margin

    set groups [dict get $parameters groups]
    set rows [dict get $parameters rows]
    set columns [dict get $parameters columns]
    set assigned [arrangement $rows $columns $groups]

    # tracks of a row, tops and bottoms with a free slot between
    set slots 0
    set tracks {}
    for {set row 0} {$row < $rows} {incr row} {
        set present [lsort -integer -unique [lrange $assigned [expr {$row * $columns}] \
            [expr {($row + 1) * $columns - 1}]]]
        set order {}
        foreach group $present {
            lappend order t$group
        }
        lappend order ""
        foreach group $present {
            lappend order b$group
        }
        lappend tracks $order
        set slots [expr {max($slots, [llength $order])}]
    }
    set plate_x [expr {[dict get $parameters w] + 1.2}]
    set plate_y [expr {[dict get $parameters l] + 1.2}]
    set channel [expr {$track_first + ($slots - 1) * $track_pitch + $track_width / 2.0 + $channel_margin}]
    return [dict create assigned $assigned tracks $tracks plate_x $plate_x plate_y $plate_y \
        pitch_x [expr {$plate_x + $column_gap}] pitch_y [expr {$plate_y + $channel}]]
}

proc cmim::via {layer x y half} {
    draw::rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# One unit from the kit's generator, its Metal5 plate with the lower left at x y. guard stays 0,
# because the generator draws a cap_rfcmim when it is set.
proc cmim::place_unit {target name w l x y} {
    load $target -silent
    box [draw::snap $x] [draw::snap $y] [draw::snap $x] [draw::snap $y]
    magic::gencell sg13g2::cap_cmim $name w $w l $l nx 1 ny 1 guard 0 doports 0
    load $target -silent
}

proc cmim::draw {cell parameters} {
    variable track_first
    variable track_pitch
    variable track_width
    variable bus_clearance
    variable tab_half

    set w [dict get $parameters w]
    set l [dict get $parameters l]
    set rows [dict get $parameters rows]
    set columns [dict get $parameters columns]
    set groups [dict get $parameters groups]
    set geometry [geometry $parameters]
    dict with geometry {}

    # every unit, dummies included, on one pitch
    set units ${cell}_units
    for {set row 0} {$row < $rows + 2} {incr row} {
        for {set column 0} {$column < $columns + 2} {incr column} {
            place_unit $units unit_${row}_$column $w $l [expr {$column * $pitch_x}] [expr {$row * $pitch_y}]
        }
    }
    load $units -silent
    select clear
    flatten $cell
    load $cell -silent
    select top cell
    select area mimcap
    lassign [select bbox] x1 y1 x2 y2
    select clear
    set expected [list 0.6 0.6 [expr {($columns + 1) * $pitch_x + $plate_x - 0.6}] \
        [expr {($rows + 1) * $pitch_y + $plate_y - 0.6}]]
    foreach got [list $x1 $y1 $x2 $y2] want $expected {
        if {abs($got - $want) > 0.003} {
            error "generated units cover $x1 $y1 $x2 $y2, expected $expected"
        }
    }

    # TopMetal1 tab of every unit down to a TopVia1 on a Metal5 island
    set tab_x [expr {$plate_x / 2.0}]
    for {set row 0} {$row < $rows + 2} {incr row} {
        for {set column 0} {$column < $columns + 2} {incr column} {
            set x [expr {$column * $pitch_x + $tab_x}]
            set y [expr {$row * $pitch_y}]
            draw::rect metal6 [expr {$x - $tab_half}] [expr {$y - 1.32}] [expr {$x + $tab_half}] [expr {$y + 0.8}]
            draw::rect via5 [expr {$x - 0.31}] [expr {$y - 1.0}] [expr {$x + 0.31}] [expr {$y - 0.38}]
            set dummy [expr {$row == 0 || $row == $rows + 1 || $column == 0 || $column == $columns + 1}]
            if {$dummy} {
                # a dummy's top plate is tied to its own bottom plate
                draw::rect metal5 [expr {$x - 0.31}] [expr {$y - 0.4}] [expr {$x + 0.31}] $y
            } else {
                draw::rect metal5 [expr {$x - 0.31}] [expr {$y - 1.5}] [expr {$x + 0.31}] [expr {$y - 1.0}]
                via via4 $x [expr {$y - 1.3}] 0.1
                # bottom plate tab, far enough from the capacitor for Via4 (MIM.i)
                set bottom_x [expr {$column * $pitch_x + 0.5}]
                draw::rect metal5 [expr {$bottom_x - 0.2}] [expr {$y - 0.6}] [expr {$bottom_x + 0.2}] $y
                via via4 $bottom_x [expr {$y - 0.4}] 0.1
            }
        }
    }

    # dummies joined round the ring on Metal5
    set last_row [expr {$rows + 1}]
    set last_column [expr {$columns + 1}]
    for {set column 0} {$column < $last_column} {incr column} {
        foreach row [list 0 $last_row] {
            set x [expr {$column * $pitch_x + $plate_x}]
            set y [expr {$row * $pitch_y}]
            draw::rect metal5 $x [expr {$y + 0.3}] [expr {$x + $pitch_x - $plate_x}] [expr {$y + 1.3}]
        }
    }
    for {set row 0} {$row < $last_row} {incr row} {
        foreach column [list 0 $last_column] {
            set x [expr {$column * $pitch_x}]
            set y [expr {$row * $pitch_y + $plate_y}]
            draw::rect metal5 [expr {$x + 0.3}] $y [expr {$x + 1.3}] [expr {($row + 1) * $pitch_y}]
        }
    }

    # buses right of the array, in the same order
    set nets {}
    for {set group 1} {$group <= [llength $groups]} {incr group} {
        lappend nets t$group
    }
    lappend nets ""
    for {set group 1} {$group <= [llength $groups]} {incr group} {
        lappend nets b$group
    }
    set bus_x [dict create]
    set index 0
    foreach net $nets {
        if {$net ne ""} {
            dict set bus_x $net [expr {($columns + 1) * $pitch_x + $plate_x + $bus_clearance + $index * $track_pitch}]
        }
        incr index
    }

    # Metal4 stubs from each active unit down to its row's Metal3 tracks, and on to the buses
    set half [expr {$track_width / 2.0}]
    set spans [dict create]
    for {set row 1} {$row <= $rows} {incr row} {
        set order [lindex $tracks [expr {$row - 1}]]
        set y0 [expr {$row * $pitch_y}]
        set track_y [dict create]
        set index 0
        foreach net $order {
            if {$net ne ""} {
                dict set track_y $net [expr {$y0 - $track_first - $index * $track_pitch}]
            }
            incr index
        }
        set reach [dict create]
        for {set column 1} {$column <= $columns} {incr column} {
            set group [lindex $assigned [expr {($row - 1) * $columns + $column - 1}]]
            set x0 [expr {$column * $pitch_x}]
            foreach {net x top} [list t$group [expr {$x0 + $tab_x}] [expr {$y0 - 1.15}] \
                    b$group [expr {$x0 + 0.5}] [expr {$y0 - 0.25}]] {
                set y [dict get $track_y $net]
                draw::rect metal4 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] $top
                via via3 $x $y 0.1
                if {![dict exists $reach $net] || $x < [dict get $reach $net]} {
                    dict set reach $net $x
                }
            }
        }
        dict for {net x} $reach {
            set y [dict get $track_y $net]
            set end [dict get $bus_x $net]
            draw::rect metal3 [expr {$x - $half}] [expr {$y - $half}] [expr {$end + $half}] [expr {$y + $half}]
            via via3 $end $y 0.1
            dict lappend spans $net $y
        }
    }
    dict for {net ys} $spans {
        set x [dict get $bus_x $net]
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        # a bus of one track is lengthened to the Metal4 minimum area
        draw::rect metal4 [expr {$x - $half}] [expr {$low - $half}] [expr {$x + $half}] \
            [expr {max($high + $half, $low + 0.5)}]
    }

    # ports at the upper end of each bus, dum on the lower left dummy
    set index 1
    foreach net [ports $groups] {
        if {$net eq "dum"} {
            draw::pin dum metal5 0.3 0.3 1.3 1.3 $index
        } else {
            set x [dict get $bus_x $net]
            set y [tcl::mathfunc::max {*}[dict get $spans $net]]
            draw::pin $net metal4 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $index
        }
        incr index
    }
}

proc cmim::netlist {path cell parameters generator} {
    set w [dict get $parameters w]
    set l [dict get $parameters l]
    set rows [dict get $parameters rows]
    set columns [dict get $parameters columns]
    set groups [dict get $parameters groups]
    set assigned [arrangement $rows $columns $groups]
    set lines {}
    set count 0
    for {set group 1} {$group <= [llength $groups]} {incr group} {
        foreach unit $assigned {
            if {$unit == $group} {
                lappend lines "XC[incr count] t$group b$group cap_cmim w=${w}u l=${l}u"
            }
        }
    }
    set dummies [expr {($rows + 2) * ($columns + 2) - $rows * $columns}]
    for {set dummy 1} {$dummy <= $dummies} {incr dummy} {
        lappend lines "XD$dummy dum dum cap_cmim w=${w}u l=${l}u"
    }
    netlist::write $path $cell [ports $groups] $lines $generator
}
