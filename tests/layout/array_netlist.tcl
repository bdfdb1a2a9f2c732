# Array reference netlist

# Load the harness and the library
source [file join [file dirname [file dirname [file normalize [info script]]]] harness.tcl]
harness::use_library
set root $harness::root
set scratch [harness::scratch array_netlist]

# Compare the 7-by-2 array with its hand-written netlist
harness::case seven_by_two_matches_expected {
    set cell [matchstack::array -device nfet_01v8 -parallel 7 -series 2 -w 2 -l 1 -netlist $scratch]
    harness::equal "cell name" $cell array_nfet_7x2_w2_l1
    set written [harness::slurp [file join $scratch $cell.spice]]
    set expected [harness::slurp [file join $root tests cases $cell.spice]]
    harness::equal "netlist of $cell" $written $expected
}

# Check the port order against the layout's port indices
harness::case seven_by_two_port_order {
    load array_nfet_7x2_w2_l1
    set order {}
    foreach name {d g s b} {
        lappend order [port $name index]
    }
    harness::equal "port indices of d g s b" $order {1 2 3 4}
}

# Count unit instances and refuse any multiplier
harness::case eight_by_eight_one_line_per_unit {
    set cell [matchstack::array -device pfet_01v8 -parallel 8 -series 8 -w 0.5 -l 4 -netlist $scratch]
    set lines [split [harness::slurp [file join $scratch $cell.spice]] \n]
    set units [lsearch -all -inline -regexp $lines {^X\d+ }]
    harness::equal "unit lines" [llength $units] 64
    harness::equal "lines with m=" [lsearch -all -inline -regexp $lines {\sm=}] {}
    harness::equal "pfet lines" [llength [lsearch -all -inline $units "* sky130_fd_pr__pfet_01v8 w=0.5 l=4"]] 64
}

exit [harness::finish]
