# Resistor size rejection

# Load the harness and the library
source [file join [file dirname [file dirname [file normalize [info script]]]] harness.tcl]
harness::use_library
set scratch [harness::scratch resistor_rejects]

# Size cases start from a 100 kOhm string at the narrowest width
harness::sizes matchstack::resistor {-r 100000 -w 0.35} $scratch

# Refuse values just past each limit
# One segment of the shortest body, 0.35 um, reads 3548.966 ohm at W 0.35 um
# and 212.034 ohm at W 5.73 um. Above 397084849.78 ohm the square count
# passes 256.
harness::refused r_zero -r {-r 0}
harness::refused r_negative -r {-r -100000}
harness::refused r_under_one_shortest_segment -r {-r 3548.96}
harness::refused r_under_one_shortest_wide_segment -r {-r 212.03 -w 5.73}
harness::refused r_over_largest_square_count -r {-r 397084850}

# Refuse widths off the kit's list
harness::refused w_one_step_under_narrowest -w {-w 0.345}
harness::refused w_one_step_over_narrowest -w {-w 0.355}
harness::refused w_between_kit_widths -w {-w 1}
harness::refused w_one_step_over_widest -w {-w 5.735}

# Refuse counts just past each limit
# At 100 kOhm, 28 segments have a body of 0.355 um and 29 one of 0.335 um.
harness::refused segments_zero -segments {-segments 0}
harness::refused segments_negative -segments {-segments -2}
harness::refused segments_over_largest -segments {-segments 257 -r 2700000}
harness::refused segments_too_short -segments {-segments 29}

# Refuse garbled and missing values
harness::refused r_missing -r {-r {}}
harness::refused r_with_unit -r {-r 100k}
harness::refused r_word -r {-r hundred}
harness::refused r_infinite -r {-r Inf}
harness::refused r_not_a_number -r {-r NaN}
harness::refused w_missing -w {-w {}}
harness::refused w_word -w {-w narrow}
harness::refused segments_fraction -segments {-segments 2.5}
harness::refused segments_word -segments {-segments six}
harness::refused unknown_option -l {-l 10}

# Refuse a cell name that would become a path
harness::case name_with_path_refused {
    harness::raises {matchstack::resistor -r 100000 -w 0.35 -name ../leftover -netlist $scratch} "*parameter -name:*"
    harness::equal "netlist left on disk" [glob -nocomplain -directory $scratch *] {}
}

# Name the limits in the refusals
harness::case short_value_refusal_names_least {
    harness::raises {matchstack::resistor -r 3000 -w 0.35 -netlist $scratch} \
        "matchstack: parameter -r: 3000 ohm is below 3548.966 ohm, one segment of the shortest body, 0.35 um, at W 0.35 um"
}
harness::case width_refusal_lists_kit_widths {
    harness::raises {matchstack::resistor -r 100000 -w 1 -netlist $scratch} \
        "matchstack: parameter -w: 1 um is not a width of the kit's res_xhigh_po, expected one of 0.35, 0.69, 1.41, 2.85, 5.73 um"
}
harness::case short_segment_refusal_names_body {
    harness::raises {matchstack::resistor -r 100000 -w 0.35 -segments 29 -netlist $scratch} \
        "matchstack: parameter -segments: count 29 gives each segment a body of 0.335 um, below the minimum of 0.35 um"
}

# Accept sizes on each limit
harness::accepted r_at_one_shortest_segment {-r 3549}
harness::accepted r_at_one_shortest_wide_segment {-r 212.04 -w 5.73}
harness::accepted r_at_largest_square_count {-r 397084849}
harness::accepted segments_at_one {-segments 1}
harness::accepted segments_at_shortest_body {-segments 28}
harness::accepted segments_at_largest {-segments 256 -r 2700000}
foreach width {0.35 0.69 1.41 2.85 5.73} {
    harness::accepted w_kit_$width [list -w $width]
}
harness::accepted w_with_trailing_zero {-w 0.350}

exit [harness::finish]
