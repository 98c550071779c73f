# Sweep startup: the large-signal path, the start-up gains, the window and the loop started from VSS

source [file join $sizing::root sizing circuit.tcl]
sizing::load servo

namespace eval sizing::startup {
    variable large xlarge
    variable switch xintegrator_switch
    variable tail integrator_boost_tail
    variable output vc
    variable zero xzero
    # a 16 pC charge must be carried off within T
    variable heavy 16e-12
    variable carried 2.8e-6
    variable charge 45e-15
    # 250 ps edges and the charge bench's options, because 100 ps edges stop a 16 pC transient
    # at the hot corners
    variable edge 250e-12
    variable flat 750e-12
    variable heavy_stop 170e-9
    variable heavy_steps {0.1n 0.25n}
    variable options ".options method=gear abstol=1e-13 chgtol=1e-16"
    # the start-up transient: POR high to 500 ns, then down in 5 ns
    variable por_end 500e-9
    variable por_fall 5e-9
    variable stop 10.6e-6
    variable steps {1n 10n}
    variable samples {0.5e-6 1e-6 1.5e-6 2e-6 3e-6 5e-6 10e-6}
    variable fade 0.01
    # charge injection: from just before the fall of fast to after it, less the same 1 us later
    variable before 10e-9
    variable after 200e-9
    variable later 1e-6
    variable probe 0.1
    # settling of a small charge in the held state, against the start-up loop's roots by hand
    variable small 10e-15
    variable settle_stop 3e-6
    variable settle_steps {1n 10n}
    variable band 0.05
    variable agreement {0.67 1.5}
    variable compared tt
    variable reference_names {csa_reference vc_reference zero}
    variable heavy_names {time csa large}
    variable window_names {time csa vc fast window tail por}
}

# csa as sweep servo copies it, with probes on the large-signal path and on the integrator's
# start-up tail, sources that hold the window and idle at VDD, and sinks that start the
# integrator's capacitor and the wells at VSS. Both are off until the deck alters their enables.
proc sizing::startup::copy {lines} {
    variable large
    variable switch
    variable tail
    variable output
    foreach node [list window idle fast $tail vci well_mid well_low target] {
        if {![sizing::circuit::has_node $lines csa $node]} {
            sizing::fail "csa has no net $node"
        }
    }
    set lines [sizing::servo::copy $lines]
    set lines [sizing::circuit::reroute $lines csa $large IN in_$large]
    set lines [sizing::circuit::reroute $lines csa $switch $tail tail_probe]
    set extra [list "* start-up probes" "Vprobe_$large IN in_$large 0" "Vprobe_tail $tail tail_probe 0" \
        "* window and idle held at VDD" "Vhold_enable hold_enable VSS 0" \
        "Bhold_window VDD window I = v(hold_enable) * (v(VDD) - v(window))" \
        "Bhold_idle VDD idle I = v(hold_enable) * (v(VDD) - v(idle))" \
        "* capacitor and wells at VSS for the operating point of the start-up transient" \
        "Vstart_enable start_enable VSS PWL(0 0 1p 0)"]
    foreach node [list $output vci well_mid well_low] {
        lappend extra "Bstart_$node $node VSS I = v(start_enable) * v($node, VSS)"
    }
    return [sizing::circuit::insert $lines csa $extra]
}

proc sizing::startup::netlists {context} {
    return [dict create startup.spice [join [copy [sizing::circuit::lines]] \n]]
}

