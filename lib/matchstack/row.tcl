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

# Draw a row of chains between two dummies, with its rails and body tap
# Each contact column has a role: source and drain run down to their rails,
# gate runs up into the gate contact strip. Returns the four rails as boxes,
# and the gate spans of each chain under the key chains.
proc matchstack::draw_row {device width length chains roles} {
    set table [device $device]
    set diff [dict get $table diff]
    set contact_type [dict get $table contact]
    set contact [rule contact]
    set via_margin [rule metal1_over_via]
    set via_end [rule metal1_end_over_via]
    set rail [rule metal1_rail]
    set space [rule metal1_space]

    # Plan dummies and the active strip along x
    set left [strip_plan 0.0 {1} $length]
    set x [expr {[dict get $left end] + [rule diff_space]}]
    set active [strip_plan $x $chains $length]
    set x [expr {[dict get $active end] + [rule diff_space]}]
    set right [strip_plan $x {1} $length]
    set cell_end [dict get $right end]
    if {[llength $roles] != [llength [dict get $active columns]]} {
        error "matchstack: [llength $roles] column roles for [llength [dict get $active columns]] columns"
    }

    # Plan rails along y, from the gate rail at the top to the tap at the bottom
    set contact_bottom [rule diff_beside_contact]
    set contact_top [expr {$width - [rule diff_beside_contact]}]
    set column_top [expr {$contact_top + [rule li_over_contact]}]
    set bus_bottom [expr {$width + [rule poly_bus_gap]}]
    set gate_contact_bottom [expr {$bus_bottom + [rule poly_over_contact]}]
    set gate_contact_top [expr {$gate_contact_bottom + $contact}]
    set bus_top [expr {$gate_contact_top + [rule poly_over_contact]}]
    set source_rail_top [expr {-[rule poly_endcap] - $space}]
    set source_rail_bottom [expr {$source_rail_top - $rail}]
    set drain_rail_top [expr {$source_rail_bottom - $space}]
    set drain_rail_bottom [expr {$drain_rail_top - $rail}]
    set body_rail_top [expr {$drain_rail_bottom - $space}]
    set body_rail_bottom [expr {$body_rail_top - $rail}]
    set tap_contact_top [expr {$body_rail_top - $via_margin}]
    set tap_contact_bottom [expr {$body_rail_bottom + $via_margin}]
    set tap_top [expr {$tap_contact_top + [rule tap_over_contact]}]
    set tap_bottom [expr {$tap_contact_bottom - [rule tap_over_contact]}]

    # Paint the well of a pfet
    set well [dict get $table well]
    if {$well ne ""} {
        set margin [rule well_over_diff]
        rect $well -$margin [expr {$tap_bottom - $margin}] [expr {$cell_end + $margin}] [expr {$width + $margin}]
    }

    # Paint the active strip, its gates and contact columns
    set start [dict get $active start]
    set end [dict get $active end]
    rect $diff $start 0 $end $width
    foreach gates [dict get $active chains] {
        foreach span $gates {
            lassign $span x0 x1
            rect poly $x0 -[rule poly_endcap] $x1 $bus_bottom
        }
    }
    foreach span [dict get $active columns] {
        lassign $span x0 x1
        rect $contact_type $x0 $contact_bottom $x1 $contact_top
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
    foreach span [dict get $active columns] role $roles {
        lassign $span x0 x1
        switch -- $role {
            source {
                set via_top [expr {$source_rail_top - $via_margin}]
            }
            drain {
                set via_top [expr {$drain_rail_top - $via_margin}]
            }
            gate {
                rect li $x0 [expr {$contact_bottom - [rule li_over_contact]}] $x1 $gate_contact_top
                continue
            }
            default {
                error "matchstack: unknown column role '$role'"
            }
        }
        set via_bottom [expr {$via_top - $contact}]
        rect li $x0 $via_bottom $x1 $column_top
        rect mcon $x0 $via_bottom $x1 $via_top
    }
    set source_rail [list $start $source_rail_bottom $end $source_rail_top]
    set drain_rail [list $start $drain_rail_bottom $end $drain_rail_top]
    rect metal1 {*}$source_rail
    rect metal1 {*}$drain_rail

    # Paint the body tap along the whole cell
    set tap_contact_start [rule tap_over_contact]
    set tap_contact_end [expr {$cell_end - [rule tap_over_contact]}]
    rect [dict get $table tap] 0 $tap_bottom $cell_end $tap_top
    rect [dict get $table tap_contact] $tap_contact_start $tap_contact_bottom $tap_contact_end $tap_contact_top
    rect li [expr {$tap_contact_start - [rule li_over_contact]}] $tap_contact_bottom \
        [expr {$tap_contact_end + [rule li_over_contact]}] $tap_contact_top
    rect mcon $tap_contact_start $tap_contact_bottom $tap_contact_end $tap_contact_top
    set body_rail [list [expr {$tap_contact_start - $via_end}] $body_rail_bottom \
        [expr {$tap_contact_end + $via_end}] $body_rail_top]
    rect metal1 {*}$body_rail

    # Draw the two dummies, every terminal on the body
    foreach dummy [list $left $right] {
        draw_dummy $table $dummy $width $contact_bottom $contact_top $column_top $tap_contact_bottom
    }
    return [dict create gate $gate_rail source $source_rail drain $drain_rail body $body_rail \
        chains [dict get $active chains]]
}

# Draw one dummy device tied to the body
# Its gate drops below the diffusion to a poly contact that shares the dummy's local interconnect.
proc matchstack::draw_dummy {table plan width contact_bottom contact_top column_top tap_contact_bottom} {
    set contact [rule contact]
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
