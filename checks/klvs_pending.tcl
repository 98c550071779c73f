# Judges the KLayout LVS verdicts against signoff/pending:
# tclsh checks/klvs_pending.tcl PENDING RUN_FOLDER CELL ...
# A cell passes on a match. A cell that fails is open when a klayout-lvs:PATTERN row names it, and
# a row that names no failing cell must be removed, as signoff asks of its own rows.

namespace eval klvs_pending {}

proc klvs_pending::rows {text} {
    set rows {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^klayout-lvs:(\S+)\s+(.*)$} $line -> pattern reason]} {
            lappend rows $pattern $reason
        }
    }
    return $rows
}

# verdicts: cell -> "match" or a reason; returns lines and a count of failures
proc klvs_pending::judge {rows verdicts} {
    set lines {}
    set failed 0
    set used [dict create]
    dict for {cell verdict} $verdicts {
        if {$verdict eq "match"} {
            lappend lines "PASS $cell"
            continue
        }
        set row ""
        foreach {pattern reason} $rows {
            if {[string match $pattern $cell]} {
                set row $pattern
                dict set used $pattern 1
                break
            }
        }
        if {$row eq ""} {
            lappend lines "FAIL $cell: $verdict"
            incr failed
        } else {
            lappend lines "OPEN $cell: $verdict \[pending klayout-lvs:$row\]"
        }
    }
    foreach {pattern reason} $rows {
        if {$pattern eq "*"} continue
        if {![dict exists $used $pattern]} {
            lappend lines "FAIL pending row klayout-lvs:$pattern: nothing fails under it, remove the row"
            incr failed
        }
    }
    return [list $lines $failed]
}

proc klvs_pending::verdict {folder cell} {
    set path [file join $folder $cell verdict]
    if {![file readable $path]} {
        return "no verdict at $path"
    }
    set channel [open $path]
    set text [string trim [read $channel]]
    close $channel
    if {$text eq "klvs $cell: match"} {
        return match
    }
    if {[regexp "^klvs $cell: FAIL (.+)\$" $text -> reason]} {
        return $reason
    }
    return "unreadable verdict: $text"
}

proc klvs_pending::main {arguments} {
    if {[llength $arguments] < 3} {
        puts stderr "usage: tclsh checks/klvs_pending.tcl PENDING RUN_FOLDER CELL ..."
        return 1
    }
    set cells [lassign $arguments pending folder]
    if {![file readable $pending]} {
        puts "klvs: FAIL no pending list at $pending"
        return 1
    }
    set channel [open $pending]
    set rows [rows [read $channel]]
    close $channel
    set verdicts [dict create]
    foreach cell $cells {
        dict set verdicts $cell [verdict $folder $cell]
    }
    lassign [judge $rows $verdicts] lines failed
    foreach line $lines {
        puts "klvs $line"
    }
    return [expr {$failed > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [klvs_pending::main $argv]
}
