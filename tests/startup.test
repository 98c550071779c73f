# The start-up check on made-up waveforms, through ngspice on a stand-in with hand figures, and once
# on the channel

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set script [file join $root checks startup.tcl]
source $script
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}

set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] startup_[pid]]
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

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Times from 0 to STOP every STEP (s), and LEVEL (a lambda of the time) at each
proc sampled {stop step level} {
    set times {}
    set values {}
    set count [expr {round($stop / $step)}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $step}]
        lappend times $time
        lappend values [apply $level $time]
    }
    list $times $values
}

# Linear between breakpoints {time value ...}, flat past the last
proc between {points time} {
    set previous {}
    foreach {t v} $points {
        if {$time <= $t} {
            if {$previous eq ""} {
                return $v
            }
            lassign $previous t0 v0
            return [expr {$v0 + ($v - $v0) * ($time - $t0) / ($t - $t0)}]
        }
        set previous [list $t $v]
    }
    return [lindex $points end]
}

set reference 0.74

# settling

# The error falls from 20% of the reference with tau = T / ln 20, so it leaves the 1% band at T.
proc decay {settle {stop 22e-6}} {
    set tau [expr {$settle * 1e-6 / log(20)}]
    sampled $stop 10e-9 [list {time} "expr {$::reference * (1 + 0.2 * exp(-\$time / $tau))}"]
}

test startup-settle-under "1.99 us of settling is read and passes" -body {
    lassign [decay 1.99] times values
    set settle [startup::settling $times $values 0.0 $reference]
    list [near $settle 1.99 0.001] [startup::verdict $settle 0.85 300]
} -result {1 {}}

test startup-settle-over "2.01 us of settling fails" -body {
    lassign [decay 2.01] times values
    set settle [startup::settling $times $values 0.0 $reference]
    list [near $settle 2.01 0.001] [startup::verdict $settle 0.85 300]
} -result {1 {{settle_us 2.010 over 2.0}}}

# In at 1.45 us, out below the band from 5.25 us, back in at 5.75 us
test startup-settle-late "the last exit from the band counts, below the reference as well" -body {
    set points [list 0 [expr {1.1 * $reference}] 1e-6 [expr {1.1 * $reference}] 1.5e-6 $reference \
        5e-6 $reference 5.5e-6 [expr {0.98 * $reference}] 6e-6 $reference]
    lassign [sampled 22e-6 10e-9 [list {time} "between {$points} \$time"]] times values
    format %.4f [startup::settling $times $values 0.0 $reference]
} -result 5.7500

# RST: far off until the event at 100 us, then a ramp from 100.25 us that enters the band at 100.497 us
test startup-settle-event "settling counts only after the event, and from it" -body {
    set points [list 0 0.1 100.25e-6 0.1 100.5e-6 $reference]
    lassign [sampled 122e-6 10e-9 [list {time} "between {$points} \$time"]] times values
    format %.4f [startup::settling $times $values 100e-6 $reference]
} -result 0.4971

# settled by 1 us, then drifting off to its final value over the last 10 us
proc drift {share} {
    set points [list 0 [expr {1.1 * $::reference}] 1e-6 $::reference 12e-6 $::reference \
        22e-6 [expr {(1 + $share) * $::reference}]]
    sampled 22e-6 10e-9 [list {time} "between {$points} \$time"]
}

test startup-settle-final-over "a final value 5.1% off gives the whole window" -body {
    lassign [drift 0.051] times values
    format %.3f [startup::settling $times $values 0.0 $reference]
} -result 22.000

# Past 1% off at the end, the last sample is already the last instant outside the band, so
# 4.9% gives the window as well.
test startup-settle-final-under "a final value 4.9% off also ends outside the band" -body {
    lassign [drift -0.049] times values
    format %.3f [startup::settling $times $values 0.0 $reference]
} -result 22.000