proc sizing::startup::deck {context} {
    variable zero
    variable charge
    variable heavy
    variable edge
    variable flat
    variable heavy_stop
    variable heavy_steps
    variable options
    variable por_end
    variable por_fall
    variable stop
    variable steps
    variable probe
    variable reference_names
    variable heavy_names
    variable window_names
    variable large
    variable output
    variable small
    variable settle_stop
    variable settle_steps
    set vdd [dict get $context settings vdd]
    set cell [dict get [sizing::circuit::instance [sizing::circuit::lines] csa $zero] cell]
    set elements {}
    foreach line [sizing::circuit::drive] {
        if {$line eq "Vpor por 0 0"} {
            set line "Vpor por 0 PWL(0 0 [format %g $por_end] 0 [format %g [expr {$por_end + $por_fall}]] 0)"
        }
        lappend elements $line
    }
    lappend elements "" {*}[sizing::servo::drives] "" "* R_z alone" "Xzero_alone zero_top 0 0 $cell" \
        "Vzero_alone zero_top 0 DC [format %g $probe]" "" $options

    # reference: POR and RST low, from the nodesets
    set control [list "op" "let csa_reference = v(csa)" "let vc_reference = v(xdut.xcsa.$output)" \
        "let zero = [format %g $probe] / -i(vzero_alone)" {*}[sizing::circuit::echo_row reference.txt $reference_names] "destroy all"]

    # start-up gains and C_rest with the window and idle held
    lappend control "alter @v.xdut.xcsa.vhold_enable\[dc\] = 1" {*}[sizing::servo::ac_control startup_ac.txt target] \
        {*}[sizing::circuit::transient $charge startup_45.txt] "destroy all" \
        {*}[sizing::circuit::transient $small settle.txt $settle_stop $settle_steps] "destroy all" \
        "alter @v.xdut.xcsa.vhold_enable\[dc\] = 0"

    # 16 pC
    set amplitude [format %g [expr {$heavy / ($flat + $edge)}]]
    set pulse [list [format %g $sizing::circuit::start] [format %g $edge] [format %g $edge] [format %g $flat] 1]
    lappend control "alter @iq\[pulse\] = \[ 0 $amplitude [join $pulse] \]" \
        "tran [lindex $heavy_steps 0] [format %g $heavy_stop] 0 [lindex $heavy_steps 1]" \
        "let csa = v(csa)" "let large = i(v.xdut.xcsa.vprobe_$large)" "wrdata heavy.txt csa large" "destroy all"

    # start-up from POR with the capacitor and wells at VSS
    lappend control "alter @iq\[pulse\] = \[ 0 0 [join $pulse] \]" \
        "alter @vpor\[pwl\] = \[ 0 $vdd [format %g $por_end] $vdd [format %g [expr {$por_end + $por_fall}]] 0 \]" \
        "alter @v.xdut.xcsa.vstart_enable\[pwl\] = \[ 0 1 1p 0 \]" \
        "tran [lindex $steps 0] [format %g $stop] 0 [lindex $steps 1]" \
        "let csa = v(csa)" "let vc = v(xdut.xcsa.$output)" "let fast = v(xdut.xcsa.fast)" "let window = v(xdut.xcsa.window)" \
        "let tail = i(v.xdut.xcsa.vprobe_tail)" "let por = v(por)" "wrdata window.txt [join [lrange $window_names 1 end]]" \
        {*}[sizing::circuit::law]
    return [sizing::circuit::deck "PAMPA sizing: the large-signal path, the start-up gains and the start-up from VSS" \
        [list [file join [dict get $context folder] startup.spice]] $elements $control]
}

# Columns of a waveform that must start at t = 0 and reach STOP
proc sizing::startup::waveform {path names stop} {
    set rows [sizing::table $path $names 3]
    set waves [dict create]
    foreach name $names {
        dict set waves $name [sizing::column $rows $names $name]
    }
    set times [dict get $waves time]
    if {[lindex $times 0] != 0} {
        sizing::fail "$path does not start at t = 0"
    }
    if {[lindex $times end] < $stop - 1e-12} {
        sizing::fail [format "%s: the transient stopped at %.4g us, before %.4g us" $path \
            [expr {[lindex $times end] * 1e6}] [expr {$stop * 1e6}]]
    }
    if {![sizing::rising $times]} {
        sizing::fail "$path: time does not rise"
    }
    return $waves
}

# The large-signal path's current at the CSA's lowest point, against the charge over the time
proc sizing::startup::heavy {waves} {
    variable heavy
    variable carried
    set levels [dict get $waves csa]
    set lowest [tcl::mathfunc::min {*}$levels]
    set index [lsearch -exact -real $levels $lowest]
    set current [lindex [dict get $waves large] $index]
    set needed [expr {$heavy / $carried}]
    return [dict create lowest $lowest at [lindex [dict get $waves time] $index] current $current \
        needed $needed met [expr {$current >= $needed}]]
}

