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

proc bench_figures {sessions transients load_cpu cpu {trantime {}}} {
    dict create sessions $sessions transients $transients load_cpu $load_cpu cpu $cpu \
        resident 0 trantime $trantime
}

# ngspice's running transient time after each of count points that take each seconds.
proc bench_readings {each {count 12}} {
    set total 0.0
    lmap number [lrepeat $count {}] {
        set total [expr {$total + $each}]
    }
}

proc bench_pool {load_cpu cpu {each 0.95}} {
    bench_figures 1 12 $load_cpu $cpu [bench_readings $each]
}

# The two figures and their verdicts, in the order the table prints them.
proc bench_merits {text} {
    regexp -line {^figure 1, .*: (\S+) \(target at least 25, (met|not met)\)$} $text -> ratio ratio_met
    regexp -line {^figure 2, .*: (\S+) \(target at most 1.10, (met|not met)\)$} $text -> overhead overhead_met
    list $ratio $ratio_met $overhead $overhead_met
}

proc bench_fails {single pool} {
    list [catch {etchar::bench::table $single $pool 12} message] $message
}

# TABLE

test bench-1.1 {a way with fewer transients than points fails and names the way} -body {
    set result {}
    foreach {single pool} [list [bench_figures 12 11 118 120] [bench_pool 10 14] \
            [bench_figures 12 12 118 120] [bench_figures 1 0 10 14 [bench_readings 0.1]]] {
        catch {etchar::bench::table $single $pool 12} message
        lappend result $message
    }
    set result
} -result {{bench way 1 (one ngspice a point): ngspice ran 11 transient(s) for 12 points} {bench way 2 (the pool): ngspice ran 0 transient(s) for 12 points}}

test bench-1.2 {a missing figure, one that is not a number, zero CPU and an unread session fail} -body {
    set single [bench_figures 12 12 118 120]
    set pool [bench_pool 10 14]
    set result {}
    foreach broken [list [dict remove $pool cpu] [dict replace $pool load_cpu n/a] \
            [dict replace $pool sessions 1.5] [dict replace $pool cpu 0.0] \
            [dict replace $pool load_cpu 0.0] {not a dict} [dict replace $pool unmeasured 1]] {
        lappend result {*}[bench_fails $single $broken]
    }
    set result
} -result {1 {bench way 2 (the pool): no cpu figure} 1 {bench way 2 (the pool): the load_cpu figure is 'n/a', not a number} 1 {bench way 2 (the pool): the sessions figure is '1.5', not a whole number} 1 {bench way 2 (the pool): the cpu figure is zero, so the CPU time of ngspice could not be read from /proc} 1 {bench way 2 (the pool): the load_cpu figure is zero, so the CPU time of ngspice could not be read from /proc} 1 {bench way 2 (the pool): no sessions figure} 1 {bench way 2 (the pool): the CPU time of 1 ngspice session(s) could not be read from /proc}}

