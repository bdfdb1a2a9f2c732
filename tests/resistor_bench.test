# Resistor bench measurement

# Load the harness and the bench helpers
set tests [file dirname [file normalize [info script]]]
source [file join $tests harness.tcl]
source [file join $tests bench.tcl]

# Expect one figure for each string, in this order
bench::setup resistor_bench [file join $harness::root benches primitives resistor.sp] [list \
    {100 kOhm string} value_100k_err_pct \
    {2.7 MOhm string} value_err_pct \
    {20 MOhm string} value_20000k_err_pct]

# Work out the case strings from the tt card
# At W 0.35 um the card's effective width is 0.35 - 0.056 - 0.0672 (0.69 -
# 0.35) = 0.271152 um, and each of a segment's two heads is 188.2 /
# (0.271152 + 1.41) = 111.947 ohm. A segment of l 20 um then has a body of
# 2000 (20 - 0.0592) / 0.271152 = 147082.08 ohm, 147305.97 ohm in all.
# Twenty such segments make 2946119.5 ohm, which reads +9.1155 % against the
# asked 2.7 MOhm, and sixteen make 2356895.6 ohm, which reads -12.7076 %.
# The 100 kOhm string is one segment of l 15 or 12 um, and the 20 MOhm
# string 100 or 80 segments of l 30 um. The tolerance of 0.1 points catches
# a factor of 2 and a swapped sign with room to spare.
proc segment {length} {
    return [expr {2000 * ($length - 0.0592) / 0.271152 + 2 * 188.2 / (0.271152 + 1.41)}]
}
set asked [dict create value_100k_err_pct 100000.0 value_err_pct 2700000.0 value_20000k_err_pct 20000000.0]
set high [dict create value_100k_err_pct [segment 15] value_err_pct [expr {20 * [segment 20]}] \
    value_20000k_err_pct [expr {100 * [segment 30]}]]
set low [dict create value_100k_err_pct [segment 12] value_err_pct [expr {16 * [segment 20]}] \
    value_20000k_err_pct [expr {80 * [segment 30]}]]

# Give each figure's expected reading from its string's value, in percent
proc readings {values} {
    global asked
    return [dict map {figure value} $values {
        expr {100.0 * ($value / [dict get $asked $figure] - 1.0)}
    }]
}

# Read back strings above and below their asked values
foreach {case values} [list resistor_known_high $high resistor_known_low $low] {
    harness::case $case [list apply {{case values} {
        bench::check_percent [bench::run $case] [readings $values] $bench::tolerance
    }} $case $values]
}

# Refuse a netlist with a device that the kit lacks
harness::case resistor_garbled_refused {
    harness::raises {bench::run resistor_garbled} "ngspice reported: *nokit_*"
}

# Refuse a case file that is missing
harness::case resistor_missing_case_refused {
    harness::raises {bench::run resistor_no_such_case} "no case file*"
}

# Hold readings against the tolerance on both sides of the known value
set high_value [dict get $high value_err_pct]
set expected [expr {100 * ($high_value / 2700000.0 - 1)}]
proc one_reading {value} {
    return [list {2.7 MOhm string} value_err_pct $value]
}
harness::case resistor_value_inside_tolerance {
    bench::check_percent [one_reading [expr {$expected + 0.099}]] [readings $high] $bench::tolerance
    bench::check_percent [one_reading [expr {$expected - 0.099}]] [readings $high] $bench::tolerance
}
harness::case resistor_value_past_tolerance_above_refused {
    harness::raises {bench::check_percent [one_reading [expr {$expected + 0.101}]] [readings $high] $bench::tolerance} "*reads 9.2165*"
}
harness::case resistor_value_past_tolerance_below_refused {
    harness::raises {bench::check_percent [one_reading [expr {$expected - 0.101}]] [readings $high] $bench::tolerance} "*reads 9.0145*"
}
harness::case resistor_value_swapped_sign_refused {
    harness::raises {bench::check_percent [one_reading [expr {-$expected}]] [readings $high] $bench::tolerance} "*reads -9.1155*"
}
harness::case resistor_value_doubled_refused {
    set doubled [expr {100 * (2 * $high_value / 2700000.0 - 1)}]
    harness::raises {bench::check_percent [one_reading $doubled] [readings $high] $bench::tolerance} "*reads 118.23*"
}
harness::case resistor_value_without_figures_refused {
    harness::raises {bench::check_percent {} [readings $high] $bench::tolerance} "no figure to check"
}

exit [harness::finish]
