# Parallel by series array of unit devices

# Draw and netlist a P-parallel by S-series array
# Options: -device -parallel -series -w -l, -ring 1 for a guard ring on the
# body, and -netlist for the netlist folder.
proc matchstack::array {args} {
    set options [parse_options \
        "matchstack::array -device D -parallel P -series S -w W -l L ?-ring 0|1? ?-netlist DIR? ?-name CELL?" \
        {-device "" -parallel "" -series "" -w "" -l "" -ring 0 -netlist build/netlist -name ""} $args]

    # Check every parameter before anything is drawn
    lassign [check_unit $options] device width length
    set parallel [check_count -parallel [dict get $options -parallel]]
    set series [check_count -series [dict get $options -series]]
    set ringed [check_switch -ring [dict get $options -ring]]
    set cell [check_name $options [array_name $device $parallel $series $width $length $ringed]]

    # Draw, then write the netlist
    set text [array_netlist $cell $device $parallel $series $width $length]
    return [build_cell $cell [dict get $options -netlist] $text {
        draw_array $device $parallel $series $width $length $ringed
    }]
}

# Name a generated array cell
proc matchstack::array_name {device parallel series width length {ringed 0}} {
    set kind [lindex [split $device _] 0]
    if {[string match *_lvt $device]} {
        append kind lvt
    }
    set name "array_${kind}_${parallel}x${series}_w[length_tag $width]_l[length_tag $length]"
    return [expr {$ringed ? "${name}_ring" : $name}]
}

# List the units of one chain from its top node to its source
# Nodes inside the chain take the prefix and their position.
proc matchstack::chain_units {top gate prefix series model size} {
    set nodes [list $top]
    for {set position 1} {$position < $series} {incr position} {
        lappend nodes ${prefix}_$position
    }
    lappend nodes s
    set units {}
    for {set position 0} {$position < $series} {incr position} {
        lappend units [list [lindex $nodes $position] $gate [lindex $nodes $position+1] b $model {*}$size]
    }
    return $units
}

# List the instances of an array, chain by chain
proc matchstack::array_netlist {cell device parallel series width length} {
    set model [dict get [device $device] model]
    set instances {}
    for {set chain 0} {$chain < $parallel} {incr chain} {
        lappend instances {*}[chain_units d g c$chain $series $model [list w=$width l=$length]]
    }
    set title "$cell: $parallel parallel by $series series $model, W $width um, L $length um"
    return [netlist_text $cell {d g s b} $instances $title]
}

# Draw the whole array cell
# Contact columns alternate between source and drain, starting with a source.
proc matchstack::draw_array {device parallel series width length {ringed 0}} {
    set roles {}
    for {set column 0} {$column <= $parallel} {incr column} {
        lappend roles [expr {$column % 2 == 0 ? "source" : "drain"}]
    }
    set rails [draw_row $device $width $length [lrepeat $parallel $series] $roles]
    set body [body_port $device $ringed [dict get $rails extent] [list [dict get $rails body]]]

    # Label the ports in netlist order
    label_port d 1 metal1 {*}[dict get $rails drain]
    label_port g 2 metal1 {*}[dict get $rails gate]
    label_port s 3 metal1 {*}[dict get $rails source]
    label_port b 4 metal1 {*}$body ground
}
