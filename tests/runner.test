# Test runner

# Load the harness
source [file join [file dirname [file normalize [info script]]] harness.tcl]
set runner [file join $harness::root tests run.tcl]
set cases [file join $harness::root tests cases runner]

# Run the runner on a case folder and return its exit status and output
proc run_runner {args} {
    global runner cases
    set status [catch {exec tclsh $runner --directory $cases {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

# Count a clean file as passed
harness::case clean_file_passes {
    lassign [run_runner good.test] status output
    harness::equal "exit status" $status 0
    harness::equal "closing line" [lindex [split $output \n] end] "1 passed, 0 failed"
}

# Count a file without a closing line as a failure
harness::case crash_without_closing_line_fails {
    lassign [run_runner crash.test] status output
    harness::equal "exit status" $status 1
    if {![string match "*crash.test: no closing line*" $output]} {
        error "no report of the missing closing line"
    }
}

# Count a file that exits in error after a clean closing line as a failure
harness::case error_after_closing_line_fails {
    lassign [run_runner lying.test] status output
    harness::equal "exit status" $status 1
    harness::equal "closing line" [lindex [split $output \n] end] "1 passed, 1 failed"
}

# Report a listed miss without failing, and fail a listing that now passes
harness::case listed_miss_and_stale_listing {
    lassign [run_runner missed.test] status output
    if {![string match "*miss known_gap: still fails*" $output]} {
        error "the listed miss was not reported as a miss"
    }
    harness::equal "closing line" [lindex [split $output \n] end] "0 passed, 1 failed"
    harness::equal "exit status" $status 1
}

# Fail layout tests when the kit's Magic start-up file is missing
harness::case layout_test_without_kit_fails {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) /nokit
    lassign [run_runner kit_needed.tcl] status output
    set ::env(PDK_ROOT) $saved
    harness::equal "exit status" $status 1
    harness::equal "closing line" [lindex [split $output \n] end] "0 passed, 1 failed"
}

# Refuse a run that finds no test at all
harness::case no_test_found_fails {
    lassign [run_runner no_such.test] status output
    harness::equal "exit status" $status 1
}

exit [harness::finish]
