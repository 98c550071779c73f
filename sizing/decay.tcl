# Sweep decay: the servo's decay of a 45 fC step at tt, fitted with the loop's two roots

source [file join $sizing::root sizing circuit.tcl]

namespace eval sizing::decay {
    variable corners tt
    variable charge 45e-15
    variable stop 10.01e-6
    variable steps {1n 10n}
    # the fit starts this long after the lowest point, when the rise has settled
    variable settle 50e-9
    variable samples 400
}

proc sizing::decay::netlists {context} {
    return [dict create frontend.spice [join [sizing::circuit::lines] \n]]
}

proc sizing::decay::deck {context} {
    variable charge
    variable stop
    variable steps
    set control [list {*}[sizing::circuit::transient $charge decay.txt $stop $steps] {*}[sizing::circuit::law]]
    return [sizing::circuit::deck "PAMPA sizing: the servo's decay of a 45 fC step" \
        [list [file join [dict get $context folder] frontend.spice]] [sizing::circuit::drive] $control]
}

# The loop's response to a unit error at t = 0 with no integrated error yet: e(0) = 1 and
# e'(0) = -1/T, for e'' + e'/T + e/(T tau) = 0
proc sizing::decay::shape {T tau t} {
    set discriminant [expr {1.0 / ($T * $T) - 4.0 / ($T * $tau)}]
    if {$discriminant > 0} {
        set root [expr {sqrt($discriminant)}]
        set slow [expr {(-1.0 / $T + $root) / 2}]
        set fast [expr {(-1.0 / $T - $root) / 2}]
        return [expr {($fast * exp($fast * $t) - $slow * exp($slow * $t)) / ($fast - $slow)}]
    }
    set alpha [expr {-0.5 / $T}]
    if {$discriminant == 0} {
        return [expr {exp($alpha * $t) * (1 - $t / (2 * $T))}]
    }
    set beta [expr {sqrt(-$discriminant) / 2}]
    return [expr {exp($alpha * $t) * (cos($beta * $t) - sin($beta * $t) * 0.5 / ($T * $beta))}]
}

# The roots as {kind first second}: two real time constants with their amplitudes, slow one first,
# or the envelope's time constant and the ringing's period
proc sizing::decay::roots {T tau} {
    set discriminant [expr {1.0 / ($T * $T) - 4.0 / ($T * $tau)}]
    if {$discriminant > 0} {
        set root [expr {sqrt($discriminant)}]
        set slow [expr {(-1.0 / $T + $root) / 2}]
        set fast [expr {(-1.0 / $T - $root) / 2}]
        return [list real [list [expr {-1 / $slow}] [expr {-$slow / ($fast - $slow)}]] \
            [list [expr {-1 / $fast}] [expr {$fast / ($fast - $slow)}]]]
    }
    return [list complex [expr {2 * $T}] [expr {4 * acos(-1) / sqrt(-$discriminant)}]]
}

# Sum of squares and the best amplitude of the samples against the shape
proc sizing::decay::misfit {times errors origin T tau} {
    set hh 0.0
    set he 0.0
    set shapes {}
    foreach t $times error $errors {
        set h [shape $T $tau [expr {$t - $origin}]]
        lappend shapes $h
        set hh [expr {$hh + $h * $h}]
        set he [expr {$he + $h * $error}]
    }
    set amplitude [expr {$he / $hh}]
    set sum 0.0
    foreach h $shapes error $errors {
        set sum [expr {$sum + ($error - $amplitude * $h) ** 2}]
    }
    return [list $sum $amplitude]
}

