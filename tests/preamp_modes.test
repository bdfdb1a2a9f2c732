# Normal and fast modes of Gm3

# Load the harness and the mode checks
set tests [file dirname [file normalize [info script]]]
source [file join $tests harness.tcl]
source [file join $harness::root benches preamp modes.tcl]
set cases [file join $harness::root tests cases modes]
set scratch [harness::scratch preamp_modes]

# Read a case log
proc case_log {name} {
    return [harness::slurp [file join $::cases $name.txt]]
}

# Run the stage at ss, 0 C and 1.5 V in both modes
harness::case modes_dc_ratio_within_band {
    set result [modes::dc_check [file join $scratch dc]]
    puts [format "  both chains within the band after %.0f s of ngspice" [dict get $result seconds]]
}

# Take the bandpass bench's whole nodeset, and refuse a bench without one
harness::case modes_nodeset_from_bench {
    set lines [modes::nodeset]
    harness::equal "first line" [string range [lindex $lines 0] 0 8] ".nodeset "
    harness::equal "continuation lines" [llength [lsearch -all -not -glob [lrange $lines 1 end] +*]] 0
    set text [join $lines " "]
    foreach node {v(in) v(out) v(xdut.ctat_top) v(xdut.emitter1) v(xdut.vref_bias)} {
        harness::equal "$node set" [string match "*$node=*" $text] 1
    }
    set bench [file join $scratch bench_without_nodeset.sp]
    modes::spill $bench "Bench\nvdd vdd 0 1.5\n.control\nop\n.endc\n.end\n"
    set saved $modes::bandpass
    set modes::bandpass $bench
    set status [catch {modes::nodeset} message]
    set modes::bandpass $saved
    harness::equal "status" $status 1
    harness::equal "message" $message "the bandpass bench has no nodeset"
}

# Refuse a stage that ngspice cannot run
harness::case modes_dc_garbled_stage_refused {
    harness::raises {modes::dc_check [file join $scratch garbled] [file join $cases preamp_garbled.spice]} \
        "ngspice reported: *"
}

# Refuse a stage without a side's output chain
harness::case modes_dc_missing_chain_refused {
    harness::raises {modes::dc_check [file join $scratch without_chain_b] [file join $cases preamp_without_chain_b.spice]} \
        "the stage has no instance xgm3_chain_b"
}

# Refuse a run without ngspice
# Clear the cache of auto_execok along with the search path, because it keeps
# what it found before.
harness::case modes_dc_without_ngspice_refused {
    set path $::env(PATH)
    set ::env(PATH) [file join $scratch no_tools]
    array unset ::auto_execs
    try {
        harness::raises {modes::dc_check [file join $scratch no_tools_run]} "no ngspice on the PATH"
    } finally {
        set ::env(PATH) $path
        array unset ::auto_execs
    }
}

# Read the four currents from a log
set names {normal_a normal_b fast_a fast_b}
harness::case modes_log_read {
    harness::equal "currents" [modes::read_figures [case_log dc_good] $names] \
        {normal_a 1.369927e-11 normal_b 1.438711e-11 fast_a 4.763460e-11 fast_b 4.960325e-11}
}

# Refuse logs with a missing, garbled or failed current
harness::case modes_log_missing_current_refused {
    harness::raises {modes::read_figures [case_log dc_missing_current] $names} "ngspice printed no fast_b"
}
harness::case modes_log_garbled_current_refused {
    harness::raises {modes::read_figures [case_log dc_garbled_current] $names} "fast_a reads 'nan', not a number"
}
harness::case modes_log_error_refused {
    harness::raises {modes::read_figures [case_log dc_error] $names} "ngspice reported: Error: no such vector*"
}

# Give the currents of two chains with their ratios as fractions off K
# Chain A reads 10 pA and chain B 11 pA in the normal mode.
set fast_ratio 4
proc currents {deviation_a deviation_b} {
    return [dict create normal_a 1e-11 normal_b 1.1e-11 \
        fast_a [expr {1e-11 * $::fast_ratio * (1 + $deviation_a)}] \
        fast_b [expr {1.1e-11 * $::fast_ratio * (1 + $deviation_b)}]]
}
set inside_low [expr {$modes::ratio_low + 0.001}]
set inside_high [expr {$modes::ratio_high - 0.001}]
set past_low [expr {$modes::ratio_low - 0.001}]
set past_high [expr {$modes::ratio_high + 0.001}]

