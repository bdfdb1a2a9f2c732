# MIM array netlist and placement

# Load the harness and the library
source [file join [file dirname [file dirname [file normalize [info script]]]] harness.tcl]
harness::use_library
set root $harness::root
set scratch [harness::scratch capmim_netlist]

# Compare the 1:8 pair with its hand-written netlist
# The title's values are 2 fF/um2 over a 20.15 um square, 0.812 pF a unit.
harness::case one_to_eight_matches_expected {
    set cell [matchstack::capmim -counts {1 8} -w 20 -l 20 -netlist $scratch]
    harness::equal "cell name" $cell capmim_1_8_w20_l20
    set written [harness::slurp [file join $scratch $cell.spice]]
    set expected [harness::slurp [file join $root tests cases $cell.spice]]
    harness::equal "netlist of $cell" $written $expected
}

# Put one unit line per unit and no m=
harness::case one_line_per_unit {
    set cell [matchstack::capmim -counts {8 8} -w 19.2 -l 19.2 -netlist $scratch]
    set lines [split [harness::slurp [file join $scratch $cell.spice]] \n]
    harness::equal "ports" [lindex $lines 1] ".subckt $cell a1 a2 b"
    harness::equal "first capacitor's units" [llength [lsearch -all -regexp $lines {^X\d+ a1 b sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2$}]] 8
    harness::equal "second capacitor's units" [llength [lsearch -all -regexp $lines {^X\d+ a2 b sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2$}]] 8
    harness::equal "lines with m=" [lsearch -all -inline -regexp $lines {\sm=}] {}
}

# Name a single capacitor's ports
# Four units of 2 fF/um2 over a 2.15 um square make 0.037 pF.
harness::case single_capacitor_ports {
    set cell [matchstack::capmim -counts {4} -w 2 -l 2 -netlist $scratch]
    harness::equal "cell name" $cell capmim_4_w2_l2
    set lines [split [harness::slurp [file join $scratch $cell.spice]] \n]
    harness::equal "ports" [lindex $lines 1] ".subckt $cell a1 b"
    harness::equal "title" [string match "*capacitor of 4 units, 0.037 pF at tt" [lindex $lines 0]] 1
}

# Size the grid inside the dummy ring
harness::case grid_by_total {
    harness::equal "1 and 8" [matchstack::capmim_grid {1 8}] {3 3}
    harness::equal "8 and 8" [matchstack::capmim_grid {8 8}] {4 4}
    harness::equal "64" [matchstack::capmim_grid {64}] {8 8}
    harness::equal "2 and 2" [matchstack::capmim_grid {2 2}] {2 2}
    harness::equal "1 and 2, odd total" [matchstack::capmim_grid {1 2}] {3 1}
    harness::equal "3 and 8, odd total" [matchstack::capmim_grid {3 8}] {5 3}
    harness::equal "2 and 4" [matchstack::capmim_grid {2 4}] {3 2}
}

# Share the centroid of every capacitor with the array's centre
# Each capacitor must hold its count of places, and the sum of its places'
# offsets from the centre must be zero in both directions.
harness::case every_capacitor_centred {
    foreach counts {{1 8} {8 1} {8 8} {64} {2 2} {1 2} {3 8} {2 4} {6 10} {1 24} {5 12} {2 254}} {
        lassign [matchstack::capmim_grid $counts] columns rows
        set places [matchstack::capmim_places $counts $columns $rows]
        set index 0
        foreach count $counts {
            incr index
            set found 0
            set sum_x 0.0
            set sum_y 0.0
            dict for {place capacitor} $places {
                if {$capacitor != $index} {
                    continue
                }
                lassign [split $place ,] column row
                incr found
                set sum_x [expr {$sum_x + $column - ($columns - 1) / 2.0}]
                set sum_y [expr {$sum_y + $row - ($rows - 1) / 2.0}]
            }
            harness::equal "units of capacitor $index in {$counts}" $found $count
            harness::equal "centroid of capacitor $index in {$counts}" \
                [format "%.6f %.6f" $sum_x $sum_y] [format "%.6f %.6f" 0 0]
        }
    }
}

# Put the odd capacitor's unit in the centre
harness::case odd_unit_in_centre {
    set places [matchstack::capmim_places {1 8} 3 3]
    harness::equal "centre" [dict get $places 1,1] 1
    harness::equal "places of the second capacitor" [llength [lsearch -all [dict values $places] 2]] 8
    set places [matchstack::capmim_places {8 1} 3 3]
    harness::equal "centre with the odd count second" [dict get $places 1,1] 2
}

# Place unequal capacitors alike in either order of the counts
# Only the labels may swap, whichever capacitor is listed first.
harness::case order_of_counts_swaps_labels_only {
    foreach counts {{2 6} {1 8} {4 12} {3 8}} {
        set reversed [lreverse $counts]
        lassign [matchstack::capmim_grid $counts] columns rows
        set forward [matchstack::capmim_places $counts $columns $rows]
        set backward [matchstack::capmim_places $reversed $columns $rows]
        dict for {place capacitor} $forward {
            set swapped [expr {$capacitor == 0 ? 0 : 3 - $capacitor}]
            harness::equal "place $place of {$counts} against {$reversed}" [dict get $backward $place] $swapped
        }
    }
}

# Spread two equal capacitors in a cross-coupled pattern
harness::case equal_pair_cross_coupled {
    set places [matchstack::capmim_places {2 2} 2 2]
    harness::equal "diagonal of the first" [list [dict get $places 0,0] [dict get $places 1,1]] {1 1}
    harness::equal "diagonal of the second" [list [dict get $places 0,1] [dict get $places 1,0]] {2 2}
}

# Leave dummies in pairs at the outside of a grid that is not full
harness::case spare_places_are_outer_dummies {
    set places [matchstack::capmim_places {2 4} 3 2]
    harness::equal "dummies" [llength [lsearch -all [dict values $places] 0]] 0
    set places [matchstack::capmim_places {1 2} 3 1]
    harness::equal "row of three" [lmap column {0 1 2} {dict get $places $column,0}] {2 1 2}
    set places [matchstack::capmim_places {4 4} 3 3]
    harness::equal "centre dummy of an even total in an odd grid" [dict get $places 1,1] 0
}

exit [harness::finish]
