# Judges the non-quasi-static rerun against signoff/pending: tclsh checks/nqs_gate.tcl PENDING LOG
# A rerun that misses only its rail margins is open while the unbuilt:study-nqs row stands. Any
# other failure fails, and so does a pass while the row still stands.

namespace eval nqs_gate {
    variable key unbuilt:study-nqs
}

proc nqs_gate::slurp {path what} {
    if {![file readable $path]} {
        error "no $what at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# returns {status message}, status PASS, OPEN or FAIL
proc nqs_gate::judge {pending log} {
    variable key
    set listed [regexp -line "^[string map {: \\:} $key]\\s+\\S" $pending]
    set verdicts [regexp -all -inline -line {^nqs: (?:pass|FAIL).*$} $log]
    if {[llength $verdicts] != 1} {
        return [list FAIL "the rerun printed [llength $verdicts] verdict lines, not one"]
    }
    set verdict [lindex $verdicts 0]
    if {$verdict eq "nqs: pass"} {
        if {$listed} {
            return [list FAIL "the rerun passes: remove $key from signoff/pending"]
        }
        return [list PASS "the rerun passes"]
    }
    if {![regexp {^nqs: FAIL (.+)$} $verdict -> reasons]} {
        return [list FAIL "unread verdict: $verdict"]
    }
    set margin {^(tt|ss_hot|ss_cold|ff_cold|ff_hot): rfmode 1 (lowest level [0-9.]+ mV from VSS|highest level [0-9.]+ mV from vdd), under 130 mV$}
    foreach reason [split [string map {"; " \x01} $reasons] \x01] {
        if {![regexp $margin $reason]} {
            return [list FAIL "not a rail margin: $reason"]
        }
    }
    if {!$listed} {
        return [list FAIL "$reasons, and no $key row in signoff/pending"]
    }
    return [list OPEN "$reasons \[pending $key\]"]
}

proc nqs_gate::main {arguments} {
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh checks/nqs_gate.tcl PENDING LOG"
        return 1
    }
    lassign $arguments pending_path log_path
    if {[catch {
        lassign [judge [slurp $pending_path "pending list"] [slurp $log_path "rerun log"]] status message
    } problem]} {
        set status FAIL
        set message $problem
    }
    puts "nqs gate: $status $message"
    return [expr {$status eq "FAIL"}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [nqs_gate::main $argv]
}
