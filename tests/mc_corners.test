# Monte Carlo at the locked points

# Load the harness and the study's procedures
set tests [file dirname [file normalize [info script]]]
source [file join $tests harness.tcl]
source [file join $harness::root benches preamp mc_corners.tcl]
set cases [file join $harness::root tests cases mc_corners]
set plan [mc_corners::plan [file join $cases limits.toml]]

# Judge one case file and give its points
proc judged {name} {
    global cases plan
    set run [mc_corners::read_values [file join $cases $name.tsv] $plan]
    return [mc_corners::judge $plan [dict get $run records]]
}

# Give a point's counts: all three windows, gain, f_lp, f_hp, settle, void
proc counts {points corner} {
    set judged [dict get $points [list $corner 0 1.5]]
    set counts [list [dict get $judged all]]
    foreach name {gain f_lp f_hp settle} {
        lappend counts [dict get $judged inside $name]
    }
    return [lappend counts [expr {[llength [dict get $judged voids]] / 2}]]
}

# Read the plan from the locked limits
harness::case locked_plan {
    unset -nocomplain ::env(MC_CORES)
    set locked [mc_corners::plan [file join $harness::root signoff preamp.limits.toml]]
    puts "  [llength [dict get $locked points]] points of [dict get $locked samples] samples, target [dict get $locked target]"
    harness::equal "corners" [dict get $locked corners] {tt ss_hh ff_ll}
    harness::equal "temperatures" [dict get $locked temperatures] {0 70}
    harness::equal "supplies" [dict get $locked supplies] {1.5 1.8}
    harness::equal "points" [llength [dict get $locked points]] 12
    harness::equal "samples" [dict get $locked samples] 40
    harness::equal "target" [dict get $locked target] 36
    foreach {name min max} {gain 30 38 f_lp 5 10 f_hp 0.25 1 noise "" 15 idd "" 250 settle -10 10} {
        harness::equal "$name limits" [dict get $locked limits $name min]/[dict get $locked limits $name max] $min/$max
    }
    harness::equal "command" [mc_corners::command $locked [mc_corners::cores] build/mc_corners/signoff] \
        {signoff sim signoff/preamp.toml bandpass --schematic --samples 40 --corner tt,ss_hh,ff_ll --at temp=0,70 --at vdd=1.5,1.8 -j 4 --out build/mc_corners/signoff}
}

# Take the core count from MC_CORES and refuse a garbled one
harness::case cores_from_environment {
    set ::env(MC_CORES) 6
    harness::equal "cores" [mc_corners::cores] 6
    set ::env(MC_CORES) 4x
    harness::raises {mc_corners::cores} "MC_CORES reads '4x', not a whole number of cores"
    unset ::env(MC_CORES)
}

# Judge each limit from just inside and just past
# tt: gain 30.01 and 37.99 in, 29.99 and 38.01 out, f_lp 5.01 and 9.99 in,
# 4.99 and 10.01 out. ss_hh: f_hp 0.251 and 0.999 in, 0.249 and 1.001 out,
# shift -9.99 and 9.99 in, -10.01 and 10.01 out. ff_ll: every value on a limit.
harness::case edges_of_each_limit {
    set points [judged edges]
    foreach {corner expected} {tt {4 6 6 8 8 0} ss_hh {6 8 8 6 6 0} ff_ll {8 8 8 8 8 0}} {
        puts "  $corner: [counts $points $corner]"
        harness::equal "$corner counts" [counts $points $corner] $expected
    }
    foreach {name value expected} {
        gain 29.99 0 gain 30.01 1 gain 37.99 1 gain 38.01 0
        f_lp 4.99 0 f_lp 5.01 1 f_lp 9.99 1 f_lp 10.01 0
        f_hp 0.249 0 f_hp 0.251 1 f_hp 0.999 1 f_hp 1.001 0
        settle -10.01 0 settle -9.99 1 settle 9.99 1 settle 10.01 0
        noise 14.99 1 noise 15.01 0 idd 249.9 1 idd 250.1 0
    } {
        harness::equal "$name at $value" [mc_corners::inside [dict get $plan limits $name] $value] $expected
    }
}

# Pick the worst of unequal values in both orders
# tt has the high-side sample at 2 and the low-side one at 7, and ss_hh the
# reverse. The high side has the less margin in every row: gain 37.5 against
# 30.6, f_lp 9.3 (7.5 %) against 5.4 (8 %), f_hp 0.85 (17.6 %) against 0.3
# (20 %), noise 12.5 against 12.0, idd 190 against 185, shift -8 against 7.5.
harness::case worst_in_both_orders {
    set points [judged worst]
    foreach {corner number} {tt 2 ss_hh 7} {
        foreach {name value} {gain 37.5 f_lp 9.3 f_hp 0.85 noise 12.5 idd 190 settle -8} {
            set worst [dict get $points [list $corner 0 1.5] statistics $name worst]
            puts "  $corner $name: sample [lindex $worst 0] at [lindex $worst 1]"
            harness::equal "$corner worst $name" $worst [list $number $value]
        }
    }
    set statistics [dict get $points {tt 0 1.5} statistics]
    harness::equal "gain mean" [format %.4f [dict get $statistics gain mean]] 34.0125
    harness::equal "gain sigma" [format %.4f [dict get $statistics gain sigma]] 1.8442
    harness::equal "shift mean" [format %.4f [dict get $statistics settle mean]] 1.4375
    harness::equal "shift sigma" [format %.4f [dict get $statistics settle sigma]] 4.2715
}

