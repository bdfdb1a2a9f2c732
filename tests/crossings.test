# Crossing study of the first stage

# Load the harness and the study's procedures
set tests [file dirname [file normalize [info script]]]
source [file join $tests harness.tcl]
source [file join $harness::root benches preamp crossings.tcl]
set cases [file join $harness::root tests cases crossings]
set names $crossings::bandpass_figures

# Fail unless a value reads as expected to four decimals
proc near {what got expected} {
    harness::equal $what [format %.4f $got] [format %.4f $expected]
}

# Read the window, temperatures, supplies and corners from the locked limits
harness::case limits_give_window_and_corners {
    set limits [crossings::limits [file join $harness::root signoff preamp.limits.toml]]
    puts "  f_lp from [dict get $limits low] to [dict get $limits high] Hz"
    harness::equal "window" [list [dict get $limits low] [dict get $limits high]] {5 10}
    harness::equal "temperatures" [dict get $limits temperatures] {0 70}
    harness::equal "supplies" [dict get $limits supplies] {1.5 1.8}
    harness::equal "corners" [lmap corner [dict get $limits corners] {dict get $corner name}] {tt ss_hh ff_ll}
    harness::equal "passives" [lmap corner [dict get $limits corners] {dict get $corner passives}] {nom high low}
}

# Give the margin to the nearer limit, negative outside the window
harness::case margin_to_nearer_limit {
    near "margin at 7.5 Hz" [crossings::margin 7.5 5 10] 25.0
    near "margin at 5.5 Hz" [crossings::margin 5.5 5 10] 10.0
    near "margin at 12 Hz" [crossings::margin 12 5 10] -20.0
    near "margin at 4 Hz" [crossings::margin 4 5 10] -20.0
}

# Report the least margin just inside and just past each limit
harness::case least_margin_just_past_each_limit {
    foreach {frequency margin} {
        5.0005 0.01
        4.9995 -0.01
        9.999 0.01
        10.001 -0.01
    } {
        set decision [crossings::decide [list centre 7.07 edge $frequency] 5 10]
        puts [format "  f_lp %.4f Hz: least %.2f %% at %s" $frequency \
            [dict get $decision margin] [dict get $decision case]]
        harness::equal "case at $frequency Hz" [dict get $decision case] edge
        near "least margin at $frequency Hz" [dict get $decision margin] $margin
        harness::equal "keys at $frequency Hz" [lsort [dict keys $decision]] {case margin}
    }
}

# Pick the least of unequal margins whichever comes first
harness::case least_of_unequal_margins_in_both_orders {
    foreach order {{wide 5.4 narrow 9.4} {narrow 9.4 wide 5.4}} {
        lassign [crossings::least $order 5 10] name margin
        puts [format "  order %s: least %.2f %% at %s" [join [dict keys $order] ", "] $margin $name]
        harness::equal "least case" $name narrow
        near "least margin" $margin 6.0
    }
    foreach order {{wide 9.3 narrow 5.2} {narrow 5.2 wide 9.3}} {
        set decision [crossings::decide $order 5 10]
        harness::equal "least case" [dict get $decision case] narrow
        near "least margin" [dict get $decision margin] 4.0
    }
}

# Refuse to judge no run, or a run without a finite f_lp
harness::case no_figure_never_judged {
    harness::raises {crossings::decide {} 5 10} "no run to judge"
    foreach value {{} nan inf 7.08Note: 0x10} {
        harness::raises {crossings::decide [list good 7.0 broken $value] 5 10} "broken has no f_lp figure"
    }
}

# Read every figure of a complete run
harness::case complete_log_read {
    set figures [crossings::read_run [file join $cases complete] $names]
    puts "  f_lp [dict get $figures f_lp_hz] Hz, gain [dict get $figures gain_db] dB"
    near "f_lp" [dict get $figures f_lp_hz] 7.08137
    near "gain" [dict get $figures gain_db] 31.402765
    near "idd" [dict get $figures idd_na] 139.120442
    near "noise" [dict get $figures noise_uv] 11.806127
}

