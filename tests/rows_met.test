# Bandpass rows_met script

# Load the harness and the case files
set tests [file dirname [file normalize [info script]]]
source [file join $tests harness.tcl]
set script [file join $harness::root benches preamp rows_met.tcl]
set cases [file join $harness::root tests cases rows_met]
set fixture [file join $harness::root tests fixtures sample_33]
set limits [file join $harness::root signoff preamp.limits.toml]
set params [file join $cases params.tcl]
set scratch [harness::scratch rows_met]
set inside [harness::slurp [file join $cases inside.log]]
set normal_point [harness::slurp [file join $cases point operating_point.txt]]
set fast_point [harness::slurp [file join $cases point fast_point.txt]]
set typical {corner tt temp 27 vdd 1.5}

# Run the script at a point and give its exit status and output
proc run_script {point args} {
    global script
    set saved [array get ::env SIGNOFF_*]
    foreach {key name} {corner SIGNOFF_CORNER temp SIGNOFF_TEMP vdd SIGNOFF_VDD} {
        unset -nocomplain ::env($name)
        if {[dict exists $point $key]} {
            set ::env($name) [dict get $point $key]
        }
    }
    set status [catch {exec tclsh $script {*}$args 2>@1} output]
    foreach name {SIGNOFF_CORNER SIGNOFF_TEMP SIGNOFF_VDD} {
        unset -nocomplain ::env($name)
    }
    array set ::env $saved
    return [list $status [regsub {\nchild process exited abnormally$} $output ""]]
}

# Write one text into a file
proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Replace the values of named lines in an operating point
proc set_lines {text changes} {
    foreach {name value} $changes {
        set pattern "^[string map {. \\. # \\#} $name] = .*$"
        if {![regexp -line $pattern $text]} {
            append text "$name = $value\n"
        } else {
            set text [regsub -line $pattern $text "$name = $value"]
        }
    }
    return $text
}

# Write a run folder with its log and both operating points
proc run_folder {name {log ""} {normal {}} {fast {}}} {
    global scratch inside normal_point fast_point
    set folder [file join $scratch $name]
    file mkdir $folder
    write_file [file join $folder run.log] [expr {$log eq "" ? $inside : $log}]
    write_file [file join $folder operating_point.txt] [set_lines $normal_point $normal]
    write_file [file join $folder fast_point.txt] [set_lines $fast_point $fast]
    return [file join $folder run.log]
}

# Read the printed rows_met, failing on anything else
proc verdict {log {point ""} {parameters ""}} {
    global limits params typical
    if {$point eq ""} {
        set point $typical
    }
    if {$parameters eq ""} {
        set parameters $params
    }
    lassign [run_script $point $log $limits $parameters] status output
    if {$status != 0} {
        error "script failed: $output"
    }
    if {![regexp -line {^rows_met = ([01])$} $output -> met]} {
        error "no rows_met line in: $output"
    }
    return $met
}

# Expect the script to refuse a run, with a message that matches
proc refused {what log pattern {point ""} {parameters ""}} {
    global limits params typical
    if {$point eq ""} {
        set point $typical
    }
    if {$parameters eq ""} {
        set parameters $params
    }
    lassign [run_script $point $log $limits $parameters] status output
    puts "  $what: [lindex [split $output \n] end]"
    harness::equal "status for $what" $status 1
    if {![string match $pattern $output]} {
        error "output for $what does not match $pattern: $output"
    }
    if {[string match "*rows_met = *" $output]} {
        error "$what still prints a verdict"
    }
}

# Write a copy of the inside log with one figure replaced
proc variant {name figure value} {
    global inside
    return [run_folder $name [regsub -line "^$figure\\s*=.*$" $inside "$figure = $value"]]
}

# Windows

# Print 1 when all three figures are inside
harness::case all_inside {
    harness::equal "rows_met" [verdict [run_folder all_inside]] 1
}

# Print 1 at each limit and 0 just past it
harness::case each_limit_and_just_past {
    foreach {figure at past} {
        gain_db 30 29.99
        gain_db 38 38.01
        f_lp_hz 5 4.99
        f_lp_hz 10 10.01
        f_hp_hz 0.25 0.249
        f_hp_hz 1 1.001
    } {
        puts "  $figure at $at and at $past"
        harness::equal "$figure at $at" [verdict [variant at_${figure}_$at $figure $at]] 1
        harness::equal "$figure at $past" [verdict [variant past_${figure}_$past $figure $past]] 0
    }
}

