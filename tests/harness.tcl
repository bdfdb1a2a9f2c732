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

# Put the project's library on the package path
proc harness::use_library {} {
    variable root
    lappend ::auto_path [file join $root lib]
    package require matchstack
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
