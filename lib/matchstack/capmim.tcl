# Common-centroid MIM capacitor array

# Draw and netlist an array of equal cap_mim_m3_1 units
# Options: -counts lists the units of each capacitor, -w and -l give the
# unit's size, and -netlist names the netlist folder.
proc matchstack::capmim {args} {
    set options [parse_options \
        "matchstack::capmim -counts {N1 ?N2?} -w W -l L ?-netlist DIR? ?-name CELL?" \
        {-counts "" -w "" -l "" -netlist build/netlist -name ""} $args]

    # Check every parameter before anything is drawn
    set counts [check_capacitor_counts -counts [dict get $options -counts]]
    set width [check_length -w [dict get $options -w] [rule mim_min] [rule mim_max]]
    set length [check_length -l [dict get $options -l] [rule mim_min] [rule mim_max]]
    lassign [capmim_grid $counts] columns rows
    set places [capmim_places $counts $columns $rows]
    set cell [check_name $options [capmim_name $counts $width $length]]

    # Draw, then write the netlist
    set text [capmim_netlist $cell $counts $width $length]
    return [build_cell $cell [dict get $options -netlist] $text {
        draw_capmim $places $columns $rows $width $length [llength $counts]
    }]
}

# Accept one or two unit counts that can share a centroid
# Both capacitors are routed in metal 4 without a crossing, which two
# capacitors allow and three do not. Only one count may be odd, because
# an odd count needs the array's centre unit.
proc matchstack::check_capacitor_counts {parameter value} {
    if {[catch {llength $value} size] || $size < 1} {
        reject $parameter "'$value' is not a list of unit counts"
    }
    if {$size > 2} {
        reject $parameter "$size capacitors given, but an array routes at most two without crossing wires"
    }
    set total 0
    set odd 0
    foreach count $value {
        check_count $parameter $count
        incr total $count
        incr odd [expr {$count % 2}]
    }
    if {$odd > 1} {
        reject $parameter "counts {$value} are both odd, and only one capacitor can hold the centre unit"
    }
    set largest [rule count_max]
    if {$total > $largest} {
        reject $parameter "$total units in all is above $largest"
    }
    return [lmap count $value {expr {$count}}]
}

# Choose the columns and rows of the units inside the dummy ring
# An odd total needs a centre unit, so both sides are then odd.
proc matchstack::capmim_grid {counts} {
    set total [tcl::mathop::+ {*}$counts]
    set columns [expr {int(ceil(sqrt($total)))}]
    if {$total % 2} {
        if {$columns % 2 == 0} {
            incr columns
        }
        set rows [expr {int(ceil(double($total) / $columns))}]
        if {$rows % 2 == 0} {
            incr rows
        }
    } else {
        set rows [expr {int(ceil(double($total) / $columns))}]
    }
    return [list $columns $rows]
}

# Give each place of the grid its capacitor, or 0 for a dummy
# Places are taken in point-symmetric pairs from the centre outwards, so each
# capacitor's centroid is the array's centre. Each pair goes to the capacitor
# with the largest share of its units still to place, which spreads both
# capacitors from the centre to the edge. On equal shares the smaller
# capacitor goes first, so the order of the counts only swaps the labels.
# Places left over become dummies.
proc matchstack::capmim_places {counts columns rows} {
    set places [dict create]
    for {set column 0} {$column < $columns} {incr column} {
        for {set row 0} {$row < $rows} {incr row} {
            dict set places $column,$row 0
        }
    }

    # Give the centre unit to the capacitor with an odd count
    set remaining $counts
    if {$columns % 2 && $rows % 2} {
        set centre [expr {$columns / 2}],[expr {$rows / 2}]
        set index 0
        foreach count $counts {
            incr index
            if {$count % 2} {
                dict set places $centre $index
                lset remaining [expr {$index - 1}] [expr {$count - 1}]
            }
        }
    }

    # Fill the symmetric pairs in order of distance from the centre
    set pairs [lmap count $remaining {expr {$count / 2}}]
    foreach place [capmim_pair_order $columns $rows] {
        lassign $place first second
        set best 0
        set best_share 0.0
        set best_total 0
        set index 0
        foreach left $remaining total $pairs {
            incr index
            if {$left == 0} {
                continue
            }
            set share [expr {double($left) / (2 * $total)}]
            if {$best == 0 || $share > $best_share + 1e-12 ||
                    (abs($share - $best_share) <= 1e-12 && $total < $best_total)} {
                set best $index
                set best_share $share
                set best_total $total
            }
        }
        if {$best == 0} {
            break
        }
        dict set places $first $best
        dict set places $second $best
        lset remaining [expr {$best - 1}] [expr {[lindex $remaining [expr {$best - 1}]] - 2}]
    }
    return $places
}

