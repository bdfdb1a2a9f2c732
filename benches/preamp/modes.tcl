# Modes of the first stage

# Usage: tclsh benches/preamp/modes.tcl, through make modes. Sourced by
# tests/preamp_modes.test for the DC check, which then runs nothing else.

namespace eval modes {
    variable script [file normalize [info script]]
    variable root [file dirname [file dirname [file dirname $script]]]
    variable netlist [file join $root blocks preamp preamp.spice]
    variable params_file [file join $root blocks preamp params.tcl]
    variable bandpass [file join $root benches preamp bandpass.sp]
    variable limits_file [file join $root signoff preamp.limits.toml]
    variable sizing_page [file join $root doc sizing.rst]
    variable page [file join $root doc modes.rst]
    variable runs [file join $root build modes]

    # Extra point of the DC check
    # The band below was measured at ss and 0 C with typical passives, so
    # the check runs there as well as at every locked point.
    variable dc_point {name ss process ss res typ cap typ temp 0 vdd 1.5}

    # Fast over normal current of each chain, as a fraction of K
    # The fast switch takes all but a K-th of each diode's parallel units
    # out. The low edge still takes a ratio of series units, which the kit's
    # nfet at W 0.42 L 10 um reads up to 17 % below S at ss and 0 C. The high
    # edge allows for the chain's drain voltage, which moves it by under 2 %.
    variable ratio_low -0.20
    variable ratio_high 0.05

    # Counter and transient settings
    # Limit the step to 1 ms so that the slow settling keeps a point every
    # millisecond, and tighten the charge tolerance, because ngspice's default
    # of 1e-14 C is 10 mV on a 1 pF node that moves at picoamperes.
    variable clock 32768.0
    variable enable_at 1e-3
    variable edge 1e-6
    variable max_step 1e-3
    variable after_count 1e-3

    # Pace the hold part of the count
    # A source with a corner every 0.1 ms holds the step there until 5 ms
    # after hold falls. With 1 ms steps at ss_hh, ngspice started the bias
    # core about 85 ms after en or not at all, where 0.1 ms steps start it
    # within 10 ms and settle vref within 80 ms.
    variable pace_step 1e-4
    variable pace_after_hold 5e-3
    variable options "gmin=1e-15 rshunt=1e15 gminsteps=0 reltol=1e-4 chgtol=1e-16"

    # Limits of a transient run
    # Compare the final operating point's supply current with the end of the
    # count, which catches an operating point on a spurious state as well as
    # a run whose bias core never started. The DC check compares its two
    # modes' supply currents with the same limit.
    variable start_limit_mv 10
    variable vref_limit_mv 0.1
    variable supply_limit 0.01

    # Run control
    variable parallel 2
    variable run_limit_s 1800
}

# Read and write whole files
source [file join [file dirname [file normalize [info script]]] common.tcl]
interp alias {} modes::slurp {} common::read
interp alias {} modes::spill {} common::write
interp alias {} modes::is_number {} common::finite

# Read the stage's sizes
proc modes::params {} {
    variable params_file
    namespace eval ::preamp {}
    uplevel #0 [list source $params_file]
    return $::preamp::params
}

# Read one corner of the limits, the given one in the file's order
# The limits call typical passives typ, and leave them out when they are.
proc modes::read_corner {body index} {
    set name [common::key $body name -]
    if {$name eq "-"} {
        error "corner $index of the limits has no name"
    }
    set corner [dict create name $name]
    foreach key {process temp vdd} {
        set value [common::key $body $key -]
        if {$value eq "-"} {
            error "corner $name has no $key"
        }
        if {$key ne "process" && ![is_number $value]} {
            error "corner $name gives $key as '$value', not a number"
        }
        dict set corner $key $value
    }
    foreach part {res cap} {
        dict set corner $part [common::key $body $part typ]
    }
    return $corner
}

# Read the supplies that one row of the limits names in its at table
proc modes::row_supplies {body} {
    set at [common::key $body at -]
    if {![regexp {\mvdd\s*=\s*(\[[^\]]*\]|[^,\}\s]+)} $at -> values]} {
        return {}
    }
    set supplies {}
    foreach value [split [string trim $values {[]}] ,] {
        set value [string trim $value]
        if {![is_number $value]} {
            error "row [common::key $body name -] names a supply of '$value', not a number"
        }
        lappend supplies $value
    }
    return $supplies
}

# Read the corners, the supplies, the settle row and its steps from the locked limits
# The supplies are every vdd that a row's at table names. Each corner's own
# vdd must be one of them, so that the points include the corner itself.
proc modes::limits {{path ""}} {
    variable limits_file
    if {$path eq ""} {
        set path $limits_file
    }
    set corners {}
    set supplies {}
    set settle {}
    foreach {header body} [common::tables [slurp $path]] {
        if {$header eq {[[corner]]}} {
            set corner [read_corner $body [expr {[dict size $corners] + 1}]]
            set name [dict get $corner name]
            if {[dict exists $corners $name]} {
                error "the limits hold corner $name twice"
            }
            dict set corners $name $corner
        } elseif {$header eq {[[spec]]}} {
            lappend supplies {*}[row_supplies $body]
            if {[common::key $body name -] eq "settle" && $settle eq ""} {
                if {![regexp {vin_step_mv\s*=\s*\[([^\]]*)\]} [common::key $body at] -> steps]} {
                    error "the settle row names no sensor steps"
                }
                set settle [dict create settle_min [common::key $body min] settle_max [common::key $body max] \
                    steps [string map {, " "} $steps]]
            }
        }
    }
    if {$settle eq ""} {
        error "the limits hold no settle row"
    }
    if {[dict size $corners] == 0} {
        error "the limits hold no corner"
    }
    if {[llength $supplies] == 0} {
        error "no row of the limits names a supply"
    }
    set supplies [lmap vdd [lsort -real -unique $supplies] {format %g $vdd}]
    if {[llength $supplies] < 2} {
        error "the rows of the limits name only the supply $supplies V, where the runs need a low and a high one"
    }
    dict for {name corner} $corners {
        set vdd [dict get $corner vdd]
        if {[lsearch -exact -real $supplies $vdd] < 0} {
            error "corner $name runs at $vdd V, a supply that no row of the limits names"
        }
    }
    return [dict merge [dict create corners $corners supplies $supplies] $settle]
}

