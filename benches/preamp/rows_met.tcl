# Operating point and windows of one bandpass run

# Read the figures from the run's log and the windows from the limits
# Usage: tclsh rows_met.tcl ?LOG? ?LIMITS? ?PARAMS?, with the log in $SIGNOFF_DIR by default.
# The operating points come from operating_point.txt and fast_point.txt beside the log, and the
# point's corner, temperature and supply from SIGNOFF_CORNER, SIGNOFF_TEMP and SIGNOFF_VDD.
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
set params_file [lindex $argv 2]
if {$params_file eq ""} {
    set params_file [file join $root blocks preamp params.tcl]
}
set rows {gain gain_db f_lp f_lp_hz f_hp f_hp_hz}

# Bands of the operating-point check
# The current band is wide enough for the model's error and the supply, and
# the rails band for the solver's tolerance; false points have fallen far
# outside both.
set current_band 0.25
set residual_sigmas 4
set rail_margin 0.1

# Inputs of the bias core's amplifiers
# A regulating amplifier holds its string's top within a few millivolts of
# the single emitter, 3.6 mV at most over 480 mismatch samples. One sample
# solved with the CTAT amplifier stalled 405 mV apart and the supply current
# 19 % under the sizing's figure, inside the current band, while a power-up
# transient of it settles balanced, so the inputs are held within 50 mV.
set amplifier_inputs {ptat xdut.string_top ctat xdut.ctat_top}
set amplifier_reference xdut.emitter1
set amplifier_margin 0.05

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

source [file join [file dirname [file normalize [info script]]] common.tcl]
interp alias {} is_number {} common::finite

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

# Read the point's corner, temperature and supply
proc point {} {
    set point {}
    foreach {key name} {corner SIGNOFF_CORNER temp SIGNOFF_TEMP vdd SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "$name is not set"
        }
        set value $::env($name)
        if {$key ne "corner" && ![is_number $value]} {
            fail "$name reads '$value', not a number"
        }
        dict set point $key $value
    }
    return $point
}

# Read the sizing's operating-point figures
proc sizing {path} {
    if {![file readable $path]} {
        fail "$path cannot be read"
    }
    if {[catch {
        namespace eval ::preamp {}
        source $path
        set params $::preamp::params
    } message]} {
        fail "$path cannot be read as parameters: $message"
    }
    foreach key {operating_current_na residual_mv residual_sigma_mv} {
        if {![dict exists $params $key]} {
            fail "the sizing gives no $key"
        }
    }
    return $params
}

# Read every node voltage and branch current of one operating point
proc operating_point {path} {
    set nodes {}
    set branches {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value] || ![is_number $value]} {
            fail "[file tail $path] line $number cannot be read: '$line'"
        }
        if {[string match *#branch $name]} {
            dict set branches [string range $name 0 end-7] $value
        } else {
            dict set nodes $name $value
        }
    }
    foreach name [list vdd out xdut.vref $::amplifier_reference {*}[dict values $::amplifier_inputs]] {
        if {![dict exists $nodes $name]} {
            fail "[file tail $path] gives no node $name"
        }
    }
    if {![dict exists $branches vdd]} {
        fail "[file tail $path] gives no current of the supply vdd"
    }
    return [dict create nodes $nodes branches $branches]
}

# Interpolate a table linearly between its two nearest keys
# Refuse a point outside the table rather than stretch it.
proc interpolate {table at what} {
    if {[catch {dict size $table}] || [dict size $table] == 0} {
        fail "the sizing's $what is not a table"
    }
    set keys [lsort -real [dict keys $table]]
    foreach key $keys {
        if {![is_number $key]} {
            fail "the sizing's $what has the key '$key', not a number"
        }
    }
    if {$at < [lindex $keys 0] - 1e-9 || $at > [lindex $keys end] + 1e-9} {
        fail "the sizing's $what covers [lindex $keys 0] to [lindex $keys end], not $at"
    }
    if {[llength $keys] == 1} {
        return [list [lindex $keys 0] 1.0]
    }
    for {set index 0} {$index < [llength $keys] - 1} {incr index} {
        set low [lindex $keys $index]
        set high [lindex $keys [expr {$index + 1}]]
        if {$at <= $high + 1e-9} {
            break
        }
    }
    set share [expr {($at - $low) / double($high - $low)}]
    return [list $low [expr {1.0 - $share}] $high $share]
}

# Give a figure of the sizing at the point, in temperature and then supply
proc sizing_value {params key point} {
    set corner [dict get $point corner]
    set by_corner [dict get $params $key]
    if {[catch {dict exists $by_corner $corner} known] || !$known} {
        fail "the sizing's $key has no corner $corner"
    }
    set table [dict get $by_corner $corner]
    set value 0.0
    foreach {temp weight} [interpolate $table [dict get $point temp] "$key at $corner"] {
        set entry [dict get $table $temp]
        if {$key eq "residual_mv"} {
            set part 0.0
            foreach {vdd share} [interpolate $entry [dict get $point vdd] "$key at $corner and $temp C"] {
                set figure [dict get $entry $vdd]
                if {![is_number $figure]} {
                    fail "the sizing's $key at $corner, $temp C and $vdd V reads '$figure'"
                }
                set part [expr {$part + $share * $figure}]
            }
            set entry $part
        } elseif {![is_number $entry]} {
            fail "the sizing's $key at $corner and $temp C reads '$entry'"
        }
        set value [expr {$value + $weight * $entry}]
    }
    return $value
}

