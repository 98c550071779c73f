# The non-quasi-static rerun on made-up runs, and once on a stand-in with kit PMOS units

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set script [file join $root checks nqs_rerun.tcl]
source $script

set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] nqs_rerun_[pid]]
file delete -force $tmp
file mkdir $tmp

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A CSA waveform sampled every 0.5 ns to 170 ns: BASELINE before the 10 ns pulse, down to LOWEST
# at 15 ns, back to SETTLED at 25 ns, and then moving by SLOPE (V/s)
proc shape {baseline lowest settled {slope 0.0}} {
    set samples {}
    for {set step 0} {$step <= 340} {incr step} {
        set time [expr {$step * 0.5e-9}]
        if {$time <= 10e-9} {
            set level $baseline
        } elseif {$time <= 15e-9} {
            set level [expr {$baseline + ($lowest - $baseline) * ($time - 10e-9) / 5e-9}]
        } elseif {$time <= 25e-9} {
            set level [expr {$lowest + ($settled - $lowest) * ($time - 15e-9) / 10e-9}]
        } else {
            set level [expr {$settled + $slope * ($time - 25e-9)}]
        }
        lappend samples $time $level
    }
    return $samples
}

proc wave_text {samples} {
    set lines [list " time            v(csa)         "]
    foreach {time level} $samples {
        lappend lines [format " %.8e  %.8e " $time $level]
    }
    return [join $lines \n]\n
}

# A run folder as the charge deck leaves it: nine waveforms and a log whose margin agrees at VDD
proc make_run {name waves {vdd 1.2}} {
    set folder [file join $::tmp $name]
    file delete -force $folder
    file mkdir $folder
    set lowest Inf
    set highest -Inf
    set index 0
    foreach samples $waves {
        spit [file join $folder csa_$index.txt] [wave_text $samples]
        lassign [nqs::extremes $samples] low high
        set lowest [expr {min($lowest, $low)}]
        set highest [expr {max($highest, $high)}]
        incr index
    }
    set lines {}
    foreach samples $waves {
        lappend lines "rise_ns = 2.500000e+00"
    }
    lappend lines [format "csa_margin_mv = %.6e" [expr {1000 * min($lowest, $vdd - $highest)}]]
    spit [file join $folder ngspice.log] [join $lines \n]\n
    return $folder
}

proc plain_waves {} {
    set waves {}
    foreach lowest {0.40 0.38 0.36 0.34 0.32 0.30 0.28 0.26 0.24} {
        lappend waves [shape 0.7 $lowest [expr {$lowest + 0.05}]]
    }
    return $waves
}

# Summary of a run whose waves are changed at INDEX -> samples
proc summary_with {name changes} {
    set waves [plain_waves]
    dict for {index samples} $changes {
        lset waves $index $samples
    }
    return [nqs::summary [make_run $name $waves]]
}

proc rounded {value {digits 4}} {
    return [format %.${digits}f $value]
}

# A run's summary as the verdict sees it, its printed margin agreeing at VDD
proc levels {lowest highest vdd} {
    dict create lowest $lowest highest $highest overshoot 10.0 \
        printed_margin_mv [expr {1000 * min($lowest, $vdd - $highest)}]
}

proc verdict {corner vdd plain rfmode} {
    nqs::problems [dict create $corner [dict create plain $plain rfmode $rfmode]] [dict create $corner $vdd]
}

# Overshoot

test nqs-overshoot-known "a step of 0.4 V with 0.1 V beyond it overshoots by 25 %" -body {
    rounded [nqs::overshoot [shape 0.7 0.2 0.3]] 3
} -result 25.000

test nqs-overshoot-window "the settled level is the mean 40 to 50 ns after the pulse, and nothing after" -body {
    # 0.3 V at 25 ns rising by 1 mV/ns: 0.325 V at 50 ns and 0.335 V at 60 ns, so a mean of 0.330 V
    set samples [shape 0.7 0.2 0.3 1e6]
    set late {}
    foreach {time level} $samples {
        lappend late $time [expr {$time > 60.25e-9 ? 0.6 : $level}]
    }
    list [rounded [nqs::overshoot $samples] 3] [rounded [nqs::overshoot $late] 3]
} -result [list [format %.3f [expr {100 * 0.13 / 0.37}]] [format %.3f [expr {100 * 0.13 / 0.37}]]]

