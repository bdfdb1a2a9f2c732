# Tap ring and dummy check

namespace eval matchstack {
    variable ring_check_sections {
        checkpaint nwell pwell nmos pmos ndiff pdiff ndiffc pdiffc psubdiff nsubdiff
        psubdiffcont nsubdiffcont poly polycont locali viali metal1 via1 metal2 labels properties end
    }

    # Layers that connect as one conductor
    variable ring_check_conductors {
        local_interconnect {locali ndiffc pdiffc psubdiffcont nsubdiffcont polycont viali}
        poly {poly polycont nmos pmos}
    }

    # Device kinds: gate, diffusion island, diffusion contact, tap and the tap's name
    variable ring_check_kinds {
        n {gate nmos island {ndiff ndiffc nmos} contact ndiffc tap {psubdiff psubdiffcont} tap_name p+}
        p {gate pmos island {pdiff pdiffc pmos} contact pdiffc tap {nsubdiff nsubdiffcont} tap_name n+}
    }
    variable ring_check_sides {left right bottom top}
}

# Check one layout file
# Returns the line "pass CELL: ..." or raises an error whose message is the
# line "FAIL CELL: ...", with every finding.
proc matchstack::ring_check {path} {
    set cell [file rootname [file tail $path]]
    if {[catch {ring_check_read $path} layers]} {
        return -code error -errorcode {MATCHSTACK RING} "FAIL $cell: $layers"
    }
    lassign [ring_check_findings $layers] findings summary
    if {[llength $findings] > 0} {
        return -code error -errorcode {MATCHSTACK RING} "FAIL $cell: [join $findings {, }]"
    }
    return "pass $cell: [join $summary {, }]"
}

# Check the listed cells of a layout folder
# Writes one line for each cell and a closing count, and returns the number that failed.
proc matchstack::ring_check_cells {folder names {channel stdout}} {
    set passed 0
    set failed 0
    if {[llength $names] == 0} {
        puts $channel "FAIL no cell to check"
        incr failed
    }
    foreach cell $names {
        if {[catch {ring_check [file join $folder $cell.mag]} line]} {
            if {![string match "FAIL $cell: *" $line]} {
                set line "FAIL $cell: the check stopped with '$line'"
            }
            incr failed
        } else {
            incr passed
        }
        puts $channel $line
        flush $channel
    }
    puts $channel "$passed passed, $failed failed"
    flush $channel
    return $failed
}

# Check the mirror, pair and ring cells named in a cell list
proc matchstack::ring_check_list {list folder {channel stdout}} {
    if {[catch {open $list r} source]} {
        puts $channel "FAIL cannot read the cell list $list, build it with make cells"
        puts $channel "0 passed, 1 failed"
        flush $channel
        return 1
    }
    set names [split [read $source] \n]
    close $source
    set selected [ring_check_selection $names]
    if {[llength $selected] == 0} {
        puts $channel "FAIL no mirror, pair or ring cell in $list"
        puts $channel "0 passed, 1 failed"
        flush $channel
        return 1
    }
    puts $channel "checking [ring_check_count [llength $selected] cell] of $list in $folder"
    flush $channel
    return [ring_check_cells $folder $selected $channel]
}

# Pick the cells that must have a ring and dummies
proc matchstack::ring_check_selection {names} {
    set selected {}
    foreach name $names {
        set name [string trim $name]
        if {[regexp {^(mirror_|pair_)|_ring$} $name] && ![string match *_noring $name]} {
            lappend selected $name
        }
    }
    return $selected
}

