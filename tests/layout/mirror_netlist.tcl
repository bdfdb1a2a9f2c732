# Mirror reference netlist

# Load the harness and the library
source [file join [file dirname [file dirname [file normalize [info script]]]] harness.tcl]
harness::use_library
set root $harness::root
set scratch [harness::scratch mirror_netlist]

# Compare the 1:64 mirror with its hand-written netlist
harness::case one_to_sixty_four_matches_expected {
    set cell [matchstack::mirror -device nfet_01v8 -input {8 1} -output {1 8} -w 2 -l 1 -netlist $scratch]
    harness::equal "cell name" $cell mirror_nfet_8x1_1x8_w2_l1
    set written [harness::slurp [file join $scratch $cell.spice]]
    set expected [harness::slurp [file join $root tests cases $cell.spice]]
    harness::equal "netlist of $cell" $written $expected
}

# Count the units of each side of the 1:8 mirror
harness::case one_to_eight_units_by_side {
    set cell [matchstack::mirror -device pfet_01v8 -input {28 1} -output {7 2} -w 2 -l 1 -netlist $scratch]
    set lines [split [harness::slurp [file join $scratch $cell.spice]] \n]
    harness::equal "title" [lindex $lines 0] \
        "* $cell: 1:8 mirror of 28x1 input against 7x2 output sky130_fd_pr__pfet_01v8, W 2 um, L 1 um"
    set units [lsearch -all -inline -regexp $lines {^X\d+ }]
    harness::equal "unit lines" [llength $units] 42
    harness::equal "input units" [llength [lsearch -all -regexp $units {^X\d+ in in s b }]] 28
    harness::equal "output units at out" [llength [lsearch -all -regexp $units {^X\d+ out in o\d_1 b }]] 7
    harness::equal "output units at s" [llength [lsearch -all -regexp $units {^X\d+ o\d_1 in s b }]] 7
    harness::equal "lines with m=" [lsearch -all -inline -regexp $lines {\sm=}] {}
}

# Check the port order against the layout's port indices
harness::case one_to_eight_port_order {
    load mirror_pfet_28x1_7x2_w2_l1
    set order {}
    foreach name {in out s b} {
        lappend order [port $name index]
    }
    harness::equal "port indices of in out s b" $order {1 2 3 4}
}

exit [harness::finish]
