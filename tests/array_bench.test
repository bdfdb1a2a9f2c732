# Array bench measurement

# Load the harness and the bench helpers
set tests [file dirname [file normalize [info script]]]
source [file join $tests harness.tcl]
source [file join $tests bench.tcl]

# Expect four figures, in this order, under these names
bench::setup array_bench [file join $harness::root benches primitives array.sp] [list \
    {nfet weak inversion} equivalence_err_pct \
    {pfet weak inversion} pfet_equivalence_err_pct \
    {nfet strong inversion} equivalence_err_pct \
    {pfet strong inversion} pfet_equivalence_err_pct]

# Read back known ratios above and below 3.5
bench::known_ratio array_known_ratio_high 4.0 3.5
bench::known_ratio array_known_ratio_low 3.0 3.5

# Refuse a netlist with a device that the kit lacks
harness::case array_garbled_refused {
    harness::raises {bench::run array_garbled} "ngspice reported: *nfte_01v8*"
}

# Refuse a case file that is missing
harness::case array_missing_case_refused {
    harness::raises {bench::run array_no_such_case} "no case file*"
}

exit [harness::finish]
