# Test harness

namespace eval harness {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable passed 0
    variable failed 0
    variable missed 0
    variable misses {}
    variable file [file tail [info script]]
}

# Read the listed misses, one case name and its reason per line
proc harness::load_misses {path} {
    variable misses
    if {![file exists $path]} {
        return
    }
    set channel [open $path r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        dict set misses [lindex $line 0] [lrange $line 1 end]
    }
    close $channel
}

# Run one case: the body passes when it returns without error
proc harness::case {name body} {
    variable passed
    variable failed
    variable missed
    variable misses
    if {[catch {uplevel 1 $body} message]} {
        if {[dict exists $misses $name]} {
            incr missed
            puts "miss $name: $message (listed: [dict get $misses $name])"
        } else {
            incr failed
            puts "FAIL $name: $message"
        }
    } elseif {[dict exists $misses $name]} {
        incr failed
        puts "FAIL $name: passes but is listed as a miss; remove it from tests/misses.txt"
    } else {
        incr passed
        puts "pass $name"
    }
    flush stdout
}

# Fail unless two values are equal
proc harness::equal {what got expected} {
    if {$got ne $expected} {
        error "$what: got '$got', expected '$expected'"
    }
}

# Fail unless a script raises an error matching a pattern
proc harness::raises {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        error "no error raised"
    }
    if {![string match $pattern $message]} {
        error "error '$message' does not match '$pattern'"
    }
    return $message
}

# Make an empty scratch folder under build/tests
proc harness::scratch {name} {
    variable root
    set folder [file join $root build tests $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Read a whole file
proc harness::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Put the project's library on the package path
proc harness::use_library {} {
    variable root
    lappend ::auto_path [file join $root lib]
    package require matchstack
}

# Set the procedure, default options and folder for size cases
proc harness::sizes {command defaults folder} {
    variable size_command $command
    variable size_defaults $defaults
    variable size_folder $folder
}

# Build a size that must be refused, and check that nothing is left
# The cell name is fixed so that a leftover cell or netlist can be looked for.
proc harness::refused {name parameter sizes} {
    variable size_command
    variable size_defaults
    variable size_folder
    harness::case $name [list apply {{command options parameter folder} {
        harness::raises {{*}$command {*}$options -name leftover -netlist $folder} "*parameter $parameter:*"
        harness::equal "cell left in memory" [cellname list exists leftover] 0
        harness::equal "netlist left on disk" [glob -nocomplain -directory $folder *] {}
    }} $size_command [dict merge $size_defaults $sizes] $parameter $size_folder]
}

# Build a size that must be drawn, then remove it
proc harness::accepted {name sizes} {
    variable size_command
    variable size_defaults
    variable size_folder
    harness::case $name [list apply {{command options folder} {
        set cell [{*}$command {*}$options -netlist $folder]
        if {![file exists [file join $folder $cell.spice]]} {
            error "no netlist written for $cell"
        }
        matchstack::delete_cell $cell
        file delete [file join $folder $cell.spice]
    }} $size_command [dict merge $size_defaults $sizes] $size_folder]
}

# Print the closing line and give the exit status
proc harness::finish {} {
    variable passed
    variable failed
    variable missed
    if {$missed > 0} {
        puts "$missed listed misses"
    }
    puts "$passed passed, $failed failed"
    return [expr {$failed > 0 ? 1 : 0}]
}

harness::load_misses [file join [file dirname [file normalize [info script]]] misses.txt]
