package require tcltest 2.5
namespace import ::tcltest::*

set sample_root [file dirname [file dirname [file normalize [info script]]]]
lappend ::auto_path [file join $sample_root lib etchar]
package require etchar::header
package require etchar::liberty

# The committed samples under doc/samples come from one run of `make`; signoff's
# rebuilt check holds them equal to each new build.

proc sample_path {variant name} {
    file join $::sample_root doc samples $variant tt_025C_1v80 $name
}

# Least delay of each related pin and edge over the per-state groups, from the tables.
# A data arc with one state and no condition has only its default group, whose state
# the report writes as "-". Three-state enable and disable groups are not in the report.
proc sample_least {path cell} {
    set result {}
    set arcs [etchar::header::cell_timing $path $cell]
    set conditioned {}
    foreach arc $arcs {
        if {[dict get $arc when] ne ""} {
            dict set conditioned [dict get $arc related_pin] 1
        }
    }
    foreach arc $arcs {
        if {[dict get $arc timing_type] ni {"" combinational}} {
            continue
        }
        set pin [dict get $arc related_pin]
        if {([dict get $arc when] eq "") == [dict exists $conditioned $pin]} {
            continue
        }
        foreach edge {rise fall} {
            set table [dict get $arc tables cell_$edge]
            set row 0
            foreach values [dict get $table values] {
                set column 0
                foreach value $values {
                    set key [list [dict get $arc related_pin] $edge]
                    if {![dict exists $result $key] || $value < [lindex [dict get $result $key] 0]} {
                        set state [expr {[dict get $arc when] eq "" ? "-" : [dict get $arc when]}]
                        dict set result $key [list $value [lindex [dict get $table index_1] $row] \
                            [lindex [dict get $table index_2] $column] $state]
                    }
                    incr column
                }
                incr row
            }
        }
    }
    return $result
}

proc sample_report {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set result {}
    foreach line $lines {
        if {[string match #* $line] || [string trim $line] eq ""} {
            continue
        }
        lassign $line cell pin output edge delay transition load state
        dict set result [list $pin $edge] [list $delay $transition $load $state]
    }
    return $result
}

foreach {number variant short keys} {1 hd_plain xor2_1 4 2 hdll_plain xor2_1 4 3 hd_plain mux2_1 6
        4 hdll_plain mux2_1 6 5 hd_plain ebufn_2 2 6 hdll_plain ebufn_2 2} {
    set library [string map {_plain ""} $variant]
    set cell sky130_fd_sc_${library}__$short
    test sample-$number.1 "$variant $short: the contamination report gives the least per-state delay of each edge" -body {
        set least [sample_least [sample_path $variant $short.lib] $cell]
        set report [sample_report [sample_path $variant $short.contamination.txt]]
        set result {}
        foreach key [lsort [dict keys $least]] {
            lassign [dict get $least $key] delay transition load state
            lassign [dict get $report $key] reported_delay reported_transition reported_load reported_state
            lappend result [expr {abs($delay - $reported_delay) < 1e-5 && abs($transition - $reported_transition) < 1e-5
                && abs($load - $reported_load) < 1e-5 && $state eq $reported_state}]
        }
        list [llength $result] [lsort -unique $result]
    } -result [list $keys 1]

    test sample-$number.2 "$variant $short: each default group gives its slowest side state" -body {
        etchar::liberty::slowest_misses [sample_path $variant $short.lib]
    } -result {}
}

if {[info script] eq $::argv0} {
    cleanupTests
}