# Pass both chains just inside each edge
harness::case modes_judge_inside_band {
    foreach {a b} [list $inside_low $inside_high $inside_high $inside_low -0.14 -0.13] {
        set ratios [modes::judge_ratios [currents $a $b] $fast_ratio]
        harness::equal "ratio of chain A" [format %.4f [dict get $ratios a]] [format %.4f [expr {$fast_ratio * (1 + $a)}]]
        harness::equal "ratio of chain B" [format %.4f [dict get $ratios b]] [format %.4f [expr {$fast_ratio * (1 + $b)}]]
    }
}

# Refuse either chain just past each edge
harness::case modes_judge_chain_a_low_refused {
    harness::raises {modes::judge_ratios [currents $past_low -0.14] $fast_ratio} "chain A: *-20.1 %*"
}
harness::case modes_judge_chain_b_low_refused {
    harness::raises {modes::judge_ratios [currents -0.14 $past_low] $fast_ratio} "chain B: *-20.1 %*"
}
harness::case modes_judge_chain_a_high_refused {
    harness::raises {modes::judge_ratios [currents $past_high -0.14] $fast_ratio} "chain A: *+5.1 %*"
}
harness::case modes_judge_chain_b_high_refused {
    harness::raises {modes::judge_ratios [currents -0.14 $past_high] $fast_ratio} "chain B: *+5.1 %*"
}

# Name the chain further outside when both are
harness::case modes_judge_worse_chain_named {
    harness::raises {modes::judge_ratios [currents -0.30 $past_low] $fast_ratio} "chain A: *"
    harness::raises {modes::judge_ratios [currents $past_low -0.30] $fast_ratio} "chain B: *"
    harness::raises {modes::judge_ratios [currents $past_high -0.75] $fast_ratio} "chain B: *"
    harness::raises {modes::judge_ratios [currents -0.75 $past_high] $fast_ratio} "chain A: *"
}

# Refuse a garbled, missing or non-positive current
harness::case modes_judge_garbled_current_refused {
    foreach value {nan 4.7e-11x {} -4.7e-11 0} {
        set currents [dict replace [currents -0.14 -0.14] fast_b $value]
        harness::raises {modes::judge_ratios $currents $fast_ratio} "current fast_b reads '$value', not a positive number"
    }
}
harness::case modes_judge_missing_current_refused {
    set currents [dict remove [currents -0.14 -0.14] normal_a]
    harness::raises {modes::judge_ratios $currents $fast_ratio} "current normal_a is missing"
}

# Compare the supply current of both modes just inside and past the limit, both ways
harness::case modes_supplies_each_limit {
    foreach {what fast passed} {
        "fast 0.9 % high" -1.009e-07 1
        "fast 1.1 % high" -1.011e-07 0
        "fast 0.9 % low" -0.991e-07 1
        "fast 1.1 % low" -0.989e-07 0
    } {
        set figures [dict create supply_normal -1e-07 supply_fast $fast]
        set status [catch {modes::judge_supplies $figures} message]
        puts "  $what: [expr {$status ? $message : {pass}}]"
        harness::equal $what [expr {!$status}] $passed
    }
}

# Refuse a normal mode that draws nothing
harness::case modes_supplies_zero_refused {
    harness::raises {modes::judge_supplies {supply_normal 0 supply_fast -1e-07}} "the normal mode draws no supply current"
}

# Refuse the log of the fast mode on a second state, at ss_hh and 1.5 V
harness::case modes_dc_other_state_refused {
    set result [dict create output [case_log dc_other_state] status 0 stopped 0 seconds 1 message ""]
    harness::raises {modes::dc_judge $result 4} "the fast mode draws 0.517 times the supply current of the normal mode*"
}

# Refuse a DC log without the supply currents
harness::case modes_dc_without_supplies_refused {
    set result [dict create output [case_log dc_good] status 0 stopped 0 seconds 1 message ""]
    harness::raises {modes::dc_judge $result 4} "ngspice printed no supply_normal"
}

# Give a transient log that ends at a time, with out off its final value in mV
proc transient_log {end_s out_mv} {
    set lines [list "out_final = 4.0e-01" "vref_final = 3.9e-01" "supply_final = -1.23e-07" \
        "in_start = 1.0e-08" "vref_hold = 3.90001e-01" "filtered_hold = 3.90002e-01" [format "out_end = %.9e" [expr {0.4 + 1e-3 * $out_mv}]] \
        "supply_end = -1.23e-07" [format "end_s = %.9e" $end_s]]
    return [dict create output [join $lines \n] status 0 stopped 0 seconds 1 message ""]
}
set stop [dict get [modes::timing] stop]