# Give every point of the runs, each locked corner at each supply
proc modes::points {limits} {
    set points {}
    dict for {name corner} [dict get $limits corners] {
        foreach vdd [dict get $limits supplies] {
            lappend points [dict replace $corner vdd $vdd]
        }
    }
    return $points
}

# Name a point in a folder and on the page
proc modes::point_tag {point} {
    return [format "%s_%sv" [dict get $point name] [string map {. p} [format %g [dict get $point vdd]]]]
}
proc modes::point_label {point} {
    return [format "%s, %s C, %g V" [dict get $point name] [dict get $point temp] [dict get $point vdd]]
}

# Read the nodeset of the bandpass bench, with its continuation lines
# The nodeset gives nodes that hang from vdd relative to it, so a deck
# that takes it defines vdd as a parameter.
proc modes::nodeset {} {
    variable bandpass
    set lines {}
    foreach line [split [slurp $bandpass] \n] {
        if {[regexp -nocase {^\.nodeset\s} $line] || ([llength $lines] > 0 && [string match +* $line])} {
            lappend lines $line
        } elseif {[llength $lines] > 0} {
            break
        }
    }
    if {[llength $lines] == 0} {
        error "the bandpass bench has no nodeset"
    }
    return $lines
}

# Read the sensor capacitance from the bandpass bench
proc modes::sensor {} {
    variable bandpass
    if {![regexp -line -nocase {^csensor\s+source\s+in\s+(\S+)\s*$} [slurp $bandpass] -> value]} {
        error "the bandpass bench has no sensor capacitor"
    }
    return $value
}

# Give Gm1's 3-sigma offset in mV
# Take it from the sizing page and check it against the pair's gate area, so
# that a page left behind by a change of the sizes stops the run.
proc modes::gm1_offset_mv {} {
    variable sizing_page
    set text [string map {\n " "} [slurp $sizing_page]]
    if {![regexp {3-sigma offset of\s+([0-9.eE+-]+)\s+mV} $text -> offset]} {
        error "the sizing page gives no 3-sigma offset of Gm1"
    }
    if {![regexp {Pelgrom coefficient of\s+([0-9.eE+-]+)\s+mV um} $text -> coefficient]} {
        error "the sizing page gives no Pelgrom coefficient"
    }
    set params [params]
    set area [expr {[dict get $params gm1_pair_units] * [dict get $params gm1_pair_w] * [dict get $params gm1_pair_l]}]
    set expected [expr {3.0 * $coefficient / sqrt($area)}]
    if {abs($offset / $expected - 1.0) > 0.01} {
        error "the sizing page gives Gm1 an offset of $offset mV, but its pair of $area um2 gives [format %.3g $expected] mV. Run make sizing."
    }
    return $offset
}

# Give the model lines of one corner
# The limits call typical passives typ, and the kit's files call them nom.
proc modes::model_lines {corner} {
    set levels [lmap part {res cap} {
        set level [dict get $corner $part]
        expr {$level eq "typ" ? "nom" : $level}
    }]
    if {[lindex $levels 0] ne [lindex $levels 1]} {
        error "corner [dict get $corner name] moves res and cap apart, which the runs do not cover"
    }
    return [common::models [dict get $corner process] [lindex $levels 0]]
}

# Give the current vectors of an instance's devices whose drain is its first port
proc modes::drain_vectors {netlist instance} {
    set lines [split [slurp $netlist] \n]
    set cell ""
    set inside 0
    foreach line $lines {
        set words [string tolower [regexp -all -inline {\S+} $line]]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq "preamp"}]
        } elseif {$inside && [lindex $words 0] eq $instance} {
            set cell [lindex $words end]
        }
    }
    if {$cell eq ""} {
        error "the stage has no instance $instance"
    }
    set vectors {}
    set ports {}
    foreach line $lines {
        set words [string tolower [regexp -all -inline {\S+} $line]]
        if {[lindex $words 0] eq ".subckt"} {
            set ports [expr {[lindex $words 1] eq $cell ? [lrange $words 2 end] : {}}]
        } elseif {[lindex $words 0] eq ".ends"} {
            set ports {}
        } elseif {[llength $ports] > 0 && [string match x* [lindex $words 0]] && [lindex $words 1] eq [lindex $ports 0]} {
            lappend vectors "@m.xdut.$instance.[lindex $words 0].m[lindex $words 5]\[id\]"
        }
    }
    if {[llength $vectors] == 0} {
        error "cell $cell of $instance has no device on its drain"
    }
    return $vectors
}

# Write the kit's start-up settings beside a deck
# The W 0.42 um pfet fails BSIM4's parameter check without ngbehavior=hsa.
proc modes::spiceinit {folder} {
    spill [file join $folder .spiceinit] "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
}

