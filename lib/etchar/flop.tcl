package require etchar::function 0.1
package require etchar::reduce 0.1
package require etchar::sequential 0.1
package require etchar::constraint 0.1
package require etchar::pool 0.1
package provide etchar::flop 0.1

namespace eval ::etchar::flop {
    # Refinement rounds and entries an axis of a pulse width table. hd's CLK high pulse
    # at tt takes 17 transitions, most of them about its edge-limited kink.
    variable pulse_rounds 5
    variable largest_pulse 24
}

# Characterises a flop on one circuit, step by step: stored states and pin capacitance,
# the clock and clear arcs, the constraint tables and the pulse widths. Returns the
# Liberty cell dict. Raises an error naming what failed; the caller ends the circuit's
# sessions.
proc ::etchar::flop::characterise {context run} {
    set roles [::etchar::sequential::roles [dict get $context definition]]
    # The clear leaves the output low, as for a Q pin whose function is the first state
    # name; the stored states read it back.
    dict set context cleared 0
    dict set context active [dict get $roles active]
    set have {}
    set origins {}

    set states [stored_states $context $roles $run have origins]
    lassign [delay_arcs $context $roles $run have origins] context clocked cleared clear_states

    # constraints and pulse widths are searched at the least load, within a bracket of
    # twice the longest constrained transition and the slowest clock to output delay
    set load [lindex [::etchar::stage::farads $context] 0]
    set groups [::etchar::sequential::groups $roles]
    set longest 0.0
    foreach group $groups {
        foreach value [concat {*}[::etchar::sequential::kit_index $context $group]] {
            set longest [expr {max($longest, $value)}]
        }
    }
    set delay 0.0
    foreach kind {cell_rise cell_fall} {
        foreach row [dict get $clocked $kind] {
            set delay [expr {max($delay, [lindex $row 0])}]
        }
    }
    set bracket [expr {2.0 * $longest + $delay}]

    set timing [constraints $context $roles $run have origins $load $bracket]
    lappend timing {*}[pulse_widths $context $roles $run have origins $load $bracket]
    ::etchar::pool::finish [list [::etchar::stage::circuit_name $context]]

    cell $context $roles $have $states $clocked $cleared $clear_states $timing $load $bracket
}

# Runs one round of points on the flop's circuit and returns its results.
proc ::etchar::flop::Run {context points run round origins_name} {
    upvar 1 $origins_name origins
    set name [::etchar::stage::circuit_name $context]
    set outcome [::etchar::stage::RunPoints [list [::etchar::stage::circuit $context $points]] $run $round]
    if {![dict exists $outcome $name]} {
        return {}
    }
    lassign [dict get $outcome $name] status results origin
    set origins [dict merge $origins $origin]
    if {$status ne "ok"} {
        error $results
    }
    return $results
}

# STORED STATES

# Leakage at every stored state, and pin capacitance at every side state of each input.
# Returns the stored states; fails where the output does not hold the state loaded.
proc ::etchar::flop::stored_states {context roles run have_name origins_name} {
    upvar 1 $have_name have $origins_name origins
    set vdd [dict get $context corner vdd]
    set states [::etchar::sequential::held_states $context $roles]
    set points {}
    set index 0
    foreach state $states {
        lappend points [list h.$index [::etchar::sequential::held_point $context $roles h.$index $state] \
            [::etchar::sequential::held_keys]]
        incr index
    }
    set transitions [::etchar::stage::seconds $context]
    set loads [::etchar::stage::farads $context]
    set transition [lindex $transitions [expr {[llength $transitions] / 2}]]
    set load [lindex $loads [expr {[llength $loads] / 2}]]
    set inputs [dict get $context inputs]
    foreach pin $inputs {
        set others [lsearch -all -inline -exact -not $inputs $pin]
        set index 0
        foreach side [::etchar::function::vectors $others] {
            lappend points [list c.$pin.$index [::etchar::sequential::capacitance_point $context \
                $roles c.$pin.$index $pin $side $transition $load] [::etchar::decks::capacitance_keys]]
            incr index
        }
    }
    set have [dict merge $have [Run $context $points $run truth origins]]
    set output [dict get $roles output]
    set index 0
    foreach state $states {
        set level [dict get $have h.$index level]
        if {abs($level - ([dict get $state $output] ? $vdd : 0.0)) > 0.1 * $vdd} {
            error "point h.$index: $output reads $level V in the state\
                [::etchar::function::when $state], so the output does not follow\
                [lindex [dict get $roles names] 0] as loaded"
        }
        incr index
    }
    return $states
}

