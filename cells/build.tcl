# Build the primitive cells

# Load the package and the size list
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require matchstack
source [file join $root cells primitives.tcl]

# Generate each size, save its layout and abstract, and list its name
set layouts [file join $root build mag]
set netlists [file join $root build netlist]
set abstracts [file join $root build lef]
file mkdir $layouts $netlists $abstracts
set names {}
foreach entry $primitives {
    set procedure [lindex $entry 0]
    set cell [matchstack::$procedure {*}[lrange $entry 1 end] -netlist $netlists]
    # Save from inside the layout folder, because a path given to save
    # becomes the cell's name.
    cd $layouts
    save $cell
    cd $root
    lef write [file join $abstracts $cell.lef]
    puts "built $cell"
    lappend names $cell
}
set channel [open [file join $root build cells.txt] w]
puts $channel [join $names \n]
close $channel
quit -noprompt