# Write the DC deck of both modes at one point
proc modes::dc_deck {folder netlist point} {
    variable options
    set vdd [dict get $point vdd]
    foreach chain {a b} {
        set sum($chain) [join [drain_vectors $netlist xgm3_chain_$chain] " + "]
    }
    set lines [list "Normal and fast mode of Gm3 at DC" "" "* Load the models and the stage"]
    lappend lines {*}[model_lines $point] ".include $netlist" ".option $options" \
        ".temp [dict get $point temp]" "" \
        "* Enable the stage with the hold switch open" \
        "vdd vdd 0 $vdd" "vss vss 0 0" "ven en 0 $vdd" "vhold hold 0 0" "vfast fast 0 0" \
        "vs source 0 0" "csensor source in [sensor]" "xdut vdd vss in out en hold fast preamp" "" \
        "* Start every node at the bandpass bench's nodeset" \
        ".param vdd=$vdd" {*}[nodeset] "" \
        ".control" "set num_threads=1" "" \
        "* Take ngspice's default reltol" \
        "* At ss_hh and 1.5 V, reltol 1e-4 without the nodeset put the fast mode" \
        "* on a second state with in at 0.36 V, Gm3 off and half the supply current." \
        "option reltol=1e-3" "" \
        "* Read the top unit of each chain in the normal mode" "op" \
        "let normal_a = $sum(a)" "let normal_b = $sum(b)" "let supply_normal = i(vdd)" \
        "print normal_a normal_b supply_normal" "" \
        "* Read them again in the fast mode" "alter vfast dc=$vdd" "op" \
        "let fast_a = $sum(a)" "let fast_b = $sum(b)" "let supply_fast = i(vdd)" \
        "print fast_a fast_b supply_fast" \
        ".endc" ".end"
    set deck [file join $folder dc.sp]
    spill $deck [join $lines \n]\n
    spiceinit $folder
    return $deck
}

# Refuse an ngspice log with an error line
proc modes::check_log {output} {
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M|doAnalyses|simulation interrupted|aborted|timestep too small} $line]} {
            error "ngspice reported: [string trim $line]"
        }
    }
}

# Read named figures from an ngspice log
# Take the last value printed under each name, and refuse a missing one or
# one that is not a finite number.
proc modes::read_figures {output names} {
    check_log $output
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set found $name $value
        }
    }
    set figures {}
    foreach name $names {
        if {![dict exists $found $name]} {
            error "ngspice printed no $name"
        }
        set value [dict get $found $name]
        if {![is_number $value]} {
            error "$name reads '$value', not a number"
        }
        dict set figures $name $value
    }
    return $figures
}

# Judge the fast over normal current of both chains against K
# Give each chain's ratio, or fail naming the chain that is further outside
# the band.
proc modes::judge_ratios {currents fast_ratio} {
    variable ratio_low
    variable ratio_high
    set worst ""
    set excess 0.0
    set ratios {}
    foreach chain {a b} {
        foreach mode {normal fast} {
            set name ${mode}_$chain
            if {![dict exists $currents $name]} {
                error "current $name is missing"
            }
            set value [dict get $currents $name]
            if {![is_number $value] || $value <= 0} {
                error "current $name reads '$value', not a positive number"
            }
        }
        set value [expr {[dict get $currents fast_$chain] / [dict get $currents normal_$chain]}]
        set deviation [expr {$value / $fast_ratio - 1.0}]
        dict set ratios $chain $value
        set outside [expr {max($ratio_low - $deviation, $deviation - $ratio_high)}]
        if {$outside > $excess} {
            set excess $outside
            set worst [format "chain %s: fast over normal current %.4g is %+.1f %% from K = %s, outside %+.0f %% to %+.0f %%" \
                [string toupper $chain] $value [expr {100 * $deviation}] $fast_ratio \
                [expr {100 * $ratio_low}] [expr {100 * $ratio_high}]]
        }
    }
    if {$worst ne ""} {
        error $worst
    }
    return $ratios
}

# Refuse a fast mode on another state than the normal one
# Gm3's chains carry picoamperes of the stage's supply current, so both modes
# draw the same current within the supply limit unless one state is false.
proc modes::judge_supplies {figures} {
    variable supply_limit
    set normal [dict get $figures supply_normal]
    set fast [dict get $figures supply_fast]
    if {$normal == 0} {
        error "the normal mode draws no supply current"
    }
    set ratio [expr {$fast / $normal}]
    if {abs($ratio - 1.0) > $supply_limit} {
        error [format "the fast mode draws %.3f times the supply current of the normal mode, so one of them is on another state" $ratio]
    }
    return $ratio
}

# Start one ngspice run in its folder
proc modes::start {name} {
    variable jobs
    variable run_limit_s
    set folder [dict get $jobs $name folder]
    set ::env(SPICE_USERINIT_DIR) $folder
    set channel [open |[list ngspice -b [dict get $jobs $name deck] 2>@1] r]
    fconfigure $channel -blocking 0
    dict set jobs $name channel $channel
    dict set jobs $name output ""
    dict set jobs $name started [clock milliseconds]
    dict set jobs $name timer [after [expr {$run_limit_s * 1000}] [list modes::stop $name]]
    fileevent $channel readable [list modes::collect $name]
    puts "  started $name"
    flush stdout
}

# Stop a run that takes too long
proc modes::stop {name} {
    variable jobs
    dict set jobs $name stopped 1
    catch {exec kill {*}[pid [dict get $jobs $name channel]]}
}

# Collect a run's output, and end the wait on an error
# An error inside a file event would otherwise leave the wait hanging.
proc modes::collect {name} {
    if {[catch {collect_output $name} message]} {
        variable failure $message
        set ::modes::finished 1
    }
}

# Take a run's output, and start the next run when it ends
proc modes::collect_output {name} {
    variable jobs
    variable waiting
    variable running
    set channel [dict get $jobs $name channel]
    set text [read $channel]
    dict set jobs $name output "[dict get $jobs $name output]$text"
    if {![eof $channel]} {
        return
    }
    after cancel [dict get $jobs $name timer]
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set seconds [expr {([clock milliseconds] - [dict get $jobs $name started]) / 1000.0}]
    dict set jobs $name seconds $seconds
    dict set jobs $name status $status
    if {$status} {
        dict set jobs $name message $message
    }
    spill [file join [dict get $jobs $name folder] ngspice.log] [dict get $jobs $name output]
    puts [format "  finished %s in %.0f s%s" $name $seconds [expr {$status ? ", exit status non-zero" : ""}]]
    flush stdout
    incr running -1
    if {[llength $waiting] > 0} {
        set waiting [lassign $waiting next]
        incr running
        start $next
    } elseif {$running == 0} {
        set ::modes::finished 1
    }
}

