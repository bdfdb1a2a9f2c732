# 1:8 pnp array

# Draw and netlist the 1:8 array of vertical pnp devices
# Nine devices stand in a 3 by 3 block, the single one (e1) in the centre and
# the eight others (e8) around it. All bases are tied, and every collector is
# the substrate. Options: -device, -netlist for the netlist folder, -name.
proc matchstack::pnp {args} {
    set options [parse_options \
        "matchstack::pnp ?-device pnp_05v5_W3p40L3p40? ?-netlist DIR? ?-name CELL?" \
        {-device pnp_05v5_W3p40L3p40 -netlist build/netlist -name ""} $args]

    # Check every parameter before anything is drawn
    set device [check_bipolar -device [dict get $options -device]]
    set cell [check_name $options [pnp_name $device]]

    # Draw, then write the netlist
    set text [pnp_netlist $cell $device]
    return [build_cell $cell [dict get $options -netlist] $text {
        draw_pnp $device
    }]
}

# Map a bipolar device name to its table entry
# The kit's W0p68 device is refused with its reason rather than as unknown.
proc matchstack::check_bipolar {parameter value} {
    variable bipolars
    set short [regsub {^sky130_fd_pr__} $value {}]
    if {$short eq "pnp_05v5_W0p68L0p68"} {
        reject $parameter "device '$value' misses the dvbe row at every corner, because base recombination puts its dVBE/(UT ln 8) at 1.039 to 1.044 at 20 nA; draw pnp_05v5_W3p40L3p40"
    }
    if {![dict exists $bipolars $short]} {
        reject $parameter "unknown device '$value', expected [join [dict keys $bipolars] {, }]"
    }
    return $short
}

# Name a generated pnp array cell
proc matchstack::pnp_name {device} {
    if {![regexp {_W(\d+p\d+)L} $device -> width]} {
        error "matchstack: no emitter width in device name '$device'"
    }
    return "pnp_w${width}_1x8"
}

# List the devices of the array, the centre one first
proc matchstack::pnp_netlist {cell device} {
    set model [dict get [bipolar $device] model]
    set instances [list [list c b e1 $model]]
    for {set unit 0} {$unit < 8} {incr unit} {
        lappend instances [list c b e8 $model]
    }
    set title "$cell: 1:8 array of $model, e1 in the centre of a 3 by 3 block"
    return [netlist_text $cell {e1 e8 b c} $instances $title]
}

# Grow a box by a margin on every side, or shrink it by a negative one
proc matchstack::grown {box margin} {
    lassign $box x0 y0 x1 y1
    return [list [expr {$x0 - $margin}] [expr {$y0 - $margin}] [expr {$x1 + $margin}] [expr {$y1 + $margin}]]
}

# Place the wells, emitters and collector strips of the array
# Wells stand on one pitch, the well spacing apart, and the first well's
# lower left corner is the origin. Each channel holds one collector strip
# that keeps the tap spacing from both wells, and the block is closed by
# strips of the same width. The base ring lies at the well's margin inside
# it, and its clearance to the emitter is what the well leaves.
proc matchstack::pnp_plan {device} {
    set table [bipolar $device]
    set well [dict get $table well]
    set emitter [dict get $table emitter]
    set channel [rule well_space]
    set pitch [expr {$well + $channel}]
    set inset [expr {($well - $emitter) / 2.0}]
    set ring_width [expr {[rule contact] + 2 * [rule tap_over_contact]}]
    set clearance [expr {$inset - [rule well_over_diff] - $ring_width}]
    if {$clearance < [rule diff_space] - 1e-9} {
        error "matchstack: base ring of $device lies [format_length $clearance] um from the emitter, under the diffusion spacing"
    }
    set frame_inside [expr {[rule well_over_diff] + [rule tap_over_contact] - [rule metal1_over_via] \
        + [rule contact] + 2 * [rule metal1_over_via]}]
    if {$inset - $frame_inside < [rule wide_metal_space] - 1e-9} {
        error "matchstack: emitter metal of $device lies too close to its base frame"
    }
    set low [expr {[rule tap_to_well] - $channel}]
    set high [expr {3 * $pitch - [rule tap_to_well]}]
    return [dict create well $well emitter $emitter channel $channel pitch $pitch inset $inset \
        clearance $clearance low $low high $high]
}

