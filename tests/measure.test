package require tcltest 2.5
namespace import ::tcltest::*

set measure_root [file dirname [file dirname [file normalize [info script]]]]
lappend ::auto_path [file join $measure_root lib etchar]
package require etchar::stage

# SETUP
# Decks run in a scratch folder with a cache of their own, so that every test simulates.

set measure_cases [file join $measure_root tests cases]
set measure_scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] etchar-measure-[pid]]
file mkdir $measure_scratch
set measure_saved_cache [expr {[info exists ::env(ETCHAR_CACHE)] ? $::env(ETCHAR_CACHE) : ""}]
set ::env(ETCHAR_CACHE) [file join $measure_scratch cache]

proc measure_facts {derate} {
    dict create \
        input_threshold_pct_rise 50.0 input_threshold_pct_fall 50.0 \
        output_threshold_pct_rise 50.0 output_threshold_pct_fall 50.0 \
        slew_lower_threshold_pct_rise 20.0 slew_lower_threshold_pct_fall 20.0 \
        slew_upper_threshold_pct_rise 80.0 slew_upper_threshold_pct_fall 80.0 \
        slew_derate_from_library $derate driver_model "" driver_waveform {} \
        time_unit 1ns capacitive_load_unit {1.0 pf} leakage_power_unit 1nW \
        time_scale 1e-9 capacitance_scale 1e-12 power_scale 1e-9
}

proc measure_context {cell {derate 1.0}} {
    set path [file join $::measure_cases $cell.spice]
    dict create cell $cell short $cell variant test library test \
        netlist [dict create name $cell ports {A VGND VNB VPB VPWR Y} path $path] \
        corner {name tt_025C_1v80 process tt vdd 1.8 temp 25} \
        facts [measure_facts $derate] models "" inputs A outputs Y \
        largest_load 10e-15 settle_scale 1.0 files [list $path]
}

# points: deck texts, in the order of expect (point -> keys).
proc measure_run {context points expect} {
    set triples {}
    foreach text $points {id keys} $expect {
        lappend triples [list $id $text $keys]
    }
    set circuit [etchar::stage::circuit $context $triples]
    set outcome [etchar::pool::run [list $circuit] [file join $::measure_scratch run]]
    etchar::pool::finish
    dict get $outcome [dict get $circuit name]
}

# Step response of R into C through a ramp of full length ramp (seconds): the time
# after the ramp starts at which the output reaches share of the swing, valid once
# the ramp has ended.
proc measure_crossing {rc ramp share} {
    expr {$rc * log(($rc / $ramp) * (exp($ramp / $rc) - 1.0) / (1.0 - $share))}
}

# DELAY AND TRANSITION ON AN RC STEP
# 50% at RC ln 2 and 20 to 80% in RC ln 4, here from the exact ramp response.

test measure-1.1 {RC delay and transition match the hand calculation, both edges} -body {
    set context [measure_context measure_rc]
    set transition 1e-12
    set id [etchar::reduce::delay_id A 0 $transition 10e-15]
    set point [etchar::decks::delay_point $context $id A {A 0} positive_unate $transition 10e-15 Y]
    lassign [measure_run $context [list $point] [dict create $id [etchar::decks::delay_keys]]] status results
    set tables [lindex [etchar::reduce::state_tables $results A {{side {} sense positive_unate}} \
        [list $transition] [list 10e-15] 1.0 1.8] 0]
    set ramp [expr {$transition / 0.6}]
    set delay [expr {[measure_crossing 100e-12 $ramp 0.5] - $ramp / 2}]
    set slew [expr {[measure_crossing 100e-12 $ramp 0.8] - [measure_crossing 100e-12 $ramp 0.2]}]
    list $status \
        [expr {abs([lindex [dict get $tables cell_rise] 0 0] - $delay) < 0.2e-12}] \
        [expr {abs([lindex [dict get $tables cell_fall] 0 0] - $delay) < 0.2e-12}] \
        [expr {abs([lindex [dict get $tables rise_transition] 0 0] - $slew) < 0.2e-12}] \
        [expr {abs([lindex [dict get $tables fall_transition] 0 0] - $slew) < 0.2e-12}] \
        [format %.1f [expr {$slew / (100e-12 * log(4))}]]
} -result {ok 1 1 1 1 1.0}

