# Monte Carlo at the locked points

namespace eval mc_corners {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable configuration signoff/preamp.toml
    variable figures {gain_db f_lp_hz f_hp_hz noise_uv idd_na residual_mv shift_mv}
    variable columns {corner temperature supply sample status reason}

    # Judged rows and the figures they hold
    # The mode shift is held to the settle row's limits, because the shift is
    # what the end of the fast count leaves on out.
    variable rows {gain gain_db f_lp f_lp_hz f_hp f_hp_hz noise noise_uv idd idd_na settle shift_mv}
    variable windows {gain f_lp f_hp}
    variable relative {f_lp f_hp}
    variable formats {gain %.2f f_lp %.3f f_hp %.4f noise %.2f idd %.1f settle %.2f residual %.2f}
}

source [file join [file dirname [file normalize [info script]]] common.tcl]
interp alias {} mc_corners::finite {} common::finite
interp alias {} mc_corners::table {} common::list_table

# Give a number as the command line and the values file write it
proc mc_corners::plain {value} {
    return [format %g $value]
}

# Plan

# Read one list of a row's at table
proc mc_corners::at_list {at name row} {
    if {![regexp "\\m$name\\s*=\\s*\\\[(\[^\\\]\]*)\\\]" $at -> list]} {
        error "the $row row's at gives no list of $name"
    }
    set items [lmap item [split $list ,] {string trim $item}]
    foreach item $items {
        if {![finite $item]} {
            error "the $row row's $name reads '$item', not a number"
        }
    }
    return $items
}

# Read the points, sample count, target and judged rows from a limits file
# The temperatures and supplies are the gain row's. The sample count and
# the target share are the mc_yield row's.
proc mc_corners::plan {path} {
    variable rows
    set corners {}
    set specs {}
    foreach {header body} [common::tables [common::read $path]] {
        if {$header eq {[[corner]]}} {
            lappend corners [common::key $body name]
        } elseif {$header eq {[[spec]]}} {
            dict set specs [common::key $body name] $body
        }
    }
    if {[llength $corners] == 0} {
        error "$path holds no corner"
    }
    foreach name [concat [dict keys $rows] mc_yield] {
        if {![dict exists $specs $name]} {
            error "row $name is missing from $path"
        }
    }

    # Take the points, the sample count and the target
    set at [common::key [dict get $specs gain] at]
    set temperatures [at_list $at temp gain]
    set supplies [at_list $at vdd gain]
    set samples [common::key [dict get $specs mc_yield] samples]
    set share [common::key [dict get $specs mc_yield] min]
    if {![regexp {^[1-9][0-9]*$} $samples] || ![finite $share] || $share <= 0 || $share > 1} {
        error "the mc_yield row gives no whole sample count and share: samples $samples, min $share"
    }
    set points {}
    foreach corner $corners {
        foreach temperature $temperatures {
            foreach supply $supplies {
                lappend points [list $corner $temperature $supply]
            }
        }
    }

    # Take each judged row's limits
    set limits {}
    foreach name [dict keys $rows] {
        set body [dict get $specs $name]
        set bounds {}
        foreach bound {min max} {
            set value [common::key $body $bound -]
            if {$value ne "-" && ![finite $value]} {
                error "row $name has $bound '$value', not a number"
            }
            if {$value eq "-"} {
                set value ""
            }
            lappend bounds $value
        }
        if {[join $bounds ""] eq "" || ($name ni {noise idd} && "" in $bounds)} {
            error "row $name lacks a min or a max"
        }
        dict set limits $name [dict create min [lindex $bounds 0] max [lindex $bounds 1] \
            unit [common::key $body unit -]]
    }
    return [dict create corners $corners temperatures $temperatures supplies $supplies \
        samples $samples share $share target [expr {int(ceil($share * $samples - 1e-9))}] \
        points $points limits $limits]
}

# Find the planned point of a corner, temperature and supply, or nothing
proc mc_corners::point_of {plan corner temperature supply} {
    if {![finite $temperature] || ![finite $supply]} {
        return ""
    }
    foreach point [dict get $plan points] {
        lassign $point name planned_temperature planned_supply
        if {$name eq $corner && $temperature == $planned_temperature && $supply == $planned_supply} {
            return $point
        }
    }
    return ""
}

# Name a point in words
proc mc_corners::describe {point} {
    lassign $point corner temperature supply
    return "$corner, [plain $temperature] C, [plain $supply] V"
}

