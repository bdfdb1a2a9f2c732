# matchstack package index
package ifneeded matchstack 0.1 [list source [file join $dir matchstack.tcl]]
