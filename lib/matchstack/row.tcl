# Row of unit chains on one diffusion strip

# Place the contact columns and gates of one strip
# Takes the series count of each chain in row order, and returns the x spans
# of the columns, the gates of each chain and the strip's ends.
proc matchstack::strip_plan {x chains length} {
    set contact [rule contact]
    set gap [rule contact_to_gate]
    set columns {}
    set gate_spans {}
    set start $x
    set x [expr {$x + [rule diff_over_contact]}]
    lappend columns [list $x [expr {$x + $contact}]]
    set x [expr {$x + $contact}]
    foreach series $chains {
        set x [expr {$x + $gap}]
        set gates {}
        for {set gate 0} {$gate < $series} {incr gate} {
            if {$gate > 0} {
                set x [expr {$x + [rule series_gate_space]}]
            }
            lappend gates [list $x [expr {$x + $length}]]
            set x [expr {$x + $length}]
        }
        lappend gate_spans $gates
        set x [expr {$x + $gap}]
        lappend columns [list $x [expr {$x + $contact}]]
        set x [expr {$x + $contact}]
    }
    set end [expr {$x + [rule diff_over_contact]}]
    return [dict create columns $columns chains $gate_spans start $start end $end]
}

# Place a row's dummies and active strip along x
proc matchstack::row_plan {chains length} {
    set left [strip_plan 0.0 {1} $length]
    set x [expr {[dict get $left end] + [rule diff_space]}]
    set active [strip_plan $x $chains $length]
    set x [expr {[dict get $active end] + [rule diff_space]}]
    set right [strip_plan $x {1} $length]
    return [dict create left $left active $active right $right end [dict get $right end]]
}

# Place the metal 1 rails below a strip and the body tap under them
# Takes the rail names from the strip downwards, the last being the body rail.
# Returns the y span of each rail under the key rails, and of the tap contact
# and of the tap.
proc matchstack::rail_levels {names} {
    set rail [rule metal1_rail]
    set space [rule metal1_space]
    set rails [dict create]
    set top [expr {-[rule poly_endcap] - $space}]
    foreach name $names {
        dict set rails $name [list [expr {$top - $rail}] $top]
        set top [expr {$top - $rail - $space}]
    }
    set levels [dict create rails $rails]
    lassign [dict get $rails [lindex $names end]] body_bottom body_top
    set contact_top [expr {$body_top - [rule metal1_over_via]}]
    set contact_bottom [expr {$body_bottom + [rule metal1_over_via]}]
    dict set levels tap_contact [list $contact_bottom $contact_top]
    dict set levels tap [list [expr {$contact_bottom - [rule tap_over_contact]}] \
        [expr {$contact_top + [rule tap_over_contact]}]]
    return $levels
}

# Give the largest unit width whose diffusion lies within latch-up reach of its row's tap
# The kit's deck grows each tap contact by the reach and flags any diffusion outside it.
proc matchstack::widest_unit {rails} {
    lassign [dict get [rail_levels $rails] tap_contact] - top
    set steps [expr {int(floor(($top + [rule latchup_reach]) / [rule grid] + 1e-6))}]
    return [format_length [expr {$steps * [rule grid]}]]
}

# Paint the diffusion, gates and contact columns of one strip
proc matchstack::draw_strip {table plan width length} {
    set contact_bottom [rule diff_beside_contact]
    set contact_top [expr {$width - [rule diff_beside_contact]}]
    rect [dict get $table diff] [dict get $plan start] 0 [dict get $plan end] $width
    foreach gates [dict get $plan chains] {
        foreach span $gates {
            lassign $span x0 x1
            rect poly $x0 -[rule poly_endcap] $x1 [expr {$width + [rule poly_endcap]}]
            if {[dict exists $table gate]} {
                rect [dict get $table gate] $x0 0 $x1 $width
            }
        }
    }
    foreach span [dict get $plan columns] {
        lassign $span x0 x1
        rect [dict get $table contact] $x0 $contact_bottom $x1 $contact_top
    }
}

