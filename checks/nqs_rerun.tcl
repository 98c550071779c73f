# Non-quasi-static rerun of the large charges: tclsh checks/nqs_rerun.tcl NETLIST DECK FOLDER ?CORNERS?

source [file join [file dirname [file normalize [info script]]] .. benches runs.tcl]

namespace eval nqs {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable charges {969f 1.42p 2.09p 3.07p 4.50p 6.61p 9.70p 14.2p 16p}
    variable corners {tt ss_hot}
    variable models {plain rfmode}
    variable parallel 3
    # csa_rails asks 100 mV, and rfmode 1 gets 30 mV on top
    variable margin 0.130
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

    # charge pulse of the deck
    variable pulse_start 10e-9
    # The settled step is the baseline (v(csa) at the pulse start) less the mean level 40 to 50 ns
    # after the pulse start. By then the loop (10 ns rise) and an rfmode 1 unit near its knee (20 ns
    # to 90 % at 0.2 V of overdrive) have settled, while the servo, with a decay of 2.8 us or
    # slower, has taken back under 2 % of the step.
    variable settle_from 40e-9
    variable settle_to 50e-9

    # waveforms of the deck, one a charge, numbered in the deck's order, each reaching 150 ns past
    # the pulse
    variable wave_pattern {^csa_([0-9]+)\.txt$}
    variable wave_end 160e-9
    # the deck's csa_margin_mv and the waveforms must agree this closely
    variable agreement_mv 1.0
}

proc nqs::fail {message} {
    return -code error -errorcode NQS $message
}

proc nqs::slurp {path what} {
    if {![file readable $path]} {
        fail "no $what at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        fail "$what at $path is empty"
    }
    return $text
}

proc nqs::spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Netlist text with rfmode=1 on every sg13_lv_pmos inside a moscap_array_ subcircuit, and the count
proc nqs::rfmode_netlist {text} {
    set lines [split $text \n]

    # statements as lists of physical line numbers, comments and blank lines left out
    set statements {}
    set index 0
    foreach line $lines {
        if {[regexp {^\s*(\*|$)} $line]} {
        } elseif {[regexp {^\+} $line] && [llength $statements]} {
            lset statements end [concat [lindex $statements end] $index]
        } else {
            lappend statements [list $index]
        }
        incr index
    }

    set stack {}
    set insert [dict create]
    set count 0
    foreach statement $statements {
        set joined [join [lmap index $statement {regsub {^\+} [lindex $lines $index] " "}] " "]
        set joined [string trim [regsub {\s[;$].*$} " $joined" ""]]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $joined -> name]} {
            lappend stack [string tolower $name]
            continue
        }
        if {[regexp -nocase {^\.ends\M} $joined]} {
            if {![llength $stack]} {
                fail "netlist line [expr {[lindex $statement 0] + 1}]: .ends outside a subcircuit"
            }
            set stack [lrange $stack 0 end-1]
            continue
        }
        if {[string match .* $joined]} continue
        if {![llength $stack] || ![string match moscap_array_* [lindex $stack end]]} continue

        # the model is the last word that is not a parameter, once expressions are out of the way
        set words [regsub -all {\s*=\s*} [regsub -all {\{[^\{\}]*\}|'[^']*'} $joined 0] "="]
        set model ""
        foreach word [split $words] {
            if {$word ne "" && [string first = $word] < 0} {
                set model $word
            }
        }
        if {[string tolower $model] ne "sg13_lv_pmos"} continue

        # an rfmode already given is set to 1 where it stands, else one more continuation line
        set found 0
        foreach index $statement {
            set line [lindex $lines $index]
            if {[regexp -nocase {(^|\s)rfmode\s*=} $line]} {
                lset lines $index [regsub -nocase {((?:^|\s)rfmode\s*=\s*)(\{[^\}]*\}|\S+)} $line {\11}]
                set found 1
            }
        }
        if {!$found} {
            dict set insert [lindex $statement end] "+ rfmode=1"
        }
        incr count
    }
    if {[llength $stack]} {
        fail "netlist ends inside subcircuit [lindex $stack end]"
    }
    if {$count == 0} {
        fail "no sg13_lv_pmos inside a moscap_array_ subcircuit of the netlist"
    }

    set output {}
    set index 0
    foreach line $lines {
        lappend output $line
        if {[dict exists $insert $index]} {
            lappend output [dict get $insert $index]
        }
        incr index
    }
    return [list [join $output \n] $count]
}

