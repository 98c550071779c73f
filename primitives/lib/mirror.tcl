# Interdigitated mirror in one diffusion strip, shared by the nmos and pmos families

namespace eval mirror {
    variable clearance 0.6
    # device generator geometry: end region, shared region, contact centre from the gate
    variable end 0.34
    variable shared 0.38
    variable column 0.19
    variable probes 0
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

# Device generator parameters, every via left to our own routing
proc mirror::generator_parameters {w l fingers top} {
    return [list w $w l $l m 1 nf $fingers guard 0 topc $top botc [expr {!$top}] \
        conn_gates 1 full_metal 1 doports 0 viasrc 0 viadrn 0 viagate 0]
}

# Diffusion box of a generated device placed with its lower left at the origin
proc mirror::diffusion_box {device parameters diffusion} {
    variable probes
    set probe mirror_probe[incr probes]
    load $probe -silent
    box 0 0 0 0
    magic::gencell sg13g2::$device probe {*}$parameters
    load $probe -silent
    select clear
    flatten ${probe}_flat
    load ${probe}_flat -silent
    select top cell
    select area $diffusion
    set found [select bbox]
    select clear
    return $found
}

# Place a generated device in cell target so that its diffusion starts at x, y
proc mirror::place {target device parameters diffusion name x y} {
    lassign [diffusion_box $device $parameters $diffusion] x1 y1
    load $target -silent
    box [draw::snap [expr {$x - $x1}]] [draw::snap [expr {$y - $y1}]] \
        [draw::snap [expr {$x - $x1}]] [draw::snap [expr {$y - $y1}]]
    magic::gencell sg13g2::$device $name {*}$parameters
    load $target -silent
}

# Flatten the generated devices into the cell. The routing assumes the generator's spacings,
# so the diffusion must cover exactly 0 0 TOTAL W.
proc mirror::flatten_devices {devices cell diffusion total w} {
    load $devices -silent
    select clear
    flatten $cell
    load $cell -silent
    select top cell
    select area $diffusion
    lassign [select bbox] x1 y1 x2 y2
    select clear
    if {abs($x1) > 0.003 || abs($y1) > 0.003 || abs($x2 - $total) > 0.003 || abs($y2 - $w) > 0.003} {
        error "generated devices cover $x1 $y1 $x2 $y2, expected 0 0 $total $w"
    }
}

# Contact columns of a strip of two-finger units: sources on the even ones, and each odd one
# a drain of its unit's kind
proc mirror::split_columns {centers units drains} {
    set sources {}
    set index 0
    foreach center $centers {
        if {$index % 2} {
            dict lappend drains [lindex $units [expr {$index / 2}]] $center
        } else {
            lappend sources $center
        }
        incr index
    }
    return [list $drains $sources]
}

proc mirror::draw {cell parameters type} {
    variable clearance
    variable end
    variable shared
    variable column

    set w [dict get $parameters w]
    set l [dict get $parameters l]
    set device [dict get $parameters device]
    set ring [expr {$type eq "n" ? 0.6 : 0.7}]
    set diffusion [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set rail [expr {$type eq "n" ? "VSS" : "VDD"}]
    set units [order [expr {[dict get $parameters fingers] / 2}] \
        [expr {[dict get $parameters fingers] / 2 * [dict get $parameters ratio]}]]
    set fingers [expr {2 * [llength $units]}]

    # strip of all units, and a dummy sharing each end column
    set strip [generator_parameters $w $l $fingers 1]
    set dummy [generator_parameters $w $l 1 0]
    set length [expr {2 * $end + $fingers * $l + ($fingers - 1) * $shared}]
    set x0 [expr {$l + $shared}]
    set right_dummy [expr {$x0 + $length - 2 * $end + $shared}]
    set total [expr {2 * $x0 + $length}]
    set devices ${cell}_devices
    place $devices $device $strip $diffusion strip $x0 0
    place $devices $device $dummy $diffusion dummy_left 0 0
    place $devices $device $dummy $diffusion dummy_right $right_dummy 0
    flatten_devices $devices $cell $diffusion $total $w

    # contact columns of the strip, sources even and drains odd
    set centers {}
    for {set finger 0} {$finger < $fingers} {incr finger} {
        lappend centers [expr {$x0 + $end + $finger * ($l + $shared) - $column}]
    }
    lappend centers [expr {$x0 + $length - $end + $column}]
    lassign [split_columns $centers $units {R {} O {}}] drains sources
    set sources [concat [list [expr {$end - $column}] [expr {$right_dummy + $end + $l + $column}]] $sources]

    # sources down to the rail bus
    set left [expr {-$clearance}]
    set right [expr {$total + $clearance}]
    draw::rect metal1 $left -0.60 $right -0.20
    foreach center $sources {
        draw::rect metal1 [expr {$center - 0.13}] -0.20 [expr {$center + 0.13}] 0.10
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

    # diode connection of the reference, up to the gate row
    set center [lindex [dict get $drains R] 0]
    set y [dict get $tracks R]
    draw::rect metal2 [expr {$center - 0.13}] [expr {$y - 0.13}] [expr {$center + 0.13}] [expr {$w + 0.41}]
    draw::rect metal1 [expr {$center - 0.15}] [expr {$w + 0.11}] [expr {$center + 0.15}] [expr {$w + 0.41}]
    draw::rect via1 [expr {$center - 0.10}] [expr {$w + 0.16}] [expr {$center + 0.10}] [expr {$w + 0.36}]

    # ring
    set bottom [expr {-0.60 - $clearance}]
    set top [expr {$w + 0.70 + $clearance}]
    draw::guard $type $left $bottom $right $top $ring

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
