# Crossing and temperature runs of the first stage

# Settings and run state
# Minutes is the time limit of one ngspice run.
namespace eval crossings {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable parallel 2
    variable minutes 20
    variable seed 1
    variable probe_volts 0.1
    variable crossing_corners {ss_ll ss low ff_hh ff high sf sf nom fs fs nom}
    variable stability_corners {tt ff_ll}
    variable bandpass_figures {idd_na gain_db f_lp_hz f_hp_hz psrr_db noise_uv}
    variable stability_figures {
        out_dc_mv in_dc_mv dc_ohm peaking_db peak_hz crossover_hz loop_phase_deg
        kick_mv excursion_mv undershoot_pct residual_v
    }
    variable decimal {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
    variable jobs [dict create]
    variable outputs
    variable queue {}
    variable running 0
    variable tick 0
}

# Stability deck after the bench's sources
# The test current's pulse moves in by about 0.5 mV through C1, small enough
# for the transconductors to stay linear.
set crossings::stability_deck {

* Test current into in, with a 25 fC kick at 50 ms
itest 0 in dc 0 ac 1 pulse(0 50p 50m 10u 10u 0.5m 10)
.option reltol=1e-4

.control
set num_threads=1

* Operating point
op
let out_dc_mv = 1000*v(out)
let in_dc_mv = 1000*v(in)
print out_dc_mv in_dc_mv

* DC transresistance, 1/Gm3 times T/(1+T), from an AC point at 1 uHz
* ngspice 45 crashes in tf when the bench sets a .nodeset.
ac lin 1 1u 1u
let reference = v(out)
let dc_ohm = abs(reference)
print dc_ohm

* Closed-loop response T/(1+T) and the loop gain T taken back from it
ac dec 50 0.001 10k
let response = v(out)/ac1.reference
let magnitude = abs(response)
let peaking_db = 20*log10(vecmax(magnitude))
let loop = response/(1 - response)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let count = length(loop_db)
let peak_index = 0
let crossing = 0
let index = 1
while index < count
  if magnitude[index] > magnitude[peak_index]
    let peak_index = index
  end
  if crossing = 0
    if loop_db[index] <= 0
      let crossing = index
    end
  end
  let index = index + 1
end
let peak_hz = real(frequency[peak_index])
print peaking_db peak_hz
if crossing > 0
  let below = crossing - 1
  let share = loop_db[below]/(loop_db[below] - loop_db[crossing])
  let low_hz = real(frequency[below])
  let crossover_hz = low_hz*(real(frequency[crossing])/low_hz)^share
  let loop_phase_deg = loop_phase[below] + share*(loop_phase[crossing] - loop_phase[below])
  print crossover_hz loop_phase_deg
end

* Ringing of out after the kick
tran 1m 1
let deviation = v(out) - v(out)[0]
let kick_mv = 1000*vecmax(v(in) - v(in)[0])
let excursion_mv = 1000*vecmax(deviation)
let undershoot_pct = -100*vecmin(deviation)/vecmax(deviation)
let residual = abs(deviation)
meas tran residual_v max residual from=0.8 to=1
print kick_mv excursion_mv undershoot_pct
.endc
}

if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}

# File helpers

# Read and write whole files, and give the kit's model cards
source [file join [file dirname [file normalize [info script]]] common.tcl]
interp alias {} crossings::read_text {} common::read
interp alias {} crossings::write_text {} common::write
interp alias {} crossings::models {} common::models
interp alias {} crossings::tables {} common::tables
interp alias {} crossings::key {} common::key
interp alias {} crossings::finite {} common::finite
interp alias {} crossings::rst_table {} common::list_table

# Limits and options

# Pass a finite number through, or fail with what it stands for
proc crossings::number {what value} {
    if {![finite $value]} {
        error "$what reads '$value', not a number"
    }
    return $value
}

# Read the locked corners, the f_lp window and its temperatures and supplies
# The kit's typical passives are called typ in the limits and nom in its files.
proc crossings::limits {path} {
    set corners {}
    set window {}
    foreach {header body} [tables [read_text $path]] {
        if {$header eq {[[corner]]}} {
            set name [key $body name]
            set levels {}
            foreach part {res cap} {
                set level [key $body $part typ]
                lappend levels [expr {$level eq "typ" ? "nom" : $level}]
            }
            if {[lindex $levels 0] ne [lindex $levels 1]} {
                error "corner $name moves res and cap apart, which the study does not cover"
            }
            lappend corners [dict create name $name process [key $body process] passives [lindex $levels 0] \
                temp [number "corner $name temp" [key $body temp]] vdd [number "corner $name vdd" [key $body vdd]]]
        } elseif {$header eq {[[spec]]} && [key $body name -] eq "f_lp"} {
            set at [key $body at]
            if {![regexp {temp\s*=\s*\[([^\]]*)\]} $at -> temperatures]
                    || ![regexp {vdd\s*=\s*\[([^\]]*)\]} $at -> supplies]} {
                error "the f_lp row gives no temperatures and supplies"
            }
            set window [dict create \
                low [number "f_lp min" [key $body min]] \
                high [number "f_lp max" [key $body max]] \
                temperatures [lmap value [split $temperatures ,] {number "f_lp temp" [string trim $value]}] \
                supplies [lmap value [split $supplies ,] {number "f_lp vdd" [string trim $value]}]]
        }
    }
    if {[llength $corners] == 0} {
        error "$path holds no corner"
    }
    if {$window eq ""} {
        error "$path holds no f_lp row"
    }
    if {[dict get $window low] <= 0 || [dict get $window high] <= [dict get $window low]} {
        error "the f_lp window [dict get $window low] to [dict get $window high] is empty"
    }
    return [dict merge $window [dict create corners $corners]]
}