# CLOCK AND CLEAR ARCS

# The clock arc and the clear arc at each clock and data state on the delay grid, with
# its refinement rounds. Returns the context with the refined grid, the clock arc's
# tables, the clear arc's tables a state, and the states.
proc ::etchar::flop::delay_arcs {context roles run have_name origins_name} {
    upvar 1 $have_name have $origins_name origins
    variable ::etchar::stage::rounds
    variable ::etchar::stage::largest_index
    set derate [dict get $context facts slew_derate_from_library]
    set vdd [dict get $context corner vdd]
    set clock [dict get $roles clock]
    set clear [dict get $roles clear]
    set clear_states [::etchar::function::vectors [list $clock [dict get $roles data]]]
    for {set round 0} {1} {incr round} {
        set points {}
        set seen {}
        foreach {t c} [::etchar::stage::places $context] {
            set id [::etchar::reduce::delay_id $clock 0 $t $c]
            if {![dict exists $have $id] && ![dict exists $seen $id]} {
                dict set seen $id 1
                lappend points [list $id [::etchar::sequential::clock_point $context $roles $id $t $c] \
                    [::etchar::decks::delay_keys]]
            }
            if {$clear eq ""} {
                continue
            }
            set state 0
            foreach side $clear_states {
                set id [::etchar::sequential::clear_id $clear $state $t $c]
                if {![dict exists $have $id] && ![dict exists $seen $id]} {
                    dict set seen $id 1
                    lappend points [list $id [::etchar::sequential::clear_point $context $roles $id \
                        $side $t $c] [::etchar::sequential::clear_keys]]
                }
                incr state
            }
        }
        set have [dict merge $have [Run $context $points $run "round [expr {$round + 1}]" origins]]
        if {[catch {DelayMisses $context $roles $clear_states $have} found]} {
            error [::etchar::stage::Traced $found $origins]
        }
        lassign $found rows columns worst
        if {![llength $rows] && ![llength $columns]} {
            break
        }
        set transitions [::etchar::stage::Split [dict get $context transitions] $rows]
        set loads [::etchar::stage::Split [dict get $context loads] $columns]
        if {$round == $rounds || [llength $transitions] > $largest_index
                || [llength $loads] > $largest_index} {
            error "the table misses its own simulation between grid points after $round\
                refinement round(s): $worst"
        }
        dict set context transitions $transitions
        dict set context loads $loads
    }
    set transitions [::etchar::stage::seconds $context]
    set loads [::etchar::stage::farads $context]
    set clocked [lindex [::etchar::reduce::state_tables $have $clock {{sense positive_unate}} \
        $transitions $loads $derate $vdd] 0]
    set cleared {}
    if {$clear ne ""} {
        set cleared [::etchar::sequential::clear_tables $have $clear $clear_states $transitions \
            $loads $derate $vdd [dict get $context cleared]]
    }
    list $context $clocked $cleared $clear_states
}

