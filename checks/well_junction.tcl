# Charge bench with the array wells' junction to substrate: tclsh checks/well_junction.tcl NETLIST DECK FOLDER ?CORNERS?

source [file join [file dirname [file normalize [info script]]] .. benches runs.tcl]
source [file join [file dirname [file normalize [info script]]] ringcheck.tcl]

namespace eval well {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable layouts [file join $root build primitives moscap_array_%s.mag]
    variable limits [file join $root signoff frontend.limits.toml]
    variable limit_ns 10.0
    variable charges 17
    variable parallel 3
    variable variants {plain junction}
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # ddnwpsub at zero bias with xd = 0, from the kit's diode library: doutcaparea_mod gives cj on
    # the area and cjsw on the perimeter, and doutcapcorner_mod adds a fixed 14.4 um of sidewall
    variable cj 70.13e-18
    variable cjsw 471.3008e-18
    variable corner_cap [expr {14.4 * 389.8354e-18}]
}

proc well::fail {message} {
    return -code error -errorcode WELL $message
}

# Drawn n-well

# Area and perimeter of the union of rectangles, in the rectangles' units
proc well::union {rects} {
    set xs {}
    set ys {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]

    set covered [dict create]
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            set left [lindex $xs $i]
            set bottom [lindex $ys $j]
            foreach rect $rects {
                lassign $rect x1 y1 x2 y2
                if {$left >= $x1 && $left < $x2 && $bottom >= $y1 && $bottom < $y2} {
                    dict set covered $i,$j 1
                    break
                }
            }
        }
    }

    set area 0
    set perimeter 0
    foreach cell [dict keys $covered] {
        lassign [split $cell ,] i j
        set width [expr {[lindex $xs $i+1] - [lindex $xs $i]}]
        set height [expr {[lindex $ys $j+1] - [lindex $ys $j]}]
        incr area [expr {$width * $height}]
        foreach {di dj side} [list -1 0 $height 1 0 $height 0 -1 $width 0 1 $width] {
            if {![dict exists $covered [expr {$i + $di}],[expr {$j + $dj}]]} {
                incr perimeter $side
            }
        }
    }
    return [list $area $perimeter]
}

# Area in um2 and perimeter in um of the nwell of a flat .mag
proc well::geometry {path} {
    if {[catch {ringcheck::read_mag $path} read]} {
        fail "layout $path: $read"
    }
    lassign $read layers scale triangles
    if {[dict exists $triangles nwell]} {
        fail "layout $path: nwell drawn with triangles, which the area does not cover"
    }
    if {![dict exists $layers nwell]} {
        fail "layout $path: no nwell"
    }
    lassign [union [dict get $layers nwell]] area perimeter
    if {$area <= 0} {
        fail "layout $path: nwell area is zero"
    }
    return [list [expr {$area * $scale * $scale}] [expr {$perimeter * $scale}]]
}

proc well::capacitance {area perimeter} {
    variable cj
    variable cjsw
    variable corner_cap
    return [expr {$cj * $area + $cjsw * $perimeter + $corner_cap}]
}

# Netlist

# Logical lines as {first_physical_line text}, continuations joined and comments dropped
proc well::statements {lines} {
    set statements {}
    set index -1
    foreach line $lines {
        incr index
        set line [string trim [regsub {(;|\s\$).*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $statements] == 0} {
                fail "netlist line [expr {$index + 1}]: continuation with nothing to continue"
            }
            lset statements end 1 "[lindex $statements end 1] [string range $line 1 end]"
            continue
        }
        lappend statements [list $index $line]
    }
    return $statements
}

