# Common-centroid pair in one diffusion strip, for the nmos and pmos sets of cc_pair

namespace eval pair {
    variable clearance 0.6
    # drain track centres from the diffusion edges
    variable track 0.35
    # gate rows from the diffusion edges, the near edge on the generator's gate bars
    variable bar_near 0.14
    variable row_far 0.40
    variable offsets {}
}

# Units of two fingers each, in ABBA groups
proc pair::order {fingers} {
    set units {}
    for {set group 0} {$group < $fingers / 4} {incr group} {
        lappend units A B B A
    }
    return $units
}

# A generated device placed so that its diffusion starts at x, y. Every unit of one kind has the
# same offset, so the probe runs once per kind.
proc pair::place {target device parameters diffusion name x y} {
    variable offsets
    set key [list $device $parameters]
    if {![dict exists $offsets $key]} {
        dict set offsets $key [lrange [mirror::diffusion_box $device $parameters $diffusion] 0 1]
    }
    lassign [dict get $offsets $key] x1 y1
    load $target -silent
    set x [draw::snap [expr {$x - $x1}]]
    set y [draw::snap [expr {$y - $y1}]]
    box $x $y $x $y
    magic::gencell sg13g2::$device $name {*}$parameters
    load $target -silent
}

proc pair::draw {cell parameters} {
    variable clearance
    variable track
    variable bar_near
    variable row_far

    set end $mirror::end
    set shared $mirror::shared
    set column $mirror::column
    set w [dict get $parameters w]
    set l [dict get $parameters l]
    set device [dict get $parameters device]
    set type [expr {$device eq "sg13_lv_nmos" ? "n" : "p"}]
    set ring [expr {$type eq "n" ? 0.6 : 0.7}]
    set diffusion [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set units [order [dict get $parameters fingers]]
    set fingers [expr {2 * [llength $units]}]

    # units overlap in their source columns, A contacted above and B below
    set step [expr {2 * ($l + $shared)}]
    set length [expr {2 * $end + $fingers * $l + ($fingers - 1) * $shared}]
    set x0 [expr {$l + $shared}]
    set right_dummy [expr {$x0 + $length - 2 * $end + $shared}]
    set total [expr {2 * $x0 + $length}]
    set devices ${cell}_devices
    set index 0
    foreach unit $units {
        set top [expr {$unit eq "A"}]
        place $devices $device [mirror::generator_parameters $w $l 2 $top] $diffusion \
            unit$index [expr {$x0 + $index * $step}] 0
        incr index
    }
    set dummy [mirror::generator_parameters $w $l 1 0]
    place $devices $device $dummy $diffusion dummy_left 0 0
    place $devices $device $dummy $diffusion dummy_right $right_dummy 0
    mirror::flatten_devices $devices $cell $diffusion $total $w

    # contact columns, sources even and drains odd
    set centers {}
    for {set index 0} {$index <= $fingers} {incr index} {
        lappend centers [expr {$x0 + $end - $column + $index * ($l + $shared)}]
    }
    set middle [lindex $centers [expr {$fingers / 2}]]
    lassign [mirror::split_columns $centers $units {A {} B {}}] drains sources

    # drain tracks at the edges of the diffusion, the common source between them
    set tracks [dict create A [expr {$w - $track}] B $track S [draw::snap [expr {$w / 2.0}]]]
    dict set drains S $sources
    foreach kind {A B S} {
        set y [dict get $tracks $kind]
        set xs [lsort -real [dict get $drains $kind]]
        foreach center $xs {
            draw::rect via1 [expr {$center - 0.10}] [expr {$y - 0.10}] [expr {$center + 0.10}] [expr {$y + 0.10}]
        }
        draw::rect metal2 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.13}] \
            [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.13}]
    }

    # gate rows over the generator's bars, A above and B below
    foreach kind {A B} {
        set first [lsearch -exact $units $kind]
        set last [lsearch -exact -all $units $kind]
        set x1 [lindex $centers [expr {2 * $first}]]
        set x2 [lindex $centers [expr {2 * [lindex $last end] + 2}]]
        if {$kind eq "A"} {
            draw::rect metal1 $x1 [expr {$w + $bar_near}] $x2 [expr {$w + $row_far}]
        } else {
            draw::rect metal1 $x1 [expr {-$row_far}] $x2 [expr {-$bar_near}]
        }
    }

    # dummy gates and outer columns out to the ring
    set left [expr {-$clearance}]
    set right [expr {$total + $clearance}]
    set outer_left [expr {$end - $column}]
    set outer_right [expr {$right_dummy + $end + $l + $column}]
    draw::rect metal1 $left -0.30 [expr {$outer_left + 0.13}] [expr {$w - 0.07}]
    draw::rect metal1 [expr {$outer_right - 0.13}] -0.30 $right [expr {$w - 0.07}]

    # ring
    set bottom [expr {-0.70 - $clearance}]
    set top [expr {$w + 0.70 + $clearance}]
    draw::guard $type $left $bottom $right $top $ring

    # ports in the middle of the row, where both halves of the source track meet
    set index 1
    foreach {name kind} {da A db B s S} {
        set y [dict get $tracks $kind]
        draw::pin $name metal2 [expr {$middle - 0.10}] [expr {$y - 0.10}] [expr {$middle + 0.10}] [expr {$y + 0.10}] $index
        incr index
    }
    set y [expr {($bar_near + $row_far) / 2.0}]
    draw::pin ga metal1 [expr {$middle - 0.10}] [expr {$w + $y - 0.08}] [expr {$middle + 0.10}] [expr {$w + $y + 0.08}] $index
    incr index
    draw::pin gb metal1 [expr {$middle - 0.10}] [expr {-$y - 0.08}] [expr {$middle + 0.10}] [expr {-$y + 0.08}] $index
    incr index
    draw::pin body metal1 [expr {$left - $ring}] [expr {$bottom - $ring}] $left $bottom $index

    return $units
}

proc pair::netlist {path cell parameters units generator} {
    set device [dict get $parameters device]
    set w [dict get $parameters w]
    set l [dict get $parameters l]
    set lines {}
    set count [dict create A 0 B 0]
    foreach unit $units {
        set drain [expr {$unit eq "A" ? "da" : "db"}]
        set gate [expr {$unit eq "A" ? "ga" : "gb"}]
        foreach finger {1 2} {
            dict incr count $unit
            lappend lines [netlist::mos X$unit[dict get $count $unit] $drain $gate s body $device $w $l]
        }
    }
    foreach dummy {1 2} {
        lappend lines [netlist::mos XD$dummy body body s body $device $w $l]
    }
    netlist::write $path $cell {da ga db gb s body} $lines $generator
}
