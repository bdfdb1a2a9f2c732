# Resistor bench measurement

# Load the harness and the bench helpers
set tests [file dirname [file normalize [info script]]]
source [file join $tests harness.tcl]
source [file join $tests bench.tcl]

# Expect one figure under this name
bench::setup resistor_bench [file join $harness::root benches primitives resistor.sp] [list \
    {2.7 MOhm string} value_err_pct]

# Work out the case strings from the tt card
# At W 0.35 um the card's effective width is 0.35 - 0.056 - 0.0672 (0.69 -
# 0.35) = 0.271152 um. A segment of l 20 um has a body of 2000 (20 - 0.0592)
# / 0.271152 = 147082.08 ohm and two heads of 188.2 / (0.271152 + 1.41) =
# 111.947 ohm each, 147305.97 ohm in all. Twenty segments make 2946119.5 ohm,
# which reads +9.1155 % against the asked 2.7 MOhm, and sixteen make
# 2356895.6 ohm, which reads -12.7076 %. The tolerance of 0.1 points catches
# a factor of 2 and a swapped sign with room to spare.
set asked 2700000.0
set segment [expr {2000 * (20 - 0.0592) / 0.271152 + 2 * 188.2 / (0.271152 + 1.41)}]
set high [expr {20 * $segment}]
set low [expr {16 * $segment}]
bench::known_ratio resistor_known_high $high $asked
bench::known_ratio resistor_known_low $low $asked

# Refuse a netlist with a device that the kit lacks
harness::case resistor_garbled_refused {
    harness::raises {bench::run resistor_garbled} "ngspice reported: *nokit_*"
}

# Refuse a case file that is missing
harness::case resistor_missing_case_refused {
    harness::raises {bench::run resistor_no_such_case} "no case file*"
}

# Hold readings against the tolerance on both sides of the known value
set expected [expr {100 * ($high / $asked - 1)}]
harness::case resistor_value_inside_tolerance {
    bench::check_ratio [list {2.7 MOhm string} value_err_pct [expr {$expected + 0.099}]] $high $asked
    bench::check_ratio [list {2.7 MOhm string} value_err_pct [expr {$expected - 0.099}]] $high $asked
}
harness::case resistor_value_past_tolerance_above_refused {
    harness::raises {bench::check_ratio [list {2.7 MOhm string} value_err_pct [expr {$expected + 0.101}]] $high $asked} "*reads 9.2165*"
}
harness::case resistor_value_past_tolerance_below_refused {
    harness::raises {bench::check_ratio [list {2.7 MOhm string} value_err_pct [expr {$expected - 0.101}]] $high $asked} "*reads 9.0145*"
}
harness::case resistor_value_swapped_sign_refused {
    harness::raises {bench::check_ratio [list {2.7 MOhm string} value_err_pct [expr {-$expected}]] $high $asked} "*reads -9.1155*"
}
harness::case resistor_value_doubled_refused {
    set doubled [expr {100 * (2 * $high / $asked - 1)}]
    harness::raises {bench::check_ratio [list {2.7 MOhm string} value_err_pct $doubled] $high $asked} "*reads 118.23*"
}
harness::case resistor_value_without_figures_refused {
    harness::raises {bench::check_ratio {} $high $asked} "no figure to check"
}

exit [harness::finish]
