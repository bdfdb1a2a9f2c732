# Tap ring and dummy check

# Load the harness, the library and the check
source [file join [file dirname [file dirname [file normalize [info script]]]] harness.tcl]
harness::use_library
set cases [file join $harness::root tests cases rings]
set scratch [harness::scratch ring_check]

# Check one case of tests/cases/rings
proc check_case {name} {
    global cases
    return [matchstack::ring_check [file join $cases $name.mag]]
}

# Check a list of cells and return the failure count and the printed lines
proc check_cells {folder names} {
    global scratch
    set path [file join $scratch lines.txt]
    set channel [open $path w]
    set failed [matchstack::ring_check_cells $folder $names $channel]
    close $channel
    return [list $failed [split [string trimright [harness::slurp $path] \n] \n]]
}

# Check a cell list file and return the failure count and the printed lines
proc check_list {list folder} {
    global scratch
    set path [file join $scratch lines.txt]
    set channel [open $path w]
    set failed [matchstack::ring_check_list $list $folder $channel]
    close $channel
    return [list $failed [split [string trimright [harness::slurp $path] \n] \n]]
}

# Good cells
# nfet_one_row is the base of most cases. Its one row, at y 0 to 2 um, holds a
# dummy island, an island of two units and a second dummy, over a p+ strip.
# A p+ ring of four rects that meet edge to edge runs round it, from x -1 to
# 7.57 um and y -2.33 to 3.49 um, with contacts along its bottom side.
harness::case nfet_one_row_passes {
    harness::equal "line" [check_case nfet_one_row] \
        "pass nfet_one_row: p+ ring closed around 2 nmos gates, 1 row with dummies at both ends"
}

# pfet_one_row is the same row in pfet layers with an n+ strip and n+ ring,
# all in one n-well.
harness::case pfet_one_row_passes {
    harness::equal "line" [check_case pfet_one_row] \
        "pass pfet_one_row: n+ ring closed around 2 pmos gates, 1 row with dummies at both ends"
}

# two_rows adds the base row flipped above the first, at y 5.5 to 7.5 um with
# its strip on top, and one ring round both.
harness::case two_rows_pass {
    harness::equal "line" [check_case two_rows] \
        "pass two_rows: p+ ring closed around 4 nmos gates, 2 rows with dummies at both ends"
}

# two_rows_dummies_only_above keeps only the two dummies of the upper row.
harness::case row_of_dummies_only_passes {
    harness::equal "line" [check_case two_rows_dummies_only_above] \
        "pass two_rows_dummies_only_above: p+ ring closed around 2 nmos gates, 1 row with dummies at both ends, 1 row of dummies only"
}

# Rings with a gap of one grid step
# Each ring_gap_SIDE case cuts the base ring's SIDE across its whole width,
# 0.005 um wide, at x 3.45 um or y 0.5 um. The bottom cut also splits the contacts.
harness::case ring_gap_in_bottom_side_fails {
    harness::raises {check_case ring_gap_bottom} \
        "FAIL ring_gap_bottom: p+ ring open on its bottom side at x 3.450 to 3.455 um"
}
harness::case ring_gap_in_left_side_fails {
    harness::raises {check_case ring_gap_left} \
        "FAIL ring_gap_left: p+ ring open on its left side at y 0.500 to 0.505 um"
}
harness::case ring_gap_in_top_side_fails {
    harness::raises {check_case ring_gap_top} \
        "FAIL ring_gap_top: p+ ring open on its top side at x 3.450 to 3.455 um"
}
harness::case ring_gap_in_right_side_fails {
    harness::raises {check_case ring_gap_right} \
        "FAIL ring_gap_right: p+ ring open on its right side at y 0.500 to 0.505 um"
}

# Rings with a notch of one grid step in the outer edge
# A ring is read on a line half a grid step inside its outer edge, so a notch
# fails even though the ring stays joined. ring_notch_right narrows the right
# side by 0.005 um from y 0.5 to 1 um, ring_notch_top the top side from x
# 3.45 to 3.95 um.
harness::case ring_notch_in_right_side_fails {
    harness::raises {check_case ring_notch_right} \
        "FAIL ring_notch_right: p+ ring open on its right side at y 0.500 to 1.000 um"
}
harness::case ring_notch_in_top_side_fails {
    harness::raises {check_case ring_notch_top} \
        "FAIL ring_notch_top: p+ ring open on its top side at x 3.450 to 3.950 um"
}

# Missing and wrong rings
# ring_corners_only draws the ring's four sides so that they meet only at
# their corners, which does not connect them.
harness::case ring_joined_at_corners_only_fails {
    harness::raises {check_case ring_corners_only} \
        "FAIL ring_corners_only: no p+ tap ring around the nmos gates (largest p+ tap region open on its left, right and top sides)"
}

