# The MOS-capacitor report's arithmetic on made-up charge curves and committed bench logs,
# and the inputs it must refuse

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set script [file join $root benches moscap_report.tcl]
set sets_file [file join $root primitives moscap_array.sets]
source $script
source [file join $root primitives lib params.tcl]

set parameters [dict create]
foreach name {a b c} {
    dict set parameters $name [params::check_moscap [params::lookup $sets_file $name]]
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# An ngspice wrdata file of CURRENT (a command taking the time) sampled every STEP up to END
proc wave {name current {step 0.1e-9} {end 320e-9}} {
    set lines [list " time                   i(vc)                  v(g)                  "]
    set count [expr {int(round($end / $step))}]
    for {set k 0} {$k <= $count} {incr k} {
        set time [expr {$k * $step}]
        lappend lines [format " %.15e  %.15e  %.15e " $time [{*}$current $time] 1.2]
    }
    return [makeFile [join $lines \n] $name.txt]
}

# A triangle of current, 0 at 10 ns, -2 mA at 15 ns and 0 again at 20 ns, so the charge is 10 pC.
# By hand it is u^2/5 pC at u ns after the step up to 5 ns, 2, 8 and 50 % at 1, 2 and 5 ns, and
# reaches 90 % where (10 - u)^2 = 5, at 7.76 ns.
proc triangle {time} {
    set u [expr {($time - 10e-9) / 1e-9}]
    if {$u <= 0 || $u >= 10} {
        return 0.0
    }
    return [expr {-2e-3 * (5 - abs($u - 5)) / 5}]
}

# the same with a gate leakage of -1 uA that follows the gate ramp
proc leaky {time} {
    set share [expr {min(max(($time - 10e-9) / 1e-9, 0.0), 1.0)}]
    return [expr {[triangle $time] - 1e-6 * $share}]
}

# a charge curve given directly, times in ns after the step, values in % of the final charge
proc curve {pairs} {
    set curve {}
    foreach {time percent} $pairs {
        lappend curve [expr {10e-9 + $time * 1e-9}] [expr {-1e-12 * $percent / 100.0}]
    }
    return $curve
}

proc rounded {values} {
    set out {}
    foreach value $values {
        lappend out [format %.4g $value]
    }
    return $out
}

# a copy of the tt log with lines matching PATTERN replaced ("" drops them)
proc edited {name pattern replacement {source moscap_log_tt.txt}} {
    set lines {}
    foreach line [split [slurp [file join $::cases $source]] \n] {
        if {[regexp -- $pattern $line]} {
            if {$replacement eq ""} continue
            set line $replacement
        }
        lappend lines $line
    }
    return [makeFile [join $lines \n] $name.log]
}

# charge arithmetic
test charge-triangle "a triangle of current gives the charge and the 90 % time by hand" -body {
    set summary [moscap_report::summary [moscap_report::charge [moscap_report::read_wave [wave triangle triangle]]]]
    list [format %.4g [dict get $summary final]] [format %.3g [expr {[dict get $summary t90] * 1e9}]] \
        [rounded [dict get $summary percents]]
} -result {-1e-11 7.76 {2 8 50 100 100 100 100 100}}

test charge-leak "the final state's leakage along the gate ramp is taken off" -body {
    set summary [moscap_report::summary [moscap_report::charge [moscap_report::read_wave [wave leaky leaky]]]]
    list [format %.4g [dict get $summary final]] [format %.3g [expr {[dict get $summary t90] * 1e9}]]
} -result {-1e-11 7.76}

test t90-between "90 % between two samples is interpolated" -body {
    set summary [moscap_report::summary [curve {-10 0 0 0 4 89.99 5 90.01 6 95 300 100}]]
    format %.4g [expr {[dict get $summary t90] * 1e9}]
} -result 4.5

test t90-just-under "a sample just under 90 % does not count" -body {
    set summary [moscap_report::summary [curve {-10 0 0 0 4 89.999 5 100 300 100}]]
    expr {[dict get $summary t90] * 1e9 > 4.0}
} -result 1

test t90-just-over "a sample just over 90 % is past it" -body {
    set summary [moscap_report::summary [curve {-10 0 0 0 4 90.001 5 100 300 100}]]
    expr {[dict get $summary t90] * 1e9 < 4.0}
} -result 1

test t90-before-step "a curve already at 90 % before the step fails" -body {
    moscap_report::summary [curve {-10 0 -1 95 0 100 300 100}]
} -returnCodes error -match glob -result {*90% before the step*}

test settle-inside "a charge that moves 0.99 % over the last 50 ns is settled" -body {
    dict get [moscap_report::summary [curve {-10 0 0 0 5 50 250 99.01 300 100}]] final
} -result -1e-12

test settle-outside "a charge that moves 1.01 % over the last 50 ns fails" -body {
    moscap_report::summary [curve {-10 0 0 0 5 50 250 98.99 300 100}]
} -returnCodes error -match glob -result {*moved by 1.01% *not settled*}

test run-too-short "a run that ends before 200 ns plus the settling window fails" -body {
    moscap_report::summary [curve {-10 0 0 0 5 50 249 100}]
} -returnCodes error -match glob -result {*too early*}

test no-charge "a channel that takes no charge fails" -body {
    moscap_report::summary [curve {-10 0 0 0 300 0}]
} -returnCodes error -match glob -result {*took no charge*}

# picking the slower model and the least figure, in both orders
test slower-both-orders "the slower model is named whichever comes first" -body {
    set fast [dict create t90 1e-9]
    set slow [dict create t90 7e-9]
    lassign [moscap_report::slower [dict create plain $fast rfmode=1 $slow]] first first_factor
    lassign [moscap_report::slower [dict create plain $slow rfmode=1 $fast]] second second_factor
    list $first [format %.3g $first_factor] $second [format %.3g $second_factor]
} -result {rfmode=1 7 plain 7}

test least-both-orders "the least ratio is found whichever corner and set come first" -body {
    set low [dict create a {on_off_ratio 100} b {on_off_ratio 12}]
    set high [dict create a {on_off_ratio 90} b {on_off_ratio 15}]
    list [moscap_report::least [dict create tt $low ss_hot $high] on_off_ratio] \
        [moscap_report::least [dict create ss_hot $high tt $low] on_off_ratio] \
        [moscap_report::least [dict create tt [dict create a {on_off_ratio 12} b {on_off_ratio 100}]] on_off_ratio]
} -result {{12 b tt} {12 b tt} {12 a tt}}

# ngspice output that must fail
test wave-missing "a missing ngspice output fails" -body {
    moscap_report::read_wave [file join $cases no_such.txt]
} -returnCodes error -match glob -result {*no ngspice output at*}

test wave-empty "an empty ngspice output fails" -body {
    moscap_report::read_wave [makeFile "" wave_empty.txt]
} -returnCodes error -match glob -result {*is empty}

test wave-garbled "a garbled number fails" -body {
    moscap_report::read_wave [makeFile " time i(vc) v(g)\n 0 0 1.2\n 1e-9 -1.0e-3x 1.2\n 2e-9 0 1.2" wave_garbled.txt]
} -returnCodes error -match glob -result {*:3: not a number: '-1.0e-3x'}

test wave-cut "a line cut short fails" -body {
    moscap_report::read_wave [makeFile " time i(vc) v(g)\n 0 0 1.2\n 1e-9 -1.0e-3\n 2e-9 0 1.2" wave_cut.txt]
} -returnCodes error -match glob -result {*:3: unreadable line*}

test wave-header "another vector than i(vc) fails" -body {
    moscap_report::read_wave [makeFile " time i(vw) v(g)\n 0 0 1.2\n 1e-9 0 1.2" wave_header.txt]
} -returnCodes error -match glob -result {*is not 'time i(vc) ...'}

test wave-time "time that goes back fails" -body {
    moscap_report::read_wave [makeFile " time i(vc) v(g)\n 0 0 1.2\n 2e-9 0 1.2\n 1e-9 0 1.2" wave_time.txt]
} -returnCodes error -match glob -result {*:4: time 1e-9 does not follow 2e-9}

test wave-one-sample "one sample fails" -body {
    moscap_report::read_wave [makeFile " time i(vc) v(g)\n 0 0 1.2" wave_one.txt]
} -returnCodes error -match glob -result {*fewer than two samples}

# bench logs
test log-good "the committed tt log gives each set's figures" -body {
    set values [moscap_report::read_log [file join $cases moscap_log_tt.txt] $parameters]
    list [format %.1f [dict get $values a on_off_ratio]] [format %.1f [dict get $values c on_off_ratio]] \
        [format %.3f [dict get $values b gate_well_ff_per_um2]]
} -result {144.4 14.7 2.306}

test log-missing "a missing log fails" -body {
    moscap_report::read_log [file join $cases no_such.log] $parameters
} -returnCodes error -match glob -result {*no log at*}

test log-empty "an empty log fails" -body {
    moscap_report::read_log [makeFile "" log_empty.log] $parameters
} -returnCodes error -match glob -result {*is empty}

test log-garbled "a garbled figure fails" -body {
    moscap_report::read_log [edited garbled {^cgw_off_ff_b} {cgw_off_ff_b = 1.84e+02x}] $parameters
} -returnCodes error -match glob -result {*cgw_off_ff_b is not a number: '1.84e+02x'}

test log-twice "a set's figure printed twice fails" -body {
    moscap_report::read_log [edited twice {^vth_v_a} "vth_v_a = 0.34\nvth_v_a = 0.34"] $parameters
} -returnCodes error -match glob -result {*vth_v_a printed twice}

test log-dropped "a set's figure that is missing fails" -body {
    moscap_report::read_log [edited dropped {^cgc_on_ff_c} ""] $parameters
} -returnCodes error -match glob -result {*no line 'cgc_on_ff_c = ...'}

test log-count "a ratio printed twice instead of three times fails" -body {
    moscap_report::read_log [edited count {^on_off_ratio = 2\.} ""] $parameters
} -returnCodes error -match glob -result {*on_off_ratio printed 2 times*}

test log-order "a ratio that is not its own set's fails" -body {
    moscap_report::read_log [edited order {^on_off_ratio = 1\.444} {on_off_ratio = 2.968e+01}] $parameters
} -returnCodes error -match glob -result {*on_off_ratio of set a is 29.68, but*}

test log-area "a gate area other than the set's fails" -body {
    set sets [makeFile "a w 20 l 10 count 2\nb w 10 l 2 count 4\nc w 4 l 1 count 8\n" doubled.sets]
    set doubled [dict create]
    foreach name {a b c} {
        dict set doubled $name [params::lookup $sets $name]
    }
    moscap_report::read_log [file join $cases moscap_log_tt.txt] $doubled
} -returnCodes error -match glob -result {*gate_well_ff_per_um2 of set c*over the set's 32 um2*}

# the script as make runs it
proc run {name args} {
    set folder [makeDirectory report_$name]
    set report [file join $folder moscap_report.md]
    set status [catch {exec [info nameofexecutable] $::script $report $::sets_file $folder "test run" {*}$args 2>@1} output]
    set text none
    if {[file exists $report]} {
        set text [slurp $report]
    }
    return [list $status $output $text]
}

test report-good "two corners give the tables, the charge table and the sizing notes" -body {
    lassign [run good tt [file join $cases moscap_log_tt.txt] ss_hot [file join $cases moscap_log_ss_hot.txt]] status output text
    list $status [string match "Generated by `make moscap-report`*test run*Do not edit." [lindex [split $text \n] 0]] \
        [regexp -line {^\| c \| 14\.7 \| 14\.6 \|$} $text] \
        [regexp -line {^\| Time to 90 % \(ns\) \| [0-9.]+ \| [0-9.]+ \| [0-9.]+ \| [0-9.]+ \|$} $text] \
        [regexp {## Sizing of the array units} $text]
} -result {0 1 1 1 1}

test report-missing-log "a missing log fails and leaves the previous report" -body {
    set folder [makeDirectory report_kept]
    set report [file join $folder moscap_report.md]
    set channel [open $report w]
    puts $channel previous
    close $channel
    set status [catch {exec [info nameofexecutable] $script $report $sets_file $folder "test run" \
        tt [file join $cases no_such.log] 2>@1} output]
    list $status [regexp {no log at} $output] [slurp $report]
} -result [list 1 1 "previous\n"]

test report-usage "a corner without its log fails" -body {
    lassign [run usage tt] status output text
    list $status [regexp {usage:} $output] $text
} -result {1 1 none}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
