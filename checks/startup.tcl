# CSA start-up after POR and RST: tclsh checks/startup.tcl ?-scenario NAME? NETLIST OUTDIR ?CORNER...?

source [file join [file dirname [file normalize [info script]]] .. benches runs.tcl]

namespace eval startup {
    variable script [file normalize [info script]]
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable limits [file join $root signoff frontend.limits.toml]
    variable deck [file join $root benches startup.sp]
    variable parallel 3

    # limits of the enable rows
    variable settle_max_us 2.0
    variable sens_min 0.70
    variable sens_max 1.0
    variable margin_min_mv 100.0

    # settling band and final band, as shares of the reference
    variable band 0.01
    variable final_band 0.05
    variable window_min_us 20.0
    variable samples_min 100

    # scenario -> deck code and event time (s)
    variable scenarios {por {1 0.0} rst {2 100e-6}}
    variable lead 2e-6
    variable settle_stop 22e-6
    variable charge_stop 2.2e-6
    variable small_charge 97e-15
    variable large_charge 16e-12

    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable columns {time v(csa) v(vdd)}
}

proc startup::fail {message} {
    return -code error -errorcode STARTUP $message
}

# Arithmetic on waveforms, times in s and voltages in V

# Settling time in us after EVENT against REFERENCE. A final value more than 5% off gives the
# whole window, so that a channel that never settles cannot read as a short time.
proc startup::settling {times values event reference} {
    variable band
    variable final_band
    variable window_min_us
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        fail "settling: [llength $times] times and [llength $values] values"
    }
    if {$reference <= 0} {
        fail "settling: reference $reference V is not above 0"
    }
    set window [expr {[lindex $times end] - $event}]
    if {$window < $window_min_us * 1e-6 - 1e-12} {
        fail [format "settling: window of %.3f us after the event, under %.1f us" [expr {$window * 1e6}] $window_min_us]
    }
    if {abs([lindex $values end] - $reference) > $final_band * $reference} {
        return [expr {$window * 1e6}]
    }

    # last sample outside the band, then its crossing into the band
    set limit [expr {$band * $reference}]
    set last -1
    set index 0
    foreach time $times value $values {
        if {$time >= $event && abs($value - $reference) > $limit} {
            set last $index
        }
        incr index
    }
    if {$last < 0} {
        return 0.0
    }
    if {$last == [llength $times] - 1} {
        return [expr {$window * 1e6}]
    }
    set t0 [lindex $times $last]
    set t1 [lindex $times $last+1]
    set v0 [lindex $values $last]
    set v1 [lindex $values $last+1]
    set edge [expr {$v0 > $reference ? $reference + $limit : $reference - $limit}]
    set crossing [expr {$t0 + ($t1 - $t0) * ($v0 - $edge) / ($v0 - $v1)}]
    return [expr {($crossing - $event) * 1e6}]
}

# Value at TIME, linear between the samples around it
proc startup::value_at {times values time} {
    set previous ""
    foreach t $times v $values {
        if {$t == $time} {
            return $v
        }
        if {$t > $time} {
            if {$previous eq ""} break
            lassign $previous t0 v0
            return [expr {$v0 + ($v - $v0) * ($time - $t0) / ($t - $t0)}]
        }
        set previous [list $t $v]
    }
    fail [format "no samples around %.6g us" [expr {$time * 1e6}]]
}

# mV/fC from the level at the pulse start to the lowest point after it
proc startup::sensitivity {times values pulse charge} {
    if {[llength $times] != [llength $values]} {
        fail "sensitivity: [llength $times] times and [llength $values] values"
    }
    set before [value_at $times $values $pulse]
    set lowest $before
    foreach time $times value $values {
        if {$time >= $pulse} {
            set lowest [expr {min($lowest, $value)}]
        }
    }
    expr {($before - $lowest) * 1e3 / ($charge / 1e-15)}
}

