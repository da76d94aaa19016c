package require etchar::stage 0.1
package provide etchar::bench 0.1

namespace eval ::etchar::bench {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable cell inv_8
    variable variant hd_plain
    variable corner tt_025C_1v80
    variable transition_indices {0 2 4 6}  ;# of the kit grid's seven input edges
    variable load_indices {1 3 5}          ;# of its seven loads
    variable ways {single pool}
    variable numbers {single 1 pool 2}
    variable labels {single "one ngspice a point" pool "the pool"}
    # At build scale the pool's one model load is spread over the delay points that a
    # build sends to inv_8's hd_plain tt_025C_1v80 session (counted in its session log).
    variable build_points 422
    variable ratio_least 25.0   ;# figure 1, way 1 over the pool
    variable trantime_most 1.10 ;# figure 2, the pool over ngspice's transient time
}

# POINTS

# The inverter's one arc, A to Y, at four input edges by three loads of the kit grid;
# each point times both output edges.
proc ::etchar::bench::points {context} {
    variable transition_indices
    variable load_indices
    set transitions [::etchar::stage::seconds $context]
    set loads [::etchar::stage::farads $context]
    set points {}
    foreach row $transition_indices {
        foreach column $load_indices {
            set transition [lindex $transitions $row]
            set load [lindex $loads $column]
            set id [::etchar::reduce::delay_id A 0 $transition $load]
            lappend points [list $id [::etchar::decks::delay_point $context $id A {A 0} \
                negative_unate $transition $load Y] [::etchar::decks::delay_keys]]
        }
    }
    return $points
}

# THE TWO WAYS

# Runs the points once a session each, then all in one session, with neither the cache
# nor the sharing of equal points. Returns the pool figures of each way, keyed single and
# pool. progress, when given, is a command prefix called with the number of way-1 points
# done, the point count and the point's id as each way-1 point ends. Only the pool's
# points ask ngspice for its transient analysis time, so way 1 runs the texts of a build.
proc ::etchar::bench::measure {context points folder {progress ""}} {
    set base [::etchar::stage::circuit $context $points]
    set count [llength $points]
    set figures {}

    # one session a point
    ::etchar::pool::reset_figures
    set number 0
    foreach point $points {
        incr number
        set circuit [dict replace $base name [dict get $base name].point$number \
            points [list $point]]
        Run $circuit $folder
        if {$progress ne ""} {
            {*}$progress $number $count [lindex $point 0]
        }
    }
    dict set figures single [::etchar::pool::figures]

    # every point in one session
    ::etchar::pool::reset_figures
    set timed [lmap point $points {
        lset point 1 "[lindex $point 1]\nrusage trantime"
    }]
    Run [dict replace $base points $timed] $folder
    dict set figures pool [::etchar::pool::figures]
    return $figures
}

# One pool run of one circuit, whose sessions end with it so that their CPU is counted.
proc ::etchar::bench::Run {circuit folder} {
    set name [dict get $circuit name]
    try {
        set outcome [::etchar::pool::run [list $circuit] $folder "" 0]
    } finally {
        ::etchar::pool::finish [list $name]
    }
    lassign [dict get $outcome $name] status message
    if {$status ne "ok"} {
        error "bench circuit $message"
    }
}

proc ::etchar::bench::Progress {number count id} {
    puts stderr "etchar bench: one ngspice a point: $number of $count done ($id)"
}

# TABLE