# Times from POR's fall to fast's fall and to the start-up tail's fade, samples of the loop
# against its reference, and the charge injected at the fall of fast
proc sizing::startup::window {waves vdd reference} {
    variable por_end
    variable samples
    variable fade
    variable before
    variable after
    variable later
    set times [dict get $waves time]
    set half [expr {$vdd / 2}]
    set released [sizing::crossing $times [dict get $waves por] $half]
    if {$released eq "" || [lindex [dict get $waves por] 0] < $half} {
        sizing::fail "POR does not fall through VDD/2"
    }
    set after_times {}
    set after_fast {}
    set after_tail {}
    foreach t $times fast [dict get $waves fast] tail [dict get $waves tail] {
        if {$t >= $released} {
            lappend after_times $t
            lappend after_fast $fast
            lappend after_tail $tail
        }
    }
    if {[lindex $after_fast 0] < $half} {
        sizing::fail "fast is low when POR falls"
    }
    set fast [sizing::crossing $after_times $after_fast $half]
    if {$fast eq ""} {
        sizing::fail "fast does not fall through VDD/2 by [format %.4g [expr {[lindex $times end] * 1e6}]] us"
    }
    set during [sizing::interpolate $times [dict get $waves tail] $por_end]
    if {!($during > 0)} {
        sizing::fail [format "the integrator's start-up tail carries %.4g A during the reset" $during]
    }
    set faded [sizing::crossing $after_times $after_tail [expr {$fade * $during}]]
    if {$faded eq ""} {
        sizing::fail "the integrator's start-up tail does not fall under [format %g [expr {$fade * 100}]]% of its current in the reset"
    }
    set loop {}
    foreach sample $samples {
        set t [expr {$released + $sample}]
        lappend loop [list [expr {[sizing::interpolate $times [dict get $waves csa] $t] - [dict get $reference csa_reference]}] \
            [expr {[sizing::interpolate $times [dict get $waves vc] $t] - [dict get $reference vc_reference]}]]
    }
    set changes {}
    foreach offset [list 0 $later] {
        set from [expr {$fast + $offset - $before}]
        set to [expr {$fast + $offset + $after}]
        lappend changes [expr {[sizing::interpolate $times [dict get $waves csa] $to] - [sizing::interpolate $times [dict get $waves csa] $from]}]
    }
    lassign $changes across drift
    return [dict create fast [expr {$fast - $released}] faded [expr {$faded - $released}] during $during loop $loop \
        across $across drift $drift injected [expr {$across - $drift}]]
}

# Roots of s^2 + a s + b as {real slow fast} time constants or {complex envelope period}
proc sizing::startup::roots {a b} {
    if {!($a > 0) || !($b > 0)} {
        sizing::fail [format "s^2 + %.4g s + %.4g has a root in the right half-plane" $a $b]
    }
    set discriminant [expr {$a * $a - 4 * $b}]
    if {$discriminant >= 0} {
        set root [expr {sqrt($discriminant)}]
        return [list real [expr {2 / ($a - $root)}] [expr {2 / ($a + $root)}]]
    }
    return [list complex [expr {2 / $a}] [expr {4 * acos(-1) / sqrt(-$discriminant)}]]
}

# T, tau_i, T_z and the roots of the loop with R_z in series with C_i
proc sizing::startup::loop {gains rest ci zero} {
    foreach {name value} [list C_rest $rest C_i $ci R_z $zero] {
        if {!($value > 0)} {
            sizing::fail "$name is [format %.4g $value], not above zero"
        }
    }
    set gm_f [dict get $gains gm_f]
    set gm_s [dict get $gains gm_s]
    set gm_i [dict get $gains gm_i]
    set T [expr {$rest / $gm_f}]
    set tau [expr {$ci * $gm_f / ($gm_s * $gm_i)}]
    set Tz [expr {$rest / ($gm_s * $gm_i * $zero)}]
    return [dict create T $T tau $tau Tz $Tz roots [roots [expr {1 / $T + 1 / $Tz}] [expr {1 / ($T * $tau)}]]]
}

