# Mirror row plan

# Load the harness and the library
source [file join [file dirname [file normalize [info script]]] harness.tcl]
harness::use_library

# Write an owner list as letters, A for input and B for output
proc letters {owners} {
    return [string map {input A output B} [join $owners ""]]
}

# Place the three output pairs of the 1:8 mirror at slots 2, 8 and 14 of 17
harness::case one_to_eight_order {
    harness::equal "28:7 order" [letters [matchstack::mirror_plan 28 7]] \
        AAAABBAAAAAAAAAABBAAAAAAAAAABBAAAAB
}

# Spread the input side when it is the smaller one
harness::case smaller_input_spread {
    harness::equal "7:28 order" [letters [matchstack::mirror_plan 7 28]] \
        ABBBBAABBBBBBBBBBAABBBBBBBBBBAABBBB
}

# Nest equal sides as ABBA
harness::case equal_sides_nested {
    harness::equal "4:4 order" [letters [matchstack::mirror_plan 4 4]] AABBBBAA
}

# Give the 1:8 mirror's columns their roles
harness::case one_to_eight_roles {
    set roles [matchstack::mirror_roles [matchstack::mirror_plan 28 7] 0]
    harness::equal "columns" [llength $roles] 36
    harness::equal "input drains on the gate" [llength [lsearch -all $roles gate]] 14
    harness::equal "output drains" [llength [lsearch -all $roles drain]] 4
    harness::equal "last column" [lindex $roles end] drain
}

# Refuse a plan whose drain column joins both sides
harness::case shared_drain_refused {
    harness::raises {matchstack::mirror_roles {input output} 0} "*drain column 1 is shared by both sides*"
}

# Hold every plan up to 24 chains a side to the pairing and symmetry rules
harness::case plans_up_to_twenty_four {
    for {set inputs 1} {$inputs <= 24} {incr inputs} {
        for {set outputs 1} {$outputs <= 24} {incr outputs} {
            set owners [matchstack::mirror_plan $inputs $outputs]
            set what "plan $inputs:$outputs"
            harness::equal "$what input chains" [llength [lsearch -all $owners input]] $inputs
            harness::equal "$what output chains" [llength [lsearch -all $owners output]] $outputs
            set drain_first [expr {$inputs % 2}]
            set roles [matchstack::mirror_roles $owners $drain_first]
            harness::equal "$what first column" [expr {[lindex $roles 0] ne "source"}] $drain_first

            # Check the pair slots for symmetry where the counts allow it
            set pairs [lrange $owners $drain_first [expr {[llength $owners] - 1 - $outputs % 2}]]
            set slots [lmap {first second} $pairs {set first}]
            set fewer [expr {min($inputs / 2, $outputs / 2)}]
            if {$fewer % 2 == 0 || [llength $slots] % 2 == 1} {
                harness::equal "$what symmetry" $slots [lreverse $slots]
            }
        }
    }
}

exit [harness::finish]
