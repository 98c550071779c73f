# Shared by the report scripts

namespace eval reports {}

# the report is replaced only once it is complete
proc reports::replace {path text} {
    set channel [open $path.new w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.new $path
}
