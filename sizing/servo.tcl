# Sweep servo: the fast path's gm, the slow path's gains, T and tau_i

source [file join $sizing::root sizing circuit.tcl]

namespace eval sizing::servo {
    variable fast {xservo_pair xservo_load}
    variable slow {xpush xpull}
    variable fast_inputs {xservo_pair}
    variable output vc
    # Each gain is the ratio of two small-signal quantities at the operating point, from an AC
    # analysis at a frequency far below every pole, driven in turn at the fast path's input against
    # CSA, by a current into IN and by a current into the integrator's output.
    variable frequency 1e-3
    variable drives {offset vservo_offset into_in iin_step into_output iservo_output}
    # the imaginary part of each ratio, against its real part, that shows a pole too close
    variable phase 1e-3
    variable charge 45e-15
    variable limits {T 2.8e-6 ratio 10}
    variable names {drive fast_re fast_im drive_re drive_im slow_re slow_im output_re output_im error_re error_im}
}

# csa with the fast path's CSA input on its own net and the servo's outputs into IN through probes
proc sizing::servo::copy {lines} {
    variable fast
    variable slow
    variable fast_inputs
    variable output
    if {![sizing::circuit::has_node $lines csa $output]} {
        sizing::fail "csa has no net $output"
    }
    set extra [list "* servo probes"]
    foreach name $fast_inputs {
        set lines [sizing::circuit::reroute $lines csa $name CSA servo_gate]
    }
    foreach name [concat $fast $slow] {
        set lines [sizing::circuit::reroute $lines csa $name IN in_$name]
        lappend extra "Vprobe_$name IN in_$name 0"
    }
    return [sizing::circuit::insert $lines csa $extra]
}

proc sizing::servo::netlists {context} {
    return [dict create servo.spice [join [copy [sizing::circuit::lines]] \n]]
}

proc sizing::servo::deck {context} {
    variable charge
    set elements [sizing::circuit::drive $context]
    lappend elements "" {*}[drives]
    set control [ac_control servo.txt vbl]
    lappend control {*}[sizing::circuit::transient $charge servo_45.txt] {*}[sizing::circuit::law]
    return [sizing::circuit::deck "PAMPA sizing: the servo's transconductances, T and tau_i" \
        [list [file join [dict get $context folder] servo.spice]] $elements $control]
}

proc sizing::servo::drives {} {
    variable output
    return [list "* AC drives: the fast path's input against CSA, a current into IN and one into the integrator's output" \
        "Vservo_offset xdut.xcsa.servo_gate csa DC 0 AC 0" "Iin_step 0 in DC 0 AC 0" "Iservo_output 0 xdut.xcsa.$output DC 0 AC 0"]
}

# One AC analysis for each drive into FILE, with the error taken as CSA less the net TARGET. SOURCES
# names the element of each drive, in the order of drives.
proc sizing::servo::ac_control {file target {sources ""}} {
    variable fast
    variable slow
    variable output
    variable frequency
    variable drives
    variable names
    if {$sources ne ""} {
        if {[dict keys $sources] ne [dict keys $drives]} {
            sizing::fail "the AC drives '[dict keys $sources]' are not '[dict keys $drives]'"
        }
        set drives $sources
    }
    set into [lmap name $fast {string cat "i(v.xdut.xcsa.vprobe_" $name ")"}]
    set from [lmap name $slow {string cat "i(v.xdut.xcsa.vprobe_" $name ")"}]
    set control [list "echo [join $names] > $file"]
    set index 0
    dict for {drive source} $drives {
        incr index
        foreach other [dict values $drives] {
            lappend control "alter @$other\[acmag\] = [expr {$other eq $source ? 1 : 0}]"
        }
        lappend control "ac lin 1 [format %g $frequency] [format %g $frequency]" "let drive = $index" \
            "let fast = -([join $into { + }])" "let drive_v = v(xdut.xcsa.servo_gate) - v(xdut.xcsa.vbl)" \
            "let slow = -([join $from { + }])" "let output_v = v(xdut.xcsa.$output)" "let error = v(csa) - v(xdut.xcsa.$target)"
        foreach {name vector} {fast fast drive drive_v slow slow output output_v error error} {
            lappend control "let ${name}_re = real($vector)" "let ${name}_im = imag($vector)"
        }
        lappend control "echo [join [lmap name $names {string cat {$&} $name}]] >> $file"
        lappend control "destroy all"
    }
    foreach other [dict values $drives] {
        lappend control "alter @$other\[acmag\] = 0"
    }
    return $control
}

# The complex ratio Y/X of one drive's row, failing when it is not real within the phase limit
proc sizing::servo::ratio {path row y x} {
    variable phase
    set a [dict get $row ${y}_re]
    set b [dict get $row ${y}_im]
    set c [dict get $row ${x}_re]
    set d [dict get $row ${x}_im]
    set norm [expr {$c * $c + $d * $d}]
    if {$norm == 0} {
        sizing::fail "$path: $x does not move"
    }
    set real [expr {($a * $c + $b * $d) / $norm}]
    set imaginary [expr {($b * $c - $a * $d) / $norm}]
    if {abs($imaginary) > $phase * abs($real)} {
        sizing::fail [format "%s: %s over %s is %.4g %+.4g j, not real" $path $y $x $real $imaginary]
    }
    return $real
}

