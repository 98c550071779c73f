# Section startrun: the start-up run's table (checks/startup.tcl into build/startup)

namespace eval sizing::startrun {
    variable corners {}
    variable table [file join $sizing::root build startup startup.txt]
    variable header {corner scenario reference settle_us sens_mv_per_fc margin_mv verdict}
    variable scenarios {por rst}
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Rows of the table as corner -> scenario -> {reference settle sens margin verdict}. Every corner of
# the limits file needs both scenarios, each figure must be a number or "-", and the verdict pass
# or FAIL.
proc sizing::startrun::rows {path} {
    variable header
    variable scenarios
    variable number
    if {![file readable $path]} {
        sizing::fail "no start-up table at $path (make startup)"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines [split [string trim $text] \n]
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne $header} {
        sizing::fail "$path: the first line is not \"$header\""
    }
    set known [dict keys [sizing::corners]]
    set rows [dict create]
    set index 1
    foreach line [lrange $lines 1 end] {
        incr index
        if {[string trim $line] eq ""} break
        set words [regexp -all -inline {\S+} $line]
        lassign $words corner scenario
        if {[llength $words] != 7 || $corner ni $known || $scenario ni $scenarios} {
            sizing::fail "$path:$index: not a row of the table: $line"
        }
        foreach value [lrange $words 2 5] {
            if {$value ne "-" && ![regexp $number $value]} {
                sizing::fail "$path:$index: $value is not a number"
            }
        }
        if {[lindex $words 6] ni {pass FAIL}} {
            sizing::fail "$path:$index: [lindex $words 6] is not a verdict"
        }
        if {[dict exists $rows $corner $scenario]} {
            sizing::fail "$path:$index: a second $scenario row for $corner"
        }
        dict set rows $corner $scenario [lrange $words 2 6]
    }
    foreach corner $known {
        foreach scenario $scenarios {
            if {![dict exists $rows $corner $scenario]} {
                sizing::fail "$path: no $scenario row for $corner"
            }
        }
    }
    return $rows
}

# The greatest settling time of SCENARIO and its corner, or {- -} when a row has none
proc sizing::startrun::slowest {rows scenario} {
    set worst ""
    set where ""
    dict for {corner scenarios} $rows {
        set settle [lindex [dict get $scenarios $scenario] 1]
        if {$settle eq "-"} {
            return [list - $corner]
        }
        if {$worst eq "" || $settle > $worst} {
            set worst $settle
            set where $corner
        }
    }
    return [list $worst $where]
}

proc sizing::startrun::section {results contexts report} {
    variable table
    set rows [rows $table]
    set lines {}
    lappend lines "## Start-up run (checks/startup.tcl)" ""
    lappend lines "The start-up run of `make startup`, which stands in for the enable bench until the bias exists, on build/frontend/frontend.spice ([dict get $report run]), read from its table build/startup/startup.txt. POR is high from 0 to 0.5 us in the POR scenario, and RST is held for 100 us in the RST scenario, with the integrator's capacitor and the wells from VSS. Settling is into 1% of the reference, the operating point with POR and RST low, and 22 us is the whole window. 97 fC and 16 pC are injected 2 us after POR rises or RST falls. The limits are the enable rows': 2 us, 0.70 to 1.0 mV/fC and 100 mV."
    lappend lines ""
    lappend lines "| Corner | Scenario | Reference (V) | Settling (us) | 97 fC (mV/fC) | 16 pC from the rails (mV) | Verdict |"
    lappend lines "|---|---|---|---|---|---|---|"
    dict for {corner scenarios} $rows {
        dict for {scenario row} $scenarios {
            lappend lines "| $corner | $scenario | [join $row { | }] |"
        }
    }
    lappend lines ""
    foreach scenario {por rst} name {POR RST} {
        lassign [slowest $rows $scenario] worst where
        if {$worst eq "-"} {
            lappend lines "After $name the run gives no settling time at $where."
        } else {
            lappend lines "After $name the run settles last at $where, $worst us."
        }
    }
    lappend lines ""
    return $lines
}
