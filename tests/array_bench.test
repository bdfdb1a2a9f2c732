# Array bench measurement

# Load the harness and find the deck
source [file join [file dirname [file normalize [info script]]] harness.tcl]
set root $harness::root
set deck [file join $root benches primitives array.sp]
set cases [file join $root tests cases]
set scratch [harness::scratch array_bench]

# Expect four figures, in this order, under these names
set expected_cases [list \
    {nfet weak inversion} equivalence_err_pct \
    {pfet weak inversion} pfet_equivalence_err_pct \
    {nfet strong inversion} equivalence_err_pct \
    {pfet strong inversion} pfet_equivalence_err_pct]
set tolerance 0.1

# Copy the deck with its cells taken from one case file
# The supply comes first, as signoff would set it.
proc write_deck {case_file deck_file} {
    global deck
    set channel [open $deck r]
    set lines [split [read $channel] \n]
    close $channel
    set output [list [lindex $lines 0] ".param vdd=1.8"]
    set included 0
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s} $line]} {
            if {!$included} {
                lappend output ".include $case_file"
                set included 1
            }
            continue
        }
        lappend output $line
    }
    if {!$included} {
        error "the deck has no .include line"
    }
    set channel [open $deck_file w]
    puts $channel [join $output \n]
    close $channel
}

# Run the deck on one case file and read its figures
# Any error line from ngspice, a missing or unparsed figure, or a wrong case
# order makes the run void.
proc run_bench {case_name} {
    global cases scratch expected_cases
    set case_file [file join $cases $case_name.spice]
    if {![file exists $case_file]} {
        error "no case file $case_file"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }
    set deck_file [file join $scratch $case_name.sp]
    write_deck $case_file $deck_file
    puts "  running ngspice on $case_name"
    flush stdout
    if {[catch {exec ngspice -b $deck_file 2>@1} output]} {
        error "ngspice failed: [lindex [split $output \n] end]"
    }
    set log [open [file join $scratch $case_name.log] w]
    puts $log $output
    close $log
    set found {}
    set name ""
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error\M|simulation interrupted} $line]} {
            error "ngspice reported: [string trim $line]"
        }
        if {[regexp {^case (.+)$} $line -> name]} {
            set name [string trim $name]
        } elseif {[regexp {^(\w+_err_pct)\s*=\s*(\S+)\s*$} $line -> figure value]} {
            if {![string is double -strict $value]} {
                error "unparsed figure line: $line"
            }
            lappend found $name $figure $value
        }
    }
    set names {}
    foreach {case figure value} $found {
        lappend names $case $figure
    }
    if {$names ne $expected_cases} {
        error "figures printed as {$names}, expected {$expected_cases}"
    }
    return $found
}

# Check every figure of a case whose current ratio is known
proc known_ratio {case_name ratio} {
    global tolerance
    harness::case $case_name [list apply {{case_name ratio tolerance} {
        set expected [expr {100.0 * ($ratio / 3.5 - 1.0)}]
        foreach {case figure value} [run_bench $case_name] {
            puts [format "  %s %s %+.4f %%, expected %+.4f %%" $case $figure $value $expected]
            if {abs($value - $expected) > $tolerance} {
                error "$case reads $value %, expected $expected %"
            }
        }
    }} $case_name $ratio $tolerance]
}

# Read back known ratios above and below 3.5
known_ratio array_known_ratio_high 4.0
known_ratio array_known_ratio_low 3.0

# Refuse a netlist with a device that the kit lacks
harness::case array_garbled_refused {
    harness::raises {run_bench array_garbled} "ngspice*"
}

# Refuse a case file that is missing
harness::case array_missing_case_refused {
    harness::raises {run_bench array_no_such_case} "no case file*"
}

exit [harness::finish]
