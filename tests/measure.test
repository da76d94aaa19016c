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

proc measure_context {cell {derate 1.0} {largest 10e-15}} {
    set path [file join $::measure_cases $cell.spice]
    dict create cell $cell short $cell variant test library test \
        netlist [dict create name $cell ports {A VGND VNB VPB VPWR Y} path $path] \
        corner {name tt_025C_1v80 process tt vdd 1.8 temp 25} \
        facts [measure_facts $derate] models "" inputs A outputs Y \
        largest_load $largest settle_scale 1.0 files [list $path]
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

# A largest load of 1 pF gives a 10 fF load a window of about 0.38 ns, about two time
# constants of a 200 ps RC: the output is off its rail at the window's end and the edge
# runs again over four windows. An 800 ps RC is still off its rail after four.

test measure-1.4 {an output not settled by its window's end is measured over four windows} -body {
    set context [measure_context measure_rc_slow 1.0 1e-12]
    set transition 1e-12
    lassign [etchar::decks::Times $context $transition 10e-15] start middle
    set id [etchar::reduce::delay_id A 0 $transition 10e-15]
    set point [etchar::decks::delay_point $context $id A {A 0} positive_unate $transition 10e-15 Y]
    lassign [measure_run $context [list $point] [dict create $id [etchar::decks::delay_keys]]] status results
    set tables [lindex [etchar::reduce::state_tables $results A {{side {} sense positive_unate}} \
        [list $transition] [list 10e-15] 1.0 1.8] 0]
    set ramp [expr {$transition / 0.6}]
    set delay [expr {[measure_crossing 200e-12 $ramp 0.5] - $ramp / 2}]
    set slew [expr {[measure_crossing 200e-12 $ramp 0.8] - [measure_crossing 200e-12 $ramp 0.2]}]
    list $status [format %.2f [expr {($middle - $start) / 200e-12}]] \
        [expr {1.8 * (1.0 - exp(-($middle - $start) / 200e-12)) < 1.8 * 0.98}] \
        [expr {abs([lindex [dict get $tables cell_rise] 0 0] - $delay) < 0.2e-12}] \
        [expr {abs([lindex [dict get $tables cell_fall] 0 0] - $delay) < 0.2e-12}] \
        [expr {abs([lindex [dict get $tables rise_transition] 0 0] - $slew) < 0.3e-12}] \
        [expr {abs([lindex [dict get $tables fall_transition] 0 0] - $slew) < 0.3e-12}] \
        [expr {[dict get $results $id level_middle] > 1.79}] [expr {[dict get $results $id level_stop] < 0.01}]
} -result {ok 1.91 1 1 1 1 1 1 1}

test measure-1.5 {an output still off its rail after four windows fails the point} -body {
    set context [measure_context measure_rc_slower 1.0 1e-12]
    set transition 1e-12
    set id [etchar::reduce::delay_id A 0 $transition 10e-15]
    set point [etchar::decks::delay_point $context $id A {A 0} positive_unate $transition 10e-15 Y]
    lassign [measure_run $context [list $point] [dict create $id [etchar::decks::delay_keys]]] status results
    set level [dict get $results $id level_middle]
    list $status [expr {abs($level - 1.8 * (1.0 - exp(-1.527e-9 / 800e-12))) < 0.02}] \
        [catch {etchar::reduce::state_tables $results A {{side {} sense positive_unate}} \
            [list $transition] [list 10e-15] 1.0 1.8} message] \
        [string match "*after the rising input*not within 2% of the high rail*" $message]
} -result {ok 1 1 1}

# The same window is 3.82 time constants of a 100 ps RC, which leaves the output 2.2% of
# the supply off its rail, and 4.02 of a 95 ps RC, which leaves it 1.8% off (1.767 V and 0.033 V).

test measure-1.6 {an edge runs again just past the settled share, not just inside it} -body {
    set levels {}
    foreach cell {measure_rc measure_rc_quick} {
        set context [measure_context $cell 1.0 1e-12]
        set id [etchar::reduce::delay_id A 0 1e-12 10e-15]
        set point [etchar::decks::delay_point $context $id A {A 0} positive_unate 1e-12 10e-15 Y]
        lassign [measure_run $context [list $point] [dict create $id [etchar::decks::delay_keys]]] \
            status results
        lappend levels $status [format %.3f [dict get $results $id level_middle]] \
            [format %.3f [dict get $results $id level_stop]]
    }
    return $levels
} -result {ok 1.800 0.000 ok 1.767 0.033}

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