# Read the paint of a layout file
# Returns a dictionary from layer to its rects, each {x0 y0 x1 y1 layer} in
# internal units. Raises an error that names the first line it cannot accept.
proc matchstack::ring_check_read {path} {
    variable ring_check_sections
    if {![file isfile $path]} {
        error "no layout file $path"
    }
    if {[catch {open $path r} channel]} {
        error "cannot read $path ($channel)"
    }
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "the layout file $path is empty"
    }
    set lines [split [regsub {\n$} $text {}] \n]

    # Accept the header of a sky130A file
    # Magic leaves out the magscale line when every coordinate lies on the
    # 0.01 um grid, and the file then counts in 0.01 um. Such coordinates are
    # doubled, so that every file is read in units of 0.005 um.
    if {[lindex $lines 0] ne "magic"} {
        error "line 1 is not the magic header: '[lindex $lines 0]'"
    }
    if {![regexp {^tech (\S+)$} [lindex $lines 1] -> tech]} {
        error "line 2 is not a tech line: '[lindex $lines 1]'"
    }
    if {$tech ne "sky130A"} {
        error "line 2 names tech $tech, only sky130A is checked"
    }
    set scale 2
    set number 2
    if {[regexp {^magscale (\d+) (\d+)$} [lindex $lines 2] -> numerator denominator]} {
        if {"$numerator $denominator" ne "1 2"} {
            error "line 3 gives magscale $numerator $denominator, only magscale 1 2 is read"
        }
        set scale 1
        incr number
    }
    if {![regexp {^timestamp \d+$} [lindex $lines $number]]} {
        error "line [expr {$number + 1}] is not a timestamp line: '[lindex $lines $number]'"
    }
    incr number

    # Read each section to the end line
    set layers [dict create]
    set section ""
    foreach line [lrange $lines $number end] {
        incr number
        if {$section eq "end"} {
            error "line $number follows << end >>: '$line'"
        }
        if {[regexp {^<< (\S+) >>$} $line -> name]} {
            if {$name ni $ring_check_sections} {
                error "line $number opens an unknown section: '$line'"
            }
            set section $name
            continue
        }
        if {[regexp {^use } $line]} {
            error "line $number places a subcell, which the check cannot follow: '$line'"
        }
        if {$section in {labels properties}} {
            if {![regexp {^(rlabel|flabel|port|string) } $line]} {
                error "line $number is not understood: '$line'"
            }
            continue
        }
        if {$section eq "" || ![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            error "line $number is not understood: '$line'"
        }
        if {$x0 >= $x1 || $y0 >= $y1} {
            error "line $number is a rect with no area: '$line'"
        }
        dict lappend layers $section [list [expr {$x0 * $scale}] [expr {$y0 * $scale}] \
            [expr {$x1 * $scale}] [expr {$y1 * $scale}] $section]
    }
    if {$section ne "end"} {
        error "the file ends at line $number without << end >>"
    }
    return $layers
}

# Gather the rects of some layers
proc matchstack::ring_check_rects {layers names} {
    set rects {}
    foreach name $names {
        if {[dict exists $layers $name]} {
            lappend rects {*}[dict get $layers $name]
        }
    }
    return $rects
}