# Every moscap_array_SET instance, with the subcircuit that holds it and that subcircuit's .ends line
proc well::arrays {lines} {
    set arrays {}
    set open {}
    set definitions [dict create]
    set globals {}
    foreach statement [statements $lines] {
        lassign $statement index text
        set text [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $text =]]
        set keyword [string tolower [lindex $text 0]]
        switch -glob -- $keyword {
            .subckt {
                set ports {}
                foreach word [lrange $text 2 end] {
                    if {[string match -nocase params:* $word] || [string match *=* $word]} break
                    lappend ports $word
                }
                set name [string tolower [lindex $text 1]]
                dict set definitions $name $ports
                lappend open [dict create name $name ports $ports instances {} arrays {}]
            }
            .ends {
                if {[llength $open] == 0} {
                    fail "netlist line [expr {$index + 1}]: .ends without .subckt"
                }
                set subckt [lindex $open end]
                set open [lrange $open 0 end-1]
                foreach array [dict get $subckt arrays] {
                    dict set array subckt [dict get $subckt name]
                    dict set array ports [dict get $subckt ports]
                    dict set array instances [dict get $subckt instances]
                    dict set array ends $index
                    lappend arrays $array
                }
            }
            .global {
                lappend globals {*}[string tolower [lrange $text 1 end]]
            }
            .include - .inc - .lib {
                fail "netlist line [expr {$index + 1}]: $keyword; the check reads one self-contained netlist"
            }
            x* {
                set nodes {}
                foreach word [lrange $text 1 end] {
                    if {[string match -nocase params:* $word] || [string match *=* $word]} break
                    lappend nodes $word
                }
                set cell [string tolower [lindex $nodes end]]
                set nodes [lrange $nodes 0 end-1]
                set instance [lindex $text 0]
                if {[llength $open]} {
                    set subckt [lindex $open end]
                    dict lappend subckt instances [string tolower $instance]
                    lset open end $subckt
                }
                if {![regexp {^moscap_array_(\w+)$} $cell -> set]} continue
                if {[llength $open] == 0} {
                    fail "array $instance sits outside every subcircuit"
                }
                if {[llength $nodes] < 3} {
                    fail "array $instance ($cell) has no well node"
                }
                set subckt [lindex $open end]
                dict lappend subckt arrays [dict create instance $instance set $set cell $cell \
                    well [lindex $nodes 2]]
                lset open end $subckt
            }
        }
    }
    if {[llength $open]} {
        fail "netlist: subcircuit [dict get [lindex $open end] name] has no .ends"
    }
    if {[llength $arrays] == 0} {
        fail "netlist: no instance of a moscap_array_SET subcircuit"
    }

    # the well is the third port, and the substrate the holding subcircuit's VSS
    set found {}
    foreach array $arrays {
        set instance [dict get $array instance]
        set cell [dict get $array cell]
        if {[dict exists $definitions $cell]} {
            set ports [dict get $definitions $cell]
            if {[string tolower [lindex $ports 2]] ne "w"} {
                fail "$cell has [lindex $ports 2] as its third port, not w"
            }
        }
        set substrate ""
        foreach port [dict get $array ports] {
            if {[string tolower $port] eq "vss"} {
                set substrate $port
            }
        }
        if {$substrate eq "" && "vss" in $globals} {
            set substrate VSS
        }
        if {$substrate eq ""} {
            fail "subcircuit [dict get $array subckt] holds array $instance but has no VSS port"
        }
        if {[string tolower [dict get $array well]] in {vss 0 gnd}} {
            fail "array $instance has its well on the substrate"
        }
        dict set array substrate $substrate
        dict set array diode Xwell_[string range $instance 1 end]
        if {[string tolower [dict get $array diode]] in [dict get $array instances]} {
            fail "subcircuit [dict get $array subckt] already has an instance [dict get $array diode]"
        }
        lappend found $array
    }
    return $found
}

# Each array with its layout's area (um2), perimeter (um) and zero-bias junction capacitance (F)
proc well::measure {arrays} {
    variable layouts
    set measured {}
    foreach array $arrays {
        lassign [geometry [format $layouts [dict get $array set]]] area perimeter
        dict set array area $area
        dict set array perimeter $perimeter
        dict set array capacitance [capacitance $area $perimeter]
        lappend measured $array
    }
    return $measured
}

# The netlist with one ddnwpsub on each array's well, placed just before its subcircuit's .ends
proc well::rewrite {lines arrays} {
    set added [dict create]
    foreach array $arrays {
        dict with array {
            dict lappend added $ends \
                [format "* n-well junction of %s (%s, %.4g um2, %.4g um)" $instance $cell $area $perimeter] \
                [format "%s %s %s ddnwpsub ab=%.6gp pb=%.6gu" $diode $well $substrate $area $perimeter]
        }
    }
    set copy {}
    set index -1
    foreach line $lines {
        incr index
        if {[dict exists $added $index]} {
            lappend copy {*}[dict get $added $index]
        }
        lappend copy $line
    }
    return $copy
}

# Runs

