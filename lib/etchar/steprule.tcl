package require etchar::stage 0.1
package require etchar::sequential 0.1
package require etchar::cells 0.1
package require etchar::pool 0.1
package require etchar::bisect 0.1
package provide etchar::steprule 0.1

# The own check of the step rule and the settle windows: delays and transitions of the
# build's decks against the same decks at a 0.1 ps step, and against the same decks with
# every settle part half as long again, at three places of a cell's grid.
namespace eval ::etchar::steprule {
    variable bound 0.1e-12      ;# the specification's bound between two simulations
    variable fine 0.1e-12       ;# the step of the second simulation
    variable longer 1.5         ;# the settle parts of the third, as a share of the build's
}

# PLACES

# The three places of a grid, {transition load} each: the fast corner (first edge and
# load), the slow corner (last edge and load) and a fast edge into the largest load,
# where a step that followed the load alone missed by up to 0.38 ps.
proc ::etchar::steprule::places {transitions loads} {
    if {![llength $transitions] || ![llength $loads]} {
        error "a grid without transitions or loads has no places"
    }
    list [list [lindex $transitions 0] [lindex $loads 0]] \
        [list [lindex $transitions end] [lindex $loads end]] \
        [list [lindex $transitions 0] [lindex $loads end]]
}

# A deck with the maximum step of every transient set to the fine step, detuned as the
# rule's steps are. A deck without a transient line that gives a maximum step fails.
proc ::etchar::steprule::refined {text} {
    variable fine
    set count [regsub -all -line {^(\s*tran \S+ \S+ 0) \S+\s*$} $text \
        "\\1 [::etchar::decks::Time [::etchar::decks::detuned $fine]]" result]
    if {!$count} {
        error "a deck needs a transient line with a maximum step to refine"
    }
    return $result
}

# POINTS

# Each place as three points, {id text keys} each: the build's deck, the same at the
# fine step (id.fine) and with longer settle parts (id.settle). builder: a command
# prefix that takes a context and an id and gives the deck.
proc ::etchar::steprule::Triple {context id keys builder} {
    variable longer
    set text [{*}$builder $context $id]
    set fine [refined [{*}$builder $context $id.fine]]
    set settled [{*}$builder [dict replace $context window_scale $longer] $id.settle]
    if {[string first "@ $id.settle " $settled] < 0} {
        error "the deck of point $id echoes no result under its id"
    }
    list [list $id $text $keys] [list $id.fine $fine $keys] [list $id.settle $settled $keys]
}

# The points of a gate: its first input on the first side state of its arc, and every
# state of a three-state enable. results: the gate's phase-one results.
proc ::etchar::steprule::gate_points {context results} {
    set inputs [dict get $context inputs]
    set output [lindex [dict get $context outputs] 0]
    lassign [::etchar::stage::logic $context $results] rows logic
    set context [::etchar::stage::with_own $context $results]
    set pin [lindex $inputs 0]
    set places [places [::etchar::stage::seconds $context] [::etchar::stage::farads $context]]
    set points {}
    set entry [lindex [dict get $logic $output arcs $pin] 0]
    set vector [dict merge [dict get $entry side] [dict create $pin 0]]
    foreach place $places {
        lassign $place transition load
        set id [::etchar::reduce::delay_id $pin 0 $transition $load]
        lappend points {*}[Triple $context $id [::etchar::decks::delay_keys] [list apply \
            {{pin vector sense transition load output context id} {
                ::etchar::decks::delay_point $context $id $pin $vector $sense $transition \
                    $load $output
            }} $pin $vector [dict get $entry sense] $transition $load $output]]
    }
    dict for {enable states} [dict get $logic $output enables] {
        set state 0
        foreach entry $states {
            set enabling [dict get $entry enabling]
            set vector [dict merge [dict get $entry side] [dict create $enable [expr {!$enabling}]]]
            foreach place $places {
                lassign $place transition load
                set id [::etchar::reduce::enable_id $enable $state $transition $load]
                lappend points {*}[Triple $context $id [::etchar::decks::three_state_keys] \
                    [list apply {{enable vector driven enabling transition load output context id} {
                        ::etchar::decks::three_state_point $context $id $enable $vector \
                            $driven $enabling $transition $load $output
                    }} $enable $vector [dict get $entry driven] $enabling $transition $load \
                    $output]]
            }
            incr state
        }
    }
    return $points
}

# The points of a flop: its clock arc at the three places.
proc ::etchar::steprule::flop_points {context} {
    set roles [::etchar::sequential::roles [dict get $context definition]]
    dict set context cleared 0
    dict set context active [dict get $roles active]
    set points {}
    foreach place [places [::etchar::stage::seconds $context] [::etchar::stage::farads $context]] {
        lassign $place transition load
        set id [::etchar::reduce::delay_id [dict get $roles clock] 0 $transition $load]
        lappend points {*}[Triple $context $id [::etchar::decks::delay_keys] [list apply \
            {{roles transition load context id} {
                ::etchar::sequential::clock_point $context $roles $id $transition $load
            }} $roles $transition $load]]
    }
    return $points
}