# The CSA's peak excursion from its final value after START, and the time from START to its last
# exit from a band of BAND times that peak. A CSA that ends outside the band around its level at
# START has not settled within the run, so its final value is not one.
proc sizing::startup::settling {waves start band} {
    set times [dict get $waves time]
    set levels [dict get $waves csa]
    set final [lindex $levels end]
    set before [lindex $levels 0]
    set peak 0.0
    foreach t $times level $levels {
        if {$t >= $start} {
            set peak [expr {max($peak, abs($level - $final))}]
        }
    }
    if {!($peak > 0)} {
        sizing::fail "the CSA does not move after the charge"
    }
    set limit [expr {$band * $peak}]
    if {abs($before - $final) > $limit} {
        sizing::fail [format "the CSA ends %.4g mV from its level before the charge, outside the band of %.4g mV, so it has not settled by %.4g us" \
            [expr {($final - $before) * 1e3}] [expr {$limit * 1e3}] [expr {[lindex $times end] * 1e6}]]
    }
    set last ""
    for {set index [expr {[llength $times] - 2}]} {$index >= 0} {incr index -1} {
        set t0 [lindex $times $index]
        set offset [expr {[lindex $levels $index] - $final}]
        if {$t0 < $start} break
        if {abs($offset) > $limit} {
            set sign [expr {$offset > 0 ? 1.0 : -1.0}]
            set outside [expr {$sign * $offset}]
            set inside [expr {$sign * ([lindex $levels $index+1] - $final)}]
            set t1 [lindex $times $index+1]
            set last [expr {$t0 + ($t1 - $t0) * ($outside - $limit) / ($outside - $inside)}]
            break
        }
    }
    if {$last eq ""} {
        sizing::fail "the CSA never leaves the band of [format %.4g [expr {$limit * 1e3}]] mV after the charge"
    }
    return [dict create before $before final $final peak $peak time [expr {$last - $start}]]
}

# The loop's error after a charge step, over its value at the step, at time T (rates P1 < P2).
# R_z passes the integrator's current at once, so e'(0) = -(1/T + 1/T_z) e(0) = -(P1 + P2) e(0).
proc sizing::startup::response {p1 p2 t} {
    if {$p2 - $p1 <= 1e-9 * $p2} {
        return [expr {(1 - $p1 * $t) * exp(-$p1 * $t)}]
    }
    return [expr {($p2 * exp(-$p2 * $t) - $p1 * exp(-$p1 * $t)) / ($p2 - $p1)}]
}

# The time T in LOW to HIGH at which SCRIPT of T equals LEVEL, with a change of sign at the ends
proc sizing::startup::bisect {script level low high} {
    set below [expr {[{*}$script $low] - $level}]
    for {set step 0} {$step < 200 && $high - $low > 1e-12 * $high} {incr step} {
        set middle [expr {($low + $high) / 2}]
        set value [expr {[{*}$script $middle] - $level}]
        if {($value > 0) == ($below > 0)} {
            set low $middle
            set below $value
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2}]
}

proc sizing::startup::undershoot {p1 p2 t} {
    return [expr {-[response $p1 $p2 $t]}]
}

# By hand, the time at which the loop's response to a charge step last leaves a band of BAND
# times its peak, which is the step itself. For real roots the response falls through zero to
# one undershoot and then returns to zero, so the band is left for the last time either on the
# fall or after the undershoot. For complex roots the envelope is taken.
proc sizing::startup::settling_hand {roots band} {
    lassign $roots kind first second
    foreach value [list $first $second] {
        if {![string is double -strict $value] || !($value > 0)} {
            sizing::fail "the roots '$roots' are not two times above zero"
        }
    }
    if {!($band > 0 && $band < 1)} {
        sizing::fail "a band of [format %g $band] of the peak"
    }
    switch $kind {
        complex {
            set sigma [expr {1 / $first}]
            set omega [expr {2 * acos(-1) / $second}]
            return [expr {log(sqrt(1 + ($sigma / $omega) ** 2) / $band) / $sigma}]
        }
        real {
            set p1 [expr {1 / $first}]
            set p2 [expr {1 / $second}]
            if {$p1 > $p2} {
                lassign [list $p2 $p1] p1 p2
            }
            if {$p2 - $p1 <= 1e-9 * $p2} {
                set deepest [expr {2 / $p1}]
            } else {
                set deepest [expr {2 * log($p2 / $p1) / ($p2 - $p1)}]
            }
            if {-[response $p1 $p2 $deepest] > $band} {
                set high [expr {2 * $deepest}]
                while {-[response $p1 $p2 $high] > $band} {
                    set high [expr {2 * $high}]
                }
                return [bisect [list sizing::startup::undershoot $p1 $p2] $band $deepest $high]
            }
            return [bisect [list sizing::startup::response $p1 $p2] $band 0.0 $deepest]
        }
    }
    sizing::fail "roots of kind '$kind', neither real nor complex"
}