# Read the ngspice options of a configuration, which must set gmin
proc crossings::spice_options {path} {
    foreach {header body} [tables [read_text $path]] {
        if {$header eq {[spice]}} {
            set options [key $body options]
            if {![regexp -nocase {\mgmin\s*=} $options]} {
                error "the \[spice\] options of $path set no gmin"
            }
            return $options
        }
    }
    error "$path has no \[spice\] table"
}

# Models

# Read the res_xhigh_po body's tc1, tc2 and tnom, and the sheet value, from the cards
# The corner factor is the section's own.
proc crossings::card {model_lines} {
    variable decimal
    set factor ""
    set resistors ""
    set sheets ""
    foreach line $model_lines {
        regexp {^\.param\s+corner_factor\s*=\s*(\S+)} $line -> factor
        if {[regexp {^\.include\s+(\S+)} $line -> path]} {
            switch -glob -- [file tail $path] {
                models_resistors.spice {set resistors $path}
                parameters_res_*.spice {set sheets $path}
            }
        }
    }
    if {![finite $factor] || $resistors eq "" || $sheets eq ""} {
        error "the model cards give no corner factor, resistor models or resistor parameters"
    }
    set pattern [string map [list N $decimal] \
        {\.model\s+resbody\s+r\s+tc1\s*=\s*\{\s*(N)\s*-\s*(N)\s*\*\s*sw_sky130_fd_pr__res_xhigh_po_rs\s*\}\s+tc2\s*=\s*(N)\s+tnom\s*=\s*(N)}]
    if {![regexp $pattern [read_text $resistors] -> offset slope tc2 tnom]} {
        error "$resistors: no resbody model with tc1, tc2 and tnom in the expected form"
    }
    set pattern [string map [list N $decimal] \
        {sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*\{\s*(N)\s*\+\s*corner_factor\s*\*\s*(N)\s*\}}]
    if {![regexp $pattern [read_text $sheets] -> base step]} {
        error "$sheets: no sheet value of res_xhigh_po"
    }
    set sheet [expr {$base + $factor * $step}]
    return [dict create tc1 [expr {$offset - $slope * $sheet}] tc2 $tc2 tnom $tnom sheet $sheet]
}

# Give the card's factor at a temperature against tnom
proc crossings::card_factor {card temperature} {
    set rise [expr {$temperature - [dict get $card tnom]}]
    return [expr {1 + [dict get $card tc1] * $rise + [dict get $card tc2] * $rise * $rise}]
}

# Netlist

# Give the words of an element line that name nodes
proc crossings::nodes {words} {
    if {[string match -nocase x* [lindex $words 0]]} {
        set plain [lmap word [lrange $words 1 end] {expr {[string first = $word] < 0 ? $word : [continue]}}]
        return [lrange $plain 0 end-1]
    }
    return [lrange $words 1 2]
}

# Give the cell that an instance line calls
proc crossings::cell_of {words} {
    set plain [lmap word $words {expr {[string first = $word] < 0 ? $word : [continue]}}]
    return [lindex $plain end]
}

# Read the subcircuits of a netlist as a dictionary of ports and element lines
proc crossings::subcircuits {text} {
    regsub -all {\n\+} $text " " text
    set cells [dict create]
    set name ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set name [lindex $words 1]
            dict set cells $name [dict create ports [lrange $words 2 end] elements {}]
        } elseif {$first eq ".ends"} {
            set name ""
        } elseif {$name ne "" && [llength $words] > 0 && ![string match {[*$.]*} $first]} {
            dict with cells $name {
                lappend elements $words
            }
        }
    }
    return $cells
}

# Find every res_xhigh_po string that the top cell places
# A string is a subcircuit of ports p n b made only of kit segments.
proc crossings::strings {text top} {
    set cells [subcircuits $text]
    if {![dict exists $cells $top]} {
        error "the netlist has no subcircuit $top"
    }
    set found {}
    foreach words [dict get $cells $top elements] {
        set cell [cell_of $words]
        if {![string match -nocase x* [lindex $words 0]] || ![dict exists $cells $cell]} {
            continue
        }
        set elements [dict get $cells $cell elements]
        set segments [lmap element $elements {
            expr {[string match -nocase sky130_fd_pr__res_xhigh_po* [cell_of $element]] ? 1 : [continue]}
        }]
        if {[llength $elements] == 0 || [llength $segments] != [llength $elements]} {
            continue
        }
        if {[dict get $cells $cell ports] ne {p n b}} {
            error "string $cell has ports [dict get $cells $cell ports], not p n b"
        }
        lassign [nodes $words] positive negative
        lappend found [dict create instance [lindex $words 0] cell $cell p $positive n $negative]
    }
    if {[llength $found] == 0} {
        error "subcircuit $top places no res_xhigh_po string"
    }
    return $found
}

# Give the distinct string cells in the order that the probe reads them
proc crossings::string_cells {strings} {
    return [lsort -unique [lmap string $strings {dict get $string cell}]]
}

# Replace each string of the top cell by a plain resistor of a given value
proc crossings::stand_in {text top strings values} {
    set output {}
    set inside 0
    set replaced 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $top}]
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside} {
            foreach string $strings {
                if {[lindex $words 0] eq [dict get $string instance]} {
                    set instance [dict get $string instance]
                    set line [format "r%s %s %s %.6e" [string range $instance 1 end] \
                        [dict get $string p] [dict get $string n] [dict get $values $instance]]
                    incr replaced
                }
            }
        }
        lappend output $line
    }
    if {$replaced != [llength $strings]} {
        error "replaced $replaced of [llength $strings] strings"
    }
    return [join $output \n]
}

