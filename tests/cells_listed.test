# Configuration lists every generated cell

# Load the harness and the library's naming
source [file join [file dirname [file normalize [info script]]] harness.tcl]
harness::use_library
set root $harness::root

# Read the cell names that a configuration lists
proc configured_cells {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^cells\s*=\s*\[(.*)\]\s*$} $text -> body]} {
        error "no cells line in $path"
    }
    set names {}
    foreach item [split $body ,] {
        set item [string trim $item]
        if {![regexp {^"([A-Za-z0-9_]+)"$} $item -> name]} {
            error "unreadable cell entry '$item' in $path"
        }
        lappend names $name
    }
    return $names
}

# Name every size of the size list
proc generated_cells {path} {
    source $path
    set names {}
    foreach entry $primitives {
        set options [lrange $entry 1 end]
        set procedure [lindex $entry 0]
        if {$procedure in {array mirror pair}} {
            set device [matchstack::check_device -device [dict get $options -device]]
            set width [dict get $options -w]
            set length [dict get $options -l]
        }
        switch -- $procedure {
            array {
                set ringed [expr {[dict exists $options -ring] ? [dict get $options -ring] : 0}]
                lappend names [matchstack::array_name $device [dict get $options -parallel] \
                    [dict get $options -series] $width $length $ringed]
            }
            mirror {
                set ringed [expr {[dict exists $options -ring] ? [dict get $options -ring] : 1}]
                lappend names [matchstack::mirror_name $device [dict get $options -input] \
                    [dict get $options -output] $width $length $ringed]
            }
            pair {
                set ringed [expr {[dict exists $options -ring] ? [dict get $options -ring] : 1}]
                lappend names [matchstack::pair_name $device [dict get $options -units] $width $length $ringed]
            }
            pnp {
                lappend names [matchstack::pnp_name [matchstack::check_bipolar -device [dict get $options -device]]]
            }
            resistor {
                lappend names [matchstack::resistor_name [dict get $options -w] [dict get $options -r]]
            }
            capmim {
                lappend names [matchstack::capmim_name [dict get $options -counts] \
                    [matchstack::format_length [dict get $options -w]] [matchstack::format_length [dict get $options -l]]]
            }
            default {
                error "unknown procedure $procedure in $path"
            }
        }
    }
    return $names
}

set cases [file join $root tests cases]

# Compare the configuration with the size list
harness::case primitives_configuration_lists_every_size {
    set listed [lsort [configured_cells [file join $root signoff primitives.toml]]]
    set generated [lsort [generated_cells [file join $root cells primitives.tcl]]]
    harness::equal "cells in signoff/primitives.toml" $listed $generated
}

# Check that a missing or garbled list is refused
harness::case configuration_without_cells_refused {
    harness::raises {configured_cells [file join $cases config_without_cells.toml]} "no cells line*"
}
harness::case configuration_with_garbled_entry_refused {
    harness::raises {configured_cells [file join $cases config_garbled_cells.toml]} "unreadable cell entry*"
}

exit [harness::finish]