# Keep the first of equal margins
# ff_ll has gain 31 at sample 3 and 37 at sample 5, and noise 11 at 3, 6 and 8.
harness::case worst_of_equal_margins_is_first {
    set statistics [dict get [judged worst] {ff_ll 0 1.5} statistics]
    harness::equal "worst gain" [dict get $statistics gain worst] {3 31}
    harness::equal "worst noise" [dict get $statistics noise worst] {3 11}
}

# Count a sample that fails only one row, and a void sample outside every row
# tt: sample 6 void, 7 outside f_lp only, 8 outside f_hp only. ss_hh: 7 and
# 8 outside gain only. ff_ll: shifts of 12, -15 and 11 mV.
harness::case one_row_and_void_counts {
    set points [judged yield]
    foreach {corner expected} {tt {5 7 6 6 7 1} ss_hh {6 6 8 8 8 0} ff_ll {8 8 8 8 5 0}} {
        puts "  $corner: [counts $points $corner]"
        harness::equal "$corner counts" [counts $points $corner] $expected
    }
    set tt [dict get $points {tt 0 1.5}]
    harness::equal "void list" [lindex [dict get $tt voids] 0] 6
    if {![string match "Error: rows_met: operating point*" [lindex [dict get $tt voids] 1]]} {
        error "void reason reads '[lindex [dict get $tt voids] 1]'"
    }
    harness::equal "idd mean without the void" [dict get $tt statistics idd mean] 150.0
    harness::equal "residual mean without the void" [dict get $tt statistics residual mean] 20.0
    harness::equal "short points" [lmap {point judged} $points {expr {[dict get $judged short] ? [lindex $point 0] : [continue]}}] {tt ff_ll}
}

# Write the page from a values file alone
harness::case report_writes_page {
    set folder [harness::scratch mc_corners]
    set page [file join $folder page.rst]
    mc_corners::report [file join $cases yield.tsv] $page [file join $cases limits.toml]
    set text [harness::slurp $page]
    set first [lindex [split $text \n] 0]
    if {![string match ".. Generated by benches/preamp/mc_corners.tcl*" $first]} {
        error "first line reads '$first'"
    }
    foreach wanted {"--samples 8 --corner tt,ss_hh,ff_ll" "0123abc+changes" "1970-01-01 00:00 UTC"
            "fewer than 6 of their 8 samples" "Error: rows_met: operating point is false"} {
        if {[string first $wanted $text] < 0} {
            error "the page lacks '$wanted'"
        }
    }
    set short [string range $text [string first "Points under the target" $text] [string first "Statistics at each" $text]]
    harness::equal "points under the target" [regexp -all -inline {\m(?:tt|ss_hh|ff_ll), 0 C} $short] {{tt, 0 C} {ff_ll, 0 C}}
}

# Run the report from the command line
harness::case report_command_line {
    set folder [harness::scratch mc_corners_command]
    set script [file join $harness::root benches preamp mc_corners.tcl]
    set page [file join $folder page.rst]
    exec tclsh $script --report [file join $cases edges.tsv] $page --limits [file join $cases limits.toml]
    if {![file exists $page]} {
        error "no page written"
    }
    if {![catch {exec tclsh $script --report [file join $cases garbled.tsv] $page --limits [file join $cases limits.toml]} message]} {
        error "a garbled values file exits 0"
    }
    puts "  refused: [lindex [split $message \n] 0]"
    harness::raises {mc_corners::main {--report only}} "usage: *"
    harness::raises {mc_corners::main {--report a b --samples 2}} "usage: *"
}

# Refuse a missing, garbled or short values file
harness::case bad_values_fail {
    set folder [harness::scratch mc_corners_values]
    foreach {name pattern} {
        missing "*missing.tsv cannot be read"
        garbled "*garbled.tsv line 8: f_lp_hz reads 'nan', not a number"
        missing_column "*missing_column.tsv line 4: the heading lacks the column shift_mv"
    } {
        set message [harness::raises {mc_corners::read_values [file join $cases $name.tsv] $plan} $pattern]
        puts "  refused: $message"
    }

    # Drop a sample, repeat one and give an ok sample a reason
    set lines [split [string trimright [harness::slurp [file join $cases yield.tsv]] \n] \n]
    foreach {name edited pattern} [list \
        lacks [lreplace $lines 9 9] "*lacks sample 6 of tt, 0 C, 1.5 V" \
        repeats [linsert $lines 5 [lindex $lines 4]] "*line 6 repeats sample 1 of tt, 0 C, 1.5 V" \
        reason [lreplace $lines 4 4 [string map {ok\t- ok\tfine} [lindex $lines 4]]] "*line 5: status 'ok' with reason 'fine'*" \
        point [lreplace $lines 4 4 [string map {tt\t0 tt\t27} [lindex $lines 4]]] "*line 5: tt, 27 C, 1.5 V is not a point of the plan" \
        run [lrange $lines 1 end] "*does not name the command of its run" \
    ] {
        set path [file join $folder $name.tsv]
        common::write $path [join $edited \n]\n
        set message [harness::raises {mc_corners::read_values $path $plan} $pattern]
        puts "  refused: $message"
    }
}

