# Bench measurement helpers

namespace eval bench {
    variable deck ""
    variable scratch ""
    variable expected {}
    variable cases [file join $harness::root tests cases]
    variable tolerance 0.1
}

# Name the deck, its scratch folder and the figures that it must print
# The expected list pairs a case name with a figure name, in printing order.
proc bench::setup {name deck_path expected_cases} {
    variable deck $deck_path
    variable expected $expected_cases
    variable scratch [harness::scratch $name]
}

# Copy the deck with its cells taken from one case file
# The supply comes first, as signoff would set it.
proc bench::write_deck {case_file deck_file} {
    variable deck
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

# Refuse an ngspice log with an error line
proc bench::check_errors {output} {
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error\M|simulation interrupted} $line]} {
            error "ngspice reported: [string trim $line]"
        }
    }
}

# Read the figures from an ngspice log
# A figure that is not a finite number, or figures other than the expected
# ones in their order, make the run void.
proc bench::read_figures {output} {
    variable expected
    check_errors $output
    set found {}
    set name ""
    foreach line [split $output \n] {
        if {[regexp {^case (.+)$} $line -> name]} {
            set name [string trim $name]
        } elseif {[regexp {^(\w+)\s*=\s*(.*?)\s*$} $line -> figure value]} {
            if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
                error "unparsed figure line: $line"
            }
            lappend found $name $figure $value
        }
    }
    set names {}
    foreach {case figure value} $found {
        lappend names $case $figure
    }
    if {$names ne $expected} {
        error "figures printed as {$names}, expected {$expected}"
    }
    return $found
}

# Run the deck on one case file and read its figures
# Report the first error line rather than the exit status, because the log
# ends with ngspice's closing notes.
proc bench::run {case_name} {
    variable cases
    variable scratch
    set case_file [file join $cases $case_name.spice]
    if {![file exists $case_file]} {
        error "no case file $case_file"
    }
    if {[auto_execok ngspice] eq ""} {
        error "no ngspice on the PATH"
    }
    set deck_file [file join $scratch $case_name.sp]
    write_deck $case_file $deck_file
    puts "  running ngspice on $case_name"
    flush stdout
    set status [catch {exec ngspice -b $deck_file 2>@1} output options]
    set log [open [file join $scratch $case_name.log] w]
    puts $log $output
    close $log
    if {$status} {
        check_errors $output
        error "ngspice failed: [dict get $options -errorcode]"
    }
    return [read_figures $output]
}

# Check that every figure reads its expected value, in percent
# The expected values are a dictionary by figure name, and the tolerance is
# in points of percent. A figure with no expected value fails.
proc bench::check_percent {figures expected tolerance} {
    if {[llength $figures] == 0} {
        error "no figure to check"
    }
    foreach {case figure value} $figures {
        if {![dict exists $expected $figure]} {
            error "$case $figure has no expected value"
        }
        set wanted [dict get $expected $figure]
        puts [format "  %s %s %+.4f %%, expected %+.4f %%" $case $figure $value $wanted]
        if {abs($value - $wanted) > $tolerance} {
            error "$case $figure reads $value %, expected $wanted %"
        }
    }
}

# Check that every figure reads a ratio's deviation from the nominal one
proc bench::check_ratio {figures ratio nominal} {
    variable tolerance
    set deviation [expr {100.0 * ($ratio / $nominal - 1.0)}]
    set expected {}
    foreach {case figure value} $figures {
        dict set expected $figure $deviation
    }
    check_percent $figures $expected $tolerance
}

# Check every figure of a case whose ratio is known
proc bench::known_ratio {case_name ratio nominal} {
    harness::case $case_name [list apply {{case_name ratio nominal} {
        bench::check_ratio [bench::run $case_name] $ratio $nominal
    }} $case_name $ratio $nominal]
}

# Check that every figure reads a known offset, in mV
proc bench::check_offset {figures offset_mv tolerance_mv} {
    if {[llength $figures] == 0} {
        error "no figure to check"
    }
    foreach {case figure value} $figures {
        puts [format "  %s %s %+.4f mV, expected %+.4f mV" $case $figure $value $offset_mv]
        if {abs($value - $offset_mv) > $tolerance_mv} {
            error "$case reads $value mV, expected $offset_mv mV"
        }
    }
}

# Check every figure of a case whose offset is planted
proc bench::known_offset {case_name offset_mv tolerance_mv} {
    harness::case $case_name [list apply {{case_name offset_mv tolerance_mv} {
        bench::check_offset [bench::run $case_name] $offset_mv $tolerance_mv
    }} $case_name $offset_mv $tolerance_mv]
}
