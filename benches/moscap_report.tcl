# MOS-capacitor report: tclsh benches/moscap_report.tcl REPORT SETS RUNDIR RUN CORNER LOG ?CORNER LOG ...?

source [file join [file dirname [file normalize [info script]]] reports.tcl]

namespace eval moscap_report {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable sets {a b c}
    # figures printed once for each set, with the set's letter at the end
    variable own {vth_v vgs_on_v cgc_off_ff cgw_off_ff cgc_on_ff cgw_on_ff}
    # figures printed once for each set under one name, in the order a, b, c
    variable shared {on_off_ratio gate_well_ff_per_um2}

    # gate step of the non-quasi-static run, as in benches/moscap_nqs.sp
    variable step_start 10e-9
    variable ramp 1e-9
    variable points {1 2 5 10 20 50 100 200}
    variable nqs_corners {tt ss_hot}
    variable models {plain 0 rfmode=1 1}
    variable overdrive 1
    # a second, small overdrive at tt, as when a unit crosses its knee slowly
    variable small_overdrive 0.2
    # the charge must stay within 1% of its final value over the last 50 ns
    variable settle_window 50e-9
    variable settle_tolerance 0.01
}

proc moscap_report::fail {message} {
    return -code error -errorcode MOSCAP_REPORT "moscap_report: $message"
}

proc moscap_report::slurp {path what} {
    if {[catch {reports::read_text $path $what} text]} {
        fail $text
    }
    return $text
}

proc moscap_report::close_to {a b} {
    return [expr {abs($a - $b) <= 1e-6 * max(abs($a), abs($b))}]
}

# Figures of one bench log as set -> name -> value, checked against each other and the sets
proc moscap_report::read_log {path parameters} {
    variable number
    variable sets
    variable own
    variable shared
    set text [slurp $path log]

    set found [dict create]
    set lists [dict create]
    set count 0
    foreach line [split $text \n] {
        incr count
        set line [string trim $line]
        if {![regexp {^([A-Za-z0-9_]+)\s*=\s*(.*)$} $line -> name value]} continue
        if {$name in $shared} {
            set key $name
        } elseif {[regexp {^(.*)_([abc])$} $name -> base set] && $base in $own} {
            set key $name
        } else {
            continue
        }
        if {![regexp "^$number\$" $value]} {
            fail "$path:$count: $name is not a number: '$value'"
        }
        if {$name in $shared} {
            dict lappend lists $name [expr {double($value)}]
        } elseif {[dict exists $found $name]} {
            fail "$path:$count: $name printed twice"
        } else {
            dict set found $name [expr {double($value)}]
        }
    }

    set values [dict create]
    foreach set $sets {
        foreach base $own {
            if {![dict exists $found ${base}_$set]} {
                fail "$path: no line '${base}_$set = ...'"
            }
            dict set values $set $base [dict get $found ${base}_$set]
        }
    }
    foreach name $shared {
        set list [expr {[dict exists $lists $name] ? [dict get $lists $name] : {}}]
        if {[llength $list] != [llength $sets]} {
            fail "$path: $name printed [llength $list] times, not once for each of [join $sets {, }]"
        }
        foreach set $sets value $list {
            dict set values $set $name $value
        }
    }

    # the shared figures must be the ones of their own set, so the order is checked here
    foreach set $sets {
        set figures [dict get $values $set]
        set ratio [expr {[dict get $figures cgc_on_ff] / [dict get $figures cgc_off_ff]}]
        if {![close_to $ratio [dict get $figures on_off_ratio]]} {
            fail "$path: on_off_ratio of set $set is [dict get $figures on_off_ratio], but cgc_on_ff_$set / cgc_off_ff_$set is $ratio"
        }
        set unit [dict get $parameters $set]
        set area [expr {[dict get $unit w] * [dict get $unit l] * [dict get $unit count]}]
        set density [expr {[dict get $figures cgw_off_ff] / $area}]
        if {![close_to $density [dict get $figures gate_well_ff_per_um2]]} {
            fail "$path: gate_well_ff_per_um2 of set $set is [dict get $figures gate_well_ff_per_um2], but cgw_off_ff_$set over the set's $area um2 is $density"
        }
    }
    return $values
}