# Split rects into connected regions
# Rects connect when they overlap or share an edge over a length above zero.
# Regions come in the order of their first rect.
proc matchstack::ring_check_regions {rects} {
    set count [llength $rects]
    for {set index 0} {$index < $count} {incr index} {
        set parent($index) $index
    }

    # Sweep the rects in x order and join each touching pair
    set order [lsort -integer -index 0 -indices $rects]
    for {set position 0} {$position < $count} {incr position} {
        set first [lindex $order $position]
        lassign [lindex $rects $first] ax0 ay0 ax1 ay1
        for {set next [expr {$position + 1}]} {$next < $count} {incr next} {
            set second [lindex $order $next]
            lassign [lindex $rects $second] bx0 by0 bx1 by1
            if {$bx0 > $ax1} {
                break
            }
            set across [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
            set along [expr {min($ay1, $by1) - max($ay0, $by0)}]
            if {$across < 0 || $along < 0 || $across + $along == 0} {
                continue
            }
            set a [ring_check_root parent $first]
            set b [ring_check_root parent $second]
            if {$a < $b} {
                set parent($b) $a
            } elseif {$b < $a} {
                set parent($a) $b
            }
        }
    }

    # Collect each region's rects
    set regions [dict create]
    for {set index 0} {$index < $count} {incr index} {
        dict lappend regions [ring_check_root parent $index] [lindex $rects $index]
    }
    return [dict values $regions]
}

# Follow a region's parents to its root
proc matchstack::ring_check_root {parents index} {
    upvar 1 $parents parent
    while {$parent($index) != $index} {
        set parent($index) $parent($parent($index))
        set index $parent($index)
    }
    return $index
}

# Give the bounding box of rects
proc matchstack::ring_check_box {rects} {
    lassign [lindex $rects 0] x0 y0 x1 y1
    foreach rect $rects {
        lassign $rect rx0 ry0 rx1 ry1
        set x0 [expr {min($x0, $rx0)}]
        set y0 [expr {min($y0, $ry0)}]
        set x1 [expr {max($x1, $rx1)}]
        set y1 [expr {max($y1, $ry1)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

# Tell whether one box holds another
proc matchstack::ring_check_encloses {outer inner} {
    lassign $outer ox0 oy0 ox1 oy1
    lassign $inner ix0 iy0 ix1 iy1
    return [expr {$ox0 <= $ix0 && $oy0 <= $iy0 && $ox1 >= $ix1 && $oy1 >= $iy1}]
}

# Find the stretches of one side of a box that rects leave open
# The side is read on a line half a unit inside the box's edge, so a rect
# counts only where it covers that line. Returns a list of {from to}.
proc matchstack::ring_check_gaps {rects box side} {
    lassign $box x0 y0 x1 y1
    switch -- $side {
        left {lassign [list 1 $x0 $y0 $y1] vertical line from to}
        right {lassign [list 1 [expr {$x1 - 1}] $y0 $y1] vertical line from to}
        bottom {lassign [list 0 $y0 $x0 $x1] vertical line from to}
        top {lassign [list 0 [expr {$y1 - 1}] $x0 $x1] vertical line from to}
    }

    # Take the span of each rect that crosses the line
    set spans {}
    foreach rect $rects {
        lassign $rect rx0 ry0 rx1 ry1
        if {$vertical} {
            if {$rx0 <= $line && $rx1 > $line} {
                lappend spans [list $ry0 $ry1]
            }
        } elseif {$ry0 <= $line && $ry1 > $line} {
            lappend spans [list $rx0 $rx1]
        }
    }

    # Walk the spans and note what they leave uncovered
    set gaps {}
    set reach $from
    foreach span [lsort -integer -index 0 $spans] {
        lassign $span start end
        if {$start > $reach && $reach < $to} {
            lappend gaps [list $reach [expr {min($start, $to)}]]
        }
        set reach [expr {max($reach, $end)}]
    }
    if {$reach < $to} {
        lappend gaps [list $reach $to]
    }
    return $gaps
}

# Write internal units as um
# One internal unit is 0.005 um at magscale 1 2, so the text is exact.
proc matchstack::ring_check_um {units} {
    set thousandths [expr {abs($units) * 5}]
    set sign [expr {$units < 0 ? "-" : ""}]
    return [format "%s%d.%03d" $sign [expr {$thousandths / 1000}] [expr {$thousandths % 1000}]]
}

# Write a count with its noun
proc matchstack::ring_check_count {count noun} {
    return [expr {$count == 1 ? "1 $noun" : "$count ${noun}s"}]
}

# Join words as a list in a sentence
proc matchstack::ring_check_words {words} {
    if {[llength $words] < 2} {
        return [lindex $words 0]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

# Judge the rings and rows of one layout
# Returns the findings and, for a good cell, the parts of its summary.
proc matchstack::ring_check_findings {layers} {
    variable ring_check_conductors
    variable ring_check_kinds

    # Index each rect by the conductor regions it belongs to
    set contents [dict create]
    foreach {conductor names} $ring_check_conductors {
        set number 0
        foreach region [ring_check_regions [ring_check_rects $layers $names]] {
            foreach rect $region {
                set member($conductor,$rect) $number
            }
            dict set contents $conductor $number $region
            incr number
        }
    }

    # Find the diffusion islands that hold gates
    set islands {}
    set gates {}
    foreach {kind table} $ring_check_kinds {
        dict set gates $kind {}
        foreach island [ring_check_regions [ring_check_rects $layers [dict get $table island]]] {
            set gate_rects [lsearch -all -inline -index 4 -exact $island [dict get $table gate]]
            if {[llength $gate_rects] == 0} {
                continue
            }
            set island_gates [ring_check_regions $gate_rects]
            set dummy [ring_check_dummy $island $island_gates [dict get $table contact] member contents]
            lassign [ring_check_box $island] x0 y0 x1 y1
            lappend islands [list $y0 $y1 $x0 $x1 $dummy [llength $island_gates]]
            foreach gate $island_gates {
                dict lappend gates $kind [list $gate $dummy]
            }
        }
    }
    if {[llength $islands] == 0} {
        return [list [list "no nmos or pmos gate"] {}]
    }

    set findings {}
    set summary {}

    # Check a ring of the right tap around the gates of each kind
    foreach {kind table} $ring_check_kinds {
        if {[llength [dict get $gates $kind]] == 0} {
            continue
        }
        lassign [ring_check_tap $layers $table [dict get $gates $kind]] kind_findings kind_summary
        lappend findings {*}$kind_findings
        lappend summary {*}$kind_summary
    }

    # Check the ends of each row
    lassign [ring_check_rows $islands] row_findings row_summary
    lappend findings {*}$row_findings
    lappend summary {*}$row_summary
    return [list $findings $summary]
}

# Tell whether an island is a dummy tied to the body
# Its one gate, through poly, and its diffusion contacts must all reach one
# local interconnect region that also holds a tap contact.
proc matchstack::ring_check_dummy {island island_gates contact members contents} {
    upvar 1 $members member
    upvar 1 $contents content
    if {[llength $island_gates] != 1} {
        return 0
    }

    # Collect the contacts of the diffusion and of the gate's poly
    set terminals [lsearch -all -inline -index 4 -exact $island $contact]
    if {[llength $terminals] == 0} {
        return 0
    }
    set gate_poly $member(poly,[lindex $island_gates 0 0])
    set poly_contacts [lsearch -all -inline -index 4 -exact [dict get $content poly $gate_poly] polycont]
    if {[llength $poly_contacts] == 0} {
        return 0
    }

    # Require one local interconnect region with a tap contact
    set regions {}
    foreach rect [concat $terminals $poly_contacts] {
        set region $member(local_interconnect,$rect)
        if {$region ni $regions} {
            lappend regions $region
        }
    }
    if {[llength $regions] != 1} {
        return 0
    }
    set layers [lsort -unique [lmap rect [dict get $content local_interconnect [lindex $regions 0]] {lindex $rect 4}]]
    return [expr {"psubdiffcont" in $layers || "nsubdiffcont" in $layers}]
}

# Check the tap ring around the gates of one kind
# Passes when a tap region whose box holds every gate covers the whole edge
# of that box. Without one, names the open sides of the largest tap region.
proc matchstack::ring_check_tap {layers table gates} {
    variable ring_check_sides
    set tap [dict get $table tap_name]
    set gate_layer [dict get $table gate]
    set gate_box [ring_check_box [concat {*}[lmap entry $gates {lindex $entry 0}]]]
    set matched [llength [lsearch -all -index 1 -exact $gates 0]]
    set taps [ring_check_regions [ring_check_rects $layers [dict get $table tap]]]

    # Judge each tap region whose box holds the gates
    set findings {}
    set enclosing 0
    foreach region $taps {
        set box [ring_check_box $region]
        if {![ring_check_encloses $box $gate_box]} {
            continue
        }
        incr enclosing
        set open {}
        foreach side $ring_check_sides {
            set axis [expr {$side in {left right} ? "y" : "x"}]
            foreach gap [ring_check_gaps $region $box $side] {
                lassign $gap from to
                lappend open "$tap ring open on its $side side at $axis [ring_check_um $from] to [ring_check_um $to] um"
            }
        }
        if {[llength $open] == 0} {
            return [list {} [list "$tap ring closed around [ring_check_count $matched "$gate_layer gate"]"]]
        }
        lappend findings {*}$open
    }
    if {$enclosing > 0} {
        return [list $findings {}]
    }

    # Name the open sides of the largest tap region
    set missing "no $tap tap ring around the $gate_layer gates"
    if {[llength $taps] == 0} {
        return [list [list $missing] {}]
    }
    set largest {}
    set largest_area -1
    foreach region $taps {
        lassign [ring_check_box $region] x0 y0 x1 y1
        set area [expr {($x1 - $x0) * ($y1 - $y0)}]
        if {$area > $largest_area} {
            set largest $region
            set largest_area $area
        }
    }
    lassign [ring_check_box $largest] x0 y0 x1 y1
    lassign $gate_box gx0 gy0 gx1 gy1
    set box [list [expr {min($x0, $gx0)}] [expr {min($y0, $gy0)}] [expr {max($x1, $gx1)}] [expr {max($y1, $gy1)}]]
    set open {}
    foreach side $ring_check_sides {
        if {[llength [ring_check_gaps $largest $box $side]] > 0} {
            lappend open $side
        }
    }
    return [list [list "$missing (largest $tap tap region open on its [ring_check_words $open] sides)"] {}]
}

# Check that every row of matched units ends in a dummy at both ends
# Islands with the same y extent form a row, numbered from the bottom.
proc matchstack::ring_check_rows {islands} {
    set rows [dict create]
    foreach island [lsort -integer -index 2 $islands] {
        lassign $island y0 y1
        dict lappend rows [list $y0 $y1] $island
    }
    set findings {}
    set matched 0
    set dummy_rows 0
    set number 0
    foreach extent [lsort -integer -index 0 [lsort -integer -index 1 [dict keys $rows]]] {
        incr number
        set row [dict get $rows $extent]
        if {[llength [lsearch -all -index 4 -exact $row 0]] == 0} {
            incr dummy_rows
            continue
        }
        incr matched
        set where "row $number (y [ring_check_um [lindex $extent 0]] to [ring_check_um [lindex $extent 1]] um)"
        if {![lindex $row 0 4]} {
            lappend findings "no dummy at the left end of $where"
        }
        if {![lindex $row end 4]} {
            lappend findings "no dummy at the right end of $where"
        }
    }
    if {$matched == 0} {
        lappend findings "no row of matched units"
    }
    set summary [list "[ring_check_count $matched row] with dummies at both ends"]
    if {$dummy_rows > 0} {
        lappend summary "[ring_check_count $dummy_rows row] of dummies only"
    }
    return [list $findings $summary]
}