# Fail a log that lacks a figure, a garbled one, and one whose measure failed
# None of them may give a value, zero included, nor a least margin.
foreach {name pattern} {
    lacks_figure "the log prints no f_lp_hz"
    garbled "f_lp_hz reads '7.08Note:', not a number"
    failed_measure "ngspice reported: Error: measure  f_lp_hz *"
} {
    harness::case log_${name}_fails [list apply {{folder names pattern} {
        set message [harness::raises {crossings::read_run $folder $names} $pattern]
        puts "  refused: $message"
        harness::raises {
            crossings::decide [list case [dict get [crossings::read_run $folder $names] f_lp_hz]] 5 10
        } $pattern
    }} [file join $cases $name] $names $pattern]
}

# Fail a crashed run and a run that never wrote its log
harness::case crashed_run_fails {
    set message [harness::raises {crossings::read_run [file join $cases crashed] $names} \
        "ngspice did not finish: killed by SIGSEGV"]
    puts "  refused: $message"
}

harness::case missing_run_fails {
    set message [harness::raises {crossings::read_run [file join $cases missing] $names} \
        "missing has no run.log, so ngspice did not run to its end"]
    puts "  refused: $message"
}

# Fail a log with an error line or a non-zero exit status
harness::case error_line_and_exit_status_fail {
    set text [harness::slurp [file join $cases complete run.log]]
    harness::raises {crossings::read_log "$text\nTimestep too small; time = 0.05" "" 0 $names} \
        "ngspice reported: Timestep too small*"
    harness::raises {crossings::read_log $text "" "exit code 1" $names} "ngspice did not finish: exit code 1"
}

# Read the card's coefficients at each passive level from the kit
# tc1 = -1.47e-3 - 5e-7 times the sheet value of 2000, 2300 or 1700 ohm.
harness::case card_coefficients_from_kit {
    foreach {process level tc1 sheet} {tt nom -2.47e-3 2000 ss high -2.62e-3 2300 ff low -2.32e-3 1700} {
        set card [crossings::card [crossings::models $process $level]]
        puts "  $level: tc1 [dict get $card tc1], tc2 [dict get $card tc2], tnom [dict get $card tnom], sheet [dict get $card sheet]"
        harness::equal "tc1 at $level" [format %.3e [dict get $card tc1]] [format %.3e $tc1]
        harness::equal "sheet at $level" [format %g [dict get $card sheet]] $sheet
        harness::equal "tc2 at $level" [format %g [dict get $card tc2]] 2.7e-06
        harness::equal "tnom at $level" [format %g [dict get $card tnom]] 25
    }
}

# Scale by the card against 27 C as the resistor test does
harness::case card_factor_against_27 {
    set card [crossings::card [crossings::models tt nom]]
    harness::equal "factor at 0 C" [format %.6f [expr {[crossings::card_factor $card 0] / [crossings::card_factor $card 27]}]] 1.068705
    harness::equal "factor at 70 C" [format %.6f [expr {[crossings::card_factor $card 70] / [crossings::card_factor $card 27]}]] 0.898748
}

# Swap the passive files of a process section, and leave nominal ones alone
harness::case models_swap_passives {
    set tails [lmap line [crossings::models ss low] {
        expr {[regexp {^\.include\s+(\S+)} $line -> path] ? [file tail $path] : [continue]}
    }]
    foreach wanted {parameters_fet_ss.spice parameters_res_low.spice parameters_cap_low.spice res_low__cap_low.spice} {
        if {$wanted ni $tails} {
            error "ss with low passives does not load $wanted"
        }
    }
    foreach unwanted {parameters_res_nom.spice res_typical__cap_typical.spice} {
        if {$unwanted in $tails} {
            error "ss with low passives still loads $unwanted"
        }
    }
    set text [join [crossings::models sf nom] \n]
    if {[string first parameters_res_nom.spice $text] < 0 || [string first parameters_fet_sf.spice $text] < 0} {
        error "sf with nominal passives lost its own files"
    }
    harness::raises {crossings::models tf nom} "process tf is not one of tt ss ff sf fs"
}

