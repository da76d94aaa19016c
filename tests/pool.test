package require tcltest 2.5
namespace import ::tcltest::*

set pool_root [file dirname [file dirname [file normalize [info script]]]]
lappend ::auto_path [file join $pool_root lib etchar]
package require etchar::stage

# SETUP
# Circuits of small test cells with no device models, so that a session loads in a
# moment; every test has a cache of its own.

set pool_cases [file join $pool_root tests cases]
set pool_scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] etchar-pool-[pid]]
file mkdir $pool_scratch
set pool_saved [dict create]
foreach name {ETCHAR_CACHE ETCHAR_JOBS} {
    if {[info exists ::env($name)]} {
        dict set pool_saved $name $::env($name)
    }
}

proc pool_context {cell largest_load} {
    set path [file join $::pool_cases $cell.spice]
    set facts [dict create \
        input_threshold_pct_rise 50.0 input_threshold_pct_fall 50.0 \
        output_threshold_pct_rise 50.0 output_threshold_pct_fall 50.0 \
        slew_lower_threshold_pct_rise 20.0 slew_lower_threshold_pct_fall 20.0 \
        slew_upper_threshold_pct_rise 80.0 slew_upper_threshold_pct_fall 80.0 \
        slew_derate_from_library 1.0 driver_model "" driver_waveform {} \
        time_scale 1e-9 capacitance_scale 1e-12 power_scale 1e-9]
    dict create cell $cell short $cell variant test library test \
        netlist [dict create name $cell ports {A VGND VNB VPB VPWR Y} path $path] \
        corner {name tt_025C_1v80 process tt vdd 1.8 temp 25} \
        facts $facts models "" inputs A outputs Y \
        largest_load $largest_load settle_scale 1.0 files [list $path]
}

# count delay points of cell, the input edge growing from first by step.
proc pool_circuit {cell count {first 10e-12} {step 1e-12} {largest_load 10e-15}} {
    set context [pool_context $cell $largest_load]
    set points {}
    for {set index 0} {$index < $count} {incr index} {
        set transition [expr {$first + $index * $step}]
        set id [etchar::reduce::delay_id A 0 $transition 5e-15]
        lappend points [list $id [etchar::decks::delay_point $context $id A {A 0} positive_unate \
            $transition 5e-15 Y] [etchar::decks::delay_keys]]
    }
    etchar::stage::circuit $context $points
}

proc pool_use {name jobs} {
    set ::env(ETCHAR_JOBS) $jobs
    set ::env(ETCHAR_CACHE) [file join $::pool_scratch $name cache]
    file join $::pool_scratch $name run
}

proc pool_entries {circuit} {
    lmap key [etchar::pool::point_keys $circuit] {
        expr {[etchar::cache::fetch $key] ne ""}
    }
}

# WORKER CHOICE
# Sessions are planted in the pool's table; a planted session is never sent anything.

proc pool_plant {args} {
    array unset ::etchar::pool::sessions
    set index 0
    foreach {worker name} $args {
        set ::etchar::pool::sessions(planted$index) [dict create worker $worker name $name state idle]
        incr index
    }
}

test pool-1.1 {a worker keeps to its own circuit, else takes the unserved circuit with most waiting} -body {
    set result {}
    pool_plant 1 a
    lappend result [etchar::pool::Choose 1 {a {p} b {p p p}}]
    pool_plant
    lappend result [etchar::pool::Choose 1 {a {p} b {p p p}}] [etchar::pool::Choose 1 {a {p p p} b {p}}]
    pool_plant 2 b
    lappend result [etchar::pool::Choose 1 {a {p} b {p p p}}]
    set result
} -cleanup {
    array unset ::etchar::pool::sessions
} -result {a b a a}

