# matchstack package

namespace eval matchstack {
    variable directory [file dirname [file normalize [info script]]]
}

foreach part {rules checks netlist draw cell row ring array mirror pair capmim resistor pnp ring_check} {
    source [file join $matchstack::directory $part.tcl]
}

package provide matchstack 0.1
