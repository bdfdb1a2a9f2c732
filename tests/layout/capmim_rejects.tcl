# MIM array size rejection

# Load the harness and the library
source [file join [file dirname [file dirname [file normalize [info script]]]] harness.tcl]
harness::use_library
set scratch [harness::scratch capmim_rejects]

# Size cases start from a 1:8 pair of small units
harness::sizes matchstack::capmim {-counts {1 8} -w 2 -l 2} $scratch

# Refuse counts just past each limit
harness::refused count_zero -counts {-counts {0 8}}
harness::refused three_capacitors -counts {-counts {2 2 2}}
harness::refused both_counts_odd -counts {-counts {3 5}}
harness::refused total_over_largest -counts {-counts {2 255}}
harness::refused count_over_largest -counts {-counts {257}}

# Refuse unit sizes just past each limit
harness::refused w_one_step_under_minimum -w {-w 1.995}
harness::refused w_one_step_over_maximum -w {-w 30.005}
harness::refused w_one_nanometre_off_grid -w {-w 2.001}
harness::refused l_one_step_under_minimum -l {-l 1.995}
harness::refused l_one_step_over_maximum -l {-l 30.005}

# Refuse garbled and missing values
harness::refused counts_missing -counts {-counts {}}
harness::refused counts_word -counts {-counts {one 8}}
harness::refused counts_fraction -counts {-counts {1.5 8}}
harness::refused counts_unbalanced_braces -counts {-counts "\{1 8"}
harness::refused w_not_a_number -w {-w 2.0.5}
harness::refused l_missing -l {-l {}}
harness::refused unknown_option -device {-device nokit_mim}

# Refuse a cell name that would become a path
harness::case name_with_path_refused {
    harness::raises {matchstack::capmim -counts {1 8} -w 2 -l 2 -name ../leftover -netlist $scratch} "*parameter -name:*"
    harness::equal "netlist left on disk" [glob -nocomplain -directory $scratch *] {}
}

# Name the reasons in the refusals
harness::case three_capacitor_refusal_says_why {
    harness::raises {matchstack::capmim -counts {2 2 2} -w 2 -l 2 -netlist $scratch} \
        "matchstack: parameter -counts: 3 capacitors given, but an array routes at most two*"
}
harness::case odd_counts_refusal_says_why {
    harness::raises {matchstack::capmim -counts {3 5} -w 2 -l 2 -netlist $scratch} \
        "matchstack: parameter -counts: counts {3 5} are both odd*centre unit"
}

# Accept sizes on each limit
harness::accepted w_and_l_at_minimum {-w 2 -l 2}
harness::accepted w_and_l_at_maximum {-counts {2} -w 30 -l 30}
harness::accepted one_capacitor {-counts {1}}
harness::accepted total_at_largest {-counts {2 254}}
harness::accepted odd_count_second {-counts {8 1}}

exit [harness::finish]