# Bench decks

# Give the bench's lines without its title, models, options, supply and end
proc crossings::bench_body {text} {
    set body {}
    foreach line [lrange [split $text \n] 1 end] {
        if {[regexp -nocase {^\s*\.(lib|include|inc|options?|end)\M} $line]
                || [regexp -nocase {^\s*\.param\s+vdd\s*=} $line]} {
            continue
        }
        lappend body $line
    }
    return $body
}

# Give the bench's sources with the sensor removed, fast set, and a test current into in
# The sensor is every element at in other than the stage, with whatever
# drives its other plate.
proc crossings::stability_body {body fast} {
    set end [lsearch -regexp $body {^\s*\.control}]
    if {$end < 0} {
        error "the bench has no control block"
    }
    set elements [lrange $body 0 $end-1]
    set sensor {}
    foreach line $elements {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] > 2 && ![string match {[*.xX]*} [lindex $words 0]] && "in" in [nodes $words]} {
            lappend sensor {*}[lmap node [nodes $words] {expr {$node in {in 0} ? [continue] : $node}}]
        }
    }
    if {[llength $sensor] == 0} {
        error "the bench connects no sensor to in"
    }
    set kept {}
    set switched 0
    foreach line $elements {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] > 2 && ![string match {[*.]*} [lindex $words 0]]} {
            set touched [nodes $words]
            if {![string match -nocase x* [lindex $words 0]]} {
                if {"in" in $touched} {
                    continue
                }
                if {[llength [lmap node $touched {expr {$node in $sensor ? $node : [continue]}}]] > 0} {
                    continue
                }
            }
            if {[string match -nocase v* [lindex $words 0]] && $touched eq {fast 0}} {
                set line [join [lreplace $words 3 3 [expr {$fast eq "high" ? "{vdd}" : 0}]]]
                incr switched
            }
        }
        lappend kept $line
    }
    if {$switched != 1} {
        error "the bench drives fast from $switched sources, not one"
    }
    return [concat $kept {{}} [split [string trim $crossings::stability_deck \n] \n]]
}

# Give the lines of a deck that reads each distinct string at tnom
proc crossings::probe_body {strings} {
    variable probe_volts
    set body {}
    set control {}
    set index 0
    foreach cell [string_cells $strings] {
        incr index
        lappend body "xprobe$index probe$index 0 0 $cell" "vprobe$index probe$index 0 $probe_volts"
        lappend control "* $cell" "let string${index}_ohm = v(probe$index)/(-i(vprobe$index))" "print string${index}_ohm"
    }
    return [concat $body {"" .control "set num_threads=1" op} $control .endc]
}

# Write a run folder with its deck and its copy of the cells
proc crossings::write_deck {folder title model_lines options temperature vdd cells body} {
    variable seed
    file mkdir $folder
    write_text [file join $folder cells.spice] $cells\n
    set deck [list "* $title" {*}$model_lines ".option seed=$seed $options" ".temp $temperature" \
        ".param vdd=$vdd" ".include [file join $folder cells.spice]" "" {*}$body ".end"]
    write_text [file join $folder run.sp] [join $deck \n]\n
    return [file join $folder run.sp]
}

# Logs

# Give the lines of a log that make its figures worthless
proc crossings::problems {text} {
    set patterns {
        {^\s*(error|fatal)\M}
        {simulation\(s\) aborted}
        {interrupted due to error}
        {timestep too small}
        {no such command}
        {unable to open}
        {cannot open}
        {too (few|many) parameters for subcircuit}
        {undefined parameter}
        {is not a valid .* line}
        {warning from checkvalid}
        {segmentation fault|core dumped}
    }
    set found {}
    foreach line [split $text \n] {
        foreach pattern $patterns {
            if {[regexp -nocase $pattern $line]} {
                lappend found [string trim $line]
                break
            }
        }
    }
    return $found
}

# Read the named figures of one run from its log, its error output and its exit status
# A figure that is absent or not a finite number makes the run fail, as does
# any error line or a status other than 0. The last value printed counts.
proc crossings::read_log {text errors status names} {
    if {$status ne "0"} {
        error "ngspice did not finish: $status"
    }
    set found [problems "$text\n$errors"]
    if {[llength $found] > 0} {
        error "ngspice reported: [lindex $found 0]"
    }
    set figures [dict create]
    foreach name $names {
        set matches [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S*)" $text]
        if {[llength $matches] == 0} {
            error "the log prints no $name"
        }
        set value [lindex $matches end]
        if {![finite $value]} {
            error "$name reads '$value', not a number"
        }
        dict set figures $name $value
    }
    return $figures
}

# Read one run folder: run.log, run.err and the exit status in status
proc crossings::read_run {folder names} {
    foreach part {run.log run.err status} {
        if {![file exists [file join $folder $part]]} {
            error "[file tail $folder] has no $part, so ngspice did not run to its end"
        }
    }
    return [read_log [read_text [file join $folder run.log]] [read_text [file join $folder run.err]] \
        [string trim [read_text [file join $folder status]]] $names]
}

# Margins

# Give the margin of a frequency to the nearer limit, in percent of that limit
proc crossings::margin {frequency low high} {
    foreach {what value} [list f_lp $frequency "low limit" $low "high limit" $high] {
        number $what $value
    }
    if {$low <= 0 || $high <= $low} {
        error "the window $low to $high is empty"
    }
    set frequency [expr {double($frequency)}]
    return [expr {100.0 * min(($frequency - $low) / $low, ($high - $frequency) / $high)}]
}