test startup-settle-final-inside "a final drift of 0.9% stays inside the band" -body {
    lassign [drift 0.009] times values
    format %.4f [startup::settling $times $values 0.0 $reference]
} -result 0.9000

test startup-settle-short "a window of 19.9 us fails" -body {
    lassign [decay 1.0 19.9e-6] times values
    startup::settling $times $values 0.0 $reference
} -returnCodes error -result {settling: window of 19.900 us after the event, under 20.0 us}

test startup-settle-short-rst "a window of 19.9 us after the RST event fails" -body {
    lassign [sampled 119.9e-6 10e-9 {{time} {expr {0.74}}}] times values
    startup::settling $times $values 100e-6 $reference
} -returnCodes error -result {settling: window of 19.900 us after the event, under 20.0 us}

test startup-settle-window "a window of exactly 20 us is judged" -body {
    lassign [decay 1.0 20e-6] times values
    near [startup::settling $times $values 0.0 $reference] 1.0 0.001
} -result 1

test startup-settle-reference "a reference at 0 V fails" -body {
    lassign [decay 1.0] times values
    startup::settling $times $values 0.0 0.0
} -returnCodes error -result {settling: reference 0.0 V is not above 0}

# sensitivity

# 0.74 V drooping by 2 mV before the pulse at 2 us, a dip to 70 mV under the pulse level and back
# at 2.1 us, and a lower level of 0.5 V at 1 us that must not count
proc dip {sens} {
    set before [expr {$::reference - 0.002}]
    set lowest [expr {$before - $sens * 97e-3}]
    set points [list 0 $::reference 0.9e-6 $::reference 1e-6 0.5 1.1e-6 $::reference 2e-6 $before \
        2.001e-6 $lowest 2.1e-6 $before]
    sampled 2.2e-6 0.5e-9 [list {time} "between {$points} \$time"]
}

foreach {name sens result} {low 0.699 {{sens_mv_per_fc 0.699 outside 0.70 to 1.00}} inside-low 0.701 {}
        inside-high 0.999 {} high 1.001 {{sens_mv_per_fc 1.001 outside 0.70 to 1.00}}} {
    test startup-sens-$name "a sensitivity of $sens mV/fC" -body {
        lassign [dip $sens] times values
        set figure [startup::sensitivity $times $values 2e-6 97e-15]
        list [near $figure $sens 1e-9] [startup::verdict 1.0 $figure 300]
    } -result [list 1 $result]
}

test startup-sens-rising "a CSA that rises after the pulse reads 0 and fails" -body {
    lassign [sampled 2.2e-6 1e-9 {{time} {expr {$time < 2e-6 ? 0.74 : 0.8}}}] times values
    set figure [startup::sensitivity $times $values 2e-6 97e-15]
    list $figure [startup::verdict 1.0 $figure 300]
} -result {0.0 {{sens_mv_per_fc 0.000 outside 0.70 to 1.00}}}

test startup-sens-no-before "a waveform that starts after the pulse fails" -body {
    lassign [sampled 2.2e-6 1e-9 {{time} {expr {0.74}}}] times values
    startup::sensitivity [lmap time $times {expr {$time + 2.1e-6}}] $values 2e-6 97e-15
} -returnCodes error -result {no samples around 2 us}

# margin

# Two dips after the pulse at 2 us: FIRST at 2.05 us and SECOND at 2.15 us, each {rail distance}
# with rail bottom (VSS) or top (supply), and one to 50 mV at 1 us that must not count
proc dips {supply first second} {
    set points [list 0 0.74 0.95e-6 0.74 1e-6 0.05 1.05e-6 0.74 2e-6 0.74]
    foreach {at dip} [list 2.05e-6 $first 2.15e-6 $second] {
        lassign $dip rail distance
        set level [expr {$rail eq "bottom" ? $distance : $supply - $distance}]
        lappend points [expr {$at - 0.02e-6}] 0.74 $at $level [expr {$at + 0.02e-6}] 0.74
    }
    lassign [sampled 2.2e-6 1e-9 [list {time} "between {$points} \$time"]] times values
    list $times $values [lrepeat [llength $times] $supply]
}

