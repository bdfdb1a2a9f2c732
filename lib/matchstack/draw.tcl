# Paint and label helpers

namespace eval matchstack {
    variable mirror_axis ""
}

# Set the box to a rectangle given in um
# Inside draw_mirrored, every rectangle is reflected about the mirror axis.
proc matchstack::box_um {x0 y0 x1 y1} {
    lassign [placed [list $x0 $y0 $x1 $y1]] x0 y0 x1 y1
    box values [um $x0] [um $y0] [um $x1] [um $y1]
}

# Give the drawn position of a rectangle of the current frame
proc matchstack::placed {rectangle} {
    variable mirror_axis
    lassign $rectangle x0 y0 x1 y1
    if {$mirror_axis eq ""} {
        return $rectangle
    }
    return [list $x0 [expr {$mirror_axis - $y1}] $x1 [expr {$mirror_axis - $y0}]]
}

# Run a drawing script reflected top to bottom about a horizontal axis
proc matchstack::draw_mirrored {axis script} {
    variable mirror_axis
    set mirror_axis $axis
    try {
        uplevel 1 $script
    } finally {
        set mirror_axis ""
    }
}

# Write a coordinate for Magic in um
proc matchstack::um {value} {
    return "[format %.3f $value]um"
}

# Paint one rectangle
proc matchstack::rect {layer x0 y0 x1 y1} {
    box_um $x0 $y0 $x1 $y1
    paint $layer
}

# Label a port on metal and give it its index
proc matchstack::label_port {name index layer x0 y0 x1 y1 {use signal}} {
    box_um $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
    port use $use
    port class inout
}

# Start a fresh cell in the edit window
proc matchstack::new_cell {cell} {
    if {[cellname list exists $cell] ne "0"} {
        delete_cell $cell
    }
    units internal
    snap internal
    cellname create $cell
    load $cell
    return $cell
}

# Remove a cell from memory without asking
proc matchstack::delete_cell {cell} {
    if {[cellname list exists $cell] eq "0"} {
        return
    }
    if {[cellname list exists matchstack_scratch] eq "0"} {
        cellname create matchstack_scratch
    }
    load matchstack_scratch
    cellname delete $cell
}
