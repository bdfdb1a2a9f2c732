# Common-centroid differential pair

# Draw and netlist a pair of unit devices in two cross-coupled rows
# Options: -device -units -w -l, -ring 0 to leave out the guard ring, and
# -netlist for the netlist folder. -units counts the units of one side.
proc matchstack::pair {args} {
    set options [parse_options \
        "matchstack::pair -device D -units N -w W -l L ?-ring 0|1? ?-netlist DIR? ?-name CELL?" \
        {-device "" -units "" -w "" -l "" -ring 1 -netlist build/netlist -name ""} $args]

    # Check every parameter before anything is drawn
    lassign [check_unit $options [pair_rails] [pair_shortest]] device width length
    set units [check_count -units [dict get $options -units]]
    if {$units % 2} {
        reject -units "count $units is odd, and each of the two rows holds half of each side"
    }
    set ringed [check_switch -ring [dict get $options -ring]]
    set cell [check_name $options [pair_name $device $units $width $length $ringed]]

    # Draw, then write the netlist
    set text [pair_netlist $cell $device $units $width $length]
    return [build_cell $cell [dict get $options -netlist] $text {
        draw_pair $device $units $width $length $ringed
    }]
}

# Name the rails under each row of a pair, from the strip down
proc matchstack::pair_rails {} {
    return {source drain_a drain_b body}
}

# Give the shortest unit whose gate contacts clear their neighbours
# Each gate has its own poly pad, which is wider than a short gate.
proc matchstack::pair_shortest {} {
    set pad [expr {[rule contact] + 2 * [rule poly_beside_contact]}]
    set column [expr {[rule contact] + 2 * [rule contact_to_gate]}]
    return [format_length [expr {[rule poly_space] + $pad - $column}]]
}

# Name a generated pair cell
proc matchstack::pair_name {device units width length {ringed 1}} {
    set kind [lindex [split $device _] 0]
    set name "pair_${kind}_${units}_w[length_tag $width]_l[length_tag $length]"
    return [expr {$ringed ? $name : "${name}_noring"}]
}

# List the units of a pair, side 1 first
proc matchstack::pair_netlist {cell device units width length} {
    set model [dict get [device $device] model]
    set instances {}
    foreach {drain gate} {d1 g1 d2 g2} {
        for {set unit 0} {$unit < $units} {incr unit} {
            lappend instances [list $drain $gate s b $model w=$width l=$length]
        }
    }
    set title "$cell: common-centroid pair of $units and $units $model, W $width um, L $length um"
    return [netlist_text $cell {d1 d2 g1 g2 s b} $instances $title]
}

# Give the side of each unit of the lower row
# The row starts with side 1 and continues in pairs of one side that share a
# drain column, 1 2 2 1 1 2 2 1 and so on. The upper row takes the other side
# at every place, so both sides have the same centroid in x and in y.
proc matchstack::pair_sides {count} {
    set sides {}
    for {set unit 0} {$unit < $count} {incr unit} {
        lappend sides [expr {(($unit + 1) / 2) % 2 == 0 ? 1 : 2}]
    }
    return $sides
}

# Give each contact column of a pair row its rail
# Columns alternate between drain and source, starting with a drain.
proc matchstack::pair_roles {sides} {
    set roles {}
    for {set column 0} {$column <= [llength $sides]} {incr column} {
        if {$column % 2} {
            lappend roles source
            continue
        }
        set owners [lsort -unique [lrange $sides [expr {max($column - 1, 0)}] $column]]
        if {[llength $owners] != 1} {
            error "matchstack: drain column $column is shared by both sides"
        }
        lappend roles [expr {$owners == 1 ? "drain_a" : "drain_b"}]
    }
    return $roles
}

# Place the gate contacts above a pair row and the two gate rails
# The near rail takes side 1 and the far rail side 2. The upper row is the
# lower one reflected about the far rail, so the far rail serves both rows.
proc matchstack::pair_gate_levels {width} {
    set rail [rule metal1_rail]
    set space [rule metal1_space]
    set contact_bottom [expr {$width - [rule diff_beside_contact] + [rule li_over_contact] \
        + [rule li_space] + [rule li_over_contact]}]
    set contact_top [expr {$contact_bottom + [rule contact]}]
    set near_bottom [expr {$contact_top + [rule li_over_contact] - [rule metal1_over_via]}]
    set near [list $near_bottom [expr {$near_bottom + $rail}]]
    set far_bottom [expr {$near_bottom + $rail + $space}]
    set far [list $far_bottom [expr {$far_bottom + $rail}]]
    set axis [expr {2 * $far_bottom + $rail}]
    return [dict create contact [list $contact_bottom $contact_top] near $near far $far axis $axis]
}