# Run the decks, at most two at a time
# Each job is a name with its folder and deck. The answer gives each name its
# log, exit status, any stop and its time in seconds.
proc modes::run_all {list} {
    variable jobs {}
    variable waiting {}
    variable running 0
    variable failure ""
    variable parallel
    if {[auto_execok ngspice] eq ""} {
        error "no ngspice on the PATH"
    }
    foreach {name folder deck} $list {
        dict set jobs $name [dict create folder $folder deck $deck stopped 0]
        lappend waiting $name
    }
    if {[llength $waiting] == 0} {
        return {}
    }
    while {$running < $parallel && [llength $waiting] > 0} {
        set waiting [lassign $waiting next]
        incr running
        start $next
    }
    vwait ::modes::finished
    if {$failure ne ""} {
        error "the run control failed: $failure"
    }
    set results {}
    dict for {name job} $jobs {
        dict set results $name [dict filter $job key output status stopped seconds message]
    }
    return $results
}

# Refuse a run that failed, stopped or left an error in its log
proc modes::check_run {result} {
    if {[dict get $result stopped]} {
        error "ngspice was stopped after its time limit"
    }
    check_log [dict get $result output]
    if {[dict get $result status]} {
        error "ngspice failed: [dict get $result message]"
    }
}

# Copy the stage's netlist, sizes and sizing page into a folder and use the copies
# Read the design once, because the sizes can be regenerated while the runs go on.
proc modes::snapshot {folder} {
    variable netlist
    variable params_file
    variable sizing_page
    file mkdir $folder
    foreach name {netlist params_file sizing_page} {
        set copy [file join $folder [file tail [set $name]]]
        file copy -force [set $name] $copy
        set $name $copy
    }
}

# Write the DC deck of one point in a fresh folder, beside a copy of the stage
proc modes::dc_prepare {folder netlist point} {
    file delete -force $folder
    file mkdir $folder
    set copy [file join $folder stage.spice]
    file copy $netlist $copy
    return [dc_deck $folder $copy $point]
}

# Judge the DC run of one point
# The answer holds the four currents, the two ratios and the run time.
proc modes::dc_judge {result ratio} {
    check_run $result
    judge_supplies [read_figures [dict get $result output] {supply_normal supply_fast}]
    set currents [read_figures [dict get $result output] {normal_a normal_b fast_a fast_b}]
    foreach chain {a b} {
        puts [format "  chain %s: %.3f pA normal, %.3f pA fast, ratio %.4f" [string toupper $chain] \
            [expr {1e12 * [dict get $currents normal_$chain]}] [expr {1e12 * [dict get $currents fast_$chain]}] \
            [expr {[dict get $currents fast_$chain] / [dict get $currents normal_$chain]}]]
    }
    set ratios [judge_ratios $currents $ratio]
    return [dict create currents $currents ratios $ratios ratio $ratio seconds [dict get $result seconds]]
}

# Run the DC check of both modes at one point in one folder
# The point is the extra one at ss unless one is given.
proc modes::dc_check {folder {netlist ""} {point ""}} {
    variable dc_point
    if {$netlist eq ""} {
        set netlist $modes::netlist
    }
    if {$point eq ""} {
        set point $dc_point
    }
    set ratio [dict get [params] gm3_fast_ratio]
    puts [format "  DC check at %s, K = %s" [point_label $point] $ratio]
    flush stdout
    set deck [dc_prepare $folder $netlist $point]
    return [dc_judge [dict get [run_all [list dc $folder $deck]] dc] $ratio]
}

# Run the DC check at the extra point and at every locked point
# Each answer holds its point and either the judged run or the reason of its
# failure, with the currents when the log still gives them.
proc modes::dc_checks {limits} {
    variable dc_point
    variable netlist
    variable runs
    set ratio [dict get [params] gm3_fast_ratio]
    set list {}
    set plan {}
    foreach point [linsert [points $limits] 0 $dc_point] {
        set run dc_[point_tag $point]
        if {[dict exists $plan $run]} {
            error "two points of the DC check share the name $run"
        }
        set folder [file join $runs $run]
        lappend list $run $folder [dc_prepare $folder $netlist $point]
        dict set plan $run $point
    }
    set results [run_all $list]
    set checks {}
    set extra 1
    dict for {run point} $plan {
        set result [dict get $results $run]
        puts [format "  DC check at %s, K = %s" [point_label $point] $ratio]
        try {
            set check [dict merge [dc_judge $result $ratio] [dict create point $point extra $extra passed 1]]
            puts "pass $run"
        } on error message {
            puts "FAIL $run: $message"
            set check [dict create point $point extra $extra passed 0 reason $message ratio $ratio \
                seconds [dict get $result seconds]]
            catch {
                dict set check currents [read_figures [dict get $result output] {normal_a normal_b fast_a fast_b}]
            }
        }
        dict set checks $run $check
        set extra 0
    }
    return $checks
}

# Copy the stage with a source in series with Gm1's in gate
proc modes::offset_netlist {path offset_mv} {
    variable netlist
    set lines {}
    set found 0
    set inside 0
    foreach line [split [slurp $netlist] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt"} {
            set inside [expr {[string tolower [lindex $words 1]] eq "preamp"}]
        }
        if {$inside && [string tolower [lindex $words 0]] eq "xgm1_pair"} {
            if {[llength $words] < 8 || [lindex $words 4] ne "in"} {
                error "Gm1's pair does not take in on its second gate: $line"
            }
            lappend lines "vgm1_offset gm1_offset_in in [format %.6g [expr {$offset_mv * 1e-3}]]"
            set line [join [lreplace $words 4 4 gm1_offset_in]]
            incr found
        }
        lappend lines $line
    }
    if {$found != 1} {
        error "the stage holds $found instances of Gm1's pair"
    }
    spill $path [join $lines \n]
}

