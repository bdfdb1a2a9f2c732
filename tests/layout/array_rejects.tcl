# Array size rejection

# Load the harness and the library
source [file join [file dirname [file dirname [file normalize [info script]]]] harness.tcl]
harness::use_library
set root $harness::root
set scratch [harness::scratch array_rejects]

# Size cases start from a 2-by-2 nfet array
harness::sizes matchstack::array {-device nfet_01v8 -parallel 2 -series 2 -w 1 -l 1} $scratch

# Refuse sizes just past each limit
harness::refused w_one_step_under_minimum -w {-w 0.415}
harness::refused w_one_nanometre_off_grid -w {-w 0.421}
harness::refused w_one_step_over_models -w {-w 1010.005}
harness::refused w_one_step_over_latchup_reach -w {-w 13.88}
harness::refused ring_not_a_switch -ring {-ring 2}
harness::refused ring_word -ring {-ring yes}
harness::refused l_one_step_under_minimum -l {-l 0.145}
harness::refused l_one_nanometre_off_grid -l {-l 0.151}
harness::refused l_one_step_over_models -l {-l 20.205}
harness::refused parallel_zero -parallel {-parallel 0}
harness::refused series_zero -series {-series 0}
harness::refused parallel_negative -parallel {-parallel -3}
harness::refused series_over_largest -series {-series 257}
harness::refused device_not_in_kit -device {-device nokit_nfet}

# Refuse garbled and missing values
harness::refused w_not_a_number -w {-w 1.0.5}
harness::refused l_missing -l {-l {}}
harness::refused parallel_fraction -parallel {-parallel 1.5}
harness::refused series_word -series {-series two}
harness::refused device_missing -device {-device {}}
harness::refused unknown_option -width {-width 1}

# Refuse a cell name that would become a path
harness::case name_with_path_refused {
    harness::raises {matchstack::array -device nfet_01v8 -parallel 1 -series 1 -w 1 -l 1 -name ../leftover -netlist $scratch} "*parameter -name:*"
    harness::equal "netlist left on disk" [glob -nocomplain -directory $scratch *] {}
}

# Accept sizes on each limit
harness::accepted w_at_minimum {-w 0.42 -parallel 1 -series 1}
harness::accepted l_at_minimum {-l 0.15 -parallel 1 -series 1}
harness::accepted l_at_models_limit {-l 20.2 -parallel 1 -series 1}
harness::accepted parallel_at_largest {-parallel 256 -series 1 -w 0.42 -l 0.15}
harness::accepted series_at_largest {-parallel 1 -series 256 -w 0.42 -l 0.15}
harness::accepted w_at_latchup_reach {-w 13.875 -parallel 2 -series 1 -l 0.15}
harness::accepted pfet_w_at_latchup_reach {-device pfet_01v8 -w 13.875 -parallel 2 -series 1 -l 0.15}
harness::accepted ringed {-ring 1}

# Name the widest unit in the refusal
harness::case latchup_refusal_names_widest_unit {
    harness::raises {matchstack::array -device nfet_01v8 -parallel 2 -series 1 -w 50 -l 0.15 -netlist $scratch} \
        "matchstack: parameter -w: 50 um is above 13.875 um, the widest unit*"
}
harness::accepted pfet_by_kit_name {-device sky130_fd_pr__pfet_01v8 -parallel 1 -series 1}

# Undo the drawing when the netlist cannot be written
harness::case unwritable_netlist_leaves_nothing {
    set blocker [file join $scratch blocker]
    set channel [open $blocker w]
    close $channel
    harness::raises {matchstack::array -device nfet_01v8 -parallel 1 -series 1 -w 1 -l 1 -name leftover -netlist [file join $blocker sub]} *
    harness::equal "cell left in memory" [cellname list exists leftover] 0
    file delete $blocker
}

exit [harness::finish]