# Refinement of the clock and clear arcs on the shared grid.
proc ::etchar::flop::DelayMisses {context roles clear_states results} {
    variable ::etchar::stage::share
    variable ::etchar::stage::floor
    set derate [dict get $context facts slew_derate_from_library]
    set vdd [dict get $context corner vdd]
    set transitions [::etchar::stage::seconds $context]
    set loads [::etchar::stage::farads $context]
    set middle_transitions [::etchar::reduce::midpoints $transitions]
    set middle_loads [::etchar::reduce::midpoints $loads]
    set clock [dict get $roles clock]
    set clear [dict get $roles clear]
    set grid [::etchar::reduce::state_tables $results $clock {{sense positive_unate}} \
        $transitions $loads $derate $vdd]
    set middle [::etchar::reduce::state_tables $results $clock {{sense positive_unate}} \
        $middle_transitions $middle_loads $derate $vdd]
    set misses [lmap miss [::etchar::stage::Axes $grid $transitions $loads \
            [::etchar::reduce::interpolation_misses $grid $middle $share $floor]] {
        lset miss 4 "$clock to [dict get $roles output] [lindex $miss 4]"
    }]
    if {$clear ne ""} {
        set cleared [dict get $context cleared]
        set grid [::etchar::sequential::clear_tables $results $clear $clear_states $transitions \
            $loads $derate $vdd $cleared]
        set middle [::etchar::sequential::clear_tables $results $clear $clear_states \
            $middle_transitions $middle_loads $derate $vdd $cleared]
        set labels [lmap side $clear_states {string cat "clear " [::etchar::function::when $side]}]
        lappend grid [::etchar::sequential::largest $grid]
        lappend middle [::etchar::sequential::largest $middle]
        lappend labels "clear, slowest"
        lappend misses {*}[::etchar::stage::Axes $grid $transitions $loads \
            [::etchar::reduce::interpolation_misses $grid $middle $share $floor $labels]]
    }
    ::etchar::stage::Parts $misses
}

# SEARCHES

# Search points of one side of a search kind at the given transitions that are not in
# have or seen. guess: {rows columns table} to interpolate each search's guess from, or
# empty for searches without one. columns is {""} for a pulse width.
proc ::etchar::flop::Searches {context roles kind which rows columns load bracket have seen_name guess} {
    upvar 1 $seen_name seen
    set points {}
    foreach r $rows {
        foreach c $columns {
            set id [::etchar::sequential::search_id $kind $which $r $c]
            if {[dict exists $have $id] || [dict exists $seen $id]} {
                continue
            }
            dict set seen $id 1
            set value ""
            if {[llength $guess]} {
                lassign $guess known_rows known_columns table
                set value [::etchar::constraint::Interpolate $known_rows \
                    [expr {$c eq "" ? {} : $known_columns}] $table $r $c]
            }
            set edge [expr {$c eq "" ? $r : $c}]
            lappend points [list $id [::etchar::sequential::search_point $context $roles $id \
                $kind $which $r $edge $load $bracket -guess $value] [::etchar::sequential::search_keys]]
        }
    }
    return $points
}

# One side's table of a search kind in seconds: rows over related, one value a row for
# a pulse width (columns {""}).
proc ::etchar::flop::SideTable {context kind which rows columns results} {
    set vdd [dict get $context corner vdd]
    set start [::etchar::sequential::start_level $context {} $kind $which]
    set pulse [expr {$kind in {clock_high clock_low clear_low}}]
    lmap r $rows {
        lmap c $columns {
            set id [::etchar::sequential::search_id $kind $which $r $c]
            if {![dict exists $results $id]} {
                error "point $id has no result"
            }
            ::etchar::sequential::search_value $id [dict get $results $id] $start $vdd $pulse
        }
    }
}

# CONSTRAINT TABLES