# Draw one device with its well's lower left corner at x y
# Returns the base ring's boxes and the emitter's metal pad.
proc matchstack::draw_pnp_unit {plan x y} {
    set well [dict get $plan well]
    set inset [dict get $plan inset]
    set side [dict get $plan emitter]
    rect pnp $x $y [expr {$x + $well}] [expr {$y + $well}]

    # Paint the base ring inside the well
    set emitter [list [expr {$x + $inset}] [expr {$y + $inset}] \
        [expr {$x + $inset + $side}] [expr {$y + $inset + $side}]]
    set ring [paint_ring {tap nsd tap_contact nsc well {}} $emitter [dict get $plan clearance]]

    # Paint the emitter and take it up to metal 2
    rect pdiff {*}$emitter
    set cuts [grown $emitter -[rule diff_over_contact]]
    rect pdc {*}$cuts
    rect li {*}[grown $cuts [rule li_over_contact]]
    rect mcon {*}$cuts
    set pad [grown $cuts [rule metal1_end_over_via]]
    rect metal1 {*}$pad
    rect metal2 {*}$pad
    rect via1 {*}[grown $pad -[rule via1_margin]]
    return [dict create ring $ring pad $pad]
}

# Paint the collector grid around and between the wells
# Contacts run along each well side only, so every well sees the same
# contacts and no two contact strips meet where the strips cross. The outer
# strips carry metal 1 as well. Returns a box on the bottom side of the
# metal 1 frame.
proc matchstack::draw_collector {plan} {
    set well [dict get $plan well]
    set pitch [dict get $plan pitch]
    set channel [dict get $plan channel]
    set low [dict get $plan low]
    set high [dict get $plan high]
    set contact [rule contact]
    set half [expr {$contact / 2.0}]
    set first [expr {-$channel / 2.0}]
    set last [expr {3 * $pitch - $channel / 2.0}]
    set rail [expr {$half + [rule metal1_over_via]}]
    foreach strip {0 1 2 3} {
        set centre [expr {$strip * $pitch - $channel / 2.0}]
        set inner [expr {$strip * $pitch - [rule tap_to_well]}]
        set outer [expr {$inner - $channel + 2 * [rule tap_to_well]}]

        # Paint the tap and local interconnect of both strips
        rect psd $outer $low $inner $high
        rect psd $low $outer $high $inner
        rect li [expr {$centre - $half}] [expr {$first - $half}] [expr {$centre + $half}] [expr {$last + $half}]
        rect li [expr {$first - $half}] [expr {$centre - $half}] [expr {$last + $half}] [expr {$centre + $half}]

        # Paint the contacts beside each well
        set layers [expr {$strip in {0 3} ? {psc mcon} : {psc}}]
        foreach layer $layers {
            for {set unit 0} {$unit < 3} {incr unit} {
                set start [expr {$unit * $pitch}]
                rect $layer [expr {$centre - $half}] $start [expr {$centre + $half}] [expr {$start + $well}]
                rect $layer $start [expr {$centre - $half}] [expr {$start + $well}] [expr {$centre + $half}]
            }
        }

        # Paint metal 1 on the outer strips
        if {$strip in {0 3}} {
            rect metal1 [expr {$centre - $rail}] [expr {$first - $rail}] [expr {$centre + $rail}] [expr {$last + $rail}]
            rect metal1 [expr {$first - $rail}] [expr {$centre - $rail}] [expr {$last + $rail}] [expr {$centre + $rail}]
        }
    }
    return [on_grid [list [expr {$first - $rail}] [expr {$first - $rail}] [expr {$last + $rail}] [expr {$first + $rail}]]]
}