# Give the case with the least margin and that margin, from name and f_lp pairs
proc crossings::least {cases low high} {
    if {[llength $cases] == 0} {
        error "no run to judge"
    }
    set least ""
    foreach {name frequency} $cases {
        if {![finite $frequency]} {
            error "$name has no f_lp figure"
        }
        set value [margin $frequency $low $high]
        if {$least eq "" || $value < [lindex $least 1]} {
            set least [list $name $value]
        }
    }
    return $least
}

# Judge a set of runs: the least margin and its case
proc crossings::decide {cases low high} {
    lassign [least $cases $low $high] name value
    return [dict create case $name margin $value]
}

# Judge the loop from the AC and the transient figures
# The undershoot after a kick gives the damping of a two-pole loop, and
# from it the phase margin that such a loop would have.
proc crossings::stability {figures} {
    if {[dict get $figures excursion_mv] <= 0} {
        error "out did not move after the kick"
    }
    set margin [expr {180.0 + [dict get $figures loop_phase_deg]}]
    set undershoot [expr {[dict get $figures undershoot_pct] / 100.0}]
    set residual [expr {100.0 * 1000.0 * [dict get $figures residual_v] / [dict get $figures excursion_mv]}]
    if {$undershoot <= 0} {
        set ringing ""
    } elseif {$undershoot >= 1} {
        set ringing 0.0
    } else {
        set logarithm [expr {log($undershoot)}]
        set damping [expr {-$logarithm / sqrt(acos(-1) ** 2 + $logarithm ** 2)}]
        set ringing [expr {atan2(2 * $damping, sqrt(sqrt(1 + 4 * $damping ** 4) - 2 * $damping ** 2)) * 180 / acos(-1)}]
    }
    set settles [expr {$residual < 1.0 && $undershoot < 1}]
    if {$margin > 0 && $settles} {
        set verdict stable
    } elseif {$margin <= 0 && !$settles} {
        set verdict unstable
    } else {
        set verdict "methods disagree"
    }
    return [dict create margin $margin ringing $ringing residual $residual verdict $verdict]
}

# Runs

# Queue a job with its settings
proc crossings::add {name settings} {
    variable jobs
    variable queue
    dict set jobs $name [dict merge [dict create needs {} state queued] $settings [dict create name $name]]
    lappend queue $name
}

# Name a run folder by corner, temperature, supply and resistor
proc crossings::folder_name {corner temperature vdd resistor} {
    return [format "%s_%gc_%sv_%s" $corner $temperature [string map {. p} [format %g $vdd]] $resistor]
}

# Write the deck of a job just before it starts
# A card run takes its stand-in values from its corner's probe, which has
# finished by then.
proc crossings::prepare {name} {
    variable jobs
    variable study
    set job [dict get $jobs $name]
    set folder [file join [dict get $study folder] $name]
    file delete -force $folder
    set model_lines [models [dict get $job process] [dict get $job passives]]
    set netlist [dict get $study netlist]
    set title "$name: [dict get $job process], passives [dict get $job passives]"
    switch -- [dict get $job kind] {
        probe {
            set card [card $model_lines]
            dict set jobs $name card $card
            set body [probe_body [dict get $study strings]]
            return [write_deck $folder "$title, strings at tnom" $model_lines [dict get $study options] \
                [dict get $card tnom] [dict get $job vdd] $netlist $body]
        }
        bandpass {
            if {[dict get $job resistor] eq "card"} {
                set probe [dict get $jobs [lindex [dict get $job needs] 0]]
                if {[dict get $probe state] ne "done"} {
                    error "its probe [dict get $probe name] failed"
                }
                set factor [card_factor [dict get $probe card] [dict get $job temp]]
                set cells [string_cells [dict get $study strings]]
                set values {}
                set record {}
                foreach string [dict get $study strings] {
                    set index [expr {[lsearch -exact $cells [dict get $string cell]] + 1}]
                    set kit [dict get $probe figures string${index}_ohm]
                    dict set values [dict get $string instance] [expr {$kit * $factor}]
                    lappend record [dict get $string instance] $kit [expr {$kit * $factor}]
                }
                dict set jobs $name stand_in $record
                set netlist [stand_in $netlist preamp [dict get $study strings] $values]
            }
            set body [dict get $study bandpass]
        }
        stability {
            set body [stability_body [dict get $study bandpass] [dict get $job fast]]
        }
    }
    return [write_deck $folder "$title, [dict get $job temp] C, [dict get $job vdd] V" $model_lines \
        [dict get $study options] [dict get $job temp] [dict get $job vdd] $netlist $body]
}

# Start the next jobs whose needs have finished, up to the limit
proc crossings::fill {} {
    variable jobs
    variable queue
    variable running
    variable parallel
    while {$running < $parallel} {
        set next ""
        foreach name $queue {
            set ready 1
            foreach need [dict get $jobs $name needs] {
                if {[dict get $jobs $need state] in {queued running}} {
                    set ready 0
                }
            }
            if {$ready} {
                set next $name
                break
            }
        }
        if {$next eq ""} {
            break
        }
        set queue [lsearch -all -inline -not -exact $queue $next]
        launch $next
    }
    if {$running == 0 && [llength $queue] > 0} {
        foreach name $queue {
            finish $name "" "its needs never finished"
        }
        set queue {}
    }
}

# Start ngspice on one job, reading its output as it comes
proc crossings::launch {name} {
    variable jobs
    variable running
    variable minutes
    variable outputs
    if {[catch {prepare $name} deck]} {
        finish $name "" "deck not written: $deck"
        return
    }
    set folder [file dirname $deck]
    set here [pwd]
    cd $folder
    set failed [catch {open |[list ngspice -b $deck 2> [file join $folder run.err]] r} channel]
    cd $here
    if {$failed} {
        finish $name "" "ngspice did not start: $channel"
        return
    }
    fconfigure $channel -blocking 0
    incr running
    dict set jobs $name state running
    dict set jobs $name started [clock milliseconds]
    set outputs($name) ""
    dict set jobs $name timer [after [expr {$minutes * 60000}] [list crossings::expire $name $channel]]
    fileevent $channel readable [list crossings::collect $name $channel]
    puts "start $name"
    flush stdout
}

