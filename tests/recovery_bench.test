# benches/recovery.sp through ngspice at tt, on stand-ins of the channel whose figures are known
# by hand

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tests deck.tcl]
source [file join $root benches runs.tcl]

set counts {recovery_us 1 overshoot_mv 1 swing_mv 1}
set window_us 59.99

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Every figure of a log, each printed exactly as often as COUNTS says, and no other
proc read_figures {log counts} {
    set figures [runs::figures $log]
    dict for {name count} $counts {
        if {![dict exists $figures $name]} {
            error "no $name in the log"
        }
        set found [llength [dict get $figures $name]]
        if {$found != $count} {
            error "$name printed $found times, not $count"
        }
    }
    dict for {name values} $figures {
        if {![dict exists $counts $name]} {
            error "unexpected figure $name in the log"
        }
        foreach value $values {
            # Tcl takes nan and inf for doubles
            if {$value != $value || abs($value) > 1e300} {
                error "figure $name is not finite: $value"
            }
        }
    }
    return $figures
}

# Stand-in NAME with its .param values replaced from LEVELS, after the kit's typical rppd sheet,
# which the bias sources read
proc standin {name levels dir} {
    set text [slurp [file join $::cases recovery_$name.spice]]
    dict for {key value} $levels {
        if {![regsub -line "^(\\.param .*\\m$key=)\\S+" $text "\\1$value" text]} {
            error "no parameter $key in recovery_$name.spice"
        }
    }
    set models [write [file join $dir models.spice] \
        ".lib [file join $deck::models models cornerRES.lib] res_typ\n"]
    return [list $models [write [file join $dir $name.spice] $text]]
}

proc recovery_log {name {levels {}}} {
    deck::run $::root benches/recovery.sp [list standin $name $levels]
}

# The figures of a log, one value each, to six digits
proc figures {log} {
    dict map {figure values} [read_figures $log $::counts] {
        format %.6g [lindex $values 0]
    }
}

# The deck's figures on a stand-in
proc recovery {name {levels {}}} {
    figures [recovery_log $name $levels]
}

# What the deck found wrong with the operating point, one line each
proc complaints {log} {
    regexp -all -inline -line {^not working: .*$} $log
}

