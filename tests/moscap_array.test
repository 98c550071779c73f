package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set build [file join $root primitives build.tcl]

proc build {name folder {sets ""}} {
    set status [catch {exec [info nameofexecutable] $::build moscap_array $name $folder {*}$sets 2>@1} output]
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
    kit          {unknown kit nokit}
    extra        {unknown parameter fingers}
    no_w         {parameter w missing}
    no_l         {parameter l missing}
    no_count     {parameter count missing}
    w_under      {parameter w = 0.145 is under the kit's minimum 0.15}
    w_contact    {parameter w = 0.295 leaves no room for a contact on each column \(0.3 um at least\)}
    l_under      {parameter l = 0.125 is under the kit's minimum 0.13}
    w_off_grid   {parameter w = 4.001 is off the 0.01 um grid of Magic's device generators}
    l_off_grid   {parameter l = 1.002 is off the 0.01 um grid of Magic's device generators}
    w_half       {parameter w = 4.005 is off the 0.01 um grid of Magic's device generators}
    l_half       {parameter l = 4.595 is off the 0.01 um grid of Magic's device generators}
    w_text       {parameter w is not a number: four}
    count_zero   {parameter count must be a whole number of at least 1, not 0}
    count_half   {parameter count must be a whole number of at least 1, not 1.5}
} {
    test moscap-refuses-$name "moscap_array refuses $name" -body {
        set folder [makeDirectory refused_moscap_$name]
        lassign [build $name $folder [file join $cases bad_moscap.sets]] status output
        list $status [regexp -- $pattern $output] [glob -nocomplain -directory $folder *]
    } -result {1 1 {}}
}

test moscap-refuses-garbled "a garbled parameter line is refused" -body {
    set folder [makeDirectory refused_moscap_garbled]
    lassign [build garbled $folder [file join $cases garbled.sets]] status output
    list $status [regexp {unreadable parameter line} $output] [glob -nocomplain -directory $folder *]
} -result {1 1 {}}

test moscap-refuses-empty "an empty set file is refused" -body {
    set folder [makeDirectory refused_moscap_empty]
    lassign [build a $folder [file join $cases empty.sets]] status output
    list $status [regexp {no parameter set in .*empty\.sets} $output] [glob -nocomplain -directory $folder *]
} -result {1 1 {}}

test moscap-refuses-missing-file "a missing set file is refused" -body {
    set folder [makeDirectory refused_moscap_missing]
    lassign [build a $folder [file join $cases no_such.sets]] status output
    list $status [regexp {no parameter sets at .*no_such\.sets} $output] [glob -nocomplain -directory $folder *]
} -result {1 1 {}}

# just inside the limits: the narrowest strip at the shortest l
test moscap-narrowest "units of w 0.3 um and l 0.13 um are drawn, one and three of them" -body {
    set drawn {}
    foreach name {one three} {
        set folder [makeDirectory narrow_moscap_$name]
        lassign [build $name $folder [file join $cases narrow_moscap.sets]] status output
        lappend drawn $status [file exists [file join $folder moscap_array_$name.gds]]
    }
    set drawn
} -result {0 1 0 1}

# drawn arrays: ports in the order g c w, and one unit a line
test moscap-netlist-a "moscap_array_a holds two units of W 20 um and L 10 um, gate on g, channel on c, body on w" -body {
    set folder [makeDirectory drawn_moscap_a]
    lassign [build a $folder] status output
    set text [slurp [file join $folder moscap_array_a.spice]]
    list $status [regexp -line {^\.subckt moscap_array_a g c w$} $text] \
        [regexp -all -line {^XU\d+ c g c w sg13_lv_pmos w=20u l=10u ng=1$} $text] \
        [regexp -all -line {^X} $text] [regexp -- {m=} $text] \
        [file exists [file join $folder moscap_array_a.gds]]
} -result {0 1 2 2 0 1}

test moscap-netlist-c "moscap_array_c holds four units of W 4 um and L 1 um" -body {
    set folder [makeDirectory drawn_moscap_c]
    lassign [build c $folder] status output
    set text [slurp [file join $folder moscap_array_c.spice]]
    list $status [regexp -line {^\.subckt moscap_array_c g c w$} $text] \
        [regexp -all -line {^XU\d+ c g c w sg13_lv_pmos w=4u l=1u ng=1$} $text] \
        [regexp -all -line {^X} $text]
} -result {0 1 4 4}

test moscap-labels "every port of moscap_array_c is labelled on metal1 in the top cell, in port order" -body {
    set folder [makeDirectory labelled_moscap_c]
    build c $folder
    set text [slurp [file join $folder moscap_array_c.mag]]
    set labels {}
    foreach {- name} [regexp -all -inline -line {^rlabel metal1 -?\d+ -?\d+ -?\d+ -?\d+ \d+ (\S+)$} $text] {
        lappend labels $name
    }
    set order {}
    foreach {- name index} [regexp -all -inline {rlabel \S+ -?\d+ -?\d+ -?\d+ -?\d+ \d+ (\S+)\nport (\d+)} $text] {
        lappend order $index $name
    }
    list [lsort $labels] [dict values [lsort -stride 2 -integer $order]]
} -result {{c g w} {g c w}}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
