# Parameter sets and the kit's ranges, shared by tclsh and Magic

namespace eval params {
    variable kit ihp-sg13g2
    variable devices {sg13_lv_nmos sg13_lv_pmos}
    variable lmin 0.13
    variable wmin 0.15
    # rings are drawn by our own code on the kit's 5 nm grid; Magic's device generators centre each
    # device on its half width, so a W or L between 0.01 um steps comes out 5 nm larger
    variable grid 0.005
    variable device_grid 0.01
}

proc params::fail {message} {
    return -code error -errorcode {PRIMITIVE PARAMS} $message
}

proc params::read_sets {path} {
    if {![file readable $path]} {
        fail "no parameter sets at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set sets [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[catch {llength $line} count] || $count % 2 != 1} {
            fail "unreadable parameter line in $path: $line"
        }
        dict set sets [lindex $line 0] [lrange $line 1 end]
    }
    if {[dict size $sets] == 0} {
        fail "no parameter set in $path"
    }
    return $sets
}

# The library's own proof sets, named by one letter; the channel's sets carry their role's name
proc params::library_sets {path} {
    return [dict filter [read_sets $path] key {[a-z]}]
}

proc params::lookup {path name} {
    set sets [read_sets $path]
    if {![dict exists $sets $name]} {
        fail "no parameter set $name in $path"
    }
    return [dict get $sets $name]
}

proc params::number {set key {minimum ""}} {
    if {![dict exists $set $key]} {
        fail "parameter $key missing"
    }
    set value [dict get $set $key]
    if {![string is double -strict $value]} {
        fail "parameter $key is not a number: $value"
    }
    if {$minimum ne "" && $value < $minimum} {
        fail "parameter $key = $value is under the kit's minimum $minimum"
    }
    return $value
}

proc params::positive {set key} {
    if {[number $set $key] <= 0} {
        fail "parameter $key must be above zero"
    }
}

proc params::off_step {value step} {
    set steps [expr {$value / $step}]
    return [expr {abs($steps - round($steps)) > 1e-6}]
}

proc params::on_grid {key value} {
    variable grid
    if {[off_step $value $grid]} {
        fail "parameter $key = $value is off the $grid um grid"
    }
}

proc params::on_device_grid {key value} {
    variable device_grid
    if {[off_step $value $device_grid]} {
        fail "parameter $key = $value is off the $device_grid um grid of Magic's device generators"
    }
}

proc params::whole {set key minimum} {
    if {![dict exists $set $key]} {
        fail "parameter $key missing"
    }
    set value [dict get $set $key]
    if {![string is integer -strict $value] || $value < $minimum} {
        fail "parameter $key must be a whole number of at least $minimum, not $value"
    }
    return $value
}

proc params::check_kit {set} {
    variable kit
    set name [expr {[dict exists $set kit] ? [dict get $set kit] : $kit}]
    if {$name ne $kit} {
        fail "unknown kit $name; the generators draw for $kit only"
    }
}

proc params::check_known {set keys} {
    foreach key [dict keys $set] {
        if {$key ni $keys} {
            fail "unknown parameter $key"
        }
    }
}

proc params::check_ring {set} {
    check_kit $set
    check_known $set {kit width height ring}
    foreach key {width height} {
        on_grid $key [number $set $key 0]
        if {[dict get $set $key] < 1.0} {
            fail "parameter $key must be at least 1.0 um inside the ring"
        }
    }
    set ring [number $set ring 0]
    on_grid ring $ring
    if {$ring < 0.3} {
        fail "parameter ring = $ring is narrower than one tap contact with its enclosure (0.3 um)"
    }
    return $set
}

proc params::check_mirror {set device} {
    variable devices
    variable lmin
    check_kit $set
    check_known $set {kit device w l fingers ratio current}
    if {[dict exists $set device]} {
        set device [dict get $set device]
    }
    if {$device ni $devices} {
        fail "unknown device $device"
    }
    variable wmin
    set w [number $set w $wmin]
    set l [number $set l $lmin]
    if {$w < 1.1} {
        fail "parameter w = $w leaves no room for two drain tracks (1.1 um at least)"
    }
    on_device_grid w $w
    on_device_grid l $l
    set fingers [whole $set fingers 2]
    if {$fingers % 2} {
        fail "parameter fingers must be even, not $fingers"
    }
    whole $set ratio 1
    positive $set current
    return [dict replace $set device $device]
}

