# Sweep startup: the large-signal path, the start-up gains, the window and the loop started from VSS

source [file join $sizing::root sizing circuit.tcl]
sizing::load servo

namespace eval sizing::startup {
    variable large xlarge
    variable switch xstartup_switch
    variable tail startup_tail
    variable output vc
    variable zero xzero
    # a 16 pC charge must not be carried off faster than a decay of this time constant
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
    # charge injection: from just before the fall of hand to after it, less the same 1 us later
    variable before 10e-9
    variable after 200e-9
    variable later 1e-6
    variable probe 0.1
    # settling of a small charge in the held state, against the held loop by hand. The largest
    # step is 1 ns, because at 10 ns the integration error on the CSA node is as large as the 5%
    # band, and at ff_hot and ss_cold it moved the last exit by one ring of the loop.
    variable small 10e-15
    variable settle_stop 3e-6
    variable settle_steps {1n 1n}
    # the CSA as the servo sees it, by an AC sweep of a current into IN in the held state
    variable plant_sweep {20 100e3 100e6}
    variable plant_names {frequency error_re error_im into_re into_im}
    variable band 0.05
    variable agreement {0.67 1.5}
    variable compared tt
    variable reference_names {csa_reference vc_reference zero}
    variable heavy_names {time csa large}
    variable window_names {time csa vc hand window tail por}
    variable sources {offset iservo_offset into_in iin_step into_output iservo_output}
}