# Least distance in mV to VSS or the supply from the pulse start to the end
proc startup::margin {times values supplies pulse} {
    if {[llength $times] != [llength $values] || [llength $times] != [llength $supplies]} {
        fail "margin: [llength $times] times, [llength $values] values and [llength $supplies] supplies"
    }
    set least [expr {min([value_at $times $values $pulse], \
        [value_at $times $supplies $pulse] - [value_at $times $values $pulse])}]
    foreach time $times value $values supply $supplies {
        if {$time >= $pulse} {
            set least [expr {min($least, $value, $supply - $value)}]
        }
    }
    expr {$least * 1e3}
}

# Every limit that a row misses, empty when all hold; a figure given as "" is not judged here
proc startup::verdict {settle sens margin} {
    variable settle_max_us
    variable sens_min
    variable sens_max
    variable margin_min_mv
    set misses {}
    if {$settle ne "" && $settle > $settle_max_us} {
        lappend misses [format "settle_us %.3f over %.1f" $settle $settle_max_us]
    }
    if {$sens ne "" && ($sens < $sens_min || $sens > $sens_max)} {
        lappend misses [format "sens_mv_per_fc %.3f outside %.2f to %.2f" $sens $sens_min $sens_max]
    }
    if {$margin ne "" && $margin < $margin_min_mv} {
        lappend misses [format "margin_mv %.1f under %.0f" $margin $margin_min_mv]
    }
    return $misses
}

# Inputs

# Times, CSA and supply of a wrdata file with the deck's header
proc startup::waveform {path} {
    variable number
    variable columns
    variable samples_min
    set text [runs::slurp $path waveform]
    set lines [split [string trim $text] \n]
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne $columns} {
        fail "$path: header is not \"$columns\": [string trim [lindex $lines 0]]"
    }
    set times {}
    set values {}
    set supplies {}
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set words [regexp -all -inline {\S+} $line]
        set good [expr {[llength $words] == 3}]
        foreach word $words {
            if {![regexp $number $word] || abs($word) > 1e300} {
                set good 0
            }
        }
        if {!$good} {
            fail "$path line $row is not three numbers: [string trim $line]"
        }
        lassign $words time value supply
        if {[llength $times] && $time < [lindex $times end]} {
            fail "$path line $row goes back in time"
        }
        lappend times $time
        lappend values $value
        lappend supplies $supply
    }
    if {[llength $times] < $samples_min} {
        fail "$path has [llength $times] samples, under $samples_min"
    }
    return [list $times $values $supplies]
}

# The one reference_v of a log, a positive number
proc startup::reference {log where} {
    set value [runs::single [runs::figures $log] reference_v $where]
    if {abs($value) > 1e300 || $value <= 0} {
        fail "reference_v = $value in $where"
    }
    return $value
}

# A waveform that reaches STOP
proc startup::complete {path stop} {
    set wave [waveform $path]
    set reached [lindex $wave 0 end]
    if {$reached < $stop - 1e-9} {
        fail [format "%s: transient stopped at %.4f us, not %.4f" $path [expr {$reached * 1e6}] [expr {$stop * 1e6}]]
    }
    return $wave
}

# Runs of one corner

# Row of one scenario: reference, settle, sens, margin (empty when not judged) and problems
proc startup::scenario {netlist deck folder settings corner name} {
    variable scenarios
    variable lead
    variable settle_stop
    variable charge_stop
    variable small_charge
    variable large_charge
    lassign [dict get $scenarios $name] code event
    set pulse [expr {$event + $lead}]
    set head [concat [runs::header $settings] [list ".include $netlist"]]
    set row [dict create corner $corner scenario $name reference "" settle "" sens "" margin "" problems {}]

    set run [file join $folder ${name}_reference]
    if {[catch {reference [runs::run $run $deck [concat $head [list ".param scenario=0 charge=0 stop=0"]]] $run} value]} {
        dict lappend row problems "reference: $value"
    } else {
        dict set row reference $value
    }

    foreach {figure charge stop} [list settle 0 [expr {$event + $settle_stop}] \
            sens $small_charge [expr {$event + $charge_stop}] margin $large_charge [expr {$event + $charge_stop}]] {
        set run [file join $folder ${name}_$figure]
        set params [format ".param scenario=%d charge=%g stop=%g" $code $charge $stop]
        set status [catch {
            if {$figure eq "settle" && [dict get $row reference] eq ""} {
                fail "no reference to settle to"
            }
            runs::run $run $deck [concat $head [list $params]]
            lassign [complete [file join $run startup.txt] $stop] times values supplies
            switch $figure {
                settle {settling $times $values $event [dict get $row reference]}
                sens {sensitivity $times $values $pulse $charge}
                margin {margin $times $values $supplies $pulse}
            }
        } value]
        if {$status} {
            dict lappend row problems "$figure: $value"
        } else {
            dict set row $figure $value
        }
    }
    return $row
}