# Judge the last value printed, in both orders
harness::case last_value_counts {
    harness::equal "outside printed last" [verdict [run_folder outside_last "$inside\nf_lp_hz = 12.0\n"]] 0
    harness::equal "inside printed last" [verdict [run_folder inside_last "f_lp_hz = 12.0\n$inside"]] 1
}

# Fail on a missing log, a missing figure or a figure that is not a number
harness::case bad_logs_fail {
    file mkdir [file join $scratch no_log]
    file copy -force [file join $cases point operating_point.txt] [file join $cases point fast_point.txt] \
        [file join $scratch no_log]
    refused "missing log" [file join $scratch no_log run.log] "*run.log cannot be read*"
    refused "log without f_hp" [run_folder without_f_hp [harness::slurp [file join $cases without_f_hp.log]]] \
        "*prints no f_hp_hz*"
    refused "garbled log" [run_folder garbled [harness::slurp [file join $cases garbled.log]]] \
        "*f_lp_hz reads 'nan'*"
}

# Fail on limits that lack a row or give a bound as text
harness::case bad_limits_fail {
    foreach {name pattern} {
        limits_without_f_hp.toml "*row f_hp is missing*"
        limits_text_bound.toml "*row gain has no numeric max*"
    } {
        lassign [run_script $typical [run_folder limits_$name] [file join $cases $name] $params] status output
        puts "  $name: $output"
        harness::equal "status for $name" $status 1
        if {![string match $pattern $output]} {
            error "output for $name does not match $pattern"
        }
    }
}

# Fail without a log or SIGNOFF_DIR
harness::case no_log_and_no_folder_fails {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    lassign [run_script $typical] status output
    array set ::env $saved
    harness::equal "status" $status 1
    if {![string match "*SIGNOFF_DIR is not set*" $output]} {
        error "unexpected output: $output"
    }
}

# Operating point