# csa as sweep servo copies it, with probes on the large-signal path and on the integrator's
# start-up tail, sources that hold the window and idle at VDD, and sinks that start the
# integrator's capacitor and the wells at VSS. Both are off until the deck alters their enables.
proc sizing::startup::copy {lines} {
    variable large
    variable switch
    variable tail
    variable output
    foreach node [list window idle hand $tail vci well_mid well_low target] {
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

# Sweep servo's AC drives, but the fast path's input follows the CSA through 1 S, and the offset is a
# current into it. A 0 V source there carries only the gates' charging current, which stays above
# abstol, so the 16 pC transient at ff_hot crawled on 0.1 ps steps.
proc sizing::startup::drives {} {
    return [list "* AC drives: the fast path's input against CSA, a current into IN and one into the integrator's output" \
        "Gservo_follow 0 xdut.xcsa.servo_gate csa xdut.xcsa.servo_gate 1" "Iservo_offset 0 xdut.xcsa.servo_gate DC 0 AC 0" \
        "Iin_step 0 in DC 0 AC 0" "Iservo_output 0 xdut.xcsa.vc DC 0 AC 0"]
}

# An AC sweep of a current into IN, with the current into IN from it and the servo's paths, and
# the CSA less target, into FILE
proc sizing::startup::plant_control {file} {
    variable plant_sweep
    set probes [lmap name [concat $sizing::servo::fast $sizing::servo::slow] {string cat "i(v.xdut.xcsa.vprobe_" $name ")"}]
    lassign $plant_sweep points low high
    return [list "alter @iin_step\[acmag\] = 1" "ac dec $points [format %g $low] [format %g $high]" \
        "let into = 1 - ([join $probes { + }])" "let error = v(csa) - v(xdut.xcsa.target)" \
        "let error_re = real(error)" "let error_im = imag(error)" "let into_re = real(into)" "let into_im = imag(into)" \
        "wrdata $file error_re error_im into_re into_im" "destroy all" "alter @iin_step\[acmag\] = 0"]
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
    variable sources
    set vdd [dict get $context settings vdd]
    set cell [dict get [sizing::circuit::instance [sizing::circuit::lines] csa $zero] cell]
    set elements {}
    foreach line [sizing::circuit::drive] {
        if {$line eq "Vpor por 0 0"} {
            set line "Vpor por 0 PWL(0 0 [format %g $por_end] 0 [format %g [expr {$por_end + $por_fall}]] 0)"
        }
        lappend elements $line
    }
    lappend elements "" {*}[drives] "" "* R_z alone" "Xzero_alone zero_top 0 0 $cell" \
        "Vzero_alone zero_top 0 DC [format %g $probe]" "" $options

    # reference: POR and RST low, from the nodesets
    set control [list "op" "let csa_reference = v(csa)" "let vc_reference = v(xdut.xcsa.$output)" \
        "let zero = [format %g $probe] / -i(vzero_alone)" {*}[sizing::circuit::echo_row reference.txt $reference_names] "destroy all"]

    # start-up gains and C_rest with the window and idle held
    lappend control "alter @v.xdut.xcsa.vhold_enable\[dc\] = 1" {*}[sizing::servo::ac_control startup_ac.txt target $sources] \
        {*}[plant_control startup_plant.txt] {*}[sizing::circuit::transient $charge startup_45.txt] "destroy all" \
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
        "let csa = v(csa)" "let vc = v(xdut.xcsa.$output)" "let hand = v(xdut.xcsa.hand)" "let window = v(xdut.xcsa.window)" \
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

# The large-signal path's current at the CSA's lowest point, against the ceiling of the charge
# over the time
proc sizing::startup::heavy {waves} {
    variable heavy
    variable carried
    set levels [dict get $waves csa]
    set lowest [tcl::mathfunc::min {*}$levels]
    set index [lsearch -exact -real $levels $lowest]
    set current [lindex [dict get $waves large] $index]
    set ceiling [expr {$heavy / $carried}]
    return [dict create lowest $lowest at [lindex [dict get $waves time] $index] current $current \
        ceiling $ceiling met [expr {$current <= $ceiling}]]
}

# Times from POR's fall to hand's fall and to the start-up tail's fade, samples of the loop
# against its reference, and the charge injected at the fall of hand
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
    set after_hand {}
    set after_tail {}
    foreach t $times hand [dict get $waves hand] tail [dict get $waves tail] {
        if {$t >= $released} {
            lappend after_times $t
            lappend after_hand $hand
            lappend after_tail $tail
        }
    }
    if {[lindex $after_hand 0] < $half} {
        sizing::fail "hand is low when POR falls"
    }
    set hand [sizing::crossing $after_times $after_hand $half]
    if {$hand eq ""} {
        sizing::fail "hand does not fall through VDD/2 by [format %.4g [expr {[lindex $times end] * 1e6}]] us"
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
        set from [expr {$hand + $offset - $before}]
        set to [expr {$hand + $offset + $after}]
        lappend changes [expr {[sizing::interpolate $times [dict get $waves csa] $to] - [sizing::interpolate $times [dict get $waves csa] $from]}]
    }
    lassign $changes across drift
    return [dict create hand [expr {$hand - $released}] faded [expr {$faded - $released}] during $during loop $loop \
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

# Complex numbers as {re im}
proc sizing::startup::times {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc sizing::startup::over {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc sizing::startup::size {a} {
    lassign $a re im
    return [expr {hypot($re, $im)}]
}

# A polynomial with real coefficients, highest power first, at the complex Z
proc sizing::startup::evaluate {coefficients z} {
    set value {0.0 0.0}
    foreach coefficient $coefficients {
        lassign [times $value $z] re im
        set value [list [expr {$re + $coefficient}] $im]
    }
    return $value
}

proc sizing::startup::derivative {coefficients} {
    set power [llength $coefficients]
    set result {}
    foreach coefficient [lrange $coefficients 0 end-1] {
        incr power -1
        lappend result [expr {$power * $coefficient}]
    }
    return $result
}

# Roots of s^2 + p s + q as {re im} pairs, for real roots the larger in size first
proc sizing::startup::quadratic {p q} {
    set discriminant [expr {$p * $p - 4 * $q}]
    if {$discriminant < 0} {
        set imaginary [expr {sqrt(-$discriminant) / 2}]
        return [list [list [expr {-$p / 2}] $imaginary] [list [expr {-$p / 2}] [expr {-$imaginary}]]]
    }
    set first [expr {-($p + ($p >= 0 ? 1 : -1) * sqrt($discriminant)) / 2}]
    set second [expr {$first == 0 ? 0.0 : $q / $first}]
    return [list [list $first 0.0] [list $second 0.0]]
}

# Roots of a quadratic or cubic, highest power first, as {re im} pairs. Every coefficient must be
# above zero and every root in the left half-plane.
proc sizing::startup::poles {coefficients} {
    if {[llength $coefficients] ni {3 4}} {
        sizing::fail "the polynomial '$coefficients' is not of degree 2 or 3"
    }
    foreach value $coefficients {
        if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
            sizing::fail "the polynomial '$coefficients' has a coefficient that is not above zero"
        }
    }
    set scaled [lmap value [lrange $coefficients 1 end] {expr {$value / [lindex $coefficients 0]}}]
    if {[llength $scaled] == 2} {
        set roots [quadratic {*}$scaled]
    } else {
        # the real root by bisection between Fujiwara's bound and 0, then the quadratic left over
        lassign $scaled a b c
        set low [expr {-2 * max($a, sqrt($b), pow($c / 2, 1.0 / 3))}]
        set high 0.0
        for {set step 0} {$step < 400 && $high - $low > 1e-15 * abs($low)} {incr step} {
            set middle [expr {($low + $high) / 2}]
            if {(($middle + $a) * $middle + $b) * $middle + $c > 0} {
                set high $middle
            } else {
                set low $middle
            }
        }
        set real [expr {($low + $high) / 2}]
        set p [expr {$a + $real}]
        set roots [concat [list [list $real 0.0]] [quadratic $p [expr {$b + $real * $p}]]]
    }
    foreach root $roots {
        if {!([lindex $root 0] < 0)} {
            sizing::fail [format "the polynomial '%s' has a root at %.4g %+.4g j, not in the left half-plane" \
                $coefficients {*}$root]
        }
    }
    return $roots
}

# Residues of NUMERATOR over DENOMINATOR at its ROOTS, which must be simple
proc sizing::startup::residues {numerator denominator roots} {
    for {set index 0} {$index < [llength $roots] - 1} {incr index} {
        set first [lindex $roots $index]
        foreach second [lrange $roots $index+1 end] {
            set apart [size [list [expr {[lindex $first 0] - [lindex $second 0]}] [expr {[lindex $first 1] - [lindex $second 1]}]]]
            if {$apart <= 1e-6 * max([size $first], [size $second])} {
                sizing::fail [format "the roots %.4g %+.4g j and %.4g %+.4g j coincide, which the hand settling does not take" \
                    {*}$first {*}$second]
            }
        }
    }
    set slope [derivative $denominator]
    return [lmap root $roots {over [evaluate $numerator $root] [evaluate $slope $root]}]
}

# The response at time T, the real part of the sum of each residue times exp(root T)
proc sizing::startup::response {roots residues t} {
    set sum 0.0
    foreach root $roots residue $residues {
        lassign $root re im
        lassign $residue a b
        set sum [expr {$sum + exp($re * $t) * ($a * cos($im * $t) - $b * sin($im * $t))}]
    }
    return $sum
}

# By hand, the loop's response to a unit charge at t = 0, NUMERATOR over DENOMINATOR in s, its
# peak and the time at which it last leaves a band of BAND times that peak. The response is
# sampled at a twentieth of its fastest root until the roots' envelope lies under the band, the
# peak is refined by golden section and the last exit found by bisection.
proc sizing::startup::settling_hand {numerator denominator band} {
    if {![string is double -strict $band] || !($band > 0 && $band < 1)} {
        sizing::fail "a band of '$band' of the peak"
    }
    set roots [poles $denominator]
    set residues [residues $numerator $denominator $roots]
    set fastest 0.0
    foreach root $roots {
        set fastest [expr {max($fastest, [size $root])}]
    }
    set step [expr {1 / (20 * $fastest)}]
    set levels {}
    set peak 0.0
    set top 0
    for {set index 0} {1} {incr index} {
        set t [expr {$index * $step}]
        set level [expr {abs([response $roots $residues $t])}]
        lappend levels $level
        if {$level > $peak} {
            set peak $level
            set top $index
        }
        set envelope 0.0
        foreach root $roots residue $residues {
            set envelope [expr {$envelope + [size $residue] * exp([lindex $root 0] * $t)}]
        }
        if {$peak > 0 && $envelope < $band * $peak} break
        if {$index >= 1000000} {
            sizing::fail "the response to '$denominator' does not fall into its band within a million samples"
        }
    }

    set low [expr {max(0.0, ($top - 1) * $step)}]
    set high [expr {($top + 1) * $step}]
    set golden [expr {(sqrt(5) - 1) / 2}]
    for {set step_index 0} {$step_index < 80} {incr step_index} {
        set left [expr {$high - $golden * ($high - $low)}]
        set right [expr {$low + $golden * ($high - $low)}]
        if {abs([response $roots $residues $left]) >= abs([response $roots $residues $right])} {
            set high $right
        } else {
            set low $left
        }
    }
    set peak [expr {max($peak, abs([response $roots $residues [expr {($low + $high) / 2}]]))}]

    set limit [expr {$band * $peak}]
    for {set index [expr {[llength $levels] - 1}]} {$index >= 0} {incr index -1} {
        if {[lindex $levels $index] > $limit} break
    }
    set low [expr {$index * $step}]
    set high [expr {($index + 1) * $step}]
    for {set step_index 0} {$step_index < 80} {incr step_index} {
        set middle [expr {($low + $high) / 2}]
        if {abs([response $roots $residues $middle]) > $limit} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [dict create time [expr {($low + $high) / 2}] peak $peak roots $roots]
}

# The held loop's response to a charge, as numerator and denominator in s. The CSA between IN and
# its output is C_f (1 + s tau_a), and vc sees g_o beside R_z in series with C_i, so that
# e(s) = -Q (g_o + s C_i (1 + g_o R_z)) / D(s) with a D(s) of third order, or of second when
# tau_a is zero.
proc sizing::startup::held {parts} {
    foreach name {gm_f gm_s gm_i g_o C_i R_z C_f tau_a} {
        if {![dict exists $parts $name]} {
            sizing::fail "the held loop has no $name"
        }
        set value [dict get $parts $name]
        set floor [expr {$name in {g_o tau_a} ? "zero or above" : "above zero"}]
        if {![string is double -strict $value] || $value == Inf || ($name in {g_o tau_a} ? $value < 0 : !($value > 0))} {
            sizing::fail "the held loop's $name is '$value', not $floor"
        }
        set $name $value
    }
    set k [expr {1 + $g_o * $R_z}]
    set denominator [list [expr {$C_f * $tau_a * $C_i * $k}] [expr {$C_f * ($C_i * $k + $tau_a * $g_o)}] \
        [expr {$C_f * $g_o + $gm_f * $C_i * $k + $gm_s * $gm_i * $R_z * $C_i}] [expr {$gm_f * $g_o + $gm_s * $gm_i}]]
    if {$tau_a == 0} {
        set denominator [lrange $denominator 1 end]
    }
    return [dict create numerator [list [expr {$C_i * $k}] $g_o] denominator $denominator]
}

# The start-up pair's own gm_i and the output conductance g_o at vc, from the AC rows that drive
# the fast path's input (no current into vc, so gm_i e flows into g_o alone) and vc (1 A shared by
# the pair and g_o)
proc sizing::startup::integrator {path} {
    variable sources
    set rows [sizing::table $path $sizing::servo::names]
    if {[llength $rows] != [dict size $sources]} {
        sizing::fail "$path has [llength $rows] drives, not [dict size $sources]"
    }
    set drives [dict keys $sources]
    foreach drive {offset into_output} {
        set row [lindex $rows [lsearch -exact $drives $drive]]
        dict set values $drive error [lindex $row [lsearch -exact $sizing::servo::names error_re]]
        dict set values $drive output [lindex $row [lsearch -exact $sizing::servo::names output_re]]
    }
    set e1 [dict get $values offset error]
    set v1 [dict get $values offset output]
    set e3 [dict get $values into_output error]
    set v3 [dict get $values into_output output]
    if {$e1 == 0 || $v3 - $v1 * $e3 / $e1 == 0} {
        sizing::fail "$path: the drives of the fast path's input and of vc do not separate the pair from g_o"
    }
    set g_o [expr {1 / ($v3 - $v1 * $e3 / $e1)}]
    set gm_i [expr {-$g_o * $v1 / $e1}]
    if {!($g_o > 0) || !($gm_i > 0)} {
        sizing::fail [format "%s: g_o of %.4g S and gm_i of %.4g S, not both above zero" $path $g_o $gm_i]
    }
    return [dict create gm_i $gm_i g_o $g_o]
}

# The CSA as the servo sees it in the held state, C_eff = -I/(j w e), from the AC sweep of a current
# into IN, with I that current and the servo's and e the CSA less target
proc sizing::startup::plant {path} {
    variable plant_names
    set rows [sizing::table $path $plant_names 2]
    set frequencies [sizing::column $rows $plant_names frequency]
    if {!([lindex $frequencies 0] > 0) || ![sizing::rising $frequencies]} {
        sizing::fail "$path: the frequencies do not rise from above zero"
    }
    set capacitances {}
    foreach row $rows {
        lassign $row frequency error_re error_im into_re into_im
        if {$error_re == 0 && $error_im == 0} {
            sizing::fail "$path: the CSA does not move at [format %g $frequency] Hz"
        }
        lassign [over [list $into_re $into_im] [list $error_re $error_im]] re im
        set omega [expr {2 * acos(-1) * $frequency}]
        lappend capacitances [list [expr {-$im / $omega}] [expr {$re / $omega}]]
    }
    return [dict create frequency $frequencies capacitance $capacitances]
}

# The servo's gain gm_f + gm_s gm_i Z at the angular frequency OMEGA, with Z = 1/(g_o + 1/(R_z +
# 1/(j w C_i)))
proc sizing::startup::servo_gain {parts omega} {
    dict with parts {}
    set branch [over {1.0 0.0} [list $R_z [expr {-1 / ($omega * $C_i)}]]]
    set z [over {1.0 0.0} [list [expr {$g_o + [lindex $branch 0]}] [lindex $branch 1]]]
    return [list [expr {$gm_f + $gm_s * $gm_i * [lindex $z 0]}] [expr {$gm_s * $gm_i * [lindex $z 1]}]]
}

# The crossover, the first frequency of the sweep at which the servo's gain falls to w |C_eff|,
# and C_f and tau_a from C_eff there, each interpolated in log f
proc sizing::startup::crossover {plant parts} {
    set frequencies [dict get $plant frequency]
    set capacitances [dict get $plant capacitance]
    set ratios {}
    foreach frequency $frequencies capacitance $capacitances {
        set omega [expr {2 * acos(-1) * $frequency}]
        lappend ratios [expr {[size [servo_gain $parts $omega]] / ($omega * [size $capacitance])}]
    }
    if {!([lindex $ratios 0] > 1)} {
        sizing::fail [format "the servo's gain is under the CSA's admittance at %.4g Hz, the start of the sweep" [lindex $frequencies 0]]
    }
    for {set index 0} {$index < [llength $ratios] - 1} {incr index} {
        if {[lindex $ratios $index+1] <= 1} break
    }
    if {$index == [llength $ratios] - 1} {
        sizing::fail [format "the servo's gain is above the CSA's admittance up to %.4g Hz, the end of the sweep" [lindex $frequencies end]]
    }
    set r0 [expr {log([lindex $ratios $index])}]
    set r1 [expr {log([lindex $ratios $index+1])}]
    set share [expr {$r0 / ($r0 - $r1)}]
    set f0 [expr {log([lindex $frequencies $index])}]
    set f1 [expr {log([lindex $frequencies $index+1])}]
    set frequency [expr {exp($f0 + $share * ($f1 - $f0))}]
    lassign [lindex $capacitances $index] c0re c0im
    lassign [lindex $capacitances $index+1] c1re c1im
    set cf [expr {$c0re + $share * ($c1re - $c0re)}]
    set lead [expr {$c0im + $share * ($c1im - $c0im)}]
    if {!($cf > 0)} {
        sizing::fail [format "C_eff is %.4g F at the crossover, %.4g Hz, not above zero" $cf $frequency]
    }
    set lag [expr {$lead / (2 * acos(-1) * $frequency * $cf)}]
    if {$lag < 0} {
        sizing::fail [format "the CSA leads at the crossover, %.4g Hz, with tau_a of %.4g s" $frequency $lag]
    }
    return [dict create frequency $frequency C_f $cf tau_a $lag]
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

# The longest time constant of ROOTS ({re im} pairs), a real root's or an envelope's
proc sizing::startup::slowest {roots} {
    set longest 0.0
    foreach root $roots {
        set longest [expr {max($longest, -1 / [lindex $root 0])}]
    }
    return $longest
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
    set figures [dict create reference $reference gains $gains rest [expr {1e-12 / [dict get $held sensitivity]}] \
        integrator [integrator [file join $folder startup_ac.txt]] plant [plant [file join $folder startup_plant.txt]]]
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

# Roots as {re im} pairs, the real ones as time constants and each complex pair as its envelope's
# time constant and its period
proc sizing::startup::held_cell {roots} {
    set real {}
    set complex {}
    foreach root [lsort -real -decreasing -index 0 $roots] {
        lassign $root re im
        if {$im == 0} {
            lappend real [format "%.3g us" [expr {-1e6 / $re}]]
        } elseif {$im > 0} {
            lappend complex [format "complex, envelope %.3g us, period %.3g us" [expr {-1e6 / $re}] [expr {2e6 * acos(-1) / $im}]]
        }
    }
    set parts {}
    if {[llength $real] > 0} {
        lappend parts "real, [join $real { and }]"
    }
    return [join [concat $parts $complex] "; "]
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
    variable plant_sweep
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
        set parts [dict create gm_f [dict get $gains gm_f] gm_s [dict get $gains gm_s] \
            gm_i [dict get $figures integrator gm_i] g_o [dict get $figures integrator g_o] C_i $ci R_z $zero]
        set plant [crossover [dict get $figures plant] $parts]
        dict set figures crossover $plant
        set model [held [dict merge $parts [dict filter $plant key C_f tau_a]]]
        set hand [settling_hand [dict get $model numerator] [dict get $model denominator] $band]
        dict set figures hand [dict get $hand time]
        dict set figures held_roots [dict get $hand roots]
        dict set figures slowest [slowest [dict get $hand roots]]
        dict set results $corner $figures
        dict set loops $corner $servo
    }

    set lines {}
    lappend lines "## Start-up and the large-signal path (sweeps startup, servo and mim)" ""
    lappend lines [format "Sweep startup runs a copy of the netlist with 0 V probes on the large-signal device Xlarge at IN and on the start-up OTA's tail (the drain of Xstartup_switch). A %.0f pC charge with %.0f ps edges (tran %s %.0fn 0 %s) gives the current out of IN through Xlarge at the CSA's lowest point. That probe takes the device's source current, so it includes what flows from IN into its well, which sits on the CSA. So that the CSA never falls back faster than a %.1f us decay of its step, the current must be at most %.0f pC / %.1f us = %.2f uA." \
        [expr {$heavy * 1e12}] [expr {$sizing::startup::edge * 1e12}] [lindex $heavy_steps 0] [expr {$sizing::startup::heavy_stop * 1e9}] [lindex $heavy_steps 1] \
        [expr {$carried * 1e6}] [expr {$heavy * 1e12}] [expr {$carried * 1e6}] [expr {$heavy / $carried * 1e6}]]
    lappend lines ""
    lappend lines "| Corner | Lowest CSA (V) | At (ns) | Xlarge current (uA) | Ceiling (uA) | Current/ceiling | Limit |"
    lappend lines "|---|---|---|---|---|---|---|"
    dict for {corner figures} $results {
        set large [dict get $figures heavy]
        lappend lines [format "| %s | %.3f | %.1f | %.2f | %.2f | %.2f | %s |" $corner [dict get $large lowest] [expr {[dict get $large at] * 1e9}] \
            [expr {[dict get $large current] * 1e6}] [expr {[dict get $large ceiling] * 1e6}] [expr {[dict get $large current] / [dict get $large ceiling]}] \
            [expr {[dict get $large met] ? "met" : "not met"}]]
    }
    lappend lines ""
    lassign [sizing::extreme $results {heavy current} greatest] most most_corner
    lappend lines [format "The large-signal path carries most at %s, %.2f uA." $most_corner [expr {$most * 1e6}]]
    lappend lines ""

    lappend lines "The start-up gains are measured as sweep servo measures its gains, with the same probes, but the fast path's input follows the CSA through a 1 S transconductance and its drive is a current into that input, while sources in the copy hold the window and idle at VDD with POR and RST low, so that hand and late are high, the wells are tied to VNW and the start-up OTA runs. The fast path has no start-up gain of its own, so its start-up gm_f differs from the normal one only by the held state. The start-up gm_i is the current driven into vc over CSA - target (target is on vbl once idle is high), and it includes the normal integrator beside the start-up OTA. The normal gm_f and gm_i are sweep servo's. The start-up C_rest is one over the 45 fC sensitivity in the same held state. With the start-up gains T is some tens of nanoseconds, so the fast path takes back part of the step before the CSA reaches its lowest point, and this C_rest reads high by that share."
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
    lassign [sizing::extreme $results integrator_ratio least] integrator integrator_corner
    lappend lines [format "The integrator's start-up ratio is least at %s (%.0f)." $integrator_corner $integrator]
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

    lassign $plant_sweep points low high
    lappend lines [format "In the held state the simulated loop rings, where the start-up row's roots are real, because the plain model leaves out two parts of the circuit. While hand is high the wells are tied to VNW, so the arrays' gate-to-well capacitance loads the CSA output instead of adding to the feedback, and the CSA's own response slows to a time constant of the order of T. We describe the CSA as the servo sees it by C_eff = -I/(j w e), with I the current into IN from a drive and the servo's paths together and e = CSA - target, from an AC sweep of a current into IN in the held state (ac dec %d %gk %gMeg). The hand model takes C_eff = C_f (1 + s tau_a), with C_f and tau_a read at the crossover, the first frequency at which the servo's gain |gm_f + gm_s gm_i Z| equals w |C_eff|. The other part is the start-up OTA's output conductance g_o at vc, so that Z = 1/(g_o + 1/(R_z + 1/(s C_i))). With the fast path's input driven and no current into vc the pair's current gm_i e flows into g_o alone, so the rows of that drive and of the drive into vc give both g_o and the pair's own gm_i. The start-up gm_i above credits the pair with the current that g_o takes. The error after a charge Q is then e(s) = -Q (g_o + s C_i k)/D(s), with k = 1 + g_o R_z and D(s) = C_f tau_a C_i k s^3 + C_f (C_i k + tau_a g_o) s^2 + (C_f g_o + gm_f C_i k + gm_s gm_i R_z C_i) s + gm_f g_o + gm_s gm_i." \
        $points [expr {$low / 1e3}] [expr {$high / 1e6}]]
    lappend lines ""
    lappend lines "| Corner | g_o (uS) | gm_i (uS) | Crossover (MHz) | C_f (pF) | tau_a (ns) | Roots of D |"
    lappend lines "|---|---|---|---|---|---|---|"
    dict for {corner figures} $results {
        set plant [dict get $figures crossover]
        lappend lines [format "| %s | %.2f | %.1f | %.2f | %.3f | %.2f | %s |" $corner [expr {[dict get $figures integrator g_o] * 1e6}] \
            [expr {[dict get $figures integrator gm_i] * 1e6}] [expr {[dict get $plant frequency] / 1e6}] [expr {[dict get $plant C_f] * 1e12}] \
            [expr {[dict get $plant tau_a] * 1e9}] [held_cell [dict get $figures held_roots]]]
    }
    lappend lines ""
    lassign [sizing::extreme $results slowest greatest] slow slow_corner
    lappend lines [format "In the held state the slowest root is at %s, %.3g us." $slow_corner [expr {$slow * 1e6}]]
    lappend lines ""

    set percent [format %g [expr {$band * 100}]]
    lappend lines [format "We check the held model against a simulation of the same held state. A %.0f fC charge (1 ns, tran %s %.0fu 0 %s) is injected at %.0f ns, and the settling time runs from there to the CSA's last exit from a band of %s%% of its peak excursion around its final value, the level at %.0f us. The largest step is kept at %s, because with 10n the integration error on the CSA node is as large as the band. By hand, e(t) is the sum over the roots of D of each residue times its exponential, and its peak and last exit from a band of %s%% of that peak are found on samples at a twentieth of the fastest root. The slow root leaves a tail of a few percent of the peak, close to the band, so where one response's tail just crosses the band and the other's does not, the two times differ by about one ring. The measured time over the hand one must lie between %g and %g at %s." \
        [expr {$small * 1e15}] [lindex $settle_steps 0] [expr {$settle_stop * 1e6}] [lindex $settle_steps 1] [expr {$sizing::circuit::start * 1e9}] \
        $percent [expr {$settle_stop * 1e6}] [lindex $settle_steps 1] $percent {*}$agreement $compared]
    lappend lines ""
    lappend lines "| Corner | Peak excursion (mV) | Measured (ns) | By hand (ns) | Measured/hand |"
    lappend lines "|---|---|---|---|---|"
    dict for {corner figures} $results {
        set settle [dict get $figures settle]
        lappend lines [format "| %s | %.2f | %.1f | %.1f | %.2f |" $corner \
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
    lappend lines [format "The start-up transient (tran %s %.1fu 0 %s) begins with POR high, its operating point taken with vc, the capacitor's node vci and both wells held at VSS by sinks in the copy that release at t = 0, as the start-up bench does, and POR falls from %.0f ns to %.0f ns. Times are counted from POR's fall through VDD/2. The window ends when hand falls through VDD/2 and lets the start-up OTA go, and its tail is over when its probed current falls under %g%% of its value at %.0f ns, in the reset." \
        [lindex $steps 0] [expr {$stop * 1e6}] [lindex $steps 1] [expr {$por_end * 1e9}] [expr {($por_end + $por_fall) * 1e9}] [expr {$fade * 100}] [expr {$por_end * 1e9}]]
    lappend lines ""
    lappend lines "| Corner | Start-up tail in the reset (uA) | hand falls (us) | Start-up tail under [format %g [expr {$fade * 100}]]% (us) |"
    lappend lines "|---|---|---|---|"
    dict for {corner figures} $results {
        set window [dict get $figures window]
        lappend lines [format "| %s | %.2f | %.3f | %.3f |" $corner [expr {[dict get $window during] * 1e6}] \
            [expr {[dict get $window hand] * 1e6}] [expr {[dict get $window faded] * 1e6}]]
    }
    lappend lines ""
    lassign [sizing::extreme $results {window hand} least] short short_corner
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

    lappend lines [format "The charge injected at the end of the window is the CSA's change from %.0f ns before the fall of hand to %.0f ns after it, less its change over the same times %.0f us later, so that a slow drift is not counted." \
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