# Give the times of the counter's edges, in seconds
proc modes::timing {} {
    variable clock
    variable enable_at
    variable after_count
    set params [params]
    set hold [expr {$enable_at + [dict get $params counter_hold_cycles] / $clock}]
    set end [expr {$enable_at + [dict get $params counter_count_cycles] / $clock}]
    return [dict create enable $enable_at hold $hold end $end stop [expr {$end + $after_count}]]
}

# Give the lines of a source whose corners pace the steps up to a time
proc modes::pace_lines {until} {
    variable pace_step
    set count [expr {int(ceil($until / $pace_step))}]
    set points {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend points [format "%.6g 0" [expr {$index * $pace_step}]]
    }
    set lines [list "vpace pace 0 pwl("]
    for {set index 0} {$index < [llength $points]} {incr index 10} {
        lappend lines "+ [join [lrange $points $index [expr {$index + 9}]]]"
    }
    lappend lines "+ )" "rpace pace 0 1g"
    return $lines
}

# Write the transient deck of one run at one point
proc modes::transient_deck {folder point step_mv offset_mv} {
    variable netlist
    variable options
    variable edge
    variable max_step
    variable pace_after_hold
    set vdd [dict get $point vdd]
    set time [timing]
    set stage $netlist
    if {$offset_mv != 0} {
        set stage [file join $folder preamp_offset.spice]
        offset_netlist $stage $offset_mv
    }
    set enable [dict get $time enable]
    set hold [dict get $time hold]
    set end [dict get $time end]
    set step [format %.6g [expr {$step_mv * 1e-3}]]
    set lines [list "Modes of the first stage at [point_label $point], step $step_mv mV, offset $offset_mv mV" "" \
        "* Load the models and the stage"]
    lappend lines {*}[model_lines $point] ".include $stage" ".option $options" \
        ".temp [dict get $point temp]" "" \
        "* Drive the supply and the counter's outputs" \
        "* The dc values set the final operating point, and the transient starts" \
        "* from the waveforms' values at 0 s." \
        "vdd vdd 0 $vdd" "vss vss 0 0" \
        [format "ven en 0 dc %s pwl(0 0 %.9g 0 %.9g %s)" $vdd $enable [expr {$enable + $edge}] $vdd] \
        [format "vhold hold 0 dc 0 pwl(0 %s %.9g %s %.9g 0)" $vdd $hold $vdd [expr {$hold + $edge}]] \
        [format "vfast fast 0 dc 0 pwl(0 %s %.9g %s %.9g 0)" $vdd $end $vdd [expr {$end + $edge}]] "" \
        "* Step the sensor source when hold falls, from in at 0 V" \
        [format "vs source 0 dc 0 pwl(0 0 %.9g 0 %.9g %s)" $hold [expr {$hold + $edge}] $step] \
        "csensor source in [sensor]" ".ic v(in)=0" "xdut vdd vss in out en hold fast preamp" "" \
        "* Start the final operating point at the bandpass bench's nodeset" \
        "* With a nodeset on in and out alone, the final point at ss_hh and 1.8 V" \
        "* landed on a state with the CTAT amplifier stalled and 58 uA of supply current." \
        ".param vdd=$vdd" {*}[nodeset] "" \
        "* Pace the steps through the start-up and the hold part" \
        {*}[pace_lines [expr {$hold + $pace_after_hold}]] "" \
        ".control" "set num_threads=1" "" \
        "* Run from en low to past the end of the count" \
        "* The transient runs first, because an operating point taken before it" \
        "* seeds its initial solution, and in one run at tt that left ngspice" \
        "* crossing the rise of en in steps of well under a nanosecond." \
        [format "tran 10u %.9g 0 %g" [dict get $time stop] $max_step] \
        [format "meas tran in_start find v(in) at=%.9g" $enable] \
        [format "meas tran vref_hold find v(xdut.vref) at=%.9g" $hold] \
        [format "meas tran filtered_hold find v(xdut.vref_f) at=%.9g" $hold] \
        [format "meas tran out_end find v(out) at=%.9g" $end] \
        [format "meas tran supply_end find i(vdd) at=%.9g" $end] \
        "let end_s = time\[length(time) - 1\]" "print end_s" \
        "wrdata [file join $folder waveforms.txt] v(en) v(in) v(xdut.vref) v(xdut.vref_f) v(out)" "" \
        "* Read the final value with en high and hold and fast low" \
        "* The operating point takes ngspice's default reltol, because at ss_hh its" \
        "* source stepping fails at 1e-4 and the fallback lands on a false state." \
        "* At tt both tolerances give the same point within 0.1 uV." \
        "option reltol=1e-3" "op" \
        "let out_final = v(out)" "let vref_final = v(xdut.vref)" "let supply_final = i(vdd)" \
        "print out_final vref_final supply_final" \
        ".endc" ".end"
    set deck [file join $folder deck.sp]
    spill $deck [join $lines \n]\n
    spiceinit $folder
    return $deck
}