# Run each contact column down in li to its rail
# A role is the name of a rail in the levels, or gate with the top of the
# gate contact strip, which the column then runs up to.
proc matchstack::draw_columns {plan width roles levels {gate_top ""}} {
    set contact [rule contact]
    set via_margin [rule metal1_over_via]
    set contact_bottom [rule diff_beside_contact]
    set column_top [expr {$width - [rule diff_beside_contact] + [rule li_over_contact]}]
    if {[llength $roles] != [llength [dict get $plan columns]]} {
        error "matchstack: [llength $roles] column roles for [llength [dict get $plan columns]] columns"
    }
    foreach span [dict get $plan columns] role $roles {
        lassign $span x0 x1
        if {$role eq "gate" && $gate_top ne ""} {
            rect li $x0 [expr {$contact_bottom - [rule li_over_contact]}] $x1 $gate_top
            continue
        }
        if {![dict exists $levels rails $role] || $role eq [lindex [dict keys [dict get $levels rails]] end]} {
            error "matchstack: unknown column role '$role'"
        }
        set via_top [expr {[lindex [dict get $levels rails $role] 1] - $via_margin}]
        set via_bottom [expr {$via_top - $contact}]
        rect li $x0 $via_bottom $x1 $column_top
        rect mcon $x0 $via_bottom $x1 $via_top
    }
}

# Paint the body tap along the row and its metal 1 rail
proc matchstack::draw_tap {table cell_end levels} {
    set via_end [rule metal1_end_over_via]
    lassign [dict get $levels tap] tap_bottom tap_top
    lassign [dict get $levels tap_contact] contact_bottom contact_top
    lassign [dict get $levels rails body] rail_bottom rail_top
    set contact_start [rule tap_over_contact]
    set contact_end [expr {$cell_end - [rule tap_over_contact]}]
    rect [dict get $table tap] 0 $tap_bottom $cell_end $tap_top
    rect [dict get $table tap_contact] $contact_start $contact_bottom $contact_end $contact_top
    rect li [expr {$contact_start - [rule li_over_contact]}] $contact_bottom \
        [expr {$contact_end + [rule li_over_contact]}] $contact_top
    rect mcon $contact_start $contact_bottom $contact_end $contact_top
    set body_rail [list [expr {$contact_start - $via_end}] $rail_bottom [expr {$contact_end + $via_end}] $rail_top]
    rect metal1 {*}$body_rail
    return $body_rail
}

# Paint the well of a pfet row from its tap to a given top
proc matchstack::draw_row_well {table cell_end levels top} {
    set well [dict get $table well]
    if {$well eq ""} {
        return
    }
    set margin [rule well_over_diff]
    set tap_bottom [lindex [dict get $levels tap] 0]
    rect $well -$margin [expr {$tap_bottom - $margin}] [expr {$cell_end + $margin}] $top
}

