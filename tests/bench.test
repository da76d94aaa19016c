package require tcltest 2.5
namespace import ::tcltest::*

set bench_root [file dirname [file dirname [file normalize [info script]]]]
lappend ::auto_path [file join $bench_root lib etchar]
package require etchar::bench

# SETUP

# The system's temporary folder is where file tempfile puts its files.
if {[info exists ::env(TMPDIR)]} {
    set bench_scratch [file join $::env(TMPDIR) etchar-bench-[pid]]
} else {
    close [file tempfile bench_probe]
    file delete $bench_probe
    set bench_scratch [file join [file dirname $bench_probe] etchar-bench-[pid]]
}
file mkdir $bench_scratch
set bench_saved [dict create]
foreach name {ETCHAR_CACHE ETCHAR_JOBS} {
    if {[info exists ::env($name)]} {
        dict set bench_saved $name $::env($name)
    }
}

proc bench_figures {sessions transients load_cpu cpu} {
    dict create sessions $sessions transients $transients load_cpu $load_cpu cpu $cpu resident 0
}

# The two ratios, in the order the table prints them.
proc bench_ratios {text} {
    regexp -line {every CPU second counted: (\S+)$} $text -> all
    regexp -line {model load left out .*: (\S+)$} $text -> loaded
    list $all $loaded
}

# TABLE

test bench-1.1 {a way with fewer transients than points fails and names the way} -body {
    set result {}
    foreach {single pool} [list [bench_figures 12 11 118 120] [bench_figures 1 12 10 14] \
            [bench_figures 12 12 118 120] [bench_figures 1 0 10 14]] {
        catch {etchar::bench::table $single $pool 12} message
        lappend result $message
    }
    set result
} -result {{bench way 1 (one ngspice a point): ngspice ran 11 transient(s) for 12 points} {bench way 2 (the pool): ngspice ran 0 transient(s) for 12 points}}

test bench-1.2 {a missing figure, one that is not a number, zero CPU and an unread session fail} -body {
    set single [bench_figures 12 12 118 120]
    set pool [bench_figures 1 12 10 14]
    set result {}
    foreach broken [list [dict remove $pool cpu] [dict replace $pool load_cpu n/a] \
            [dict replace $pool sessions 1.5] [dict replace $pool cpu 0.0] \
            [dict replace $pool load_cpu 0.0] {not a dict} [dict replace $pool unmeasured 1]] {
        lappend result [catch {etchar::bench::table $single $broken 12} message] $message
    }
    set result
} -result {1 {bench way 2 (the pool): no cpu figure} 1 {bench way 2 (the pool): the load_cpu figure is 'n/a', not a number} 1 {bench way 2 (the pool): the sessions figure is '1.5', not a whole number} 1 {bench way 2 (the pool): the cpu figure is zero, so the CPU time of ngspice could not be read from /proc} 1 {bench way 2 (the pool): the load_cpu figure is zero, so the CPU time of ngspice could not be read from /proc} 1 {bench way 2 (the pool): no sessions figure} 1 {bench way 2 (the pool): the CPU time of 1 ngspice session(s) could not be read from /proc}}

# Way 1: 120 s over 12 points is 10 s a point. The pool: 14 s over 12 points is 14/12 s
# a point, and 14 - 10 = 4 s past its model load is 4/12 s a point.
test bench-1.3 {the two ratios are way 1's CPU a point over the pool's with and without its model load} -body {
    set text [etchar::bench::table [bench_figures 12 12 118 120] [bench_figures 1 12 10 14] 12]
    list [bench_ratios $text] [format %.2f [expr {10.0 / (14.0 / 12)}]] [format %.2f [expr {10.0 / (4.0 / 12)}]] \
        [llength [split $text \n]]
} -result {{8.57 30.00} 8.57 30.00 5}

# A costs 120/12 = 10 s a point, 60/12 = 5 s past its load; B costs 24/12 = 2 s and
# 12/12 = 1 s. A over B gives 5 and 10, B over A 0.2 and 0.4.
test bench-1.4 {swapping which way is cheaper takes both ratios from above 1 to below} -body {
    set costly [bench_figures 12 12 60 120]
    set cheap [bench_figures 12 12 12 24]
    list [bench_ratios [etchar::bench::table $costly $cheap 12]] \
        [bench_ratios [etchar::bench::table $cheap $costly 12]]
} -result {{5.00 10.00} {0.20 0.40}}

# TWO WAYS WITHOUT DEVICE MODELS
# A 10 kohm resistor from A to Y loads in a moment, so both ways run in a few seconds.

proc bench_context {} {
    set path [file join $::bench_root tests cases measure_rc.spice]
    set facts [dict create \
        input_threshold_pct_rise 50.0 input_threshold_pct_fall 50.0 \
        output_threshold_pct_rise 50.0 output_threshold_pct_fall 50.0 \
        slew_lower_threshold_pct_rise 20.0 slew_lower_threshold_pct_fall 20.0 \
        slew_upper_threshold_pct_rise 80.0 slew_upper_threshold_pct_fall 80.0 \
        slew_derate_from_library 1.0 driver_model "" driver_waveform {} \
        time_scale 1e-9 capacitance_scale 1e-12 power_scale 1e-9]
    dict create cell measure_rc short measure_rc variant test library test \
        netlist [dict create name measure_rc ports {A VGND VNB VPB VPWR Y} path $path] \
        corner {name tt_025C_1v80 process tt vdd 1.8 temp 25} \
        facts $facts models "" inputs A outputs Y \
        largest_load 10e-15 settle_scale 1.0 files [list $path]
}

proc bench_points {context} {
    lmap transition {10e-12 20e-12} {
        set id [etchar::reduce::delay_id A 0 $transition 5e-15]
        list $id [etchar::decks::delay_point $context $id A {A 0} positive_unate \
            $transition 5e-15 Y] [etchar::decks::delay_keys]
    }
}

proc bench_done {number count id} {
    lappend ::bench_progress [list $number $count $id]
}

test bench-2.1 {two runs of both ways each simulate every point, way 1 in a session a point} -body {
    set ::env(ETCHAR_JOBS) 1
    set ::env(ETCHAR_CACHE) [file join $::bench_scratch cache]
    set context [bench_context]
    set points [bench_points $context]
    set result {}
    foreach run {first second} {
        set ::bench_progress {}
        set figures [etchar::bench::measure $context $points [file join $::bench_scratch run] bench_done]
        foreach way {single pool} {
            lappend result [dict get $figures $way transients] [dict get $figures $way sessions]
        }
        lappend result [expr {$::bench_progress eq [list [list 1 2 [lindex $points 0 0]] \
            [list 2 2 [lindex $points 1 0]]]}]
    }
    lappend result [glob -nocomplain -types d -directory $::env(ETCHAR_CACHE) ??] \
        [array size ::etchar::pool::sessions]
} -result {2 2 2 1 1 2 2 2 1 1 {} 0}

# CLEANUP

file delete -force $bench_scratch
foreach name {ETCHAR_CACHE ETCHAR_JOBS} {
    if {[dict exists $bench_saved $name]} {
        set ::env($name) [dict get $bench_saved $name]
    } else {
        unset -nocomplain ::env($name)
    }
}

if {[info script] eq $::argv0} {
    cleanupTests
}
