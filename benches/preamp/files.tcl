# File helpers of the stage's studies

namespace eval benchfiles {}

# Read a whole file
proc benchfiles::read {path} {
    if {![file readable $path]} {
        error "$path cannot be read"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

# Write a whole file
proc benchfiles::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
