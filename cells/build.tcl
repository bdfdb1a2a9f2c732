# Build the primitive cells

# Load the package and the size list
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require matchstack
source [file join $root cells primitives.tcl]

# Generate each size, save its layout and list its name
set layouts [file join $root build mag]
set netlists [file join $root build netlist]
file mkdir $layouts $netlists
set names {}
foreach entry $primitives {
    set procedure [lindex $entry 0]
    set cell [matchstack::$procedure {*}[lrange $entry 1 end] -netlist $netlists]
    save [file join $layouts $cell.mag]
    puts "built $cell"
    lappend names $cell
}
set channel [open [file join $root build cells.txt] w]
puts $channel [join $names \n]
close $channel
quit -noprompt