# The setup, hold, recovery and removal tables, each on its own grid: the first grid
# (its seeds searched without a guess, the rest guessed from them), placed from its own
# second differences in one round, then tested at every cell's middle and every grid
# line's interval midpoint until no test misses. Returns the input pins' timing groups
# as {pin group}, in seconds.
proc ::etchar::flop::constraints {context roles run have_name origins_name load bracket} {
    upvar 1 $have_name have $origins_name origins
    variable ::etchar::constraint::rounds
    variable ::etchar::constraint::largest
    variable ::etchar::constraint::floor
    set vdd [dict get $context corner vdd]
    set sheets {}
    set groups {}
    foreach group [::etchar::sequential::groups $roles] {
        if {![dict get $group two]} {
            continue
        }
        lappend groups $group
        lassign [::etchar::sequential::kit_index $context $group] related constrained
        foreach entry [dict get $group entries] {
            lassign $entry table kind sides
            if {[llength $sides] != 1} {
                error "[::etchar::sequential::group_name $group]: a constraint table needs one side, not '$sides'"
            }
            lappend sheets [dict create name "[::etchar::sequential::group_name $group] $table" \
                number [llength $groups] table $table kind $kind which [lindex $sides 0] \
                related [::etchar::constraint::first_grid $related] \
                constrained [::etchar::constraint::first_grid $constrained]]
        }
    }

    # the seeds, then the rest of the first grid guessed from them
    set points {}
    set seen {}
    foreach sheet $sheets {
        dict with sheet {
            lappend points {*}[Searches $context $roles $kind $which \
                [::etchar::constraint::seeds $related] [::etchar::constraint::seeds $constrained] \
                $load $bracket $have seen {}]
        }
    }
    set have [dict merge $have [Run $context $points $run "constraint seeds" origins]]
    set points {}
    foreach sheet $sheets {
        dict with sheet {
            set rows [::etchar::constraint::seeds $related]
            set columns [::etchar::constraint::seeds $constrained]
            set known [Traced {SideTable $context $kind $which $rows $columns $have} $origins]
            lappend points {*}[Searches $context $roles $kind $which $related $constrained \
                $load $bracket $have seen [list $rows $columns $known]]
        }
    }
    set have [dict merge $have [Run $context $points $run "constraint grid" origins]]

    # placement from each table's own shape; every table that cannot be placed within the
    # entry limit is named before the cell fails
    set points {}
    set placed {}
    set failures {}
    foreach sheet $sheets {
        dict with sheet {
            set known [Traced {SideTable $context $kind $which $related $constrained $have} $origins]
            set reason [::etchar::constraint::unplaceable $name $related $constrained $known]
            if {$reason ne ""} {
                lappend failures $reason
            }
            lassign [::etchar::constraint::place $related $constrained $known] rows columns
            lappend points {*}[Searches $context $roles $kind $which $rows $columns $load $bracket \
                $have seen [list $related $constrained $known]]
            set related $rows
            set constrained $columns
        }
        lappend placed $sheet
    }
    if {[llength $failures]} {
        error "the constraint tables cannot be placed within $largest transitions an axis:\
            [join $failures "; "]"
    }
    set sheets $placed
    set have [dict merge $have [Run $context $points $run "constraint placement" origins]]

    # acceptance: every test of each open table, then the splits its misses make
    set open [::etchar::constraint::Count [llength $sheets]]
    for {set round 0} {[llength $open]} {incr round} {
        set points {}
        set tests {}
        foreach index $open {
            set sheet [lindex $sheets $index]
            dict with sheet {
                set values [Traced {SideTable $context $kind $which $related $constrained $have} $origins]
                set places [::etchar::constraint::test_places $related $constrained $values]
                set ids {}
                foreach place $places {
                    lassign $place - - - r c value
                    set id [::etchar::constraint::test_id $kind $which $r $c $value]
                    lappend ids $id
                    if {[dict exists $have $id] || [dict exists $seen $id]} {
                        continue
                    }
                    dict set seen $id 1
                    lappend points [list $id [::etchar::sequential::middle_point $context $roles $id \
                        $kind $which $r $c $load $bracket $value $floor] \
                        [::etchar::sequential::middle_keys]]
                }
            }
            dict set tests $index [list $values $places $ids]
        }
        set have [dict merge $have [Run $context $points $run "constraint tests [expr {$round + 1}]" origins]]

        set points {}
        set still {}
        set failures {}
        foreach index $open {
            set sheet [lindex $sheets $index]
            lassign [dict get $tests $index] values places ids
            dict with sheet {
                set start [::etchar::sequential::start_level $context {} $kind $which]
                set outcomes [Traced {lmap id $ids {
                    if {![dict exists $have $id]} {
                        error "point $id has no result"
                    }
                    ::etchar::constraint::outcome $id [dict get $have $id] $start $vdd
                }} $origins]
                lassign [::etchar::constraint::misses $name $related $constrained $values $places \
                    $outcomes] more_rows more_columns worst
                if {![llength $more_rows] && ![llength $more_columns]} {
                    continue
                }
                set rows [::etchar::stage::Insert $related $more_rows]
                set columns [::etchar::stage::Insert $constrained $more_columns]
                if {$round == $rounds || [llength $rows] > $largest || [llength $columns] > $largest} {
                    lappend failures "$worst ([llength [lsearch -all -exact $outcomes holds]] of\
                        [llength $outcomes] tests hold on [llength $related] by [llength $constrained]\
                        transitions)"
                    continue
                }
                lappend points {*}[Searches $context $roles $kind $which $rows $columns $load \
                    $bracket $have seen [list $related $constrained $values]]
                set related $rows
                set constrained $columns
            }
            lset sheets $index $sheet
            lappend still $index
        }
        if {[llength $failures]} {
            error "the constraint tables miss the flop between grid points after $round\
                refinement round(s): [join $failures "; "]"
        }
        set open $still
        if {[llength $points]} {
            set have [dict merge $have [Run $context $points $run "constraint splits [expr {$round + 1}]" origins]]
        }
    }

    # one timing group a constraint group, each table on its own indices
    set timing {}
    set number 0
    foreach group $groups {
        incr number
        set tables {}
        set indices {}
        foreach sheet $sheets {
            if {[dict get $sheet number] != $number} {
                continue
            }
            set related [dict get $sheet related]
            set constrained [dict get $sheet constrained]
            dict set tables [dict get $sheet table] [SideTable $context [dict get $sheet kind] \
                [dict get $sheet which] $related $constrained $have]
            dict set indices [dict get $sheet table] [list $related $constrained]
        }
        lassign [lindex [dict values $indices] 0] related constrained
        lappend timing [dict get $group pin] [dict create related_pin [dict get $group related] \
            timing_type [dict get $group type] comment [Comment $group] \
            index_1 $related index_2 $constrained indices $indices tables $tables]
    }
    return $timing
}

