package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set build [file join $root primitives build.tcl]

proc build {name folder {sets ""}} {
    set status [catch {exec [info nameofexecutable] $::build rppd_string $name $folder {*}$sets 2>@1} output]
    return [list $status $output]
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Bounding box of every boundary on LAYER/DATATYPE of a flat GDS, in um
proc boundaries {path layer datatype} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set boxes {}
    set offset 0
    set inside 0
    while {$offset + 4 <= [string length $data]} {
        binary scan $data @${offset}Sucucu length type kind
        if {$length < 4} {
            error "$path: record of $length bytes at $offset"
        }
        set body [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]]
        switch -- $type {
            8 { set inside 1; set found {} }
            13 { binary scan $body S found_layer; lappend found $found_layer }
            14 { binary scan $body S found_type; lappend found $found_type }
            16 {
                if {$inside && $found eq [list $layer $datatype]} {
                    binary scan $body I* points
                    set xs {}
                    set ys {}
                    foreach {x y} $points {
                        lappend xs $x
                        lappend ys $y
                    }
                    lappend boxes [list [expr {[tcl::mathfunc::min {*}$xs] / 1000.0}] \
                        [expr {[tcl::mathfunc::min {*}$ys] / 1000.0}] \
                        [expr {[tcl::mathfunc::max {*}$xs] / 1000.0}] \
                        [expr {[tcl::mathfunc::max {*}$ys] / 1000.0}]]
                }
            }
            17 { set inside 0 }
        }
        incr offset $length
    }
    return $boxes
}

# refused sets: non-zero exit, a clear message, nothing written
foreach {name pattern} {
    kit            {unknown kit nokit}
    extra          {unknown parameter fingers}
    no_w           {parameter w missing}
    no_l           {parameter l missing}
    no_segments    {parameter segments missing}
    no_taps        {parameter taps missing}
    w_under        {parameter w = 0.495 is under the kit's minimum 0.5}
    w_over         {parameter w = 1000.005 is over the kit's maximum 1000}
    l_under        {parameter l = 0.495 is under the kit's minimum 0.5}
    w_off_grid     {parameter w = 0.502 is off the 0.01 um grid of Magic's device generators}
    l_off_grid     {parameter l = 4.001 is off the 0.01 um grid of Magic's device generators}
    w_half         {parameter w = 0.995 is off the 0.01 um grid of Magic's device generators}
    l_half         {parameter l = 0.545 is off the 0.01 um grid of Magic's device generators}
    w_text         {parameter w is not a number: wide}
    segments_zero  {parameter segments must be a whole number of at least 1, not 0}
    segments_half  {parameter segments must be a whole number of at least 1, not 2.5}
    tap_zero       {tap 0 is outside the string, whose joints run from 1 to 7}
    tap_end        {tap 8 is outside the string, whose joints run from 1 to 7}
    tap_negative   {tap -1 is outside the string}
    tap_text       {tap x is not a whole number of segments}
    tap_order      {taps must rise along the string from a, and 2 follows 3}
    tap_twice      {taps must rise along the string from a, and 2 follows 2}
} {
    test rstring-refuses-$name "rppd string refuses $name" -body {
        set folder [makeDirectory refused_rstring_$name]
        lassign [build $name $folder [file join $cases bad_rstring.sets]] status output
        list $status [regexp -- $pattern $output] [glob -nocomplain -directory $folder *]
    } -result {1 1 {}}
}

foreach {label file name pattern} {
    garbled      garbled_rstring.sets garbled {unreadable parameter line}
    empty        empty.sets           a       {no parameter set in}
    missing      no_such.sets         a       {no parameter sets at}
    unknown_set  edge_rstring.sets    d       {no parameter set d in}
} {
    test rstring-refuses-$label "a $label set file is refused" -body {
        set folder [makeDirectory refused_rstring_$label]
        lassign [build $name $folder [file join $cases $file]] status output
        list $status [regexp -- $pattern $output] [glob -nocomplain -directory $folder *]
    } -result {1 1 {}}
}

# drawn strings: ports, taps and segments from the parameters
test rstring-netlist-divider "rppd_string_c joins six segments with taps after one and three" -body {
    set folder [makeDirectory drawn_divider]
    lassign [build c $folder] status output
    set text [slurp [file join $folder rppd_string_c.spice]]
    list $status [regexp -all -inline -line {^[.X].*$} $text]
} -result {0 {{.subckt rppd_string_c a t1 t2 b sub} {XR1 a t1 sub rppd w=2u l=20u} {XR2 t1 n2 sub rppd w=2u l=20u} {XR3 n2 t2 sub rppd w=2u l=20u} {XR4 t2 n4 sub rppd w=2u l=20u} {XR5 n4 n5 sub rppd w=2u l=20u} {XR6 n5 b sub rppd w=2u l=20u} {XD1 sub sub sub rppd w=2u l=20u} {XD2 sub sub sub rppd w=2u l=20u} .ends}}

test rstring-netlist-ladder "rppd_string_a brings out every joint in order from a" -body {
    set folder [makeDirectory drawn_ladder]
    lassign [build a $folder] status output
    set text [slurp [file join $folder rppd_string_a.spice]]
    list $status [regexp -line -inline {^\.subckt.*$} $text] [regexp -all -line {^XR\d+ \S+ \S+ sub rppd w=0.5u l=4u$} $text] \
        [regexp -line {^XR4 t3 t4 sub } $text] [regexp -line {^XR8 t7 b sub } $text]
} -result {0 {{.subckt rppd_string_a a t1 t2 t3 t4 t5 t6 t7 b sub}} 8 1 1}

test rstring-labels "every port of rppd_string_c is labelled on metal in the top cell" -body {
    set folder [makeDirectory labelled_divider]
    build c $folder
    set labels {}
    foreach {- layer name} [regexp -all -inline -line {^rlabel (metal\d) -?\d+ -?\d+ -?\d+ -?\d+ \d+ (\S+)$} \
            [slurp [file join $folder rppd_string_c.mag]]] {
        lappend labels $name
    }
    lsort $labels
} -result {a b sub t1 t2}

# the kit's decks find no rppd without EXTBlock, which Magic leaves out
test rstring-extblock "EXTBlock covers every rppd body of rppd_string_b by 0.18 um at least" -body {
    set folder [makeDirectory extblock_bias]
    build b $folder
    set gds [file join $folder rppd_string_b.gds]
    set blocks [boundaries $gds 111 0]
    set bodies [boundaries $gds 128 0]
    set bare 0
    foreach body $bodies {
        lassign $body x1 y1 x2 y2
        set covered 0
        foreach block $blocks {
            lassign $block bx1 by1 bx2 by2
            if {$bx1 <= $x1 - 0.18 && $by1 <= $y1 - 0.18 && $bx2 >= $x2 + 0.18 && $by2 >= $y2 + 0.18} {
                set covered 1
            }
        }
        if {!$covered} {
            incr bare
        }
    }
    list [llength $bodies] [expr {[llength $blocks] > 0}] $bare
} -result {6 1 0}

test rstring-smallest "the shortest segments, one or two of them, are drawn" -body {
    set drawn {}
    foreach name {single pair} {
        set folder [makeDirectory edge_rstring_$name]
        lassign [build $name $folder [file join $cases edge_rstring.sets]] status output
        lappend drawn $status [file exists [file join $folder rppd_string_$name.gds]]
    }
    set drawn
} -result {0 1 0 1}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
