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
    off_grid   {parameter w = 2.001 is off the 0.01 um grid of Magic's device generators}
    w_half     {parameter w = 2.005 is off the 0.01 um grid of Magic's device generators}
    l_half     {parameter l = 1.005 is off the 0.01 um grid of Magic's device generators}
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

# ring drawing: the contact strip on the 5 nm grid and one cut wide for every accepted ring width
source [file join $root primitives lib draw.tcl]
source [file join $root primitives lib ring.tcl]

proc steps {value} {
    return [expr {$value * 200.0}]
}

test ring-strip-grid "every ring width from 0.3 to 3 um puts a 0.16 um strip on the grid, 0.07 um or more inside both edges of the tap" -body {
    set bad {}
    for {set step 60} {$step <= 600} {incr step} {
        set width [expr {$step / 200.0}]
        lassign [draw::ring_frames 0.005 0 36.665 37.13 $width] outer strip
        foreach a $outer b $strip sign {1 1 -1 -1} {
            set inset [expr {$sign * ([steps $b] - [steps $a])}]
            if {abs($inset - round($inset)) > 1e-6 || round($inset) < 14 || $step - round($inset) - 32 < 14} {
                lappend bad $width
            }
        }
    }
    lsort -unique $bad
} -result {}

test ring-strip-half-step "a ring 1.155 um wide has its strip 0.495 um inside on all four sides" -body {
    lassign [draw::ring_frames 0 0 36.66 37.13 1.155] outer strip
    set insets {}
    foreach a $outer b $strip sign {1 1 -1 -1} {
        lappend insets [format %.3f [expr {$sign * ($b - $a)}]]
    }
    set insets
} -result {0.495 0.495 0.495 0.495}

test ring-tie-exact "the tie's area and perimeter are written to the last digit" -body {
    list [ring::tie nwell_ring 23.77 17.04 1.31] [ring::tie sub_ring 28.59 36.12 1.04] [ring::tie sub_ring 5 5 0.6]
} -result {{R1 ring well ntap1 A=113.7866p P=173.72u} {R1 ring sub ptap1 A=138.9232p P=267.16u} {R1 ring sub ptap1 A=13.44p P=44.8u}}

test ring-tie-small "a small ring off the 0.01 um grid: 1.615 x 1.61 less 1.005 x 1 um" -body {
    ring::tie sub_ring 1.005 1 0.305
} -result {R1 ring sub ptap1 A=1.59515p P=10.46u}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