# Stop a run that has outlived its time
proc crossings::expire {name channel} {
    variable jobs
    variable minutes
    dict set jobs $name expired "timed out after $minutes minutes"
    catch {exec kill {*}[pid $channel]}
}

# Gather a run's output and close it when ngspice exits
proc crossings::collect {name channel} {
    variable jobs
    variable running
    variable outputs
    variable study
    append outputs($name) [read $channel]
    if {![eof $channel]} {
        return
    }
    fileevent $channel readable {}
    after cancel [dict get $jobs $name timer]
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {set status "exit code [lindex $code 2]"}
            CHILDKILLED {set status "killed by [lindex $code 2]"}
            default {set status $message}
        }
    }
    if {[dict exists $jobs $name expired]} {
        set status [dict get $jobs $name expired]
    }
    incr running -1
    set folder [file join [dict get $study folder] $name]
    write_text [file join $folder run.log] $outputs($name)
    write_text [file join $folder status] $status\n
    unset outputs($name)
    finish $name $folder ""
}

# Record a finished job, read from its folder, or its failure
proc crossings::finish {name folder failure} {
    variable jobs
    variable tick
    set job [dict get $jobs $name]
    set seconds ""
    if {[dict exists $job started]} {
        set seconds [expr {([clock milliseconds] - [dict get $job started]) / 1000.0}]
    }
    if {$failure eq "" && [catch {read_run $folder [dict get $job figures]} result]} {
        set failure $result
    }
    if {$failure ne ""} {
        dict set jobs $name state failed
        dict set jobs $name failure $failure
        puts "failed $name: $failure"
    } else {
        dict set jobs $name state done
        dict set jobs $name figures $result
        puts [format "done %s in %.0f s%s" $name $seconds [summary $job $result]]
    }
    flush stdout
    incr tick
    after idle crossings::fill
}

# Give the figures that the progress line of a finished run shows
proc crossings::summary {job figures} {
    switch -- [dict get $job kind] {
        bandpass {
            return [format ", f_lp %.3f Hz, gain %.2f dB" [dict get $figures f_lp_hz] [dict get $figures gain_db]]
        }
        stability {
            if {[dict exists $figures crossover_hz]} {
                return [format ", crossover %.2f Hz, peaking %.2f dB" [dict get $figures crossover_hz] [dict get $figures peaking_db]]
            }
        }
    }
    return ""
}

# Study

# Queue every run of the study
proc crossings::plan {limits} {
    variable crossing_corners
    variable stability_corners
    variable bandpass_figures
    variable stability_figures
    variable study
    set temperatures [dict get $limits temperatures]
    set supplies [dict get $limits supplies]
    set probe_figures {}
    set count [llength [string_cells [dict get $study strings]]]
    for {set index 1} {$index <= $count} {incr index} {
        lappend probe_figures string${index}_ohm
    }
    foreach corner [dict get $limits corners] {
        add probe_[dict get $corner name] [dict merge $corner [dict create kind probe \
            corner [dict get $corner name] resistor kit figures $probe_figures]]
    }
    foreach corner [dict get $limits corners] {
        foreach temperature $temperatures {
            foreach vdd $supplies {
                add [folder_name [dict get $corner name] $temperature $vdd flat] [dict merge $corner [dict create \
                    kind bandpass group locked corner [dict get $corner name] temp $temperature vdd $vdd \
                    resistor flat figures $bandpass_figures]]
            }
        }
    }
    foreach {name process passives} $crossing_corners {
        foreach temperature $temperatures {
            foreach vdd $supplies {
                add [folder_name $name $temperature $vdd flat] [dict create kind bandpass group crossing \
                    corner $name process $process passives $passives temp $temperature vdd $vdd \
                    resistor flat figures $bandpass_figures]
            }
        }
    }
    foreach corner [dict get $limits corners] {
        if {[dict get $corner name] ni $stability_corners} {
            continue
        }
        foreach fast {low high} {
            add stability_[dict get $corner name]_fast_$fast [dict merge $corner [dict create kind stability \
                corner [dict get $corner name] fast $fast resistor flat figures $stability_figures]]
        }
    }
    foreach corner [dict get $limits corners] {
        foreach temperature $temperatures {
            foreach vdd $supplies {
                add [folder_name [dict get $corner name] $temperature $vdd card] [dict merge $corner [dict create \
                    kind bandpass group card corner [dict get $corner name] temp $temperature vdd $vdd \
                    resistor card figures $bandpass_figures needs [list probe_[dict get $corner name]]]]
            }
        }
    }
}

# Text and document helpers

# Name passive levels and resistors as the tables show them
proc crossings::passive_words {level} {
    return [dict get {nom nominal low low high high} $level]
}

proc crossings::resistor_words {resistor} {
    return [dict get {flat flat card "card tc"} $resistor]
}

# Give the row of one bandpass run, in table order
proc crossings::case_row {job low high} {
    set figures [dict get $job figures]
    return [list [dict get $job corner] [dict get $job process] [passive_words [dict get $job passives]] \
        [format %g [dict get $job temp]] [format %g [dict get $job vdd]] [resistor_words [dict get $job resistor]] \
        [format %.2f [dict get $figures gain_db]] [format %.3f [dict get $figures f_lp_hz]] \
        [format %.3f [dict get $figures f_hp_hz]] [format %.2f [dict get $figures noise_uv]] \
        [format %.1f [dict get $figures idd_na]] [format %+.1f [margin [dict get $figures f_lp_hz] $low $high]]]
}