# Deck text with its one list of charges replaced by ours
proc nqs::charge_deck {text} {
    variable charges
    set lines [split $text \n]
    set found {}
    set index 0
    foreach line $lines {
        if {[regexp -nocase {^(\s*compose\s+charges\s+values\s)} $line -> head]} {
            lappend found $index
            lset lines $index "$head[join $charges]"
        }
        incr index
    }
    if {[llength $found] != 1} {
        fail "the deck has [llength $found] lines 'compose charges values ...', not one"
    }
    return [join $lines \n]
}

# Time and v(csa) of one wrdata file, as a flat list
proc nqs::read_wave {path} {
    variable number
    set lines [split [string trim [slurp $path waveform]] \n]
    set header [string tolower [string trim [lindex $lines 0]]]
    if {[catch {lrange $header 0 end} names] || $names ne {time v(csa)}} {
        fail "$path: header '$header' is not 'time v(csa)'"
    }
    set samples {}
    set last ""
    set count 1
    foreach line [lrange $lines 1 end] {
        incr count
        set fields [string trim $line]
        if {[catch {llength $fields} size] || $size != 2} {
            fail "$path:$count: unread line '$line'"
        }
        foreach field $fields {
            if {![regexp "^$number\$" $field]} {
                fail "$path:$count: not a number: '$field'"
            }
        }
        lassign $fields time level
        if {$last ne "" && $time <= $last} {
            fail "$path:$count: time $time does not follow $last"
        }
        set last $time
        lappend samples [expr {double($time)}] [expr {double($level)}]
    }
    if {[llength $samples] < 4} {
        fail "$path: fewer than two samples"
    }
    return $samples
}

proc nqs::level_at {samples time} {
    foreach {t0 v0} [lrange $samples 0 end-2] {t1 v1} [lrange $samples 2 end] {
        if {$t1 eq ""} break
        if {$time >= $t0 && $time <= $t1} {
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    fail "no sample around [format %.4g $time] s"
}

# Mean level from FROM to TO, trapezoids on the samples and the interpolated ends
proc nqs::mean_level {samples from to} {
    set points [list $from [level_at $samples $from]]
    foreach {time level} $samples {
        if {$time > $from && $time < $to} {
            lappend points $time $level
        }
    }
    lappend points $to [level_at $samples $to]
    set area 0.0
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$t1 eq ""} break
        set area [expr {$area + ($t1 - $t0) * ($v0 + $v1) / 2.0}]
    }
    return [expr {$area / ($to - $from)}]
}

proc nqs::extremes {samples} {
    set lowest Inf
    set highest -Inf
    foreach {time level} $samples {
        set lowest [expr {min($lowest, $level)}]
        set highest [expr {max($highest, $level)}]
    }
    return [list $lowest $highest]
}

# How far the CSA falls beyond its settled step, in % of the step
proc nqs::overshoot {samples} {
    variable pulse_start
    variable settle_from
    variable settle_to
    set end [expr {$pulse_start + $settle_to}]
    if {[lindex $samples 0] > $pulse_start} {
        fail "the waveform starts after the pulse"
    }
    if {[lindex $samples end-1] < $end} {
        fail "the waveform ends before its settling window"
    }
    set baseline [level_at $samples $pulse_start]
    set settled [mean_level $samples [expr {$pulse_start + $settle_from}] $end]
    set step [expr {$baseline - $settled}]
    if {$step <= 0} {
        fail [format "the CSA did not fall (baseline %.4f V, settled %.4f V)" $baseline $settled]
    }
    set lowest $settled
    foreach {time level} $samples {
        if {$time >= $pulse_start && $time <= $end} {
            set lowest [expr {min($lowest, $level)}]
        }
    }
    return [expr {100.0 * ($settled - $lowest) / $step}]
}

# The waveforms of a run folder in the deck's order
proc nqs::waves {folder} {
    variable wave_pattern
    variable charges
    set found [dict create]
    foreach path [glob -nocomplain -directory $folder -type f *] {
        if {[regexp $wave_pattern [file tail $path] -> index]} {
            dict set found [scan $index %d] $path
        }
    }
    set indices [lsort -integer [dict keys $found]]
    if {[llength $indices] != [llength $charges]} {
        fail "$folder holds [llength $indices] waveforms, not [llength $charges]"
    }
    set first [lindex $indices 0]
    if {$first > 1 || [lindex $indices end] - $first != [llength $charges] - 1} {
        fail "$folder: waveforms numbered [join $indices {, }] are not one a charge in order"
    }
    return [lmap index $indices {dict get $found $index}]
}

