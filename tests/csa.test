# The CSA schematic against hand figures at tt, and the charge bench on a copy without its fold
# source. Needs build/frontend/frontend.spice (make schematic).

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches runs.tcl]
set limits [file join $root signoff frontend.limits.toml]
set schematic [file join $root build frontend frontend.spice]
set work [file join $root build tests csa]
file delete -force $work
file mkdir $work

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

# the charge deck with its list of charges replaced
proc charge_deck {path charges} {
    set text [slurp [file join $::root benches charge.sp]]
    if {[regsub -line {^compose charges values .*$} $text "compose charges values $charges" text] != 1} {
        error "benches/charge.sp has no single line of charges"
    }
    return [write $path $text]
}

proc run_at_tt {name deck netlist} {
    set head [runs::header [runs::corner $::limits tt]]
    lappend head ".include $netlist"
    return [runs::run [file join $::work $name] $deck $head]
}

# the bench's drive of the ports
proc drive {} {
    set drive {}
    foreach line [split [slurp [file join $::root benches charge.sp]] \n] {
        if {[regexp {^\.param (vnw|ibf_hot)} $line] || [regexp {^(VDD|Vrst|Vpor|Vnw|Bib)} $line]} {
            lappend drive $line
        }
    }
    if {[llength $drive] != 10} {
        error "the charge deck's port drive was not found ([llength $drive] lines)"
    }
    return $drive
}

# the operating point with the bench's detector and load
proc point_deck {path} {
    return [write $path [join [list "* CSA operating point" {*}[drive] "Cdet in 0 5p" "Cload csa 0 1.5p" \
        "Xdut in csa vdd 0 rst por vnw ibf ibr ibs ibi frontend" ".nodeset v(in)=0.72 v(csa)=0.72" \
        ".control" "op" "let in_v = v(in)" "let csa_v = v(csa)" "let vc_v = v(xdut.xcsa.vc)" "print in_v csa_v vc_v" \
        ".endc" ".end" ""] \n]]
}

# IN and CSA held by sources at their operating point, AC on one of them
proc ac_deck {path vin vcsa vc ain acsa} {
    return [write $path [join [list "* CSA capacitances at the operating point" {*}[drive] \
        "Vin in 0 DC $vin AC $ain" "Vcsa csa 0 DC $vcsa AC $acsa" "Vvc xdut.xcsa.vc 0 DC $vc" \
        "Xdut in csa vdd 0 rst por vnw ibf ibr ibs ibi frontend" \
        ".control" "op" \
        "let gm_s = @q.xdut.xcsa.xinput.xqa1.qnpn13g2\[gm\] + @q.xdut.xcsa.xinput.xqa2.qnpn13g2\[gm\] + @q.xdut.xcsa.xinput.xqb1.qnpn13g2\[gm\]" \
        "print gm_s" "ac lin 1 1meg 1meg" \
        "let c_in_f = -imag(i(vin)) / (2 * pi * 1e6)" "let c_csa_f = -imag(i(vcsa)) / (2 * pi * 1e6)" \
        "let c_couple_f = imag(i(vin)) / (2 * pi * 1e6)" \
        "print c_in_f c_csa_f c_couple_f" ".endc" ".end" ""] \n]]
}

proc figure {log name} {
    return [runs::single [runs::figures $log] $name "the log"]
}

# 10 to 90% of a single pole of TAU driven by the bench's charge pulse (250 ps edges, 1 ns of
# charge), by stepping the pole's equation
proc pole_rise {tau} {
    set dt 1e-12
    set edge 250e-12
    set flat 750e-12
    set total [expr {$edge + $flat}]
    set charge 0.0
    set output 0.0
    set t10 ""
    set t90 ""
    for {set step 0} {$step < 200000} {incr step} {
        set t [expr {$step * $dt}]
        if {$t < $edge} {
            set current [expr {$t / $edge}]
        } elseif {$t < $edge + $flat} {
            set current 1.0
        } elseif {$t < 2 * $edge + $flat} {
            set current [expr {(2 * $edge + $flat - $t) / $edge}]
        } else {
            set current 0.0
        }
        set charge [expr {$charge + $current * $dt / $total}]
        set output [expr {$output + ($charge - $output) * $dt / $tau}]
        if {$t10 eq "" && $output >= 0.1} {
            set t10 $t
        }
        if {$t90 eq "" && $output >= 0.9} {
            set t90 $t
            break
        }
    }
    if {$t90 eq ""} {
        error "the pole never reached 90%"
    }
    return [expr {$t90 - $t10}]
}

