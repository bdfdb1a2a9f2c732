# Temperature coefficient of the resistor string

# Load the harness and the bench helpers
set tests [file dirname [file normalize [info script]]]
source [file join $tests harness.tcl]
source [file join $tests bench.tcl]

# Expect the kit string's value, the plain resistor's and the
# voltage-dependent one's, in this order
bench::setup resistor_tc [file join $harness::root tests cases resistor_tc.sp] [list \
    {kit string} kit_kohm {plain resistor} plain_kohm {voltage-dependent resistor} voltage_kohm]

# Hold the card's body coefficients and the tolerances
# The kit string counts as flat within 0.01 %. The heads keep their own
# coefficient, tc1 = -4.3e-4 /K, but they are 224 ohm of 737 kOhm and move
# the string by less than 2e-5 between 0 and 70 C.
set tc1 -2.47e-3
set tc2 2.7e-6
set tnom 25.0
set flat 1e-4
set tolerance 1e-4

# Copy the deck with its .temp line set to one temperature
proc write_at {deck_file temperature} {
    set lines [split [harness::slurp $bench::deck] \n]
    set index [lsearch -regexp $lines {^\.temp\s}]
    if {$index < 0} {
        error "the deck has no .temp line"
    }
    set channel [open $deck_file w]
    puts $channel [join [lreplace $lines $index $index ".temp $temperature"] \n]
    close $channel
}

# Run the deck at one temperature and give its three values in kOhm
proc run_at {temperature} {
    if {[auto_execok ngspice] eq ""} {
        error "no ngspice on the PATH"
    }
    set deck_file [file join $bench::scratch resistor_tc_$temperature.sp]
    write_at $deck_file $temperature
    puts "  running ngspice at $temperature C"
    flush stdout
    set status [catch {exec ngspice -b $deck_file 2>@1} output options]
    set log [open [file join $bench::scratch resistor_tc_$temperature.log] w]
    puts $log $output
    close $log
    if {$status} {
        bench::check_errors $output
        error "ngspice failed: [dict get $options -errorcode]"
    }
    set values {}
    foreach {case figure value} [bench::read_figures $output] {
        dict set values $figure $value
    }
    return [list [dict get $values kit_kohm] [dict get $values plain_kohm] [dict get $values voltage_kohm]]
}

# Give the card's body factor at a temperature against tnom
proc card_factor {temperature} {
    set rise [expr {$temperature - $::tnom}]
    return [expr {1 + $::tc1 * $rise + $::tc2 * $rise * $rise}]
}

# Fail unless a ratio lies within a relative tolerance of its expected value
proc near {what got expected tolerance} {
    if {abs($got / $expected - 1) > $tolerance} {
        error [format "%s is %.6f, expected %.6f within %g" $what $got $expected $tolerance]
    }
}

# Read both resistors at 0, 27 and 70 C
harness::case tc_read_at_each_temperature {
    foreach temperature {0 27 70} {
        lassign [run_at $temperature] kit($temperature) plain($temperature) voltage($temperature)
        puts [format "  %2d C: kit string %.3f kOhm, plain resistor %.3f kOhm, voltage-dependent %.3f kOhm" \
            $temperature $kit($temperature) $plain($temperature) $voltage($temperature)]
    }
}

# Read the card's value of the kit segment at 27 C
# 2000 (100 - 0.0592) / 0.271152 + 2 * 188.2 / (0.271152 + 1.41) ohm.
harness::case tc_kit_string_on_card_at_27 {
    set card [expr {(2000 * (100 - 0.0592) / 0.271152 + 2 * 188.2 / (0.271152 + 1.41)) / 1000}]
    near "kit string at 27 C in kOhm" $kit(27) $card $flat
}

# Show that ngspice leaves the kit string flat
harness::case tc_kit_string_flat {
    foreach temperature {0 70} {
        set ratio [expr {$kit($temperature) / $kit(27)}]
        puts [format "  kit string at %d C against 27 C: %.6f" $temperature $ratio]
        near "kit string at $temperature C against 27 C" $ratio 1.0 $flat
    }
}

# Show that the plain resistor follows the card's coefficients
# Against 27 C the factor is 1.0634375 / 0.9950708 = 1.068705 at 0 C and
# 0.8943175 / 0.9950708 = 0.898748 at 70 C.
harness::case tc_plain_resistor_follows_card {
    harness::equal "factor at 0 C" [format %.6f [expr {[card_factor 0] / [card_factor 27]}]] 1.068705
    harness::equal "factor at 70 C" [format %.6f [expr {[card_factor 70] / [card_factor 27]}]] 0.898748
    foreach temperature {0 70} {
        set ratio [expr {$plain($temperature) / $plain(27)}]
        set expected [expr {[card_factor $temperature] / [card_factor 27]}]
        puts [format "  plain resistor at %d C against 27 C: %.6f, card %.6f" $temperature $ratio $expected]
        near "plain resistor at $temperature C against 27 C" $ratio $expected $tolerance
    }
    near "plain resistor at 27 C in kOhm" $plain(27) [expr {737.4 * [card_factor 27]}] $tolerance
}

# Show that ngspice drops the model's coefficients from a voltage-dependent value
# This is how the card's body loses its coefficient.
harness::case tc_voltage_dependent_resistor_flat {
    foreach temperature {0 27 70} {
        near "voltage-dependent resistor at $temperature C in kOhm" $voltage($temperature) 737.4 $flat
    }
}

# Give the error of a PTAT current from the string between 0 and 70 C
# I = (kT/q) ln 8 / R rises by 343.15 / 273.15 = 1.2563 over a flat resistor,
# and by 1.0634375 / 0.8943175 = 1.1891 times more with the card's
# coefficient.
harness::case tc_ptat_rise_beyond_signoff {
    set kelvin [expr {343.15 / 273.15}]
    set simulated [expr {$kelvin * $kit(0) / $kit(70)}]
    set card [expr {$kelvin * $plain(0) / $plain(70)}]
    puts [format "  PTAT current from 0 to 70 C: x%.4f in signoff's runs, x%.4f with the card's coefficient, %.1f %% more" \
        $simulated $card [expr {100 * ($card / $simulated - 1)}]]
    near "extra rise of the PTAT current" [expr {$card / $simulated}] 1.1891 1e-3
}

# Refuse a deck without a temperature line
harness::case tc_deck_without_temperature_refused {
    set deck $bench::deck
    set bench::deck [file join $harness::root tests cases resistor_known_high.spice]
    try {
        harness::raises {run_at 0} "the deck has no .temp line"
    } finally {
        set bench::deck $deck
    }
}

# Refuse a run without ngspice
# Clear the cache of auto_execok along with the search path, because it keeps
# what it found before.
harness::case tc_without_ngspice_refused {
    set path $::env(PATH)
    set ::env(PATH) [file join $bench::scratch no_tools]
    array unset ::auto_execs
    try {
        harness::raises {run_at 0} "no ngspice on the PATH"
    } finally {
        set ::env(PATH) $path
        array unset ::auto_execs
    }
}

exit [harness::finish]