# Draw a row of chains between two dummies, with its rails and body tap
# Each contact column has a role: source and drain run down to their rails,
# gate runs up into the gate contact strip. Returns the four rails as boxes,
# the gate spans of each chain under the key chains, and the extent of all
# that is drawn apart from the well.
proc matchstack::draw_row {device width length chains roles} {
    set table [device $device]
    set contact [rule contact]
    set via_margin [rule metal1_over_via]
    set via_end [rule metal1_end_over_via]

    # Plan dummies and the active strip along x
    set plan [row_plan $chains $length]
    set active [dict get $plan active]
    set cell_end [dict get $plan end]

    # Plan the gate contact strip above the strip and the rails below it
    set bus_bottom [expr {$width + [rule poly_bus_gap]}]
    set gate_contact_bottom [expr {$bus_bottom + [rule poly_over_contact]}]
    set gate_contact_top [expr {$gate_contact_bottom + $contact}]
    set bus_top [expr {$gate_contact_top + [rule poly_over_contact]}]
    set levels [rail_levels {source drain body}]

    # Paint the well of a pfet
    draw_row_well $table $cell_end $levels [expr {$width + [rule well_over_diff]}]

    # Paint the active strip, its gates and contact columns
    set start [dict get $active start]
    set end [dict get $active end]
    draw_strip $table $active $width $length
    foreach gates [dict get $active chains] {
        foreach span $gates {
            lassign $span x0 x1
            rect poly $x0 $width $x1 $bus_bottom
        }
    }

    # Join the gates in poly and bring them up to the gate rail
    set gate_contact_start [expr {$start + [rule diff_over_contact]}]
    set gate_contact_end [expr {$end - [rule diff_over_contact]}]
    rect poly $start $bus_bottom $end $bus_top
    rect pc $gate_contact_start $gate_contact_bottom $gate_contact_end $gate_contact_top
    rect li [expr {$gate_contact_start - [rule li_over_contact]}] $gate_contact_bottom \
        [expr {$gate_contact_end + [rule li_over_contact]}] $gate_contact_top
    rect mcon $gate_contact_start $gate_contact_bottom $gate_contact_end $gate_contact_top
    set gate_rail [list [expr {$gate_contact_start - $via_end}] [expr {$gate_contact_bottom - $via_margin}] \
        [expr {$gate_contact_end + $via_end}] [expr {$gate_contact_top + $via_margin}]]
    rect metal1 {*}$gate_rail

    # Run each column to its rail
    draw_columns $active $width $roles $levels $gate_contact_top
    lassign [dict get $levels rails source] source_bottom source_top
    lassign [dict get $levels rails drain] drain_bottom drain_top
    set source_rail [list $start $source_bottom $end $source_top]
    set drain_rail [list $start $drain_bottom $end $drain_top]
    rect metal1 {*}$source_rail
    rect metal1 {*}$drain_rail

    # Paint the body tap and the two dummies, every terminal on the body
    set body_rail [draw_tap $table $cell_end $levels]
    foreach side {left right} {
        draw_dummy $table [dict get $plan $side] $width [lindex [dict get $levels tap_contact] 0]
    }
    set extent [list 0.0 [lindex [dict get $levels tap] 0] $cell_end $bus_top]
    return [dict create gate $gate_rail source $source_rail drain $drain_rail body $body_rail \
        chains [dict get $active chains] extent $extent]
}

# Draw one dummy device tied to the body
# Its gate drops below the diffusion to a poly contact that shares the dummy's local interconnect.
proc matchstack::draw_dummy {table plan width tap_contact_bottom} {
    set contact [rule contact]
    set contact_bottom [rule diff_beside_contact]
    set contact_top [expr {$width - [rule diff_beside_contact]}]
    set column_top [expr {$contact_top + [rule li_over_contact]}]
    lassign [lindex [dict get $plan chains] 0 0] gate_start gate_end
    lassign [lindex [dict get $plan columns] 0] first_start first_end
    lassign [lindex [dict get $plan columns] 1] last_start last_end
    rect [dict get $table diff] [dict get $plan start] 0 [dict get $plan end] $width
    rect [dict get $table contact] $first_start $contact_bottom $first_end $contact_top
    rect [dict get $table contact] $last_start $contact_bottom $last_end $contact_top

    set grid [rule grid]
    set centre [expr {floor(($gate_start + $gate_end) / 2.0 / $grid + 1e-6) * $grid}]
    set pad_top [expr {-[rule poly_contact_to_diff]}]
    set contact_top_y [expr {$pad_top - [rule poly_over_contact]}]
    set contact_bottom_y [expr {$contact_top_y - $contact}]
    set pad_bottom [expr {$contact_bottom_y - [rule poly_over_contact]}]
    set half_pad [expr {$contact / 2.0 + [rule poly_over_contact]}]
    set pad_start [expr {min($gate_start, $centre - $half_pad)}]
    set pad_end [expr {max($gate_end, $centre + $half_pad)}]
    rect poly $gate_start $pad_top $gate_end [expr {$width + [rule poly_endcap]}]
    rect poly $pad_start $pad_bottom $pad_end $pad_top
    rect pc [expr {$centre - $contact / 2.0}] $contact_bottom_y [expr {$centre + $contact / 2.0}] $contact_top_y
    rect li $first_start $tap_contact_bottom $last_end $column_top
}
