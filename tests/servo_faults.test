# The servo's start-up gains and hold, by patched copies of the CSA through the start-up run and
# the recovery bench. Needs the primitive cells and build/frontend/frontend.spice (make schematic).

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches runs.tcl]
set limits [file join $root signoff frontend.limits.toml]
set schematic [file join $root build frontend frontend.spice]
set work [file join $root build tests servo_faults]
file delete -force $work
file mkdir $work

# ff_cold settles inside the 2 us limit with the start-up gains in place, so a patch that
# breaks them shows there as a miss
set startup_corner ff_cold
set recovery_corner tt

# The channel's netlist built from a copy of its sources with PATCH applied
proc patched {name patch} {
    set copy [file join $::work $name]
    file mkdir [file join $copy frontend]
    foreach file {csa.spice frontend.spice} {
        file copy -force [file join $::root frontend $file] [file join $copy frontend $file]
    }
    exec patch -d $copy -p1 -i [file join $::root tests cases $patch]
    exec tclsh [file join $::root frontend schematic.tcl] [file join $copy frontend.spice] \
        [file join $::root build primitives] [file join $copy frontend csa.spice] \
        [file join $copy frontend frontend.spice]
    return [file join $copy frontend.spice]
}

# The start-up run's table for the POR scenario, as corner -> {settle_us verdict}
proc startup_table {name netlist corners} {
    set outdir [file join $::work $name.startup]
    catch {exec tclsh [file join $::root checks startup.tcl] -scenario por $netlist $outdir {*}$corners}
    set table [file join $outdir startup.txt]
    if {![file readable $table]} {
        error "the start-up run wrote no table for $name"
    }
    set channel [open $table]
    set text [read $channel]
    close $channel
    set rows [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 7 && [lindex $words 1] eq "por" && [lindex $words 0] in $corners} {
            dict set rows [lindex $words 0] [list [lindex $words 3] [lindex $words 6]]
        }
    }
    foreach corner $corners {
        if {![dict exists $rows $corner]} {
            error "no row for $corner in the start-up table of $name"
        }
    }
    return $rows
}

# Settling time of the POR scenario at one corner
proc settle {name netlist corner} {
    set value [lindex [dict get [startup_table $name $netlist [list $corner]] $corner] 0]
    if {![string is double -strict $value]} {
        error "no settling time for $name at $corner: $value"
    }
    return $value
}

# recovery_us of the recovery bench at one corner
proc recovery {name netlist corner} {
    set head [runs::header [runs::corner $::limits $corner]]
    lappend head ".include $netlist"
    set log [runs::run [file join $::work $name.recovery] [file join $::root benches recovery.sp] $head]
    return [runs::single [runs::figures $log] recovery_us "the recovery run of $name"]
}

# the CSA's own start-up at the five corners, run once for the two cases below
set own_rows [startup_table own $schematic {tt ss_hot ss_cold ff_cold ff_hot}]

test servo-startup-own {the CSA settles inside 2 us of POR rising at the corner the faults use} -body {
    set value [lindex [dict get $own_rows $startup_corner] 0]
    puts "servo-startup-own: $startup_corner settles in $value us"
    expr {[string is double -strict $value] && $value <= 2.0}
} -result 1

test servo-startup-corners {the start-up run passes at every corner: settling, 97 fC sensitivity and rails} -body {
    set failed {}
    dict for {corner row} $own_rows {
        puts "servo-startup-corners: $corner settles in [lindex $row 0] us, [lindex $row 1]"
        if {[lindex $row 1] ne "pass"} {
            lappend failed $corner
        }
    }
    set failed
} -result {}

test servo-no-startup-gain {without its start-up gains the CSA misses the 2 us settling limit} -body {
    set value [settle no_startup_gain [patched no_startup_gain csa_no_startup_gain.patch] $startup_corner]
    puts "servo-no-startup-gain: $startup_corner settles in $value us"
    expr {$value > 2.0}
} -result 1

test servo-boost-both {boosting the fast and slow paths by the same 40 misses the 2 us settling limit} -body {
    set value [settle boost_both [patched boost_both csa_boost_both.patch] $startup_corner]
    puts "servo-boost-both: $startup_corner settles in $value us"
    expr {$value > 2.0}
} -result 1

test servo-no-hold {without the integrator's hold the CSA recovers later from 16 pC} -body {
    set own [recovery own $schematic $recovery_corner]
    set bare [recovery no_hold [patched no_hold csa_no_hold.patch] $recovery_corner]
    puts "servo-no-hold: recovery at $recovery_corner $own us with the hold, $bare us without"
    expr {$bare > $own}
} -result 1

cleanupTests
