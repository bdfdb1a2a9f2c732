# First-stage schematic writer

# Load the package and the sized parameters
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require matchstack
source [file join $root blocks preamp params.tcl]
set cells_folder [file join $root build preamp cells]
set output [file join $root blocks preamp preamp.spice]
file delete -force $cells_folder
file mkdir $cells_folder

proc param {name} {
    return [dict get $::preamp::params $name]
}

# Bias units
# Every bias pfet is one long unit, and every pfet ratio is taken in parallel
# counts of it, because the kit's pfet cards break series-parallel
# equivalence. The core's amplifiers let the pfets drive the emitters
# directly, which leaves them about 0.8 V even at ss, 0 C and 1.5 V.
set bias_pfet {-w 2 -l 20}
set tail_pfet {-w 2 -l 20}
set amplifier_pair {-w 10 -l 10}
set bias_nfet {-w 2 -l 10}
set logic {-w 0.42 -l 1}
set compensation_unit {-w 20 -l 20}

# Draw one primitive and keep its subcircuit
set cells {}
proc cell {procedure args} {
    global cells cells_folder
    set name [matchstack::$procedure {*}$args -netlist $cells_folder]
    if {$name ni $cells} {
        lappend cells $name
    }
    return $name
}

# Build the instance lines of the stage
set instances {}
proc place {name nets cell} {
    lappend ::instances "x$name [join $nets { }] $cell"
}

# PTAT core
# An amplifier holds the string's top at the single emitter, so the string
# carries dVBE over its resistance.
set pnp [cell pnp -device pnp_05v5_W3p40L3p40]
set core_pfet [cell array -device pfet_01v8 -parallel [param ptat_units] -series 1 {*}$bias_pfet]
set ptat_string [cell resistor -r [param ptat_resistor_ohm] -w 0.35]
place core_single {emitter1 pgate vdd vdd} $core_pfet
place core_string {string_top pgate vdd vdd} $core_pfet
place ptat_string {string_top emitter8 vss} $ptat_string
place pnp {emitter1 emitter8 vss vss} $pnp

# CTAT generator
# A second amplifier holds the CTAT string's top at the single emitter.
set ctat_source [cell array -device pfet_01v8 -parallel [param ctat_units] -series 1 {*}$bias_pfet]
set ctat_string [cell resistor -r [param ctat_resistor_ohm] -w 0.35]
place ctat_source {ctat_top cgate vdd vdd} $ctat_source
place ctat_string {ctat_top vss vss} $ctat_string

# Core amplifiers
# Each is an nfet pair over a pfet mirror with its tail on the summing diode.
# The output rises with the first input, which raises the pfet gates and
# lowers the current when a string's top climbs above the emitter.
set pair [cell pair -device nfet_01v8 -units 2 {*}$amplifier_pair]
set load [cell mirror -device pfet_01v8 -input {1 1} -output {1 1} {*}$tail_pfet]
set amplifier_tail [cell array -device nfet_01v8 -parallel [param amplifier_sink] -series 1 {*}$bias_nfet]
foreach {name top drive} {ptat string_top pgate ctat ctat_top cgate} {
    place ${name}_pair [list ${name}_mirror $drive $top emitter1 ${name}_tail vss] $pair
    place ${name}_load [list ${name}_mirror $drive vdd vdd] $load
    place ${name}_tail [list ${name}_tail sum vss vss] $amplifier_tail
}

# Core compensation
# Without it the CTAT loop holds a limit cycle near 830 Hz at tt, 27 C, and
# at ff and sf at 0 C. A MIM capacitor from each amplifier's output to its
# string's top splits the poles of the gates and of the top. Its bottom plate
# sits on the string's top, the node of lower impedance.
set compensation [cell capmim -counts 1 {*}$compensation_unit]
place ptat_compensation {pgate string_top} $compensation
place ctat_compensation {cgate ctat_top} $compensation

