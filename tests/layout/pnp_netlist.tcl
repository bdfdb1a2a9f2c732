# pnp array netlist and extraction

# Load the harness and the library
source [file join [file dirname [file dirname [file normalize [info script]]]] harness.tcl]
harness::use_library
set root $harness::root
set scratch [harness::scratch pnp_netlist]

# Compare the default array with its hand-written netlist
harness::case default_matches_expected {
    set cell [matchstack::pnp -netlist $scratch]
    harness::equal "cell name" $cell pnp_w3p40_1x8
    set written [harness::slurp [file join $scratch $cell.spice]]
    set expected [harness::slurp [file join $root tests cases $cell.spice]]
    harness::equal "netlist of $cell" $written $expected
}

# Check the port order against the layout's port indices
harness::case port_order {
    load pnp_w3p40_1x8
    set order {}
    foreach name {e1 e8 b c} {
        lappend order [port $name index]
    }
    harness::equal "port indices of e1 e8 b c" $order {1 2 3 4}
}

# Put one line per device and no m=
harness::case one_line_per_device {
    set lines [split [harness::slurp [file join $scratch pnp_w3p40_1x8.spice]] \n]
    set units [lsearch -all -inline -regexp $lines {^X\d+ }]
    harness::equal "device lines" [llength $units] 9
    harness::equal "e1 devices" [llength [lsearch -all -regexp $units {^X\d+ c b e1 sky130_fd_pr__pnp_05v5_W3p40L3p40$}]] 1
    harness::equal "e8 devices" [llength [lsearch -all -regexp $units {^X\d+ c b e8 sky130_fd_pr__pnp_05v5_W3p40L3p40$}]] 8
    harness::equal "lines with m=" [lsearch -all -inline -regexp $lines {\sm=}] {}
}

# Name the cell and its subcircuit with -name
harness::case named_cell {
    set cell [matchstack::pnp -name bias_pnp -netlist $scratch]
    harness::equal "cell name" $cell bias_pnp
    set lines [split [harness::slurp [file join $scratch bias_pnp.spice]] \n]
    harness::equal "subcircuit line" [lsearch -inline $lines .subckt*] ".subckt bias_pnp e1 e8 b c"
    matchstack::delete_cell $cell
}

# Read the devices and ports that Magic extracts from the drawn cell
# Each device line of the .ext file gives the well's lower left corner, then
# the base, the emitter with its area and perimeter, and the collector.
proc extracted {cell folder} {
    load $cell
    set here [pwd]
    cd $folder
    try {
        extract all
    } finally {
        cd $here
    }
    set path [file join $folder $cell.ext]
    if {![file exists $path]} {
        error "no extraction file $path"
    }
    set devices {}
    set ports {}
    set unit ""
    foreach line [split [harness::slurp $path] \n] {
        switch -- [lindex $line 0] {
            scale {
                set unit [expr {[lindex $line 3] / 1e8}]
            }
            port {
                dict set ports [lindex $line 1] [lindex $line end]
            }
            device {
                if {$unit eq ""} {
                    error "no scale line before the devices in $path"
                }
                lassign $line - kind model x y
                lassign [lrange $line 7 end] - base - - emitter - size collector
                set area [expr {[lindex [split $size ,] 0] * $unit * $unit}]
                lappend devices [list $kind $model [expr {$x * $unit}] [expr {$y * $unit}] $base $emitter $area $collector]
            }
        }
    }
    return [dict create devices $devices ports $ports]
}

# Find nine W3p40 devices on the pitch, e1 in the centre
# Magic knows the device by its emitter area, so each must be 11.56 um2.
harness::case extracted_devices_in_place {
    set found [extracted pnp_w3p40_1x8 [harness::scratch pnp_extract]]
    set pitch [dict get [matchstack::pnp_plan pnp_05v5_W3p40L3p40] pitch]
    set places {}
    foreach device [dict get $found devices] {
        lassign $device kind model x y base emitter area collector
        harness::equal "device kind" $kind msubckt
        harness::equal "device model" $model sky130_fd_pr__pnp_05v5_W3p40L3p40
        harness::equal "base" $base b
        harness::equal "collector" $collector c
        harness::equal "emitter area in um2" [format %.4f $area] 11.5600
        set column [expr {round($x / $pitch)}]
        set row [expr {round($y / $pitch)}]
        harness::equal "device x on the pitch" [format %.3f $x] [format %.3f [expr {$column * $pitch}]]
        harness::equal "device y on the pitch" [format %.3f $y] [format %.3f [expr {$row * $pitch}]]
        lappend places [list $column $row $emitter]
    }
    set expected {}
    foreach column {0 1 2} {
        foreach row {0 1 2} {
            lappend expected [list $column $row [expr {$column == 1 && $row == 1 ? "e1" : "e8"}]]
        }
    }
    harness::equal "devices by place" [lsort $places] [lsort $expected]
}

# Find every port on metal
harness::case extracted_ports_on_metal {
    set found [extracted pnp_w3p40_1x8 [harness::scratch pnp_extract]]
    harness::equal "port layers" [dict get $found ports] {e1 m3 e8 m2 b m1 c m1}
}

exit [harness::finish]