foreach {name first second} {
    bottom-least-first {bottom 0.12} {top 0.15}
    top-least-first {top 0.12} {bottom 0.15}
    top-least-second {bottom 0.15} {top 0.12}
    bottom-least-second {top 0.15} {bottom 0.12}
} {
    test startup-margin-$name "the least distance to either rail counts: $first, then $second" -body {
        format %.3f [startup::margin {*}[dips 1.2 $first $second] 2e-6]
    } -result 120.000
}

test startup-margin-supply "the top distance is taken to the supply of each sample" -body {
    format %.3f [startup::margin {*}[dips 1.08 {bottom 0.15} {top 0.11}] 2e-6]
} -result 110.000

test startup-margin-limit "99.9 mV of margin fails and 100.1 mV passes" -body {
    list [startup::verdict 1.0 0.85 99.9] [startup::verdict 1.0 0.85 100.1]
} -result {{{margin_mv 99.9 under 100}} {}}

test startup-verdict-all "every missed limit is listed" -body {
    startup::verdict 2.5 0.6 50
} -result {{settle_us 2.500 over 2.0} {sens_mv_per_fc 0.600 outside 0.70 to 1.00} {margin_mv 50.0 under 100}}

# waveform files

proc wave_text {count {extra {}}} {
    set lines [list " time           v(csa)         v(vdd)        "]
    for {set index 0} {$index < $count} {incr index} {
        lappend lines [format " %.7e  %.7e  %.7e " [expr {$index * 1e-8}] 0.74 1.2]
    }
    lappend lines {*}$extra
    return "[join $lines \n]\n"
}

test startup-file-read "a waveform file is read in full" -body {
    lassign [startup::waveform [spit [file join $tmp read.txt] [wave_text 120]]] times values supplies
    list [llength $times] [lindex $times end] [lindex $values 0] [lindex $supplies 0]
} -result {120 1.1900000e-06 7.4000000e-01 1.2000000e+00}

test startup-file-missing "a missing waveform fails" -body {
    startup::waveform [file join $tmp nowhere.txt]
} -returnCodes error -match glob -result {no waveform at */nowhere.txt}

test startup-file-empty "an empty waveform fails" -body {
    startup::waveform [spit [file join $tmp empty.txt] "\n \n"]
} -returnCodes error -match glob -result {waveform at */empty.txt is empty}

test startup-file-garbled "a garbled waveform fails" -body {
    startup::waveform [spit [file join $tmp garbled.txt] "\x01\x7f binary\nrubbish 0.7\n"]
} -returnCodes error -match glob -result {*garbled.txt: header is not "time v(csa) v(vdd)"*}

test startup-file-header "a waveform of other vectors fails" -body {
    startup::waveform [spit [file join $tmp header.txt] [string map {v(vdd) v(in)} [wave_text 120]]]
} -returnCodes error -match glob -result {*header.txt: header is not*}

test startup-file-word "a line with a word that is not a number fails" -body {
    startup::waveform [spit [file join $tmp word.txt] [wave_text 120 {{ 1.3e-06  0.7x  1.2}}]]
} -returnCodes error -match glob -result {*word.txt line 122 is not three numbers: 1.3e-06  0.7x  1.2}

test startup-file-short-line "a line of two numbers fails" -body {
    startup::waveform [spit [file join $tmp two.txt] [wave_text 120 {{ 1.3e-06  0.7}}]]
} -returnCodes error -match glob -result {*two.txt line 122 is not three numbers*}

test startup-file-nan "a value that is not finite fails" -body {
    startup::waveform [spit [file join $tmp nan.txt] [wave_text 120 {{ 1.3e-06  nan  1.2}}]]
} -returnCodes error -match glob -result {*nan.txt line 122 is not three numbers*}

