# Reference netlist writer

# Compose the text of one subcircuit
# Each instance is a list of its nets followed by the model and its parameters.
proc matchstack::netlist_text {cell ports instances {title ""}} {
    set lines {}
    if {$title ne ""} {
        lappend lines "* $title"
    }
    lappend lines ".subckt $cell [join $ports { }]"
    set index 0
    foreach instance $instances {
        lappend lines "X$index [join $instance { }]"
        incr index
    }
    lappend lines ".ends $cell"
    return "[join $lines \n]\n"
}

# Write the subcircuit file atomically
# The text goes to a temporary name first, so a failed write leaves no netlist.
proc matchstack::write_netlist {directory cell text} {
    file mkdir $directory
    set path [file join $directory $cell.spice]
    set partial $path.partial
    set channel [open $partial w]
    if {[catch {puts -nonewline $channel $text} message]} {
        close $channel
        file delete -force $partial
        return -code error $message
    }
    close $channel
    file rename -force $partial $path
    return $path
}