# Nelder-Mead on log T and log tau
proc sizing::decay::fit {times errors origin} {
    set span [expr {[lindex $times end] - [lindex $times 0]}]
    set best {}
    foreach T [lmap share {0.1 0.3 1 3} {expr {$share * $span}}] {
        foreach ratio {0.5 2 5 20 100} {
            set cost [lindex [misfit $times $errors $origin $T [expr {$ratio * $T}]] 0]
            if {$best eq "" || $cost < [lindex $best 0]} {
                set best [list $cost [expr {log($T)}] [expr {log($ratio * $T)}]]
            }
        }
    }
    lassign $best cost x y
    set simplex [list [list $x $y] [list [expr {$x + 0.2}] $y] [list $x [expr {$y + 0.2}]]]
    set costs [lmap point $simplex {lindex [misfit $times $errors $origin {*}[lmap v $point {expr {exp($v)}}]] 0}]
    for {set iteration 0} {$iteration < 400} {incr iteration} {
        set order [lsort -real -indices $costs]
        set simplex [lmap index $order {lindex $simplex $index}]
        set costs [lmap index $order {lindex $costs $index}]
        if {abs([lindex $costs end] - [lindex $costs 0]) <= 1e-10 * [lindex $costs 0] + 1e-30} break
        lassign [lindex $simplex 0] x0 y0
        lassign [lindex $simplex 1] x1 y1
        lassign [lindex $simplex 2] x2 y2
        set cx [expr {($x0 + $x1) / 2}]
        set cy [expr {($y0 + $y1) / 2}]
        set trial {}
        foreach factor {1.0 2.0 0.5 -0.5} {
            set point [list [expr {$cx + $factor * ($cx - $x2)}] [expr {$cy + $factor * ($cy - $y2)}]]
            set cost [lindex [misfit $times $errors $origin {*}[lmap v $point {expr {exp($v)}}]] 0]
            lappend trial [list $factor $point $cost]
        }
        lassign [lindex $trial 0] - reflected reflected_cost
        lassign [lindex $trial 1] - expanded expanded_cost
        if {$reflected_cost < [lindex $costs 0] && $expanded_cost < $reflected_cost} {
            lset simplex 2 $expanded
            lset costs 2 $expanded_cost
        } elseif {$reflected_cost < [lindex $costs 1]} {
            lset simplex 2 $reflected
            lset costs 2 $reflected_cost
        } else {
            lassign [lindex $trial [expr {$reflected_cost < [lindex $costs 2] ? 2 : 3}]] - contracted contracted_cost
            if {$contracted_cost < min($reflected_cost, [lindex $costs 2])} {
                lset simplex 2 $contracted
                lset costs 2 $contracted_cost
            } else {
                foreach index {1 2} {
                    set point [lmap a [lindex $simplex 0] b [lindex $simplex $index] {expr {($a + $b) / 2}}]
                    lset simplex $index $point
                    lset costs $index [lindex [misfit $times $errors $origin {*}[lmap v $point {expr {exp($v)}}]] 0]
                }
            }
        }
    }
    set index [lindex [lsort -real -indices $costs] 0]
    lassign [lmap v [lindex $simplex $index] {expr {exp($v)}}] T tau
    lassign [misfit $times $errors $origin $T $tau] cost amplitude
    return [dict create T $T tau $tau amplitude $amplitude rms [expr {sqrt($cost / [llength $times])}]]
}

# The error against the baseline on a uniform grid from SETTLE after the lowest point to the end
proc sizing::decay::samples {path} {
    variable settle
    variable samples
    set rows [sizing::table $path {time csa} 3]
    set times [sizing::column $rows {time csa} time]
    set levels [sizing::column $rows {time csa} csa]
    if {[lindex $times 0] != 0 || ![sizing::rising $times]} {
        sizing::fail "$path: time does not rise from 0"
    }
    set baseline [lindex $levels 0]
    set lowest [lsearch -exact -real $levels [tcl::mathfunc::min {*}$levels]]
    set first [expr {[lindex $times $lowest] + $settle}]
    set last [lindex $times end]
    if {$last - $first < 10 * $settle} {
        sizing::fail "$path: the transient ends [format %.3g [expr {($last - [lindex $times $lowest]) * 1e9}]] ns after the lowest point"
    }
    set grid {}
    set errors {}
    for {set index 0} {$index < $samples} {incr index} {
        set t [expr {$first + ($last - $first) * $index / ($samples - 1)}]
        lappend grid $t
        lappend errors [expr {[sizing::interpolate $times $levels $t] - $baseline}]
    }
    return [list $grid $errors [expr {$baseline - [lindex $levels $lowest]}]]
}