# Pass the current just inside 25 % of the sizing's 147 nA and refuse it just past, both ways
harness::case current_band_edges {
    foreach {idd_na met} {183.6 1 183.9 0 110.4 1 110.1 0} {
        set log [run_folder current_$idd_na "" [list vdd#branch [expr {-1e-9 * $idd_na}]]]
        if {$met} {
            harness::equal "rows_met at $idd_na nA" [verdict $log] 1
        } else {
            refused "$idd_na nA" $log "*operating point false at tt, 27 C and 1.5 V: the normal point draws $idd_na nA*"
        }
    }
}

# Refuse a fast-mode point whose current is off while the normal point holds
harness::case fast_current_refused {
    refused "fast point at 90 nA" [run_folder fast_current "" {} {vdd#branch -9e-08}] \
        "*the fast point draws 90.0 nA*"
}

# Pass the residual just inside four sigma about the centre and refuse it just past, both ways
harness::case residual_band_edges {
    foreach {out met} {0.5289 1 0.5291 0 0.2891 1 0.2889 0} {
        set log [run_folder residual_$out "" [list out $out]]
        if {$met} {
            harness::equal "rows_met with out at $out V" [verdict $log] 1
        } else {
            refused "out at $out V" $log "*out * mV from vref, outside 16.0 +- 120.0 mV*"
        }
    }
}

# Leave the fast point's residual unjudged, since the mode shift moves it
harness::case fast_residual_not_judged {
    harness::equal "rows_met" [verdict [run_folder fast_residual "" {} {out 0.7}]] 1
}

# Pass a node just inside the rails and refuse one just past, at each rail
harness::case rail_edges {
    foreach {node value met} {
        xdut.pgate -0.099 1
        xdut.pgate -0.101 0
        xdut.pgate 1.599 1
        xdut.pgate 1.601 0
    } {
        set log [run_folder rail_$value "" [list $node $value]]
        if {$met} {
            harness::equal "rows_met with $node at $value V" [verdict $log] 1
        } else {
            refused "$node at $value V" $log "*1 nodes outside the rails, $node at $value V*"
        }
    }
    refused "fast node at -1.77 V" [run_folder rail_fast "" {} {xdut.xstart_pull.c0_8 -1.77}] \
        "*the fast point has 1 nodes outside the rails, xdut.xstart_pull.c0_8 at -1.77 V*"
}

# Name the worst of two nodes outside the rails, in both orders
harness::case worst_node_named {
    refused "lower node first" [run_folder worst_first "" {xdut.pgate -0.5 xdut.start -2.0}] \
        "*2 nodes outside the rails, xdut.start at -2 V*"
    refused "lower node second" [run_folder worst_second "" {xdut.pgate -2.0 xdut.start -0.5}] \
        "*2 nodes outside the rails, xdut.pgate at -2 V*"
}

# Pass each core amplifier's inputs just inside 50 mV apart and refuse them just past, both ways
# The single emitter sits at 578 mV in the case's point.
harness::case amplifier_balance_edges {
    foreach {node value met} {
        xdut.ctat_top 0.6279 1
        xdut.ctat_top 0.6281 0
        xdut.ctat_top 0.5281 1
        xdut.ctat_top 0.5279 0
        xdut.string_top 0.6279 1
        xdut.string_top 0.6281 0
        xdut.string_top 0.5281 1
        xdut.string_top 0.5279 0
    } {
        set log [run_folder balance_[string range $node 5 end]_$value "" [list $node $value]]
        if {$met} {
            harness::equal "rows_met with $node at $value V" [verdict $log] 1
        } else {
            set amplifier [expr {$node eq "xdut.ctat_top" ? "ctat" : "ptat"}]
            refused "$node at $value V" $log "*the normal point has the $amplifier amplifier's inputs *50.1 mV apart*"
        }
    }
}

# Refuse the stalled CTAT amplifier of sample 1 at tt, 0 C and 1.8 V, whose current lies inside its band
harness::case stalled_amplifier_refused {
    set point {corner tt temp 0 vdd 1.8}
    set stalled {vdd 1.8 en 1.8 vdd#branch -1.2177e-07 out 0.4910 xdut.vref 0.4232
        xdut.ctat_top 1.0446 xdut.emitter1 0.6394 xdut.string_top 0.6568}
    refused "stalled amplifier" [run_folder stalled "" $stalled] \
        "*the normal point has the ctat amplifier's inputs +405.2 mV apart*" $point
}

# Fail on a point that lacks an amplifier's input
harness::case amplifier_node_missing {
    set log [run_folder no_ctat_top]
    set path [file join [file dirname $log] operating_point.txt]
    write_file $path [regsub -line {^xdut\.ctat_top = .*\n} [harness::slurp $path] ""]
    refused "no ctat_top" $log "*operating_point.txt gives no node xdut.ctat_top*"
}

# Interpolate between 0 and 27 C and between 1.5 and 1.8 V
# At tt, 13.5 C and 1.65 V the sizing's current is 148.5 nA, so its band
# ends at 185.6 nA, and the residual's centre is 22.5 mV, so out may reach
# vref plus 142.5 mV.
harness::case interpolated_point {
    set point {corner tt temp 13.5 vdd 1.65}
    set supply {vdd 1.65 en 1.65}
    harness::equal "185.6 nA" [verdict [run_folder mid_current_in "" [concat $supply {vdd#branch -1.856e-07}]] $point] 1
    refused "185.7 nA" [run_folder mid_current_out "" [concat $supply {vdd#branch -1.857e-07}]] \
        "*draws 185.7 nA, +25 % from the sizing's 148.5 nA*" $point
    harness::equal "out 142.4 mV above vref" [verdict [run_folder mid_residual_in "" [concat $supply {out 0.5354}]] $point] 1
    refused "out 142.6 mV above vref" [run_folder mid_residual_out "" [concat $supply {out 0.5356}]] \
        "*outside 22.5 +- 120.0 mV*" $point
}

# Refuse a point that the sizing's tables do not cover
harness::case point_outside_tables {
    refused "75 C" [run_folder hot] "*operating_current_na at tt covers 0 to 70, not 75*" {corner tt temp 75 vdd 1.5}
    refused "1.9 V" [run_folder high_supply "" {vdd 1.9 en 1.9}] "*residual_mv at tt and 0 C covers 1.5 to 1.8, not 1.9*" \
        {corner tt temp 27 vdd 1.9}
    refused "corner ss_ll" [run_folder other_corner] "*operating_current_na has no corner ss_ll*" {corner ss_ll temp 27 vdd 1.5}
}

# Fail without the point's corner, temperature or supply, or with one garbled
harness::case point_unset_or_garbled {
    set log [run_folder point_unset]
    refused "no corner" $log "*SIGNOFF_CORNER is not set*" {temp 27 vdd 1.5}
    refused "no temperature" $log "*SIGNOFF_TEMP is not set*" {corner tt vdd 1.5}
    refused "no supply" $log "*SIGNOFF_VDD is not set*" {corner tt temp 27}
    refused "garbled temperature" $log "*SIGNOFF_TEMP reads 'warm', not a number*" {corner tt temp warm vdd 1.5}
}

# Fail on sizing figures that are missing, cut off or garbled
harness::case bad_sizing_fails {
    set log [run_folder bad_sizing]
    refused "no sigma" $log "*the sizing gives no residual_sigma_mv*" "" [file join $cases params_without_sigma.tcl]
    refused "cut off" $log "*cannot be read as parameters*" "" [file join $cases params_cut.tcl]
    refused "text current" $log "*operating_current_na at ss_hh and 27 C reads 'warm'*" {corner ss_hh temp 27 vdd 1.5} \
        [file join $cases params_garbled_current.tcl]
    refused "missing file" $log "*no_such_params.tcl cannot be read*" "" [file join $scratch no_such_params.tcl]
}

# Fail on an operating point that is missing, garbled or without the supply's current
harness::case bad_points_fail {
    set log [run_folder bad_point_missing]
    file delete [file join [file dirname $log] fast_point.txt]
    refused "no fast point" $log "*fast_point.txt cannot be read*"
    set log [run_folder bad_point_garbled]
    file copy -force [file join $cases operating_point_garbled.txt] [file join [file dirname $log] operating_point.txt]
    refused "garbled point" $log "*operating_point.txt line * cannot be read: 'xdut.pgate = six hundred mV'*"
    set log [run_folder bad_point_without_supply]
    file copy -force [file join $cases operating_point_without_supply.txt] [file join [file dirname $log] operating_point.txt]
    refused "no supply current" $log "*gives no current of the supply vdd*"
}

# Sample 33 at ff_ll, 0 C and 1.8 V

# Run the committed deck of the sample in a scratch folder
# The deck is signoff's own for the sample. A copy can take another seed
# or the nodeset that the bench had before it started every node.
proc run_sample {name {changes {}}} {
    global fixture scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    file copy -force [file join $fixture cells.spice] $folder
    file copy -force [file join $fixture spiceinit] [file join $folder .spiceinit]
    set deck [harness::slurp [file join $fixture run.sp]]
    foreach {pattern replacement} $changes {
        if {![regexp -line $pattern $deck]} {
            error "the fixture's deck has no line matching $pattern"
        }
        set deck [regsub -line $pattern $deck $replacement]
    }
    write_file [file join $folder run.sp] $deck
    puts "  running ngspice on $name"
    if {[catch {exec sh -c "cd '$folder' && ngspice -b run.sp > run.log 2>&1"} message]} {
        error "ngspice failed on $name: $message"
    }
    return [file join $folder run.log]
}

# Refuse the false point that the old nodeset reaches
harness::case sample_33_false_point_refused {
    set log [run_sample sample_33_old_nodeset {{^\.nodeset .*$} {.nodeset v(in)=0.4 v(out)=0.4}}]
    refused "old nodeset" $log "*operating point false at ff_ll, 0 C and 1.8 V: the normal point draws 109.8 nA*" \
        {corner ff_ll temp 0 vdd 1.8} [file join $harness::root blocks preamp params.tcl]
    set log [harness::slurp $log]
    if {![regexp -line {^idd_na = (\S+)} $log -> idd_na] || abs($idd_na - 109.8) > 1} {
        error "the old nodeset no longer reaches the false point of 110 nA"
    }
}

# Pass the true point that the bench's nodeset reaches
harness::case sample_33_true_point_passes {
    set log [run_sample sample_33]
    harness::equal "rows_met" [verdict $log {corner ff_ll temp 0 vdd 1.8} [file join $harness::root blocks preamp params.tcl]] 1
}

# Pass the sample of the run with the largest residual
# Sample 10 of the same 40 sits 89 mV above vref, 66 mV from the nominal
# point, the farthest of the 40 from it.
harness::case sample_10_edge_residual_passes {
    set log [run_sample sample_10 {{^(\.option seed=)33 } {\110 }}]
    set text [harness::slurp $log]
    if {![regexp -line {^residual_mv = (\S+)} $text -> residual] || abs($residual - 89.2) > 1} {
        error "sample 10 no longer reads a residual of 89.2 mV"
    }
    harness::equal "rows_met" [verdict $log {corner ff_ll temp 0 vdd 1.8} [file join $harness::root blocks preamp params.tcl]] 1
}

# Pass the true sample farthest from the residual's centre in make mc-corners
# Sample 31 at ss_hh, 0 C and 1.8 V sits 45.8 mV below vref, 81.9 mV under
# the sizing's 36.1 mV, farthest of the 478 true samples of that run from
# the centre of its point's band.
harness::case sample_31_far_residual_passes {
    set log [run_sample sample_31 {
        {^(\.include .*/continuous/parameters_fet_)ff(\.spice)$} {\1ss\2}
        {^(\.include .*/continuous/parameters_res_)low(\.spice)$} {\1high\2}
        {^(\.include .*/continuous/parameters_cap_)low(\.spice)$} {\1high\2}
        {^(\.include .*/corners/)ff(\.spice)$} {\1ss\2}
        {^(\.include .*/corners/)ff(/specialized_cells\.spice)$} {\1ss\2}
        {^(\.include .*/rescap/)res_low__cap_low(\.spice)$} {\1res_high__cap_high\2}
        {^(\.include .*/rescap/)res_low__cap_low(__lin\.spice)$} {\1res_high__cap_high\2}
        {^(\.option seed=)33 } {\131 }
    }]
    set text [harness::slurp $log]
    if {![regexp -line {^residual_mv = (\S+)} $text -> residual] || abs($residual + 45.8) > 1} {
        error "sample 31 no longer reads a residual of -45.8 mV"
    }
    harness::equal "rows_met" [verdict $log {corner ss_hh temp 0 vdd 1.8} [file join $harness::root blocks preamp params.tcl]] 1
}

# Refuse sample 1 at tt, 0 C and 1.8 V, which solves with the CTAT amplifier stalled
# The deck is the fixture's with the tt models, nominal passives and seed 1.
# Its current reads 121.8 nA, inside the current band, and a power-up
# transient of the same sample settles at 156 nA with the amplifier balanced.
harness::case sample_1_stalled_amplifier_refused {
    set log [run_sample sample_1 {
        {^(\.include .*/continuous/parameters_fet_)ff(\.spice)$} {\1tt\2}
        {^(\.include .*/continuous/parameters_res_)low(\.spice)$} {\1nom\2}
        {^(\.include .*/continuous/parameters_cap_)low(\.spice)$} {\1nom\2}
        {^(\.include .*/corners/)ff(\.spice)$} {\1tt\2}
        {^(\.include .*/corners/)ff(/specialized_cells\.spice)$} {\1tt\2}
        {^(\.include .*/rescap/)res_low__cap_low(\.spice)$} {\1res_typical__cap_typical\2}
        {^(\.include .*/rescap/)res_low__cap_low(__lin\.spice)$} {\1res_typical__cap_typical\2}
        {^(\.option seed=)33 } {\11 }
    }]
    set text [harness::slurp $log]
    if {![regexp -line {^idd_na = (\S+)} $text -> idd_na] || abs($idd_na - 121.8) > 1} {
        error "sample 1 no longer solves at 121.8 nA"
    }
    refused "sample 1" $log "*the normal point has the ctat amplifier's inputs +405.1 mV apart*" \
        {corner tt temp 0 vdd 1.8} [file join $harness::root blocks preamp params.tcl]
}

harness::finish