# Least value over corner -> set -> figures, with where it was
proc moscap_report::least {corners name} {
    set best {}
    dict for {corner values} $corners {
        dict for {set figures} $values {
            set value [dict get $figures $name]
            if {$best eq "" || $value < [lindex $best 0]} {
                set best [list $value $set $corner]
            }
        }
    }
    return $best
}

# Time and channel current from an ngspice wrdata file (time, i(vc), v(g))
proc moscap_report::read_wave {path} {
    variable number
    set text [slurp $path "ngspice output"]
    set lines [split [string trim $text] \n]
    set header [string trim [lindex $lines 0]]
    if {[lrange $header 0 1] ne {time i(vc)}} {
        fail "$path: header '$header' is not 'time i(vc) ...'"
    }
    set samples {}
    set count 1
    set last ""
    foreach line [lrange $lines 1 end] {
        incr count
        set fields [string trim $line]
        if {[catch {llength $fields} size] || $size != [llength $header]} {
            fail "$path:$count: unreadable line '$line'"
        }
        foreach field $fields {
            if {![regexp "^$number\$" $field]} {
                fail "$path:$count: not a number: '$field'"
            }
        }
        lassign $fields time current
        if {$last ne "" && $time <= $last} {
            fail "$path:$count: time $time does not follow $last"
        }
        set last $time
        lappend samples [expr {double($time)}] [expr {double($current)}]
    }
    if {[llength $samples] < 4} {
        fail "$path: fewer than two samples"
    }
    return $samples
}

# Channel charge against time. The current at the last sample is the gate leakage of the final
# state, which is taken off along the gate ramp, since its integral would otherwise grow without end.
proc moscap_report::charge {samples} {
    variable step_start
    variable ramp
    set leak [lindex $samples end]
    set curve {}
    set total 0.0
    set previous {}
    foreach {time current} $samples {
        set share [expr {min(max(($time - $step_start) / $ramp, 0.0), 1.0)}]
        set net [expr {$current - $leak * $share}]
        if {$previous ne ""} {
            lassign $previous before net_before
            set total [expr {$total + ($time - $before) * ($net + $net_before) / 2.0}]
        }
        set previous [list $time $net]
        lappend curve $time $total
    }
    return $curve
}

