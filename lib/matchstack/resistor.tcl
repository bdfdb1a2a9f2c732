# res_xhigh_po resistor string

# Draw and netlist a string of equal res_xhigh_po segments
# Options: -r the resistance in ohms, -w one of the kit's widths, -segments
# the count, which by default makes the string roughly square, and -netlist
# for the netlist folder.
proc matchstack::resistor {args} {
    set options [parse_options \
        "matchstack::resistor -r OHMS -w UM ?-segments N? ?-netlist DIR? ?-name CELL?" \
        {-r "" -w "" -segments "" -netlist build/netlist -name ""} $args]

    # Check every parameter before anything is drawn
    set width [check_resistor_width -w [dict get $options -w]]
    set resistance [check_resistance -r [dict get $options -r] $width]
    lassign [resistor_plan $width $resistance [dict get $options -segments]] segments body
    set cell [check_name $options [resistor_name $width $resistance]]

    # Draw, then write the netlist
    set text [resistor_netlist $cell $width $resistance $segments $body]
    return [build_cell $cell [dict get $options -netlist] $text {
        draw_resistor $width $segments $body
    }]
}

# Accept one of the kit's fixed res_xhigh_po widths
proc matchstack::check_resistor_width {parameter value} {
    set widths [rule resistor_widths]
    set expected "expected one of [join $widths {, }] um"
    if {![string is double -strict $value]} {
        reject $parameter "'$value' is not a width in um, $expected"
    }
    foreach width $widths {
        if {abs($value - $width) < 1e-6} {
            return $width
        }
    }
    reject $parameter "$value um is not a width of the kit's res_xhigh_po, $expected"
}

# Accept a positive resistance that one segment of the shortest body reaches
# A NaN is caught as the one value that differs from itself.
proc matchstack::check_resistance {parameter value width} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        reject $parameter "'$value' is not a resistance in ohms"
    }
    if {$value <= 0} {
        reject $parameter "resistance [format_ohms $value] ohm is not above zero"
    }
    set least [segment_value $width [rule resistor_body_min]]
    if {$value < $least} {
        reject $parameter "[format_ohms $value] ohm is below [format_ohms $least] ohm, one segment of the shortest body, [rule resistor_body_min] um, at W $width um"
    }
    return $value
}

# Give the effective width of the body on the card, current crowding included
proc matchstack::resistor_effective_width {width} {
    set effective [expr {$width - [card width_loss]}]
    set narrow [expr {[card crowding_width] - $width}]
    if {$narrow > 0} {
        set effective [expr {$effective - [card crowding] * $narrow}]
    }
    return $effective
}

# Give one head's resistance on the card
proc matchstack::head_value {width} {
    return [expr {[card head] / ([resistor_effective_width $width] + [card head_width])}]
}

# Give the resistance of one segment of a drawn body length on the card
proc matchstack::segment_value {width body} {
    set length [expr {$body + [rule resistor_l_extra] - [card length_loss]}]
    set bulk [expr {[card sheet] * $length / [resistor_effective_width $width]}]
    return [expr {$bulk + 2 * [head_value $width]}]
}

# Give the drawn body on the grid that brings a segment to its share
# The result may lie below the shortest body, or be negative.
proc matchstack::segment_body {width share} {
    set bulk [expr {$share - 2 * [head_value $width]}]
    set length [expr {$bulk * [resistor_effective_width $width] / [card sheet]}]
    set body [expr {$length + [card length_loss] - [rule resistor_l_extra]}]
    set grid [rule grid]
    return [expr {round($body / $grid) * $grid}]
}

# Give the width and height of a string, dummies included, in um
proc matchstack::string_extent {width segments body} {
    set columns [expr {$segments + 2}]
    set across [expr {$columns * $width + ($columns - 1) * [rule resistor_space]}]
    set along [expr {$body + 2 * [rule resistor_head]}]
    return [list $across $along]
}

# Choose the segment count and the body length of a string
# Without a count, take the one whose string, dummies included, comes
# closest to square.
proc matchstack::resistor_plan {width resistance segments} {
    set shortest [rule resistor_body_min]
    set grid [rule grid]
    if {$segments ne ""} {
        set segments [check_count -segments $segments]
        set body [segment_body $width [expr {double($resistance) / $segments}]]
        if {round($body / $grid) < round($shortest / $grid)} {
            reject -segments "count $segments gives each segment a body of [format_length $body] um, below the minimum of $shortest um"
        }
        return [list $segments [format_length $body]]
    }

    # Scan the counts whose body is long enough, one past the largest
    set largest [rule count_max]
    set best ""
    for {set count 1} {$count <= $largest + 1} {incr count} {
        set body [segment_body $width [expr {double($resistance) / $count}]]
        if {round($body / $grid) < round($shortest / $grid)} {
            break
        }
        lassign [string_extent $width $count $body] across along
        set skew [expr {abs(log($across / $along))}]
        if {$best eq "" || $skew < $best_skew} {
            set best $count
            set best_skew $skew
            set best_body $body
        }
    }
    if {$best > $largest} {
        reject -r "[format_ohms $resistance] ohm needs more than $largest segments for a square string"
    }
    return [list $best [format_length $best_body]]
}

