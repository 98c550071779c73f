# benches/charge.sp and benches/leakage.sp through ngspice at tt, on stand-ins of the channel
# whose figures are known by hand

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tests deck.tcl]
source [file join $root benches runs.tcl]

# how often each deck prints each figure
set charge_counts {sens_mv_per_fc 3 rise_ns 17 csa_nonrising 1 csa_margin_mv 1 vce_max_v 1
    mid_slope_mv_per_pc 1 low_slope_mv_per_pc 1}
set leakage_counts {sens_bare_mv_per_fc 1 sens_mv_per_fc 1 baseline_v 1 baseline_leak_v 1}
set window_ns 170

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
    set text [slurp [file join $::cases charge_$name.spice]]
    dict for {key value} $levels {
        if {![regsub -line "^(\\.param .*\\m$key=)\\S+" $text "\\1$value" text]} {
            error "no parameter $key in charge_$name.spice"
        }
    }
    set models [write [file join $dir models.spice] \
        ".lib [file join $deck::models models cornerRES.lib] res_typ\n"]
    return [list $models [write [file join $dir $name.spice] $text]]
}

# The figures of DECK on a stand-in, to six digits
proc figures {deck counts name levels} {
    set figures [read_figures [deck::run $::root benches/$deck.sp [list standin $name $levels]] $counts]
    dict map {figure values} $figures {
        lmap value $values {format %.6g $value}
    }
}

proc charge {name {levels {}}} {
    figures charge $::charge_counts $name $levels
}

proc leakage {name {levels {}}} {
    figures leakage $::leakage_counts $name $levels
}

