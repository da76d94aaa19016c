package require etchar::stage 0.1
package require etchar::sequential 0.1
package require etchar::constraint 0.1
package provide etchar::bisect 0.1

namespace eval ::etchar::bisect {
    variable bound 2e-12        ;# the specification's bound on setup, hold, recovery and removal
    variable pulse_margin 2e-12 ;# a pulse this much longer works and this much shorter does not
    # Places off the grid: the interval of each axis (first, middle or last) and the
    # share of it. The third lies in the last interval of both axes.
    variable places {
        {first 0.3 last 0.6}
        {last 0.55 first 0.35}
        {last 0.3 last 0.7}
        {middle 0.6 middle 0.45}
    }
}

# PLACES

# The four off-grid points of a table in the units of its indices.
proc ::etchar::bisect::places {index_1 index_2} {
    variable places
    foreach index [list $index_1 $index_2] {
        if {[llength $index] < 2} {
            error "an index of [llength $index] value(s) has no interval to check"
        }
    }
    set result {}
    foreach place $places {
        lassign $place first_interval first_share second_interval second_share
        lappend result [list [Inside $index_1 $first_interval $first_share] \
            [Inside $index_2 $second_interval $second_share]]
    }
    return $result
}

proc ::etchar::bisect::Inside {index interval share} {
    set count [llength $index]
    switch -- $interval {
        first {set at 0}
        middle {set at [expr {($count - 2) / 2}]}
        last {set at [expr {$count - 2}]}
        default {error "unknown interval '$interval'"}
    }
    set low [lindex $index $at]
    set high [lindex $index [expr {$at + 1}]]
    expr {$low + $share * ($high - $low)}
}

# COMPARISON

# rows: {label table_seconds bisected_seconds}. Returns {worst_label worst_error misses},
# a miss being a row whose error passes the bound. An empty or non-numeric value fails.
proc ::etchar::bisect::compare {rows {limit ""}} {
    variable bound
    if {$limit eq ""} {
        set limit $bound
    }
    if {![llength $rows]} {
        error "no points to compare"
    }
    set worst ""
    set worst_error -1.0
    set misses {}
    foreach row $rows {
        if {[llength $row] != 3} {
            error "a comparison row needs a label and two values, not '$row'"
        }
        lassign $row label table bisected
        foreach value [list $table $bisected] {
            if {![string is double -strict $value]} {
                error "$label: '$value' is not a number"
            }
        }
        set error [expr {abs($table - $bisected)}]
        if {$error > $worst_error} {
            set worst $label
            set worst_error $error
        }
        if {$error > $limit} {
            lappend misses $label
        }
    }
    list $worst $worst_error $misses
}

# The bisected value of one point from its results: both ends must have bracketed the
# bound and the bracket must have closed.
proc ::etchar::bisect::value {id values} {
    foreach key [::etchar::sequential::bisect_keys] {
        if {![dict exists $values $key]} {
            error "point $id has no $key"
        }
        if {![string is double -strict [dict get $values $key]]} {
            error "point $id: $key is '[dict get $values $key]', not a number"
        }
    }
    switch -- [format %.0f [dict get $values bracketed]] {
        2 {}
        1 {error "point $id is not bracketed: the flop works at both ends"}
        0 {error "point $id is not bracketed: the flop fails at the far end"}
        default {error "point $id: bracketed is [dict get $values bracketed], not 0, 1 or 2"}
    }
    if {[dict get $values width] > 1.001 * $::etchar::sequential::tolerance} {
        error "point $id: the bisection ended with a bracket of [dict get $values width] s"
    }
    dict get $values value
}

# CHECK

