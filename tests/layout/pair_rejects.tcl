# Pair size rejection

# Load the harness and the library
source [file join [file dirname [file dirname [file normalize [info script]]]] harness.tcl]
harness::use_library
set scratch [harness::scratch pair_rejects]

# Size cases start from an nfet pair of two units a side
harness::sizes matchstack::pair {-device nfet_01v8 -units 2 -w 1 -l 1} $scratch

# Refuse counts just past each limit
harness::refused units_zero -units {-units 0}
harness::refused units_one -units {-units 1}
harness::refused units_odd -units {-units 3}
harness::refused units_over_largest -units {-units 258}

# Refuse unit sizes just past each limit
harness::refused w_one_step_under_minimum -w {-w 0.415}
harness::refused w_one_nanometre_off_grid -w {-w 0.421}
harness::refused w_one_step_over_latchup_reach -w {-w 13.51}
harness::refused l_one_step_under_gate_pads -l {-l 0.185}
harness::refused l_one_nanometre_off_grid -l {-l 0.191}
harness::refused l_one_step_over_models -l {-l 20.205}
harness::refused device_not_in_kit -device {-device nokit_nfet}

# Refuse garbled and missing values
harness::refused units_word -units {-units four}
harness::refused units_missing -units {-units {}}
harness::refused w_not_a_number -w {-w 1.0.5}
harness::refused ring_not_a_switch -ring {-ring 2}
harness::refused device_missing -device {-device {}}
harness::refused unknown_option -parallel {-parallel 2}

# Refuse a cell name that would become a path
harness::case name_with_path_refused {
    harness::raises {matchstack::pair -device nfet_01v8 -units 2 -w 1 -l 1 -name ../leftover -netlist $scratch} "*parameter -name:*"
    harness::equal "netlist left on disk" [glob -nocomplain -directory $scratch *] {}
}

# Name the limits in the refusals
harness::case latchup_refusal_names_widest_unit {
    harness::raises {matchstack::pair -device pfet_01v8 -units 2 -w 13.51 -l 1 -netlist $scratch} \
        "matchstack: parameter -w: 13.51 um is above 13.505 um, the widest unit*"
}
harness::case odd_count_refusal_says_why {
    harness::raises {matchstack::pair -device nfet_01v8 -units 1 -w 1 -l 1 -netlist $scratch} \
        "matchstack: parameter -units: count 1 is odd*"
}

# Accept sizes on each limit
harness::accepted w_at_minimum {-w 0.42}
harness::accepted w_at_latchup_reach {-w 13.505}
harness::accepted l_at_gate_pads {-l 0.19 -units 6}
harness::accepted l_at_models_limit {-l 20.2}
harness::accepted pfet_by_kit_name {-device sky130_fd_pr__pfet_01v8}
harness::accepted without_ring {-ring 0}

exit [harness::finish]
