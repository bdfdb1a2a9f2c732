# Closed tap ring

# Draw a tap ring around a box of the cell in the edit window
# Options: -device names the devices inside, -box {x0 y0 x1 y1} in um, and
# -port and -index name the ring's port. Returns the ring's boxes.
proc matchstack::ring {args} {
    set options [parse_options \
        "matchstack::ring -device D -box {X0 Y0 X1 Y1} ?-port NAME? ?-index N?" \
        {-device "" -box "" -port tap -index 1} $args]

    # Check every parameter before anything is drawn
    set device [check_device -device [dict get $options -device]]
    set box [check_box -box [dict get $options -box]]
    set port [dict get $options -port]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $port]} {
        reject -port "port name '$port' is not a plain identifier"
    }
    set index [check_count -index [dict get $options -index]]

    # Draw and label the ring
    set ring [draw_ring $device $box]
    label_port $port $index metal1 {*}[dict get $ring label] ground
    return $ring
}

# Accept a box as four lengths on the grid, lower left corner first
proc matchstack::check_box {parameter value} {
    if {[catch {llength $value} size] || $size != 4} {
        reject $parameter "'$value' is not a box of four coordinates"
    }
    set grid [rule grid]
    set corners {}
    foreach coordinate $value {
        if {![string is double -strict $coordinate]} {
            reject $parameter "'$coordinate' is not a number in um"
        }
        set steps [expr {$coordinate / $grid}]
        if {abs($steps - round($steps)) > 1e-6} {
            reject $parameter "$coordinate um is off the $grid um grid"
        }
        lappend corners [expr {round($steps) * $grid}]
    }
    lassign $corners x0 y0 x1 y1
    if {$x1 <= $x0 || $y1 <= $y0} {
        reject $parameter "box {$value} has no area, or its corners are swapped"
    }
    return $corners
}

# Paint a closed tap ring at the ring clearance around a box
proc matchstack::draw_ring {device box} {
    return [paint_ring [device $device] $box [rule ring_space]]
}

# Paint a closed tap ring at a given clearance around a box
# The table names the tap, its contact and the well, if any. The tap, its
# local interconnect and metal 1 run all the way round. The contacts of the
# left and right sides stop short of those of the top and bottom, because
# contact strips that meet in a corner would put two cuts closer than their
# spacing. Returns the tap's outer box, the metal 1 frame's outer and inner
# boxes and a box on its bottom side for the label.
proc matchstack::paint_ring {table box clearance} {
    set contact [rule contact]
    set edge [rule tap_over_contact]
    set via_margin [rule metal1_over_via]
    set width [expr {$contact + 2 * $edge}]
    set corner_gap [expr {$edge + $contact + [rule via_space]}]
    lassign $box x0 y0 x1 y1
    set outer [list [expr {$x0 - $clearance - $width}] [expr {$y0 - $clearance - $width}] \
        [expr {$x1 + $clearance + $width}] [expr {$y1 + $clearance + $width}]]
    lassign $outer left bottom right top

    # Paint the well of an n+ ring
    set well [dict get $table well]
    if {$well ne ""} {
        set margin [rule well_over_diff]
        rect $well [expr {$left - $margin}] [expr {$bottom - $margin}] [expr {$right + $margin}] [expr {$top + $margin}]
    }

    # Paint the four sides of the tap, li and metal 1
    foreach {layer inset size} [list [dict get $table tap] 0 $width li $edge $contact \
            metal1 [expr {$edge - $via_margin}] [expr {$contact + 2 * $via_margin}]] {
        set a [expr {$left + $inset}]
        set b [expr {$bottom + $inset}]
        set c [expr {$right - $inset}]
        set d [expr {$top - $inset}]
        rect $layer $a $b $c [expr {$b + $size}]
        rect $layer $a [expr {$d - $size}] $c $d
        rect $layer $a $b [expr {$a + $size}] $d
        rect $layer [expr {$c - $size}] $b $c $d
    }

    # Paint the tap contacts and vias along each side
    set a [expr {$left + $edge}]
    set b [expr {$bottom + $edge}]
    set c [expr {$right - $edge}]
    set d [expr {$top - $edge}]
    set overhang [rule li_over_contact]
    foreach layer [list [dict get $table tap_contact] mcon] {
        rect $layer [expr {$a + $overhang}] $b [expr {$c - $overhang}] [expr {$b + $contact}]
        rect $layer [expr {$a + $overhang}] [expr {$d - $contact}] [expr {$c - $overhang}] $d
        rect $layer $a [expr {$bottom + $corner_gap}] [expr {$a + $contact}] [expr {$top - $corner_gap}]
        rect $layer [expr {$c - $contact}] [expr {$bottom + $corner_gap}] $c [expr {$top - $corner_gap}]
    }

    set inset [expr {$edge - $via_margin}]
    set metal [list [expr {$left + $inset}] [expr {$bottom + $inset}] [expr {$right - $inset}] [expr {$top - $inset}]]
    set thickness [expr {$contact + 2 * $via_margin}]
    lassign $metal m0 n0 m1 n1
    set inner [list [expr {$m0 + $thickness}] [expr {$n0 + $thickness}] [expr {$m1 - $thickness}] [expr {$n1 - $thickness}]]
    set label [list $m0 $n0 $m1 [expr {$n0 + $thickness}]]
    return [dict create outer [on_grid $outer] metal [on_grid $metal] inner [on_grid $inner] label [on_grid $label]]
}

# Round each coordinate of a box to the grid and write it plainly
proc matchstack::on_grid {coordinates} {
    set grid [rule grid]
    return [lmap value $coordinates {format_length [expr {round($value / $grid) * $grid}]}]
}