# Start-up and power-down
# The start node stays high while the single emitter sits at vss, and pulls
# the PTAT gates down until the core carries current.
# The pull-up chain is long enough to keep its current under about 10 nA at
# ff, 70 C and 1.8 V, and its units are 16 um long because the kit's ss card
# of the W 0.42 um L 20 um pfet has a negative pclm.
set pull_up [cell array -device pfet_01v8 -parallel 1 -series 20 -w 0.42 -l 16]
set logic_pfet [cell array -device pfet_01v8 -parallel 1 -series 1 {*}$logic]
set logic_nfet [cell array -device nfet_01v8 -parallel 1 -series 1 {*}$logic]
set kick [cell array -device nfet_01v8 -parallel 1 -series 1 {*}$bias_nfet]
place inverter_p {en_b en vdd vdd} $logic_pfet
place inverter_n {en_b en vss vss} $logic_nfet
place start_enable {start_supply en_b vdd vdd} $logic_pfet
place start_pull {start emitter1 start_supply vdd} $pull_up
place start_sense {start emitter1 vss vss} $kick
place start_kick {pgate start vss vss} $kick
place off_pgate {pgate en vdd vdd} $logic_pfet
place off_cgate {cgate en vdd vdd} $logic_pfet
place off_sum {sum en_b vss vss} $logic_nfet
place off_start {start en_b vss vss} $logic_nfet
place off_cascode {cascode en_b vss vss} $logic_nfet

# Summing diode, one PTAT unit and the CTAT copies
set bias_unit [cell array -device pfet_01v8 -parallel 1 -series 1 {*}$bias_pfet]
set ctat_copies [cell array -device pfet_01v8 -parallel [param ctat_copies] -series 1 {*}$bias_pfet]
set sum_diode [cell array -device nfet_01v8 -parallel [param sum_units] -series 1 {*}$bias_nfet]
place sum_ptat {sum pgate vdd vdd} $bias_unit
place sum_ctat {sum cgate vdd vdd} $ctat_copies
place sum_diode {sum sum vss vss} $sum_diode

# Cascode bias
# One PTAT unit into a long diode sets the cascode gates about 0.15 V above
# sum, which keeps each sink saturated with its drain fixed as vdd moves.
set cascode_diode [cell array -device nfet_01v8 -parallel 1 -series [param cascode_series] -w [param cascode_w] -l [param cascode_l]]
place cascode_feed {cascode pgate vdd vdd} $bias_unit
place cascode_diode {cascode cascode vss vss} $cascode_diode

# Sinks of the summing diode and their cascodes
foreach name {gm1 gm2 gm3 vref} {
    set sink [cell array -device nfet_01v8 -parallel [param ${name}_sink] -series 1 {*}$bias_nfet]
    place ${name}_sink [list ${name}_foot sum vss vss] $sink
    place ${name}_cascode [list ${name}_bias cascode ${name}_foot vss] $sink
}

# Tail of Gm1 from its own diode
# Each tail takes several units of its diode, so the diode's branch costs
# only a fraction of the tail's current.
set tail_unit [cell array -device pfet_01v8 -parallel 1 -series 1 {*}$tail_pfet]
set tail [cell array -device pfet_01v8 -parallel [param tail_copies] -series 1 {*}$tail_pfet]
place gm1_tail_diode {gm1_bias gm1_bias vdd vdd} $tail_unit
place gm1_tail {gm1_tail gm1_bias vdd vdd} $tail

# Reference voltage
set vref_feed [cell mirror -device pfet_01v8 -input {2 1} -output {2 1} -w [expr {[param vref_w] / 2}] -l [param vref_l]]
set vref_diode [cell array -device nfet_01v8 -parallel 2 -series 1 -w [expr {[param vref_w] / 2}] -l [param vref_l]]
place vref_feed {vref_bias vref vdd vdd} $vref_feed
place vref_diode {vref vref vss vss} $vref_diode