test pool-1.2 {a circuit served elsewhere is shared only while enough points wait, the larger first} -body {
    set least $::etchar::pool::share_least
    set result {}
    pool_plant 2 a 2 b
    lappend result [etchar::pool::Choose 1 [dict create a [lrepeat [expr {$least - 1}] p]]] \
        [etchar::pool::Choose 1 [dict create a [lrepeat $least p]]] \
        [etchar::pool::Choose 1 [dict create a [lrepeat $least p] b [lrepeat [expr {$least + 1}] p]]] \
        [etchar::pool::Choose 1 [dict create a [lrepeat [expr {$least + 1}] p] b [lrepeat $least p]]] \
        [etchar::pool::Choose 1 {}]
    set result
} -cleanup {
    array unset ::etchar::pool::sessions
} -result {{} a b a {}}

test pool-1.3 {a circuit that two workers serve takes a third only while twice as many wait} -body {
    set least $::etchar::pool::share_least
    pool_plant 2 a 3 a
    list [etchar::pool::Choose 1 [dict create a [lrepeat [expr {2 * $least - 1}] p]]] \
        [etchar::pool::Choose 1 [dict create a [lrepeat [expr {2 * $least}] p]]]
} -cleanup {
    array unset ::etchar::pool::sessions
} -result {{} a}

# SESSIONS

test pool-2.1 {a rerun with one worker after a run with two is wholly cached} -body {
    set run [pool_use jobs 2]
    set circuits [list [pool_circuit measure_rc 6] [pool_circuit measure_resistor 6]]
    etchar::pool::reset_figures
    set first [etchar::pool::run $circuits $run]
    etchar::pool::finish
    set two [etchar::pool::figures]
    pool_use jobs 1
    etchar::pool::reset_figures
    set again [etchar::pool::run $circuits $run]
    etchar::pool::finish
    # two transients a delay point, one an input edge
    set result [list [dict get $two sessions] [dict get $two transients] [dict get [etchar::pool::figures] sessions]]
    foreach name {measure_rc.test.tt_025C_1v80 measure_resistor.test.tt_025C_1v80} {
        lassign [dict get $first $name] status values
        lassign [dict get $again $name] again_status again_values origins
        lappend result $status $again_status [dict size $origins] [expr {$values eq $again_values}]
    }
    set result
} -result {2 24 0 ok ok 6 1 ok ok 6 1}

test pool-2.2 {sessions stay open across runs of one circuit until finish} -body {
    set run [pool_use across 1]
    etchar::pool::reset_figures
    set early [etchar::pool::run [list [pool_circuit measure_rc 3]] $run]
    set late [etchar::pool::run [list [pool_circuit measure_rc 6]] $run]
    set open [array size ::etchar::pool::sessions]
    etchar::pool::finish
    list [lindex [dict get $late measure_rc.test.tt_025C_1v80] 0] $open \
        [array size ::etchar::pool::sessions] [dict get [etchar::pool::figures] sessions] \
        [dict get [etchar::pool::figures] transients]
} -result {ok 1 0 1 12}

test pool-2.3 {a point gives the same values first in a session and after others} -body {
    set circuit [pool_circuit measure_rc 5]
    set last [lindex [dict get $circuit points] end]
    set alone [dict replace $circuit points [list $last]]
    set run [pool_use alone 1]
    set single [lindex [dict get [etchar::pool::run [list $alone] $run] measure_rc.test.tt_025C_1v80] 1]
    etchar::pool::finish
    set run [pool_use after 1]
    set many [lindex [dict get [etchar::pool::run [list $circuit] $run] measure_rc.test.tt_025C_1v80] 1]
    etchar::pool::finish
    set id [lindex $last 0]
    expr {[dict get $single $id] eq [dict get $many $id]}
} -result 1

# A point prints a real ngspice error, then ngspice is killed by a script, as a crash
# would end it.
test pool-2.4 {a session killed in the middle of a round fails the circuit and caches nothing from that point on} -body {
    set run [pool_use killed 1]
    set circuit [pool_circuit measure_rc 8]
    set points [dict get $circuit points]
    lassign [lindex $points 4] id text keys
    set text "[string range $text 0 [string first "\ntran " $text]]let broken = v(nonode)\nshell sh [file join $::pool_cases pool_kill.sh]\n[string range $text [string first "\ntran " $text]+1 end]"
    dict set circuit points [lreplace $points 4 4 [list $id $text $keys]]
    lassign [dict get [etchar::pool::run [list $circuit] $run] measure_rc.test.tt_025C_1v80] status message
    etchar::pool::finish
    list $status [regexp "^measure_rc.test.tt_025C_1v80 point [string map {. \\.} $id] \\(deck \\S+\\.sp, log \\S+\\.log\\): ngspice was killed by SIGKILL: Error: RHS \" v\\(nonode\\)\" invalid\$" $message] \
        [pool_entries $circuit] [array size ::etchar::pool::sessions]
} -result {failed 1 {1 1 1 1 0 0 0 0} 0}