# The keys compared of a point: delays and transitions of both edges, or of an enable
# point its enable delay and slew and its disable delay.
proc ::etchar::steprule::Keys {id} {
    if {[string match e.* $id]} {
        return {enable_delay enable_slew disable_delay}
    }
    return {delay_first slew_first delay_second slew_second}
}

# COMPARISON

# results: id -> values of one circuit, with each id's twin of the given kind (fine or
# settle). Returns rows {label build twin}, one a compared key. A point without its
# twin, or a key missing from either, fails.
proc ::etchar::steprule::rows {circuit results twin} {
    set rows {}
    dict for {id values} $results {
        if {[string match *.fine $id] || [string match *.settle $id]} {
            continue
        }
        if {![dict exists $results $id.$twin]} {
            error "$circuit: point $id has no $twin twin"
        }
        foreach key [Keys $id] {
            foreach name [list $id $id.$twin] {
                if {![dict exists $results $name $key]} {
                    error "$circuit: point $name has no $key"
                }
            }
            lappend rows [list "$circuit $id $key" [dict get $values $key] \
                [dict get $results $id.$twin $key]]
        }
    }
    if {![llength $rows]} {
        error "$circuit: no points to compare"
    }
    return $rows
}

# rows: {label build twin}. Returns {worst_label worst_error misses}, a miss being a
# row whose two values differ by more than the bound, with its error. ngspice prints six
# digits, so two values of 10 ns and more that differ by one printed unit differ by
# 0.1 ps plus a rounding error of the doubles, which half an attosecond on the bound
# leaves out. The comparison is the bisection check's; an empty or non-numeric value
# fails.
proc ::etchar::steprule::compare {rows} {
    variable bound
    lassign [::etchar::bisect::compare $rows [expr {$bound + 0.5e-18}]] worst worst_error labels
    set misses {}
    foreach row $rows {
        lassign $row label build twin
        if {$label in $labels} {
            lappend misses [format "%s %.3f ps" $label [expr {abs($build - $twin) * 1e12}]]
        }
    }
    list $worst $worst_error $misses
}

# COMMAND

# Checks the cells of one variant at one corner. Returns the report lines; raises an
# error that holds them and names each miss.
proc ::etchar::steprule::check {variant corner cells build} {
    variable bound
    if {![llength $cells]} {
        error "no cells to check"
    }
    set build [::etchar::stage::settings $build]
    ::etchar::cache::use_build $build
    set definitions [::etchar::cells::load [file join $::etchar::stage::root cells cells.tcl]]
    set gates {}
    set circuits {}
    foreach cell $cells {
        set definition [::etchar::cells::get $definitions $cell]
        set context [::etchar::stage::context $variant $corner $cell $definition $build]
        if {[::etchar::cells::is_sequential $definition]} {
            lappend circuits [::etchar::stage::circuit $context [flop_points $context]]
        } else {
            dict set gates $cell $context
        }
    }
    set run [::etchar::files::run_folder $build steprule.$variant.$corner]
    try {
        # the gates' truth tables give their arcs and enable states
        set truths {}
        dict for {cell context} $gates {
            lappend truths [::etchar::stage::circuit $context [::etchar::stage::phase_one $context]]
        }
        set outcome [::etchar::pool::run $truths $run]
        dict for {cell context} $gates {
            lassign [dict get $outcome [::etchar::stage::circuit_name $context]] status results
            if {$status ne "ok"} {
                error "$cell: truth table: $results"
            }
            # enable points, whose long windows dominate, run in a circuit of their own
            set points [gate_points $context $results]
            set circuit [::etchar::stage::circuit $context \
                [lsearch -all -inline -not -glob -index 0 $points e.*]]
            lappend circuits $circuit
            set enable [lsearch -all -inline -glob -index 0 $points e.*]
            if {[llength $enable]} {
                lappend circuits [dict replace $circuit name [dict get $circuit name].enable \
                    points $enable]
            }
        }
        set outcome [::etchar::pool::run $circuits $run]
    } finally {
        ::etchar::pool::finish
    }
    ::etchar::files::tidy $run

    set failures {}
    set report {}
    set misses {}
    foreach {twin text} [list fine [format "a %.3g ps step" [expr {$::etchar::steprule::fine * 1e12}]] \
            settle [format "settle parts %.3g times as long" $::etchar::steprule::longer]] {
        set rows {}
        foreach circuit $circuits {
            set name [dict get $circuit name]
            lassign [dict get $outcome $name] status results
            if {$status ne "ok"} {
                lappend failures "$name: $results"
                continue
            }
            lappend rows {*}[rows $name $results $twin]
        }
        if {[llength $failures]} {
            error [join [lsort -unique $failures] \n]
        }
        lassign [compare $rows] worst worst_error found
        lappend report [format "%s %s: %d values of the build's decks against %s;\
            worst %s, %.3f ps against the bound of %.3g ps" $variant $corner [llength $rows] \
            $text $worst [expr {$worst_error * 1e12}] [expr {$bound * 1e12}]]
        lappend misses {*}[lmap miss $found {string cat $miss " ($twin) misses the bound"}]
    }
    if {[llength $misses]} {
        return -code error -errorcode {ETCHAR MISS} "[join $report \n]\n[join $misses \n]"
    }
    return $report
}