# Evaluates a script in the caller and names the cache entry behind a failed point.
proc ::etchar::flop::Traced {script origins} {
    if {[catch {uplevel 1 $script} result]} {
        error [::etchar::stage::Traced $result $origins]
    }
    return $result
}

# PULSE WIDTHS

# The pulse width tables over the pin's own transition, the largest over the data
# (CLK) or clock (RESET_B) levels under which the pulse must work: seeded on the kit's
# index, spread over spread transitions, then each interval's middle searched and split
# where the table misses it. Every group runs each step in the same pool round, so that
# the workers share their points. Returns the timing groups as {pin group}, in seconds.
proc ::etchar::flop::pulse_widths {context roles run have_name origins_name load bracket} {
    upvar 1 $have_name have $origins_name origins
    variable pulse_rounds
    variable largest_pulse
    set facts [dict get $context facts]
    set groups {}
    foreach group [::etchar::sequential::groups $roles] {
        if {![dict get $group two]} {
            lappend groups $group
        }
    }

    # seeds on the kit's index, then each group's spread grid guessed from its seeds
    set points {}
    set seen {}
    set known {}
    set grids {}
    foreach group $groups {
        set seeds [lindex [::etchar::sequential::kit_index $context $group] 0]
        lappend known $seeds
        lappend grids [::etchar::constraint::Spread $seeds]
        lappend points {*}[PulseSearches $context $roles $group $seeds $load $bracket $have seen {}]
    }
    set have [dict merge $have [Run $context $points $run "pulse width seeds" origins]]

    set open [::etchar::constraint::Count [llength $groups]]
    set tables {}
    for {set round 0} {[llength $open]} {incr round} {
        # the grid guessed from the grid before, then the middles guessed from the grid
        foreach step {grid middles} {
            set points {}
            foreach index $open {
                set related [lindex $grids $index]
                set rows [expr {$step eq "grid" ? $related : [::etchar::reduce::midpoints $related]}]
                set before [expr {$step eq "grid" ? [lindex $known $index] : $related}]
                lappend points {*}[PulseSearches $context $roles [lindex $groups $index] $rows $load \
                    $bracket $have seen $before $origins]
            }
            set have [dict merge $have [Run $context $points $run \
                "pulse width $step [expr {$round + 1}]" origins]]
        }
        set still {}
        foreach index $open {
            set group [lindex $groups $index]
            set name [::etchar::sequential::group_name $group]
            set related [lindex $grids $index]
            set grid [Traced {PulseTables $context $group $related $have} $origins]
            set middle [Traced {PulseTables $context $group [::etchar::reduce::midpoints $related] \
                $have} $origins]
            lassign [::etchar::constraint::pulse_misses $name $related $grid $middle \
                [list ::etchar::constraint::Split $facts [dict get $context active] \
                    [dict get $group entries] $related $grid]] more worst
            dict set tables $index $grid
            if {![llength $more]} {
                continue
            }
            set grown [lsort -real -unique [concat $related $more]]
            if {$round == $pulse_rounds || [llength $grown] > $largest_pulse} {
                error "the pulse width table misses the flop between grid points after\
                    $round refinement round(s): $worst"
            }
            lset known $index $related
            lset grids $index $grown
            lappend still $index
        }
        set open $still
    }

    set timing {}
    foreach group $groups related $grids index [::etchar::constraint::Count [llength $groups]] {
        lappend timing [dict get $group pin] [dict create related_pin [dict get $group related] \
            timing_type [dict get $group type] comment [Comment $group] index_1 $related \
            related_output_pin [dict get $roles output] \
            tables [dict map {kind rows} [dict get $tables $index] {lmap row $rows {lindex $row 0}}]]
    }
    return $timing
}