# Draw one row of a pair in its own frame, dummies, tap and rails included
# Returns the x spans of the active strip and of the row.
proc matchstack::draw_pair_row {table width length sides levels gates} {
    set contact [rule contact]
    set via_margin [rule metal1_over_via]
    set plan [row_plan [lrepeat [llength $sides] 1] $length]
    set active [dict get $plan active]
    draw_strip $table $active $width $length
    draw_columns $active $width [pair_roles $sides] $levels

    # Contact each gate on its own pad and run it up to its rail in li
    lassign [dict get $gates contact] contact_bottom contact_top
    set pad_bottom [expr {$contact_bottom - [rule poly_over_contact]}]
    set pad_top [expr {$contact_top + [rule poly_over_contact]}]
    set half_pad [expr {$contact / 2.0 + [rule poly_beside_contact]}]
    set grid [rule grid]
    foreach span [dict get $active chains] side $sides {
        lassign [lindex $span 0] gate_start gate_end
        set centre [expr {floor(($gate_start + $gate_end) / 2.0 / $grid + 1e-6) * $grid}]
        rect poly $gate_start $width $gate_end $pad_bottom
        rect poly [expr {min($gate_start, $centre - $half_pad)}] $pad_bottom \
            [expr {max($gate_end, $centre + $half_pad)}] $pad_top
        set left [expr {$centre - $contact / 2.0}]
        set right [expr {$centre + $contact / 2.0}]
        rect pc $left $contact_bottom $right $contact_top
        lassign [dict get $gates [expr {$side == 1 ? "near" : "far"}]] rail_bottom rail_top
        set via_bottom [expr {$rail_bottom + $via_margin}]
        set via_top [expr {$rail_top - $via_margin}]
        rect li $left [expr {$contact_bottom - [rule li_over_contact]}] $right $via_top
        rect mcon $left $via_bottom $right $via_top
    }

    # Paint the tap and the dummies
    set body_rail [draw_tap $table [dict get $plan end] $levels]
    foreach side {left right} {
        draw_dummy $table [dict get $plan $side] $width [lindex [dict get $levels tap_contact] 0]
    }
    return [dict create start [dict get $active start] end [dict get $active end] \
        cell_end [dict get $plan end] body $body_rail]
}

# Draw the whole pair cell
# Each rail of the lower row is joined to its copy in the upper row by a
# metal 1 strap at the left end, the innermost rail by the innermost strap,
# so that no strap crosses another rail. The two near gate rails are joined
# round the end of the far rail on the right.
proc matchstack::draw_pair {device units width length {ringed 1}} {
    set table [device $device]
    set rail [rule metal1_rail]
    set space [rule metal1_space]
    set sides [pair_sides $units]
    set upper_sides [lmap side $sides {expr {3 - $side}}]
    set levels [rail_levels [pair_rails]]
    set gates [pair_gate_levels $width]
    set axis [dict get $gates axis]

    # Draw the lower row, then the upper row reflected
    set lower [draw_pair_row $table $width $length $sides $levels $gates]
    draw_mirrored $axis {
        set upper [draw_pair_row $table $width $length $upper_sides $levels $gates]
    }
    set start [dict get $lower start]
    set end [dict get $lower end]

    # Join each row rail to its copy with a strap at the left end
    set strap_right [expr {-$space}]
    set straps {}
    foreach name [pair_rails] {
        set strap_left [expr {$strap_right - $rail}]
        lassign [dict get $levels rails $name] bottom top
        set rail_end [expr {$name eq "body" ? [lindex [dict get $lower body] 0] : $end}]
        rect metal1 $strap_left $bottom $rail_end $top
        rect metal1 $strap_left [expr {$axis - $top}] $rail_end [expr {$axis - $bottom}]
        rect metal1 $strap_left $bottom $strap_right [expr {$axis - $bottom}]
        dict set straps $name [list $strap_left $bottom $rail_end $top]
        set strap_right [expr {$strap_left - $space}]
    }

    # Paint the gate rails and join the near ones round the far one
    lassign [dict get $gates near] near_bottom near_top
    lassign [dict get $gates far] far_bottom far_top
    set join_left [expr {$end + $space}]
    set join_right [expr {$join_left + $rail}]
    set near_rail [list $start $near_bottom $join_right $near_top]
    rect metal1 {*}$near_rail
    rect metal1 $start [expr {$axis - $near_top}] $join_right [expr {$axis - $near_bottom}]
    rect metal1 $join_left $near_bottom $join_right [expr {$axis - $near_bottom}]
    set far_rail [list $start $far_bottom $end $far_top]
    rect metal1 {*}$far_rail

    # Paint one well over both rows of a pfet pair
    set tap_bottom [lindex [dict get $levels tap] 0]
    set left [lindex [dict get $straps body] 0]
    set right [expr {max([dict get $lower cell_end], $join_right)}]
    set extent [list $left $tap_bottom $right [expr {$axis - $tap_bottom}]]
    set well [dict get $table well]
    if {$well ne ""} {
        set margin [rule well_over_diff]
        rect $well [expr {$left - $margin}] [expr {$tap_bottom - $margin}] \
            [expr {$right + $margin}] [expr {$axis - $tap_bottom + $margin}]
    }
    set body [body_port $device $ringed $extent \
        [list [dict get $straps body] [placed [dict get $upper body]]]]

    # Label the ports in netlist order
    label_port d1 1 metal1 {*}[dict get $straps drain_a]
    label_port d2 2 metal1 {*}[dict get $straps drain_b]
    label_port g1 3 metal1 {*}$near_rail
    label_port g2 4 metal1 {*}$far_rail
    label_port s 5 metal1 {*}[dict get $straps source]
    label_port b 6 metal1 {*}$body ground
}
