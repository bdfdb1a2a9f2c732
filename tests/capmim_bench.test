# MIM pair bench measurement

# Load the harness and the bench helpers
set tests [file dirname [file normalize [info script]]]
source [file join $tests harness.tcl]
source [file join $tests bench.tcl]

# Expect two figures, in this order, under these names
bench::setup capmim_bench [file join $harness::root benches primitives capmim.sp] [list \
    {ratio to the bottom plate} ratio_err_pct \
    {ratio with the top plates coupled} total_ratio_err_pct]

# Work out the figures by hand from the tt card
# A unit holds 2 fF/um2 over its sides grown by 0.15 um, so a 20 um unit is
# 2 x 20.15 x 20.15 = 812.045 fF and a 10 um unit 2 x 10.15 x 10.15 =
# 206.045 fF. A tolerance of 0.01 % is far below every figure that a factor
# of 2 or a swapped pair would give.
set unit 812.045
set small 206.045
set tolerance 0.01
set exact_pair [dict create ratio_err_pct 0.0 total_ratio_err_pct 0.0]
set extra [expr {100.0 * $small / (8 * $unit)}]
set extra_unit [dict create ratio_err_pct $extra total_ratio_err_pct $extra]
set coupling [expr {$unit / 100.0}]
set coupled [dict create ratio_err_pct 0.0 \
    total_ratio_err_pct [expr {100.0 * ((8 * $unit + $coupling) / (8 * ($unit + $coupling)) - 1)}]]
set swapped [dict create ratio_err_pct [expr {100.0 * (1.0 / 64 - 1)}] \
    total_ratio_err_pct [expr {100.0 * (1.0 / 64 - 1)}]]

# Read back the reference pair, an extra unit, a coupling and a swap
foreach {case expected} [list capmim_1_8_w20_l20 $exact_pair capmim_known_extra_unit $extra_unit \
        capmim_known_coupled $coupled capmim_swapped $swapped] {
    harness::case $case [list apply {{case expected tolerance} {bench::check_percent [bench::run $case] $expected $tolerance}} $case $expected $tolerance]
}

# Hold readings against the tolerance on both sides of a known figure
harness::case figure_inside_tolerance {
    bench::check_percent {{x} ratio_err_pct 3.1800} $extra_unit $tolerance
    bench::check_percent {{x} ratio_err_pct 3.1634} $extra_unit $tolerance
}
harness::case figure_past_tolerance_above_refused {
    harness::raises {bench::check_percent {{x} ratio_err_pct 3.1818} $extra_unit $tolerance} "*ratio_err_pct reads 3.1818 %*"
}
harness::case figure_past_tolerance_below_refused {
    harness::raises {bench::check_percent {{x} ratio_err_pct 3.1616} $extra_unit $tolerance} "*ratio_err_pct reads 3.1616 %*"
}
harness::case figure_without_expected_value_refused {
    harness::raises {bench::check_percent {{x} stray_err_pct 0.0} $extra_unit $tolerance} "x stray_err_pct has no expected value"
}
harness::case figures_missing_refused {
    harness::raises {bench::check_percent {} $extra_unit $tolerance} "no figure to check"
}

# Refuse a pair with an open capacitor
harness::case capmim_open_capacitor_refused {
    harness::raises {bench::run capmim_open_capacitor} "ngspice reported: Error: a capacitor of the pair reads under 1 fF"
}

# Refuse a netlist with a device that the kit lacks
harness::case capmim_garbled_refused {
    harness::raises {bench::run capmim_garbled} "ngspice reported: *nokit_cap_mim*"
}

# Refuse a case file that is missing
harness::case capmim_missing_case_refused {
    harness::raises {bench::run capmim_no_such_case} "no case file*"
}

exit [harness::finish]
