# Exit status of make check-rings

# Load the harness
source [file join [file dirname [file normalize [info script]]] harness.tcl]
set root $harness::root
set cases [file join $root tests cases rings]
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# Build a scratch project with the script, the library and some layouts
# Each case gets its own root, because the script finds its files from its own path.
proc scratch_project {name list layouts} {
    global root cases
    set project [harness::scratch check_rings_script_$name]
    file mkdir [file join $project cells] [file join $project build mag]
    file copy [file join $root cells check_rings.tcl] [file join $project cells]
    file copy [file join $root lib] [file join $project lib]
    foreach {cell source} $layouts {
        file copy [file join $cases $source.mag] [file join $project build mag $cell.mag]
    }
    if {$list ne ""} {
        set channel [open [file join $project build cells.txt] w]
        puts $channel [join $list \n]
        close $channel
    }
    return $project
}

# Run the script in Magic and give its exit status and output
proc run_script {project} {
    global rcfile
    puts "  running cells/check_rings.tcl in [file tail $project]"
    flush stdout
    set status [catch {exec magic -dnull -noconsole -rcfile $rcfile [file join $project cells check_rings.tcl] 2>@1} output]
    return [list $status $output]
}

# Pass a list of good cells
harness::case good_cells_exit_zero {
    set project [scratch_project good {mirror_one pair_two} {mirror_one nfet_one_row pair_two two_rows}]
    lassign [run_script $project] status output
    harness::equal "exit status" $status 0
    if {![string match "*\n2 passed, 0 failed*" $output]} {
        error "no closing line of two passes in: $output"
    }
}

# Fail when one cell of two fails, in either order
foreach {name order} {failing_cell_first {pair_open mirror_good} failing_cell_last {mirror_good pair_open}} {
    harness::case $name [list apply {{name order} {
        set project [scratch_project $name $order {mirror_good nfet_one_row pair_open ring_gap_top}]
        lassign [run_script $project] status output
        harness::equal "exit status" $status 1
        if {![string match "*FAIL pair_open: p+ ring open on its top side*1 passed, 1 failed*" $output]} {
            error "no failing line and closing count in: $output"
        }
    }} $name $order]
}

# Fail without a cell list
harness::case missing_list_exits_one {
    set project [scratch_project no_list {} {}]
    lassign [run_script $project] status output
    harness::equal "exit status" $status 1
    if {![string match "*FAIL cannot read the cell list*0 passed, 1 failed*" $output]} {
        error "no refusal of the missing list in: $output"
    }
}

exit [harness::finish]
