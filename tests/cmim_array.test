package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set build [file join $root primitives build.tcl]
source [file join $root primitives lib params.tcl]
source [file join $root primitives lib netlist.tcl]
source [file join $root primitives lib cmim.tcl]

proc build {name folder {sets ""}} {
    set status [catch {exec [info nameofexecutable] $::build cmim_array $name $folder {*}$sets 2>@1} output]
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
    kit            {unknown kit nokit}
    extra          {unknown parameter fingers}
    no_w           {parameter w missing}
    no_l           {parameter l missing}
    no_rows        {parameter rows missing}
    no_columns     {parameter columns missing}
    no_groups      {parameter groups missing}
    w_under        {parameter w = 1.99 is under the kit's minimum 2.0}
    l_under        {parameter l = 1.99 is under the kit's minimum 2.0}
    w_over         {parameter w = 30.01 is over the kit's maximum 30.0}
    l_over         {parameter l = 30.01 is over the kit's maximum 30.0}
    w_off_grid     {parameter w = 5.005 is off the 0.01 um grid of Magic's device generators}
    l_off_grid     {parameter l = 7.015 is off the 0.01 um grid of Magic's device generators}
    w_text         {parameter w is not a number: five}
    rows_zero      {parameter rows must be a whole number of at least 1, not 0}
    columns_zero   {parameter columns must be a whole number of at least 1, not 0}
    rows_half      {parameter rows must be a whole number of at least 1, not 1.5}
    grid_over      {3 rows by 11 columns make 65 units with the dummies, over 64}
    grid_over_wide {11 rows by 3 columns make 65 units with the dummies, over 64}
    groups_short   {parameter groups add up to 3 units, but the grid holds 4}
    groups_over    {parameter groups add up to 5 units, but the grid holds 4}
    group_zero     {parameter groups must hold whole numbers of at least 1, not 0}
    group_half     {parameter groups must hold whole numbers of at least 1, not 1.5}
    groups_empty   {parameter groups must list the units of each group}
} {
    test cmim-refuses-$name "cmim_array refuses $name" -body {
        set folder [makeDirectory refused_cmim_$name]
        lassign [build $name $folder [file join $cases bad_cmim.sets]] status output
        list $status [regexp -- $pattern $output] [glob -nocomplain -directory $folder *]
    } -result {1 1 {}}
}

foreach {name file pattern} {
    garbled garbled_cmim.sets {unreadable parameter line}
    garbled garbled.sets      {unreadable parameter line}
    a       empty.sets        {no parameter set in}
    a       none.sets         {no parameter sets at}
} {
    test cmim-refuses-[file rootname $file] "cmim_array refuses the sets file $file" -body {
        set folder [makeDirectory refused_cmim_file_[file rootname $file]]
        lassign [build $name $folder [file join $cases $file]] status output
        list $status [regexp -- $pattern $output] [glob -nocomplain -directory $folder *]
    } -result {1 1 {}}
}

# the arrangement: groups of the right size, centroids at the centre
proc centroids {rows columns groups} {
    set assigned [cmim::arrangement $rows $columns $groups]
    set found {}
    for {set group 1} {$group <= [llength $groups]} {incr group} {
        set count 0
        set row_sum 0.0
        set column_sum 0.0
        set index 0
        foreach unit $assigned {
            if {$unit == $group} {
                incr count
                set row_sum [expr {$row_sum + $index / $columns - ($rows - 1) / 2.0}]
                set column_sum [expr {$column_sum + $index % $columns - ($columns - 1) / 2.0}]
            }
            incr index
        }
        lappend found [list $count [format %.3f [expr {$row_sum / $count}]] [format %.3f [expr {$column_sum / $count}]]]
    }
    return $found
}

test cmim-arrangement-a "set a is a checkerboard of two groups of 8, both centred" -body {
    list [cmim::arrangement 4 4 {8 8}] [centroids 4 4 {8 8}]
} -result {{1 2 1 2 2 1 2 1 1 2 1 2 2 1 2 1} {{8 0.000 0.000} {8 0.000 0.000}}}

# the centre goes to the smallest odd group, whichever place it has in the list
test cmim-arrangement-centre "the single unit of set b takes the centre in either order" -body {
    list [cmim::arrangement 3 3 {1 8}] [cmim::arrangement 3 3 {8 1}]
} -result {{2 2 2 2 1 2 2 2 2} {1 1 1 1 2 1 1 1 1}}

test cmim-arrangement-c "set c: the two single units share the innermost pair, the others are centred" -body {
    centroids 2 4 {1 2 4 1}
} -result {{1 -0.500 -0.500} {2 0.000 0.000} {4 0.000 0.000} {1 0.500 0.500}}

test cmim-arrangement-odd "three odd groups round an odd grid: one takes the centre, two share a pair" -body {
    centroids 3 5 {3 5 7}
} -result {{3 0.000 0.000} {5 -0.200 0.000} {7 0.143 0.000}}

# netlist and ports of a drawn array
test cmim-netlist-c "cmim_array_c has its groups and 16 dummies, top plates first" -body {
    set folder [makeDirectory drawn_cmim_c]
    lassign [build c $folder] status output
    set text [slurp [file join $folder cmim_array_c.spice]]
    set counts {}
    foreach group {1 2 3 4} {
        lappend counts [regexp -all -line "^XC\\d+ t$group b$group cap_cmim w=7u l=7u\$" $text]
    }
    list $status [regexp -line {^\.subckt cmim_array_c t1 b1 t2 b2 t3 b3 t4 b4 dum$} $text] $counts \
        [regexp -all -line {^XD\d+ dum dum cap_cmim w=7u l=7u$} $text] \
        [regexp -all -line {^X\S+ b} $text] [regexp -all -line {^X} $text] \
        [file exists [file join $folder cmim_array_c.gds]]
} -result {0 1 {1 2 4 1} 16 0 24 1}

test cmim-labels "every port of cmim_array_a is labelled on metal in the top cell" -body {
    set folder [makeDirectory labelled_cmim_a]
    build a $folder
    set labels {}
    foreach {- layer name} [regexp -all -inline -line {^rlabel (metal\d) -?\d+ -?\d+ -?\d+ -?\d+ \d+ (\S+)$} \
            [slurp [file join $folder cmim_array_a.mag]]] {
        lappend labels $layer $name
    }
    lsort -stride 2 -index 1 $labels
} -result {metal4 b1 metal4 b2 metal5 dum metal4 t1 metal4 t2}

# no cap_rfcmim: the generator's guard ring would add a p+ ring and a PWell block
test cmim-no-guard "cmim_array_b holds no tap, diffusion or well block" -body {
    set folder [makeDirectory unguarded_cmim_b]
    build b $folder
    regexp -all -line {^<< (ptap|ntap|pdiff|ndiff|psubstratepdiff|pblock|pwell)} [slurp [file join $folder cmim_array_b.mag]]
} -result 0

test cmim-edges "the smallest, largest and widest arrays and the fullest grid are drawn" -body {
    set drawn {}
    foreach name {smallest largest most long} {
        set folder [makeDirectory edge_cmim_$name]
        lassign [build $name $folder [file join $cases edge_cmim.sets]] status output
        lappend drawn $status [file exists [file join $folder cmim_array_$name.gds]]
    }
    set drawn
} -result {0 1 0 1 0 1 0 1}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