test pool-2.5 {a point without one of its measurements fails the circuit and is not cached} -body {
    set run [pool_use short 1]
    set circuit [pool_circuit measure_rc 3]
    set points [dict get $circuit points]
    lassign [lindex $points 1] id text keys
    dict set circuit points [lreplace $points 1 1 [list $id [regsub -line "^echo .* slew_second .*\$" $text ""] $keys]]
    lassign [dict get [etchar::pool::run [list $circuit] $run] measure_rc.test.tt_025C_1v80] status message
    etchar::pool::finish
    list $status [string match "* point $id (deck *): point $id: no slew_second" $message] [pool_entries $circuit]
} -result {failed 1 {1 0 0}}

test pool-2.6 {a frame that ngspice cannot load fails with the netlist line it names} -body {
    set run [pool_use unloadable 1]
    set netlist [file join $::pool_scratch bad_width.spice]
    set channel [open $netlist w]
    puts $channel ".subckt measure_rc A VGND VNB VPB VPWR Y\nr1 A Y r=abc\n.ends"
    close $channel
    set circuit [pool_circuit measure_rc 2]
    dict set circuit frame [string map [list [file join $::pool_cases measure_rc.spice] $netlist] [dict get $circuit frame]]
    dict set circuit files [list $netlist]
    lassign [dict get [etchar::pool::run [list $circuit] $run] measure_rc.test.tt_025C_1v80] status message
    etchar::pool::finish
    list $status [regexp {^measure_rc.test.tt_025C_1v80 loading the frame deck \(deck \S+\.sp, log \S+\.log\): ngspice exited with 1: Netlist line no\. [0-9]+: Undefined parameter \[abc\]} $message] \
        [pool_entries $circuit]
} -result {failed 1 {0 0}}

test pool-2.7 {a session whose init lacks the kit's compatibility mode fails} -body {
    set run [pool_use init 1]
    set saved $::etchar::pool::init
    set ::etchar::pool::init [file join $::pool_scratch spiceinit]
    set channel [open $::etchar::pool::init w]
    puts $channel "* an init without the kit's mode\nset ng_nomodcheck"
    close $channel
    try {
        lassign [dict get [etchar::pool::run [list [pool_circuit measure_rc 1]] $run] measure_rc.test.tt_025C_1v80] status message
    } finally {
        set ::etchar::pool::init $saved
        etchar::pool::finish
    }
    list $status [string match "*ngspice did not read the kit's init (ngbehavior=hsa)" $message]
} -result {failed 1}

# The device models take seconds to load, and SIGINT arrives a second after the session
# opens, as it would from an interrupted etchar's process group.
test pool-2.9 {a session interrupted while it loads fails with ngspice's own line} -body {
    set run [pool_use interrupted 1]
    set circuit [pool_circuit measure_rc 1]
    dict set circuit frame [string map [list "\n.include" "\n.lib \"[etchar::stage::models]\" tt\n.include"] \
        [dict get $circuit frame]]
    set sender [after 1000 {
        foreach pipe [array names ::etchar::pool::sessions] {
            exec kill -INT [dict get $::etchar::pool::sessions($pipe) pid]
        }
    }]
    try {
        lassign [dict get [etchar::pool::run [list $circuit] $run] measure_rc.test.tt_025C_1v80] status message
    } finally {
        after cancel $sender
        etchar::pool::finish
    }
    list $status [regexp {loading the frame deck \(deck \S+, log \S+\): ngspice says: Interrupted once} $message]
} -result {failed 1}

