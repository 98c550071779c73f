# benches/cmim.sp through ngspice at tt on netlists of the generator's form: the deck against the
# parameter sets, the isolated unit against the kit model's coefficients, and groups with one unit
# too many or too few

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests deck.tcl]
source [file join $root primitives lib params.tcl]
source [file join $root primitives lib netlist.tcl]
source [file join $root primitives lib cmim.tcl]

set sets [params::library_sets [file join $root primitives cmim_array.sets]]
set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The generator's netlists, written from the parameter sets without Magic
proc generated {dir} {
    set files {}
    dict for {name parameters} $::sets {
        set path [file join $dir cmim_array_$name.spice]
        cmim::netlist $path cmim_array_$name [params::check_cmim $parameters] primitives/cmim_array.tcl
        lappend files $path
    }
    return $files
}

# Stand-ins of the generator's form with the group counts of CHANGED (set name to counts), which
# no longer fill the grid, so the lines are written here
proc miscounted {changed dir} {
    set files {}
    dict for {name parameters} $::sets {
        set groups [dict get $parameters groups]
        if {[dict exists $changed $name]} {
            set groups [dict get $changed $name]
        }
        set size "w=[dict get $parameters w]u l=[dict get $parameters l]u"
        set lines {}
        set group 0
        foreach units $groups {
            incr group
            for {set unit 1} {$unit <= $units} {incr unit} {
                lappend lines "XC${group}_$unit t$group b$group cap_cmim $size"
            }
        }
        lappend lines "XD1 dum dum cap_cmim $size"
        set path [file join $dir cmim_array_$name.spice]
        netlist::write $path cmim_array_$name [cmim::ports $groups] $lines tests/cmim_bench.test
        lappend files $path
    }
    return $files
}

proc figures {output name} {
    set values {}
    foreach {- value} [regexp -all -line -inline "^$name = ($::number)\$" $output] {
        lappend values [expr {double($value)}]
    }
    return $values
}

proc near {values expected tolerance} {
    if {[llength $values] != [llength $expected]} {
        return "[llength $values] values, expected [llength $expected]: $values"
    }
    foreach value $values want $expected {
        if {abs($value - $want) > $tolerance} {
            return "$value against $want"
        }
    }
    return ok
}

test cmim-deck-sets "cmim.sp has every set's unit size, and each group's instance and unit count" -body {
    set deck [slurp [file join $root benches cmim.sp]]
    set wrong {}
    dict for {name parameters} $sets {
        if {![regexp -line "^Xunit_$name tu_$name bu_$name cap_cmim w=(\\S+)u l=(\\S+)u\$" $deck -> w l]} {
            lappend wrong "Xunit_$name missing"
        } elseif {$w != [dict get $parameters w] || $l != [dict get $parameters l]} {
            lappend wrong "Xunit_$name is $w by $l"
        }
        set groups [dict get $parameters groups]
        set ports [llength [cmim::ports $groups]]
        set group 0
        foreach units $groups {
            incr group
            set nodes {}
            foreach port [cmim::ports $groups] {
                lappend nodes [expr {[string index $port 0] eq "t" ? "vdd" : 0}]
            }
            lset nodes [expr {2 * $group - 2}] t_$name$group
            lset nodes [expr {2 * $group - 1}] b_$name$group
            if {![regexp -line "^X$name$group [join $nodes] cmim_array_$name\$" $deck]} {
                lappend wrong "X$name$group missing or miswired"
            }
            set pattern "^let cap_err_pct = 100 \\* abs\\(cap_pf_$name$group / \\((\\d+) \\* unit_pf_$name\\) - 1\\)\$"
            if {![regexp -line $pattern $deck -> count]} {
                lappend wrong "cap_err_pct of $name$group missing"
            } elseif {$count != $units} {
                lappend wrong "$name$group counts $count units, the set $units"
            }
        }
        if {[regexp -all -line "^X$name\\d+ " $deck] != [llength $groups]} {
            lappend wrong "set $name has [regexp -all -line "^X$name\\d+ " $deck] instances"
        }
    }
    set wrong
} -result {}

# By hand from the kit model at tt: C = CJ w l + CJSW 2 (w + l), with CJ = cap_carea = 1.5 fF/um2
# (cornerCAP.lib, cap_typ) and CJSW = 40 aF/um (capacitors_mod.lib, cmim_core), at TNOM
test cmim-unit-hand "each isolated unit reads the model's area and perimeter capacitance, within 0.2%" -body {
    set output [deck::run $root benches/cmim.sp generated]
    set hand {}
    dict for {name parameters} $sets {
        set w [dict get $parameters w]
        set l [dict get $parameters l]
        lappend hand [expr {(1.5e-15 * $w * $l + 40e-18 * 2 * ($w + $l)) * 1e12}]
    }
    set bench [concat [figures $output unit_pf_a] [figures $output unit_pf_b] [figures $output unit_pf_c]]
    list [format %.5f [lindex $hand 0]] [near $bench $hand [expr {0.002 * [lindex $hand 0]}]] \
        [near [figures $output cap_err_pct] {0 0 0 0 0 0 0 0} 1e-6]
} -result {0.05496 ok ok}

# a: 9 units against 8, 12.5 %; b: 2 units against 1, 100 %; c: 3 against 4, 25 %. The inverse
# ratio would read 11.1, 50 and 33.3 %.
test cmim-off-by-one "groups with a unit too many or too few read their error by hand" -body {
    set output [deck::run $root benches/cmim.sp [list miscounted {a {9 8} b {2 8} c {1 2 3 1}}]]
    near [figures $output cap_err_pct] {12.5 0 100 0 0 0 25 0} 1e-4
} -result ok

test cmim-group-pf "each group prints its capacitance in pF, its unit count times the unit" -body {
    set output [deck::run $root benches/cmim.sp generated]
    set unit_c [lindex [figures $output unit_pf_c] 0]
    near [concat [figures $output cap_pf_c1] [figures $output cap_pf_c3]] \
        [list $unit_c [expr {4 * $unit_c}]] 1e-9
} -result ok

cleanupTests