# One corner in this process; the rows go to FOLDER/rows.tcl for the parent
proc startup::part {netlist deck outdir corner names} {
    variable limits
    set settings [runs::corner $limits $corner]
    set folder [file join $outdir $corner]
    file mkdir $folder
    set rows {}
    foreach name $names {
        set row [scenario $netlist $deck $folder $settings $corner $name]
        puts "$corner $name: $row"
        lappend rows $row
    }
    set channel [open [file join $folder rows.tcl] w]
    puts $channel $rows
    close $channel
}

# Parallel corners

# Each corner in a tclsh of its own, at most three at a time. Returns corner -> {status seconds}.
proc startup::run_corners {netlist deck outdir corners names} {
    variable state
    array unset state
    set state(queue) $corners
    set state(running) 0
    set state(results) [dict create]
    set state(arguments) [list $netlist $deck $outdir $names]
    launch
    while {$state(running) > 0 || [llength $state(queue)] > 0} {
        vwait [namespace current]::state(running)
    }
    return $state(results)
}

proc startup::launch {} {
    variable parallel
    variable script
    variable state
    while {$state(running) < $parallel && [llength $state(queue)] > 0} {
        set corner [lindex $state(queue) 0]
        set state(queue) [lrange $state(queue) 1 end]
        lassign $state(arguments) netlist deck outdir names
        set folder [file join $outdir $corner]
        file delete -force $folder
        file mkdir $folder
        set command [list [info nameofexecutable] $script -part $netlist $deck $outdir $corner $names]
        set channel [open |[concat $command [list 2>@1]] r]
        fconfigure $channel -blocking 0
        set state(output,$corner) ""
        set state(start,$corner) [clock milliseconds]
        fileevent $channel readable [list [namespace current]::collect $channel $corner $folder]
        incr state(running)
    }
}

proc startup::collect {channel corner folder} {
    variable state
    append state(output,$corner) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    set seconds [expr {([clock milliseconds] - $state(start,$corner)) / 1000.0}]
    set log [open [file join $folder check.log] w]
    puts -nonewline $log $state(output,$corner)
    close $log
    dict set state(results) $corner [list $status $seconds]
    incr state(running) -1
    launch
}

# Rows of a corner from its child; a missing or garbled file gives rows that fail
proc startup::gather {outdir corner names status} {
    set path [file join $outdir $corner rows.tcl]
    set why ""
    if {$status} {
        set why "the corner's run failed (see [file join $outdir $corner check.log])"
    } elseif {[catch {runs::slurp $path rows} text]} {
        set why $text
    } elseif {![string is list $text] || [llength $text] != [llength $names]} {
        set why "$path does not hold [llength $names] rows"
    } else {
        variable number
        set rows {}
        foreach row $text name $names {
            set good [expr {![catch {dict size $row}] && [dict exists $row scenario] && [dict exists $row problems]
                && [dict get $row scenario] eq $name}]
            foreach key {reference settle sens margin} {
                if {!$good || ![dict exists $row $key]} {
                    set good 0
                    break
                }
                set value [dict get $row $key]
                if {$value ne "" && ![regexp $number $value]} {
                    set good 0
                }
            }
            if {!$good} {
                set why "$path is garbled"
                break
            }
            lappend rows $row
        }
        if {$why eq ""} {
            return $rows
        }
    }
    lmap name $names {
        dict create corner $corner scenario $name reference "" settle "" sens "" margin "" problems [list $why]
    }
}