# Write a resistance in ohms without trailing zeros
proc matchstack::format_ohms {value} {
    if {$value == round($value)} {
        return [format %.0f $value]
    }
    return [format_length $value]
}

# Name a generated resistor cell by its width and its value in kOhm
proc matchstack::resistor_name {width resistance} {
    return "resistor_w[length_tag $width]_r[length_tag [expr {$resistance / 1000.0}]]k"
}

# Give the kit's name of the fixed-width device
proc matchstack::resistor_model {width} {
    return "sky130_fd_pr__res_xhigh_po_[length_tag [format %.2f $width]]"
}

# List the segments of a string from p to n
# The title gives the asked value and the value of the drawn string.
proc matchstack::resistor_netlist {cell width resistance segments body} {
    set model [resistor_model $width]
    set length [format_length [expr {$body + [rule resistor_l_extra]}]]
    set nodes [list p]
    for {set joint 1} {$joint < $segments} {incr joint} {
        lappend nodes join$joint
    }
    lappend nodes n
    set instances {}
    for {set segment 0} {$segment < $segments} {incr segment} {
        lappend instances [list [lindex $nodes $segment] [lindex $nodes $segment+1] b $model w=$width l=$length]
    }
    set drawn [expr {$segments * [segment_value $width $body]}]
    set count [expr {$segments == 1 ? "1 segment" : "$segments segments"}]
    set title [format "%s: res_xhigh_po string asked %s ohm, drawn %.0f ohm, %s of W %s um, L %s um" \
        $cell [format_ohms $resistance] $drawn $count $width $length]
    return [netlist_text $cell {p n b} $instances $title]
}

# Paint one column, body and both heads, with its x at the left edge
# Returns the metal 1 boxes over the lower and the upper head.
proc matchstack::draw_segment {x width body} {
    set head [rule resistor_head]
    set inset [rule resistor_via_inset]
    set margin [rule metal1_over_via]
    set end_margin [rule metal1_end_over_via]
    set right [expr {$x + $width}]
    set top [expr {$body + 2 * $head}]
    rect xpolycontact $x 0 $right $head
    rect xpolyres $x $head $right [expr {$head + $body}]
    rect xpolycontact $x [expr {$head + $body}] $right $top

    # Cover each head with a via strip and metal 1
    set metals {}
    foreach {bottom upper} [list 0 $head [expr {$head + $body}] $top] {
        set via [list [expr {$x + $inset}] [expr {$bottom + $inset}] [expr {$right - $inset}] [expr {$upper - $inset}]]
        lassign $via a b c d
        rect mcon {*}$via
        set metal [list [expr {$a - $margin}] [expr {$b - $end_margin}] [expr {$c + $margin}] [expr {$d + $end_margin}]]
        rect metal1 {*}$metal
        lappend metals $metal
    }
    return $metals
}

# Draw the whole string in its ring
# Column 0 and the last column are the dummies. Active segment k joins the
# next one at the top when k is even and at the bottom when k is odd, so p
# sits on the lower head of the first segment.
proc matchstack::draw_resistor {width segments body} {
    set pitch [expr {$width + [rule resistor_space]}]
    set heads {}
    for {set column 0} {$column < $segments + 2} {incr column} {
        lappend heads [draw_segment [expr {$column * $pitch}] $width $body]
    }

    # Join the active segments head to head in metal 1
    for {set segment 0} {$segment < $segments - 1} {incr segment} {
        set end [expr {$segment % 2 == 0 ? 1 : 0}]
        lassign [lindex $heads $segment+1 $end] x0 y0 - y1
        lassign [lindex $heads $segment+2 $end] - - x1 -
        rect metal1 $x0 $y0 $x1 $y1
    }

    # Surround the string with a ring at the resistor spacing
    lassign [string_extent $width $segments $body] across along
    set grow [expr {[rule resistor_space] - [rule ring_space]}]
    set ring [draw_ring nfet_01v8 [list [expr {-$grow}] [expr {-$grow}] \
        [expr {$across + $grow}] [expr {$along + $grow}]]]
    lassign [dict get $ring metal] left - right -

    # Tie both heads of each dummy to the ring
    foreach column [list 0 [expr {$segments + 1}]] side [list $left $right] {
        foreach metal [lindex $heads $column] {
            lassign $metal x0 y0 x1 y1
            rect metal1 [expr {min($side, $x0)}] $y0 [expr {max($side, $x1)}] $y1
        }
    }

    # Label the ports in netlist order
    set last_end [expr {$segments % 2 == 0 ? 0 : 1}]
    label_port p 1 metal1 {*}[lindex $heads 1 0]
    label_port n 2 metal1 {*}[lindex $heads $segments $last_end]
    label_port b 3 metal1 {*}[dict get $ring label] ground
}