test startup-file-back "times that go back fail" -body {
    startup::waveform [spit [file join $tmp back.txt] [wave_text 120 {{ 1.0e-06  0.74  1.2}}]]
} -returnCodes error -match glob -result {*back.txt line 122 goes back in time}

test startup-file-few "99 samples fail and 100 are read" -body {
    catch {startup::waveform [spit [file join $tmp few.txt] [wave_text 99]]} message
    list [string match {*few.txt has 99 samples, under 100} $message] \
        [llength [lindex [startup::waveform [spit [file join $tmp enough.txt] [wave_text 100]]] 0]]
} -result {1 100}

test startup-file-stopped "a transient that stopped early fails" -body {
    startup::complete [spit [file join $tmp stopped.txt] [wave_text 120]] 2.2e-6
} -returnCodes error -match glob -result {*stopped.txt: transient stopped at 1.1900 us, not 2.2000}

test startup-file-complete "a transient that reaches its stop is read" -body {
    llength [lindex [startup::complete [spit [file join $tmp complete.txt] [wave_text 221]] 2.2e-6] 0]
} -result 221

# reference logs

test startup-reference-read "the reference is read from its log" -body {
    startup::reference "Circuit: start-up\n No. of Data Rows : 1\nreference_v = 7.4049447e-01\n" log
} -result 7.4049447e-01

test startup-reference-missing "a log without the reference fails" -body {
    startup::reference "No. of Data Rows : 1\n" log
} -returnCodes error -result {no reference_v in log}

test startup-reference-twice "a reference printed twice fails" -body {
    startup::reference "reference_v = 0.74\nreference_v = 0.75\n" log
} -returnCodes error -result {reference_v printed 2 times in log}

test startup-reference-garbled "a reference that is not a number fails" -body {
    startup::reference "reference_v = 0.7x\n" log
} -returnCodes error -result {figure reference_v is not a number: 0.7x}

test startup-reference-zero "a reference at 0 V fails" -body {
    startup::reference "reference_v = 0.000000e+00\n" log
} -returnCodes error -result {reference_v = 0.000000e+00 in log}

# rows

proc row {args} {
    dict merge {corner tt scenario por reference 0.74 settle 1.5 sens 0.85 margin 300 problems {}} $args
}

test startup-judge-pass "a row inside every limit passes" -body {
    list [startup::judge [row]] [lindex [startup::format_row [row] {}] end]
} -result {{} pass}

test startup-judge-missing "a figure missing without a reason fails" -body {
    startup::judge [row sens ""]
} -result {{no sens figure}}

test startup-judge-problem "a run that could not be judged fails, and the other figures are judged" -body {
    set judged [row settle "" margin 80 problems {{settle: no reference to settle to}}]
    list [startup::judge $judged] [startup::format_row $judged [startup::judge $judged]]
} -result [list {{settle: no reference to settle to} {margin_mv 80.0 under 100}} \
    [format "%-8s %-8s %10s %9s %14s %9s  %s" tt por 0.7400 - 0.850 80.0 FAIL]]

test startup-gather-failed "a corner whose child failed gives failing rows" -body {
    set outdir [file join $tmp gather_failed]
    spit [file join $outdir tt rows.tcl] "[list [row] [row scenario rst]]\n"
    lmap row [startup::gather $outdir tt {por rst} 1] {startup::judge $row}
} -match glob -result {{{the corner's run failed (see */tt/check.log)}} {{the corner's run failed*}}}

test startup-gather-missing "a corner without its rows fails" -body {
    set rows [startup::gather [file join $tmp gather_missing] tt {por} 0]
    startup::judge [lindex $rows 0]
} -match glob -result {{no rows at */tt/rows.tcl}}

test startup-gather-garbled "garbled rows fail" -body {
    set outdir [file join $tmp gather_garbled]
    spit [file join $outdir tt rows.tcl] "\{corner tt scenario por\n"
    startup::judge [lindex [startup::gather $outdir tt {por} 0] 0]
} -match glob -result {{*rows.tcl does not hold 1 rows}}