# Give the row of one stability run, in table order
proc crossings::stability_row {job} {
    set figures [dict get $job figures]
    set judged [stability $figures]
    set ringing [dict get $judged ringing]
    return [list [dict get $job corner] [format %g [dict get $job temp]] [format %g [dict get $job vdd]] \
        [dict get $job fast] [format %.1f [expr {1e12 / [dict get $figures dc_ohm]}]] \
        [format %.2f [dict get $figures crossover_hz]] [format %.1f [dict get $judged margin]] \
        [format %.2f [dict get $figures peaking_db]] [format %.1f [dict get $figures undershoot_pct]] \
        [expr {$ringing eq "" ? "no ringing" : [format %.1f $ringing]}] [format %.3f [dict get $judged residual]] \
        [dict get $judged verdict]]
}

# Give a reStructuredText list table

# Give a plain text table for the console
proc crossings::text_table {headers rows} {
    set widths [lmap header $headers {string length $header}]
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set lines {}
    foreach row [linsert $rows 0 $headers] {
        set cells {}
        foreach cell $row width $widths {
            lappend cells [format "%-*s" $width $cell]
        }
        lappend lines [string trimright [join $cells "  "]]
    }
    return [join $lines \n]
}

# Describe a run in words
proc crossings::describe {job} {
    set resistor [expr {[dict get $job resistor] eq "card" ? "the card's coefficient" : "flat strings"}]
    return [format "%s, %g C and %g V, with %s" [dict get $job corner] [dict get $job temp] [dict get $job vdd] $resistor]
}

# Gather the tables from the finished runs, and the least margin when every run finished
proc crossings::results {limits} {
    variable jobs
    set low [dict get $limits low]
    set high [dict get $limits high]
    set done [dict filter $jobs script {name job} {expr {[dict get $job state] eq "done"}}]
    set failures [dict values [dict map {name job} [dict filter $jobs script {name job} {
        expr {[dict get $job state] ne "done"}
    }] {
        list $name [expr {[dict exists $job failure] ? [dict get $job failure] : "not run"}]
    }]]

    # Judge f_lp over every run with the sensor
    set cases [dict create]
    set pairs {}
    set by_resistor [dict create flat {} card {}]
    foreach group {locked crossing card} {
        dict for {name job} $done {
            if {[dict get $job kind] eq "bandpass" && [dict get $job group] eq $group} {
                set frequency [dict get $job figures f_lp_hz]
                dict set cases $name [case_row $job $low $high]
                lappend pairs $name $frequency
                dict lappend by_resistor [dict get $job resistor] $name $frequency
            }
        }
    }
    set judged [dict create cases $cases failures $failures]
    if {[llength $failures] == 0} {
        set decision [decide $pairs $low $high]
        dict set judged decision $decision
        dict set judged worst [dict get $jobs [dict get $decision case]]
        dict set judged groups [dict map {resistor group} $by_resistor {lindex [least $group $low $high] 1}]
    }

    # Gather the stand-in values, which do not depend on the supply
    set stand_ins [dict create]
    dict for {name job} $done {
        if {[dict get $job kind] ne "bandpass" || [dict get $job resistor] ne "card"
                || [dict get $job vdd] != [lindex [dict get $limits supplies] 0]} {
            continue
        }
        foreach {instance kit value} [dict get $job stand_in] {
            set key [list [dict get $job corner] $instance]
            if {![dict exists $stand_ins $key]} {
                dict set stand_ins $key [list {*}$key [format %.4f [expr {$kit / 1e6}]]]
            }
            dict lappend stand_ins $key [format %.4f [expr {$value / 1e6}]]
        }
    }
    dict set judged stand_ins [dict values $stand_ins]

    # Gather the stability rows and the rise of Gm3 in fast mode
    set stabilities {}
    set transconductances [dict create]
    dict for {name job} $done {
        if {[dict get $job kind] eq "stability"} {
            lappend stabilities [stability_row $job]
            dict set transconductances [dict get $job corner] [dict get $job fast] \
                [expr {1.0 / [dict get $job figures dc_ohm]}]
        }
    }
    set rises [dict create]
    dict for {corner pair} $transconductances {
        if {[dict exists $pair low] && [dict exists $pair high]} {
            dict set rises $corner [expr {[dict get $pair high] / [dict get $pair low]}]
        }
    }
    dict set judged stabilities $stabilities
    dict set judged rises $rises
    return $judged
}

# Print the results on the console
proc crossings::report {limits results} {
    variable jobs
    puts ""
    puts [text_table {Corner Process Passives T/C VDD/V Resistor Gain/dB f_lp/Hz f_hp/Hz Noise/uV Idd/nA Margin/%} \
        [dict values [dict get $results cases]]]
    puts ""
    puts [text_table [list Corner String Tnom/MOhm {*}[lmap value [dict get $limits temperatures] {format %gC/MOhm $value}]] \
        [dict get $results stand_ins]]
    puts "crossings: each card tc stand-in is the kit string read by ngspice at its corner's models and the card's tnom,"
    puts "           scaled by 1 + tc1 (T - tnom) + tc2 (T - tnom)^2 with the res_xhigh_po body card's coefficients"
    puts ""
    puts [text_table {Corner T/C VDD/V fast Gm3/pS Crossover/Hz PM/deg Peaking/dB Undershoot/% Ringing-PM/deg Residual/% Verdict} \
        [dict get $results stabilities]]
    dict for {corner rise} [dict get $results rises] {
        puts [format "crossings: fast raises Gm3 by %.2f times at %s" $rise $corner]
    }
    puts ""
    if {![dict exists $results decision]} {
        puts "crossings: [llength [dict get $results failures]] of [dict size $jobs] runs failed, so no least margin is given"
        foreach failure [dict get $results failures] {
            puts "  [join $failure {: }]"
        }
        return
    }
    set decision [dict get $results decision]
    puts [format "crossings: least f_lp margin %.2f %% at %s, f_lp %.3f Hz against %g to %g Hz" \
        [dict get $decision margin] [describe [dict get $results worst]] \
        [dict get $results worst figures f_lp_hz] [dict get $limits low] [dict get $limits high]]
    puts [format "crossings: flat strings alone %.2f %%, card tc alone %.2f %%" \
        [dict get $results groups flat] [dict get $results groups card]]
    puts "crossings: the resistor bias stays, and its margin is judged as yield over mismatch by make mc-corners"
}