# Judge one transient run
# Give its two errors in mV and its result, with the reason of a failure.
proc modes::judge_run {result settle_min settle_max} {
    variable start_limit_mv
    variable vref_limit_mv
    variable supply_limit
    set time [timing]
    set judged [dict create vref_mv "" filtered_mv "" out_mv "" passed 0 reason ""]
    try {
        check_run $result
        set figures [read_figures [dict get $result output] \
            {out_final vref_final supply_final in_start vref_hold filtered_hold out_end supply_end end_s}]
        if {[dict get $figures end_s] < [dict get $time stop] * (1 - 1e-6)} {
            error [format "the run ended at %.4f s, before %.4f s" [dict get $figures end_s] [dict get $time stop]]
        }
        set supply [expr {[dict get $figures supply_final] / [dict get $figures supply_end]}]
        if {abs($supply - 1.0) > $supply_limit} {
            error [format "the final operating point draws %.2f times the supply current of the end of the count, so the run ends in another state" $supply]
        }
        set start_mv [expr {1e3 * [dict get $figures in_start]}]
        if {abs($start_mv) > $start_limit_mv} {
            error [format "in starts at %+.1f mV when en rises" $start_mv]
        }
        # Hold vref_f to vref's final value, because the filter's own final
        # value carries the drop of the solver's shunt conductances.
        set vref_mv [expr {1e3 * ([dict get $figures vref_hold] - [dict get $figures vref_final])}]
        set filtered_mv [expr {1e3 * ([dict get $figures filtered_hold] - [dict get $figures vref_final])}]
        set out_mv [expr {1e3 * ([dict get $figures out_end] - [dict get $figures out_final])}]
        dict set judged vref_mv $vref_mv
        dict set judged filtered_mv $filtered_mv
        dict set judged out_mv $out_mv
        if {abs($vref_mv) > $vref_limit_mv} {
            error [format "vref is %+.3f mV from its final value when hold falls" $vref_mv]
        }
        if {abs($filtered_mv) > $vref_limit_mv} {
            error [format "vref_f is %+.3f mV from vref's final value when hold falls" $filtered_mv]
        }
        if {$out_mv < $settle_min || $out_mv > $settle_max} {
            error [format "out is %+.2f mV from its final value at the end of the count" $out_mv]
        }
        dict set judged passed 1
    } on error message {
        dict set judged reason $message
    }
    return $judged
}

# Run the transients, both steps and the offset case at every point
proc modes::transients {limits} {
    variable runs
    set offset [gm1_offset_mv]
    set steps [dict get $limits steps]
    set cases {}
    foreach step $steps {
        lappend cases [expr {$step < 0 ? "step_minus_[expr {-$step}]mv" : "step_plus_${step}mv"}] $step 0
    }
    set largest [lindex [lsort -real $steps] end]
    lappend cases "step_plus_${largest}mv_offset" $largest $offset
    set list {}
    set plan {}
    foreach point [points $limits] {
        foreach {label step offset_mv} $cases {
            set run [point_tag $point]_$label
            set folder [file join $runs $run]
            file delete -force $folder
            file mkdir $folder
            lappend list $run $folder [transient_deck $folder $point $step $offset_mv]
            dict set plan $run [dict create point $point step $step offset $offset_mv]
        }
    }
    set results [run_all $list]
    set judged {}
    dict for {run entry} $plan {
        set result [dict get $results $run]
        set verdict [judge_run $result [dict get $limits settle_min] [dict get $limits settle_max]]
        dict set judged $run [dict merge $entry $verdict [dict create seconds [dict get $result seconds]]]
        if {[dict get $verdict passed]} {
            puts [format "pass %s: vref %+.3f mV, vref_f %+.3f mV, out %+.2f mV" $run [dict get $verdict vref_mv] \
                [dict get $verdict filtered_mv] [dict get $verdict out_mv]]
        } else {
            puts "FAIL $run: [dict get $verdict reason]"
        }
    }
    return [dict create runs $judged offset $offset]
}

# Format a number for the page, or a dash when there is none
proc modes::figure {format value} {
    if {$value eq ""} {
        return "-"
    }
    return [format $format $value]
}

# Give a SPICE capacitance in pF
proc modes::picofarads {value} {
    set scale {f 1e-3 p 1 n 1e3 u 1e6}
    if {![regexp -nocase {^([0-9.eE+-]+)([fpnu]?)f?$} $value -> number unit] || ![is_number $number]} {
        error "capacitance '$value' is not read"
    }
    set factor [expr {$unit eq "" ? 1e12 : [dict get $scale [string tolower $unit]]}]
    return [format %g [expr {$number * $factor}]]
}

# Give the lines of a list table, with a blank line after it
proc modes::table {header rows} {
    return [concat [split [common::list_table $header $rows] \n] [list ""]]
}

# Give a passive level as the page names it
proc modes::passive_words {corner} {
    set levels [lsort -unique [list [dict get $corner res] [dict get $corner cap]]]
    return [join [lmap level $levels {expr {$level eq "typ" ? "typical" : $level}}] " and "]
}

# Give a duration in minutes and seconds
proc modes::duration {seconds} {
    set seconds [expr {round($seconds)}]
    return [format "%d min %02d s" [expr {$seconds / 60}] [expr {$seconds % 60}]]
}

# Give the tree's commit, marked when a file that the runs read has changed
# Other work goes on in the same tree, so only the inputs of this run count.
proc modes::commit {} {
    variable root
    variable script
    variable limits_file
    variable bandpass
    set inputs [list $script [file join $root benches preamp common.tcl] $bandpass $limits_file \
        [file join $root blocks preamp preamp.spice] [file join $root blocks preamp params.tcl] \
        [file join $root doc sizing.rst]]
    set commit [string trim [exec git -C $root rev-parse --short HEAD]]
    if {[string trim [exec git -C $root status --porcelain --untracked-files=no -- {*}$inputs]] ne ""} {
        append commit " with changes to its inputs"
    }
    return $commit
}