test startup-gather-word "a row with a figure that is not a number fails" -body {
    set outdir [file join $tmp gather_word]
    spit [file join $outdir tt rows.tcl] "[list [row sens 0.8x]]\n"
    startup::judge [lindex [startup::gather $outdir tt {por} 0] 0]
} -match glob -result {{*rows.tcl is garbled}}

test startup-gather-scenario "rows of the wrong scenario fail" -body {
    set outdir [file join $tmp gather_scenario]
    spit [file join $outdir tt rows.tcl] "[list [row scenario rst]]\n"
    startup::judge [lindex [startup::gather $outdir tt {por} 0] 0]
} -match glob -result {{*rows.tcl is garbled}}

test startup-gather-read "rows of a corner are read back" -body {
    set outdir [file join $tmp gather_read]
    spit [file join $outdir tt rows.tcl] "[list [row] [row scenario rst settle 2.5]]\n"
    lmap row [startup::gather $outdir tt {por rst} 0] {startup::judge $row}
} -result {{} {{settle_us 2.500 over 2.0}}}

# whole check

# Exit status and output of the check
proc check {args} {
    set status [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error $output
    }
    regsub {\n?child process exited abnormally$} $output "" output
    list [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}] $output
}

test startup-cli-corner "an unknown corner fails" -body {
    check [file join $cases startup_standin.spice] [file join $tmp cli_corner] nokit_hot
} -match glob -result {1 {*FAIL no corner nokit_hot in *frontend.limits.toml}}

test startup-cli-netlist "a missing netlist fails" -body {
    check [file join $tmp no_netlist.spice] [file join $tmp cli_netlist] tt
} -match glob -result {1 {*FAIL no netlist at *no_netlist.spice}}

test startup-cli-scenario "an unknown scenario fails" -body {
    check -scenario enable [file join $cases startup_standin.spice] [file join $tmp cli_scenario] tt
} -result {1 {startup: FAIL no scenario enable (por or rst)}}

test startup-cli-usage "a call without an output folder fails" -body {
    lindex [check [file join $cases startup_standin.spice]] 0
} -result 1

# Stand-in copy with its .param values replaced from LEVELS
proc standin {name levels} {
    set text [slurp [file join $::cases startup_standin.spice]]
    dict for {key value} $levels {
        if {![regsub -line "^(\\.param .*\\m$key=)\\S+" $text "\\1$value" text]} {
            error "no parameter $key in startup_standin.spice"
        }
    }
    spit [file join $::tmp $name.spice] $text
}

# Table lines of a check's output folder as {corner scenario} -> cells
proc table {outdir} {
    set rows [dict create]
    set lines [split [slurp [file join $outdir startup.txt]] \n]
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne {corner scenario reference settle_us sens_mv_per_fc margin_mv verdict}} {
        error "startup.txt has no table header"
    }
    foreach line [lrange $lines 1 end] {
        if {[string trim $line] eq ""} break
        set cells [regexp -all -inline {\S+} $line]
        if {[llength $cells] != 7} {
            error "table line is not seven cells: $line"
        }
        dict set rows [lrange $cells 0 1] [lrange $cells 2 end]
    }
    return $rows
}