# Checks a flop's written constraint tables at four points off the grid of each against
# plain bisection, and its first clock pulse width against pulses 2 ps longer and
# shorter. Returns the report lines; raises an error listing every miss.
proc ::etchar::bisect::check {variant corner cell {build ""}} {
    variable bound
    variable pulse_margin
    set build [::etchar::stage::settings $build]
    set definitions [::etchar::cells::load [file join $::etchar::stage::root cells cells.tcl]]
    set definition [::etchar::cells::get $definitions $cell]
    if {![::etchar::cells::is_sequential $definition]} {
        error "$cell is not a flop"
    }
    set path [file join $build cells $variant $corner $cell.lib]
    if {![file readable $path]} {
        error "$path is missing; characterise $cell first"
    }
    set context [::etchar::stage::context $variant $corner $cell $definition $build]
    set roles [::etchar::sequential::roles $definition]
    dict set context cleared 0
    dict set context active [dict get $roles active]
    set facts [dict get $context facts]
    set scale [dict get $facts time_scale]
    set farad [dict get $facts capacitance_scale]
    set timing [::etchar::header::cell_timing $path [dict get $context cell]]

    # the bracket and load of the searches, from the written clock arc
    set clocked {}
    foreach group $timing {
        if {[dict get $group timing_type] eq "rising_edge"} {
            set clocked $group
        }
    }
    if {$clocked eq ""} {
        error "$path: $cell has no rising_edge arc"
    }
    set load [expr {[lindex [dict get $clocked tables cell_rise index_2] 0] * $farad}]
    set delay 0.0
    foreach kind {cell_rise cell_fall} {
        foreach row [dict get $clocked tables $kind values] {
            set delay [expr {max($delay, [lindex $row 0] * $scale)}]
        }
    }
    set longest 0.0
    set points {}
    set expected {}
    set pulses {}
    foreach group $timing {
        set type [dict get $group timing_type]
        if {![regexp {^(setup_|hold_|recovery_|removal_|min_pulse_width$)} $type]} {
            continue
        }
        dict for {table entry} [dict get $group tables] {
            foreach value [concat [dict get $entry index_1] \
                    [expr {[dict exists $entry index_2] ? [dict get $entry index_2] : {}}]] {
                set longest [expr {max($longest, $value * $scale)}]
            }
        }
    }
    set bracket [expr {2.0 * $longest + $delay}]

    foreach group $timing {
        set type [dict get $group timing_type]
        switch -- $type {
            setup_rising {set kind setup}
            hold_rising {set kind hold}
            recovery_rising {set kind recovery}
            removal_rising {set kind removal}
            min_pulse_width {
                if {[dict get $group pin] eq [dict get $roles clock]} {
                    lappend pulses $group
                }
                continue
            }
            default {continue}
        }
        dict for {table entry} [dict get $group tables] {
            set which [expr {$table eq "rise_constraint" ? "rise" : "fall"}]
            set index_1 [lmap value [dict get $entry index_1] {expr {$value * $scale}}]
            set index_2 [lmap value [dict get $entry index_2] {expr {$value * $scale}}]
            set values [lmap row [dict get $entry values] {lmap value $row {expr {$value * $scale}}}]
            foreach place [places $index_1 $index_2] {
                lassign $place related constrained
                set id [format "b.%s.%s.%.6g_%.6g" $kind $which [expr {$related * 1e12}] \
                    [expr {$constrained * 1e12}]]
                lappend points [list $id [::etchar::sequential::search_point $context $roles $id \
                    $kind $which $related $constrained $load $bracket -template bisect] \
                    [::etchar::sequential::bisect_keys]]
                dict set expected $id [list [format "%s %s at %.4g ps, %.4g ps" $type $table \
                    [expr {$related * 1e12}] [expr {$constrained * 1e12}]] \
                    [::etchar::constraint::Interpolate $index_1 $index_2 $values $related $constrained]]
            }
        }
    }
    if {![dict size $expected]} {
        error "$path: $cell has no setup, hold, recovery or removal tables"
    }

    # the first clock pulse width of the high pulse, each data level, judged against the
    # reference delay of a long pulse, which runs with the bisections
    set pulse_checks {}
    foreach group $pulses {
        if {![dict exists $group tables rise_constraint]} {
            continue
        }
        set entry [dict get $group tables rise_constraint]
        set transition [expr {[lindex [dict get $entry index_1] 0] * $scale}]
        set width [expr {[lindex [dict get $entry values] 0 0] * $scale}]
        foreach level {0 1} {
            set id [::etchar::sequential::reference_id clock_high $level $transition]
            lappend points [list $id [::etchar::sequential::search_point $context $roles $id \
                clock_high $level $transition $transition $load $bracket -steps 1] \
                [::etchar::sequential::search_keys]]
            lappend pulse_checks [list [format "p.clock_high.%d.%.6g" $level \
                [expr {$transition * 1e12}]] $level $width $transition]
        }
    }
    if {![llength $pulse_checks]} {
        error "$path: $cell has no clock pulse width to check"
    }

    set run [::etchar::files::run_folder $build check.$variant.$corner]
    ::etchar::cache::use_build $build
    try {
        set results [Pool $context $points $run]
        # only the two ends of each pulse: the longer pulse first, then the shorter
        set points {}
        foreach check $pulse_checks {
            lassign $check id level width transition
            lappend points [list $id [::etchar::sequential::search_point $context $roles $id \
                clock_high $level $transition $transition $load $bracket -template bisect \
                -ends [list [expr {$width + $pulse_margin}] [expr {$width - $pulse_margin}]] \
                -reference [::etchar::sequential::reference $context clock_high $level \
                    $transition $results]] [::etchar::sequential::bisect_keys]]
        }
        set results [dict merge $results [Pool $context $points $run]]
    } finally {
        ::etchar::pool::finish
    }
    ::etchar::files::tidy $run

    # constraints
    set rows {}
    set report {}
    dict for {id entry} $expected {
        lassign $entry label table
        set bisected [value $id [dict get $results $id]]
        lappend rows [list $label $table $bisected]
        lappend report [format "%-48s table %9.3f ps  bisection %9.3f ps  error %6.3f ps" $label \
            [expr {$table * 1e12}] [expr {$bisected * 1e12}] [expr {abs($table - $bisected) * 1e12}]]
    }
    lassign [compare $rows] worst worst_error misses
    lappend report [format "worst: %s, %.3f ps against the bound of %.3g ps" $worst \
        [expr {$worst_error * 1e12}] [expr {$bound * 1e12}]]

    # pulse width: longer works at every data level, shorter fails at one
    set fails 0
    set failures {}
    foreach check $pulse_checks {
        lassign $check id level width transition
        set ends [dict get $results $id bracketed]
        if {![string is double -strict $ends]} {
            error "point $id: bracketed is '$ends', not a number"
        }
        set ends [format %.0f $ends]
        set line [format "clock high pulse of %.4g ps at %.4g ps edges, data %d: %.4g ps longer %s, %.4g ps shorter %s" \
            [expr {$width * 1e12}] [expr {$transition * 1e12}] $level [expr {$pulse_margin * 1e12}] \
            [expr {$ends >= 1 ? "works" : "fails"}] [expr {$pulse_margin * 1e12}] \
            [expr {$ends == 2 ? "fails" : ($ends == 1 ? "works" : "not run")}]]
        lappend report $line
        if {$ends < 1} {
            lappend failures "$line: the longer pulse must work"
        }
        if {$ends == 2} {
            incr fails
        }
    }
    if {!$fails} {
        lappend failures "no data level fails with the clock high pulse [format %.3g [expr {$pulse_margin * 1e12}]] ps shorter than the table's"
    }
    foreach label $misses {
        lappend failures "$label misses the bound of [format %.3g [expr {$bound * 1e12}]] ps"
    }
    if {[llength $failures]} {
        return -code error -errorcode {ETCHAR MISS} "[join $report \n]\n[join $failures \n]"
    }
    return $report
}

# One pool run of the check's points. A bisection runs some twenty transients, worth a
# model load of its own, so every worker opens a session.
proc ::etchar::bisect::Pool {context points run} {
    set name [::etchar::stage::circuit_name $context]
    set share $::etchar::pool::share_least
    set ::etchar::pool::share_least 1
    try {
        set outcome [::etchar::pool::run [list [::etchar::stage::circuit $context $points]] $run]
    } finally {
        set ::etchar::pool::share_least $share
    }
    lassign [dict get $outcome $name] status results
    if {$status ne "ok"} {
        error $results
    }
    return $results
}