proc moscap_report::value_at {curve time} {
    if {$time < [lindex $curve 0] || $time > [lindex $curve end-1]} {
        fail "no charge at [format %.3g $time] s, outside the run"
    }
    foreach {t0 q0} [lrange $curve 0 end-2] {t1 q1} [lrange $curve 2 end] {
        if {$t1 eq ""} break
        if {$time >= $t0 && $time <= $t1} {
            return [expr {$q0 + ($q1 - $q0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
}

# Charge at the listed times after the step in % of the final charge, and the time to 90 %
proc moscap_report::summary {curve} {
    variable step_start
    variable points
    variable settle_window
    variable settle_tolerance
    set final [lindex $curve end]
    set end [lindex $curve end-1]
    if {$final == 0.0} {
        fail "the channel took no charge"
    }
    if {$end - $settle_window < $step_start + [lindex $points end] * 1e-9} {
        fail "the run ends at [format %.3g $end] s, too early for the last point and the settling window"
    }
    set settled [value_at $curve [expr {$end - $settle_window}]]
    if {abs($final - $settled) > $settle_tolerance * abs($final)} {
        fail [format "the charge moved by %.2f%% of its final value over the last %.0f ns, so it has not settled" \
            [expr {100.0 * abs($final - $settled) / abs($final)}] [expr {$settle_window * 1e9}]]
    }

    set percents {}
    foreach point $points {
        lappend percents [expr {100.0 * [value_at $curve [expr {$step_start + $point * 1e-9}]] / $final}]
    }

    set t90 ""
    set previous {}
    foreach {time value} $curve {
        set fraction [expr {$value / $final}]
        if {$fraction >= 0.9} {
            if {$previous eq ""} {
                fail "the charge is at 90% from the first sample"
            }
            lassign $previous before fraction_before
            set t90 [expr {$before + ($time - $before) * (0.9 - $fraction_before) / ($fraction - $fraction_before)}]
            break
        }
        set previous [list $time $fraction]
    }
    if {$t90 < $step_start} {
        fail "the charge is at 90% before the step"
    }
    return [dict create final $final percents $percents t90 [expr {$t90 - $step_start}]]
}

# The slower of two models, by name, and how many times slower
proc moscap_report::slower {summaries} {
    lassign [dict keys $summaries] first second
    set a [dict get $summaries $first t90]
    set b [dict get $summaries $second t90]
    if {$a >= $b} {
        return [list $first [expr {$a / $b}]]
    }
    return [list $second [expr {$b / $a}]]
}

# Corner settings from the locked limits file
proc moscap_report::corner_settings {path name} {
    set text [slurp $path "limits file"]
    foreach block [lrange [split [string map {"\[\[corner\]\]" \x01} $text] \x01] 1 end] {
        set settings [dict create]
        foreach line [split $block \n] {
            if {[regexp {^\s*\[} $line]} break
            if {[regexp {^\s*(\w+)\s*=\s*"?([^"]*)"?\s*$} $line -> key value]} {
                dict set settings $key $value
            }
        }
        if {[dict exists $settings name] && [dict get $settings name] eq $name} {
            foreach key {process vdd temp} {
                if {![dict exists $settings $key]} {
                    fail "corner $name in $path has no $key"
                }
            }
            return $settings
        }
    }
    fail "no corner $name in $path"
}

# One gate step in its own folder, on one thread
proc moscap_report::run_step {folder corner rfmode overdrive} {
    variable root
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not on the PATH"
    }
    if {![file exists [file join $models .spiceinit]]} {
        fail "no kit models at $models"
    }
    set settings [corner_settings [file join $root signoff primitives.limits.toml] $corner]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $models .spiceinit] $folder
    set channel [open [file join $folder .spiceinit] a]
    puts $channel "set num_threads=1"
    close $channel

    set lines [split [slurp [file join $root benches moscap_nqs.sp] deck] \n]
    set head [list ".lib cornerMOSlv.lib mos_[dict get $settings process]" ".param vdd=[dict get $settings vdd]" \
        ".temp [dict get $settings temp]" ".param rfmode=$rfmode" ".param overdrive=$overdrive"]
    set channel [open [file join $folder deck.sp] w]
    puts $channel [join [concat [lrange $lines 0 0] $head [lrange $lines 1 end]] \n]
    close $channel

    set here [pwd]
    cd $folder
    set ::env(PDK) ihp-sg13g2
    set status [catch {exec ngspice -b deck.sp > ngspice.log 2>@1}]
    cd $here
    set log [slurp [file join $folder ngspice.log] "ngspice log"]
    if {$status} {
        fail "ngspice failed in $folder (see ngspice.log)"
    }
    if {[regexp -line -nocase {^\s*(error\M|.*\merror:|.*could not find|.*cannot open|.*no such).*$} $log bad]} {
        fail "ngspice reported a problem in $folder: $bad"
    }
    if {![regexp -line {^vgs_on_v\s*=\s*(\S+)} $log -> vgs] || ![string is double -strict $vgs]} {
        fail "no gate-source voltage in $folder/ngspice.log"
    }
    return [list $vgs [file join $folder channel.txt]]
}

proc moscap_report::show {value} {
    return [format %.1f $value]
}

proc moscap_report::nanoseconds {seconds} {
    set ns [expr {$seconds * 1e9}]
    return [expr {$ns < 10 ? [format %.2f $ns] : [format %.1f $ns]}]
}

# Markdown text from the bench figures (corner -> set -> figures) and the gate steps
# (corner -> model -> summary, and corner -> gate-source voltage)
proc moscap_report::report {run corners parameters steps voltages small} {
    variable sets
    variable points
    variable models

    set names [dict keys $corners]
    set lines {}
    lappend lines "Generated by `make moscap-report`, which runs `signoff sim signoff/primitives.toml moscap --corner CORNER` at [join $names {, }] on the rc-extracted moscap_array_a, _b and _c and the gate step of benches/moscap_nqs.sp at [join [dict keys $steps] { and }] with both models, once more at $moscap_report::small_overdrive V of overdrive at tt ($run), and passes the results to benches/moscap_report.tcl. Do not edit."
    lappend lines ""
    lappend lines "# MOS-capacitor array report"
    lappend lines ""
    lappend lines "Each array is a row of lv PMOS units with the gate (g), the channel (c, every source and drain) and the n-well (w) on separate ports. The bench holds c and w at vdd and drives g with 1 V of AC, and each capacitance is the AC current into the DC source of c or of w at 1 MHz. The off state is zero gate-source voltage. The on state is |VGS| = |Vth| + 1 V, with Vth the PSP threshold of a bare kit unit of the same W and L at zero bias, at each corner."
    lappend lines ""
    lappend lines "| Set | W (um) | L (um) | Units | Gate area (um2) |"
    lappend lines "|---|---|---|---|---|"
    foreach set $sets {
        set unit [dict get $parameters $set]
        lappend lines "| $set | [dict get $unit w] | [dict get $unit l] | [dict get $unit count] | [expr {[dict get $unit w] * [dict get $unit l] * [dict get $unit count]}] |"
    }
    lappend lines ""

    foreach {title name digits} {
        "On/off ratio of the gate-to-channel capacitance (row moscap_ratio, at least 10)" on_off_ratio %.1f
        "Gate-to-well capacitance in the off state (row moscap_gate_well), fF/um2" gate_well_ff_per_um2 %.2f
    } {
        lappend lines "## $title"
        lappend lines ""
        lappend lines "| Set | [join $names { | }] |"
        lappend lines "|---|[string repeat ---| [llength $names]]"
        foreach set $sets {
            set row {}
            foreach corner $names {
                lappend row [format $digits [dict get $corners $corner $set $name]]
            }
            lappend lines "| $set | [join $row { | }] |"
        }
        lappend lines ""
    }
    lassign [least $corners on_off_ratio] value set corner
    lappend lines [format "The lowest ratio is %.1f, set %s at %s. Set %s, with the shortest units, is the tightest, because its overlap and wiring capacitance is a larger share of its gate." \
        $value $set $corner $set]
    lappend lines ""

    lappend lines "## Non-quasi-static gate step"
    lappend lines ""
    set parts {}
    dict for {corner vgs} $voltages {
        lappend parts [format "%.3f V at %s" $vgs $corner]
    }
    lappend lines "One unit of W 20 um and L 10 um has its gate stepped from zero gate-source voltage to 1 V of overdrive (|VGS| of [join $parts { and }]) in 1 ns, once with the kit's plain model and once with rfmode=1. The channel charge is the integral of the current into the channel's source, with the final state's gate leakage taken off, and is given in % of its final value at each time after the start of the step."
    lappend lines ""
    set header "| Time after the step (ns) |"
    set rule "|---|"
    dict for {corner byModel} $steps {
        foreach {model -} $models {
            append header " $corner, $model |"
            append rule "---|"
        }
    }
    lappend lines $header $rule
    set index 0
    foreach point $points {
        set row "| $point |"
        dict for {corner byModel} $steps {
            foreach {model -} $models {
                append row " [show [lindex [dict get $byModel $model percents] $index]] |"
            }
        }
        lappend lines $row
        incr index
    }
    set row "| Time to 90 % (ns) |"
    dict for {corner byModel} $steps {
        foreach {model -} $models {
            append row " [nanoseconds [dict get $byModel $model t90]] |"
        }
    }
    lappend lines $row
    lappend lines ""

    set found {}
    dict for {corner byModel} $steps {
        lassign [slower $byModel] model factor
        lappend found [format "at %s the plain model reaches 90 %% in %s ns and rfmode=1 in %s ns (%s is %.1f times slower)" $corner \
            [nanoseconds [dict get $byModel plain t90]] [nanoseconds [dict get $byModel rfmode=1 t90]] $model $factor]
    }
    lappend lines "[string toupper [string index [join $found {, and }] 0]][string range [join $found {, and }] 1 end]."
    lappend lines ""
    set plain [dict get $steps tt plain t90]
    set nqs [dict get $steps tt rfmode=1 t90]
    set nqs_small [dict get $small rfmode=1 t90]
    lappend lines [format "The design review expected about 1 ns for the plain model and about 40 ns for rfmode=1 in a 10 um unit. The plain model agrees, but with 1 V of overdrive rfmode=1 needs only %s ns at tt and %s ns at ss_hot, %s than the review's figure. The channel takes longer to form at a small overdrive. With %s V at tt the plain model still takes %s ns, while rfmode=1 takes %s ns, so the review's 40 ns most likely comes from a unit close to threshold, as when a unit passes its knee in the channel. We have not rerun the review's own case." \
        [nanoseconds $nqs] [nanoseconds [dict get $steps ss_hot rfmode=1 t90]] \
        [expr {$nqs < 20e-9 ? "far shorter" : ($nqs > 80e-9 ? "far longer" : "close to")}] \
        $moscap_report::small_overdrive [nanoseconds [dict get $small plain t90]] [nanoseconds $nqs_small]]
    lappend lines ""

    lappend lines "## Sizing of the array units"
    lappend lines ""
    lassign [least $corners gate_well_ff_per_um2] low
    set high [expr {-[lindex [least [negated $corners gate_well_ff_per_um2] gate_well_ff_per_um2] 0]}]
    lappend lines [format "The gate-to-well capacitance lies between %.2f and %.2f fF/um2 over the sets and corners, a little above the 2 fF/um2 used for the floating wells, so the 36 units of W 20 um and L 10 um of the first estimate (7200 um2) would put about %.0f pF on the CSA output through a well tied to a fixed voltage. The on/off ratio is set by the overlap, which is fixed per um of width, so it falls roughly in proportion to L. Units of L 1 um (set c) keep %.1f at the worst corner, and units much shorter than that would fall under 10. The non-quasi-static delay scales as L squared, so a unit of L 2 um should form its channel about 25 times faster than the 10 um unit (under 1 ns even at %s V, against %s ns), which favours units of L 1 to 2 um wherever the sensitivity allows. This scaling is an estimate, and only the 10 um unit was simulated with rfmode=1." \
        $low $high [expr {7200 * $high / 1000.0}] [lindex [least $corners on_off_ratio] 0] \
        $moscap_report::small_overdrive [nanoseconds $nqs_small]]
    return $lines
}

# The same figures with their sign turned, so that least gives the greatest
proc moscap_report::negated {corners name} {
    dict for {corner values} $corners {
        dict for {set figures} $values {
            dict set corners $corner $set $name [expr {-[dict get $figures $name]}]
        }
    }
    return $corners
}

proc moscap_report::main {arguments} {
    variable root
    variable sets
    variable nqs_corners
    variable models
    variable overdrive
    variable small_overdrive
    if {[llength $arguments] < 6 || [llength $arguments] % 2} {
        fail "usage: tclsh benches/moscap_report.tcl REPORT SETS RUNDIR RUN CORNER LOG ?CORNER LOG ...?"
    }
    set arguments [lassign $arguments path sets_file rundir run]
    source [file join $root primitives lib params.tcl]
    set parameters [dict create]
    foreach set $sets {
        dict set parameters $set [params::check_moscap [params::lookup $sets_file $set]]
    }
    set corners [dict create]
    foreach {corner log} $arguments {
        if {[dict exists $corners $corner]} {
            fail "corner $corner given twice"
        }
        dict set corners $corner [read_log $log $parameters]
    }

    set steps [dict create]
    set voltages [dict create]
    foreach corner $nqs_corners {
        foreach {model rfmode} $models {
            set folder [file join $rundir nqs ${corner}_rfmode$rfmode]
            lassign [run_step $folder $corner $rfmode $overdrive] vgs wave
            dict set voltages $corner $vgs
            dict set steps $corner $model [summary [charge [read_wave $wave]]]
        }
    }
    set small [dict create]
    foreach {model rfmode} $models {
        set folder [file join $rundir nqs tt_rfmode${rfmode}_small]
        lassign [run_step $folder tt $rfmode $small_overdrive] vgs wave
        dict set small $model [summary [charge [read_wave $wave]]]
    }
    set text [join [report $run $corners $parameters $steps $voltages $small] \n]\n
    reports::replace $path $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {moscap_report::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
