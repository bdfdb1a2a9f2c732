# Resistor netlist, sizing and placement

# Load the harness and the library
source [file join [file dirname [file dirname [file normalize [info script]]]] harness.tcl]
harness::use_library
set root $harness::root
set scratch [harness::scratch resistor_netlist]

# Save a cell into the scratch folder and read its layout file
proc saved_layout {cell} {
    set here [pwd]
    cd $::scratch
    save $cell
    cd $here
    return [harness::slurp [file join $::scratch $cell.mag]]
}

# Give the rectangles of one layer of a layout file
proc layer_rects {text layer} {
    set rects {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> name]} {
            set inside [expr {$name eq $layer}]
        } elseif {$inside && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            lappend rects [list $x0 $y0 $x1 $y1]
        }
    }
    return $rects
}

# Compare the 100 kOhm string with its hand-written netlist
harness::case hundred_kilohm_matches_expected {
    set cell [matchstack::resistor -r 100000 -w 0.35 -netlist $scratch]
    harness::equal "cell name" $cell resistor_w0p35_r100k
    set written [harness::slurp [file join $scratch $cell.spice]]
    set expected [harness::slurp [file join $root tests cases $cell.spice]]
    harness::equal "netlist of $cell" $written $expected
}

# Check the port order against the layout's port indices
harness::case hundred_kilohm_port_order {
    load resistor_w0p35_r100k
    set order {}
    foreach name {p n b} {
        lappend order [port $name index]
    }
    harness::equal "port indices of p n b" $order {1 2 3}
}

# Name cells by width and value in kOhm
harness::case default_names {
    harness::equal "2.7 MOhm" [matchstack::resistor_name 0.35 2700000] resistor_w0p35_r2700k
    harness::equal "20 MOhm" [matchstack::resistor_name 0.35 20000000] resistor_w0p35_r20000k
    harness::equal "12.345 kOhm" [matchstack::resistor_name 1.41 12345] resistor_w1p41_r12p345k
    harness::equal "device of W 5.73 um" [matchstack::resistor_model 5.73] sky130_fd_pr__res_xhigh_po_5p73
    harness::equal "device of W 0.69 um" [matchstack::resistor_model 0.69] sky130_fd_pr__res_xhigh_po_0p69
}

# Reproduce the card's value of a 0.35 by 100 um segment
# ngspice reads 737.38 kOhm for this segment at tt with 0.1 V across it.
harness::case card_value_of_long_segment {
    set value [matchstack::segment_value 0.35 [expr {100 - [matchstack::rule resistor_l_extra]}]]
    if {abs($value - 737380.9) > 1} {
        error "card value $value ohm, expected 737380.9 ohm"
    }
}

# Choose the squarest count for each signed-off size
# The string with dummies must come closer to square than one segment more or
# one fewer would.
harness::case default_count_is_squarest {
    foreach {resistance segments body} {100000 6 2.13  2700000 23 15.785  20000000 59 45.825} {
        set plan [matchstack::resistor_plan 0.35 $resistance ""]
        harness::equal "plan of $resistance ohm" $plan [list $segments $body]
        set skews {}
        foreach count [list [expr {$segments - 1}] $segments [expr {$segments + 1}]] {
            set share [expr {double($resistance) / $count}]
            lassign [matchstack::string_extent 0.35 $count [matchstack::segment_body 0.35 $share]] across along
            lappend skews [expr {abs(log($across / $along))}]
        }
        lassign $skews fewer chosen more
        if {$chosen > $fewer || $chosen > $more} {
            error "$resistance ohm: $segments segments are not the squarest, skews $skews"
        }
    }
}

# Keep the drawn value within half a grid step per segment of the asked one
harness::case drawn_within_half_step {
    foreach width {0.35 0.69 1.41 2.85 5.73} {
        foreach resistance {5000 100000 2700000 20000000} {
            lassign [matchstack::resistor_plan $width $resistance ""] segments body
            set drawn [expr {$segments * [matchstack::segment_value $width $body]}]
            set step [expr {[matchstack::segment_value $width 1.0] - [matchstack::segment_value $width 0.995]}]
            if {abs($drawn - $resistance) > $segments * $step / 2 + 1e-6} {
                error "W $width um, $resistance ohm: drawn $drawn ohm with $segments segments of $body um"
            }
        }
    }
}

# State the asked and the drawn value in the title, one line per segment
harness::case given_count_one_line_per_segment {
    set cell [matchstack::resistor -r 2700000 -w 0.69 -segments 7 -netlist $scratch]
    set lines [split [harness::slurp [file join $scratch $cell.spice]] \n]
    harness::equal "title" [lindex $lines 0] \
        "* resistor_w0p69_r2700k: res_xhigh_po string asked 2700000 ohm, drawn 2699950 ohm, 7 segments of W 0.69 um, L 122.27 um"
    set segments [lsearch -all -inline -regexp $lines {^X\d+ }]
    harness::equal "segment lines" [llength $segments] 7
    harness::equal "lines of the kit device" \
        [llength [lsearch -all -inline $segments "* b sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=122.27"]] 7
    harness::equal "first segment" [lindex $segments 0] "X0 p join1 b sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=122.27"
    harness::equal "last segment" [lindex $segments end] "X6 join6 n b sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=122.27"
    harness::equal "lines with m=" [lsearch -all -inline -regexp $lines {\sm=}] {}
}

# Draw a dummy at both ends and both heads of every column
harness::case columns_with_dummies {
    set cell [matchstack::resistor -r 20000 -w 0.35 -segments 3 -netlist $scratch]
    set text [saved_layout $cell]
    harness::equal "bodies" [llength [layer_rects $text xpolyres]] 5
    harness::equal "heads" [llength [layer_rects $text xpolycontact]] 10
    set lines [split [harness::slurp [file join $scratch $cell.spice]] \n]
    harness::equal "segment lines" [llength [lsearch -all -regexp $lines {^X\d+ }]] 3
}

# Put n on the upper head for an odd count and on the lower head for an even one
harness::case n_follows_the_count {
    foreach {segments side} {1 upper 2 lower 3 upper 4 lower} {
        set cell [matchstack::resistor -r 40000 -w 0.35 -segments $segments -name resistor_ends -netlist $scratch]
        set text [saved_layout $cell]
        matchstack::delete_cell $cell
        foreach port {p n} {
            if {![regexp -line "^rlabel metal1 -?\\d+ (-?\\d+) -?\\d+ -?\\d+ 0 $port\$" $text -> bottom($port)]} {
                error "no metal 1 label $port with $segments segments"
            }
        }
        set found [expr {$bottom(n) > $bottom(p) ? "upper" : "lower"}]
        harness::equal "head of n with $segments segments" $found $side
        harness::equal "p on a lower head with $segments segments" [expr {$bottom(p) <= $bottom(n)}] 1
    }
}

exit [harness::finish]