# Give the paragraph on the bias, or on the runs that prevent the least margin
proc crossings::choice_text {results} {
    if {![dict exists $results decision]} {
        set failures [dict get $results failures]
        return "[llength $failures] of the runs failed, so the study gives no least margin.\
            Each failed run is listed below with its reason, and its folder under ``build/crossings/`` holds\
            its deck and log.\n\n[rst_table {Run Reason} $failures]"
    }
    set decision [dict get $results decision]
    return [format "Over these %d runs the least f_lp margin is %.2f %%, at %s, where f_lp is %.3f Hz.\
        The runs with flat strings alone leave %.2f %%, and the runs with the card's coefficient alone leave\
        %.2f %%.\n\nThe resistor bias stays. Gm2 is linearized for the offset of the DC loop, so its\
        transconductance follows its own string more than its tail, and f_lp follows that string's card\
        coefficient, which no CTAT weight of the bias cancels. The stage is therefore centred on the flat\
        strings that the locked corners see, and the card's coefficient spreads f_lp past the window. A\
        switched-capacitor bias would take the resistor out of the corner frequencies, but an operating\
        point, an AC run and ``.noise`` cannot represent a switched capacitor, so every small-signal row\
        and every Monte Carlo sample would be judged on a held stand-in. The stage's margin is judged\
        instead as yield, the share of mismatch samples inside the gain, f_lp and f_hp windows at every\
        locked point, which ``make mc-corners`` counts against the mc_yield row's share." [dict size [dict get $results cases]] \
        [dict get $decision margin] [describe [dict get $results worst]] [dict get $results worst figures f_lp_hz] \
        [dict get $results groups flat] [dict get $results groups card]]
}

# Fill the plain paragraphs of a page to a line width
# Headings, lists, tables and comments keep their lines.
proc crossings::reflow {text width} {
    set blocks {}
    foreach block [split [string map [list \n\n \x01] $text] \x01] {
        set lines [split $block \n]
        if {[regexp {^(\.\.|\*|\s)} $block] || [lsearch -regexp $lines {^[=-]+$}] >= 0} {
            lappend blocks $block
            continue
        }
        set filled {}
        set line ""
        foreach word [regexp -all -inline {\S+} $block] {
            if {$line ne "" && [string length "$line $word"] > $width} {
                lappend filled $line
                set line $word
            } else {
                set line [string trimleft "$line $word"]
            }
        }
        lappend filled $line
        lappend blocks [join $filled \n]
    }
    return [join $blocks \n\n]
}