# Find each string of the top cell and replace it by a plain resistor
harness::case strings_found_and_stood_in {
    set netlist [harness::slurp [file join $cases stage.spice]]
    set strings [crossings::strings $netlist preamp]
    harness::equal "strings" [lmap string $strings {dict get $string instance}] {xbias_string xdegeneration_string}
    set output [crossings::stand_in $netlist preamp $strings {xbias_string 1.05e6 xdegeneration_string 2.9e6}]
    foreach wanted {"rbias_string top bottom 1.050000e+06" "rdegeneration_string source_a source_b 2.900000e+06"
            "xload out vdd vss array_nfet_2x1_w2_l1"} {
        if {[string first $wanted $output] < 0} {
            error "no line '$wanted' in the stand-in netlist"
        }
    }
    harness::raises {crossings::strings $netlist missing} "the netlist has no subcircuit missing"
}

# Remove the sensor, set fast and add the test current
harness::case stability_bench_without_sensor {
    set body [crossings::bench_body [harness::slurp [file join $cases bench.sp]]]
    foreach line $body {
        if {[regexp {^\.(lib|include|option|end)\M|^\.param vdd} $line]} {
            error "the bench body keeps '$line'"
        }
    }
    foreach fast {low high} value {0 {{vdd}}} {
        set lines [crossings::stability_body $body $fast]
        foreach gone {vs csensor} {
            if {[lsearch -regexp $lines "^$gone\\s"] >= 0} {
                error "fast $fast: $gone is still in the deck"
            }
        }
        foreach wanted [list "vfast fast 0 $value" ".nodeset v(in)=0.4" "xdut vdd vss in out en hold fast preamp"] {
            if {$wanted ni $lines} {
                error "fast $fast: no line '$wanted'"
            }
        }
        if {[lsearch -regexp $lines {^itest 0 in }] < 0} {
            error "fast $fast: no test current into in"
        }
    }
    set body [crossings::bench_body [harness::slurp [file join $cases bench_without_sensor.sp]]]
    harness::raises {crossings::stability_body $body low} "the bench connects no sensor to in"
}

# Run jobs through a stand-in ngspice, two at a time
# A good run passes, and a crashed run or one that prints nothing fails and
# leaves the study without a least margin.
harness::case runs_two_at_a_time_and_fail_on_crash {
    set scratch [harness::scratch crossings_runs]
    set bin [file join $scratch bin]
    file mkdir $bin
    file copy [file join $cases ngspice] $bin
    file attributes [file join $bin ngspice] -permissions 0755
    file copy [file join $cases complete run.log] [file join $bin complete.log]
    set netlist [harness::slurp [file join $cases stage.spice]]
    set crossings::study [dict create folder $scratch netlist $netlist options gmin=1e-15 \
        strings [crossings::strings $netlist preamp] \
        bandpass [crossings::bench_body [harness::slurp [file join $cases bench.sp]]]]
    set crossings::jobs [dict create]
    set crossings::queue {}
    foreach name {good_one crash good_two silent good_three} {
        crossings::add $name [dict create kind bandpass group locked corner tt process tt passives nom \
            temp 0 vdd 1.5 resistor flat figures $names]
    }
    set path $::env(PATH)
    set ::env(PATH) $bin:$path
    try {
        crossings::fill
        while {[llength $crossings::queue] > 0 || $crossings::running > 0} {
            vwait crossings::tick
        }
    } finally {
        set ::env(PATH) $path
    }
    set states [dict map {name job} $crossings::jobs {dict get $job state}]
    harness::equal "states" $states {good_one done crash failed good_two done silent failed good_three done}
    harness::equal "crash" [dict get $crossings::jobs crash failure] "ngspice did not finish: killed by SIGSEGV"
    harness::equal "silent run" [dict get $crossings::jobs silent failure] "the log prints no idd_na"
    set running 0
    set most 0
    foreach line [split [string trim [harness::slurp [file join $bin calls.txt]]] \n] {
        incr running [expr {[string match start* $line] ? 1 : -1}]
        set most [expr {max($most, $running)}]
    }
    puts "  at most $most runs at a time"
    harness::equal "most runs at a time" $most 2
    set results [crossings::results [crossings::limits [file join $harness::root signoff preamp.limits.toml]]]
    if {[dict exists $results decision]} {
        error "a least margin was given with two failed runs"
    }
    harness::equal "failures" [lmap failure [dict get $results failures] {lindex $failure 0}] {crash silent}
    if {![string match "2 of the runs failed, so the study gives no least margin*" [crossings::choice_text $results]]} {
        error "the page does not say that no least margin is given"
    }
}