# Search points of every side of a pulse width group at the given transitions, each
# guessed from the group's table at the transitions before where they are given.
proc ::etchar::flop::PulseSearches {context roles group rows load bracket have seen_name before {origins {}}} {
    upvar 1 $seen_name seen
    set points {}
    foreach entry [dict get $group entries] {
        lassign $entry - kind sides
        foreach which $sides {
            set guess {}
            if {[llength $before]} {
                set guess [list $before {} [Traced {SideTable $context $kind $which $before {""} \
                    $have} $origins]]
            }
            lappend points {*}[Searches $context $roles $kind $which $rows {""} $load $bracket \
                $have seen $guess]
        }
    }
    return $points
}

# A pulse width group's tables in seconds: kind -> one row of one value a transition,
# the largest over the sides.
proc ::etchar::flop::PulseTables {context group related results} {
    set tables {}
    foreach entry [dict get $group entries] {
        lassign $entry table kind sides
        set found [lmap which $sides {
            dict create $table [SideTable $context $kind $which $related {""} $results]
        }]
        dict set tables $table [dict get [::etchar::sequential::largest $found] $table]
    }
    return $tables
}

# LIBERTY CELL

# timing: the constraint and pulse width groups as {pin group}, in seconds.
proc ::etchar::flop::cell {context roles results states clocked cleared_tables clear_states timing search_load bracket} {
    set facts [dict get $context facts]
    set time [dict get $facts time_scale]
    set farad [dict get $facts capacitance_scale]
    set watt [dict get $facts power_scale]
    set vdd [dict get $context corner vdd]
    set clock [dict get $roles clock]
    set clear [dict get $roles clear]
    set output [dict get $roles output]
    set transitions [dict get $context transitions]
    set loads [dict get $context loads]

    # leakage of every stored state
    set leakage {}
    set index 0
    foreach state $states {
        set watts [lindex [::etchar::reduce::leakage $results [list h.$index]] 0]
        lappend leakage [list [::etchar::function::when $state] [expr {$watts / $watt}]]
        incr index
    }

    # constraint groups by pin, in the library's time unit
    set groups {}
    foreach {pin group} $timing {
        set scaled [dict get $group tables]
        dict for {kind rows} $scaled {
            if {[dict exists $group index_2]} {
                dict set scaled $kind [::etchar::stage::Scale $rows $time]
            } else {
                dict set scaled $kind [lmap value $rows {expr {$value / $time}}]
            }
        }
        dict set group tables $scaled
        foreach key {index_1 index_2} {
            if {[dict exists $group $key]} {
                dict set group $key [lmap value [dict get $group $key] {expr {$value / $time}}]
            }
        }
        if {[dict exists $group indices]} {
            dict set group indices [dict map {kind pair} [dict get $group indices] {
                lmap index $pair {lmap value $index {expr {$value / $time}}}
            }]
        }
        dict lappend groups $pin $group
    }

    # input pins
    set pins {}
    set inputs [dict get $context inputs]
    foreach pin $inputs {
        set entry [::etchar::stage::input_pin $context $results $pin 0]
        if {$pin eq $clock} {
            dict set entry clock 1
        }
        if {[dict exists $groups $pin]} {
            dict set entry timing [dict get $groups $pin]
        }
        lappend pins $entry
    }

    # output pin: the clock arc, and the clear arc with one group a clock level
    set arcs {}
    set scaled {}
    foreach kind {cell_rise rise_transition cell_fall fall_transition} {
        dict set scaled $kind [::etchar::stage::Scale [dict get $clocked $kind] $time]
    }
    lappend arcs [dict create related_pin $clock sense non_unate when "" sdf_cond "" \
        timing_type rising_edge index_1 $transitions index_2 $loads tables $scaled \
        comment "clock to output, the data loaded at the rising edge"]
    if {$clear ne ""} {
        set slowest [::etchar::sequential::largest $cleared_tables]
        set comment "clear to output, the slowest of [llength $clear_states] clock and data states,\
            with their largest transition"
        lappend arcs [ClearArc $clear $slowest "" $transitions $loads $time $comment]
        foreach level {0 1} {
            set chosen {}
            foreach side $clear_states tables $cleared_tables {
                if {[dict get $side $clock] == $level} {
                    lappend chosen $tables
                }
            }
            set side [dict create $clock $level]
            lappend arcs [ClearArc $clear [::etchar::sequential::largest $chosen] $side $transitions \
                $loads $time "clear to output with the clock [expr {$level ? "high" : "low"}], the slowest data state"]
        }
    }
    lappend pins [dict create name $output direction output \
        function [lindex [dict get $roles names] [dict get $context cleared]] \
        max_capacitance [lindex $loads end] timing $arcs]

    set netlist [dict get $context netlist]
    set comment "[dict get $context cell]: etchar, [dict get $context variant], from\
        [::etchar::kit::portable [dict get $netlist source]] line [dict get $netlist line];\
        constraints and pulse widths searched at [format %.6g [expr {$search_load / $farad}]]\
        on the output, within [format %.4g [expr {$bracket * 1e9}]] ns of the clock edge"
    set ff [dict create names [dict get $roles names] clocked_on $clock next_state [dict get $roles data]]
    if {[dict get $roles clear_function] ne ""} {
        dict set ff clear [dict get $roles clear_function]
    }
    dict create name [dict get $context cell] area [dict get $context area] \
        comment $comment leakage $leakage ff $ff pins $pins
}

