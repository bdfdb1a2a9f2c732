# Mirror bench measurement

# Load the harness and the bench helpers
set tests [file dirname [file normalize [info script]]]
source [file join $tests harness.tcl]
source [file join $tests bench.tcl]

# Expect two figures, in this order, under these names
bench::setup mirror_bench [file join $harness::root benches primitives mirror.sp] [list \
    {nfet weak inversion} division_err_pct \
    {pfet weak inversion} pfet_division_err_pct]

# Read back known ratios below and above 8
# The cases hold 28 input units against 4 or 3 plain output units.
bench::known_ratio mirror_known_ratio_low 7.0 8.0
bench::known_ratio mirror_known_ratio_high [expr {28.0 / 3.0}] 8.0

# Refuse a netlist with a device that the kit lacks
harness::case mirror_garbled_refused {
    harness::raises {bench::run mirror_garbled} "ngspice reported: *nokit_*"
}

# Refuse a case file that is missing
harness::case mirror_missing_case_refused {
    harness::raises {bench::run mirror_no_such_case} "no case file*"
}

# Refuse a run without ngspice
# Clear the cache of auto_execok along with the search path, because it keeps
# what it found before.
harness::case mirror_without_ngspice_refused {
    set path $::env(PATH)
    set ::env(PATH) [file join $bench::scratch no_tools]
    array unset ::auto_execs
    try {
        harness::raises {bench::run mirror_known_ratio_low} "no ngspice on the PATH"
    } finally {
        set ::env(PATH) $path
        array unset ::auto_execs
    }
}

# Wrap figure lines in the opening and closing lines of a log
proc ngspice_log {lines} {
    return [join [concat {{Circuit: division of the 1:8 mirror}} $lines {{Note: Simulation executed from .control section}}] \n]
}
set nfet_lines {{case nfet weak inversion} {division_err_pct = 1.799471e-01}}
set pfet_lines {{case pfet weak inversion} {pfet_division_err_pct = -3.78776e+00}}

# Read a well-formed log
harness::case mirror_log_read {
    set found [bench::read_figures [ngspice_log [concat $nfet_lines $pfet_lines]]]
    harness::equal "figures" $found [list \
        {nfet weak inversion} division_err_pct 1.799471e-01 \
        {pfet weak inversion} pfet_division_err_pct -3.78776e+00]
}

# Refuse logs that break each rule
harness::case mirror_ngspice_log_error_refused {
    set lines [concat {{Error: no such vector vnout#branch}} $nfet_lines $pfet_lines]
    harness::raises {bench::read_figures [ngspice_log $lines]} "ngspice reported: Error: no such vector*"
}
harness::case mirror_log_missing_figure_refused {
    harness::raises {bench::read_figures [ngspice_log $nfet_lines]} "figures printed as*"
}
harness::case mirror_log_unparsed_figure_refused {
    set lines [concat $nfet_lines {{case pfet weak inversion} {pfet_division_err_pct = nan}}]
    harness::raises {bench::read_figures [ngspice_log $lines]} "unparsed figure line*"
}
harness::case mirror_log_wrong_order_refused {
    harness::raises {bench::read_figures [ngspice_log [concat $pfet_lines $nfet_lines]]} "figures printed as*"
}
harness::case mirror_log_stray_figure_refused {
    set lines [concat $nfet_lines {{output_pct = 1.0}} $pfet_lines]
    harness::raises {bench::read_figures [ngspice_log $lines]} "figures printed as*"
}

exit [harness::finish]
