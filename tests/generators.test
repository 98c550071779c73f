package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set build [file join $root primitives build.tcl]

proc build {family name folder {sets ""}} {
    set status [catch {exec [info nameofexecutable] $::build $family $name $folder {*}$sets 2>@1} output]
    return [list $status $output]
}

proc refused {family name sets pattern} {
    set folder [makeDirectory refused_${family}_$name]
    lassign [build $family $name $folder [file join $::cases $sets]] status output
    set files [glob -nocomplain -directory $folder ${family}_$name.*]
    return [list $status [regexp -- $pattern $output] $files]
}

# refused sets: non-zero exit, a clear message, nothing written
foreach {name pattern} {
    w_under    {parameter w = 0.1 is under the kit's minimum 0.15}
    l_under    {parameter l = 0.12 is under the kit's minimum 0.13}
    ratio_zero {parameter ratio must be a whole number of at least 1, not 0}
    device     {unknown device sg13_xx_nmos}
    kit        {unknown kit nokit}
    odd        {fingers must be even}
    off_grid   {off the 0.005 um grid}
    w_tracks   {parameter w = 1.05 leaves no room for two drain tracks}
} {
    test mirror-refuses-$name "nmos mirror refuses $name" -body {
        refused nmos_mirror $name bad_mirror.sets $pattern
    } -result {1 1 {}}
}

foreach {name pattern} {
    narrow {narrower than one tap contact}
    small  {parameter width must be at least 1.0 um}
    kit    {unknown kit nokit}
    extra  {unknown parameter depth}
} {
    test ring-refuses-$name "substrate ring refuses $name" -body {
        refused sub_ring $name bad_ring.sets $pattern
    } -result {1 1 {}}
}

test mirror-refuses-garbled "a garbled parameter line is refused" -body {
    refused nmos_mirror garbled garbled.sets {unreadable parameter line}
} -result {1 1 {}}

test missing-set "an unknown set name is refused" -body {
    lassign [build pmos_mirror z [makeDirectory missing]] status output
    list $status [regexp {no parameter set z} $output]
} -result {1 1}

test missing-sets-file "a missing sets file is refused" -body {
    lassign [build pmos_mirror a [makeDirectory nofile] [file join $cases none.sets]] status output
    list $status [regexp {no parameter sets at} $output]
} -result {1 1}

test unknown-family "an unknown family is refused" -body {
    lassign [build npn_quad a [makeDirectory nofamily]] status output
    list $status [regexp {unknown family npn_quad} $output]
} -result {1 1}

# a drawn mirror: ports and finger counts from the parameters
test mirror-netlist "nmos_mirror_b has 2 reference, 8 output and 2 dummy fingers" -body {
    set folder [makeDirectory drawn]
    lassign [build nmos_mirror b $folder] status output
    set channel [open [file join $folder nmos_mirror_b.spice]]
    set text [read $channel]
    close $channel
    list $status [regexp -line {^\.subckt nmos_mirror_b in out VSS$} $text] \
        [regexp -all -line {^XR\d+ in in VSS VSS sg13_lv_nmos w=2u l=1u ng=1$} $text] \
        [regexp -all -line {^XO\d+ out in VSS VSS sg13_lv_nmos w=2u l=1u ng=1$} $text] \
        [regexp -all -line {^XD\d+ VSS VSS VSS VSS } $text] \
        [file exists [file join $folder nmos_mirror_b.gds]]
} -result {0 1 2 8 2 1}

test mirror-narrowest "the narrowest allowed finger, at the shortest l, is drawn for both families" -body {
    set drawn {}
    foreach family {nmos_mirror pmos_mirror} {
        set folder [makeDirectory narrow_$family]
        lassign [build $family narrow $folder [file join $cases narrow_mirror.sets]] status output
        lappend drawn $status [file exists [file join $folder ${family}_narrow.gds]]
    }
    set drawn
} -result {0 1 0 1}

test mirror-order "reference units are spread among the outputs" -body {
    source [file join $root primitives lib mirror.tcl]
    list [mirror::order 1 4] [mirror::order 2 4] [mirror::order 1 1]
} -result {{O O R O O} {O R O O R O} {O R}}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