proc sizing::decay::read {folder context} {
    variable charge
    lassign [samples [file join $folder decay.txt]] times errors step
    set origin [expr {$sizing::circuit::start + ($sizing::circuit::flat + $sizing::circuit::edge) / 2}]
    set figures [fit $times $errors $origin]
    dict set figures step $step
    dict set figures roots [roots [dict get $figures T] [dict get $figures tau]]
    dict set figures span [expr {[lindex $times end] - [lindex $times 0]}]
    return $figures
}

proc sizing::decay::describe {roots} {
    lassign $roots kind first second
    if {$kind eq "complex"} {
        return [format "complex, with an envelope of %.2f us and a period of %.1f us" [expr {$first * 1e6}] [expr {$second * 1e6}]]
    }
    lassign $first slow slow_amplitude
    lassign $second fast fast_amplitude
    return [format "real, a fast root of %.2f us with amplitude %.3f and a slow root of %.2f us with amplitude %.3f of the step" \
        [expr {$fast * 1e6}] $fast_amplitude [expr {$slow * 1e6}] $slow_amplitude]
}

proc sizing::decay::section {results contexts report} {
    set all [dict get $report results]
    variable settle
    variable stop
    if {![dict exists $results tt]} {
        sizing::fail "the decay section needs sweep decay at tt"
    }
    set figures [dict get $results tt]
    set lines {}
    lappend lines "### Decay of a 45 fC step at tt (sweep decay)" ""
    lappend lines [format "A 45 fC charge at tt is followed for %.0f us. From %.0f ns after the lowest point to the end, the CSA's distance from its baseline is fitted, by least squares on %d evenly spaced samples, with the loop's response to a step with no integrated error, e(t) = A h(t), h(0) = 1, h'(0) = -1/T, h'' + h'/T + h/(T tau_i) = 0, with t from the middle of the charge pulse. A is solved for at each point, and T and tau_i are searched by Nelder-Mead on their logarithms. With tau_i above 4 T the roots are real. The fast root, near 1/T, carries more than the whole step and the slow root the dip below the baseline, so the fast root dominates the decay. The fit gives both roots, so the dominant one is read from it rather than fitted alone." \
        [expr {$stop * 1e6}] [expr {$settle * 1e9}] $sizing::decay::samples]
    lappend lines ""
    set fitted_T [dict get $figures T]
    set fitted_tau [dict get $figures tau]
    lappend lines "| Figure | Fit (sweep decay) | Sweeps servo and mim |"
    lappend lines "|---|---|---|"
    if {[dict exists $all servo tt] && [dict exists $all mim tt]} {
        set servo [dict get $all servo tt]
        set servo [dict merge $servo [sizing::servo::loop $servo [dict get $all mim tt ci] [dict get $servo sensitivity]]]
        set servo_T [format %.2f [expr {[dict get $servo T] * 1e6}]]
        set servo_tau [format %.1f [expr {[dict get $servo tau] * 1e6}]]
        set servo_roots [describe [roots [dict get $servo T] [dict get $servo tau]]]
    } else {
        sizing::fail "the decay section needs sweeps servo and mim at tt"
    }
    lappend lines [format "| T (us) | %.2f | %s |" [expr {$fitted_T * 1e6}] $servo_T]
    lappend lines [format "| tau_i (us) | %.1f | %s |" [expr {$fitted_tau * 1e6}] $servo_tau]
    lappend lines "| Roots | [describe [dict get $figures roots]] | $servo_roots |"
    lappend lines ""
    lappend lines [format "The step was %.1f mV, the fit's amplitude %.1f mV and its rms residual %.3f mV. The fitted T is %.3f of the servo sweep's T at tt." \
        [expr {[dict get $figures step] * 1e3}] [expr {-[dict get $figures amplitude] * 1e3}] [expr {[dict get $figures rms] * 1e3}] \
        [expr {$fitted_T / [dict get $servo T]}]]
    lappend lines ""
    return $lines
}
