# Gain and corner windows of one bandpass run

# Read the figures from the run's log and the windows from the limits
# Usage: tclsh rows_met.tcl ?LOG? ?LIMITS?, with the log in $SIGNOFF_DIR by default.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set log [lindex $argv 0]
if {$log eq ""} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts "Error: rows_met: no log given and SIGNOFF_DIR is not set"
        exit 1
    }
    set log [file join $::env(SIGNOFF_DIR) run.log]
}
set limits [lindex $argv 1]
if {$limits eq ""} {
    set limits [file join $root signoff preamp.limits.toml]
}
set rows {gain gain_db f_lp f_lp_hz f_hp f_hp_hz}

proc fail {message} {
    puts "Error: rows_met: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "$path cannot be read"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Take each row's window from its spec table
# Each row must give both a min and a max as plain numbers.
proc windows {text rows} {
    set found {}
    foreach block [lrange [split [regsub -all {\n\[\[spec\]\][ \t]*(?=\n)} "\n$text" "\x01"] "\x01"] 1 end] {
        set block [lindex [split [regsub {\n\[} $block "\x02"] "\x02"] 0]
        if {![regexp -line {^name\s*=\s*"([^"]*)"\s*$} $block -> name] || ![dict exists $rows $name]} {
            continue
        }
        foreach bound {min max} {
            if {![regexp -line "^$bound\\s*=\\s*(\\S+)\\s*$" $block -> value] || ![string is double -strict $value]} {
                fail "row $name has no numeric $bound"
            }
            dict set found $name $bound $value
        }
    }
    dict for {name figure} $rows {
        if {![dict exists $found $name]} {
            fail "row $name is missing from the limits"
        }
    }
    return $found
}

# Take the last value printed under each figure's name
proc figures {text rows} {
    set found {}
    dict for {name figure} $rows {
        set matches [regexp -all -inline -line "^\\s*$figure\\s*=\\s*(\\S+)" $text]
        if {[llength $matches] == 0} {
            fail "the log prints no $figure"
        }
        set value [lindex $matches end]
        if {![string is double -strict $value] || $value != $value} {
            fail "$figure reads '$value', not a number"
        }
        dict set found $name $value
    }
    return $found
}

# Judge every window
set bounds [windows [read_text $limits] $rows]
set values [figures [read_text $log] $rows]
set met 1
dict for {name value} $values {
    set low [dict get $bounds $name min]
    set high [dict get $bounds $name max]
    set inside [expr {$value >= $low && $value <= $high}]
    puts "rows_met: $name [dict get $rows $name] $value against $low to $high, [expr {$inside ? {inside} : {outside}}]"
    set met [expr {$met && $inside}]
}
puts "rows_met = $met"
