package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set build [file join $root primitives build.tcl]

proc build {name folder {sets ""}} {
    set status [catch {exec [info nameofexecutable] $::build switch $name $folder {*}$sets 2>@1} output]
    return [list $status $output]
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# refused sets: non-zero exit, a clear message, nothing written
foreach {name pattern} {
    kind_unknown {unknown kind nand \(nmos, tgate or inverter\)}
    no_kind      {parameter kind missing}
    kit          {unknown kit nokit}
    extra        {unknown parameter ratio}
    wp_nmos      {parameter wp has no device in kind nmos}
    no_wn        {parameter wn missing}
    no_wp        {parameter wp missing}
    no_l         {parameter l missing}
    no_fingers   {parameter fingers missing}
    wn_under     {parameter wn = 0.145 is under the kit's minimum 0.15}
    wp_under     {parameter wp = 0.145 is under the kit's minimum 0.15}
    wn_via       {parameter wn = 0.495 leaves no room for a via on the contacts}
    wp_via       {parameter wp = 0.495 leaves no room for a via on the contacts}
    l_under      {parameter l = 0.125 is under the kit's minimum 0.13}
    wn_off_grid  {parameter wn = 2.001 is off the 0.01 um grid of Magic's device generators}
    l_off_grid   {parameter l = 0.132 is off the 0.01 um grid of Magic's device generators}
    wp_half      {parameter wp = 2.005 is off the 0.01 um grid of Magic's device generators}
    l_half       {parameter l = 0.135 is off the 0.01 um grid of Magic's device generators}
    wn_text      {parameter wn is not a number: two}
    fingers_zero {parameter fingers must be a whole number of at least 1, not 0}
    fingers_half {parameter fingers must be a whole number of at least 1, not 1.5}
} {
    test switch-refuses-$name "switch refuses $name" -body {
        set folder [makeDirectory refused_switch_$name]
        lassign [build $name $folder [file join $cases bad_switch.sets]] status output
        list $status [regexp -- $pattern $output] [glob -nocomplain -directory $folder *]
    } -result {1 1 {}}
}

test switch-refuses-garbled "a garbled parameter line is refused" -body {
    set folder [makeDirectory refused_switch_garbled]
    lassign [build garbled $folder [file join $cases garbled.sets]] status output
    list $status [regexp {unreadable parameter line} $output] [glob -nocomplain -directory $folder *]
} -result {1 1 {}}

# drawn switches: ports and fingers from the parameters
test switch-netlist-tgate "switch_b has two nmos and two pmos fingers between a and b" -body {
    set folder [makeDirectory drawn_tgate]
    lassign [build b $folder] status output
    set text [slurp [file join $folder switch_b.spice]]
    list $status [regexp -line {^\.subckt switch_b a b g gb VDD VSS$} $text] \
        [regexp -all -line {^XN\d+ b g a VSS sg13_lv_nmos w=1u l=0.13u ng=1$} $text] \
        [regexp -all -line {^XP\d+ b gb a VDD sg13_lv_pmos w=2u l=0.13u ng=1$} $text] \
        [regexp -all -line {^X} $text] \
        [file exists [file join $folder switch_b.gds]]
} -result {0 1 2 2 4 1}

test switch-netlist-inverter "switch_c is one nmos and one pmos from in to out" -body {
    set folder [makeDirectory drawn_inverter]
    lassign [build c $folder] status output
    set text [slurp [file join $folder switch_c.spice]]
    list $status [regexp -line {^\.subckt switch_c in out VDD VSS$} $text] \
        [regexp -all -line {^XN1 out in VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1$} $text] \
        [regexp -all -line {^XP1 out in VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1$} $text] \
        [regexp -all -line {^X} $text]
} -result {0 1 1 1 2}

test switch-labels "every port of switch_b is labelled on metal in the top cell" -body {
    set folder [makeDirectory labelled_tgate]
    build b $folder
    set labels {}
    foreach {- layer name} [regexp -all -inline -line {^rlabel (metal\d) -?\d+ -?\d+ -?\d+ -?\d+ \d+ (\S+)$} \
            [slurp [file join $folder switch_b.mag]]] {
        lappend labels $name
    }
    lsort $labels
} -result {VDD VSS a b g gb}

test switch-narrowest "the narrowest allowed fingers, at the shortest l, are drawn for every kind" -body {
    set drawn {}
    foreach name {nmos tgate inverter} {
        set folder [makeDirectory narrow_switch_$name]
        lassign [build $name $folder [file join $cases narrow_switch.sets]] status output
        lappend drawn $status [file exists [file join $folder switch_$name.gds]]
    }
    set drawn
} -result {0 1 0 1 0 1}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