# Judge the loop from its AC and transient figures
# An undershoot of 15.34 % is a damping of 0.512, which a two-pole loop has at
# a phase margin of 52.8 degrees.
harness::case stability_judged {
    set stable {loop_phase_deg -127.02 undershoot_pct 15.34 residual_v 6.2e-8 excursion_mv 11.21}
    set judged [crossings::stability $stable]
    puts [format "  margin %.1f, from ringing %.1f, residual %.4f %%, %s" [dict get $judged margin] \
        [dict get $judged ringing] [dict get $judged residual] [dict get $judged verdict]]
    near "phase margin" [dict get $judged margin] 52.98
    harness::equal "margin from ringing" [format %.1f [dict get $judged ringing]] 52.8
    harness::equal "verdict" [dict get $judged verdict] stable
    set growing {loop_phase_deg -195.0 undershoot_pct 130.0 residual_v 0.05 excursion_mv 11.0}
    harness::equal "growing verdict" [dict get [crossings::stability $growing] verdict] unstable
    set mixed {loop_phase_deg -150.0 undershoot_pct 40.0 residual_v 0.005 excursion_mv 11.0}
    harness::equal "mixed verdict" [dict get [crossings::stability $mixed] verdict] "methods disagree"
    harness::raises {crossings::stability {loop_phase_deg -120 undershoot_pct 0 residual_v 0 excursion_mv 0}} \
        "out did not move after the kick"
}

# Judge the loop just inside and just past each of its limits
# The residual is 1000 residual_v over excursion_mv in percent, so 0.0011 V
# against 11 mV is 10 %, and its limit of 1 % sits at 0.00011 V.
harness::case stability_each_limit {
    set base {loop_phase_deg -127.0 undershoot_pct 15.0 residual_v 6e-8 excursion_mv 11.0}
    foreach {what changes verdict} {
        "margin +0.1 deg" {loop_phase_deg -179.9} stable
        "margin -0.1 deg" {loop_phase_deg -180.1} "methods disagree"
        "residual 0.99 %" {residual_v 1.089e-4} stable
        "residual 1.01 %" {residual_v 1.111e-4} "methods disagree"
        "undershoot 99.9 %" {undershoot_pct 99.9} stable
        "undershoot 100.1 %" {undershoot_pct 100.1} "methods disagree"
        "both past" {loop_phase_deg -180.1 residual_v 1.111e-4} unstable
    } {
        set judged [crossings::stability [dict merge $base $changes]]
        puts "  $what: [dict get $judged verdict]"
        harness::equal $what [dict get $judged verdict] $verdict
    }
}

# Fill every field of the page, with and without the rise of Gm3
harness::case page_fields_filled {
    set folder [harness::scratch crossings_page]
    set limits {low 5.0 high 10.0 temperatures {0 70} supplies {1.5 1.8}}
    set results {cases {} failures {{tt_0c_1p5v_flat {ngspice exited with status 1}}} stand_ins {} stabilities {} rises {}}
    set path [file join $folder failed.rst]
    crossings::write_page $path $limits $results 5
    set page [harness::slurp $path]
    harness::equal "fields left in the failed page" [regexp -all -inline {@[A-Z]+@} $page] {}
    harness::equal "failed run listed" [string match "*1 of the runs failed*tt_0c_1p5v_flat*" $page] 1
    dict set results rises {tt 3.4012 ff_ll 3.3789}
    set path [file join $folder rises.rst]
    crossings::write_page $path $limits $results 5
    set page [harness::slurp $path]
    harness::equal "fields left in the page" [regexp -all -inline {@[A-Z]+@} $page] {}
    harness::equal "rise of Gm3" [regexp -inline {by 3\.40 times at tt and by 3\.38 times at ff_ll\.} [string map {\n " "} $page]] \
        {{by 3.40 times at tt and by 3.38 times at ff_ll.}}
}

exit [harness::finish]
