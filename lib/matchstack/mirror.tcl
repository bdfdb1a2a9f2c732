# Ratioed current mirror of two arrays

# Draw and netlist a mirror of an input array against an output array
# Options: -device -input {P S} -output {P S} -w -l, -ring 0 to leave out the
# guard ring, and -netlist for the netlist folder.
proc matchstack::mirror {args} {
    set options [parse_options \
        "matchstack::mirror -device D -input {P S} -output {P S} -w W -l L ?-ring 0|1? ?-netlist DIR? ?-name CELL?" \
        {-device "" -input "" -output "" -w "" -l "" -ring 1 -netlist build/netlist -name ""} $args]

    # Check every parameter before anything is drawn
    lassign [check_unit $options] device width length
    set input [check_shape -input [dict get $options -input]]
    set output [check_shape -output [dict get $options -output]]
    set ringed [check_switch -ring [dict get $options -ring]]
    set cell [check_name $options [mirror_name $device $input $output $width $length $ringed]]

    # Draw, then write the netlist
    set text [mirror_netlist $cell $device $input $output $width $length]
    return [build_cell $cell [dict get $options -netlist] $text {
        draw_mirror $device $input $output $width $length $ringed
    }]
}

# Accept a parallel and a series count for one side
proc matchstack::check_shape {parameter value} {
    if {[catch {llength $value} size] || $size != 2} {
        reject $parameter "'$value' is not a parallel and a series count"
    }
    lassign $value parallel series
    return [list [check_count $parameter $parallel] [check_count $parameter $series]]
}

# Name a generated mirror cell
proc matchstack::mirror_name {device input output width length {ringed 1}} {
    set kind [lindex [split $device _] 0]
    set name "mirror_${kind}_[join $input x]_[join $output x]_w[length_tag $width]_l[length_tag $length]"
    return [expr {$ringed ? $name : "${name}_noring"}]
}

# Give the current ratio of input to output
proc matchstack::mirror_ratio {input output} {
    lassign $input input_parallel input_series
    lassign $output output_parallel output_series
    return [expr {double($input_parallel * $output_series) / ($input_series * $output_parallel)}]
}

# List the instances of a mirror, input chains first
proc matchstack::mirror_netlist {cell device input output width length} {
    set model [dict get [device $device] model]
    set size [list w=$width l=$length]
    set instances {}
    foreach {side top prefix} [list $input in i $output out o] {
        lassign $side parallel series
        for {set chain 0} {$chain < $parallel} {incr chain} {
            lappend instances {*}[chain_units $top in $prefix$chain $series $model $size]
        }
    }
    set title [format "%s: 1:%g mirror of %s input against %s output %s, W %s um, L %s um" \
        $cell [mirror_ratio $input $output] [join $input x] [join $output x] $model $width $length]
    return [netlist_text $cell {in out s b} $instances $title]
}

# Order the chains of both sides along the row
# Two chains that share a drain column belong to one side, so each side is
# placed in pairs. The side with fewer pairs is spread evenly and mirrored
# about the row's centre. An odd chain goes to a row end, the input's on the
# left and the output's on the right, where its drain column has one chain.
proc matchstack::mirror_plan {inputs outputs} {
    set pairs [dict create input [expr {$inputs / 2}] output [expr {$outputs / 2}]]
    set total [expr {[dict get $pairs input] + [dict get $pairs output]}]
    if {[dict get $pairs output] <= [dict get $pairs input]} {
        lassign {output input} fewer more
    } else {
        lassign {input output} fewer more
    }
    set count [dict get $pairs $fewer]

    # Spread the smaller side over the pair slots
    set slots [lrepeat $total $more]
    set places {}
    for {set index 0} {$index < $count} {incr index} {
        if {2 * $index + 1 < $count} {
            set place [expr {int(floor(($index + 0.5) * $total / $count))}]
        } elseif {2 * $index + 1 == $count} {
            set place [expr {($total - 1) / 2}]
        } else {
            set place [expr {$total - 1 - [lindex $places [expr {$count - 1 - $index}]]}]
        }
        lappend places $place
        lset slots $place $fewer
    }

    # Expand the pairs and add the odd chains at the ends
    set owners {}
    if {$inputs % 2} {
        lappend owners input
    }
    foreach owner $slots {
        lappend owners $owner $owner
    }
    if {$outputs % 2} {
        lappend owners output
    }
    return $owners
}

# Give each contact column of a planned row its role
# Columns alternate between drain and source, starting with a drain when an
# odd input chain holds the left end. An input drain joins the gate, which
# makes the input diode-connected.
proc matchstack::mirror_roles {owners drain_first} {
    set roles {}
    for {set column 0} {$column <= [llength $owners]} {incr column} {
        if {($column + $drain_first) % 2 == 0} {
            lappend roles source
            continue
        }
        set sides [lsort -unique [lrange $owners [expr {max($column - 1, 0)}] $column]]
        if {[llength $sides] != 1} {
            error "matchstack: drain column $column is shared by both sides"
        }
        lappend roles [expr {$sides eq "input" ? "gate" : "drain"}]
    }
    return $roles
}

# Draw the whole mirror cell
proc matchstack::draw_mirror {device input output width length {ringed 1}} {
    set owners [mirror_plan [lindex $input 0] [lindex $output 0]]
    set roles [mirror_roles $owners [expr {[lindex $input 0] % 2}]]
    set chains [lmap owner $owners {lindex [expr {$owner eq "input" ? $input : $output}] 1}]
    set rails [draw_row $device $width $length $chains $roles]
    set body [body_port $device $ringed [dict get $rails extent] [list [dict get $rails body]]]

    # Label the ports in netlist order
    label_port in 1 metal1 {*}[dict get $rails gate]
    label_port out 2 metal1 {*}[dict get $rails drain]
    label_port s 3 metal1 {*}[dict get $rails source]
    label_port b 4 metal1 {*}$body ground
}