proc near {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

# 1 when every value is near EXPECTED, else the values
proc all_near {values expected share} {
    foreach value $values {
        if {![near $value $expected $share]} {
            return $values
        }
    }
    return 1
}

# Hand response of the linear stand-in, in units of Q/Cf: a 1 ns rectangular current into Cf
# with its rest resistor (time constant rest_ns), then one pole (pole_ns). For a current step
#   g(t) = rest / (T (rest - pole)) * (rest (1 - exp(-t/rest)) - pole (1 - exp(-t/pole)))
# and the pulse gives g(t) - g(t - T), with T = 1 ns.
proc step_response {t rest pole} {
    if {$t <= 0} {
        return 0.0
    }
    expr {$rest / ($rest - $pole) * ($rest * (1 - exp(-$t / $rest)) - $pole * (1 - exp(-$t / $pole)))}
}

proc pulse_response {t rest pole} {
    expr {[step_response $t $rest $pole] - [step_response [expr {$t - 1.0}] $rest $pole]}
}

# The bench's pulse has 250 ps edges and a 750 ps top: the 1 ns rectangle averaged over a
# 250 ps window, taken here at 20 midpoints
proc edged_response {t rest pole edge} {
    if {$edge == 0} {
        return [pulse_response $t $rest $pole]
    }
    set sum 0.0
    for {set point 0} {$point < 20} {incr point} {
        set sum [expr {$sum + [pulse_response [expr {$t - $edge * ($point + 0.5) / 20}] $rest $pole]}]
    }
    expr {$sum / 20}
}

# Peak of the hand response over the window after the pulse, and its 10 to 90% time in ns, each
# crossing found by bisection before the peak
proc hand_rise {rest pole {edge 0.25}} {
    set peak 0.0
    set peak_at 0.0
    for {set step 1} {$step <= 16000} {incr step} {
        set t [expr {$step * 0.01}]
        set value [edged_response $t $rest $pole $edge]
        if {$value > $peak} {
            set peak $value
            set peak_at $t
        }
    }
    set times {}
    foreach share {0.1 0.9} {
        set low 0.0
        set high $peak_at
        while {$high - $low > 1e-7} {
            set middle [expr {($low + $high) / 2}]
            if {[edged_response $middle $rest $pole $edge] < $share * $peak} {
                set low $middle
            } else {
                set high $middle
            }
        }
        lappend times $low
    }
    list $peak [expr {[lindex $times 1] - [lindex $times 0]}]
}

# Cf = 1.2 pF with 10 GOhm is 12 ms of rest; the pole is 1 kOhm on 2 pF, 2 ns
set cf 1.2e-12
set sensitivity [expr {1e-12 / $cf}]
set pole_ns 2.0
lassign [hand_rise 1.2e7 $pole_ns 0] - plain_rise

# With no rest the step is a 1 ns ramp through the pole, y = (t - 2 (1 - exp(-t/2))) for t < 1
# and 1 - 2 (exp(0.5) - 1) exp(-t/2) after. 10% falls inside the ramp at 0.668 ns, and 90% at
# 2 ln(20 (exp(0.5) - 1)) = 5.126 ns, so the rise is 4.458 ns.
test charge-hand-rise "the hand rise of the plain pole is 4.458 ns" -body {
    list [format %.3f $plain_rise] [expr {abs(2 * log(20 * (exp(0.5) - 1)) - 0.668 - $plain_rise) < 0.002}]
} -result {4.458 1}

# the bench's edged pulse, for the deck's figures
lassign [hand_rise 1.2e7 $pole_ns] - edged_rise

test charge-linear "a linear CSA reads 1/Cf, the hand rise, no flat step and its fold level" -body {
    set figures [charge linear]
    list [all_near [dict get $figures sens_mv_per_fc] $sensitivity 0.002] \
        [all_near [dict get $figures rise_ns] $edged_rise 0.02] \
        [dict get $figures csa_nonrising] \
        [near [dict get $figures csa_margin_mv] [expr {(0.7 - 16e-12 / $cf) * 1000}] 0.001] \
        [dict get $figures vce_max_v] \
        [near [dict get $figures mid_slope_mv_per_pc] [expr {$sensitivity * 1000}] 0.002] \
        [near [dict get $figures low_slope_mv_per_pc] [expr {$sensitivity * 1000}] 0.002]
} -result {1 1 0 1 1 1 1}

# With 20 kOhm of rest (24 ns) the output turns back after its fall, so a rise read on the
# returning edge, or from 90% to 10%, would be far off the hand figure.
test charge-returning "a CSA that returns to its baseline is read on the falling edge" -body {
    set figures [charge linear {rest_res 20k}]
    lassign [hand_rise 24.0 $pole_ns] peak rise
    list [all_near [dict get $figures rise_ns] $rise 0.02] \
        [all_near [dict get $figures sens_mv_per_fc] [expr {$peak * $sensitivity}] 0.005]
} -result {1 1}

# The output falls by 10 mV over the 10 ns before the pulse and stays there
test charge-drift "the step is taken from the level just before the pulse" -body {
    set figures [charge linear {drift 10m}]
    list [all_near [dict get $figures sens_mv_per_fc] $sensitivity 0.002] \
        [near [dict get $figures csa_margin_mv] [expr {(0.69 - 16e-12 / $cf) * 1000}] 0.001]
} -result {1 1}

# Clipped at 0.3 V, every charge past 0.4 V * 1.2 pF = 480 fC gives the same 400 mV step, so the
# nine pairs from 661 fC up are flat. The fold collector rises by half the fall, to 1.2 V.
test charge-clip "a CSA clipped at 0.3 V counts nine flat steps and reads 300 mV of margin" -body {
    set figures [charge clip]
    list [dict get $figures csa_nonrising] [dict get $figures csa_margin_mv] [dict get $figures vce_max_v] \
        [all_near [dict get $figures sens_mv_per_fc] $sensitivity 0.002] \
        [near [dict get $figures mid_slope_mv_per_pc] [expr {25 / 0.97}] 0.002] \
        [dict get $figures low_slope_mv_per_pc]
} -result {9 300 1.2 1 1 0}

# Below the clip the output falls by clip_slope of the rest, so a pair dQ apart rises by
# clip_slope dQ / 1.2 pF. At 7.0e-4 the 14.2 to 16 pC pair rises 1.05 mV and counts as rising, and
# the pairs up to 1.43 pC apart rise 0.83 mV or less; at 6.333e-4 it rises 0.95 mV and is flat too.
test charge-flat-past "a rise of 1.05 mV counts as rising and one of 0.95 mV as flat" -body {
    list [dict get [charge clip {clip_slope 7.0e-4}] csa_nonrising] \
        [dict get [charge clip {clip_slope 6.333e-4}] csa_nonrising]
} -result {5 6}

# 45 fC on 42.86 pF is a step of 1.05 mV, and on 47.37 pF one of 0.95 mV, which is no step
test charge-step-past "a step of 1.05 mV has a rise time and one of 0.95 mV prints the window" -body {
    list [near [lindex [dict get [charge linear {cf 42.857p}] rise_ns] 0] $edged_rise 0.02] \
        [lindex [dict get [charge linear {cf 47.368p}] rise_ns] 0]
} -result {1 170}

test charge-dead "a dead CSA prints the window as every rise, fails sensitivity and does not void" -body {
    set figures [charge dead]
    set low 1
    foreach value [dict get $figures sens_mv_per_fc] {
        if {$value >= 0.70} {
            set low 0
        }
    }
    list $low [all_near [dict get $figures rise_ns] $window_ns 0] [dict get $figures csa_nonrising] \
        [dict get $figures csa_margin_mv]
} -result {1 1 16 0}

# The swapped CSA rises up to 0.25 V under VDD, so that margin is least, from the top.
test charge-reversed "a CSA of swapped sense gives failing figures" -body {
    set figures [charge reversed {ceiling_drop 0.25}]
    set low 1
    foreach value [dict get $figures sens_mv_per_fc] {
        if {$value >= 0.70} {
            set low 0
        }
    }
    list $low [all_near [dict get $figures rise_ns] $window_ns 0] [dict get $figures csa_nonrising] \
        [near [dict get $figures csa_margin_mv] 250 0.001]
} -result {1 1 16 1}

test charge-vce-fold "the fold collector is printed when highest" -body {
    dict get [charge linear {fold_level 1.41 copy_level 1.39}] vce_max_v
} -result 1.41

test charge-vce-copy "the replica collector is printed when highest" -body {
    dict get [charge linear {fold_level 1.39 copy_level 1.41}] vce_max_v
} -result 1.41

test charge-vce-csa "the CSA baseline is printed when it is the highest collector" -body {
    dict get [charge linear {fold_level 0.5 copy_level 0.6}] vce_max_v
} -result 0.7

# At tt each bias current is its ss_hot value times 300.15/358.15 * 286/260, and the stand-in
# reads them at 1 V per 50 uA, 10 uA, 100 nA and 2 nA: 0.6 + 0.4 + 0.48 + 1.0 = 2.48 V at ss_hot.
test charge-bias "the bias ports carry the T/R law at the kit's typical rppd sheet" -body {
    set figures [charge linear {fold_level 0.5 copy_level 0.75 bias_gain 1}]
    set expected [expr {0.75 + 2.48 * 300.15 / 358.15 * 286 / 260}]
    near [dict get $figures vce_max_v] $expected 1e-4
} -result 1

# The charge deck run in FOLDER on a stand-in, as the reruns run it, which keeps the folder
proc charge_in {folder name} {
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    set head [list ".lib [file join $deck::models models cornerRES.lib] res_typ" ".temp 27" ".param vdd=1.2" \
        ".include [file join $::cases charge_$name.spice]"]
    runs::run $folder [file join $::root benches charge.sp] $head
}

# The waveforms that the reruns read: one file a charge, named by its index from 0
test charge-waveforms "each charge's CSA waveform is written to the run folder" -body {
    set folder [file join [makeDirectory waveforms] run]
    charge_in $folder linear
    set files [lsort -dictionary [glob -tails -directory $folder csa_*.txt]]
    set lowest {}
    foreach index {0 16} {
        set lines [split [string trim [slurp [file join $folder csa_$index.txt]]] \n]
        set least 1e3
        foreach line [lrange $lines 1 end] {
            set least [expr {min($least, [lindex $line 1])}]
        }
        lappend lowest $least
    }
    list [llength $files] [lindex $files 0] [lindex $files end] [lindex [split [slurp [file join $folder csa_0.txt]] \n] 0] \
        [near [lindex $lowest 0] [expr {0.7 - 45e-15 / $cf}] 1e-4] [near [lindex $lowest 1] [expr {0.7 - 16e-12 / $cf}] 1e-3]
} -result [list 17 csa_0.txt csa_16.txt " time          v(csa)       " 1 1]

# runs::run fails such a run, and leaves its folder
test charge-waveforms-stopped "a transient that stops early writes no waveform" -body {
    set folder [file join [makeDirectory waveforms_stopped] run]
    catch {charge_in $folder abort} message
    list [string match -nocase "*timestep too small*" $message] [lsort -dictionary [glob -tails -directory $folder csa_*.txt]]
} -result {1 {csa_0.txt csa_1.txt csa_2.txt csa_3.txt csa_4.txt csa_5.txt csa_6.txt}}

# Past 480 fC the stand-in stops every transient, the last one included, which ngspice would
# otherwise report as a failed run.
test charge-stopped "transients that stop early fail their charges and do not void the run" -body {
    set figures [charge abort]
    set rises [dict get $figures rise_ns]
    list [all_near [dict get $figures sens_mv_per_fc] $sensitivity 0.002] [all_near [lrange $rises 0 6] $edged_rise 0.02] \
        [lrange $rises 7 end] [dict get $figures csa_nonrising] [dict get $figures csa_margin_mv]
} -result [list 1 1 [lrepeat 10 170] 10 0]

# 1 uA halves the stand-in's gain: 0.8333 mV/fC bare, 0.4167 with the leakage. Gear reads the
# bare step 0.3% low here, so both are held to 0.5%.
test charge-leakage "the leakage deck prints the leaky sensitivity, and the bare one apart" -body {
    set figures [leakage leaky]
    list [near [dict get $figures sens_mv_per_fc] 0.41667 0.005] \
        [near [dict get $figures sens_bare_mv_per_fc] 0.83333 0.005] \
        [dict get $figures baseline_v] [dict get $figures baseline_leak_v]
} -result {1 1 0.7 0.7}

# Under 0.65 V the stand-in stops both transients; 10 kOhm of rest keeps the leakage's
# operating point at 0.69 V, above that level.
test charge-leakage-stopped "leakage transients that stop early give no sensitivity" -body {
    set figures [leakage abort {abort_level 0.65 rest_res 10k}]
    list [dict get $figures sens_mv_per_fc] [dict get $figures sens_bare_mv_per_fc]
} -result {0 0}

# Logs that the figure reader must refuse, made from a real run
proc linear_log {} {
    if {![info exists ::linear_log]} {
        set ::linear_log [deck::run $::root benches/charge.sp [list standin linear {}]]
    }
    return $::linear_log
}

test charge-log-missing "a log without a figure fails" -body {
    regsub -line {^vce_max_v = .*$} [linear_log] {} log
    read_figures $log $charge_counts
} -returnCodes error -result {no vce_max_v in the log}

test charge-log-twice "a log with a figure twice fails" -body {
    regexp -line {^csa_margin_mv = .*$} [linear_log] line
    read_figures "[linear_log]\n$line\n" $charge_counts
} -returnCodes error -result {csa_margin_mv printed 2 times, not 1}

test charge-log-short "a log with one rise time too few fails" -body {
    regsub -line {^rise_ns = .*$} [linear_log] {} log
    read_figures $log $charge_counts
} -returnCodes error -result {rise_ns printed 16 times, not 17}

test charge-log-garbled "a figure that is not a number fails" -body {
    regsub -line {^csa_nonrising = .*$} [linear_log] {csa_nonrising = 1.0e+0x} log
    read_figures $log $charge_counts
} -returnCodes error -result {figure csa_nonrising is not a number: 1.0e+0x}

test charge-log-nan "a figure that is not finite fails" -body {
    regsub -line {^csa_margin_mv = .*$} [linear_log] {csa_margin_mv = nan} log
    read_figures $log $charge_counts
} -returnCodes error -result {figure csa_margin_mv is not finite: nan}

test charge-log-empty "an empty log fails" -body {
    read_figures "" $charge_counts
} -returnCodes error -result {no sens_mv_per_fc in the log}

test charge-log-stranger "a figure that the deck does not print fails" -body {
    read_figures "[linear_log]\nout_margin_mv = 120\n" $charge_counts
} -returnCodes error -result {unexpected figure out_margin_mv in the log}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
