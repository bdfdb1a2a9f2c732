# Pair bench measurement

# Load the harness and the bench helpers
set tests [file dirname [file normalize [info script]]]
source [file join $tests harness.tcl]
source [file join $tests bench.tcl]

# Expect one figure under this name
bench::setup pair_bench [file join $harness::root benches primitives pair.sp] [list \
    {pfet weak inversion} offset_sigma_mv]

# Read back 2 mV planted in series with each side's gates
# The servo balances the pair when both sides' gates sit at one voltage,
# whatever the polarity of the units. With the plus terminal of the source
# towards the gates, the side-1 gates sit at V(g1) + 2 mV, so balance needs
# V(g1) = V(g2) - 2 mV and the figure V(g1) - V(g2) reads -2 mV. Planted in
# side 2, balance needs V(g1) = V(g2) + 2 mV, and the figure reads +2 mV.
# The tolerance catches a gain of 2 and a swapped sign with room to spare.
set tolerance_mv 0.05
bench::known_offset pair_planted_first_side -2.0 $tolerance_mv
bench::known_offset pair_planted_second_side 2.0 $tolerance_mv

# Refuse a netlist with a device that the kit lacks
harness::case pair_garbled_refused {
    harness::raises {bench::run pair_garbled} "ngspice reported: *nokit_*"
}

# Refuse a pair whose second side drains into an open node
harness::case pair_open_side_refused {
    harness::raises {bench::run pair_open_side} "ngspice reported: Error: the drain currents are not half the tail current"
}

# Refuse a case file that is missing
harness::case pair_missing_case_refused {
    harness::raises {bench::run pair_no_such_case} "no case file*"
}

# Refuse a run without ngspice
# Clear the cache of auto_execok along with the search path, because it keeps
# what it found before.
harness::case pair_without_ngspice_refused {
    set path $::env(PATH)
    set ::env(PATH) [file join $bench::scratch no_tools]
    array unset ::auto_execs
    try {
        harness::raises {bench::run pair_planted_first_side} "no ngspice on the PATH"
    } finally {
        set ::env(PATH) $path
        array unset ::auto_execs
    }
}

# Hold readings against the tolerance on both sides of the planted offset
harness::case pair_offset_inside_tolerance {
    bench::check_offset {{pfet weak inversion} offset_sigma_mv -2.049} -2.0 $tolerance_mv
    bench::check_offset {{pfet weak inversion} offset_sigma_mv -1.951} -2.0 $tolerance_mv
}
harness::case pair_offset_past_tolerance_below_refused {
    harness::raises {bench::check_offset {{pfet weak inversion} offset_sigma_mv -2.051} -2.0 $tolerance_mv} "*reads -2.051 mV*"
}
harness::case pair_offset_past_tolerance_above_refused {
    harness::raises {bench::check_offset {{pfet weak inversion} offset_sigma_mv -1.949} -2.0 $tolerance_mv} "*reads -1.949 mV*"
}
harness::case pair_offset_swapped_sign_refused {
    harness::raises {bench::check_offset {{pfet weak inversion} offset_sigma_mv 2.0} -2.0 $tolerance_mv} "*reads 2.0 mV*"
}
harness::case pair_offset_without_figures_refused {
    harness::raises {bench::check_offset {} -2.0 $tolerance_mv} "no figure to check"
}

exit [harness::finish]