# Give the outer places of the block in order round the centre
proc matchstack::pnp_outer_places {} {
    return {{0 0} {1 0} {2 0} {2 1} {2 2} {1 2} {0 2} {0 1}}
}

# Draw the whole array cell
# Base frames are joined in metal 1 across every channel. The eight outer
# emitters are joined in metal 2 round the centre, and the centre emitter is
# taken up to metal 3 and out along the channel above it to the right-hand
# edge, so that no outer emitter lies under it.
proc matchstack::draw_pnp {device} {
    set plan [pnp_plan $device]
    set pitch [dict get $plan pitch]
    set well [dict get $plan well]
    set channel [dict get $plan channel]
    set strap [expr {[rule strap_width] / 2.0}]

    # Draw the nine devices
    set units [dict create]
    foreach column {0 1 2} {
        foreach row {0 1 2} {
            dict set units [list $column $row] [draw_pnp_unit $plan [expr {$column * $pitch}] [expr {$row * $pitch}]]
        }
    }
    set collector [draw_collector $plan]

    # Join the base frames of neighbours in metal 1
    foreach column {0 1 2} {
        foreach row {0 1 2} {
            set here [dict get $units [list $column $row] ring inner]
            set middle_x [expr {$column * $pitch + $well / 2.0}]
            set middle_y [expr {$row * $pitch + $well / 2.0}]
            if {$column < 2} {
                set right [dict get $units [list [expr {$column + 1}] $row] ring inner]
                rect metal1 [lindex $here 2] [expr {$middle_y - $strap}] [lindex $right 0] [expr {$middle_y + $strap}]
            }
            if {$row < 2} {
                set above [dict get $units [list $column [expr {$row + 1}]] ring inner]
                rect metal1 [expr {$middle_x - $strap}] [lindex $here 3] [expr {$middle_x + $strap}] [lindex $above 1]
            }
        }
    }

    # Join the outer emitters in metal 2 round the centre
    set places [pnp_outer_places]
    foreach from $places to [concat [lrange $places 1 end] [lrange $places 0 0]] {
        lassign $from x0 y0
        lassign $to x1 y1
        set left [expr {min($x0, $x1) * $pitch + $well / 2.0}]
        set right [expr {max($x0, $x1) * $pitch + $well / 2.0}]
        set bottom [expr {min($y0, $y1) * $pitch + $well / 2.0}]
        set top [expr {max($y0, $y1) * $pitch + $well / 2.0}]
        rect metal2 [expr {$left - $strap}] [expr {$bottom - $strap}] [expr {$right + $strap}] [expr {$top + $strap}]
    }

    # Take the centre emitter up to metal 3 and out to the right-hand edge
    set pad [dict get $units {1 1} pad]
    set via [grown $pad -[rule via2_margin_below]]
    rect via2 {*}$via
    rect metal3 {*}[grown $via [rule via2_margin_above]]
    set middle [expr {$pitch + $well / 2.0}]
    set lane [expr {2 * $pitch - $channel / 2.0}]
    set edge [dict get $plan high]
    rect metal3 [expr {$middle - $strap}] $middle [expr {$middle + $strap}] [expr {$lane + $strap}]
    rect metal3 [expr {$middle - $strap}] [expr {$lane - $strap}] $edge [expr {$lane + $strap}]

    # Label the ports in netlist order
    label_port e1 1 metal3 [expr {$edge - 2 * $strap}] [expr {$lane - $strap}] $edge [expr {$lane + $strap}]
    label_port e8 2 metal2 {*}[dict get $units {1 0} pad]
    label_port b 3 metal1 {*}[dict get $units {1 0} ring label]
    label_port c 4 metal1 {*}$collector ground
}