# Run

# Give the words of the signoff run
proc mc_corners::command {plan cores out} {
    variable configuration
    return [list signoff sim $configuration bandpass --schematic --samples [dict get $plan samples] \
        --corner [join [dict get $plan corners] ,] \
        --at temp=[join [lmap value [dict get $plan temperatures] {plain $value}] ,] \
        --at vdd=[join [lmap value [dict get $plan supplies] {plain $value}] ,] \
        -j $cores --out $out]
}

# Read the core count from MC_CORES, 4 when it is unset
proc mc_corners::cores {} {
    if {![info exists ::env(MC_CORES)] || $::env(MC_CORES) eq ""} {
        return 4
    }
    if {![regexp {^[1-9][0-9]*$} $::env(MC_CORES)]} {
        error "MC_CORES reads '$::env(MC_CORES)', not a whole number of cores"
    }
    return $::env(MC_CORES)
}

# Give the checkout's commit, marked when a tracked file differs from it
proc mc_corners::commit {} {
    variable root
    set commit [exec git -C $root rev-parse --short HEAD]
    if {[exec git -C $root status --porcelain --untracked-files=no] ne ""} {
        append commit " with uncommitted changes"
    }
    return $commit
}

# Collect

# Read one sample's folder into its status, reason and figures
# signoff voids a run whose post script exits non-zero, and keeps the
# script's Error line in post.log, so the first Error line of either log is
# the reason. A run without post.log never reached the post script.
proc mc_corners::sample {folder} {
    variable figures
    set errors {}
    set reasons {}
    set texts {}
    foreach part {post.log run.log} {
        set path [file join $folder $part]
        if {![file readable $path]} {
            lappend reasons "no $part"
            continue
        }
        dict set texts $part [common::read $path]
        if {[regexp -line -nocase {^\s*error\M.*$} [dict get $texts $part] line]} {
            lappend errors [string trim $line]
        }
    }
    set reasons [concat $errors $reasons]
    if {[dict exists $texts post.log] && ![regexp -line {^rows_met = [01]\s*$} [dict get $texts post.log]]} {
        lappend reasons "post.log prints no rows_met"
    }

    # Take the last value printed under each figure's name
    set found {}
    set log ""
    if {[dict exists $texts run.log]} {
        set log [dict get $texts run.log]
    }
    foreach name $figures {
        set value [lindex [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S*)" $log] end]
        if {[finite $value]} {
            dict set found $name $value
        } elseif {[dict exists $texts run.log]} {
            lappend reasons [expr {$value eq "" ? "run.log prints no $name" : "$name reads '$value', not a number"}]
        }
    }
    if {[llength $reasons] > 0} {
        return [dict create status void reason [lindex $reasons 0] figures $found]
    }
    return [dict create status ok reason - figures $found]
}

# Read every planned sample from signoff's run folders
# A planned sample without a folder is void. A sample folder outside the
# plan stops the collection, as it belongs to another run. Folders without
# a sample number hold signoff's runs without mismatch.
proc mc_corners::collect {out plan} {
    set bench [file join $out spec bandpass]
    set found {}
    foreach folder [glob -nocomplain -type d -directory $bench *_sample_*] {
        set name [file tail $folder]
        if {![regexp {^(\w+)_temp_([^_]+)_vdd_([^_]+)_sample_([0-9]+)$} $name -> corner temperature supply number]
                || [set point [point_of $plan $corner $temperature $supply]] eq ""
                || [scan $number %d] < 1 || [scan $number %d] > [dict get $plan samples]} {
            error "run folder $name is outside the plan"
        }
        dict set found [list {*}$point [scan $number %d]] $folder
    }
    if {[dict size $found] == 0} {
        error "$bench holds no sample folder"
    }

    # Read each planned sample
    set records {}
    foreach point [dict get $plan points] {
        set void 0
        for {set number 1} {$number <= [dict get $plan samples]} {incr number} {
            set key [list {*}$point $number]
            if {[dict exists $found $key]} {
                set record [sample [dict get $found $key]]
            } else {
                set record [dict create status void reason "no run folder" figures {}]
            }
            lappend records [dict merge [dict create point $point number $number] $record]
            incr void [expr {[dict get $record status] eq "void"}]
        }
        puts "mc_corners: [describe $point], $void of [dict get $plan samples] samples void"
    }
    return $records
}

# Write the values file, with the run's command, commit and start above the samples
proc mc_corners::write_values {path records run} {
    variable columns
    variable figures
    set lines {}
    foreach key {command commit started} {
        lappend lines "# $key: [dict get $run $key]"
    }
    lappend lines [join [concat $columns $figures] \t]
    foreach record $records {
        lassign [dict get $record point] corner temperature supply
        set reason [string trim [regsub -all {\s+} [dict get $record reason] " "]]
        set line [list $corner [plain $temperature] [plain $supply] [dict get $record number] \
            [dict get $record status] $reason]
        foreach name $figures {
            if {[dict exists $record figures $name]} {
                lappend line [dict get $record figures $name]
            } else {
                lappend line -
            }
        }
        lappend lines [join $line \t]
    }
    file mkdir [file dirname $path]
    common::write $path [join $lines \n]\n
}

# Values file

# Read a values file, holding it to the plan
# Every planned sample must be there once and nothing else. A void sample
# may lack its figures, and whatever it has is not used.
proc mc_corners::read_values {path plan} {
    variable columns
    variable figures
    set heading [concat $columns $figures]
    set run {}
    set records {}
    set seen {}
    set count 0
    foreach line [split [common::read $path] \n] {
        incr count
        set where "$path line $count"
        if {[string trim $line] eq ""} {
            continue
        }
        if {![info exists header]} {
            if {[regexp {^# (\w+): (.*)$} $line -> key value]} {
                dict set run $key $value
                continue
            }
            set header [split $line \t]
            foreach column $heading {
                if {$column ni $header} {
                    error "$where: the heading lacks the column $column"
                }
            }
            if {$header ne $heading} {
                error "$where: the heading is not '[join $heading { }]'"
            }
            continue
        }

        # Check the sample's point, number and status
        set fields [split $line \t]
        if {[llength $fields] != [llength $heading]} {
            error "$where has [llength $fields] fields, not [llength $heading]"
        }
        lassign $fields corner temperature supply number status reason
        set point [point_of $plan $corner $temperature $supply]
        if {$point eq ""} {
            error "$where: $corner, $temperature C, $supply V is not a point of the plan"
        }
        if {![regexp {^[1-9][0-9]*$} $number] || $number > [dict get $plan samples]} {
            error "$where: sample '$number' is not one of 1 to [dict get $plan samples]"
        }
        if {[dict exists $seen [list {*}$point $number]]} {
            error "$where repeats sample $number of [describe $point]"
        }
        dict set seen [list {*}$point $number] 1
        if {!($status eq "ok" && $reason eq "-") && !($status eq "void" && $reason ni {- ""})} {
            error "$where: status '$status' with reason '$reason' is neither ok with - nor void with a reason"
        }

        # Read the figures of a valid sample
        set values {}
        if {$status eq "ok"} {
            foreach name $figures value [lrange $fields [llength $columns] end] {
                if {![finite $value]} {
                    error "$where: $name reads '$value', not a number"
                }
                dict set values $name $value
            }
        }
        lappend records [dict create point $point number $number status $status reason $reason figures $values]
    }
    if {![info exists header]} {
        error "$path has no column heading"
    }
    foreach key {command commit started} {
        if {![dict exists $run $key]} {
            error "$path does not name the $key of its run"
        }
    }
    foreach point [dict get $plan points] {
        for {set number 1} {$number <= [dict get $plan samples]} {incr number} {
            if {![dict exists $seen [list {*}$point $number]]} {
                error "$path lacks sample $number of [describe $point]"
            }
        }
    }
    return [dict merge $run [dict create records $records]]
}

# Judgement

# Tell whether a value lies inside a row's limits, the limits included
proc mc_corners::inside {limits value} {
    dict with limits {
        return [expr {($min eq "" || $value >= $min) && ($max eq "" || $value <= $max)}]
    }
}

# Give a value's margin to the nearer limit, negative outside
# Frequency margins are relative, as in the sizing, and the others are in the row's unit.
proc mc_corners::margin {name limits value} {
    variable relative
    set margins {}
    dict with limits {
        if {$name in $relative} {
            if {$min ne ""} {
                lappend margins [expr {$value / $min - 1}]
            }
            if {$max ne ""} {
                lappend margins [expr {$max / $value - 1}]
            }
        } else {
            if {$min ne ""} {
                lappend margins [expr {$value - $min}]
            }
            if {$max ne ""} {
                lappend margins [expr {$max - $value}]
            }
        }
    }
    return [tcl::mathfunc::min {*}$margins]
}

# Give the sample number and value with the least margin, from number and value pairs
# The first of equal margins is kept.
proc mc_corners::worst {name limits pairs} {
    set worst {}
    foreach {number value} $pairs {
        set this [margin $name $limits $value]
        if {![info exists least] || $this < $least} {
            set least $this
            set worst [list $number $value]
        }
    }
    return $worst
}

# Give the mean and the sigma over n - 1, empty where undefined
proc mc_corners::spread {values} {
    set count [llength $values]
    if {$count == 0} {
        return {{} {}}
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    if {$count < 2} {
        return [list $mean {}]
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($count - 1))}]]
}

# Judge every point: its counts, void samples and statistics
# A void sample lies outside every row and adds nothing to the statistics.
proc mc_corners::judge {plan records} {
    variable rows
    variable windows
    set points {}
    foreach point [dict get $plan points] {
        set all 0
        set voids {}
        set inside [dict map {name figure} $rows {expr 0}]
        set pairs [dict map {name figure} $rows {list}]
        set residuals {}
        foreach record $records {
            if {[dict get $record point] ne $point} {
                continue
            }
            set number [dict get $record number]
            if {[dict get $record status] eq "void"} {
                lappend voids $number [dict get $record reason]
                continue
            }

            # Count the sample inside each row and inside all three windows
            set met 1
            dict for {name figure} $rows {
                set value [dict get $record figures $figure]
                dict lappend pairs $name $number $value
                if {[inside [dict get $plan limits $name] $value]} {
                    dict incr inside $name
                } elseif {$name in $windows} {
                    set met 0
                }
            }
            incr all $met
            lappend residuals [dict get $record figures residual_mv]
        }

        # Reduce each row to its mean, sigma and worst sample
        set statistics [dict map {name figure} $rows {
            set values [lmap {number value} [dict get $pairs $name] {set value}]
            lassign [spread $values] mean sigma
            dict create mean $mean sigma $sigma worst [worst $name [dict get $plan limits $name] [dict get $pairs $name]]
        }]
        lassign [spread $residuals] mean sigma
        dict set statistics residual [dict create mean $mean sigma $sigma]
        set short [expr {$all < [dict get $plan target] || [dict get $inside settle] < [dict get $plan target]}]
        dict set points $point [dict create all $all inside $inside voids $voids statistics $statistics short $short]
    }
    return $points
}

# Page

# Give a value in a row's format, or none
proc mc_corners::shown {name value} {
    variable formats
    if {$value eq ""} {
        return none
    }
    return [format [dict get $formats $name] $value]
}

# Give a row's limits in words
proc mc_corners::limits_text {limits} {
    dict with limits {
        if {$min ne "" && $max ne ""} {
            return "[plain $min] to [plain $max] $unit"
        }
        return [expr {$min ne "" ? "at least [plain $min] $unit" : "at most [plain $max] $unit"}]
    }
}

# Give a section title with its underline
proc mc_corners::title {text mark} {
    return "$text\n[string repeat $mark [string length $text]]"
}

# Write the page from the run and the judged points
proc mc_corners::write_page {path plan run points values} {
    variable rows
    set samples [dict get $plan samples]
    set target [dict get $plan target]
    set names {gain Gain f_lp f_lp f_hp f_hp noise Noise idd Idd settle "Mode shift"}

    # Gather the counts, the points under the target and the void samples
    set counts {}
    set short {}
    set voids {}
    dict for {point judged} $points {
        set row [list [describe $point] [dict get $judged all]]
        foreach name {gain f_lp f_hp settle} {
            lappend row [dict get $judged inside $name]
        }
        lappend counts [lappend row [expr {[llength [dict get $judged voids]] / 2}]]
        if {[dict get $judged short]} {
            lappend short [list [describe $point] [dict get $judged all] [dict get $judged inside settle]]
        }
        foreach {number reason} [dict get $judged voids] {
            lappend voids [list [describe $point] $number $reason]
        }
    }

    # List the limits and each row's statistics
    set limit_rows {}
    dict for {name figure} $rows {
        lappend limit_rows [list $name ``$figure`` [limits_text [dict get $plan limits $name]]]
    }
    set sections {}
    foreach {name heading} $names {
        set unit [dict get $plan limits $name unit]
        set table {}
        dict for {point judged} $points {
            set statistics [dict get $judged statistics $name]
            lassign [dict get $statistics worst] number value
            lappend table [list [describe $point] [shown $name [dict get $statistics mean]] \
                [shown $name [dict get $statistics sigma]] [expr {$number eq "" ? "none" : $number}] \
                [shown $name $value]]
        }
        lappend sections [title "$heading, [limits_text [dict get $plan limits $name]]" ~] "" \
            [table [list Point "Mean ($unit)" "Sigma ($unit)" "Worst sample" "Worst ($unit)"] $table] ""
    }

    # Add the residual, which no row limits
    set table {}
    dict for {point judged} $points {
        set statistics [dict get $judged statistics residual]
        lappend table [list [describe $point] [shown residual [dict get $statistics mean]] \
            [shown residual [dict get $statistics sigma]]]
    }
    lappend sections [title Residual ~] "" \
        "The residual is ``out`` minus ``vref`` at the operating point in normal mode. No row limits it." "" \
        [table {Point "Mean (mV)" "Sigma (mV)"} $table]

    # Word the points under the target and the void samples
    if {[llength $short] == 0} {
        set short_text "Every point has at least $target of its $samples samples inside the three windows\
            together and at least $target inside the settle row's limits."
    } else {
        set short_text "These points have fewer than $target of their $samples samples inside the three\
            windows together, or fewer than $target inside the settle row's limits.\n\n[table \
            {Point "All three windows" "Mode shift"} $short]"
    }
    set void_text [expr {[llength $voids] == 0 ? "No sample is void." : [table {Point Sample Reason} $voids]}]

    set text [string map [list \
        @VALUES@ $values \
        @RUN@ [table {Item Value} [list [list Command "``[dict get $run command]``"] \
            [list Commit [dict get $run commit]] [list Started [dict get $run started]]]] \
        @CORNERS@ [join [dict get $plan corners] ", "] \
        @TEMPERATURES@ [join [lmap value [dict get $plan temperatures] {plain $value}] " and "] \
        @SUPPLIES@ [join [lmap value [dict get $plan supplies] {plain $value}] " and "] \
        @POINTS@ [llength [dict get $plan points]] \
        @SAMPLES@ $samples \
        @TARGET@ $target \
        @SHARE@ [plain [dict get $plan share]] \
        @LIMITS@ [table {Row Figure Limits} $limit_rows] \
        @COUNTS@ [table {Point "All three windows" Gain f_lp f_hp "Mode shift" Void} $counts] \
        @SHORT@ $short_text \
        @SECTIONS@ [string trimright [join $sections \n]] \
        @VOIDS@ $void_text \
    ] {.. Generated by benches/preamp/mc_corners.tcl from @VALUES@. Do not edit it, run make mc-corners to write it again.

Monte Carlo at the locked points
================================

The locked corners of the first stage carry no mismatch, and the mc_yield row counts samples at
tt and 1.5 V only. This page gives the stage's bandpass figures over @SAMPLES@ fixed-seed mismatch
samples at each of the @POINTS@ locked points, on the stage's schematic. The points are the
corners @CORNERS@, each at @TEMPERATURES@ C and at @SUPPLIES@ V. The figures come from this run.

@RUN@

Running the study
-----------------

You run the study with ``make mc-corners``. The script takes the corners, temperatures, supplies,
sample count and target from the locked limits and runs ``signoff sim`` with as many runs at a
time as ``MC_CORES`` gives, 4 when it is unset. It reads each sample's run folder into
``build/mc_corners/values.tsv`` and writes this page from that file.

To write the page again from a values file alone, without ngspice, you run
``tclsh benches/preamp/mc_corners.tcl --report VALUES PAGE``. The options ``--folder DIR`` and
``--limits FILE`` run a trial into another folder, planned from a smaller limits file.

Judging the samples
-------------------

A sample lies inside a row when its figure lies within the row's limits, the limits included.
The mode shift is ``out`` in fast mode minus ``out`` in normal mode, from two operating points of
the same sample, and it is held to the settle row's limits.

@LIMITS@

A point meets the target when at least @TARGET@ of its @SAMPLES@ samples lie inside the gain, f_lp
and f_hp windows together, and at least @TARGET@ have their mode shift inside the settle row's
limits. The target is the mc_yield row's share of @SHARE@.

A sample is void when its run folder, ``run.log`` or ``post.log`` is missing, when either log has
a line that starts with ``Error``, or when ``run.log`` lacks a figure or prints one that is not a
number. The bench's post script refuses a run, for example one with a false operating point, by
writing an ``Error`` line to ``post.log``, and ``signoff`` then voids the run. A void sample lies
outside every row and stays out of the statistics, and its reason is listed at the end of this
page.

Results
-------

Each count is the number of samples out of @SAMPLES@ inside a row.

@COUNTS@

Points under the target
~~~~~~~~~~~~~~~~~~~~~~~

@SHORT@

Statistics at each point
------------------------

The mean and the sigma over n - 1 are taken over the valid samples. The worst sample has the
least margin to the nearer limit. Frequency margins are relative to the limit, as in the sizing,
and the other margins are differences in the row's unit.

@SECTIONS@

Void samples
------------

@VOIDS@
}]
    file mkdir [file dirname $path]
    common::write $path $text
}

# Main

# Judge a values file and write its page
proc mc_corners::report {values page limits} {
    variable root
    set plan [plan $limits]
    set run [read_values $values $plan]
    set points [judge $plan [dict get $run records]]
    dict for {point judged} $points {
        puts [format "mc_corners: %s: %d of %d inside the three windows, %d inside the settle limits, %d void%s" \
            [describe $point] [dict get $judged all] [dict get $plan samples] [dict get $judged inside settle] \
            [expr {[llength [dict get $judged voids]] / 2}] [expr {[dict get $judged short] ? ", under the target" : ""}]]
    }
    set name [file normalize $values]
    if {[string first $root/ $name] == 0} {
        set name [string range $name [string length $root/] end]
    }
    write_page $page $plan $run $points $name
    puts "mc_corners: wrote $page"
    return $points
}

# Run signoff into a folder, collect the samples and write the page
# signoff exits with 1 when a row misses, which a sample may well do, so the
# folders are read after that status too.
proc mc_corners::run {folder page limits} {
    variable root
    cd $root
    set plan [plan $limits]
    set out [file join $folder signoff]
    set values [file join $folder values.tsv]
    set words [command $plan [cores] $out]
    if {[auto_execok signoff] eq ""} {
        error "no signoff on the PATH"
    }
    set run [dict create command $words commit [commit] \
        started [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]]

    # Clear the last run, so that no stale folder is read as a sample
    file delete -force $out $values
    file mkdir $folder
    puts "mc_corners: [llength [dict get $plan points]] points of [dict get $plan samples] samples"
    puts "mc_corners: $words"
    flush stdout

    # Run signoff, echoing its output
    set channel [open |[list {*}$words 2>@1] r]
    while {[gets $channel line] >= 0} {
        puts $line
        flush stdout
    }
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $message}]
    }
    puts "mc_corners: signoff ended with status $status"
    if {$status ni {0 1}} {
        error "signoff failed with status $status"
    }

    # Collect the samples and write the values file and the page
    write_values $values [collect $out $plan] $run
    puts "mc_corners: wrote $values"
    report $values $page $limits
}

# Read the command line
proc mc_corners::main {arguments} {
    variable root
    set usage "usage: tclsh benches/preamp/mc_corners.tcl ?--folder DIR? ?--limits FILE?,\
        or --report VALUES PAGE ?--limits FILE?"
    set limits [file join $root signoff preamp.limits.toml]
    if {[lindex $arguments 0] eq "--report"} {
        set arguments [lassign $arguments - values page]
        if {$page eq "" || $page eq "--limits"} {
            error $usage
        }
        set allowed --limits
    } else {
        set allowed {--folder --limits}
    }
    if {[llength $arguments] % 2 != 0} {
        error $usage
    }
    foreach {option value} $arguments {
        if {$option ni $allowed} {
            error $usage
        }
        set [string trimleft $option -] $value
    }
    set limits [file normalize $limits]
    if {[info exists values]} {
        report $values $page $limits
    } elseif {[info exists folder]} {
        set folder [file normalize $folder]
        run $folder [file join $folder mc_corners.rst] $limits
    } else {
        run build/mc_corners doc/mc_corners.rst $limits
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {mc_corners::main $::argv} message]} {
        puts "Error: mc_corners: $message"
        exit 1
    }
}