# Write the page
proc modes::write_page {limits dc transient run} {
    variable page
    variable dc_point
    variable ratio_low
    variable ratio_high
    variable start_limit_mv
    variable vref_limit_mv
    variable supply_limit
    variable max_step
    variable pace_step
    variable pace_after_hold
    variable clock
    variable options
    variable parallel
    set params [params]
    set time [timing]
    set ratio [dict get $params gm3_fast_ratio]
    set series [dict get $params gm3_series]
    set parallel_units [dict get $params gm3_parallel]
    set hold_ms [expr {1e3 * ([dict get $time hold] - [dict get $time enable])}]
    set end_ms [expr {1e3 * ([dict get $time end] - [dict get $time enable])}]
    set settle [expr {max(-[dict get $limits settle_min], [dict get $limits settle_max])}]
    set steps [join [lmap step [dict get $limits steps] {format %+g $step}] " and "]
    set largest [format %+g [lindex [lsort -real [dict get $limits steps]] end]]
    set supplies [join [dict get $limits supplies] " and "]
    set count [expr {[dict size $dc] + [dict size [dict get $transient runs]]}]
    set passed 0
    foreach entry [concat [dict values $dc] [dict values [dict get $transient runs]]] {
        incr passed [dict get $entry passed]
    }

    # Design and controls
    set lines {}
    lappend lines \
        ".. Generated by benches/preamp/modes.tcl. Do not edit it, run make modes to write it again." "" \
        "Normal and fast modes of the first stage" \
        "========================================" "" \
        "This page shows you how the first stage leaves its start-up modes, on its schematic netlist" \
        "and with the sizes of the stage when the page was written. Gm3's output mirror has two" \
        "sides, each a diode of $parallel_units parallel units over a chain of $series series units. A fast switch on each" \
        "side opens the drains of all but [expr {$parallel_units / $ratio}] of the diode's units, so that Gm3's output current grows by" \
        "K = $ratio while the chains stay as they are. The hold switch" \
        "ties ``in`` to ``vref`` and lets the DC loop start at its operating point. The counter" \
        "drives both controls after ``en`` rises." "" \
        {*}[table {Port Role} [list \
            [list ``en`` "Bias on when high"] \
            [list ``hold`` "Hold switch closed when high, for the first part of the count"] \
            [list ``fast`` "Gm3 at K times its normal output current when high, until the count ends"]]] \
        "You run both checks, and write this page again, with ``make modes``. It copies the netlist," \
        "the sizes and the sizing page into ``build/modes/design/`` first, so that all runs see one" \
        "design. Each ngspice run keeps its deck, its log and its waveforms in its own folder under" \
        "``build/modes/``. The runs use one thread and gmin of 1e-15, and no more than $parallel run at" \
        "a time." "" \
        "The run that wrote this page is the following." "" \
        {*}[table {Item Value} [list \
            [list Command ``[dict get $run command]``] [list Commit [dict get $run commit]] \
            [list Started [dict get $run started]] [list "Wall time" [duration [dict get $run seconds]]] \
            [list "Checks passed" "$passed of $count"]]]

    # Points
    lappend lines \
        "Points" \
        "------" "" \
        "Both checks run at every corner of the locked limits, each at its own temperature and" \
        "passives and at every supply that the limits name. A corner with high or low passives takes" \
        "the kit's transistors of its process with the resistor and capacitor models of that level" \
        "swapped in, because the kit pairs its passive corners with typical transistors only." ""
    set rows {}
    dict for {name corner} [dict get $limits corners] {
        lappend rows [list $name [dict get $corner process] [passive_words $corner] [dict get $corner temp] $supplies]
    }
    lappend lines {*}[table {Corner Process {Resistor and capacitor} {Temperature (C)} {Supply (V)}} $rows]

    # Output current in both modes
    lappend lines \
        "Output current in both modes" \
        "----------------------------" "" \
        "The DC check takes two operating points with ``en`` high and ``hold`` low, first with" \
        "``fast`` low and then with it high. It reads the drain current of each chain's top unit," \
        [format "which is the chain's output current. It runs at every point and also at %s, %s C and %s V" \
            [dict get $dc_point process] [dict get $dc_point temp] [dict get $dc_point vdd]] \
        "with typical passives, where the band below was measured. ``make test`` runs the check at" \
        "that point in the project test ``preamp_modes.test``." "" \
        [format "A chain passes when its fast over normal current lies within %+.0f %% and %+.0f %% of K." \
            [expr {100 * $ratio_low}] [expr {100 * $ratio_high}]] \
        "The ratio is one of parallel counts of diode units. The band stays wide on the low side," \
        "where a ratio of series units would fall, because the kit's nfet does not keep" \
        "series-parallel equivalence. A fast switch that does not open leaves the ratio near 1." "" \
        [format "The check also fails when the fast mode draws a supply current more than %g %% away from" [expr {100 * $supply_limit}]] \
        "the normal mode's, because Gm3's chains carry picoamperes and such a change marks a false" \
        "operating point. Both operating points take ngspice's default reltol of 1e-3 and the bandpass" \
        "bench's nodeset. Without them, the fast mode at ss_hh and 1.5 V landed on a second state with" \
        "``in`` at 0.36 V, Gm3 off and half the supply current." ""
    set rows {}
    set failures {}
    dict for {name check} $dc {
        set label [point_label [dict get $check point]]
        if {[dict get $check extra]} {
            append label ", typical passives"
        }
        foreach chain {a b} {
            if {![dict exists $check currents]} {
                lappend rows [list $label [string toupper $chain] - - - - fail]
                continue
            }
            set normal [dict get $check currents normal_$chain]
            set fast [dict get $check currents fast_$chain]
            set deviation [expr {100 * ($fast / $normal / $ratio - 1)}]
            set within [expr {$deviation >= 100 * $ratio_low && $deviation <= 100 * $ratio_high}]
            lappend rows [list $label [string toupper $chain] [format %.3f [expr {1e12 * $normal}]] \
                [format %.3f [expr {1e12 * $fast}]] [format %.3f [expr {$fast / $normal}]] \
                [format "%+.1f %%" $deviation] [expr {$within ? "pass" : "fail"}]]
        }
        if {![dict get $check passed]} {
            lappend failures "- ``$name``: [dict get $check reason]."
        }
    }
    lappend lines {*}[table {Point Chain {Normal (pA)} {Fast (pA)} Ratio {From K} Result} $rows]
    if {[llength $failures] > 0} {
        lappend lines "These DC checks failed." "" {*}$failures ""
    }

    # Settling from en
    lappend lines \
        "Settling from en" \
        "----------------" "" \
        "Each transient run stands in for the counter with three sources, timed from the rise of" \
        [format "``en`` with a clock of %.0f Hz. A run starts with ``en`` low, ``hold`` and ``fast`` high" $clock] \
        "and ``in`` at 0 V, so the hold switch has to bring ``in`` up to ``vref`` once the bias starts." ""
    lappend lines {*}[table {Event Cycles {Time from en (ms)}} [list \
        [list "``en`` rises" 0 0] \
        [list "``hold`` falls and the sensor source steps" [dict get $params counter_hold_cycles] [format %.3f $hold_ms]] \
        [list "``fast`` falls at the end of the count" [dict get $params counter_count_cycles] [format %.3f $end_ms]]]]
    lappend lines \
        "The sensor is the bandpass bench's [picofarads [sensor]] pF capacitor in series with the source ``vs``." \
        "Two runs at each point step the source by $steps mV. The third adds Gm1's 3-sigma offset" \
        [format "of %s mV, taken from the sizing page, as a source in series with the pair's gate on ``in``" [dict get $transient offset]] \
        "in a copy of the netlist. Its sign adds to the error of the $largest mV step at ``out``. The" \
        "final value of each node comes from an operating point in the same deck with ``en`` high and" \
        "``hold`` and ``fast`` low. The error at the end of the count therefore holds the shift of" \
        "``out`` between the fast and the normal mode." "" \
        "A run passes when all of the following hold." "" \
        "- ``in`` is within $start_limit_mv mV of 0 V when ``en`` rises." \
        "- ``vref`` is within [format %g $vref_limit_mv] mV of its final value when ``hold`` falls. The sizing code sizes the hold part of the count to this error." \
        "- ``vref_f``, behind the reference filter, is within [format %g $vref_limit_mv] mV of the final value of ``vref`` when ``hold`` falls. Its own final value lies below that of ``vref`` by what the solver's shunt conductances draw through the filter." \
        "- ``out`` is within $settle mV of its final value at the end of the count, the settle row's limit." \
        [format "- The final operating point draws the supply current of the end of the count within %g %%." [expr {100 * $supply_limit}]] "" \
        "A run that ngspice does not finish, or that stops before the end of the count, fails. The" \
        [format "runs use ``.option %s`` and a time step of at most %g ms." $options [expr {1e3 * $max_step}]] \
        [format "A source with a corner every %g ms holds the step to that until %g ms after ``hold`` falls," \
            [expr {1e3 * $pace_step}] [expr {1e3 * $pace_after_hold}]] \
        "because with 1 ms steps ngspice started the bias core at ss_hh late or not at all." \
        "The final operating point is taken after the transient with reltol at ngspice's default of" \
        "1e-3 and the bandpass bench's nodeset, because at ss_hh its source stepping fails at 1e-4" \
        "and lands on a false state." ""
    set rows {}
    set failures {}
    set errors {}
    dict for {name entry} [dict get $transient runs] {
        set step [format "%+g mV" [dict get $entry step]]
        if {[dict get $entry offset] != 0} {
            append step " with offset"
        }
        lappend rows [list [point_label [dict get $entry point]] \
            $step [figure %+.3f [dict get $entry vref_mv]] [figure %+.3f [dict get $entry filtered_mv]] \
            [figure %+.2f [dict get $entry out_mv]] \
            [format %.0f [dict get $entry seconds]] [expr {[dict get $entry passed] ? "pass" : "fail"}]]
        if {![dict get $entry passed]} {
            lappend failures "- ``$name``: [dict get $entry reason]."
        }
        if {[dict get $entry out_mv] ne ""} {
            lappend errors [dict get $entry out_mv]
        }
    }
    lappend lines {*}[table {Point Step {vref error (mV)} {vref_f error (mV)} {out error (mV)} {ngspice (s)} Result} $rows]
    if {[llength $errors] > 0} {
        set errors [lsort -real $errors]
        lappend lines [format "Over the %d runs that give it, ``out`` ends the count %+.2f to %+.2f mV from its final value." \
            [llength $errors] [lindex $errors 0] [lindex $errors end]] ""
    }
    if {[llength $failures] > 0} {
        lappend lines "These runs failed." "" {*}$failures ""
    }
    spill $page [join [lrange $lines 0 end-1] \n]\n
}

# Run both checks and write the page
proc modes::main {} {
    variable runs
    variable page
    set run [dict create command [join [list tclsh benches/preamp/modes.tcl {*}$::argv]] commit [commit] \
        started [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]]
    puts "modes: [dict get $run command] at [dict get $run commit]"
    file mkdir $runs
    snapshot [file join $runs design]
    set started [clock milliseconds]
    set limits [limits]
    set points [points $limits]
    puts "modes: [llength $points] points, [join [lmap point $points {point_label $point}] {; }]"
    puts "modes: DC check of both modes, two at a time"
    flush stdout
    set dc [dc_checks $limits]
    puts "modes: transient runs, two at a time"
    flush stdout
    set transient [transients $limits]
    set count 0
    set passed 0
    foreach entry [concat [dict values $dc] [dict values [dict get $transient runs]]] {
        incr count
        incr passed [dict get $entry passed]
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    write_page $limits $dc $transient [dict replace $run seconds $seconds]
    puts [format "modes: wrote %s after %s" [file tail $page] [duration $seconds]]
    puts "modes: $passed of $count checks passed"
    return [expr {$passed < $count}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [modes::main]
}
