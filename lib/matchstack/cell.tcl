# Cell options and construction

# Read option-value pairs over their defaults
# Every key must be one of the defaults, so a misspelt option is refused.
proc matchstack::parse_options {usage defaults arguments} {
    if {[llength $arguments] % 2 != 0} {
        return -code error "matchstack: usage: $usage"
    }
    set options $defaults
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            reject $key "unknown option, expected one of [join [dict keys $defaults] {, }]"
        }
        dict set options $key $value
    }
    return $options
}

# Check the unit device and its size
# Returns the device's short name, the width and the length.
proc matchstack::check_unit {options} {
    return [list \
        [check_device -device [dict get $options -device]] \
        [check_length -w [dict get $options -w] [rule w_min] [rule w_max]] \
        [check_length -l [dict get $options -l] [rule l_min] [rule l_max]]]
}

# Take the cell name given with -name, or the default one
proc matchstack::check_name {options default} {
    set cell [dict get $options -name]
    if {$cell eq ""} {
        return $default
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cell]} {
        reject -name "cell name '$cell' is not a plain identifier"
    }
    return $cell
}

# Draw a cell and write its netlist, or leave neither behind
proc matchstack::build_cell {cell directory text script} {
    if {[catch {
        new_cell $cell
        uplevel 1 $script
        write_netlist $directory $cell $text
    } message failure]} {
        delete_cell $cell
        file delete -force [file join $directory $cell.spice]
        return -options $failure $message
    }
    return $cell
}
