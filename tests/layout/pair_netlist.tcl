# Pair netlist and placement

# Load the harness and the library
source [file join [file dirname [file dirname [file normalize [info script]]]] harness.tcl]
harness::use_library
set root $harness::root
set scratch [harness::scratch pair_netlist]

# Compare the pair of four units a side with its hand-written netlist
harness::case four_units_match_expected {
    set cell [matchstack::pair -device nfet_01v8 -units 4 -w 2 -l 1 -netlist $scratch]
    harness::equal "cell name" $cell pair_nfet_4_w2_l1
    set written [harness::slurp [file join $scratch $cell.spice]]
    set expected [harness::slurp [file join $root tests cases $cell.spice]]
    harness::equal "netlist of $cell" $written $expected
}

# Name a pair drawn without its ring
harness::case pair_without_ring_named {
    set cell [matchstack::pair -device pfet_01v8 -units 2 -w 1 -l 1 -ring 0 -netlist $scratch]
    harness::equal "cell name" $cell pair_pfet_2_w1_l1_noring
}

# Place the sides of the lower row
harness::case lower_rows_by_count {
    harness::equal "2 units" [matchstack::pair_sides 2] {1 2}
    harness::equal "4 units" [matchstack::pair_sides 4] {1 2 2 1}
    harness::equal "6 units" [matchstack::pair_sides 6] {1 2 2 1 1 2}
    harness::equal "8 units" [matchstack::pair_sides 8] {1 2 2 1 1 2 2 1}
}

# Share the centroid of both sides over the two rows
# The upper row holds the other side at every place, so each side must have
# half its units in each row and the same sum of places.
harness::case both_sides_share_centroid {
    foreach units {2 4 6 8 10 16 30} {
        set lower [matchstack::pair_sides $units]
        set upper [lmap side $lower {expr {3 - $side}}]
        foreach side {1 2} {
            set places($side) 0
            foreach row [list $lower $upper] {
                set count [llength [lsearch -all $row $side]]
                harness::equal "side $side units in a row of $units" $count [expr {$units / 2}]
                foreach place [lsearch -all $row $side] {
                    incr places($side) $place
                }
            }
        }
        harness::equal "sum of places for $units units" $places(1) $places(2)
    }
}

# Give each drain column one side
harness::case drain_columns_of_one_side {
    harness::equal "roles of 1 2 2 1" [matchstack::pair_roles {1 2 2 1}] \
        {drain_a source drain_b source drain_a}
    harness::equal "roles of 2 1" [matchstack::pair_roles {2 1}] {drain_b source drain_a}
    harness::raises {matchstack::pair_roles {1 2 1 2}} "*drain column 2 is shared by both sides"
}

# Put one unit line per unit and no m=
harness::case gm1_size_units {
    set cell [matchstack::pair -device pfet_01v8 -units 4 -w 10 -l 10 -netlist $scratch]
    set lines [split [harness::slurp [file join $scratch $cell.spice]] \n]
    set units [lsearch -all -inline -regexp $lines {^X\d+ }]
    harness::equal "unit lines" [llength $units] 8
    harness::equal "side 1 units" [llength [lsearch -all -regexp $units {^X\d+ d1 g1 s b sky130_fd_pr__pfet_01v8 w=10 l=10$}]] 4
    harness::equal "side 2 units" [llength [lsearch -all -regexp $units {^X\d+ d2 g2 s b sky130_fd_pr__pfet_01v8 w=10 l=10$}]] 4
    harness::equal "lines with m=" [lsearch -all -inline -regexp $lines {\sm=}] {}
}

exit [harness::finish]