proc ::etchar::flop::ClearArc {clear tables side transitions loads time comment} {
    set scaled {}
    dict for {kind rows} $tables {
        dict set scaled $kind [::etchar::stage::Scale $rows $time]
    }
    dict create related_pin $clear sense positive_unate \
        when [::etchar::function::when $side] sdf_cond [::etchar::function::sdf_cond $side] \
        timing_type clear index_1 $transitions index_2 $loads tables $scaled comment $comment
}

proc ::etchar::flop::Comment {group} {
    switch -- [dict get $group type] {
        setup_rising {
            return "setup: the latest data edge before the clock edge at which the flop\
                loads it with a clock to output delay at most 10% above that with the data\
                far from the edge"
        }
        hold_rising {
            return "hold: the earliest data edge after the clock edge at which the flop\
                keeps the data it had, with a clock to output delay at most 10% above that\
                with the data far from the edge"
        }
        recovery_rising {
            return "recovery: the latest release of the clear before the clock edge at\
                which the flop loads the data with a clock to output delay at most 10%\
                above that with the release far from the edge"
        }
        removal_rising {
            return "removal: the earliest release of the clear after the clock edge at which\
                the output stays within 10% of the supply of its cleared level"
        }
        min_pulse_width {
            return "pulse width: the shortest pulse after which the flop loads or clears\
                correctly, with a clock to output delay at most 10% above that of a long\
                pulse; where the shortest full-swing pulse works, its width"
        }
    }
}