# nfet_no_ring is the base without its ring, so the row's strip is the only tap.
harness::case nfet_without_ring_fails {
    harness::raises {check_case nfet_no_ring} \
        "FAIL nfet_no_ring: no p+ tap ring around the nmos gates (largest p+ tap region open on its left, right and top sides)"
}

# pfet_p_ring is the pfet row with a p+ ring in place of the n+ ring.
harness::case pfet_with_p_ring_fails {
    harness::raises {check_case pfet_p_ring} \
        "FAIL pfet_p_ring: no n+ tap ring around the pmos gates (largest n+ tap region open on its left, right and top sides)"
}

# Each no_ring_larger_region case has the row's strip and a small p+ block
# right of the row. The strip is the larger, and comes first in one file and
# last in the other. The block alone would leave all four sides open.
harness::case largest_tap_region_named_when_first {
    harness::raises {check_case no_ring_larger_region_first} \
        "FAIL no_ring_larger_region_first: * open on its left, right and top sides)"
}
harness::case largest_tap_region_named_when_last {
    harness::raises {check_case no_ring_larger_region_last} \
        "FAIL no_ring_larger_region_last: * open on its left, right and top sides)"
}

# Rows without a dummy at an end
# dummy_missing_left and dummy_missing_right drop one dummy island of the
# base. dummy_missing_right also lists the rects of each layer right to left.
harness::case dummy_missing_at_left_end_fails {
    harness::raises {check_case dummy_missing_left} \
        "FAIL dummy_missing_left: no dummy at the left end of row 1 (y 0.000 to 2.000 um)"
}
harness::case dummy_missing_at_right_end_fails {
    harness::raises {check_case dummy_missing_right} \
        "FAIL dummy_missing_right: no dummy at the right end of row 1 (y 0.000 to 2.000 um)"
}

# two_rows_second_dummy_untied stops the local interconnect of the upper
# row's right dummy 0.04 um short of its tap contact. It lists the rects of
# each layer from the top down.
harness::case second_row_dummy_untied_fails {
    harness::raises {check_case two_rows_second_dummy_untied} \
        "FAIL two_rows_second_dummy_untied: no dummy at the right end of row 2 (y 5.500 to 7.500 um)"
}

# dummy_gate_floating removes the poly contact of the right dummy's gate.
harness::case dummy_with_floating_gate_fails {
    harness::raises {check_case dummy_gate_floating} \
        "FAIL dummy_gate_floating: no dummy at the right end of row 1 (y 0.000 to 2.000 um)"
}

# dummy_two_gates splits the left dummy's gate in two, both tied to the body.
harness::case dummy_with_two_gates_fails {
    harness::raises {check_case dummy_two_gates} \
        "FAIL dummy_two_gates: no dummy at the left end of row 1 (y 0.000 to 2.000 um)"
}

# dummies_only keeps the two dummies of the base row and no unit.
harness::case row_without_units_fails {
    harness::raises {check_case dummies_only} "FAIL dummies_only: no row of matched units"
}

# no_gates holds the base's strip and ring and no device.
harness::case cell_without_gates_fails {
    harness::raises {check_case no_gates} "FAIL no_gates: no nmos or pmos gate"
}

# Unreadable and refused files
# Each is the base file with one change, named after the change.
harness::case missing_file_fails {
    harness::raises {check_case missing} "FAIL missing: no layout file */tests/cases/rings/missing.mag"
}
harness::case empty_file_fails {
    harness::raises {check_case empty} "FAIL empty: the layout file */empty.mag is empty"
}
harness::case rect_with_three_numbers_fails {
    harness::raises {check_case garbled_rect} "FAIL garbled_rect: line 6 is not understood: 'rect 58 0 258'"
}
harness::case rect_with_swapped_corners_fails {
    harness::raises {check_case rect_reversed} "FAIL rect_reversed: line 6 is a rect with no area: 'rect 258 0 58 400'"
}
harness::case unknown_section_fails {
    harness::raises {check_case unknown_section} \
        "FAIL unknown_section: line 56 opens an unknown section: '<< metal3 >>'"
}
harness::case subcell_use_fails {
    harness::raises {check_case subcell_use} \
        "FAIL subcell_use: line 56 places a subcell, which the check cannot follow: 'use unit_cell unit_0'"
}
harness::case other_tech_fails {
    harness::raises {check_case tech_nokit} "FAIL tech_nokit: line 2 names tech nokit, only sky130A is checked"
}
harness::case missing_magscale_read_at_double_scale {
    harness::equal "line" [check_case magscale_missing] \
        "pass magscale_missing: p+ ring closed around 2 nmos gates, 1 row with dummies at both ends"
}
harness::case other_magscale_fails {
    harness::raises {check_case magscale_one_to_one} \
        "FAIL magscale_one_to_one: line 3 gives magscale 1 1, only magscale 1 2 is read"
}
harness::case paint_after_end_fails {
    harness::raises {check_case after_end} "FAIL after_end: line 60 follows << end >>: '<< poly >>'"
}
harness::case file_cut_short_fails {
    harness::raises {check_case cut_short} "FAIL cut_short: the file ends at line 37 without << end >>"
}