# Reasons a row fails; a figure that is missing for no recorded reason counts too
proc startup::judge {row} {
    set reasons [dict get $row problems]
    foreach key {reference settle sens margin} {
        if {[dict get $row $key] eq "" && [llength [dict get $row problems]] == 0} {
            lappend reasons "no $key figure"
        }
    }
    lappend reasons {*}[verdict [dict get $row settle] [dict get $row sens] [dict get $row margin]]
    return $reasons
}

proc startup::format_row {row reasons} {
    set cells [list [dict get $row corner] [dict get $row scenario]]
    foreach {key pattern} {reference %.4f settle %.3f sens %.3f margin %.1f} {
        set value [dict get $row $key]
        if {$value eq ""} {
            lappend cells -
        } else {
            lappend cells [format $pattern $value]
        }
    }
    lappend cells [expr {[llength $reasons] ? "FAIL" : "pass"}]
    format "%-8s %-8s %10s %9s %14s %9s  %s" {*}$cells
}

# Whole check

proc startup::main {arguments} {
    variable scenarios
    if {[lindex $arguments 0] eq "-part"} {
        lassign $arguments - netlist deck outdir corner names
        if {[catch {part $netlist $deck $outdir $corner $names} message]} {
            puts "startup $corner: $message"
            return 1
        }
        return 0
    }
    set names [dict keys $scenarios]
    if {[lindex $arguments 0] eq "-scenario"} {
        set names [list [lindex $arguments 1]]
        set arguments [lrange $arguments 2 end]
        if {![dict exists $scenarios $names]} {
            puts "startup: FAIL no scenario $names (por or rst)"
            return 1
        }
    }
    if {[llength $arguments] < 2} {
        puts "usage: tclsh checks/startup.tcl ?-scenario por|rst? NETLIST OUTDIR ?CORNER...?"
        return 1
    }
    set corners [split [string map {, " "} [join [lrange $arguments 2 end]]]]
    set corners [lsearch -all -inline -not -exact $corners ""]
    if {[catch {check [lindex $arguments 0] [lindex $arguments 1] $corners $names} status]} {
        puts "startup: FAIL $status"
        return 1
    }
    return $status
}

proc startup::check {netlist outdir corners names} {
    variable limits
    variable deck
    set known [runs::corners $limits]
    if {[llength $corners] == 0} {
        set corners [dict keys $known]
    }
    foreach corner $corners {
        runs::corner $limits $corner
    }

    # Every run reads these copies, so that a netlist or deck rebuilt during the runs cannot mix
    # two versions into one table.
    set outdir [file normalize $outdir]
    file mkdir $outdir
    set netlist_copy [file join $outdir netlist.spice]
    set deck_copy [file join $outdir startup.sp]
    foreach {path source what} [list $netlist_copy $netlist netlist $deck_copy $deck deck] {
        set text [runs::slurp $source $what]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }
    file delete [file join $outdir startup.txt]

    set results [run_corners $netlist_copy $deck_copy $outdir $corners $names]

    set table [list [format "%-8s %-8s %10s %9s %14s %9s  %s" corner scenario reference settle_us sens_mv_per_fc margin_mv verdict]]
    set notes {}
    set failed 0
    foreach corner $corners {
        lassign [dict get $results $corner] status seconds
        foreach row [gather $outdir $corner $names $status] {
            set reasons [judge $row]
            lappend table [format_row $row $reasons]
            foreach reason $reasons {
                lappend notes "$corner [dict get $row scenario]: $reason"
                set failed 1
            }
        }
    }
    set text [join $table \n]
    if {[llength $notes]} {
        append text \n\n [join $notes \n]
    }
    set channel [open [file join $outdir startup.txt] w]
    puts $channel $text
    close $channel

    puts $text
    puts ""
    foreach corner $corners {
        puts [format "%-8s %.0f s" $corner [lindex [dict get $results $corner] 1]]
    }
    puts "startup: [expr {$failed ? "FAIL" : "pass"}]"
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [startup::main $argv]
}