# List the point-symmetric pairs of places, nearest the centre first
# Ties in distance are broken by angle, so the order is fixed.
proc matchstack::capmim_pair_order {columns rows} {
    set middle_x [expr {($columns - 1) / 2.0}]
    set middle_y [expr {($rows - 1) / 2.0}]
    set keyed {}
    for {set column 0} {$column < $columns} {incr column} {
        for {set row 0} {$row < $rows} {incr row} {
            set partner_column [expr {$columns - 1 - $column}]
            set partner_row [expr {$rows - 1 - $row}]
            if {$column > $partner_column || ($column == $partner_column && $row >= $partner_row)} {
                continue
            }
            set dx [expr {$column - $middle_x}]
            set dy [expr {$row - $middle_y}]
            set distance [expr {$dx * $dx + $dy * $dy}]
            set angle [expr {atan2($dy, $dx)}]
            lappend keyed [list $distance $angle [list $column,$row $partner_column,$partner_row]]
        }
    }
    return [lmap entry [lsort -real -index 0 [lsort -real -index 1 $keyed]] {lindex $entry 2}]
}

# Name a generated capacitor array
proc matchstack::capmim_name {counts width length} {
    return "capmim_[join $counts _]_w[length_tag $width]_l[length_tag $length]"
}

# Give the nominal capacitance of one unit at tt, in fF
proc matchstack::capmim_unit_ff {width length} {
    set grow [rule mim_model_growth]
    return [expr {[rule mim_model_area_ff] * ($width + $grow) * ($length + $grow)}]
}

# List the units of each capacitor, top plate first
proc matchstack::capmim_netlist {cell counts width length} {
    set model sky130_fd_pr__cap_mim_m3_1
    set instances {}
    set ports {}
    set values {}
    set unit [capmim_unit_ff $width $length]
    set index 0
    foreach count $counts {
        incr index
        lappend ports a$index
        lappend values [format %.3f [expr {$count * $unit / 1000.0}]]
        for {set number 0} {$number < $count} {incr number} {
            lappend instances [list a$index b $model w=$width l=$length]
        }
    }
    lappend ports b
    set kind [expr {[llength $counts] > 1 ? "capacitors" : "capacitor"}]
    set title "$cell: common-centroid $model array of W $width um, L $length um units,\
$kind of [join $counts { and }] units, [join $values { and }] pF at tt"
    return [netlist_text $cell $ports $instances $title]
}

