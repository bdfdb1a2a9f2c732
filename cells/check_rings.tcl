# Check the tap rings and dummies of the built cells

# Run the whole check inside a catch
# Magic answers a script error with its prompt and not with an exit status,
# so every failure here must end in an explicit exit 1.
set status [catch {
    # Load the package and the check
    set root [file dirname [file dirname [file normalize [info script]]]]
    lappend auto_path [file join $root lib]
    package require matchstack

    # Check each mirror, pair and ring cell of the cell list
    cd $root
    set failed [matchstack::ring_check_list [file join build cells.txt] [file join build mag]]
} message]

# Report a check that could not run
if {$status != 0} {
    puts "FAIL check_rings: the check stopped with '$message'"
    puts "0 passed, 1 failed"
    exit 1
}
exit [expr {$failed > 0 ? 1 : 0}]