test nqs-overshoot-none "a CSA that falls straight to its level does not overshoot" -body {
    nqs::overshoot [shape 0.7 0.3 0.3]
} -result 0.0

test nqs-overshoot-rising "a CSA that rises has no step to share" -body {
    nqs::overshoot [shape 0.7 0.9 0.8]
} -returnCodes error -match glob -result "the CSA did not fall*"

test nqs-overshoot-short "a waveform that ends inside the settling window fails" -body {
    nqs::overshoot [lrange [shape 0.7 0.2 0.3] 0 [expr {2 * 110 + 1}]]
} -returnCodes error -result "the waveform ends before its settling window"

# Lowest and highest over the points

test nqs-lowest-orders "the lowest of two unequal levels, in both orders" -body {
    set first [summary_with lowest_first [dict create 2 [shape 0.7 0.20 0.25] 6 [shape 0.7 0.21 0.25]]]
    set second [summary_with lowest_second [dict create 2 [shape 0.7 0.21 0.25] 6 [shape 0.7 0.20 0.25]]]
    list [rounded [dict get $first lowest]] [rounded [dict get $second lowest]]
} -result {0.2000 0.2000}

test nqs-highest-orders "the highest of two unequal levels, in both orders" -body {
    set kick [shape 0.7 0.3 0.35]
    set early [lreplace $kick 41 41 0.95]
    set later [lreplace $kick 41 41 0.93]
    set first [summary_with highest_first [dict create 1 $early 7 $later]]
    set second [summary_with highest_second [dict create 1 $later 7 $early]]
    list [rounded [dict get $first highest]] [rounded [dict get $second highest]]
} -result {0.9500 0.9500}

test nqs-first-point "the overshoot is the first waveform's, the 969 fC point" -body {
    set summary [summary_with first_point [dict create 0 [shape 0.7 0.2 0.3] 1 [shape 0.7 0.1 0.3]]]
    rounded [dict get $summary overshoot] 3
} -result 25.000

# The 130 mV limit on either rail

test nqs-limit-vss-under "an rfmode 1 lowest level 129.9 mV from VSS fails" -body {
    verdict tt 1.2 [levels 0.3 0.8 1.2] [levels 0.1299 0.8 1.2]
} -result {{tt: rfmode 1 lowest level 129.9 mV from VSS, under 130 mV}}

test nqs-limit-vss-over "an rfmode 1 lowest level 130.1 mV from VSS passes" -body {
    verdict tt 1.2 [levels 0.3 0.8 1.2] [levels 0.1301 0.8 1.2]
} -result {}

test nqs-limit-vdd-under "an rfmode 1 highest level 129.9 mV from vdd fails at ss_hot" -body {
    verdict ss_hot 1.08 [levels 0.3 0.8 1.08] [levels 0.3 0.9501 1.08]
} -result {{ss_hot: rfmode 1 highest level 129.9 mV from vdd, under 130 mV}}

test nqs-limit-vdd-over "an rfmode 1 highest level 130.1 mV from vdd passes at ss_hot" -body {
    verdict ss_hot 1.08 [levels 0.3 0.8 1.08] [levels 0.3 0.9499 1.08]
} -result {}

test nqs-limit-plain "the quasi-static run is compared, not judged against the 130 mV" -body {
    verdict tt 1.2 [levels 0.11 1.1 1.2] [levels 0.2 0.8 1.2]
} -result {}

test nqs-missing-run "a corner without its rfmode run fails" -body {
    nqs::problems [dict create tt [dict create plain [levels 0.3 0.8 1.2]]] [dict create tt 1.2]
} -result {{tt rfmode: no run}}

test nqs-failed-run "a run that failed fails the check" -body {
    verdict tt 1.2 [dict create error "run failed"] [levels 0.3 0.8 1.2]
} -result {{tt plain: run failed}}

test nqs-margin-disagrees "waveforms that disagree with the deck's csa_margin_mv fail" -body {
    set summary [levels 0.3 0.8 1.2]
    dict set summary printed_margin_mv 250.0
    verdict tt 1.2 [levels 0.3 0.8 1.2] $summary
} -result {{tt rfmode: the deck printed csa_margin_mv = 250.0, but its waveforms give 300.0 mV}}

# Missing, empty and garbled runs