# The stand-in's vc is released when POR or RST crosses 0.54 V on its 5 ns fall, 2.75 ns in at
# 1.2 V and 2.5 ns at 1.08 V, and then comes within 1% after 0.3 us * ln 100 = 1.3816 us. POR falls
# 500 ns after its event. Gear at the 20 ns step reads the exponential about 2 ns early, so the
# settling figures are held to 5 ns. 97 fC on 1.2 pF is 0.8333 mV/fC, and 16 pC clips at 0.3 V.
test startup-standin "the stand-in reads its hand figures at two corners in parallel and passes" -body {
    set outdir [file join $tmp standin]
    lassign [check [standin plain {}] $outdir tt ss_hot] status output
    set rows [table $outdir]
    set found [list $status [dict size $rows]]
    foreach {corner release} {tt 2.75e-3 ss_hot 2.5e-3} {
        foreach {scenario delay} {por 0.5 rst 0.0} {
            lassign [dict get $rows [list $corner $scenario]] reference settle sens margin verdict
            lappend found [list $corner $scenario $reference [near $settle [expr {$delay + $release + 0.3 * log(100)}] 0.005] \
                [near $sens [expr {1 / 1.2}] 0.002] $margin $verdict]
        }
    }
    return $found
} -result {0 4 {tt por 0.7400 1 1 300.0 pass} {tt rst 0.7400 1 1 300.0 pass} {ss_hot por 0.7400 1 1 300.0 pass} {ss_hot rst 0.7400 1 1 300.0 pass}}

# With 0.35 us POR settles at 2.115 us and RST at 1.615 us; 1.45 pF reads 0.690 mV/fC, and the
# clip at 90 mV leaves 90 mV of margin.
test startup-standin-misses "a slower, larger-feedback stand-in that clips low fails its limits" -body {
    set outdir [file join $tmp standin_misses]
    lassign [check [standin misses {startup_tau 0.35u startup_cf 1.45p startup_clip 0.09}] $outdir tt] status output
    set rows [table $outdir]
    set found [list $status]
    foreach scenario {por rst} {
        lassign [dict get $rows [list tt $scenario]] reference settle sens margin verdict
        lappend found [format %.2f $settle] [format %.2f $sens] $margin $verdict
    }
    lappend found [regexp -all -line {^tt (por|rst): } [slurp [file join $outdir startup.txt]]]
} -result {1 2.11 0.69 90.0 FAIL 1.61 0.69 90.0 FAIL 5}

# vc comes up with 1 s, so the CSA stays clipped at 0.3 V, far under its reference (0.74 V less
# the switch's 1 TOhm off-state load on 1 GOhm)
test startup-standin-dead "a CSA that never comes up reads the whole window" -body {
    set outdir [file join $tmp standin_dead]
    lassign [check -scenario por [standin dead {startup_tau 1}] $outdir tt] status output
    lassign [dict get [table $outdir] {tt por}] reference settle sens margin verdict
    list $status $reference $settle $verdict
} -result {1 0.7393 22.000 FAIL}

test startup-standin-broken "a netlist without the channel fails every row" -body {
    set outdir [file join $tmp standin_broken]
    set netlist [spit [file join $tmp broken.spice] "* no channel here\n.subckt other a b\nR1 a b 1k\n.ends\n"]
    lassign [check -scenario por $netlist $outdir tt] status output
    set text [slurp [file join $outdir startup.txt]]
    list $status [dict get [table $outdir] {tt por}] [regexp -all -line {^tt por: .*ngspice (failed|reported a problem)} $text] \
        [regexp -all -line {^tt por: settle: no reference to settle to$} $text]
} -result {1 {- - - - FAIL} 3 1}

# The channel at tt with POR only: the RST runs reach 122 us and take minutes each. Its
# figures move with the design, so only the table is held here.
test startup-channel "the channel at tt gives a full POR row and a status that matches it" -body {
    set outdir [file join $tmp channel]
    lassign [check -scenario por [file join $root build frontend frontend.spice] $outdir tt] status output
    set rows [table $outdir]
    lassign [dict get $rows {tt por}] reference settle sens margin verdict
    set numbers 1
    foreach value [list $reference $settle $sens $margin] {
        if {![string is double -strict $value]} {
            set numbers 0
        }
    }
    list [dict size $rows] $numbers [expr {$reference > 0.5 && $reference < 0.9}] \
        [expr {$status == ($verdict eq "FAIL")}] [llength [glob -directory [file join $outdir tt] por_*]]
} -result {1 1 1 1 4}

file delete -force $tmp
set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