# Draw the whole capacitor array
# The units inside sit on a grid surrounded by a ring of dummy units, all on
# one metal 3 bottom plate. The first capacitor's units are joined through
# the channel on their left to a bus above the plate, the second's through
# the channel on their right to a bus below it. The two wires of a channel
# never cross, and neither do the short straps that reach them.
proc matchstack::draw_capmim {places columns rows width length capacitors} {
    set gap_x [capmim_channel]
    set gap_y [rule mim_row_gap]
    set pitch_x [expr {$width + $gap_x}]
    set pitch_y [expr {$length + $gap_y}]
    set wire [rule metal4_wire]
    set clear [rule metal4_wide_space]
    set plate_inset [expr {[rule mim_over_contact] - [rule metal4_over_mim_contact]}]
    set strap [rule mim_strap]
    set margin [rule mim_plate_margin]

    # Paint every unit, dummies included
    set lowest {}
    set highest {}
    for {set column -1} {$column <= $columns} {incr column} {
        for {set row -1} {$row <= $rows} {incr row} {
            set x [expr {($column + 1) * $pitch_x}]
            set y [expr {($row + 1) * $pitch_y}]
            draw_mim_unit $x $y $width $length
            set capacitor 0
            if {[dict exists $places $column,$row]} {
                set capacitor [dict get $places $column,$row]
            }
            set middle [expr {$y + $length / 2.0}]
            switch -- $capacitor {
                0 {
                    draw_mim_dummy_tie $x $y $width
                }
                1 {
                    # Strap the unit to the first wire of the channel on its left
                    set edge [expr {$x + $plate_inset}]
                    rect metal4 [expr {$edge - $clear - $wire}] [expr {$middle - $strap / 2.0}] \
                        $edge [expr {$middle + $strap / 2.0}]
                    if {![dict exists $lowest $column] || $middle < [dict get $lowest $column]} {
                        dict set lowest $column $middle
                    }
                }
                2 {
                    # Strap the unit to the second wire of the channel on its right
                    set edge [expr {$x + $width - $plate_inset}]
                    rect metal4 $edge [expr {$middle - $strap / 2.0}] \
                        [expr {$edge + $clear + $wire}] [expr {$middle + $strap / 2.0}]
                    if {![dict exists $highest $column] || $middle > [dict get $highest $column]} {
                        dict set highest $column $middle
                    }
                }
            }
        }
    }

    # Paint the bottom plate under every unit
    set plate_left [expr {-$margin}]
    set plate_bottom [expr {-$margin}]
    set plate_right [expr {($columns + 1) * $pitch_x + $width + $margin}]
    set plate_top [expr {($rows + 1) * $pitch_y + $length + $margin}]
    rect metal3 $plate_left $plate_bottom $plate_right $plate_top

    # Run the wires of each channel to the buses
    set bus [rule mim_bus]
    set bus_gap [rule mim_bus_gap]
    set top_bus [list [expr {$plate_top + $bus_gap}] [expr {$plate_top + $bus_gap + $bus}]]
    set bottom_bus [list [expr {$plate_bottom - $bus_gap - $bus}] [expr {$plate_bottom - $bus_gap}]]
    set first_wires {}
    dict for {column middle} $lowest {
        set x1 [expr {($column + 1) * $pitch_x + $plate_inset - $clear}]
        set x0 [expr {$x1 - $wire}]
        rect metal4 $x0 [expr {$middle - $strap / 2.0}] $x1 [lindex $top_bus 1]
        lappend first_wires $x0 $x1
    }
    set second_wires {}
    dict for {column middle} $highest {
        set x0 [expr {($column + 1) * $pitch_x + $width - $plate_inset + $clear}]
        set x1 [expr {$x0 + $wire}]
        rect metal4 $x0 [lindex $bottom_bus 0] $x1 [expr {$middle + $strap / 2.0}]
        lappend second_wires $x0 $x1
    }

    # Paint and label the buses
    set first [list [tcl::mathfunc::min {*}$first_wires] [lindex $top_bus 0] \
        [tcl::mathfunc::max {*}$first_wires] [lindex $top_bus 1]]
    rect metal4 {*}$first
    set extent [list $plate_left $plate_bottom $plate_right [lindex $top_bus 1]]
    if {$capacitors > 1} {
        set second [list [tcl::mathfunc::min {*}$second_wires] [lindex $bottom_bus 0] \
            [tcl::mathfunc::max {*}$second_wires] [lindex $bottom_bus 1]]
        rect metal4 {*}$second
        lset extent 1 [lindex $bottom_bus 0]
    }

    # Ring the array and tie the ring to the plate
    set tie_room [rule mim_tie_room]
    lset extent 0 [expr {[lindex $extent 0] - $tie_room}]
    set ring [draw_ring nfet_01v8 $extent]
    draw_mim_plate_tie [dict get $ring metal] $plate_left $plate_bottom $plate_top

    # Label the ports in netlist order
    label_port a1 1 metal4 {*}$first
    set index 1
    if {$capacitors > 1} {
        label_port a2 2 metal4 {*}$second
        set index 2
    }
    label_port b [expr {$index + 1}] metal1 {*}[dict get $ring label] ground
}