# Lowest and highest v(csa) over every charge and the overshoot at the first (969 fC), from a run
# folder's log and waveforms, cross-checked against the figures that the deck prints
proc nqs::summary {folder} {
    variable charges
    variable wave_end
    set log [slurp [file join $folder ngspice.log] "ngspice log"]
    if {[catch {runs::figures $log} figures]} {
        fail "$folder: $figures"
    }
    # ngspice carries on after a transient that stops short, so the log is searched for it
    if {[regexp -nocase {timestep too small[^\n]*|simulation\(s\) aborted} $log bad]} {
        fail "$folder: a transient stopped short ([string trim $bad])"
    }
    set rises [expr {[dict exists $figures rise_ns] ? [llength [dict get $figures rise_ns]] : 0}]
    if {$rises != [llength $charges]} {
        fail "$folder: the log holds $rises rise_ns, not one for each of the [llength $charges] charges"
    }
    if {[catch {runs::single $figures csa_margin_mv "$folder/ngspice.log"} printed]} {
        fail $printed
    }

    set lowest Inf
    set highest -Inf
    set paths [waves $folder]
    foreach path $paths {
        set samples [read_wave $path]
        if {[lindex $samples end-1] < $wave_end} {
            fail [format "%s ends at %.4g s, before %.4g s" $path [lindex $samples end-1] $wave_end]
        }
        lassign [extremes $samples] low high
        set lowest [expr {min($lowest, $low)}]
        set highest [expr {max($highest, $high)}]
        if {$path eq [lindex $paths 0]} {
            if {[catch {overshoot $samples} first]} {
                fail "$path: $first"
            }
        }
    }
    return [dict create lowest $lowest highest $highest overshoot $first printed_margin_mv $printed]
}

# The deck's margin uses its vdd, so it is checked once the corner is known
proc nqs::agrees {summary vdd} {
    variable agreement_mv
    set margin [expr {1000.0 * min([dict get $summary lowest], $vdd - [dict get $summary highest])}]
    return [expr {abs($margin - [dict get $summary printed_margin_mv]) <= $agreement_mv}]
}

proc nqs::result {results corner model} {
    if {![dict exists $results $corner $model]} {
        return [dict create error "no run"]
    }
    return [dict get $results $corner $model]
}

# Problems of corner -> model -> summary, or an error in its place, with corner -> vdd
proc nqs::problems {results supplies} {
    variable models
    variable margin
    set problems {}
    dict for {corner vdd} $supplies {
        foreach model $models {
            set summary [result $results $corner $model]
            if {[dict exists $summary error]} {
                lappend problems "$corner $model: [dict get $summary error]"
                continue
            }
            if {![agrees $summary $vdd]} {
                lappend problems [format "%s %s: the deck printed csa_margin_mv = %s, but its waveforms give %.1f mV" \
                    $corner $model [dict get $summary printed_margin_mv] \
                    [expr {1000.0 * min([dict get $summary lowest], $vdd - [dict get $summary highest])}]]
            }
        }
        set summary [result $results $corner rfmode]
        if {[dict exists $summary error]} continue
        set low [dict get $summary lowest]
        set high [expr {$vdd - [dict get $summary highest]}]
        if {$low < $margin} {
            lappend problems [format "%s: rfmode 1 lowest level %.1f mV from VSS, under %.0f mV" $corner [expr {1000 * $low}] [expr {1000 * $margin}]]
        }
        if {$high < $margin} {
            lappend problems [format "%s: rfmode 1 highest level %.1f mV from vdd, under %.0f mV" $corner [expr {1000 * $high}] [expr {1000 * $margin}]]
        }
    }
    return $problems
}

proc nqs::table {results corners} {
    set lines {}
    lappend lines [format "%-8s  %-38s  %-38s  %-25s" "" "lowest level (V)" "overshoot at 969 fC (%)" "highest level (V)"]
    lappend lines [format "%-8s  %12s %12s %12s  %12s %12s %12s  %12s %12s" corner quasi-static "rfmode 1" \
        "change (mV)" quasi-static "rfmode 1" change quasi-static "rfmode 1"]
    foreach corner $corners {
        set row [list [format %-8s $corner]]
        foreach key {lowest overshoot highest} {
            set values {}
            foreach model {plain rfmode} {
                set summary [result $results $corner $model]
                if {[dict exists $summary error]} {
                    lappend values ""
                    lappend row [format %12s -]
                } elseif {$key eq "overshoot"} {
                    lappend values [dict get $summary $key]
                    lappend row [format %12.1f [dict get $summary $key]]
                } else {
                    lappend values [dict get $summary $key]
                    lappend row [format %12.4f [dict get $summary $key]]
                }
            }
            lassign $values plain rfmode
            if {$key eq "highest"} continue
            if {$plain eq "" || $rfmode eq ""} {
                lappend row [format %12s -]
            } elseif {$key eq "lowest"} {
                lappend row [format %+12.1f [expr {1000 * ($rfmode - $plain)}]]
            } else {
                lappend row [format %+12.1f [expr {$rfmode - $plain}]]
            }
        }
        lassign $row name a b c d e f g h
        lappend lines "$name  $a $b $c  $d $e $f  $g $h"
    }
    return $lines
}

