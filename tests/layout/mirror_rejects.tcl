# Mirror size rejection

# Load the harness and the library
source [file join [file dirname [file dirname [file normalize [info script]]]] harness.tcl]
harness::use_library
set scratch [harness::scratch mirror_rejects]

# Size cases start from a 1:1 nfet mirror of 2-by-1 arrays
harness::sizes matchstack::mirror {-device nfet_01v8 -input {2 1} -output {2 1} -w 1 -l 1} $scratch

# Refuse counts just past each limit on both sides
harness::refused input_parallel_zero -input {-input {0 1}}
harness::refused input_series_zero -input {-input {1 0}}
harness::refused input_parallel_over_largest -input {-input {257 1}}
harness::refused output_parallel_zero -output {-output {0 1}}
harness::refused output_series_zero -output {-output {1 0}}
harness::refused output_series_over_largest -output {-output {1 257}}

# Refuse unit sizes just past each limit
harness::refused w_one_step_under_minimum -w {-w 0.415}
harness::refused w_one_nanometre_off_grid -w {-w 0.421}
harness::refused w_one_step_over_models -w {-w 1010.005}
harness::refused w_one_step_over_latchup_reach -w {-w 13.88}
harness::refused ring_not_a_switch -ring {-ring on}
harness::refused l_one_step_under_minimum -l {-l 0.145}
harness::refused l_one_step_over_models -l {-l 20.205}
harness::refused device_not_in_kit -device {-device nokit_nfet}

# Refuse garbled and missing values
harness::refused input_one_count -input {-input 28}
harness::refused input_three_counts -input {-input {28 1 1}}
harness::refused input_missing -input {-input {}}
harness::refused output_words -output {-output {seven two}}
harness::refused output_fraction -output {-output {7 1.5}}
harness::refused output_unbalanced_brace -output {-output "7 \{2"}
harness::refused device_missing -device {-device {}}
harness::refused unknown_option -ratio {-ratio 8}

# Refuse a cell name that would become a path
harness::case name_with_path_refused {
    harness::raises {matchstack::mirror -device nfet_01v8 -input {1 1} -output {1 1} -w 1 -l 1 -name ../leftover -netlist $scratch} "*parameter -name:*"
    harness::equal "netlist left on disk" [glob -nocomplain -directory $scratch *] {}
}

# Refuse a row whose column roles do not fit its chains
harness::case row_with_missing_role_refused {
    matchstack::new_cell row_probe
    harness::raises {matchstack::draw_row nfet_01v8 1 1 {1 1} {source drain}} "*2 column roles for 3 columns*"
    matchstack::delete_cell row_probe
}
harness::case row_with_unknown_role_refused {
    matchstack::new_cell row_probe
    harness::raises {matchstack::draw_row nfet_01v8 1 1 {1 1} {source sink source}} "*unknown column role 'sink'*"
    matchstack::delete_cell row_probe
}

# Accept sizes on each limit
harness::accepted counts_at_largest {-input {256 1} -output {1 256} -w 0.42 -l 0.15}
harness::accepted unit_at_minimum {-input {1 1} -output {1 1} -w 0.42 -l 0.15}
harness::accepted unit_at_largest {-input {1 1} -output {1 1} -w 13.875 -l 20.2}
harness::accepted without_ring {-ring 0}
harness::accepted pfet_by_kit_name {-device sky130_fd_pr__pfet_01v8}

exit [harness::finish]
