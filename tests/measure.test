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

# MAXIMUM STEP
# A fast point (the grid's first input edge and load), a slow point (its last edge and
# load) and a fast edge into the largest load, where a step that followed the load alone
# missed by up to 0.38 ps, of every cell of the CI sample, on the first side state of
# the cell's first input and on every state of a three-state enable, at the stated
# step and at a 0.1 ps step. Delays and transitions must agree within 0.1 ps.

proc measure_step_points {context} {
    set definition [dict get $context definition]
    set inputs [dict get $context inputs]
    set output [lindex [dict get $context outputs] 0]
    set truth [etchar::stage::circuit $context [etchar::stage::phase_one $context]]
    set outcome [etchar::pool::run [list $truth] [file join $::measure_scratch run]]
    lassign [dict get $outcome [dict get $truth name]] status results
    if {$status ne "ok"} {
        error "truth table of [dict get $context cell]: $results"
    }
    lassign [etchar::stage::logic $context $results] rows logic
    dict set context own_capacitance [etchar::stage::own_capacitance $context $results]
    set pin [lindex $inputs 0]
    set entry [lindex [dict get $logic $output arcs $pin] 0]
    set vector [dict merge [dict get $entry side] [dict create $pin 0]]
    set transitions [etchar::stage::seconds $context]
    set loads [etchar::stage::farads $context]
    set points {}
    foreach {transition load} [list [lindex $transitions 0] [lindex $loads 0] \
            [lindex $transitions end] [lindex $loads end] \
            [lindex $transitions 0] [lindex $loads end]] {
        set id [etchar::reduce::delay_id $pin 0 $transition $load]
        set text [etchar::decks::delay_point $context $id $pin $vector [dict get $entry sense] \
            $transition $load $output]
        set reference [etchar::decks::delay_point $context $id.reference $pin $vector \
            [dict get $entry sense] $transition $load $output]
        set reference [regsub -line {^(tran \S+ \S+ 0) \S+$} $reference {\1 0.1e-12}]
        lappend points [list $id $text [etchar::decks::delay_keys]] \
            [list $id.reference $reference [etchar::decks::delay_keys]]
    }

    # every enable state of a three-state output, at the same three places
    dict for {enable states} [dict get $logic $output enables] {
        set state 0
        foreach entry $states {
            set enabling [dict get $entry enabling]
            set vector [dict merge [dict get $entry side] [dict create $enable [expr {!$enabling}]]]
            foreach {transition load} [list [lindex $transitions 0] [lindex $loads 0] \
                    [lindex $transitions end] [lindex $loads end] \
                    [lindex $transitions 0] [lindex $loads end]] {
                set id [etchar::reduce::enable_id $enable $state $transition $load]
                foreach name [list $id $id.reference] {
                    set text [etchar::decks::three_state_point $context $name $enable $vector \
                        [dict get $entry driven] $enabling $transition $load $output]
                    if {$name ne $id} {
                        set text [regsub -line {^(tran \S+ \S+ 0) \S+$} $text {\1 0.1e-12}]
                    }
                    lappend points [list $name $text [etchar::decks::three_state_keys]]
                }
            }
            incr state
        }
    }
    return $points
}

test measure-5.1 {the stated maximum step holds fast and slow points of every cell within 0.1 ps of a 0.1 ps step} -body {
    set definitions [etchar::cells::load [file join $::measure_root cells cells.tcl]]
    set build [file join $::measure_scratch build]
    set circuits {}
    foreach variant {hd_plain hdll_plain} {
        foreach cell {inv_8 xor2_1 a21oi_2 mux2_1 ebufn_2} {
            set context [etchar::stage::context $variant tt_025C_1v80 $cell \
                [etchar::cells::get $definitions $cell] $build]
            # enable points, whose long windows dominate, run in a session of their own
            set delay {}
            set enable {}
            foreach point [measure_step_points $context] {
                if {[string match e.* [lindex $point 0]]} {
                    lappend enable $point
                } else {
                    lappend delay $point
                }
            }
            set circuit [etchar::stage::circuit $context $delay]
            lappend circuits $circuit
            if {[llength $enable]} {
                dict set circuit name [dict get $circuit name]_enable
                dict set circuit points $enable
                lappend circuits $circuit
            }
        }
    }
    set outcome [etchar::pool::run $circuits [file join $::measure_scratch run]]
    etchar::pool::finish
    set misses {}
    set compared 0
    dict for {name result} $outcome {
        lassign $result status values
        if {$status ne "ok"} {
            lappend misses "$name: $values"
            continue
        }
        dict for {id measured} $values {
            if {[string match *.reference $id]} {
                continue
            }
            set keys {delay_first slew_first delay_second slew_second}
            if {[string match e.* $id]} {
                set keys {enable_delay enable_slew disable_delay}
            }
            # ngspice prints six digits, so two values of 10 ns and more that differ by
            # one printed unit differ by 0.1 ps plus a rounding error of the doubles
            foreach key $keys {
                set error [expr {abs([dict get $measured $key] - [dict get $values $id.reference $key])}]
                incr compared
                if {round($error * 1e18) > 100000} {
                    lappend misses [format "%s %s %s %.3f ps" $name $id $key [expr {$error * 1e12}]]
                }
            }
        }
    }
    list $compared $misses
} -cleanup {
    etchar::pool::finish
} -result {156 {}}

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
