package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set build [file join $root primitives build.tcl]

proc build {name folder {sets ""}} {
    set status [catch {exec [info nameofexecutable] $::build cc_pair $name $folder {*}$sets 2>@1} output]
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
    device       {unknown device sg13_xx_nmos}
    no_device    {parameter device missing}
    kit          {unknown kit nokit}
    w_under      {parameter w = 0.1 is under the kit's minimum 0.15}
    l_under      {parameter l = 0.12 is under the kit's minimum 0.13}
    w_off_grid   {parameter w = 2.001 is off the 0.01 um grid of Magic's device generators}
    l_off_grid   {parameter l = 0.502 is off the 0.01 um grid of Magic's device generators}
    w_half       {parameter w = 2.895 is off the 0.01 um grid of Magic's device generators}
    l_half       {parameter l = 0.175 is off the 0.01 um grid of Magic's device generators}
    fingers_six  {parameter fingers must be a multiple of 4, not 6}
    fingers_two  {parameter fingers must be a whole number of at least 4, not 2}
    w_tracks     {parameter w = 1.65 leaves no room for three tracks}
    no_current   {parameter current missing}
    current_zero {parameter current must be above zero}
    current_less {parameter current must be above zero}
    extra        {unknown parameter ratio}
} {
    test pair-refuses-$name "cc_pair refuses $name" -body {
        set folder [makeDirectory refused_pair_$name]
        lassign [build $name $folder [file join $cases bad_pair.sets]] status output
        list $status [regexp -- $pattern $output] [glob -nocomplain -directory $folder *]
    } -result {1 1 {}}
}

# a drawn pair: ports and finger counts from the parameters
test pair-netlist "cc_pair_c has 8 A, 8 B and 2 dummy fingers" -body {
    set folder [makeDirectory drawn_pair]
    lassign [build c $folder] status output
    set text [slurp [file join $folder cc_pair_c.spice]]
    list $status [regexp -line {^\.subckt cc_pair_c da ga db gb s body$} $text] \
        [regexp -all -line {^XA\d+ da ga s body sg13_lv_pmos w=4u l=1u ng=1$} $text] \
        [regexp -all -line {^XB\d+ db gb s body sg13_lv_pmos w=4u l=1u ng=1$} $text] \
        [regexp -all -line {^XD\d+ body body s body sg13_lv_pmos w=4u l=1u ng=1$} $text] \
        [regexp -all -line {^X} $text] \
        [file exists [file join $folder cc_pair_c.gds]]
} -result {0 1 8 8 2 18 1}

test pair-narrowest "the narrowest allowed finger, at the shortest l, is drawn for both devices" -body {
    set drawn {}
    foreach name {nmos pmos} {
        set folder [makeDirectory narrow_pair_$name]
        lassign [build $name $folder [file join $cases narrow_pair.sets]] status output
        lappend drawn $status [file exists [file join $folder cc_pair_$name.gds]]
    }
    set drawn
} -result {0 1 0 1}

# unit order and its centroids
source [file join $root primitives lib pair.tcl]

proc centroid {units kind} {
    set sum 0.0
    set count 0
    foreach index [lsearch -exact -all $units $kind] {
        set sum [expr {$sum + $index}]
        incr count
    }
    return [expr {$sum / $count}]
}

test pair-order "units run in ABBA groups" -body {
    list [pair::order 4] [pair::order 8]
} -result {{A B B A} {A B B A A B B A}}

test pair-centroid "A and B share one centroid" -body {
    set centres {}
    foreach fingers {4 8 12} {
        set units [pair::order $fingers]
        lappend centres [llength $units] [centroid $units A] [centroid $units B]
    }
    set centres
} -result {4 1.5 1.5 8 3.5 3.5 12 5.5 5.5}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
