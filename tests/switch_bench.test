# benches/switch.sp through ngspice at tt: its arithmetic on resistor stand-ins, and the nmos switch
# against the hand calculation on netlists of the generator's form

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests deck.tcl]
source [file join $root benches switch_report.tcl]
source [file join $root primitives lib params.tcl]
source [file join $root primitives lib netlist.tcl]
source [file join $root primitives lib switch.tcl]

proc write {dir cell text} {
    set path [file join $dir $cell.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc log_of {output dir} {
    set path [file join $dir bench.log]
    set channel [open $path w]
    puts -nonewline $channel $output
    close $channel
    return $path
}

# Stand-ins: 1 kOhm and 2 kOhm switches, and an inverter that drives out to 0.1 V + VDD - in
# through 1 kOhm. By hand its pull-down reads 0.6/(0.5/1k) = 1200 Ohm, its pull-up
# 0.6/(0.7/1k) = 857.14 Ohm and its threshold (1.2 + 0.1)/2 = 0.65 V.
proc standins {dir} {
    list \
        [write $dir switch_a ".subckt switch_a a b g VSS\nR1 a b 1k\n.ends\n"] \
        [write $dir switch_b ".subckt switch_b a b g gb VDD VSS\nR1 a b 2k\n.ends\n"] \
        [write $dir switch_c ".subckt switch_c in out VDD VSS\nVoffset shift VSS 0.1\nE1 drive shift VDD in 1\nR1 drive out 1k\n.ends\n"]
}

# The generator's own netlists, written from the parameter sets without Magic
proc generated {dir} {
    set files {}
    foreach name {a b c} {
        set parameters [params::check_switch [params::lookup [file join $::root primitives switch.sets] $name]]
        set path [file join $dir switch_$name.spice]
        switch::netlist $path switch_$name $parameters primitives/switch.tcl
        lappend files $path
    }
    return $files
}

test bench-arithmetic "the deck's figures on stand-ins match the hand values" -body {
    set dir [makeDirectory arithmetic]
    set values [switch_report::read_log [log_of [deck::run $root benches/switch.sp standins] $dir]]
    set found {}
    foreach name {nswitch_ron_ohm tgate_ron_ohm inverter_rdown_ohm inverter_rup_ohm inverter_vth_v} {
        lappend found [format %.5g [dict get $values $name]]
    }
    set found
} -result {1000 2000 1200 857.14 0.65}

test bench-hand "the nmos switch of the generator's netlist agrees with the hand calculation at tt" -body {
    set dir [makeDirectory hand]
    set values [switch_report::read_log [log_of [deck::run $root benches/switch.sp generated] $dir]]
    set parameters [params::lookup [file join $root primitives switch.sets] a]
    set bench [dict get $values nswitch_ron_ohm]
    set hand [switch_report::hand_ron $parameters $values]
    if {![switch_report::agrees $bench $hand]} {
        error "bench $bench Ohm against hand $hand Ohm"
    }
    list [expr {$bench > 0}] [expr {[dict get $values inverter_vth_v] > 0.4 && [dict get $values inverter_vth_v] < 0.8}]
} -result {1 1}

# the probe must be one finger of set a, since the hand calculation scales it by set a's W/L
test bench-probe "the probe has set a's W and L, and mu Cox is scaled by the same" -body {
    set parameters [params::lookup [file join $root primitives switch.sets] a]
    set channel [open [file join $root benches switch.sp]]
    set text [read $channel]
    close $channel
    regexp -line {^Xprobe \S+ \S+ \S+ \S+ sg13_lv_nmos w=([0-9.]+)u l=([0-9.]+)u ng=1$} $text -> w l
    regexp -line {^let probe_ucox_a_per_v2 = .* \* ([0-9.]+) / ([0-9.]+)$} $text -> scale_l scale_w
    list [expr {$w == [dict get $parameters wn]}] [expr {$l == [dict get $parameters l]}] \
        [expr {$scale_w == $w}] [expr {$scale_l == $l}]
} -result {1 1 1 1}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