# Write the user guide page
proc crossings::write_page {path limits results minutes} {
    variable probe_volts
    set case_headers {Corner Process Passives "Temperature (C)" "Supply (V)" Resistor "Gain (dB)" \
        "f_lp (Hz)" "f_hp (Hz)" "Noise (uV)" "Idd (nA)" "f_lp margin (%)"}
    set stand_in_headers [list Corner String "Kit at tnom (MOhm)" \
        {*}[lmap value [dict get $limits temperatures] {format "At %g C (MOhm)" $value}]]
    set stability_headers {Corner "Temperature (C)" "Supply (V)" fast "Gm3 (pS)" "Crossover (Hz)" \
        "Phase margin (deg)" "Peaking (dB)" "Undershoot (%)" "Margin from ringing (deg)" "Residual (%)" Verdict}
    set rises ""
    if {[dict size [dict get $results rises]] > 0} {
        set rises "Asserting ``fast`` raises Gm3, read as the inverse of the DC transfer from the test current to ``out``, by\
            [join [lmap {corner rise} [dict get $results rises] {format "%.2f times at %s" $rise $corner}] " and by "]."
    }
    set text [string map [list \
        @LOW@ [format %g [dict get $limits low]] @HIGH@ [format %g [dict get $limits high]] \
        @TEMPERATURES@ [join [lmap value [dict get $limits temperatures] {format %g $value}] " and "] \
        @SUPPLIES@ [join [lmap value [dict get $limits supplies] {format %g $value}] " and "] \
        @VOLTS@ [format %g $probe_volts] @MINUTES@ [format %.0f $minutes] \
        @CASES@ [rst_table $case_headers [dict values [dict get $results cases]]] \
        @STANDINS@ [rst_table $stand_in_headers [dict get $results stand_ins]] \
        @STABILITY@ [rst_table $stability_headers [dict get $results stabilities]] \
        @CHOICE@ [choice_text $results] \
        @RISES@ $rises \
    ] {.. Generated by benches/preamp/crossings.tcl from the stage's schematic and the locked limits; do not edit, run make crossings

Crossing and temperature runs
=============================

The corner frequencies of the first stage follow R C, because every transconductor takes its bias
from the PTAT current of a res_xhigh_po string. The locked corners pair each process extreme with the
passives that move the corners the same way, and ngspice holds the string flat over temperature,
although the kit's card declares a tc1 of about -2.5e-3/K. This page gives the runs on the stage's
schematic that the locked corners leave out, the stability of the DC loop with no sensor connected,
and the least f_lp margin that they leave the resistor bias.

Cases
-----

Each run with the sensor is the bandpass testbench, with 550 pF in series with the source, at
@TEMPERATURES@ C and at @SUPPLIES@ V. You get three sets of runs.

* The locked corners tt, ss_hh and ff_ll with flat strings, as signoff runs them.
* The crossings ss_ll and ff_hh, where each process extreme takes the opposite passives, and sf and
  fs with nominal passives, all with flat strings.
* The locked corners again, with every string of the stage replaced by a plain resistor that follows
  the card's tc1 and tc2.

The model cards are the kit's process sections tt, ss, ff, sf and fs. Where a corner asks for low or
high passives, their files replace the nominal ones in the section, in the way that signoff builds
its corners. Every run has one thread, a fixed seed, no mismatch and a gmin of 1e-15.

Running the study
-----------------

You run the study with ``make crossings``, which calls ``tclsh benches/preamp/crossings.tcl``. The
script reads the stage's netlist, the bandpass testbench and the locked limits as they stand when it
starts. It writes one folder per run under ``build/crossings/``, holding the deck, the cells, the log
and the exit status, and runs ``ngspice -b`` at most two at a time. It prints each run as it ends,
then the tables and the least margin, and rewrites this page. The last study took @MINUTES@ minutes of wall
time.

A run fails when ngspice stops early, reports an error, or prints a figure that is not a number. The
study then gives no least margin, lists the failed runs on this page in place of it, and exits with a
non-zero status.

Results
-------

The f_lp margin is the distance of f_lp to the nearer limit of its window of @LOW@ to @HIGH@ Hz, in
percent of that limit. A negative margin lies outside the window.

@CASES@

Bias
----

@CHOICE@

Card coefficient of the strings
-------------------------------

For the card tc runs, a separate ngspice run reads each string of the stage at its corner's models
and at the card's tnom, as @VOLTS@ V over its current with its n end and its body at ground. The
stand-in resistor takes that value times 1 + tc1 (T - tnom) + tc2 (T - tnom)^2, with tc1, tc2 and
tnom read from the res_xhigh_po body card at the corner's passive level. The heads of each segment,
a few hundred ohms, follow the body's coefficients too.

@STANDINS@

Loop stability with no sensor
-----------------------------

With no sensor connected, only C1 and the input of Gm1 hold ``in``, so the DC loop crosses over close
to the low-pass pole. These runs remove the sensor from the testbench, keep ``hold`` low, and inject
a test current into ``in``. Each corner runs at its own temperature and supply, with ``fast`` low and
then high.

The AC response from the test current to ``out``, divided by its value at 1 uHz, is H = T/(1+T)
for a loop gain T, and its value at 1 uHz is close to 1/Gm3. The runs take T back as H/(1-H) and
read the phase margin where T crosses unity. Peaking is the maximum of H. A transient run then kicks
``in`` by about 0.5 mV with a 25 fC pulse. The undershoot of ``out`` gives the damping of a two-pole
loop, and with it the phase margin that such a loop would have. The residual is the largest
deviation of ``out`` over the last 0.2 s of a 1 s run, in percent of its first excursion. A loop
counts as stable when its phase margin is positive and its ringing dies away.

@STABILITY@

@RISES@
}]
    write_text $path "[string trimright [reflow $text 100]]\n"
}

# Run the whole study and write its page
proc crossings::main {} {
    variable root
    variable jobs
    variable queue
    variable running
    variable study
    variable parallel
    set started [clock milliseconds]

    # Read the stage, the testbench and the limits once
    set limits [limits [file join $root signoff preamp.limits.toml]]
    set netlist [read_text [file join $root blocks preamp preamp.spice]]
    set strings [strings $netlist preamp]
    set study [dict create \
        folder [file join $root build crossings] \
        netlist $netlist \
        strings $strings \
        options [spice_options [file join $root signoff preamp.toml]] \
        bandpass [bench_body [read_text [file join $root benches preamp bandpass.sp]]]]
    puts "crossings: strings of the stage: [join [lmap string $strings {dict get $string instance}] {, }]"

    # Prepare the run folder and the ngspice start-up file
    # ngspice reads its start-up file from SPICE_USERINIT_DIR, so every run
    # gets one thread and the kit's compatibility mode whatever the home folder holds.
    set folder [dict get $study folder]
    file delete -force $folder
    file mkdir $folder
    write_text [file join $folder .spiceinit] [join {
        "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10" "set ngbehavior=hsa"
    } \n]\n
    set ::env(SPICE_USERINIT_DIR) $folder
    set ::env(OMP_NUM_THREADS) 1
    if {[auto_execok ngspice] eq ""} {
        error "no ngspice on the PATH"
    }

    # Run every case, two at a time
    plan $limits
    puts "crossings: [dict size $jobs] runs under $folder, $parallel at a time"
    flush stdout
    fill
    while {[llength $queue] > 0 || $running > 0} {
        vwait crossings::tick
    }
    set minutes [expr {([clock milliseconds] - $started) / 60000.0}]

    # Report the results and write the page
    set results [results $limits]
    report $limits $results
    set page [file join $root doc crossings.rst]
    write_page $page $limits $results $minutes
    puts "crossings: wrote $page"
    puts [format "crossings: %d runs in %.1f minutes of wall time" [dict size $jobs] $minutes]
    return [expr {[dict exists $results decision] ? 0 : 1}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {crossings::main} status]} {
        puts "Error: crossings: $status"
        exit 1
    }
    exit $status
}
