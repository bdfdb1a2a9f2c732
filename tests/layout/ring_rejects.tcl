# Guard ring parameters

# Load the harness and the library
source [file join [file dirname [file dirname [file normalize [info script]]]] harness.tcl]
harness::use_library

# Draw a ring into a fresh scratch cell
proc ring_in_scratch {args} {
    matchstack::new_cell ring_scratch
    try {
        return [matchstack::ring {*}$args]
    } finally {
        matchstack::delete_cell ring_scratch
    }
}

# Place the ring at its clearance around the box
# The tap is 0.41 um wide and sits 0.3 um outside the box.
harness::case ring_outer_box {
    set ring [ring_in_scratch -device nfet_01v8 -box {0 0 10 5}]
    harness::equal "outer box" [dict get $ring outer] {-0.71 -0.71 10.71 5.71}
    harness::equal "metal frame" [dict get $ring metal] {-0.62 -0.62 10.62 5.62}
    harness::equal "inside the metal frame" [dict get $ring inner] {-0.39 -0.39 10.39 5.39}
}

# Label the ring as one port on metal 1
harness::case ring_port_labelled {
    set scratch [harness::scratch ring_rejects]
    matchstack::new_cell ring_scratch
    matchstack::ring -device pfet_01v8 -box {0 0 4 4} -port vdd_ring -index 1
    set here [pwd]
    cd $scratch
    save ring_scratch
    cd $here
    matchstack::delete_cell ring_scratch
    set text [harness::slurp [file join $scratch ring_scratch.mag]]
    set labels [regexp -all -inline -line {^rlabel metal1 .* vdd_ring$} $text]
    harness::equal "labels on metal 1" [llength $labels] 1
    harness::equal "ports" [regexp -all -inline -line {^port \d+ } $text] {{port 1 }}
}

# Refuse each garbled parameter
foreach {name arguments pattern} {
    box_three_numbers {-device nfet_01v8 -box {0 0 1}} "*parameter -box:*"
    box_swapped {-device nfet_01v8 -box {1 0 0 1}} "*parameter -box:*"
    box_no_area {-device nfet_01v8 -box {0 0 1 0}} "*parameter -box:*"
    box_off_grid {-device nfet_01v8 -box {0 0 1.001 1}} "*parameter -box:*"
    box_word {-device nfet_01v8 -box {0 0 one 1}} "*parameter -box:*"
    box_unbalanced {-device nfet_01v8 -box "0 0 \{1 1"} "*parameter -box:*"
    device_not_in_kit {-device nokit_nfet -box {0 0 1 1}} "*parameter -device:*"
    port_with_path {-device nfet_01v8 -box {0 0 1 1} -port ../b} "*parameter -port:*"
    index_zero {-device nfet_01v8 -box {0 0 1 1} -index 0} "*parameter -index:*"
    unknown_option {-device nfet_01v8 -box {0 0 1 1} -width 1} "*parameter -width:*"
} {
    harness::case $name [list harness::raises [list ring_in_scratch {*}$arguments] $pattern]
}

exit [harness::finish]