proc broken_run {name change} {
    set folder [make_run $name [plain_waves]]
    apply [list {folder} $change] $folder
    nqs::summary $folder
}

test nqs-wave-missing "a run with eight of its nine waveforms fails" -body {
    broken_run wave_missing {file delete [file join $folder csa_4.txt]}
} -returnCodes error -match glob -result "*holds 8 waveforms, not 9"

test nqs-wave-gap "waveforms numbered with a gap fail" -body {
    broken_run wave_gap {file rename [file join $folder csa_4.txt] [file join $folder csa_9.txt]}
} -returnCodes error -match glob -result "*are not one a charge in order"

test nqs-wave-empty "an empty waveform fails" -body {
    broken_run wave_empty {spit [file join $folder csa_3.txt] ""}
} -returnCodes error -match glob -result "waveform at *csa_3.txt is empty"

test nqs-wave-garbled "a waveform with a field that is not a number fails" -body {
    broken_run wave_garbled {
        set path [file join $folder csa_5.txt]
        spit $path [string map {"1.00000000e-08 " "1.00000000e-08x"} [slurp $path]]
    }
} -returnCodes error -match glob -result "*csa_5.txt:22: not a number*"

test nqs-wave-header "a waveform of another vector fails" -body {
    broken_run wave_header {
        set path [file join $folder csa_0.txt]
        spit $path [string map {v(csa) v(out)} [slurp $path]]
    }
} -returnCodes error -match glob -result "*header 'time * v(out)' is not 'time v(csa)'"

test nqs-wave-short "a waveform that stops before 160 ns fails" -body {
    broken_run wave_short {
        set path [file join $folder csa_7.txt]
        spit $path [join [lrange [split [slurp $path] \n] 0 300] \n]
    }
} -returnCodes error -match glob -result "*csa_7.txt ends at 1.495e-07 s, before 1.6e-07 s"

test nqs-wave-time "a waveform whose time goes back fails" -body {
    broken_run wave_time {
        set path [file join $folder csa_2.txt]
        spit $path [string map {" 2.00000000e-08 " " 1.00000000e-09 "} [slurp $path]]
    }
} -returnCodes error -match glob -result "*csa_2.txt:42: time 1.00000000e-09 does not follow*"

test nqs-log-missing "a run without its log fails" -body {
    broken_run log_missing {file delete [file join $folder ngspice.log]}
} -returnCodes error -match glob -result "no ngspice log at *"

test nqs-log-empty "an empty log fails" -body {
    broken_run log_empty {spit [file join $folder ngspice.log] "\n"}
} -returnCodes error -match glob -result "ngspice log at * is empty"

test nqs-log-garbled "a log with a figure that is not a number fails" -body {
    broken_run log_garbled {spit [file join $folder ngspice.log] "rise_ns = 2.5e+00x\n"}
} -returnCodes error -match glob -result "*figure rise_ns is not a number: 2.5e+00x"

test nqs-log-points "a log with eight rise times fails, since the deck kept other charges" -body {
    broken_run log_points {
        set path [file join $folder ngspice.log]
        spit $path [join [lrange [split [slurp $path] \n] 1 end] \n]
    }
} -returnCodes error -match glob -result "*the log holds 8 rise_ns, not one for each of the 9 charges"

test nqs-log-margin "a log without csa_margin_mv fails" -body {
    broken_run log_margin {
        set path [file join $folder ngspice.log]
        spit $path [regsub {csa_margin_mv[^\n]*} [slurp $path] ""]
    }
} -returnCodes error -match glob -result "no csa_margin_mv in *"

test nqs-log-aborted "a log with a transient that stopped short fails" -body {
    broken_run log_aborted {
        set path [file join $folder ngspice.log]
        spit $path "doAnalyses: TRAN:  Timestep too small; time = 1.0e-08\n[slurp $path]"
    }
} -returnCodes error -match glob -result "*a transient stopped short (Timestep too small; time = 1.0e-08)"

# Netlist and deck rewrites

test nqs-netlist-rewrite "only the sg13_lv_pmos units of moscap_array_ subcircuits get rfmode=1" -body {
    lassign [nqs::rfmode_netlist [slurp [file join $cases nqs_netlist.spice]]] text count
    list $count [expr {$text eq [slurp [file join $cases nqs_netlist_rfmode.spice]]}]
} -result {4 1}

