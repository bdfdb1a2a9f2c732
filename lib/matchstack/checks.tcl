# Parameter checks

# Raise an error that names the parameter
proc matchstack::reject {parameter message} {
    return -code error -errorcode [list MATCHSTACK PARAMETER $parameter] \
        "matchstack: parameter $parameter: $message"
}

# Accept a whole count within the drawable range
proc matchstack::check_count {parameter value} {
    if {![string is entier -strict $value]} {
        reject $parameter "count '$value' is not a whole number"
    }
    if {$value < 1} {
        reject $parameter "count $value is below 1"
    }
    set largest [rule count_max]
    if {$value > $largest} {
        reject $parameter "count $value is above $largest"
    }
    return $value
}

# Accept a length in um on the grid and within limits
proc matchstack::check_length {parameter value minimum {maximum ""}} {
    if {![string is double -strict $value]} {
        reject $parameter "'$value' is not a number in um"
    }
    set steps [expr {$value / [rule grid]}]
    if {abs($steps - round($steps)) > 1e-6} {
        reject $parameter "$value um is off the [rule grid] um grid"
    }
    if {round($steps) < round($minimum / [rule grid])} {
        reject $parameter "$value um is below the minimum of $minimum um"
    }
    if {$maximum ne "" && round($steps) > round($maximum / [rule grid])} {
        reject $parameter "$value um is above the largest modelled $maximum um"
    }
    return [format_length $value]
}

# Map a device name to its table entry
proc matchstack::check_device {parameter value} {
    variable devices
    set short [regsub {^sky130_fd_pr__} $value {}]
    if {![dict exists $devices $short]} {
        reject $parameter "unknown device '$value', expected one of [join [dict keys $devices] {, }]"
    }
    return $short
}

# Write a length without trailing zeros
proc matchstack::format_length {value} {
    set text [format %.3f $value]
    set text [string trimright $text 0]
    return [string trimright $text .]
}

# Write a length for a cell name
proc matchstack::length_tag {value} {
    return [string map {. p} [format_length $value]]
}
