# Draws one primitive in Magic: tclsh primitives/build.tcl FAMILY SET FOLDER ?SETS_FILE?

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root primitives lib params.tcl]

proc quit_with {message} {
    puts stderr "build: $message"
    exit 1
}

if {[llength $argv] < 3 || [llength $argv] > 4} {
    quit_with "usage: tclsh primitives/build.tcl FAMILY SET FOLDER ?SETS_FILE?"
}
lassign $argv family name folder sets_file
set checks {
    nmos_mirror {check_mirror sg13_lv_nmos}
    pmos_mirror {check_mirror sg13_lv_pmos}
    sub_ring check_ring
    nwell_ring check_ring
    cc_pair check_pair
    npn_pair check_npn_pair
    switch check_switch
    moscap_array check_moscap
    rppd_string check_rstring
    cmim_array check_cmim
}
if {![dict exists $checks $family]} {
    quit_with "unknown family $family"
}
if {$sets_file eq ""} {
    set sets_file [file join $root primitives $family.sets]
}
set cell ${family}_$name

# parameters are checked before Magic starts, so a refused set writes nothing
if {[catch {
    set parameters [params::lookup $sets_file $name]
    set call [dict get $checks $family]
    params::[lindex $call 0] $parameters {*}[lrange $call 1 end]
} message]} {
    quit_with "$cell: $message"
}

set rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
if {![file readable $rcfile]} {
    quit_with "no Magic start-up file at $rcfile"
}
if {[auto_execok magic] eq ""} {
    quit_with "magic is not on the PATH"
}

set folder [file normalize $folder]
set run [file join $folder run $cell]
file delete -force $run
file mkdir $run
# the npn13G2 comes from the kit's KLayout PCell, since Magic's own generator draws one that the kit's DRC refuses
set device_gds ""
if {$family eq "npn_pair"} {
    if {[auto_execok klayout] eq ""} {
        quit_with "klayout is not on the PATH"
    }
    set device_gds [file join $run ${cell}_q.gds]
    set ::env(KLAYOUT_PATH) [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
    # the kit's PCell library writes its preprocessed modules under fixed names in the temporary
    # folder, so builds running side by side would delete each other's files
    set ::env(TMPDIR) [file join $run tmp]
    file mkdir $::env(TMPDIR)
    if {[catch {exec klayout -zz -rd nx=[dict get $parameters nx] -rd name=${cell}_q -rd out=$device_gds \
            -r [file join $root primitives lib npn13g2.py] < /dev/null 2>@1} message] || ![file exists $device_gds]} {
        quit_with "$cell: KLayout wrote no npn13G2 ($message)"
    }
}

set script [file join $run draw.tcl]
set channel [open $script w]
puts $channel [list set family $family]
puts $channel [list set root $root]
puts $channel [list set cell $cell]
puts $channel [list set parameters $parameters]
puts $channel [list set folder $run]
puts $channel [list set device_gds $device_gds]
puts $channel {
set status [catch {
    foreach library {params draw netlist mirror ring pair npn switch moscap rstring cmim} {
        source [file join $root primitives lib $library.tcl]
    }
    source [file join $root primitives $family.tcl]
} message]
set channel [open [file join $folder status] w]
puts $channel [expr {$status == 1 ? "error: $message\n$::errorInfo" : ($status == 0 ? "ok" : "error: code $status")}]
close $channel
quit -noprompt
}
close $channel

set log [file join $run magic.log]
catch {exec magic -dnull -noconsole -rcfile $rcfile $script < /dev/null > $log 2>@1} error_text
set status_file [file join $run status]
if {![file exists $status_file]} {
    quit_with "$cell: Magic ended without a status (see $log)"
}
set status [string trim [read [open $status_file]]]
if {$status ne "ok"} {
    quit_with "$cell: $status"
}
foreach suffix {mag gds spice} {
    if {![file exists [file join $run $cell.$suffix]]} {
        quit_with "$cell: Magic wrote no $cell.$suffix"
    }
}
# the kit's LVS deck takes a ring as a tie device only under its text label, which Magic cannot write
set ties {sub_ring sub! nwell_ring well}
if {[dict exists $ties $family]} {
    if {[auto_execok klayout] eq ""} {
        quit_with "klayout is not on the PATH"
    }
    set point [expr {-[dict get $parameters ring] / 2.0}]
    if {[catch {exec klayout -zz -rd gds=[file join $run $cell.gds] -rd text=[dict get $ties $family] \
            -rd x=$point -rd y=$point -r [file join $root primitives lib tielabel.py] < /dev/null 2>@1} message]} {
        quit_with "$cell: KLayout wrote no tie label ($message)"
    }
}
foreach suffix {mag gds spice} {
    file rename -force [file join $run $cell.$suffix] [file join $folder $cell.$suffix]
}
puts "build: $cell"