# Give the sizing's residual sigma at the point's corner
proc sizing_sigma {params point} {
    set corner [dict get $point corner]
    set by_corner [dict get $params residual_sigma_mv]
    if {[catch {dict exists $by_corner $corner} known] || !$known} {
        fail "the sizing's residual_sigma_mv has no corner $corner"
    }
    set sigma [dict get $by_corner $corner]
    if {![is_number $sigma] || $sigma <= 0} {
        fail "the sizing's residual_sigma_mv at $corner reads '$sigma'"
    }
    return $sigma
}

# Judge one operating point against the sizing and the rails
# Give the list of checks that the point fails.
proc judge_point {label state expected_na centre_mv sigma_mv with_residual} {
    global current_band residual_sigmas rail_margin amplifier_inputs amplifier_reference amplifier_margin
    set false {}
    set nodes [dict get $state nodes]
    set supply [dict get $nodes vdd]

    # Compare the supply current
    set idd_na [expr {-1e9 * [dict get $state branches vdd]}]
    set off [expr {$idd_na / $expected_na - 1.0}]
    set inside [expr {abs($off) <= $current_band}]
    puts [format "op_check: %s point draws %.1f nA against the sizing's %.1f nA, %+.1f %% with %.0f %% allowed, %s" \
        $label $idd_na $expected_na [expr {100 * $off}] [expr {100 * $current_band}] [expr {$inside ? "inside" : "outside"}]]
    if {!$inside} {
        lappend false [format "the %s point draws %.1f nA, %+.0f %% from the sizing's %.1f nA" \
            $label $idd_na [expr {100 * $off}] $expected_na]
    }

    # Compare the loop residual
    if {$with_residual} {
        set residual_mv [expr {1000 * ([dict get $nodes out] - [dict get $nodes xdut.vref])}]
        set allowed [expr {$residual_sigmas * $sigma_mv}]
        set inside [expr {abs($residual_mv - $centre_mv) <= $allowed}]
        puts [format "op_check: %s point has out %.1f mV from vref against %.1f +- %.1f mV, %s" \
            $label $residual_mv $centre_mv $allowed [expr {$inside ? "inside" : "outside"}]]
        if {!$inside} {
            lappend false [format "the %s point has out %.1f mV from vref, outside %.1f +- %.1f mV" \
                $label $residual_mv $centre_mv $allowed]
        }
    }

    # Hold each core amplifier's inputs together
    set reference [dict get $nodes $amplifier_reference]
    dict for {amplifier node} $amplifier_inputs {
        set apart [expr {[dict get $nodes $node] - $reference}]
        set inside [expr {abs($apart) <= $amplifier_margin}]
        puts [format "op_check: %s point has the %s amplifier's inputs %+.1f mV apart with %.0f mV allowed, %s" \
            $label $amplifier [expr {1000 * $apart}] [expr {1000 * $amplifier_margin}] [expr {$inside ? "inside" : "outside"}]]
        if {!$inside} {
            lappend false [format "the %s point has the %s amplifier's inputs %+.1f mV apart" \
                $label $amplifier [expr {1000 * $apart}]]
        }
    }

    # Hold every node between the rails
    set low [expr {-$rail_margin}]
    set high [expr {$supply + $rail_margin}]
    set outside {}
    dict for {name value} $nodes {
        if {$value < $low || $value > $high} {
            lappend outside [list $name $value]
        }
    }
    puts [format "op_check: %s point has %d of %d nodes outside %.2f to %.2f V" \
        $label [llength $outside] [dict size $nodes] $low $high]
    if {[llength $outside] > 0} {
        set worst [lindex [lsort -real -decreasing -index 1 [lmap item $outside {
            list [lindex $item 0] [expr {max([lindex $item 1] - $high, $low - [lindex $item 1])}]
        }]] 0 0]
        lappend false [format "the %s point has %d nodes outside the rails, %s at %.4g V" \
            $label [llength $outside] $worst [dict get $nodes $worst]]
    }
    return $false
}

# Refuse a false operating point before judging the windows
set folder [file dirname $log]
set here [point]
set params [sizing $params_file]
set expected_na [sizing_value $params operating_current_na $here]
set centre_mv [sizing_value $params residual_mv $here]
set sigma_mv [sizing_sigma $params $here]
set false {}
foreach {label file with_residual} {normal operating_point.txt 1 fast fast_point.txt 0} {
    set state [operating_point [file join $folder $file]]
    lappend false {*}[judge_point $label $state $expected_na $centre_mv $sigma_mv $with_residual]
}
if {[llength $false] > 0} {
    fail "operating point false at [dict get $here corner], [dict get $here temp] C and [dict get $here vdd] V: [join $false {; }]"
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
