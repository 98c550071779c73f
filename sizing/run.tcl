# One sizing sweep at one corner: tclsh sizing/run.tcl SWEEP CORNER FOLDER

source [file join [file dirname [file normalize [info script]]] sizing.tcl]

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh sizing/run.tcl SWEEP CORNER FOLDER"
    exit 1
}
if {[catch {sizing::run {*}$argv} message]} {
    puts stderr $message
    exit 1
}