# Each gain, with the sign that opposes the error: gm_f is fast/drive, gm_s is -slow/vc and gm_i
# is the current into vc over the error
proc sizing::servo::gains {folder {file servo.txt}} {
    variable names
    variable drives
    set path [file join $folder $file]
    set rows [sizing::table $path $names]
    if {[llength $rows] != [dict size $drives]} {
        sizing::fail "$path has [llength $rows] drives, not [dict size $drives]"
    }
    set table [dict create]
    set index 0
    foreach row $rows drive [dict keys $drives] {
        incr index
        set values [dict create]
        foreach name $names value $row {
            dict set values $name $value
        }
        if {[dict get $values drive] != $index} {
            sizing::fail "$path: row $index is drive [format %g [dict get $values drive]]"
        }
        # each drive is a unit current or voltage
        dict set values unit_re 1.0
        dict set values unit_im 0.0
        dict set table $drive $values
    }
    set gm_f [ratio $path [dict get $table offset] fast drive]
    set gm_s [expr {-[ratio $path [dict get $table into_in] slow output]}]
    set gm_i [ratio $path [dict get $table into_output] unit error]
    foreach {name value what} [list gm_f $gm_f "the fast path does not pull charge out of IN when the CSA falls" \
            gm_s $gm_s "the push source does not give less current as its gate rises" \
            gm_i $gm_i "the integrator does not raise its output as the CSA falls"] {
        if {!($value > 0)} {
            sizing::fail "[format %.4g $value] for $name: $what"
        }
    }
    return [dict create gm_f $gm_f gm_s $gm_s gm_i $gm_i]
}

# T, tau_i and the limits' verdicts from the gains, C_i and the 45 fC sensitivity in mV/fC
proc sizing::servo::loop {gains ci sensitivity} {
    variable limits
    if {!($sensitivity > 0) || !($ci > 0)} {
        sizing::fail "sensitivity [format %.4g $sensitivity] mV/fC and C_i [format %.4g $ci] F must be above zero"
    }
    set rest [expr {1e-12 / $sensitivity}]
    set gm_f [dict get $gains gm_f]
    set T [expr {$rest / $gm_f}]
    set tau [expr {$ci * $gm_f / ([dict get $gains gm_s] * [dict get $gains gm_i])}]
    return [dict create rest $rest T $T tau $tau ratio [expr {$tau / $T}] \
        T_met [expr {$T >= [dict get $limits T]}] tau_met [expr {$tau >= [dict get $limits ratio] * $T}]]
}

proc sizing::servo::read {folder context} {
    variable charge
    variable limits
    set figures [gains $folder]
    set step [sizing::circuit::charge $folder servo_45.txt $charge]
    dict set figures sensitivity [dict get $step sensitivity]
    dict set figures rest [expr {1e-12 / [dict get $step sensitivity]}]
    dict set figures T [expr {[dict get $figures rest] / [dict get $figures gm_f]}]
    return $figures
}

proc sizing::servo::section {results contexts report} {
    variable limits
    set mim [dict get $report results mim]
    set loops [dict create]
    dict for {corner figures} $results {
        if {![dict exists $mim $corner]} {
            sizing::fail "the servo section needs sweep mim at $corner"
        }
        dict set loops $corner [dict merge $figures [loop $figures [dict get $mim $corner ci] [dict get $figures sensitivity]]]
        dict set loops $corner ci [dict get $mim $corner ci]
    }
    set results $loops
    variable frequency
    variable phase
    set lines {}
    lappend lines "## Servo (sweeps servo and mim)" ""
    lappend lines [format "The gains are small-signal ratios at the operating point of a copy of the netlist in the run folder, from AC analyses at %g mHz, far below every pole of the loop, so each is the slope of a small DC step. Each ratio must be real within %g of its size. gm_f is the fast path's current into IN (the servo pair's drain and its load mirror's output, and the same of the start-up pair, which is off at rest, each through a 0 V probe) over its CSA input less vbl, with the CSA inputs of both pairs driven against the CSA by a source in series. gm_s is the slow path's current into IN (push and pull) over vc, with a current driven into IN, so it includes the push source's degeneration. gm_i is a current driven into vc over the CSA - vbl that the integrator needs to take it. C_i is an AC measurement of the integrator's MIM array alone (sweep mim), and C_rest is one over the 45 fC sensitivity of a transient. Then T = C_rest/gm_f and tau_i = C_i gm_f/(gm_s gm_i). T must be at least %.1f us and tau_i at least %g T at every corner." \
        [expr {$frequency * 1e3}] $phase [expr {[dict get $limits T] * 1e6}] [dict get $limits ratio]]
    lappend lines ""
    lappend lines "| Corner | gm_f (nS) | 45 fC sensitivity (mV/fC) | C_rest (pF) | T (us) | gm_s (uS) | gm_i (nS) | C_i (pF) | tau_i (us) | tau_i/T | T limit | tau_i limit |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|"
    dict for {corner figures} $results {
        lappend lines [format "| %s | %.1f | %.3f | %.3f | %.3f | %.2f | %.1f | %.2f | %.1f | %.2f | %s | %s |" $corner \
            [expr {[dict get $figures gm_f] * 1e9}] [dict get $figures sensitivity] [expr {[dict get $figures rest] * 1e12}] \
            [expr {[dict get $figures T] * 1e6}] [expr {[dict get $figures gm_s] * 1e6}] [expr {[dict get $figures gm_i] * 1e9}] \
            [expr {[dict get $figures ci] * 1e12}] [expr {[dict get $figures tau] * 1e6}] [dict get $figures ratio] \
            [expr {[dict get $figures T_met] ? "met" : "not met"}] [expr {[dict get $figures tau_met] ? "met" : "not met"}]]
    }
    lappend lines ""
    lassign [sizing::extreme $results T least] short short_corner
    lassign [sizing::extreme $results ratio least] ratio ratio_corner
    lappend lines [format "T is shortest at %s (%.2f us) and tau_i/T is least at %s (%.2f)." \
        $short_corner [expr {$short * 1e6}] $ratio_corner $ratio]
    lappend lines ""
    return $lines
}