test csa-pole-rise-hand {the pulse-driven pole against 2.2 tau for a slow pole} -body {
    # for tau much longer than the pulse the pulse is a step and 10 to 90% is ln(9) tau
    expr {abs([pole_rise 20e-9] / (log(9) * 20e-9) - 1) < 0.01}
} -result 1

set op [run_at_tt op [charge_deck [file join $work charge_45f.sp] 45f] $schematic]
set sensitivity [figure $op sens_mv_per_fc]

# IN, CSA and the integrator's output at their operating point, for the AC runs. With IN and CSA
# held the servo loop is open, and with vc free ngspice found no operating point at tt (gmin and
# source stepping failed), so vc is held at its level in the closed loop too.
set levels [run_at_tt point [point_deck [file join $work point.sp]] $schematic]
set vin [figure $levels in_v]
set vcsa [figure $levels csa_v]
set vc [figure $levels vc_v]

test csa-sensitivity-hand {sensitivity at 45 fC against one over the feedback capacitance} -body {
    set log [run_at_tt couple [ac_deck [file join $work couple.sp] $vin $vcsa $vc 0 1] $schematic]
    set coupling [figure $log c_couple_f]
    # mV/fC is 1e-12 over the capacitance in F
    set hand [expr {1e-12 / $coupling}]
    puts [format "csa-sensitivity-hand: Cf %.3f pF, hand %.3f mV/fC, bench %.3f mV/fC" \
        [expr {$coupling * 1e12}] $hand $sensitivity]
    # the finite loop gain makes the bench read a few % under the hand figure
    list [expr {$sensitivity / $hand > 0.9}] [expr {$sensitivity / $hand < 1.02}]
} -result {1 1}

test csa-rise-hand {rise time at 45 fC against the loop time constant of the plan} -body {
    set couple [run_at_tt couple2 [ac_deck [file join $work couple2.sp] $vin $vcsa $vc 0 1] $schematic]
    set input [run_at_tt input [ac_deck [file join $work input.sp] $vin $vcsa $vc 1 0] $schematic]
    set feedback [figure $couple c_couple_f]
    set load [expr {[figure $couple c_csa_f] - $feedback + 1.5e-12}]
    set in [expr {[figure $input c_in_f] - $feedback + 5e-12}]
    set gm [figure $couple gm_s]
    # (Cf + Cin)(CL + Cf Cin / (Cf + Cin)) / (gm Cf), without the fold pole and with gm at 27 C
    set tau [expr {($feedback + $in) * ($load + $feedback * $in / ($feedback + $in)) / ($gm * $feedback)}]
    set hand [pole_rise $tau]
    set bench [expr {[lindex [dict get [runs::figures $op] rise_ns] 0] * 1e-9}]
    set ratio [expr {$bench / $hand}]
    puts [format "csa-rise-hand: Cf %.3f pF, CL %.3f pF, Cin %.3f pF, gm %.2f mS, tau %.3f ns, hand %.2f ns, bench %.2f ns" \
        [expr {$feedback * 1e12}] [expr {$load * 1e12}] [expr {$in * 1e12}] [expr {$gm * 1e3}] \
        [expr {$tau * 1e9}] [expr {$hand * 1e9}] [expr {$bench * 1e9}]]
    # the formula leaves out the fold node, so it is optimistic, but never by a factor of 1.5
    list [expr {$ratio > 0.9}] [expr {$ratio < 1.5}]
} -result {1 1}

test csa-no-fold {without its fold source the CSA fails rise_ns and sensitivity, and the run does not void} -body {
    set copy [file join $work no_fold]
    file mkdir [file join $copy frontend]
    foreach file {csa.spice frontend.spice} {
        file copy -force [file join $root frontend $file] [file join $copy frontend $file]
    }
    exec patch -d $copy -p1 -i [file join $root tests cases csa_no_fold.patch]
    exec tclsh [file join $root frontend schematic.tcl] [file join $copy frontend.spice] \
        [file join $root build primitives] [file join $copy frontend csa.spice] [file join $copy frontend frontend.spice]
    set log [run_at_tt no_fold_run [charge_deck [file join $work charge_no_fold.sp] "45f 969f"] \
        [file join $copy frontend.spice]]
    set figures [runs::figures $log]
    set rises {}
    foreach rise [dict get $figures rise_ns] {
        lappend rises [expr {round($rise)}]
    }
    list $rises [expr {[dict get $figures sens_mv_per_fc] < 0.70}]
} -result {{170 170} 1}

cleanupTests