# Charge labels from the deck's list of charges, or their numbers when it has none. A deck with its
# own cells or models fails, because ngspice could then run its copy in place of the netlist under test.
proc well::read_deck {text deck} {
    variable charges
    if {[regexp -line -nocase {^\s*(\.subckt\s+\S+|\.include\s.*|\.inc\s.*|\.lib\s.*)$} $text line]} {
        fail "deck $deck has a line of its own cells or models: $line"
    }
    set labels {}
    if {[regexp -line -nocase {^\s*compose\s+\w*charge\w*\s+values\s+(.+)$} $text -> values]} {
        set labels [regexp -all -inline {\S+} $values]
    }
    if {[llength $labels] != $charges} {
        set labels {}
        for {set index 1} {$index <= $charges} {incr index} {
            lappend labels "#$index"
        }
    }
    return $labels
}

# Each job (key folder deck head) runs through runs::run in a tclsh of its own, at most three at
# a time. Returns key -> {status output}.
proc well::run_all {jobs} {
    variable root
    variable state
    array unset state
    set state(queue) $jobs
    set state(running) 0
    set state(results) [dict create]
    set state(runs_file) [file join $root benches runs.tcl]
    start
    while {$state(running) > 0 || [llength $state(queue)] > 0} {
        vwait [namespace current]::state(running)
    }
    return $state(results)
}

proc well::start {} {
    variable parallel
    variable state
    while {$state(running) < $parallel && [llength $state(queue)] > 0} {
        lassign [lindex $state(queue) 0] key folder deck head
        set state(queue) [lrange $state(queue) 1 end]
        set script [join [list \
            [list source $state(runs_file)] \
            [list set folder $folder] [list set deck $deck] [list set head $head] \
            {if {[catch {runs::run $folder $deck $head} message]} {puts $message; exit 1}} \
            {exit 0}] \n]
        set channel [open |[list [info nameofexecutable] << $script 2>@1] r]
        fconfigure $channel -blocking 0
        set state(output,$key) ""
        fileevent $channel readable [list [namespace current]::collect $channel $key]
        incr state(running)
    }
}

proc well::collect {channel key} {
    variable state
    append state(output,$key) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set output [string trim $state(output,$key)]
    if {$status && $output eq ""} {
        set output $message
    }
    dict set state(results) $key [list $status $output]
    incr state(running) -1
    start
}

# Judging

# The deck's rise times from one log; anything short of exactly the deck's count of numbers fails.
# A transient that ngspice gave up on voids the run, whatever the deck printed for it.
proc well::rises {path} {
    variable charges
    variable number
    set log [runs::slurp $path "ngspice log"]
    if {[regexp -nocase {timestep too small|simulation\(s\) aborted} $log reason]} {
        regexp {trouble with (\S+)} $log -> device
        fail "$path: a transient aborted ([string tolower $reason][expr {[info exists device] ? " at $device" : ""}])"
    }
    set figures [runs::figures $log]
    set values [expr {[dict exists $figures rise_ns] ? [dict get $figures rise_ns] : {}}]
    if {[llength $values] != $charges} {
        fail "$path has [llength $values] rise_ns, not $charges"
    }
    foreach value $values {
        if {![regexp $number $value] || $value <= 0} {
            fail "$path has rise_ns = $value"
        }
    }
    return $values
}

# corner -> variant -> rise times, and corner_variant -> why a run has none
proc well::gather {folder corners failures} {
    variable variants
    set results [dict create]
    set problems [dict create]
    foreach corner $corners {
        foreach variant $variants {
            set key ${corner}_$variant
            if {[dict exists $failures $key]} {
                dict set problems $key "run $key failed: [dict get $failures $key]"
            } elseif {[catch {rises [file join $folder $key ngspice.log]} values]} {
                dict set problems $key $values
            } else {
                dict set results $corner $variant $values
            }
        }
    }
    return [list $results $problems]
}

# The slowest rise with the junction as {rise corner index}, the first of equals
proc well::worst {results} {
    set worst {}
    dict for {corner variants} $results {
        if {![dict exists $variants junction]} continue
        set index 0
        foreach rise [dict get $variants junction] {
            if {$worst eq "" || $rise > [lindex $worst 0]} {
                set worst [list $rise $corner $index]
            }
            incr index
        }
    }
    return $worst
}

