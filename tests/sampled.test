package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set folder [file join $root build sampled]
file delete -force $folder
file mkdir $folder
cd $root

proc build {family name sets} {
    set status [catch {exec [info nameofexecutable] primitives/build.tcl $family $name $::folder \
        [file join $::cases $sets] 2>@1} output]
    return [list $status $output]
}

# size cases: each W or L lies between two 0.01 um steps
foreach {family key value} {
    nmos_mirror  w  5.495
    pmos_mirror  w  1.365
    cc_pair      w  2.895
    moscap_array l  4.595
    rppd_string  w  0.995
    switch       wn 4.175
} {
    test sampled-$family "the sampled $family set is refused with the grid message" -body {
        lassign [build $family $family sampled.sets] status output
        list $status [string match "*parameter $key = $value is off the 0.01 um grid of Magic's device generators*" $output] \
            [glob -nocomplain -directory $folder ${family}_$family.*]
    } -result {1 1 {}}
}

# the same sets on the nearest 0.01 um step are drawn
foreach family {nmos_mirror pmos_mirror cc_pair moscap_array rppd_string switch} {
    test sampled-on-grid-$family "the $family set on the 0.01 um grid is drawn" -body {
        lassign [build $family $family sampled_on_grid.sets] status output
        list $status [file exists [file join $folder ${family}_$family.gds]]
    } -result {0 1}
}

test sampled-on-grid-signoff "the sets on the 0.01 um grid pass signoff's drc and lvs" -body {
    set status [catch {exec signoff run tests/cases/sampled_devices.toml --only drc,lvs \
        --out [file join $folder signoff_devices] 2>@1} output]
    list $status [lindex [split [string trim $output] \n] end]
} -match glob -result {0 {SIGNOFF PARTIAL sampled_devices*}}

# ring cases: drawn, contacted all round, and clean in the kit's DRC and LVS
set rings {nwell_ring nwell_1 nwell_ring nwell_2 nwell_ring nwell_3 sub_ring sub_1 sub_ring sub_2}
foreach {family name} $rings {
    test sampled-$name "the sampled ring $name is drawn and contacted on every side" -body {
        lassign [build $family $name sampled.sets] status output
        set check [catch {exec [info nameofexecutable] checks/ringcheck.tcl [file join $folder ${family}_$name.mag] \
            [file join $cases sampled.rings] $name 2>@1} verdict]
        list $status $check $verdict
    } -result [list 0 0 "ringcheck ${family}_$name ring: closed"]

    test sampled-klvs-$name "the sampled ring $name matches in the kit's KLayout LVS" -body {
        set cell ${family}_$name
        catch {exec [info nameofexecutable] checks/klvs.tcl $cell [file join $folder $cell.gds] \
            [file join $folder $cell.spice] [file join $folder klvs $cell] 2>@1} output
        lindex [split [string trim $output] \n] end
    } -result "klvs ${family}_$name: match"
}

test sampled-rings-drc "the sampled rings pass the kit's DRC in signoff" -body {
    set status [catch {exec signoff run tests/cases/sampled_rings.toml --only drc \
        --out [file join $folder signoff_rings] 2>@1} output]
    list $status [lindex [split [string trim $output] \n] end]
} -match glob -result {0 {SIGNOFF PARTIAL sampled_rings*}}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