# ngspice's own transient analysis time of the pool's points. ngspice 45 prints it for
# rusage trantime as the running total over every transient of the session's circuit,
# so the reading after the last point of the one session covers exactly the points. It
# is elapsed time, not CPU time, so a busy machine raises it and flatters figure 2.
proc ::etchar::bench::transient_time {pool count} {
    set label "way 2 (the pool)"
    foreach name {sessions trantime} {
        if {[catch {dict exists $pool $name} present] || !$present} {
            error "bench $label: no $name figure"
        }
    }
    if {[dict get $pool sessions] != 1} {
        error "bench $label: the points ran in [dict get $pool sessions] sessions, not\
            one, so no running total of ngspice's transient time covers them all"
    }
    set readings [dict get $pool trantime]
    if {[catch {llength $readings} read]} {
        error "bench $label: the trantime figure '$readings' is not a list"
    }
    if {$read != $count} {
        error "bench $label: ngspice printed its transient analysis time for $read of\
            $count points"
    }

    set previous 0.0
    set number 0
    foreach reading $readings {
        incr number
        if {![regexp {^[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$} $reading]} {
            error "bench $label: the transient analysis time after point $number is\
                '$reading', not a number"
        }
        if {$reading < $previous} {
            error "bench $label: the transient analysis time falls from $previous s to\
                $reading s at point $number, so it is not the session's running total"
        }
        set previous $reading
    }
    if {$previous <= 0} {
        error "bench $label: ngspice's transient analysis time of the $count points is zero"
    }
    return [expr {double($previous)}]
}

# The table of the two ways and the two figures of merit. A way that ran fewer
# transients than points, a missing or non-numeric figure and a CPU time of zero are
# errors, as is a transient time the pool did not read for every point. Each means the
# bench did not measure what it reports.
proc ::etchar::bench::table {single pool count} {
    variable ways
    variable numbers
    variable labels
    variable build_points
    variable ratio_least
    variable trantime_most
    if {![string is integer -strict $count] || $count < 1} {
        error "bench: the point count is '$count', not a whole number of at least 1"
    }
    set figures [dict create single $single pool $pool]
    foreach way $ways {
        set label "way [dict get $numbers $way] ([dict get $labels $way])"
        set these [dict get $figures $way]
        foreach {name kind what} {sessions integer "a whole number" transients integer "a whole number"
                load_cpu double "a number" cpu double "a number"} {
            if {[catch {dict exists $these $name} present] || !$present} {
                error "bench $label: no $name figure"
            }
            if {![string is $kind -strict [dict get $these $name]]} {
                error "bench $label: the $name figure is '[dict get $these $name]', not $what"
            }
        }
        if {[dict exists $these unmeasured] && [dict get $these unmeasured] != 0} {
            error "bench $label: the CPU time of [dict get $these unmeasured] ngspice\
                session(s) could not be read from /proc"
        }
        if {[dict get $these transients] < $count} {
            error "bench $label: ngspice ran [dict get $these transients] transient(s) for\
                $count points"
        }
        foreach name {cpu load_cpu} {
            if {[dict get $these $name] <= 0} {
                error "bench $label: the $name figure is zero, so the CPU time of ngspice\
                    could not be read from /proc"
            }
        }
    }
    set trantime [transient_time $pool $count]

    # CPU a point, the pool's at build scale
    set single_point [expr {[dict get $single cpu] / double($count)}]
    set pool_load [dict get $pool load_cpu]
    set pool_loaded [expr {([dict get $pool cpu] - $pool_load) / double($count)}]
    if {$pool_loaded <= 0} {
        error "bench way 2 (the pool): no CPU time is left past the model load\
            ([dict get $pool cpu] s in all, $pool_load s loading), too little to compare"
    }
    set pool_build [expr {$pool_loaded + $pool_load / double($build_points)}]
    set trantime_point [expr {$trantime / $count}]

    # the two figures, judged as printed
    set ratio [format %.2f [expr {$single_point / $pool_build}]]
    set overhead [format %.2f [expr {$pool_build / $trantime_point}]]
    set ratio_met [expr {$ratio >= $ratio_least ? "met" : "not met"}]
    set overhead_met [expr {$overhead <= $trantime_most ? "met" : "not met"}]

    set lines [list [format "%-22s %6s %10s %8s %9s %9s %6s %11s" way points transients \
        sessions "CPU s" "load s" "load %" "CPU s/point"]]
    foreach way $ways {
        set these [dict get $figures $way]
        set cpu [dict get $these cpu]
        set load [dict get $these load_cpu]
        lappend lines [format "%-22s %6d %10d %8d %9.2f %9.2f %5.1f%% %11.3f" \
            "[dict get $numbers $way] [dict get $labels $way]" $count [dict get $these transients] \
            [dict get $these sessions] $cpu $load [expr {100.0 * $load / $cpu}] \
            [expr {$cpu / $count}]]
    }
    lappend lines \
        [format "build scale: the pool's one model load over %d points (inv_8 hd_plain's\
            delay points in a build)" $build_points] \
        [format "the pool at build scale: %.4f CPU s a point (%.4f past its load, %.4f of\
            its load)" $pool_build $pool_loaded [expr {$pool_load / double($build_points)}]] \
        [format "ngspice's own transient analysis time of the pool's %d points: %.3f s, %.4f s\
            a point" $count $trantime $trantime_point] \
        [format "figure 1, CPU a point, one ngspice a point over the pool at build scale:\
            %s (target at least %.0f, %s)" $ratio $ratio_least $ratio_met] \
        [format "figure 2, CPU a point of the pool at build scale over ngspice's transient\
            analysis time a point: %s (target at most %.2f, %s)" $overhead $trantime_most \
            $overhead_met]
    join $lines \n
}

# COMMAND

proc ::etchar::bench::title {context count} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        set commit "no git commit"
    } elseif {[catch {exec git -C $root diff --quiet HEAD -- lib bin decks cells corners}]} {
        append commit " with uncommitted changes"
    }
    format "etchar bench: %s %s %s, %d delay points, commit %s, %s" \
        [dict get $context short] [dict get $context variant] [dict get $context corner name] \
        $count $commit [clock format [clock seconds] -format %Y-%m-%d]
}

# Writes the title, runs both ways in a run folder of its own and writes the table.
proc ::etchar::bench::run {{build ""}} {
    variable root
    variable cell
    variable variant
    variable corner
    set build [::etchar::stage::settings $build]

    set definitions [::etchar::cells::load [file join $root cells cells.tcl]]
    set context [::etchar::stage::context $variant $corner $cell \
        [::etchar::cells::get $definitions $cell] $build]
    set points [points $context]
    puts [title $context [llength $points]]
    flush stdout

    set run [::etchar::files::run_folder $build bench]
    set figures [measure $context $points $run ::etchar::bench::Progress]
    ::etchar::files::tidy $run
    puts [table [dict get $figures single] [dict get $figures pool] [llength $points]]
}