# Refuse a limits file without one of the rows it needs
harness::case limits_without_row_fail {
    set folder [harness::scratch mc_corners_limits]
    set text [harness::slurp [file join $cases limits.toml]]
    foreach name {gain f_lp f_hp noise idd settle mc_yield} {
        set edited [regsub "\\\[\\\[spec\\\]\\\]\nname = \"$name\"\n" $text "\[\[spec\]\]\nname = \"${name}_gone\"\n"]
        if {$edited eq $text} {
            error "the case limits have no row $name to drop"
        }
        set path [file join $folder $name.toml]
        common::write $path $edited
        set message [harness::raises {mc_corners::plan $path} "row $name is missing from *"]
        puts "  refused: $message"
    }
    harness::raises {mc_corners::plan [file join $folder none.toml]} "*none.toml cannot be read"
    set path [file join $folder one_sided.toml]
    common::write $path [string map {"min = -10\n" ""} $text]
    harness::raises {mc_corners::plan $path} "row settle lacks a min or a max"
}

# Read signoff's run folders, voiding a refused, failed or garbled run
# The folders hold tt samples 1 and 2, ss_hh sample 1, ff_ll sample 3 and a
# run without mismatch, so every other sample has no folder.
harness::case collect_run_folders {
    set records [mc_corners::collect [file join $cases runs] $plan]
    harness::equal "records" [llength $records] 24
    set found {}
    foreach record $records {
        dict set found "[lindex [dict get $record point] 0] [dict get $record number]" $record
    }
    set good [dict get $found "tt 1"]
    harness::equal "tt 1 status" [dict get $good status] ok
    harness::equal "tt 1 figures" [dict get $good figures] [list {*}{gain_db 3.5261378885e+01 f_lp_hz 6.384953e+00
        f_hp_hz 6.217288e-01 noise_uv 9.8223473600e+00 idd_na 1.4987167479e+02 residual_mv 6.0293268224e+01
        shift_mv -3.723765696e+01}]
    foreach {key reason} {
        "tt 2" "Error: rows_met: operating point is false, idd_na 110.2 nA and residual_mv 266.1 mV"
        "ss_hh 1" "Error: measure  f_hp_hz  when(WHEN) : out of interval"
        "ff_ll 3" "noise_uv reads '9.82Note:', not a number"
        "tt 3" "no run folder"
    } {
        puts "  $key: [dict get $found $key status], [dict get $found $key reason]"
        harness::equal "$key status" [dict get $found $key status] void
        harness::equal "$key reason" [dict get $found $key reason] $reason
    }

    # Write the values and read them back
    set folder [harness::scratch mc_corners_collect]
    set path [file join $folder values.tsv]
    mc_corners::write_values $path $records {command {signoff sim} commit abc started now}
    set run [mc_corners::read_values $path $plan]
    set points [mc_corners::judge $plan [dict get $run records]]
    harness::equal "tt counts" [counts $points tt] {1 1 1 1 0 7}
    harness::equal "ss_hh counts" [counts $points ss_hh] {0 0 0 0 0 8}
}

# Refuse run folders outside the plan, and a run that left none
harness::case collect_outside_plan_fails {
    set folder [harness::scratch mc_corners_outside]
    file copy [file join $cases runs spec] $folder
    set bench [file join $folder spec bandpass]
    file copy [file join $bench tt_temp_0.0_vdd_1.5_sample_1] [file join $bench tt_temp_0.0_vdd_1.5_sample_9]
    harness::raises {mc_corners::collect $folder $plan} "run folder tt_temp_0.0_vdd_1.5_sample_9 is outside the plan"
    file delete -force [file join $bench tt_temp_0.0_vdd_1.5_sample_9]
    file copy [file join $bench tt_temp_0.0_vdd_1.5_sample_1] [file join $bench tt_temp_70.0_vdd_1.5_sample_1]
    harness::raises {mc_corners::collect $folder $plan} "run folder tt_temp_70.0_vdd_1.5_sample_1 is outside the plan"
    set empty [harness::scratch mc_corners_empty]
    harness::raises {mc_corners::collect $empty $plan} "*holds no sample folder"
}

exit [harness::finish]
