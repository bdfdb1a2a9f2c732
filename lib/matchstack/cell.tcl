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
# Takes the names of the rails under the row, which set how far the body tap
# lies from the diffusion. Returns the device's short name, the width and the
# length.
proc matchstack::check_unit {options {rails {source drain body}} {shortest ""}} {
    if {$shortest eq ""} {
        set shortest [rule l_min]
    }
    set device [check_device -device [dict get $options -device]]
    set width [check_length -w [dict get $options -w] [rule w_min] [rule w_max]]
    set widest [widest_unit $rails]
    if {round($width / [rule grid]) > round($widest / [rule grid])} {
        reject -w "$width um is above $widest um, the widest unit whose diffusion stays within latch-up reach of its row's tap"
    }
    set length [check_length -l [dict get $options -l] $shortest [rule l_max]]
    return [list $device $width $length]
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

# Accept an on or off switch written as 1 or 0
proc matchstack::check_switch {parameter value} {
    if {$value ni {0 1}} {
        reject $parameter "'$value' is not 1 or 0"
    }
    return $value
}

# Surround a drawn row with a ring on the body, or leave its body rail bare
# The body rail is carried out to both sides of the ring. Returns the box
# that takes the body's port label.
proc matchstack::body_port {device ringed extent body_rails} {
    if {!$ringed} {
        return [lindex $body_rails 0]
    }
    set ring [draw_ring $device $extent]
    lassign [dict get $ring metal] left - right -
    foreach rail $body_rails {
        lassign $rail - y0 - y1
        rect metal1 $left $y0 $right $y1
    }
    return [dict get $ring label]
}
