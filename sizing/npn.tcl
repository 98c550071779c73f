# Sweep npn: VBE, gm and base current of the npn13G2 against collector current

namespace eval sizing::npn {
    variable emitters {1 2 4 8}
    # collector above the base
    variable lift 0.35
    # the collector current is LOW times 10^x, with x swept in 200 steps a decade, a little past
    # both ends so that gm has neighbours at 10 uA and 1 mA
    variable steps {-0.05 2.05 0.005}
    variable low 10e-6
    variable high 1e-3
    # Q1 and Q2 share their base and emitters, so every device must carry the same current
    variable nx 4
    variable design {Q1 {current 250e-6 devices 2} Q2 {current 125e-6 devices 1}}
    variable points {10e-6 31.6e-6 100e-6 316e-6 1e-3}
}

proc sizing::npn::names {} {
    variable emitters
    set names v-sweep
    foreach count $emitters {
        lappend names vbe$count ic$count ib$count
    }
    return $names
}

proc sizing::npn::currents {} {
    variable design
    set currents {}
    dict for {name device} $design {
        lappend currents $name [dict get $device current]
    }
    return $currents
}

proc sizing::npn::deck {context} {
    variable emitters
    variable lift
    variable steps
    variable low
    set elements [list "Vsweep decades 0 0"]
    foreach count $emitters {
        lappend elements "" "* Nx $count" \
            "Bic$count 0 c$count I = $low * pow(10, v(decades))" \
            "Vic$count c$count q$count 0" \
            "Ebase$count lift$count 0 c$count 0 1" \
            "Vlift$count lift$count b$count $lift" \
            "XQ$count q$count b$count 0 0 npn13G2 Nx=$count le=0.9u we=0.07u"
    }
    set control [list "dc Vsweep [join $steps]"]
    set vectors {}
    foreach count $emitters {
        lappend control "let vbe$count = v(b$count)" "let ic$count = i(vic$count)" "let ib$count = i(vlift$count)"
        lappend vectors vbe$count ic$count ib$count
    }
    lappend control "wrdata npn.txt [join $vectors]"
    return [sizing::deck "PAMPA sizing: npn13G2 VBE, gm and base current against collector current, Nx [join $emitters {, }]" \
        $elements $control]
}

# Each Nx as ic, vbe, ib and gm lists, at the interior steps where gm has both neighbours
proc sizing::npn::curves {path} {
    variable emitters
    variable low
    variable high
    set names [names]
    set rows [sizing::table $path $names 3]
    set curves [dict create]
    foreach count $emitters {
        set ic [sizing::column $rows $names ic$count]
        set vbe [sizing::column $rows $names vbe$count]
        set ib [sizing::column $rows $names ib$count]
        if {[lindex $ic 0] <= 0 || ![sizing::rising $ic]} {
            sizing::fail "$path: the collector current of Nx $count does not rise from above zero"
        }
        if {![sizing::rising $vbe]} {
            sizing::fail "$path: VBE of Nx $count does not rise with its collector current"
        }
        foreach value $ib {
            if {$value <= 0} {
                sizing::fail "$path: a base current of Nx $count is not above zero"
            }
        }
        if {[lindex $ic 1] > $low || [lindex $ic end-1] < $high} {
            sizing::fail [format "%s: Nx %d has gm from %.4g to %.4g A, not over %.4g to %.4g A" \
                $path $count [lindex $ic 1] [lindex $ic end-1] $low $high]
        }
        set gm {}
        foreach i0 [lrange $ic 0 end-2] i2 [lrange $ic 2 end] v0 [lrange $vbe 0 end-2] v2 [lrange $vbe 2 end] {
            lappend gm [expr {($i2 - $i0) / ($v2 - $v0)}]
        }
        dict set curves $count [dict create ic [lrange $ic 1 end-1] vbe [lrange $vbe 1 end-1] \
            ib [lrange $ib 1 end-1] gm $gm]
    }
    return $curves
}

# VBE, gm, IB and beta of one curve at a collector current; gm and IB go on a log-log line
proc sizing::npn::at {curve current} {
    set logs [lmap value [dict get $curve ic] {expr {log($value)}}]
    set x [expr {log($current)}]
    set vbe [sizing::interpolate $logs [dict get $curve vbe] $x]
    set gm [expr {exp([sizing::interpolate $logs [lmap v [dict get $curve gm] {expr {log($v)}}] $x])}]
    set ib [expr {exp([sizing::interpolate $logs [lmap v [dict get $curve ib] {expr {log($v)}}] $x])}]
    return [dict create current $current vbe $vbe gm $gm ib $ib beta [expr {$current / $ib}]]
}

proc sizing::npn::thermal {settings} {
    return [expr {1.380649e-23 * ([dict get $settings temp] + 273.15) / 1.602176634e-19}]
}

