package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set build [file join $root primitives build.tcl]

proc build {name folder {sets ""}} {
    set status [catch {exec [info nameofexecutable] $::build npn_pair $name $folder {*}$sets 2>@1} output]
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
    nx_zero        {parameter nx must be a whole number of at least 1, not 0}
    nx_eleven      {parameter nx = 11 is over the kit's 10 emitters}
    nx_half        {parameter nx must be a whole number of at least 1, not 1.5}
    no_nx          {parameter nx missing}
    no_arrangement {parameter arrangement missing}
    only_a         {parameter arrangement must hold A and B devices and nothing else, not AA}
    only_b         {parameter arrangement must hold A and B devices and nothing else, not BBB}
    letters        {parameter arrangement must hold A and B devices and nothing else, not ABC}
    no_current     {parameter current missing}
    current_zero   {parameter current must be above zero}
    current_less   {parameter current must be above zero}
    kit            {unknown kit nokit}
    extra          {unknown parameter w}
} {
    test npn-refuses-$name "npn_pair refuses $name" -body {
        set folder [makeDirectory refused_npn_$name]
        lassign [build $name $folder [file join $cases bad_npn.sets]] status output
        list $status [regexp -- $pattern $output] [glob -nocomplain -directory $folder *]
    } -result {1 1 {}}
}

test npn-refuses-garbled "a garbled parameter line is refused" -body {
    set folder [makeDirectory refused_npn_garbled]
    lassign [build a $folder [file join $cases garbled.sets]] status output
    list $status [regexp {unreadable parameter line} $output] [glob -nocomplain -directory $folder *]
} -result {1 1 {}}

# drawn pairs: one device a letter, the kit's device kept as a subcell of the GDS, a flat .mag
test npn-netlist "npn_pair_c has one A and four B devices in the order drawn" -body {
    set folder [makeDirectory drawn_npn]
    lassign [build c $folder] status output
    set text [slurp [file join $folder npn_pair_c.spice]]
    list $status [regexp -line {^\.subckt npn_pair_c ca ba ea cb bb eb sub$} $text] \
        [regexp -all -line {^XQ(A|B)\d+ } $text] \
        [regexp -all -line {^XQA\d+ ca ba ea sub npn13G2 Nx=1 le=0.9u we=0.07u$} $text] \
        [regexp -all -line {^XQB\d+ cb bb eb sub npn13G2 Nx=1 le=0.9u we=0.07u$} $text] \
        [regexp -inline -all -line {^XQ[AB]} $text] \
        [regexp -line {^use } [slurp [file join $folder npn_pair_c.mag]]] \
        [file exists [file join $folder npn_pair_c.gds]]
} -result {0 1 5 1 4 {XQB XQB XQA XQB XQB} 0 1}

test npn-edges "the most emitters the kit allows, and the fewest, are drawn" -body {
    set drawn {}
    foreach name {most least} {
        set folder [makeDirectory edge_npn_$name]
        lassign [build $name $folder [file join $cases edge_npn.sets]] status output
        lappend drawn $status [file exists [file join $folder npn_pair_$name.gds]] \
            [regexp -all -line {Nx=(10|1) } [slurp [file join $folder npn_pair_$name.spice]]]
    }
    set drawn
} -result {0 1 2 0 1 2}

cleanupTests