proc near {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

# The linear stand-in's output is lowest at the end of the pulse, 1.25 ns after its start, and
# decays from there with DECAY, so it is back within 1% of its swing DECAY ln(100) later. In us.
proc hand_recovery {decay} {
    expr {(1.25e-9 + $decay * log(100)) / 1e-6}
}

test recovery-linear-under "a step that decays with 2.106 us is back after 9.700 us" -body {
    set figures [recovery linear {decay 2.106u}]
    set hand [hand_recovery 2.106e-6]
    list [format %.3f $hand] [near [dict get $figures recovery_us] $hand 0.02] \
        [expr {[dict get $figures recovery_us] < 10}] [near [dict get $figures swing_mv] 400 0.001] \
        [expr {[dict get $figures overshoot_mv] <= 0}]
} -result {9.700 1 1 1 1}

test recovery-linear-over "a step that decays with 2.236 us is back after 10.298 us" -body {
    set figures [recovery linear {decay 2.236u}]
    set hand [hand_recovery 2.236e-6]
    list [format %.3f $hand] [near [dict get $figures recovery_us] $hand 0.02] \
        [expr {[dict get $figures recovery_us] > 10}] [near [dict get $figures swing_mv] 400 0.001]
} -result {10.298 1 1 1}

# With 1 s of decay the output is still 399.98 mV under its baseline at 60 us
test recovery-never "a CSA that never comes back reads the whole window" -body {
    set figures [recovery linear {decay 1}]
    list [dict get $figures recovery_us] [near [dict get $figures overshoot_mv] -399.976 1e-4] \
        [near [dict get $figures swing_mv] 400 1e-4]
} -result {59.99 1 1}

# 16 pC on 15.24 nF is a swing of 1.05 mV, and on 16.84 nF one of 0.95 mV, which is none
test recovery-swing-past "a swing of 1.05 mV has a recovery time and one of 0.95 mV reads the window" -body {
    list [near [dict get [recovery linear {cf 15.238n}] recovery_us] [hand_recovery 2.106e-6] 0.02] \
        [dict get [recovery linear {cf 16.842n}] recovery_us]
} -result {1 59.99}

# The shaped stand-in swings by 16 pC / 40 pF = 400 mV; its overshoots and dips are shares of
# that, and it runs linearly between its corners, so the band crossings are exact. Times in the
# comments are on the simulation clock, and the figures count from the pulse at 10 ns.
test recovery-plain "a CSA back at 2 us with no overshoot enters the band at 1.99 us" -body {
    set figures [recovery shape]
    list [near [dict get $figures recovery_us] 1.98 1e-4] [expr {abs([dict get $figures overshoot_mv]) < 0.01}] \
        [near [dict get $figures swing_mv] 400 1e-4]
} -result {1 1 1}

# 5% of the swing at 3 us, back at 4 us: 20 mV, and 1% at 3.8 us
test recovery-overshoot "a CSA that overshoots by 20 mV reads it and its return" -body {
    set figures [recovery shape {first 0.05}]
    list [near [dict get $figures overshoot_mv] 20 1e-4] [near [dict get $figures recovery_us] 3.79 1e-4]
} -result {1 1}

# 32 mV at 3 us and 12 mV at 5 us; the later one leaves the band last, at 6 - 1/3 us
test recovery-overshoot-early "the larger overshoot is read when it comes first" -body {
    set figures [recovery shape {first 0.08 second 0.03}]
    list [near [dict get $figures overshoot_mv] 32 1e-4] [near [dict get $figures recovery_us] 5.65667 1e-4]
} -result {1 1}

test recovery-overshoot-late "the larger overshoot is read when it comes second" -body {
    set figures [recovery shape {first 0.03 second 0.08}]
    list [near [dict get $figures overshoot_mv] 32 1e-4] [near [dict get $figures recovery_us] 5.865 1e-4]
} -result {1 1}

# 80 mV above the baseline before the fall, 20 mV after it
test recovery-lead "a rise before the lowest point is no overshoot" -body {
    set figures [recovery shape {lead 0.2 first 0.05}]
    list [near [dict get $figures overshoot_mv] 20 1e-4] [near [dict get $figures swing_mv] 400 1e-4]
} -result {1 1}

# The dips are 400 and 200 mV, in both orders. The second ends at 9 us and enters the 4 mV band at
# 8.98 us from 200 mV, or at 8.99 us from 400 mV. Only an overshoot after the lowest point counts.
test recovery-dip-early "the deeper dip sets the swing when it comes first" -body {
    set figures [recovery shape {first 0.05 redip 0.5}]
    list [near [dict get $figures swing_mv] 400 1e-4] [near [dict get $figures overshoot_mv] 20 1e-4] \
        [near [dict get $figures recovery_us] 8.97 1e-4]
} -result {1 1 1}

test recovery-dip-late "the deeper dip sets the swing when it comes second" -body {
    set figures [recovery shape {depth 0.5 first 0.05 redip 1}]
    list [near [dict get $figures swing_mv] 400 1e-4] [expr {abs([dict get $figures overshoot_mv]) < 0.01}] \
        [near [dict get $figures recovery_us] 8.98 1e-4]
} -result {1 1 1}

# A second overshoot of 1.05% leaves the band at 6 - 0.01/0.0105 us; one of 0.95% stays inside
test recovery-band-past "an excursion of 1.05% counts and one of 0.95% does not" -body {
    list [near [dict get [recovery shape {first 0.05 second 0.0105}] recovery_us] 5.03762 1e-4] \
        [near [dict get [recovery shape {first 0.05 second 0.0095}] recovery_us] 3.79 1e-4]
} -result {1 1}

# The output passes through the band at 4 us and settles above it from 9 us on
test recovery-settle-past "an output that ends 1.05% off reads the window, one 0.95% off does not" -body {
    list [dict get [recovery shape {first 0.05 settle 0.0105}] recovery_us] \
        [near [dict get [recovery shape {first 0.05 settle 0.0095}] recovery_us] 3.79 1e-4]
} -result {59.99 1}

# The guard on the working state. The linear stand-in's baseline is its rest level and it swings
# by 399.88 mV at cf = 40p, or 199.97 mV at 80p, which keeps the lowest level clear of 0.05 V
# while the baseline is near 0.4 V. VDD is 1.2 V, so the ceiling is 1.05 V.
test recovery-healthy-quiet "a healthy run says nothing about its working state" -body {
    complaints [recovery_log linear]
} -result {}

test recovery-floor-past "a baseline of 0.405 V has a recovery time and one of 0.395 V reads the window" -body {
    set inside [recovery linear {rest 0.405 cf 80p}]
    set log [recovery_log linear {rest 0.395 cf 80p}]
    set past [figures $log]
    list [near [dict get $inside recovery_us] [hand_recovery 2.106e-6] 0.02] \
        [dict get $past recovery_us] [near [dict get $past swing_mv] 200 0.001] [complaints $log]
} -result {1 59.99 1 {{not working: baseline 0.395 V is under 0.4 V}}}

test recovery-ceiling-past "a baseline of 1.045 V has a recovery time and one of 1.055 V reads the window" -body {
    set inside [recovery linear {rest 1.045}]
    set log [recovery_log linear {rest 1.055}]
    list [near [dict get $inside recovery_us] [hand_recovery 2.106e-6] 0.02] \
        [dict get [figures $log] recovery_us] [complaints $log]
} -result {1 59.99 {{not working: baseline 1.055 V is over 1.05 V at 0.15 V under VDD}}}

# From 0.455 V the output falls to 55.1 mV, from 0.445 V to 45.1 mV
test recovery-lowest-past "a lowest level of 55 mV has a recovery time and one of 45 mV reads the window" -body {
    set inside [recovery linear {rest 0.455}]
    set log [recovery_log linear {rest 0.445}]
    set past [figures $log]
    list [near [dict get $inside recovery_us] [hand_recovery 2.106e-6] 0.02] \
        [near [dict get $inside swing_mv] 400 0.001] [dict get $past recovery_us] \
        [string match {not working: lowest level 0.0451* V is under 0.05 V} [join [complaints $log]]]
} -result {1 1 59.99 1}

# The rail stand-in sits at VDD and its 16 pC swing of 350 mV is back within 3.5 mV of the rail
# after ln(0.4 / 0.0535) time constants, 4.24 us, which a bench without the guard reads as a pass
test recovery-rail-high "a CSA whose operating point sits at VDD reads the window" -body {
    set log [recovery_log rail]
    set figures [figures $log]
    list [dict get $figures recovery_us] [near [dict get $figures swing_mv] 350 1e-3] \
        [complaints $log]
} -result {59.99 1 {{not working: baseline 1.2 V is over 1.05 V at 0.15 V under VDD}}}

# At rest 0.03 V the output sits 30 mV over VSS and the charge clips it at VSS
test recovery-rail-low "a CSA whose operating point sits near VSS reads the window" -body {
    set log [recovery_log rail {rest 0.03}]
    set figures [figures $log]
    list [dict get $figures recovery_us] [near [dict get $figures swing_mv] 30 1e-3] \
        [complaints $log]
} -result {59.99 1 {{not working: baseline 0.03 V is under 0.4 V} {not working: lowest level 0 V is under 0.05 V}}}

test recovery-stopped "a transient that stops early reads the window and no swing" -body {
    set figures [recovery abort]
    list [dict get $figures recovery_us] [dict get $figures swing_mv] [dict get $figures overshoot_mv]
} -result {59.99 0 0}

# runs::run, which the channel runs use, refuses the same run
test recovery-stopped-runs "a run through runs::run whose transient stops early fails" -body {
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    set head [list ".lib [file join $deck::models models cornerRES.lib] res_typ" ".temp 27" ".param vdd=1.2" \
        ".include [file join $cases recovery_abort.spice]"]
    set folder [file join [makeDirectory stopped] run]
    list [catch {runs::run $folder [file join $root benches recovery.sp] $head} message] \
        [string match -nocase "*timestep too small*" $message]
} -result {1 1}

# Logs that the figure reader must refuse, made from a real run
proc linear_log {} {
    if {![info exists ::linear_log]} {
        set ::linear_log [deck::run $::root benches/recovery.sp [list standin linear {}]]
    }
    return $::linear_log
}

test recovery-log-read "the log of a real run reads" -body {
    dict keys [read_figures [linear_log] $counts]
} -result {recovery_us overshoot_mv swing_mv}

test recovery-log-missing "a log without a figure fails" -body {
    regsub -line {^recovery_us = .*$} [linear_log] {} log
    read_figures $log $counts
} -returnCodes error -result {no recovery_us in the log}

test recovery-log-twice "a log with a figure twice fails" -body {
    regexp -line {^overshoot_mv = .*$} [linear_log] line
    read_figures "[linear_log]\n$line\n" $counts
} -returnCodes error -result {overshoot_mv printed 2 times, not 1}

test recovery-log-garbled "a figure that is not a number fails" -body {
    regsub -line {^recovery_us = .*$} [linear_log] {recovery_us = 9.7e+0x} log
    read_figures $log $counts
} -returnCodes error -result {figure recovery_us is not a number: 9.7e+0x}

test recovery-log-nan "a figure that is not finite fails" -body {
    regsub -line {^swing_mv = .*$} [linear_log] {swing_mv = nan} log
    read_figures $log $counts
} -returnCodes error -result {figure swing_mv is not finite: nan}

test recovery-log-empty "an empty log fails" -body {
    read_figures "" $counts
} -returnCodes error -result {no recovery_us in the log}

test recovery-log-stranger "a figure that the deck does not print fails" -body {
    read_figures "[linear_log]\nrecovery_ns = 9700\n" $counts
} -returnCodes error -result {unexpected figure recovery_ns in the log}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
