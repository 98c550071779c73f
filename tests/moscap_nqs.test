# The non-quasi-static step against a hand figure: the channel of the 10 um unit as a uniform RC line
# charged from both ends, Q(t) = 1 - 8/pi^2 exp(-pi^2 t / RC), so 90% at 2.09 RC / pi^2, plus half the
# 1 ns gate ramp. The channel forms as the gate moves, so the kit's rfmode 1 must come out slower than
# this linear line but within twice it, and the plain model must be far faster.

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests deck.tcl]
source [file join $root benches moscap_report.tcl]

proc no_cells {dir} {
    return {}
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value] || ![string is double -strict $value]} {
        error "no $name in the output"
    }
    return $value
}

set output [deck::run $root tests/cases/moscap_channel_rc.sp no_cells]
set r [figure $output r_ohm]
set c [expr {[figure $output c_pf] * 1e-12}]
set pi [expr {acos(-1)}]
set hand [expr {2.09 * $r * $c / ($pi * $pi) + 0.5e-9}]

proc step_t90 {rfmode} {
    set folder [file join [temporaryDirectory] nqs_rfmode$rfmode]
    lassign [moscap_report::run_step $folder tt $rfmode 1.0] vgs wave
    set summary [moscap_report::summary [moscap_report::charge [moscap_report::read_wave $wave]]]
    file delete -force $folder
    return [dict get $summary t90]
}

test nqs-hand-figure "the channel's hand figure lies between 2 and 8 ns" -body {
    expr {$hand > 2e-9 && $hand < 8e-9}
} -result 1

test nqs-rfmode1-hand "rfmode 1 reaches 90% between 1 and 2 times the hand figure at tt" -body {
    set ratio [expr {[step_t90 1] / $hand}]
    list [expr {$ratio >= 1.0}] [expr {$ratio <= 2.0}]
} -result {1 1}

test nqs-plain-hand "the plain model reaches 90% in under half the hand figure at tt" -body {
    expr {[step_t90 0] / $hand < 0.5}
} -result 1

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
