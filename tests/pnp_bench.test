# pnp bench measurement

# Load the harness and the bench helpers
set tests [file dirname [file normalize [info script]]]
source [file join $tests harness.tcl]
source [file join $tests bench.tcl]

# Expect one figure under this name
bench::setup pnp_bench [file join $harness::root benches primitives pnp.sp] [list \
    {1:8 array} dvbe_err_pct]

# Read back known area ratios of plain pnp devices
# The figure is 100 (dVBE / ((kT/q) ln 8) - 1), and dVBE of ideal devices
# with equal emitter currents is (kT/q) times the log of the area ratio. The
# 1:4 case runs at 70 C, where a deck that took 27 C instead of the run's
# temperature would read -23.78 %. Exchanged emitters read -200 %. The bench
# tolerance of 0.1 % catches a factor of 2 and a swapped sign with room to
# spare.
bench::known_ratio pnp_known_ratio_8 [expr {log(8)}] [expr {log(8)}]
bench::known_ratio pnp_known_ratio_4 [expr {log(4)}] [expr {log(8)}]
bench::known_ratio pnp_swapped [expr {-log(8)}] [expr {log(8)}]

# Refuse a netlist with a device that the kit lacks
harness::case pnp_garbled_refused {
    harness::raises {bench::run pnp_garbled} "ngspice reported: *nokit_*"
}

# Refuse a case file that is missing
harness::case pnp_missing_case_refused {
    harness::raises {bench::run pnp_no_such_case} "no case file*"
}

# Refuse a run without ngspice
# Clear the cache of auto_execok along with the search path, because it keeps
# what it found before.
harness::case pnp_without_ngspice_refused {
    set path $::env(PATH)
    set ::env(PATH) [file join $bench::scratch no_tools]
    array unset ::auto_execs
    try {
        harness::raises {bench::run pnp_known_ratio_8} "no ngspice on the PATH"
    } finally {
        set ::env(PATH) $path
        array unset ::auto_execs
    }
}

# Hold readings against the tolerance of the 1:4 case
set ratio [expr {log(4)}]
set nominal [expr {log(8)}]
harness::case pnp_reading_inside_tolerance {
    bench::check_ratio {{1:8 array} dvbe_err_pct -33.42} $ratio $nominal
    bench::check_ratio {{1:8 array} dvbe_err_pct -33.24} $ratio $nominal
}
harness::case pnp_reading_past_tolerance_refused {
    harness::raises {bench::check_ratio {{1:8 array} dvbe_err_pct -33.44} $ratio $nominal} "*reads -33.44 %*"
}

# Refuse the readings of a doubled dVBE and of exchanged emitters
harness::case pnp_doubled_dvbe_refused {
    harness::raises {bench::check_ratio {{1:8 array} dvbe_err_pct 33.333} $ratio $nominal} "*reads 33.333 %*"
}
harness::case pnp_exchanged_emitters_refused {
    harness::raises {bench::check_ratio {{1:8 array} dvbe_err_pct -166.667} $ratio $nominal} "*reads -166.667 %*"
}
harness::case pnp_reading_without_figures_refused {
    harness::raises {bench::check_ratio {} $ratio $nominal} "no figure to check"
}

# Refuse a log whose figure is not a number
harness::case pnp_unparsed_figure_refused {
    harness::raises {bench::read_figures "case 1:8 array\ndvbe_err_pct = nan"} "unparsed figure line: *"
}

exit [harness::finish]
