# Sweep timing: the wall time of one charge transient of the channel at tt

source [file join $sizing::root sizing circuit.tcl]

namespace eval sizing::timing {
    variable corners tt
    variable charge 45e-15
}

proc sizing::timing::netlists {context} {
    return [dict create frontend.spice [join [sizing::circuit::lines] \n]]
}

proc sizing::timing::deck {context} {
    variable charge
    set control [list {*}[sizing::circuit::transient $charge timing.txt] {*}[sizing::circuit::law] "rusage everything"]
    return [sizing::circuit::deck "PAMPA sizing: one 45 fC charge transient of the channel, timed" \
        [list [file join [dict get $context folder] frontend.spice]] [sizing::circuit::drive] $control]
}

# ngspice's own figure of one line of its rusage report
proc sizing::timing::usage {log label} {
    set pattern "^[string map {( \\( ) \\)} $label] = ($sizing::number)\\s*\$"
    set values [regexp -all -inline -line $pattern $log]
    if {[llength $values] != 2} {
        sizing::fail "the ngspice log has [expr {[llength $values] / 2}] lines of '$label', not one"
    }
    return [lindex $values 1]
}

proc sizing::timing::read {folder context} {
    variable charge
    set wall [lindex [sizing::table [file join $folder wall.txt] seconds] 0 0]
    if {$wall <= 0} {
        sizing::fail "$folder/wall.txt gives $wall s"
    }
    if {[catch {runs::slurp [file join $folder ngspice.log] "ngspice log"} log]} {
        sizing::fail $log
    }
    set step [sizing::circuit::charge $folder timing.txt $charge]
    return [dict create wall $wall analysis [usage $log "Total analysis time (seconds)"] \
        transient [usage $log "Transient analysis time"] points [usage $log "Accepted timepoints"] \
        sensitivity [dict get $step sensitivity]]
}

proc sizing::timing::section {results contexts report} {
    set run [dict get $report run]
    if {![dict exists $results tt]} {
        sizing::fail "the timing section needs sweep timing at tt"
    }
    set figures [dict get $results tt]
    set lines {}
    lappend lines "## Time of one charge transient (sweep timing)" ""
    lappend lines [format "One ngspice run of the channel at tt with one 45 fC charge and the charge bench's window of %.0f ns (tran %s, one thread) took %.1f s of wall time from start to exit. ngspice counts %.1f s of analysis, of which %.1f s is the transient analysis proper (%d accepted time points) and the rest mostly its operating point, and the remaining wall time goes to loading the kit's models and the netlist. It ran in build/sizing/timing/tt ($run) after every other sizing run had finished, so no other run of ours shared the machine, though other users' jobs may have." \
        [expr {$sizing::circuit::window * 1e9}] [join [list [lindex $sizing::circuit::steps 0] [format %gn [expr {$sizing::circuit::window * 1e9}]] 0 [lindex $sizing::circuit::steps 1]]] \
        [dict get $figures wall] [dict get $figures analysis] [dict get $figures transient] [expr {int([dict get $figures points])}]]
    lappend lines ""
    return $lines
}