test nqs-netlist-none "a netlist without array units fails" -body {
    nqs::rfmode_netlist [slurp [file join $cases nqs_netlist_none.spice]]
} -returnCodes error -result "no sg13_lv_pmos inside a moscap_array_ subcircuit of the netlist"

test nqs-netlist-open "a netlist cut off inside a subcircuit fails" -body {
    nqs::rfmode_netlist [slurp [file join $cases nqs_netlist_open.spice]]
} -returnCodes error -result "netlist ends inside subcircuit moscap_array_x"

test nqs-deck-charges "the charge deck keeps every line but its list of charges" -body {
    set deck [slurp [file join $root benches charge.sp]]
    set copy [nqs::charge_deck $deck]
    set changed {}
    foreach before [split $deck \n] after [split $copy \n] {
        if {$before ne $after} {
            lappend changed $after
        }
    }
    set changed
} -result {{compose charges values 969f 1.42p 2.09p 3.07p 4.50p 6.61p 9.70p 14.2p 16p}}

test nqs-deck-none "a deck without its list of charges fails" -body {
    nqs::charge_deck "* deck\n.control\ncompose levels values 1 2\n.endc\n"
} -returnCodes error -result "the deck has 0 lines 'compose charges values ...', not one"

test nqs-deck-two "a deck with two lists of charges fails" -body {
    nqs::charge_deck "* deck\ncompose charges values 1p\ncompose charges values 2p\n"
} -returnCodes error -result "the deck has 2 lines 'compose charges values ...', not one"

# The script as make runs it

proc check {arguments {environment {}}} {
    set status [catch {exec env {*}$environment [info nameofexecutable] $::script {*}$arguments 2>@1} output]
    return [list $status [regsub {\nchild process exited abnormally$} $output ""]]
}

test nqs-cli-netlist "a missing netlist fails" -body {
    check [list [file join $tmp none.spice] [file join $root benches charge.sp] [file join $tmp cli_netlist]]
} -match glob -result {1 {nqs: FAIL no netlist at *none.spice}}

test nqs-cli-corner "a corner outside the limits file fails" -body {
    check [list [file join $cases nqs_frontend.spice] [file join $root benches charge.sp] [file join $tmp cli_corner] tt,nokit]
} -result {1 {nqs: FAIL no corner nokit in the limits file}}

test nqs-cli-ngspice "without ngspice every run fails and so does the check" -body {
    lassign [check [list [file join $cases nqs_frontend.spice] [file join $root benches charge.sp] \
        [file join $tmp cli_ngspice] tt] [list PATH=[file join $tmp nothing]]] status output
    list $status [regexp {nqs: FAIL tt plain: run failed, ngspice is not on the PATH.*; tt rfmode: run failed, ngspice is not on the PATH} $output]
} -result {1 1}

# One run of the charge bench on the stand-in at tt: three kit units of W 200 um and L 10 um in
# the feedback of an ideal transconductor. With rfmode 1 their channel forms slowly, so the CSA
# falls further, and it falls under the 130 mV at 16 pC.
set real [file join $tmp real]
lassign [check [list [file join $cases nqs_frontend.spice] [file join $root benches charge.sp] $real tt]] status output
set runs [dict create]
foreach model {plain rfmode} {
    catch {nqs::summary [file join $real tt_$model]} summary
    dict set runs $model $summary
}

test nqs-real-units "the stand-in's three array units are set to rfmode 1" -body {
    regexp -line {^nqs: 3 array units at rfmode 1 in } $output
} -result 1

test nqs-real-lower "rfmode 1 takes the lowest level down by more than 100 mV" -body {
    expr {[dict get $runs plain lowest] - [dict get $runs rfmode lowest] > 0.100}
} -result 1

test nqs-real-overshoot "rfmode 1 adds more than 10 points of overshoot at 969 fC" -body {
    expr {[dict get $runs rfmode overshoot] - [dict get $runs plain overshoot] > 10}
} -result 1

test nqs-real-verdict "the quasi-static run holds 130 mV, the rfmode 1 run does not, and the check fails" -body {
    list $status [expr {[dict get $runs plain lowest] >= 0.130}] \
        [regexp -line {^nqs: FAIL tt: rfmode 1 lowest level [0-9.]+ mV from VSS, under 130 mV$} $output]
} -result {1 1 1}

file delete -force $tmp
cleanupTests