# The closing line and the exit status
proc well::verdict {results problems corners labels} {
    variable limit_ns
    variable variants
    set missing {}
    foreach corner $corners {
        foreach variant $variants {
            if {[dict exists $results $corner $variant]} continue
            if {[dict exists $problems ${corner}_$variant]} {
                lappend missing [dict get $problems ${corner}_$variant]
            } else {
                lappend missing "no $variant run at $corner"
            }
        }
    }
    set worst [worst $results]
    set failures {}
    if {$worst ne ""} {
        lassign $worst rise corner index
        set where "$corner, charge [lindex $labels $index]"
        if {$rise > $limit_ns} {
            lappend failures "rise_ns [format %.3f $rise] with the junction at $where passes $limit_ns ns"
        }
    }
    lappend failures {*}$missing
    if {$worst eq "" && [llength $failures] == 0} {
        lappend failures "no rise time read"
    }
    if {[llength $failures]} {
        return [list 1 "well junction: FAIL [join $failures {; }]"]
    }
    return [list 0 "well junction: pass (slowest rise with the junction [format %.3f $rise] ns at $where)"]
}

# Whole check

proc well::main {arguments} {
    if {[llength $arguments] < 3} {
        puts "usage: tclsh checks/well_junction.tcl NETLIST DECK FOLDER ?CORNERS?"
        return 1
    }
    set arguments [lassign $arguments netlist deck folder]
    set corners [split [string map {, " "} [join $arguments]]]
    set corners [lsearch -all -inline -not -exact $corners ""]
    if {[catch {check $netlist $deck $folder $corners} status]} {
        puts "well junction: FAIL $status"
        return 1
    }
    return $status
}

proc well::check {netlist deck folder corners} {
    variable limits
    variable charges
    set netlist [file normalize $netlist]
    set deck [file normalize $deck]
    set folder [file normalize $folder]

    set known [runs::corners $limits]
    if {[llength $corners] == 0} {
        set corners [dict keys $known]
    }
    foreach corner $corners {
        runs::corner $limits $corner
    }
    set deck_text [runs::slurp $deck deck]
    set labels [read_deck $deck_text $deck]

    # arrays and the copy with their junctions
    set netlist_text [runs::slurp $netlist netlist]
    set lines [split $netlist_text \n]
    set arrays [measure [arrays $lines]]

    # Every run reads these copies, so that a deck or netlist rebuilt during the runs cannot mix
    # two versions into one verdict.
    file mkdir $folder
    set plain [file join $folder netlist_plain.spice]
    set copy [file join $folder netlist_junction.spice]
    set deck_copy [file join $folder deck.sp]
    foreach {path text} [list $plain $netlist_text $copy [join [rewrite $lines $arrays] \n] $deck_copy $deck_text] {
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }

    puts "well junction: [llength $arrays] arrays in $netlist, copy with the junction in $copy"
    puts [format "%-24s %-16s %-12s %10s %12s %8s" array set well area_um2 perimeter_um c0_ff]
    foreach array $arrays {
        puts [format "%-24s %-16s %-12s %10.2f %12.2f %8.2f" \
            [dict get $array subckt]/[dict get $array instance] [dict get $array set] \
            [dict get $array well] [dict get $array area] [dict get $array perimeter] \
            [expr {[dict get $array capacitance] * 1e15}]]
    }

    # ten runs, three at a time
    set jobs {}
    foreach corner $corners {
        set head [runs::header [dict get $known $corner]]
        foreach {variant path} [list plain $plain junction $copy] {
            set run [file join $folder ${corner}_$variant]
            file delete -force $run
            lappend jobs [list ${corner}_$variant $run $deck_copy [concat $head [list ".include $path"]]]
        }
    }
    set failures [dict create]
    dict for {key result} [run_all $jobs] {
        lassign $result status output
        if {$status} {
            dict set failures $key $output
        }
    }

    lassign [gather $folder $corners $failures] results problems
    foreach corner $corners {
        puts ""
        puts "corner $corner"
        puts [format "%-8s %10s %12s" charge plain_ns junction_ns]
        for {set index 0} {$index < $charges} {incr index} {
            set row [list [lindex $labels $index]]
            foreach variant {plain junction} {
                if {[dict exists $results $corner $variant]} {
                    lappend row [format %.3f [lindex [dict get $results $corner $variant] $index]]
                } else {
                    lappend row missing
                }
            }
            puts [format "%-8s %10s %12s" {*}$row]
        }
    }
    puts ""
    lassign [verdict $results $problems $corners $labels] status line
    puts $line
    return $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [well::main $argv]
}