proc sizing::npn::read {folder context} {
    variable emitters
    variable points
    variable nx
    variable design
    set curves [curves [file join $folder npn.txt]]
    set thermal [thermal [dict get $context settings]]
    set factor [dict get $context factor]

    set table [dict create]
    foreach count $emitters {
        foreach point $points {
            set figures [at [dict get $curves $count] $point]
            dict set figures ideal [expr {[dict get $figures gm] * $thermal / $point}]
            dict set table $count $point $figures
        }
    }

    set each ""
    dict for {name device} $design {
        set current [expr {[dict get $device current] * $factor / [dict get $device devices]}]
        if {$each ne "" && abs($current - $each) > 1e-9 * $each} {
            sizing::fail "Q1 and Q2 share their base, but their devices carry [format %.4g $each] and [format %.4g $current] A"
        }
        set each $current
    }
    set point [at [dict get $curves $nx] $each]
    dict set point ideal [expr {[dict get $point gm] * $thermal / $each}]
    set transistors [dict create]
    set base 0.0
    dict for {name device} $design {
        set devices [dict get $device devices]
        dict set transistors $name [dict create gm [expr {$devices * [dict get $point gm]}] \
            ib [expr {$devices * [dict get $point ib]}]]
        set base [expr {$base + $devices * [dict get $point ib]}]
    }
    return [dict create table $table point $point transistors $transistors base $base thermal $thermal]
}

proc sizing::npn::section {results contexts} {
    variable emitters
    variable points
    variable nx
    variable design
    variable lift
    variable steps
    variable low
    lassign $steps start stop step
    set corners [dict keys $results]
    set lines {}
    lappend lines "## Q1 and Q2 (sweep npn)" ""
    lappend lines [format "Each npn13G2 (le 0.9 um, we 0.07 um, emitter and substrate at ground) is fed a collector current that steps from %.3g uA to %.3g mA in %.0f log steps a decade, and its base follows the collector %s V lower, so VCE is VBE plus %s V. gm is dIC/dVBE between the neighbouring steps, and kT/q is taken at the corner's temperature. Nx %s run side by side in one deck." \
        [expr {$low * pow(10, $start) * 1e6}] [expr {$low * pow(10, $stop) * 1e3}] [expr {1 / $step}] $lift $lift [join $emitters {, }]]
    lappend lines ""

    set q1 [dict get $design Q1]
    set q2 [dict get $design Q2]
    lappend lines [format "At the design point Q1 is %d devices of Nx %d at %s uA and Q2 is %d device at %s uA, both at ss_hot, so every device carries %s uA (%s uA an emitter) at ss_hot and that current times the T/R factor elsewhere. The table gives one device, then Q1 and Q2 in total (sweep npn)." \
        [dict get $q1 devices] $nx [sizing::micro [dict get $q1 current]] [dict get $q2 devices] [sizing::micro [dict get $q2 current]] \
        [sizing::micro [expr {[dict get $q1 current] / [dict get $q1 devices]}]] \
        [format %.0f [expr {[dict get $q1 current] / [dict get $q1 devices] / $nx * 1e6}]]]
    lappend lines ""
    lappend lines "| Corner | IC (uA) | VBE (V) | gm (mS) | gm kT/(q IC) | IB (nA) | Beta | gm of Q1 (mS) | gm of Q2 (mS) | IB of Q1 and Q2 (uA) |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|"
    dict for {corner figures} $results {
        set point [dict get $figures point]
        lappend lines [format "| %s | %s | %s | %s | %.3f | %.1f | %.0f | %s | %s | %.3f |" $corner \
            [sizing::micro [dict get $point current]] [sizing::volts [dict get $point vbe]] \
            [sizing::milli [dict get $point gm]] [dict get $point ideal] [expr {[dict get $point ib] * 1e9}] \
            [dict get $point beta] [sizing::milli [dict get $figures transistors Q1 gm]] \
            [sizing::milli [dict get $figures transistors Q2 gm]] [expr {[dict get $figures base] * 1e6}]]
    }
    lappend lines ""
    lassign [sizing::extreme $results base greatest] most most_corner
    lassign [sizing::extreme $results base least] least least_corner
    lassign [sizing::extreme $results {point ideal} least] flattest flattest_corner
    lassign [sizing::extreme $results {point ideal} greatest] steepest steepest_corner
    lappend lines [format "The servo must supply the base current of Q1 and Q2 together. It is largest at %s (%.3f uA) and least at %s (%.3f uA). At the design point gm is %.3f (%s) to %.3f (%s) of IC/(kT/q)." \
        $most_corner [expr {$most * 1e6}] $least_corner [expr {$least * 1e6}] $flattest $flattest_corner $steepest $steepest_corner]
    lappend lines ""

    foreach {title key digits} {
        "VBE (V)" vbe %.3f
        "gm kT/(q IC)" ideal %.3f
        "Beta (IC over IB)" beta %.0f
    } {
        lappend lines "$title against collector current for each Nx (sweep npn):" ""
        lappend lines "| Nx | IC | [join $corners { | }] |"
        lappend lines "|---|---|[string repeat ---| [llength $corners]]"
        foreach count $emitters {
            foreach point $points {
                set row [list $count [current_label $point]]
                foreach corner $corners {
                    lappend row [format $digits [dict get $results $corner table $count $point $key]]
                }
                lappend lines "| [join $row { | }] |"
            }
        }
        lappend lines ""
    }
    return $lines
}

proc sizing::npn::current_label {current} {
    if {$current >= 1e-3} {
        return "[format %g [expr {$current * 1e3}]] mA"
    }
    return "[format %g [expr {$current * 1e6}]] uA"
}
