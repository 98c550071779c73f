# benches/moscap.sp through ngspice at tt: its arithmetic on capacitor stand-ins, and the generator's
# netlists against hand figures from the kit's model card

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests deck.tcl]
source [file join $root benches moscap_report.tcl]
source [file join $root primitives lib params.tcl]
source [file join $root primitives lib netlist.tcl]
source [file join $root primitives lib moscap.tcl]

set sets_file [file join $root primitives moscap_array.sets]
set parameters [dict create]
foreach name {a b c} {
    dict set parameters $name [params::check_moscap [params::lookup $sets_file $name]]
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc log_of {output name} {
    return [makeFile $output $name.log]
}

# Stand-ins with 100 fF from g to c and 7 fF from g to w, the same on and off
proc standins {dir} {
    set files {}
    foreach name {a b c} {
        set path [file join $dir moscap_array_$name.spice]
        set channel [open $path w]
        puts $channel ".subckt moscap_array_$name g c w\nC1 g c 100f\nC2 g w 7f\n.ends"
        close $channel
        lappend files $path
    }
    return $files
}

# The generator's own netlists, written from the parameter sets without Magic
proc generated {dir} {
    set files {}
    dict for {name set} $::parameters {
        set path [file join $dir moscap_array_$name.spice]
        moscap::netlist $path moscap_array_$name $set primitives/moscap_array.tcl
        lappend files $path
    }
    return $files
}

# One parameter of the kit's plain lv pmos model, with the tt factor it is scaled by
proc kit_value {name} {
    set models [file join $::deck::models models]
    set card [slurp [file join $models sg13g2_moslv_parm.lib]]
    set start [string first ".model sg13g2_lv_pmos_psp " $card]
    set end [string first ".model" $card [expr {$start + 10}]]
    set section [string range $card $start $end]
    if {$start < 0 || ![regexp "\\m$name\\s*=\\s*'?(\[-+0-9.eE\]+)(\\*(\\w+))?" $section -> value - factor]} {
        error "no $name in the kit's sg13g2_lv_pmos_psp card"
    }
    if {$factor ne ""} {
        set corners [slurp [file join $models cornerMOSlv.lib]]
        regexp {(?s)\.LIB mos_tt\n(.*?)\.ENDL} $corners -> tt
        if {![regexp "\\.param $factor\\s*=\\s*(\\S+)" $tt -> scale]} {
            error "no $factor at tt"
        }
        set value [expr {$value * $scale}]
    }
    return $value
}

set epsilon0 8.854e-12
set oxide [expr {3.9 * $epsilon0}]
set silicon [expr {11.7 * $epsilon0}]

# the deck's probes and areas against the parameter sets
test bench-sizes "each probe and each area divisor of the deck is its set's unit" -body {
    set text [slurp [file join $root benches moscap.sp]]
    set found {}
    dict for {name set} $parameters {
        set w [dict get $set w]
        set l [dict get $set l]
        set count [dict get $set count]
        regexp -line "^Xprobe_$name vdd vdd vdd vdd sg13_lv_pmos w=(\[0-9.\]+)u l=(\[0-9.\]+)u ng=1\$" $text -> pw pl
        regexp -line "^let gate_well_ff_per_um2 = cgw_off_ff_$name / \\((\[0-9.\]+) \\* (\[0-9.\]+) \\* (\[0-9\]+)\\)\$" $text -> aw al acount
        regexp -line "^Xmoscap_array_$name g_$name c_$name w_$name moscap_array_$name\$" $text instance
        lappend found [expr {$pw == $w && $pl == $l && $aw == $w && $al == $l && $acount == $count && [info exists instance]}]
        unset -nocomplain instance
    }
    set found
} -result {1 1 1}

test bench-standins "capacitor stand-ins read back as drawn, gate to channel apart from gate to well" -body {
    set values [moscap_report::read_log [log_of [deck::run $root benches/moscap.sp standins] standins] $parameters]
    set found {}
    dict for {name figures} $values {
        set area [expr {[dict get $parameters $name w] * [dict get $parameters $name l] * [dict get $parameters $name count]}]
        lappend found [format %.4g [dict get $figures cgc_off_ff]] [format %.4g [dict get $figures cgw_off_ff]] \
            [format %.4g [dict get $figures on_off_ratio]] \
            [expr {abs([dict get $figures gate_well_ff_per_um2] - 7.0 / $area) < 1e-6 * 7.0 / $area}]
    }
    set found
} -result {100 7 1 1 100 7 1 1 100 7 1 1}

# the generator's netlists at tt, run once for the three hand figures below
set generated_values ""
proc generated_values {} {
    if {$::generated_values eq ""} {
        set ::generated_values [moscap_report::read_log [log_of [deck::run $::root benches/moscap.sp generated] generated] \
            $::parameters]
    }
    return $::generated_values
}

# On: the oxide capacitance eps_ox / toxo over the gate area. The inversion layer's depth and
# the poly depletion leave the model about a third below it, never above.
test hand-on "the on-state gate-to-channel capacitance against Cox W L count" -body {
    set cox [expr {$oxide / [kit_value toxo] * 1e3}]
    set found {}
    dict for {name figures} [generated_values] {
        set area [expr {[dict get $parameters $name w] * [dict get $parameters $name l] * [dict get $parameters $name count]}]
        set ratio [expr {[dict get $figures cgc_on_ff] / ($cox * $area)}]
        lappend found [expr {$ratio > 0.55 && $ratio < 1.0}]
        puts "hand-on $name: bench [format %.1f [dict get $figures cgc_on_ff]] fF, hand [format %.1f [expr {$cox * $area}]] fF, ratio [format %.3f $ratio]"
    }
    set found
} -result {1 1 1}

# Off: the two overlaps of every unit, eps_ox lov / toxovo per um of width each, with the kit's
# pre-layout lov that the generator's netlists get
test hand-off "the zero-bias gate-to-channel capacitance against the overlaps by hand" -body {
    set overlap [expr {$oxide * [kit_value lov] / [kit_value toxovo] * 1e9}]
    set found {}
    dict for {name figures} [generated_values] {
        set hand [expr {2 * $overlap * [dict get $parameters $name w] * [dict get $parameters $name count]}]
        set ratio [expr {[dict get $figures cgc_off_ff] / $hand}]
        lappend found [expr {$ratio > 0.75 && $ratio < 1.5}]
        puts "hand-off $name: bench [format %.2f [dict get $figures cgc_off_ff]] fF, hand [format %.2f $hand] fF, ratio [format %.3f $ratio]"
    }
    set found
} -result {1 1 1}

# Gate to well at zero bias: depletion under a p+ gate on the n-well. The surface potential
# solves -vfbo = psi + gamma sqrt(psi), and the depletion capacitance is in series with Cox.
test hand-well "the off-state gate-to-well capacitance per um2 against depletion by hand" -body {
    set cox [expr {$oxide / [kit_value toxo]}]
    set doping [kit_value nsubo]
    set gamma [expr {sqrt(2 * 1.602e-19 * $silicon * $doping) / $cox}]
    set drop [expr {-[kit_value vfbo]}]
    set root_psi [expr {(-$gamma + sqrt($gamma * $gamma + 4 * $drop)) / 2}]
    set psi [expr {$root_psi * $root_psi}]
    set depletion [expr {$silicon / sqrt(2 * $silicon * $psi / (1.602e-19 * $doping))}]
    set hand [expr {$cox * $depletion / ($cox + $depletion) * 1e3}]
    set found {}
    dict for {name figures} [generated_values] {
        set ratio [expr {[dict get $figures gate_well_ff_per_um2] / $hand}]
        lappend found [expr {$ratio > 0.75 && $ratio < 1.33}]
        puts "hand-well $name: bench [format %.3f [dict get $figures gate_well_ff_per_um2]] fF/um2, hand [format %.3f $hand] fF/um2 (psi [format %.3f $psi] V), ratio [format %.3f $ratio]"
    }
    set found
} -result {1 1 1}

test hand-ratio "every generated set keeps its on/off ratio above 10 at tt" -body {
    set found {}
    dict for {name figures} [generated_values] {
        lappend found [expr {[dict get $figures on_off_ratio] > 10}]
    }
    set found
} -result {1 1 1}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