# Lists of cells
harness::case one_failing_cell_first_fails_the_list {
    lassign [check_cells $cases {ring_gap_top nfet_one_row}] failed lines
    harness::equal "failures" $failed 1
    harness::equal "lines" [llength $lines] 3
    harness::equal "first line" [lindex $lines 0] \
        "FAIL ring_gap_top: p+ ring open on its top side at x 3.450 to 3.455 um"
    harness::equal "closing line" [lindex $lines end] "1 passed, 1 failed"
}
harness::case one_failing_cell_last_fails_the_list {
    lassign [check_cells $cases {nfet_one_row ring_gap_top}] failed lines
    harness::equal "failures" $failed 1
    harness::equal "lines" [llength $lines] 3
    harness::equal "second line" [lindex $lines 1] \
        "FAIL ring_gap_top: p+ ring open on its top side at x 3.450 to 3.455 um"
    harness::equal "closing line" [lindex $lines end] "1 passed, 1 failed"
}
harness::case two_good_cells_pass_the_list {
    lassign [check_cells $cases {nfet_one_row two_rows}] failed lines
    harness::equal "failures" $failed 0
    harness::equal "closing line" [lindex $lines end] "2 passed, 0 failed"
}
harness::case missing_layout_fails_the_list {
    lassign [check_cells $cases {nfet_one_row missing}] failed lines
    harness::equal "failures" $failed 1
    harness::equal "closing line" [lindex $lines end] "1 passed, 1 failed"
}
harness::case empty_list_of_cells_fails {
    lassign [check_cells $cases {}] failed lines
    harness::equal "failures" $failed 1
    harness::equal "lines" $lines [list "FAIL no cell to check" "0 passed, 1 failed"]
}

# Cell list files
harness::case mirror_pair_and_ring_cells_selected {
    harness::equal "selection" \
        [matchstack::ring_check_selection {array_nfet_1x1_w2_l1 mirror_nfet_4x1_4x1_w2_l1 pair_nfet_2_w2_l1 pair_nfet_2_w2_l1_noring mirror_nfet_4x1_4x1_w2_l1_noring tap_ring ring_tap array_mirror_nfet "" arrays_ring_x}] \
        {mirror_nfet_4x1_4x1_w2_l1 pair_nfet_2_w2_l1 tap_ring}
}
harness::case listed_cells_checked {
    set folder [file join $scratch listed]
    file mkdir $folder
    file copy -force [file join $cases nfet_one_row.mag] [file join $folder mirror_good.mag]
    file copy -force [file join $cases ring_gap_left.mag] [file join $folder pair_gap_ring.mag]
    set list [file join $scratch cells.txt]
    set channel [open $list w]
    puts $channel "array_nfet_1x1_w2_l1\nmirror_good\npair_gap_ring"
    close $channel
    lassign [check_list $list $folder] failed lines
    harness::equal "failures" $failed 1
    harness::equal "cell lines" [lrange $lines 1 2] [list \
        "pass mirror_good: p+ ring closed around 2 nmos gates, 1 row with dummies at both ends" \
        "FAIL pair_gap_ring: p+ ring open on its left side at y 0.500 to 0.505 um"]
    harness::equal "closing line" [lindex $lines end] "1 passed, 1 failed"
}
harness::case missing_cell_list_fails {
    lassign [check_list [file join $scratch none.txt] $cases] failed lines
    harness::equal "failures" $failed 1
    harness::equal "closing line" [lindex $lines end] "0 passed, 1 failed"
    if {![string match "FAIL cannot read the cell list */none.txt*" [lindex $lines 0]]} {
        error "first line '[lindex $lines 0]' does not name the missing list"
    }
}
harness::case cell_list_without_selected_cells_fails {
    set list [file join $scratch arrays.txt]
    set channel [open $list w]
    puts $channel "array_nfet_1x1_w2_l1\narray_pfet_1x1_w2_l1"
    close $channel
    lassign [check_list $list $cases] failed lines
    harness::equal "failures" $failed 1
    harness::equal "lines" $lines [list "FAIL no mirror, pair or ring cell in $list" "0 passed, 1 failed"]
}

exit [harness::finish]