# Way 1: 363.6 s over 12 points is 30.3 s a point. The pool: (16.22 - 4.22) / 12 = 1.0 s
# a point past its load, and its 4.22 s load over 422 points adds 0.01, so 1.01 s a point
# at build scale. Figure 1 is 30.3 / 1.01 = 30.00. ngspice's running total after the last
# point is 12 x 0.95 = 11.4 s (not the 74.1 s sum of the readings), 0.95 s a point, so
# figure 2 is 1.01 / 0.95 = 1.0632, printed 1.06.
test bench-1.3 {the two figures against a hand calculation} -body {
    set text [etchar::bench::table [bench_figures 12 12 120 363.6] [bench_pool 4.22 16.22] 12]
    list [bench_merits $text] [format %.2f [expr {30.3 / 1.01}]] [format %.2f [expr {1.01 / 0.95}]] \
        [regexp -line {^build scale: .* over 422 points } $text] \
        [regexp -line {^ngspice's own .* 12 points: 11.400 s, 0.9500 s a point$} $text] \
        [llength [split $text \n]]
} -result {{30.00 met 1.06 met} 30.00 1.06 1 1 8}

# The pool as in bench-1.3, 1.01 s a point at build scale. Way 1 at 12 x 25.01 x 1.01 =
# 303.1212 s gives 25.01, at 12 x 25 x 1.01 = 303.0 s exactly 25.00, and at
# 12 x 24.99 x 1.01 = 302.8788 s gives 24.99.
test bench-1.4 {figure 1 is met from 25.00 up and not met just below} -body {
    lmap cpu {303.1212 303.0 302.8788} {
        lrange [bench_merits [etchar::bench::table [bench_figures 12 12 120 $cpu] \
            [bench_pool 4.22 16.22] 12]] 0 1
    }
} -result {{25.01 met} {25.00 met} {24.99 {not met}}}

# ngspice's transient time is 1.0 s a point. The pool's 4.22 s load adds 0.01 s a point,
# so 4.22 + 12 x 1.08 = 17.18 s gives 1.09, 4.22 + 12 x 1.09 = 17.30 s exactly 1.10 and
# 4.22 + 12 x 1.10 = 17.42 s gives 1.11.
test bench-1.5 {figure 2 is met up to 1.10 and not met just above} -body {
    lmap cpu {17.18 17.30 17.42} {
        lrange [bench_merits [etchar::bench::table [bench_figures 12 12 120 363.6] \
            [bench_pool 4.22 $cpu 1.0] 12]] 2 3
    }
} -result {{1.09 met} {1.10 met} {1.11 {not met}}}

# Figure 1 puts way 1 over the pool. A (24.22 s, 4.22 s loading) costs 24.22 / 12 =
# 2.0183 s a point as way 1 and 20 / 12 + 0.01 = 1.6767 s as the pool; B (16.22 s, 4.22 s)
# costs 1.3517 s and 1.01 s. A over B is 2.0183 / 1.01 = 2.00, B over A
# 1.3517 / 1.6767 = 0.81. Figure 2 puts the pool over ngspice's transient time: B's
# 1.01 s over 0.505 s is 2.00, over 2.02 s it is 0.50.
test bench-1.6 {unequal values in both orders give each figure its own direction} -body {
    set costly [bench_figures 1 12 4.22 24.22 [bench_readings 1.0]]
    set cheap [bench_figures 1 12 4.22 16.22 [bench_readings 1.0]]
    list [lindex [bench_merits [etchar::bench::table $costly $cheap 12]] 0] \
        [lindex [bench_merits [etchar::bench::table $cheap $costly 12]] 0] \
        [lindex [bench_merits [etchar::bench::table $costly [bench_pool 4.22 16.22 0.505] 12]] 2] \
        [lindex [bench_merits [etchar::bench::table $costly [bench_pool 4.22 16.22 2.02] 12]] 2]
} -result {2.00 0.81 2.00 0.50}

test bench-1.7 {a transient time that is missing, garbled, falling or zero fails} -body {
    set single [bench_figures 12 12 118 120]
    set pool [bench_pool 10 14]
    set readings [dict get $pool trantime]
    set result {}
    foreach broken [list [dict remove $pool trantime] [dict replace $pool trantime {}] \
            [dict replace $pool trantime [lrange $readings 1 end]] \
            [dict replace $pool trantime [lreplace $readings 4 4 n/a]] \
            [dict replace $pool trantime [lreplace $readings 4 4 nan]] \
            [dict replace $pool trantime [lreplace $readings 4 4 {}]] \
            [dict replace $pool trantime "0.95 \"1.9"] \
            [dict replace $pool trantime [lreplace $readings 4 4 0.5]] \
            [dict replace $pool trantime [lrepeat 12 0.0]] \
            [dict replace $pool sessions 2]] {
        lappend result {*}[bench_fails $single $broken]
    }
    set result
} -result {1 {bench way 2 (the pool): no trantime figure} 1 {bench way 2 (the pool): ngspice printed its transient analysis time for 0 of 12 points} 1 {bench way 2 (the pool): ngspice printed its transient analysis time for 11 of 12 points} 1 {bench way 2 (the pool): the transient analysis time after point 5 is 'n/a', not a number} 1 {bench way 2 (the pool): the transient analysis time after point 5 is 'nan', not a number} 1 {bench way 2 (the pool): the transient analysis time after point 5 is '', not a number} 1 {bench way 2 (the pool): the trantime figure '0.95 "1.9' is not a list} 1 {bench way 2 (the pool): the transient analysis time falls from 3.8 s to 0.5 s at point 5, so it is not the session's running total} 1 {bench way 2 (the pool): ngspice's transient analysis time of the 12 points is zero} 1 {bench way 2 (the pool): the points ran in 2 sessions, not one, so no running total of ngspice's transient time covers them all}}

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

test bench-2.1 {two runs of both ways each simulate every point, way 1 in a session a point, and the pool reads ngspice's transient time after each} -body {
    set ::env(ETCHAR_JOBS) 1
    set ::env(ETCHAR_CACHE) [file join $::bench_scratch cache]
    set context [bench_context]
    set points [bench_points $context]
    set result {}
    foreach run {first second} {
        set ::bench_progress {}
        set figures [etchar::bench::measure $context $points [file join $::bench_scratch run] bench_done]
        foreach way {single pool} {
            lappend result [dict get $figures $way transients] [dict get $figures $way sessions] \
                [llength [dict get $figures $way trantime]]
        }
        lappend result [expr {[etchar::bench::transient_time [dict get $figures pool] 2] > 0}] \
            [expr {$::bench_progress eq [list [list 1 2 [lindex $points 0 0]] \
            [list 2 2 [lindex $points 1 0]]]}]
    }
    lappend result [glob -nocomplain -types d -directory $::env(ETCHAR_CACHE) ??] \
        [array size ::etchar::pool::sessions]
} -result {4 2 0 4 1 2 1 1 4 2 0 4 1 2 1 1 {} 0}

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