proc params::check_pair {set} {
    variable devices
    variable lmin
    variable wmin
    check_kit $set
    check_known $set {kit device w l fingers current}
    if {![dict exists $set device]} {
        fail "parameter device missing"
    }
    set device [dict get $set device]
    if {$device ni $devices} {
        fail "unknown device $device"
    }
    set w [number $set w $wmin]
    set l [number $set l $lmin]
    on_device_grid w $w
    on_device_grid l $l
    if {$w < 1.7} {
        fail "parameter w = $w leaves no room for three tracks (1.7 um at least)"
    }
    set fingers [whole $set fingers 4]
    if {$fingers % 4} {
        fail "parameter fingers must be a multiple of 4, not $fingers"
    }
    positive $set current
    return $set
}

proc params::check_npn_pair {set} {
    check_kit $set
    check_known $set {kit nx arrangement current}
    set nx [whole $set nx 1]
    if {$nx > 10} {
        fail "parameter nx = $nx is over the kit's 10 emitters"
    }
    if {![dict exists $set arrangement]} {
        fail "parameter arrangement missing"
    }
    set arrangement [dict get $set arrangement]
    if {![regexp {^[AB]+$} $arrangement] || [string first A $arrangement] < 0 || [string first B $arrangement] < 0} {
        fail "parameter arrangement must hold A and B devices and nothing else, not $arrangement"
    }
    positive $set current
    return $set
}

proc params::check_switch {set} {
    variable lmin
    variable wmin
    check_kit $set
    check_known $set {kit kind wn wp l fingers}
    if {![dict exists $set kind]} {
        fail "parameter kind missing"
    }
    set kind [dict get $set kind]
    if {$kind ni {nmos tgate inverter}} {
        fail "unknown kind $kind (nmos, tgate or inverter)"
    }
    set widths wn
    if {$kind eq "nmos"} {
        if {[dict exists $set wp]} {
            fail "parameter wp has no device in kind nmos"
        }
    } else {
        lappend widths wp
    }
    foreach key $widths {
        set w [number $set $key $wmin]
        if {$w < 0.5} {
            fail "parameter $key = $w leaves no room for a via on the contacts (0.5 um at least)"
        }
        on_device_grid $key $w
    }
    on_device_grid l [number $set l $lmin]
    whole $set fingers 1
    return $set
}

proc params::check_moscap {set} {
    variable lmin
    variable wmin
    check_kit $set
    check_known $set {kit w l count}
    set w [number $set w $wmin]
    set l [number $set l $lmin]
    # Magic's generator widens a narrower strip at the contacts, and the routing expects a straight one
    if {$w < 0.3} {
        fail "parameter w = $w leaves no room for a contact on each column (0.3 um at least)"
    }
    on_device_grid w $w
    on_device_grid l $l
    whole $set count 1
    return $set
}

proc params::check_rstring {set} {
    check_kit $set
    check_known $set {kit w l segments taps}
    set w [number $set w 0.5]
    if {$w > 1000} {
        fail "parameter w = $w is over the kit's maximum 1000"
    }
    on_device_grid w $w
    on_device_grid l [number $set l 0.5]
    set segments [whole $set segments 1]
    if {![dict exists $set taps]} {
        fail "parameter taps missing"
    }
    set last 0
    foreach tap [dict get $set taps] {
        if {![string is integer -strict $tap]} {
            fail "tap $tap is not a whole number of segments"
        }
        if {$tap < 1 || $tap >= $segments} {
            fail "tap $tap is outside the string, whose joints run from 1 to [expr {$segments - 1}]"
        }
        if {$tap <= $last} {
            fail "taps must rise along the string from a, and $tap follows $last"
        }
        set last $tap
    }
    return $set
}

proc params::check_cmim {set} {
    check_kit $set
    check_known $set {kit w l rows columns groups}
    foreach key {w l} {
        set value [number $set $key 2.0]
        if {$value > 30.0} {
            fail "parameter $key = $value is over the kit's maximum 30.0"
        }
        on_device_grid $key $value
    }
    set rows [whole $set rows 1]
    set columns [whole $set columns 1]
    set units [expr {($rows + 2) * ($columns + 2)}]
    if {$units > 64} {
        fail "$rows rows by $columns columns make $units units with the dummies, over 64"
    }
    if {![dict exists $set groups]} {
        fail "parameter groups missing"
    }
    set groups [dict get $set groups]
    if {[catch {llength $groups} count] || $count == 0} {
        fail "parameter groups must list the units of each group"
    }
    set sum 0
    foreach units $groups {
        if {![string is integer -strict $units] || $units < 1} {
            fail "parameter groups must hold whole numbers of at least 1, not $units"
        }
        incr sum $units
    }
    if {$sum != $rows * $columns} {
        fail "parameter groups add up to $sum units, but the grid holds [expr {$rows * $columns}]"
    }
    return $set
}