# Reference filter
# Gm1's inverting input takes vref through a long pfet chain onto a MIM
# capacitor, which puts the pole far below the band. The chain's gate sits
# on vss, so vref itself sets how far into weak inversion it runs, and a
# hotter or faster corner, where vref falls, gains less conductance. The
# chain and the bypass sit in a well tied to vref, so no junction on vref_f
# is biased. The bypass is a low-threshold pfet because vref gives a
# standard pfet too little gate drive; it shorts the chain while hold is
# high, so that vref_f charges within the hold part of the count.
set filter_chain [cell array -device pfet_01v8 -parallel 1 -series [param filter_series] -w [param filter_w] -l [param filter_l]]
set bypass [cell array -device pfet_01v8_lvt -parallel 1 -series 1 -w [param bypass_w] -l [param bypass_l]]
set filter_capacitor [cell capmim -counts [param filter_units] -w [param mim_unit_w] -l [param mim_unit_l]]
place vref_filter {vref_f vss vref vref} $filter_chain
place vref_bypass {vref_f hold_b vref vref} $bypass
place vref_capacitor {vref_f vss} $filter_capacitor

# Gm1, a symmetric OTA with in on the second side
# The pair's well sits on its tail, because a well on vdd would couple the
# supply into vref_f through the gates and move the source with the body.
set gm1_pair [cell pair -device pfet_01v8 -units [param gm1_pair_units] -w [param gm1_pair_w] -l [param gm1_pair_l]]
set gm1_nfet [cell mirror -device nfet_01v8 -input [list 1 [param gm1_nfet_series]] -output [list 1 [param gm1_nfet_series]] \
    -w [param gm1_mirror_w] -l [param gm1_mirror_l]]
set gm1_pfet [cell mirror -device pfet_01v8 -input [list 1 [param gm1_pfet_series]] -output [list 1 [param gm1_pfet_series]] \
    -w [param gm1_mirror_w] -l [param gm1_mirror_l]]
place gm1_pair {gm1_drain_a gm1_drain_b vref_f in gm1_tail gm1_tail} $gm1_pair
place gm1_mirror_a {gm1_drain_a gm1_load vss vss} $gm1_nfet
place gm1_mirror_b {gm1_drain_b out vss vss} $gm1_nfet
place gm1_load {gm1_load out vdd vdd} $gm1_pfet