test measure-1.2 {an inverting RC puts the rising input's delay in cell_fall} -body {
    set context [measure_context measure_rc_inverting]
    set transition 1e-12
    set id [etchar::reduce::delay_id A 0 $transition 10e-15]
    set point [etchar::decks::delay_point $context $id A {A 0} negative_unate $transition 10e-15 Y]
    lassign [measure_run $context [list $point] [dict create $id [etchar::decks::delay_keys]]] status results
    set tables [lindex [etchar::reduce::state_tables $results A {{side {} sense negative_unate}} \
        [list $transition] [list 10e-15] 1.0 1.8] 0]
    set ramp [expr {$transition / 0.6}]
    set delay [expr {[measure_crossing 100e-12 $ramp 0.5] - $ramp / 2}]
    list $status [expr {abs([lindex [dict get $tables cell_fall] 0 0] - $delay) < 0.2e-12}] \
        [expr {abs([lindex [dict get $tables cell_rise] 0 0] - $delay) < 0.2e-12}] \
        [expr {[dict get $results $id level_start] > 1.7}] [expr {[dict get $results $id level_middle] < 0.1}]
} -result {ok 1 1 1 1}

test measure-1.3 {with derate 0.75 the ramp is stretched and the transition divided} -body {
    set context [measure_context measure_rc 0.75]
    set transition 10e-12
    set id [etchar::reduce::delay_id A 0 $transition 10e-15]
    set point [etchar::decks::delay_point $context $id A {A 0} positive_unate $transition 10e-15 Y]
    lassign [measure_run $context [list $point] [dict create $id [etchar::decks::delay_keys]]] status results
    set tables [lindex [etchar::reduce::state_tables $results A {{side {} sense positive_unate}} \
        [list $transition] [list 10e-15] 0.75 1.8] 0]
    set ramp [expr {$transition * 0.75 / 0.6}]
    set delay [expr {[measure_crossing 100e-12 $ramp 0.5] - $ramp / 2}]
    set slew [expr {([measure_crossing 100e-12 $ramp 0.8] - [measure_crossing 100e-12 $ramp 0.2]) / 0.75}]
    list $status [expr {abs([lindex [dict get $tables cell_rise] 0 0] - $delay) < 0.2e-12}] \
        [expr {abs([lindex [dict get $tables rise_transition] 0 0] - $slew) < 0.3e-12}]
} -result {ok 1 1}

# PIN CAPACITANCE AND LEAKAGE

test measure-2.1 {charge over swing of a 5 fF capacitor, both edges} -body {
    set context [measure_context measure_capacitor]
    set point [etchar::decks::capacitance_point $context c.A.0 A {A 0} 50e-12 10e-15 Y]
    lassign [measure_run $context [list $point] \
        [dict create c.A.0 [etchar::decks::capacitance_keys]]] status results
    set capacitance [etchar::reduce::capacitance $results c.A.0 1.8]
    list $status [format %.3f [expr {[dict get $capacitance rise] * 1e15}]] \
        [format %.3f [expr {[dict get $capacitance fall] * 1e15}]]
} -result {ok 5.000 5.000}

test measure-3.1 {leakage of 1 Mohm on VPWR and 2 Mohm on VPB at 1.8 V is 4.86 uW} -body {
    set context [measure_context measure_resistor]
    set point [etchar::decks::truth_point $context t.0 {A 0}]
    lassign [measure_run $context [list $point] \
        [dict create t.0 [etchar::decks::truth_keys Y]]] status results
    list $status [format %.4f [expr {[lindex [etchar::reduce::leakage $results t.0] 0] * 1e6}]] \
        [etchar::function::level [dict get $results t.0 level_Y] 1.8]
} -result {ok 4.8600 0}

# FAILED RUNS

test measure-4.1 {an ngspice run that cannot solve fails, names deck, point and log, and is not cached} -body {
    set context [measure_context measure_broken]
    set point [etchar::decks::truth_point $context t.0 {A 0}]
    set circuit [etchar::stage::circuit $context [list [list t.0 $point [etchar::decks::truth_keys Y]]]]
    set outcome [etchar::pool::run [list $circuit] [file join $::measure_scratch run]]
    etchar::pool::finish
    lassign [dict get $outcome [dict get $circuit name]] status message
    set key [lindex [etchar::pool::point_keys $circuit] 0]
    list $status [regexp {\(deck \S+\.sp, log \S+\.log\)} $message] [regexp {t\.0|ngspice} $message] \
        [file exists [etchar::cache::path $key]]
} -result {failed 1 1 0}

test measure-4.2 {a delay that is never reached is a missing measurement, not a default} -body {
    set context [measure_context measure_capacitor]
    set id [etchar::reduce::delay_id A 0 50e-12 10e-15]
    set point [etchar::decks::delay_point $context $id A {A 0} positive_unate 50e-12 10e-15 Y]
    lassign [measure_run $context [list $point] [dict create $id [etchar::decks::delay_keys]]] status message
    list $status [string match "*point $id: no value for delay_first*" $message]
} -result {failed 1}

# CLEANUP

file delete -force $measure_scratch
if {$measure_saved_cache eq ""} {
    unset ::env(ETCHAR_CACHE)
} else {
    set ::env(ETCHAR_CACHE) $measure_saved_cache
}

if {[info script] eq $::argv0} {
    cleanupTests
}
