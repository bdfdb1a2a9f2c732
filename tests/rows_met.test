# Bandpass rows_met script

# Load the harness and the case files
set tests [file dirname [file normalize [info script]]]
source [file join $tests harness.tcl]
set script [file join $harness::root benches preamp rows_met.tcl]
set cases [file join $harness::root tests cases rows_met]
set limits [file join $harness::root signoff preamp.limits.toml]
set scratch [harness::scratch rows_met]
set inside [harness::slurp [file join $cases inside.log]]

# Run the script and give its exit status and output
proc run_script {args} {
    global script
    set status [catch {exec tclsh $script {*}$args 2>@1} output]
    return [list $status [regsub {\nchild process exited abnormally$} $output ""]]
}

# Read the printed rows_met, failing on anything else
proc verdict {log} {
    global limits
    lassign [run_script $log $limits] status output
    if {$status != 0} {
        error "script failed: $output"
    }
    if {![regexp -line {^rows_met = ([01])$} $output -> met]} {
        error "no rows_met line in: $output"
    }
    return $met
}

# Write a copy of the inside log with one figure replaced
proc variant {name figure value} {
    global scratch inside
    set path [file join $scratch $name.log]
    set text [regsub -line "^$figure\\s*=.*$" $inside "$figure = $value"]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Print 1 when all three figures are inside
harness::case all_inside {
    harness::equal "rows_met" [verdict [file join $cases inside.log]] 1
}

# Print 1 at each limit and 0 just past it
harness::case each_limit_and_just_past {
    foreach {figure at past} {
        gain_db 30 29.99
        gain_db 38 38.01
        f_lp_hz 5 4.99
        f_lp_hz 10 10.01
        f_hp_hz 0.25 0.249
        f_hp_hz 1 1.001
    } {
        puts "  $figure at $at and at $past"
        harness::equal "$figure at $at" [verdict [variant at_${figure}_$at $figure $at]] 1
        harness::equal "$figure at $past" [verdict [variant past_${figure}_$past $figure $past]] 0
    }
}

# Judge the last value printed, in both orders
harness::case last_value_counts {
    set path [file join $scratch twice_outside_last.log]
    set channel [open $path w]
    puts $channel "$inside\nf_lp_hz = 12.0"
    close $channel
    harness::equal "outside printed last" [verdict $path] 0
    set path [file join $scratch twice_inside_last.log]
    set channel [open $path w]
    puts $channel "f_lp_hz = 12.0\n$inside"
    close $channel
    harness::equal "inside printed last" [verdict $path] 1
}

# Fail on a missing log, a missing figure or a figure that is not a number
harness::case bad_logs_fail {
    foreach {log pattern} [list \
        [file join $scratch no_such.log] "*cannot be read*" \
        [file join $cases without_f_hp.log] "*prints no f_hp_hz*" \
        [file join $cases garbled.log] "*f_lp_hz reads 'nan'*"] {
        lassign [run_script $log $limits] status output
        puts "  [file tail $log]: $output"
        harness::equal "status for [file tail $log]" $status 1
        if {![string match $pattern $output]} {
            error "output for [file tail $log] does not match $pattern"
        }
        if {[string match "*rows_met = *" $output]} {
            error "[file tail $log] still prints a verdict"
        }
    }
}

# Fail on limits that lack a row or give a bound as text
harness::case bad_limits_fail {
    foreach {name pattern} {
        limits_without_f_hp.toml "*row f_hp is missing*"
        limits_text_bound.toml "*row gain has no numeric max*"
    } {
        lassign [run_script [file join $cases inside.log] [file join $cases $name]] status output
        puts "  $name: $output"
        harness::equal "status for $name" $status 1
        if {![string match $pattern $output]} {
            error "output for $name does not match $pattern"
        }
    }
}

# Fail without a log or SIGNOFF_DIR
harness::case no_log_and_no_folder_fails {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    lassign [run_script] status output
    array set ::env $saved
    harness::equal "status" $status 1
    if {![string match "*SIGNOFF_DIR is not set*" $output]} {
        error "unexpected output: $output"
    }
}

harness::finish