# The measured settling time over the hand calculation's, which must lie within the agreement
proc sizing::startup::agreement {measured hand} {
    variable agreement
    variable band
    variable compared
    foreach {name value} [list measured $measured "hand-calculated" $hand] {
        if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
            sizing::fail "the $name [format %g [expr {$band * 100}]]% settling time at $compared is '$value', not a time above zero"
        }
    }
    set ratio [expr {$measured / $hand}]
    lassign $agreement low high
    if {$ratio < $low || $ratio > $high} {
        sizing::fail [format "at %s the measured %g%% settling time, %.4g ns, is %.3f times the hand calculation's %.4g ns, outside %g to %g" \
            $compared [expr {$band * 100}] [expr {$measured * 1e9}] $ratio [expr {$hand * 1e9}] $low $high]
    }
    return $ratio
}

# The slower root's time constant, or the envelope's
proc sizing::startup::slowest {roots} {
    return [lindex $roots 1]
}

proc sizing::startup::read {folder context} {
    variable reference_names
    variable heavy_names
    variable window_names
    variable heavy_stop
    variable stop
    variable charge
    set reference [sizing::single_row [file join $folder reference.txt] $reference_names]
    if {!([dict get $reference zero] > 0)} {
        sizing::fail "$folder/reference.txt: R_z is [format %.4g [dict get $reference zero]] ohm"
    }
    set gains [sizing::servo::gains $folder startup_ac.txt]
    set held [sizing::circuit::charge $folder startup_45.txt $charge]
    set figures [dict create reference $reference gains $gains rest [expr {1e-12 / [dict get $held sensitivity]}]]
    dict set figures heavy [heavy [waveform [file join $folder heavy.txt] $heavy_names $heavy_stop]]
    set waves [waveform [file join $folder window.txt] $window_names $stop]
    dict set figures window [window $waves [dict get $context settings vdd] $reference]
    set settle [waveform [file join $folder settle.txt] {time csa} $sizing::startup::settle_stop]
    dict set figures settle [settling $settle $sizing::circuit::start $sizing::startup::band]
    return $figures
}

proc sizing::startup::roots_cell {roots} {
    lassign $roots kind first second
    if {$kind eq "real"} {
        return [format "real, %.3g us and %.3g us" [expr {$first * 1e6}] [expr {$second * 1e6}]]
    }
    return [format "complex, envelope %.3g us, period %.3g us" [expr {$first * 1e6}] [expr {$second * 1e6}]]
}

# The largest magnitude of one figure over the corners, as {value corner}
proc sizing::startup::largest {results key} {
    set magnitudes [dict create]
    dict for {corner figures} $results {
        dict set magnitudes $corner [dict create value [expr {abs([dict get $figures {*}$key])}]]
    }
    return [sizing::extreme $magnitudes value greatest]
}