# Pass a transient run that reaches its end inside the settle row
harness::case modes_transient_judged {
    set judged [modes::judge_run [transient_log $stop 9.9] -10 10]
    harness::equal "result" [dict get $judged passed] 1
    harness::equal "out error" [format %.2f [dict get $judged out_mv]] 9.90
}

# Fail a transient run that settles too little, stops early or fails
harness::case modes_transient_unsettled_failed {
    set judged [modes::judge_run [transient_log $stop -10.1] -10 10]
    harness::equal "result" [dict get $judged passed] 0
    harness::equal "reason" [dict get $judged reason] "out is -10.10 mV from its final value at the end of the count"
}
harness::case modes_transient_short_failed {
    set judged [modes::judge_run [transient_log [expr {$stop / 2}] 0] -10 10]
    harness::equal "result" [dict get $judged passed] 0
    harness::equal "reason" [string match "the run ended at *" [dict get $judged reason]] 1
}
harness::case modes_transient_other_state_failed {
    set log [transient_log $stop 0]
    dict set log output [string map {"supply_final = -1.23e-07" "supply_final = -8.4e-05"} [dict get $log output]]
    set judged [modes::judge_run $log -10 10]
    harness::equal "result" [dict get $judged passed] 0
    harness::equal "reason" [string match "the final operating point draws *another state" [dict get $judged reason]] 1
}
harness::case modes_transient_failed_run_failed {
    set log [dict merge [transient_log $stop 0] {status 1 message "child process exited abnormally"}]
    harness::equal "result" [dict get [modes::judge_run $log -10 10] passed] 0
    set log [dict merge [transient_log $stop 0] {stopped 1}]
    harness::equal "result after a stop" [dict get [modes::judge_run $log -10 10] passed] 0
}

# Give a transient log with some figures replaced or removed
proc transient_with {changes {removed {}}} {
    global stop
    set log [transient_log $stop 0]
    set lines {}
    foreach line [split [dict get $log output] \n] {
        set name [lindex $line 0]
        if {$name in $removed} {
            continue
        }
        if {[dict exists $changes $name]} {
            set line "$name = [dict get $changes $name]"
        }
        lappend lines $line
    }
    return [dict replace $log output [join $lines \n]]
}

# Judge each limit of a run just inside and just past it
harness::case modes_transient_each_limit {
    foreach {what changes passed} {
        "out at +9.9 mV" {out_end 0.4099} 1
        "out at +10.1 mV" {out_end 0.4101} 0
        "out at -9.9 mV" {out_end 0.3901} 1
        "vref at +0.099 mV" {vref_hold 0.390099} 1
        "vref at +0.101 mV" {vref_hold 0.390101} 0
        "vref at -0.099 mV" {vref_hold 0.389901} 1
        "vref at -0.101 mV" {vref_hold 0.389899} 0
        "vref_f at +0.099 mV" {filtered_hold 0.390099} 1
        "vref_f at +0.101 mV" {filtered_hold 0.390101} 0
        "vref_f at -0.099 mV" {filtered_hold 0.389901} 1
        "vref_f at -0.101 mV" {filtered_hold 0.389899} 0
        "in at +9.9 mV" {in_start 0.0099} 1
        "in at +10.1 mV" {in_start 0.0101} 0
        "in at -10.1 mV" {in_start -0.0101} 0
        "supply 0.9 % high" {supply_final -1.24107e-07} 1
        "supply 1.1 % high" {supply_final -1.24353e-07} 0
        "supply 0.9 % low" {supply_final -1.21893e-07} 1
        "supply 1.1 % low" {supply_final -1.21647e-07} 0
    } {
        set judged [modes::judge_run [transient_with $changes] -10 10]
        puts "  $what: [expr {[dict get $judged passed] ? {pass} : [dict get $judged reason]}]"
        harness::equal $what [dict get $judged passed] $passed
    }
}

# Fail a run whose log holds a garbled or missing figure
harness::case modes_transient_garbled_log_failed {
    foreach {what log} [list \
        "garbled vref_hold" [transient_with {vref_hold 3.9e-01x}] \
        "vref_hold nan" [transient_with {vref_hold nan}] \
        "missing out_end" [transient_with {} out_end] \
        "missing filtered_hold" [transient_with {} filtered_hold] \
        "missing supply_final" [transient_with {} supply_final]] {
        set judged [modes::judge_run $log -10 10]
        puts "  $what: [dict get $judged reason]"
        harness::equal $what [dict get $judged passed] 0
    }
}