# Gm2 and Gm3, degenerated pairs over series-parallel dividers
# The first side takes out and reaches the output through the pfet mirror.
foreach {name target} {gm2 out gm3 in} {
    set pair [cell array -device pfet_01v8 -parallel [param ${name}_pair_units] -series 1 \
        -w [param ${name}_pair_w] -l [param ${name}_pair_l]]
    set string [cell resistor -r [param ${name}_degeneration_ohm] -w 0.35]
    set load_chain [list 1 [param ${name}_load_series]]
    set load [cell mirror -device pfet_01v8 -input $load_chain -output $load_chain -w [param ${name}_load_w] -l [param ${name}_load_l]]
    set parallel [param ${name}_parallel]
    set series [param ${name}_series]

    # Tails from their own diode
    place ${name}_tail_diode [list ${name}_bias ${name}_bias vdd vdd] $tail_unit
    place ${name}_tail_a [list ${name}_source_a ${name}_bias vdd vdd] $tail
    place ${name}_tail_b [list ${name}_source_b ${name}_bias vdd vdd] $tail

    # Pair and degeneration string
    # Each side has its own well on its source, so that neither vdd nor the
    # body effect moves the pair's transconductance.
    place ${name}_pair_a [list ${name}_drain_a out ${name}_source_a ${name}_source_a] $pair
    place ${name}_pair_b [list ${name}_drain_b vref ${name}_source_b ${name}_source_b] $pair
    place ${name}_string [list ${name}_source_a ${name}_source_b vss] $string
    place ${name}_load [list ${name}_top_a $target vdd vdd] $load

    # Gm2's dividers, diode and chain of one unit
    # A cascode holds the first chain's drain off the pfet diode, which
    # hangs from vdd, so that the division and f_lp stay put as vdd moves.
    if {$name eq "gm2"} {
        set divider [cell mirror -device nfet_01v8 -input [list $parallel 1] -output [list 1 $series] \
            -w [param gm2_divider_w] -l [param gm2_divider_l]]
        set cascode [cell array -device nfet_01v8 -parallel 1 -series 1 -w [param gm2_cascode_w] -l [param gm2_cascode_l]]
        place gm2_divider_a {gm2_drain_a gm2_chain_a vss vss} $divider
        place gm2_cascode_a {gm2_top_a cascode gm2_chain_a vss} $cascode
        place gm2_divider_b {gm2_drain_b out vss vss} $divider
        continue
    }

    # Gm3's dividers
    # The fast switch takes all but a K-th of each diode's units out, so
    # that the chains, and the leaks and mismatch on them, stay the same in
    # both modes. Its gate is fast inverted, high in the normal mode.
    set ratio [param gm3_fast_ratio]
    set diode_size [list -w [param gm3_diode_w] -l [param gm3_diode_l]]
    set kept [cell array -device nfet_01v8 -parallel [expr {$parallel / $ratio}] -series 1 {*}$diode_size]
    set switched [cell array -device nfet_01v8 -parallel [expr {$parallel - $parallel / $ratio}] -series 1 {*}$diode_size]
    set chain [cell array -device nfet_01v8 -parallel 1 -series $series -w [param gm3_divider_w] -l [param gm3_divider_l]]
    set switch [cell array -device nfet_01v8 -parallel 1 -series 1 -w [param switch_w] -l [param fast_switch_l]]
    foreach {side chain_top} [list a gm3_top_a b in] {
        place gm3_kept_$side [list gm3_drain_$side gm3_drain_$side vss vss] $kept
        place gm3_switched_$side [list gm3_part_$side gm3_drain_$side vss vss] $switched
        place gm3_fast_$side [list gm3_part_$side fast_b gm3_drain_$side vss] $switch
        place gm3_chain_$side [list $chain_top gm3_drain_$side vss vss] $chain
    }
}

# Fast and hold inverters
place fast_inverter_p {fast_b fast vdd vdd} $logic_pfet
place fast_inverter_n {fast_b fast vss vss} $logic_nfet
place hold_inverter_p {hold_b hold vdd vdd} $logic_pfet
place hold_inverter_n {hold_b hold vss vss} $logic_nfet

# Hold switch and its twin on the other chain's top
set hold [cell array -device nfet_01v8 -parallel 1 -series 1 -w [param switch_w] -l [param hold_switch_l]]
place hold {in hold vref vss} $hold
place hold_twin {gm3_top_a vss vref vss} $hold

# C1 and C2 in one common-centroid array
set capacitors [cell capmim -counts [list [param c1_units] [param c2_units]] -w [param mim_unit_w] -l [param mim_unit_l]]
place capacitors {in out vss} $capacitors

# Write the stage with every subcircuit it uses
set lines [list \
    "* First stage of the 0.5 to 7 Hz bandpass preamplifier" \
    "* Generated by blocks/preamp/schematic.tcl from blocks/preamp/params.tcl; do not edit, run make schematic" \
    ""]
foreach name $cells {
    set channel [open [file join $cells_folder $name.spice]]
    lappend lines [string trimright [read $channel]] ""
    close $channel
}
lappend lines "* Stage, ports vdd vss in out en hold fast" ".subckt preamp vdd vss in out en hold fast" {*}$instances ".ends preamp"
set channel [open $output.partial w]
puts $channel [join $lines \n]
close $channel
file rename -force $output.partial $output
puts "schematic: wrote $output with [llength $cells] cells and [llength $instances] instances"
quit -noprompt