proc sizing::startup::section {results contexts report} {
    variable heavy
    variable carried
    variable samples
    variable fade
    variable before
    variable after
    variable later
    variable stop
    variable steps
    variable heavy_steps
    variable por_end
    variable por_fall
    variable small
    variable settle_stop
    variable settle_steps
    variable band
    variable agreement
    variable compared
    set all [dict get $report results]
    if {![dict exists $results $compared]} {
        sizing::fail "the start-up section compares the settling time at $compared, and sweep startup has no run there"
    }
    foreach sweep {servo mim} {
        if {![dict exists $all $sweep]} {
            sizing::fail "the start-up section needs sweep $sweep"
        }
    }
    set loops [dict create]
    dict for {corner figures} $results {
        foreach sweep {servo mim} {
            if {![dict exists $all $sweep $corner]} {
                sizing::fail "the start-up section needs sweep $sweep at $corner"
            }
        }
        set servo [dict get $all servo $corner]
        set ci [dict get $all mim $corner ci]
        set zero [dict get $figures reference zero]
        set gains [dict get $figures gains]
        dict set figures normal [loop $servo [dict get $servo rest] $ci $zero]
        dict set figures boosted [loop $gains [dict get $figures rest] $ci $zero]
        dict set figures ci $ci
        dict set figures fast_ratio [expr {[dict get $gains gm_f] / [dict get $servo gm_f]}]
        dict set figures integrator_ratio [expr {[dict get $gains gm_i] / [dict get $servo gm_i]}]
        dict set figures slowest [slowest [dict get $figures boosted roots]]
        dict set figures hand [settling_hand [dict get $figures boosted roots] $band]
        dict set results $corner $figures
        dict set loops $corner $servo
    }

    set lines {}
    lappend lines "## Start-up and the large-signal path (sweeps startup, servo and mim)" ""
    lappend lines [format "Sweep startup runs a copy of the netlist with 0 V probes on the large-signal device Xlarge at IN and on the integrator's start-up tail (the drain of Xintegrator_switch). A %.0f pC charge with %.0f ps edges (tran %s %.0fn 0 %s) gives the current out of IN through Xlarge at the CSA's lowest point. To carry the charge off within %.1f us it must be at least %.0f pC / %.1f us = %.2f uA." \
        [expr {$heavy * 1e12}] [expr {$sizing::startup::edge * 1e12}] [lindex $heavy_steps 0] [expr {$sizing::startup::heavy_stop * 1e9}] [lindex $heavy_steps 1] \
        [expr {$carried * 1e6}] [expr {$heavy * 1e12}] [expr {$carried * 1e6}] [expr {$heavy / $carried * 1e6}]]
    lappend lines ""
    lappend lines "| Corner | Lowest CSA (V) | At (ns) | Xlarge current (uA) | Needed (uA) | Current/needed |"
    lappend lines "|---|---|---|---|---|---|"
    dict for {corner figures} $results {
        set large [dict get $figures heavy]
        lappend lines [format "| %s | %.3f | %.1f | %.2f | %.2f | %.2f |" $corner [dict get $large lowest] [expr {[dict get $large at] * 1e9}] \
            [expr {[dict get $large current] * 1e6}] [expr {[dict get $large needed] * 1e6}] [expr {[dict get $large current] / [dict get $large needed]}]]
    }
    lappend lines ""
    lassign [sizing::extreme $results {heavy current} least] least least_corner
    lappend lines [format "The large-signal path carries least at %s, %.2f uA." $least_corner [expr {$least * 1e6}]]
    lappend lines ""

    lappend lines "The start-up gains are measured as sweep servo measures its gains, with the same drives and probes and the start-up pair of the fast path among the fast path's probes, while sources in the copy hold the window and idle at VDD with POR and RST low, so that fast is high, the wells are tied to VNW and both start-up pairs run. The start-up gm_f is the fast path's current into IN over its CSA input less vbl, and the start-up gm_i is the current driven into vc over CSA - target (target is on vbl once idle is high), so each includes the normal pair beside the start-up one. The normal gm_f and gm_i are sweep servo's. The start-up C_rest is one over the 45 fC sensitivity in the same held state. With the start-up gains T is some tens of nanoseconds, so the fast path takes back part of the step before the CSA reaches its lowest point, and this C_rest reads high by that share."
    lappend lines ""
    lappend lines "| Corner | gm_f (nS) | Start-up gm_f (uS) | Ratio | gm_i (nS) | Start-up gm_i (uS) | Ratio | Start-up gm_s (uS) | Start-up C_rest (pF) |"
    lappend lines "|---|---|---|---|---|---|---|---|---|"
    dict for {corner figures} $results {
        set servo [dict get $loops $corner]
        set gains [dict get $figures gains]
        lappend lines [format "| %s | %.1f | %.2f | %.1f | %.1f | %.2f | %.0f | %.2f | %.3f |" $corner \
            [expr {[dict get $servo gm_f] * 1e9}] [expr {[dict get $gains gm_f] * 1e6}] [dict get $figures fast_ratio] \
            [expr {[dict get $servo gm_i] * 1e9}] [expr {[dict get $gains gm_i] * 1e6}] [dict get $figures integrator_ratio] \
            [expr {[dict get $gains gm_s] * 1e6}] [expr {[dict get $figures rest] * 1e12}]]
    }
    lappend lines ""
    lassign [sizing::extreme $results fast_ratio least] fast fast_corner
    lassign [sizing::extreme $results integrator_ratio least] integrator integrator_corner
    lappend lines [format "The fast path's start-up ratio is least at %s (%.1f) and the integrator's at %s (%.0f)." \
        $fast_corner $fast $integrator_corner $integrator]
    lappend lines ""

    lappend lines "The integrator's current flows into C_i through R_z (the rppd string Xzero), so vc moves by that current times R_z as well as by its integral, and the loop's characteristic equation is s^2 + s (1/T + 1/T_z) + 1/(T tau_i) = 0, with T = C_rest/gm_f, tau_i = C_i gm_f/(gm_s gm_i) and T_z = C_rest/(gm_s gm_i R_z). R_z is [format %g $sizing::startup::probe] V over the operating-point current of a lone copy of Xzero's cell, and C_i is sweep mim's. The normal row takes sweep servo's gains and C_rest, and the start-up row the held copy's. Real roots are given as their two time constants, and complex ones as the envelope's time constant and the ringing's period."
    lappend lines ""
    lappend lines "| Corner | R_z (kohm) | Gains | T (us) | tau_i (us) | T_z (us) | Roots |"
    lappend lines "|---|---|---|---|---|---|---|"
    dict for {corner figures} $results {
        foreach state {normal boosted} label {normal start-up} {
            set loop [dict get $figures $state]
            lappend lines [format "| %s | %.2f | %s | %.4g | %.4g | %.4g | %s |" $corner [expr {[dict get $figures reference zero] / 1e3}] $label \
                [expr {[dict get $loop T] * 1e6}] [expr {[dict get $loop tau] * 1e6}] [expr {[dict get $loop Tz] * 1e6}] [roots_cell [dict get $loop roots]]]
        }
    }
    lappend lines ""
    lassign [sizing::extreme $results slowest greatest] slow slow_corner
    lappend lines [format "With the start-up gains the slowest root is at %s, %.3g us." $slow_corner [expr {$slow * 1e6}]]
    lappend lines ""

    set percent [format %g [expr {$band * 100}]]
    lappend lines [format "We check the start-up row against a simulation of the same held state. A %.0f fC charge (1 ns, tran %s %.0fu 0 %s) is injected at %.0f ns, and the settling time runs from there to the CSA's last exit from a band of %s%% of its peak excursion around its final value, the level at %.0f us. By hand, the loop answers a charge step with an error e(0) that falls at first as e'(0) = -(1/T + 1/T_z) e(0), because R_z passes the integrator's current at once. For real roots the response is then (p2 exp(-p2 t) - p1 exp(-p1 t)) e(0)/(p2 - p1), with p1 and p2 the roots' rates, and the settling time is when it last leaves %s%% of e(0), either on its fall or after its one undershoot. For complex roots it is when the envelope falls to %s%% of e(0). The measured time over the hand one must lie between %g and %g at %s." \
        [expr {$small * 1e15}] [lindex $settle_steps 0] [expr {$settle_stop * 1e6}] [lindex $settle_steps 1] [expr {$sizing::circuit::start * 1e9}] \
        $percent [expr {$settle_stop * 1e6}] $percent $percent {*}$agreement $compared]
    lappend lines ""
    lappend lines "| Corner | Start-up roots | Peak excursion (mV) | Measured (ns) | By hand (ns) | Measured/hand |"
    lappend lines "|---|---|---|---|---|---|"
    dict for {corner figures} $results {
        set settle [dict get $figures settle]
        lappend lines [format "| %s | %s | %.2f | %.1f | %.1f | %.2f |" $corner [roots_cell [dict get $figures boosted roots]] \
            [expr {[dict get $settle peak] * 1e3}] [expr {[dict get $settle time] * 1e9}] [expr {[dict get $figures hand] * 1e9}] \
            [expr {[dict get $settle time] / [dict get $figures hand]}]]
    }
    lappend lines ""
    set settle [dict get $results $compared settle]
    set hand [dict get $results $compared hand]
    set ratio [agreement [dict get $settle time] $hand]
    lappend lines [format "At %s the CSA settles in %.1f ns against %.1f ns by hand, a ratio of %.2f." \
        $compared [expr {[dict get $settle time] * 1e9}] [expr {$hand * 1e9}] $ratio]
    lappend lines ""

    set released [expr {$por_end + $por_fall / 2}]
    lappend lines [format "The start-up transient (tran %s %.1fu 0 %s) begins with POR high, its operating point taken with vc, the capacitor's node vci and both wells held at VSS by sinks in the copy that release at t = 0, as the start-up bench does, and POR falls from %.0f ns to %.0f ns. Times are counted from POR's fall through VDD/2. The window ends when fast falls through VDD/2, and the integrator's start-up tail is over when its probed current falls under %g%% of its value at %.0f ns, in the reset." \
        [lindex $steps 0] [expr {$stop * 1e6}] [lindex $steps 1] [expr {$por_end * 1e9}] [expr {($por_end + $por_fall) * 1e9}] [expr {$fade * 100}] [expr {$por_end * 1e9}]]
    lappend lines ""
    lappend lines "| Corner | Start-up tail in the reset (uA) | fast falls (us) | Start-up tail under [format %g [expr {$fade * 100}]]% (us) |"
    lappend lines "|---|---|---|---|"
    dict for {corner figures} $results {
        set window [dict get $figures window]
        lappend lines [format "| %s | %.2f | %.3f | %.3f |" $corner [expr {[dict get $window during] * 1e6}] \
            [expr {[dict get $window fast] * 1e6}] [expr {[dict get $window faded] * 1e6}]]
    }
    lappend lines ""
    lassign [sizing::extreme $results {window fast} least] short short_corner
    lappend lines [format "The window is shortest at %s, %.3f us." $short_corner [expr {$short * 1e6}]]
    lappend lines ""

    lappend lines "The same transient shows the loop started from VSS. The reference is the operating point of the channel with POR and RST low from the charge bench's nodesets, and each figure is the node less its reference in mV."
    lappend lines ""
    lappend lines "| Corner | Node | [join [lmap sample $samples {format "%g us" [expr {$sample * 1e6}]}] { | }] |"
    lappend lines "|---|---|[string repeat ---| [llength $samples]]"
    dict for {corner figures} $results {
        set loop [dict get $figures window loop]
        foreach index {0 1} node {"CSA" "vc"} {
            lappend lines "| $corner | $node | [join [lmap pair $loop {format %.1f [expr {[lindex $pair $index] * 1e3}]}] { | }] |"
        }
        dict set results $corner last [expr {[lindex $loop end 0]}]
    }
    lappend lines ""
    lassign [largest $results last] off off_corner
    lappend lines [format "The CSA is furthest from its reference at %g us at %s, %.1f mV." [expr {[lindex $samples end] * 1e6}] $off_corner [expr {$off * 1e3}]]
    lappend lines ""

    lappend lines [format "The charge injected at the end of the window is the CSA's change from %.0f ns before the fall of fast to %.0f ns after it, less its change over the same times %.0f us later, so that a slow drift is not counted." \
        [expr {$before * 1e9}] [expr {$after * 1e9}] [expr {$later * 1e6}]]
    lappend lines ""
    lappend lines "| Corner | Across the fall (mV) | [format %g [expr {$later * 1e6}]] us later (mV) | Injected (mV) |"
    lappend lines "|---|---|---|---|"
    dict for {corner figures} $results {
        set window [dict get $figures window]
        lappend lines [format "| %s | %.2f | %.2f | %.2f |" $corner [expr {[dict get $window across] * 1e3}] \
            [expr {[dict get $window drift] * 1e3}] [expr {[dict get $window injected] * 1e3}]]
    }
    lappend lines ""
    lassign [largest $results {window injected}] injected injected_corner
    lappend lines [format "The injected charge is largest at %s, %.2f mV in size." $injected_corner [expr {$injected * 1e3}]]
    lappend lines ""
    return $lines
}