# Read the corners and supplies of a case file of limits
# Each case notes its file, so that the last case can find a file that no
# case reads.
set limits_read {}
proc case_limits {name} {
    lappend ::limits_read $name.toml
    return [modes::limits [file join $::cases $name.toml]]
}

# Give each point of some limits as its name, temperature, supply and passives
proc point_rows {limits} {
    return [lmap point [modes::points $limits] {
        list [dict get $point name] [dict get $point process] [dict get $point temp] [dict get $point vdd] \
            [dict get $point res] [dict get $point cap]
    }]
}

# Give the six points in the corners' order, each at the lower supply first
# The file lists its corners out of the locked order, and its rows name the
# supplies in both orders and once as a single value.
harness::case modes_limits_good_six_points_in_order {
    set limits [case_limits limits_good]
    harness::equal "supplies" [dict get $limits supplies] {1.5 1.8}
    harness::equal "points" [point_rows $limits] [list \
        {ff_ll ff 70 1.5 low low} {ff_ll ff 70 1.8 low low} \
        {tt tt 27 1.5 typ typ} {tt tt 27 1.8 typ typ} \
        {ss_hh ss 0 1.5 high high} {ss_hh ss 0 1.8 high high}]
    harness::equal "folders" [lmap point [modes::points $limits] {modes::point_tag $point}] \
        {ff_ll_1p5v ff_ll_1p8v tt_1p5v tt_1p8v ss_hh_1p5v ss_hh_1p8v}
    harness::equal "label" [modes::point_label [lindex [modes::points $limits] 5]] "ss_hh, 0 C, 1.8 V"
    harness::equal "steps" [list {*}[dict get $limits steps]] {-5 5}
    puts "  [llength [modes::points $limits]] points"
}

# Read the three locked corners at both supplies
harness::case modes_limits_locked_six_points {
    harness::equal "points" [point_rows [modes::limits]] [list \
        {tt tt 27 1.5 typ typ} {tt tt 27 1.8 typ typ} \
        {ss_hh ss 0 1.5 high high} {ss_hh ss 0 1.8 high high} \
        {ff_ll ff 70 1.5 low low} {ff_ll ff 70 1.8 low low}]
}

# Refuse limits without a corner, or with a corner that lacks a key or comes twice
foreach {name message} {
    limits_without_corner "the limits hold no corner"
    limits_corner_without_name "corner 2 of the limits has no name"
    limits_corner_without_temp "corner tt has no temp"
    limits_corner_without_vdd "corner tt has no vdd"
    limits_corner_twice "the limits hold corner tt twice"
} {
    harness::case modes_${name}_refused [list harness::raises [list case_limits $name] $message]
}

# Refuse a garbled temperature or supply
harness::case modes_limits_garbled_temp_refused {
    harness::raises {case_limits limits_garbled_temp} "corner tt gives temp as 'warm', not a number"
}
harness::case modes_limits_garbled_supply_refused {
    harness::raises {case_limits limits_garbled_supply} "row idd names a supply of '1.8x', not a number"
}

# Refuse limits whose rows name no supply or only one
harness::case modes_limits_without_supplies_refused {
    harness::raises {case_limits limits_without_supplies} "no row of the limits names a supply"
}
harness::case modes_limits_one_supply_refused {
    harness::raises {case_limits limits_one_supply} \
        "the rows of the limits name only the supply 1.5 V, where the runs need a low and a high one"
}

# Refuse a corner at a supply between those that the rows name
harness::case modes_limits_corner_off_supplies_refused {
    harness::raises {case_limits limits_corner_off_supplies} \
        "corner ff_ll runs at 1.65 V, a supply that no row of the limits names"
}

# Refuse a missing file of limits
harness::case modes_limits_missing_file_refused {
    harness::raises {modes::limits [file join $cases limits_absent.toml]} "*limits_absent.toml cannot be read"
}

# Read every case file of limits in some case
harness::case modes_limits_every_case_read {
    set files [lsort [lmap path [glob -directory $cases limits_*.toml] {file tail $path}]]
    set unread [lmap file $files {expr {$file in $limits_read ? [continue] : $file}}]
    harness::equal "case files that no case reads" $unread {}
    puts "  [llength $files] case files read"
}

exit [harness::finish]