# Give the width of the channels between columns
# Each channel holds one wire of each capacitor at the wide-metal spacing
# from the top plates and from each other.
proc matchstack::capmim_channel {} {
    set clear [rule metal4_wide_space]
    set inset [expr {[rule mim_over_contact] - [rule metal4_over_mim_contact]}]
    set needed [expr {3 * $clear + 2 * [rule metal4_wire] - 2 * $inset}]
    return [format_length [expr {max($needed, [rule mim_column_gap])}]]
}

# Paint one unit's cap layer, contact and top plate
proc matchstack::draw_mim_unit {x y width length} {
    set inset [rule mim_over_contact]
    set over [rule metal4_over_mim_contact]
    rect mimcap $x $y [expr {$x + $width}] [expr {$y + $length}]
    rect mimcapcontact [expr {$x + $inset}] [expr {$y + $inset}] \
        [expr {$x + $width - $inset}] [expr {$y + $length - $inset}]
    rect metal4 [expr {$x + $inset - $over}] [expr {$y + $inset - $over}] \
        [expr {$x + $width - $inset + $over}] [expr {$y + $length - $inset + $over}]
}

# Tie a dummy's top plate down to the bottom plate
# The via sits in the gap below the unit, clear of its cap layer.
proc matchstack::draw_mim_dummy_tie {x y width} {
    set via [rule via3]
    set clear [rule mim_to_via3]
    set over [rule metal4_over_via3]
    set middle [expr {$x + $width / 2.0}]
    set top [expr {$y - $clear}]
    set bottom [expr {$top - $via}]
    rect via3 [expr {$middle - $via / 2.0}] $bottom [expr {$middle + $via / 2.0}] $top
    rect metal4 [expr {$middle - $via / 2.0 - $over}] [expr {$bottom - $over}] \
        [expr {$middle + $via / 2.0 + $over}] [expr {$y + [rule mim_over_contact]}]
}

# Join the ring's metal 1 to the bottom plate on the ring's left side
# A metal 3 strap leaves the plate at its middle and drops through via2 and
# via1 to a metal 1 pad on the ring.
proc matchstack::draw_mim_plate_tie {ring_metal plate_left plate_bottom plate_top} {
    lassign $ring_metal ring_left - - -
    set middle [expr {($plate_bottom + $plate_top) / 2.0}]
    set pad [rule mim_tie_pad]
    set half [expr {$pad / 2.0}]
    set via1 [rule via1]
    set via2 [rule via2]
    set gap [rule via_space]
    set x0 $ring_left
    set x1 [expr {$x0 + $pad + $gap + $pad}]
    rect metal1 $x0 [expr {$middle - $half}] [expr {$x0 + $pad}] [expr {$middle + $half}]
    rect metal2 $x0 [expr {$middle - $half}] $x1 [expr {$middle + $half}]
    rect via1 [expr {$x0 + ($pad - $via1) / 2.0}] [expr {$middle - $via1 / 2.0}] \
        [expr {$x0 + ($pad + $via1) / 2.0}] [expr {$middle + $via1 / 2.0}]
    set x2 [expr {$x1 - $pad}]
    rect via2 [expr {$x2 + ($pad - $via2) / 2.0}] [expr {$middle - $via2 / 2.0}] \
        [expr {$x2 + ($pad + $via2) / 2.0}] [expr {$middle + $via2 / 2.0}]
    rect metal3 $x2 [expr {$middle - $half}] $plate_left [expr {$middle + $half}]
}