test pool-2.8 {a point shared by two circuits fails both when it fails, and serves both when it passes} -body {
    set run [pool_use shared 1]
    set circuit [pool_circuit measure_rc 2]
    set points [dict get $circuit points]
    lassign [lindex $points 1] id text keys
    set broken [dict replace $circuit points [lreplace $points 1 1 [list $id [regsub -line "^echo .* slew_second .*\$" $text ""] $keys]]]
    set outcome [etchar::pool::run [list [dict replace $broken name first] [dict replace $broken name second]] $run]
    set again [etchar::pool::run [list [dict replace $circuit name third] [dict replace $circuit name fourth]] $run]
    etchar::pool::finish
    list [lindex [dict get $outcome first] 0] [lindex [dict get $outcome second] 0] \
        [lindex [dict get $again third] 0] [lindex [dict get $again fourth] 0] \
        [expr {[lindex [dict get $again third] 1] eq [lindex [dict get $again fourth] 1]}] \
        [dict size [lindex [dict get $again fourth] 1]]
} -result {failed failed ok ok 1 2}

# LONG SESSIONS
# Each delay point runs two transients, one an input edge. The maximum step is held at
# 1 ps, so that each transient keeps about 1,000 time points
# whatever the step rule. 300 such points left a session at 18 MB; without destroy all
# the same session grew to 84 MB. It writes about 0.9 MB, far over the 64 KiB a pipe
# holds.

proc pool_step {circuit step} {
    dict set circuit points [lmap point [dict get $circuit points] {
        lassign $point id text keys
        list $id [regsub -line {^(tran \S+ \S+ 0) \S+$} $text "\\1 $step"] $keys
    }]
    return $circuit
}

test pool-3.1 {300 points through one session neither block nor grow ngspice past 40 MB} -body {
    set run [pool_use long 1]
    set circuit [pool_step [pool_circuit measure_rc 300 100e-12 0.1e-12] 1e-12]
    etchar::pool::reset_figures
    lassign [dict get [etchar::pool::run [list $circuit] $run] measure_rc.test.tt_025C_1v80] status results
    set log [file join $run w1 measure_rc.test.tt_025C_1v80.log]
    etchar::pool::finish
    set figures [etchar::pool::figures]
    list $status [dict size $results] [dict get $figures transients] \
        [expr {[dict get $figures resident] > 0 && [dict get $figures resident] < 40e6}] \
        [expr {[file size $log] > 10 * 65536}]
} -result {ok 300 600 1 1}

test pool-3.2 {one point that prints several megabytes is read whole} -body {
    set run [pool_use loud 1]
    set circuit [pool_step [pool_circuit measure_rc 1] 0.02e-12]
    lassign [lindex [dict get $circuit points] 0] id text keys
    set text [string map {"\ndestroy all" "\nprint v(y) v(a)\ndestroy all"} $text]
    dict set circuit points [list [list $id $text $keys]]
    lassign [dict get [etchar::pool::run [list $circuit] $run] measure_rc.test.tt_025C_1v80] status results
    set log [file join $run w1 measure_rc.test.tt_025C_1v80.log]
    etchar::pool::finish
    list $status [dict size [dict get $results $id]] [expr {[file size $log] > 2e6}]
} -result {ok 7 1}

# FIGURES
# The CPU reading of a process against the wall time of a busy loop in this one, which
# runs on one core: a factor of 2 or a wrong field of /proc would show.

test pool-4.1 {the CPU time read from /proc follows a busy second of this process} -body {
    set before [etchar::pool::Cpu [pid]]
    set start [clock milliseconds]
    while {[clock milliseconds] - $start < 1000} {
        expr {sqrt(2.0)}
    }
    set used [expr {[etchar::pool::Cpu [pid]] - $before}]
    list [expr {$used > 0.8 && $used < 1.2}] [etchar::pool::Cpu 0]
} -result {1 {}}

# CLEANUP

file delete -force $pool_scratch
foreach name {ETCHAR_CACHE ETCHAR_JOBS} {
    if {[dict exists $pool_saved $name]} {
        set ::env($name) [dict get $pool_saved $name]
    } else {
        unset -nocomplain ::env($name)
    }
}
etchar::cache::forget

if {[info script] eq $::argv0} {
    cleanupTests
}
