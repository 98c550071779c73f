# Interdigitated mirror in one diffusion strip, shared by the nmos and pmos families

namespace eval mirror {
    variable end 0.36
    variable gap 0.40
    variable clearance 0.6
}

# Units of two fingers each, the reference spread evenly among the outputs
proc mirror::order {reference output} {
    set total [expr {$reference + $output}]
    set units [lrepeat $total O]
    for {set k 0} {$k < $reference} {incr k} {
        set position [expr {int(floor(($k + 0.5) * $total / double($reference)))}]
        lset units $position R
    }
    return $units
}

proc mirror::stripe {x1 x2 y1 y2} {
    set center [expr {($x1 + $x2) / 2.0}]
    return [list [expr {$center - 0.11}] $y1 [expr {$center + 0.11}] $y2]
}

proc mirror::draw {cell parameters type} {
    variable end
    variable gap
    variable clearance

    set w [dict get $parameters w]
    set l [dict get $parameters l]
    set ring [expr {$type eq "n" ? 0.6 : 0.7}]
    set diffusion [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$type eq "n" ? "ndc" : "pdc"}]
    set rail [expr {$type eq "n" ? "VSS" : "VDD"}]
    set units [order [expr {[dict get $parameters fingers] / 2}] \
        [expr {[dict get $parameters fingers] / 2 * [dict get $parameters ratio]}]]

    # gate sequence and the diffusion between gates
    set gates [list D]
    set regions [list end S]
    foreach unit $units {
        lappend gates $unit $unit
        lappend regions D$unit S
    }
    lappend gates D
    lappend regions end

    set x 0.0
    set spans {}
    set gate_x {}
    foreach region $regions gate [concat $gates [list {}]] {
        set width [expr {$region eq "end" ? $end : $gap}]
        lappend spans [list $region $x [expr {$x + $width}]]
        set x [expr {$x + $width}]
        if {$gate ne ""} {
            lappend gate_x [list $gate $x [expr {$x + $l}]]
            set x [expr {$x + $l}]
        }
    }
    set length $x

    load $cell -silent
    draw::rect $diffusion 0 0 $length $w

    # gates, dummies tied down to the rail
    set first ""
    set last ""
    set pad [expr {max($l, 0.30)}]
    foreach entry $gate_x {
        lassign $entry kind x1 x2
        if {$kind eq "D"} {
            set center [expr {($x1 + $x2) / 2.0}]
            draw::rect poly $x1 -0.25 $x2 [expr {$w + 0.18}]
            draw::rect poly [expr {$center - $pad / 2.0}] -0.55 [expr {$center + $pad / 2.0}] -0.25
            draw::rect pc [expr {$center - 0.08}] -0.48 [expr {$center + 0.08}] -0.32
        } else {
            draw::rect poly $x1 -0.18 $x2 [expr {$w + 0.40}]
            if {$first eq ""} {set first $x1}
            set last $x2
        }
    }

    # gate bus
    draw::rect poly $first [expr {$w + 0.40}] $last [expr {$w + 0.70}]
    draw::rect pc [expr {$first + 0.07}] [expr {$w + 0.47}] [expr {$last - 0.07}] [expr {$w + 0.63}]
    draw::rect metal1 [expr {$first + 0.02}] [expr {$w + 0.42}] [expr {$last - 0.02}] [expr {$w + 0.68}]

    # source and drain contacts
    set drains {R {} O {}}
    foreach entry $spans {
        lassign $entry region x1 x2
        if {$region eq "end"} {
            set x1 [expr {$x1 == 0 ? 0.04 : $x2 - 0.26}]
            set x2 [expr {$x1 + 0.22}]
        }
        lassign [stripe $x1 $x2 0 0] left - right -
        set center [expr {($left + $right) / 2.0}]
        draw::rect $contact [expr {$center - 0.08}] 0.07 [expr {$center + 0.08}] [expr {$w - 0.07}]
        if {[string index $region 0] eq "D"} {
            draw::rect metal1 $left 0.02 $right [expr {$w - 0.02}]
            dict lappend drains [string index $region 1] $center
        } else {
            draw::rect metal1 $left -0.20 $right [expr {$w - 0.02}]
        }
    }

    # drain tracks on metal2, the reference on top
    set tracks [dict create R [expr {$w - 0.35}] O [expr {$w - 0.85}]]
    foreach kind {R O} {
        set y [dict get $tracks $kind]
        set xs [lsort -real [dict get $drains $kind]]
        foreach center $xs {
            draw::rect via1 [expr {$center - 0.10}] [expr {$y - 0.10}] [expr {$center + 0.10}] [expr {$y + 0.10}]
        }
        set x1 [expr {[lindex $xs 0] - 0.15}]
        set x2 [expr {max([lindex $xs end] + 0.15, $x1 + 0.70)}]
        draw::rect metal2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
    }

    # diode connection of the reference
    set center [lindex [dict get $drains R] 0]
    set y [dict get $tracks R]
    draw::rect metal2 [expr {$center - 0.13}] [expr {$y - 0.13}] [expr {$center + 0.13}] [expr {$w + 0.72}]
    draw::rect via1 [expr {$center - 0.10}] [expr {$w + 0.45}] [expr {$center + 0.10}] [expr {$w + 0.65}]

    # rail bus into the ring
    set left [expr {-$clearance}]
    set right [expr {$length + $clearance}]
    set bottom [expr {-0.60 - $clearance}]
    set top [expr {$w + 0.70 + $clearance}]
    draw::rect metal1 $left -0.60 $right -0.20
    if {$type eq "n"} {
        draw::sub_ring $left $bottom $right $top $ring
    } else {
        draw::rect nwell $left $bottom $right $top
        draw::nwell_ring $left $bottom $right $top $ring
    }

    # ports
    set xs [lsort -real [dict get $drains R]]
    set y [dict get $tracks R]
    draw::pin in metal2 [expr {[lindex $xs 0] - 0.10}] [expr {$y - 0.10}] [expr {[lindex $xs 0] + 0.10}] [expr {$y + 0.10}] 1
    set xs [lsort -real [dict get $drains O]]
    set y [dict get $tracks O]
    draw::pin out metal2 [expr {[lindex $xs 0] - 0.10}] [expr {$y - 0.10}] [expr {[lindex $xs 0] + 0.10}] [expr {$y + 0.10}] 2
    draw::pin $rail metal1 [expr {$left - $ring}] [expr {$bottom - $ring}] $left $bottom 3

    return [list $units $rail]
}

proc mirror::netlist {path cell parameters units rail generator} {
    set device [dict get $parameters device]
    set w [dict get $parameters w]
    set l [dict get $parameters l]
    set lines {}
    set count [dict create R 0 O 0]
    foreach unit $units {
        set drain [expr {$unit eq "R" ? "in" : "out"}]
        foreach finger {1 2} {
            dict incr count $unit
            lappend lines [netlist::mos X$unit[dict get $count $unit] $drain in $rail $rail $device $w $l]
        }
    }
    foreach dummy {1 2} {
        lappend lines [netlist::mos XD$dummy $rail $rail $rail $rail $device $w $l]
    }
    netlist::write $path $cell [list in out $rail] $lines $generator
}