# Runs of name -> {folder deck head} as separate tclsh processes, at most PARALLEL at a time;
# returns name -> "" for a good run or the run's own error output
proc nqs::run_all {jobs} {
    variable parallel
    variable state
    variable output
    set runs_file [file join [set [namespace current]::root] benches runs.tcl]
    set state [dict create waiting [dict keys $jobs] running 0 outcome {}]
    set output [dict create]

    while {[llength [dict get $state waiting]] || [dict get $state running]} {
        while {[dict get $state running] < $parallel && [llength [dict get $state waiting]]} {
            set waiting [dict get $state waiting]
            set name [lindex $waiting 0]
            dict set state waiting [lrange $waiting 1 end]
            lassign [dict get $jobs $name] folder deck head
            set call [list runs::run $folder $deck $head]
            set script "[list source $runs_file]\nif {\[catch {$call} message\]} {puts \$message; exit 1}\n"
            set pipe [open |[list [info nameofexecutable] << $script 2>@1] r]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list [namespace current]::collect $pipe $name]
            dict set output $name ""
            dict incr state running
        }
        vwait [namespace current]::state
    }
    return [dict get $state outcome]
}

proc nqs::collect {pipe name} {
    variable state
    variable output
    dict append output $name [read $pipe]
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    set failed [catch {close $pipe} message]
    set text [string trim [dict get $output $name]]
    if {$failed && $text eq ""} {
        set text $message
    }
    dict set state outcome $name [expr {$failed ? $text : ""}]
    dict incr state running -1
}

proc nqs::main {arguments} {
    variable root
    variable corners
    variable models
    if {[llength $arguments] < 3 || [llength $arguments] > 4} {
        fail "usage: tclsh checks/nqs_rerun.tcl NETLIST DECK FOLDER ?CORNERS?"
    }
    lassign $arguments netlist deck folder chosen
    set netlist [file normalize $netlist]
    set folder [file normalize $folder]
    if {$chosen ne ""} {
        set corners [split [string map {, " "} $chosen]]
        set corners [lsearch -all -inline -not -exact $corners ""]
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        set ::env(PDK_ROOT) /opt/pdk
    }

    set limits [runs::corners [file join $root signoff frontend.limits.toml]]
    set supplies [dict create]
    foreach corner $corners {
        if {![dict exists $limits $corner]} {
            fail "no corner $corner in the limits file"
        }
        dict set supplies $corner [dict get $limits $corner vdd]
    }

    lassign [rfmode_netlist [slurp $netlist netlist]] text count
    file mkdir $folder
    set copy [file join $folder netlist_rfmode.spice]
    spit $copy $text
    set charge_deck [file join $folder charge_nqs.sp]
    spit $charge_deck [charge_deck [slurp $deck deck]]
    puts "nqs: $count array units at rfmode 1 in $copy"

    set jobs [dict create]
    foreach corner $corners {
        set head [runs::header [dict get $limits $corner]]
        foreach model $models source [list $netlist $copy] {
            dict set jobs $corner/$model [list [file join $folder ${corner}_$model] $charge_deck \
                [concat $head [list ".include $source"]]]
        }
    }
    set outcome [run_all $jobs]

    set results [dict create]
    dict for {name message} $outcome {
        lassign [split $name /] corner model
        set run [lindex [dict get $jobs $name] 0]
        if {$message ne ""} {
            set reason "run failed, [lindex [split $message \n] end]"
            if {[catch {summary $run} summary]} {
                append reason ", $summary"
            }
            set summary [dict create error $reason]
        } elseif {[catch {summary $run} summary]} {
            set summary [dict create error $summary]
        }
        dict set results $corner $model $summary
    }
    foreach line [table $results $corners] {
        puts $line
    }
    set problems [problems $results $supplies]
    if {[llength $problems]} {
        puts "nqs: FAIL [join $problems {; }]"
        return 1
    }
    puts "nqs: pass"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {nqs::main $argv} status]} {
        puts "nqs: FAIL $status"
        exit 1
    }
    exit $status
}
