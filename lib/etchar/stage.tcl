package require etchar::kit 0.1
package require etchar::netlist 0.1
package require etchar::header 0.1
package require etchar::cells 0.1
package require etchar::corners 0.1
package require etchar::function 0.1
package require etchar::decks 0.1
package require etchar::cache 0.1
package require etchar::pool 0.1
package require etchar::reduce 0.1
package require etchar::liberty 0.1
package require etchar::flop 0.1
package require etchar::files 0.1
package provide etchar::stage 0.1

namespace eval ::etchar::stage {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    # Refinement target: 0.8 of the arc bound of 5% or 2 ps, which leaves room for the
    # few tenths of a percent between our runs and another simulation of the same point.
    variable share 0.04
    variable floor 1.6e-12
    variable rounds 3          ;# refinement rounds after the first grid
    # Entries a delay, transition or three-state index may grow to. hd inv_8 at
    # ss_100C_1v40, whose kit index runs from 10 ps to 10 ns and 0.5 fF to 3.26 pF,
    # holds the target with 20 transitions and 18 loads; the constraint tables keep
    # their own limit of 16.
    variable largest_index 24
    # An interval whose middle misses by r times the target is split into
    # ceil(sqrt(1.25 r)) equal parts, at least two, because the bilinear error falls
    # with the square of the interval; the quarter covers a curve that is not quite a
    # parabola. Halving alone grew hd inv_8 at ss_100C_1v40, whose kit index runs from
    # 10 ps to 10 ns, past 16 transitions on its last interval (10.2 times the bound).
    variable split_margin 1.25
    variable done {}           ;# progress of the running round, by circuit
}

# VARIANTS

proc ::etchar::stage::variant {name} {
    switch -- $name {
        hd_plain {return {library hd netlist plain}}
        hdll_plain {return {library hdll netlist plain}}
        hd - hdll {
            error "variant $name needs extracted netlists, which etchar does not build yet"
        }
    }
    error "variant '$name' is not one of hd hd_plain hdll hdll_plain"
}

proc ::etchar::stage::models {} {
    set root [::etchar::kit::PdkRoot]
    set path [file join $root sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        error "device models $path are missing"
    }
    return $path
}

proc ::etchar::stage::plain_netlist {library cell} {
    if {$library eq "hd"} {
        return [::etchar::netlist::hd_subckt hd $cell]
    }
    return [::etchar::netlist::cdl_subckt $library $cell]
}

# FACTS

# Header facts with the scales etchar works in (seconds, farads, watts).
proc ::etchar::stage::facts {path} {
    set facts [::etchar::header::facts $path]
    dict set facts time_scale [::etchar::liberty::unit_scale [dict get $facts time_unit]]
    lassign [dict get $facts capacitive_load_unit] amount unit
    dict set facts capacitance_scale [expr {$amount * [::etchar::liberty::unit_scale 1$unit]}]
    dict set facts power_scale [::etchar::liberty::unit_scale [dict get $facts leakage_power_unit]]
    return $facts
}

# The window estimate assumes tt at 1.8 V; slower corners stretch it.
proc ::etchar::stage::settle_scale {corner} {
    set scale [expr {pow(1.8 / [dict get $corner vdd], 2)}]
    if {[dict get $corner process] eq "ss"} {
        set scale [expr {$scale * 1.6}]
    }
    return $scale
}

# CELL CONTEXT

proc ::etchar::stage::context {variant_name corner_name cell definition {build ""}} {
    if {$build eq ""} {
        set build [default_build]
    }
    set variant [variant $variant_name]
    set library [dict get $variant library]
    set corner [::etchar::corners::parse $corner_name]
    set shipped [::etchar::kit::liberty_path $library $corner_name]
    set facts [facts $shipped]

    set netlist [plain_netlist $library $cell]
    set inputs [dict get $definition inputs]
    set outputs [dict get $definition outputs]
    ::etchar::netlist::check $netlist [concat $inputs $outputs $::etchar::cells::supplies]
    set path [file join $build netlists $variant_name $cell.spice]
    ::etchar::netlist::write $netlist $path
    dict set netlist path $path

    set full [::etchar::kit::full_name $library $cell]
    set grid [::etchar::header::cell_grid $shipped $full]
    set output [lindex $outputs 0]
    if {![dict exists $grid $output]} {
        error "$shipped: cell $full has no delay tables on $output to take the grid from"
    }
    set farad [dict get $facts capacitance_scale]
    set transitions [dict get $grid $output index_1]
    set loads [dict get $grid $output index_2]

    set model_path [models]
    dict create variant $variant_name library $library cell $full short $cell \
        definition $definition corner $corner facts $facts shipped $shipped \
        netlist $netlist inputs $inputs outputs $outputs \
        transitions $transitions loads $loads \
        largest_load [expr {[lindex $loads end] * $farad}] \
        settle_scale [settle_scale $corner] \
        models ".lib \"$model_path\" [dict get $corner process]" \
        files [concat [::etchar::cache::model_files $model_path [dict get $corner process]] \
            [list $path]] \
        area [::etchar::kit::lef_area $library $cell]
}

# A three-state output's load index is a total capacitance, so no index may lie below
# the output's own capacitance (own: output -> farads): one below it is raised to it,
# rounded up to 1e-6 of the library's unit. hdll ebufn_2 at ff_100C_1v95: the kit's
# first index 3.51 fF, Z's own 3.83 fF.
proc ::etchar::stage::FloorLoads {context own} {
    set scale [dict get $context facts capacitance_scale]
    set least 0.0
    foreach output [::etchar::decks::ThreeState $context] {
        if {[dict exists $own $output]} {
            set least [expr {max($least, [dict get $own $output])}]
        }
    }
    set floor [expr {ceil($least / $scale * 1e6 - 1e-6) / 1e6}]
    lsort -real -unique [lmap load [dict get $context loads] {
        expr {$load * $scale < $least ? [format %.6g $floor] : $load}
    }]
}

proc ::etchar::stage::seconds {context} {
    set scale [dict get $context facts time_scale]
    lmap value [dict get $context transitions] {expr {$value * $scale}}
}

proc ::etchar::stage::farads {context} {
    set scale [dict get $context facts capacitance_scale]
    lmap value [dict get $context loads] {expr {$value * $scale}}
}

# PHASE ONE: TRUTH TABLE, LEAKAGE, PIN CAPACITANCE

# Capacitance is taken at the middle of the grid, input edge and load alike.
proc ::etchar::stage::phase_one {context} {
    set inputs [dict get $context inputs]
    set outputs [dict get $context outputs]
    set transitions [seconds $context]
    set loads [farads $context]
    set transition [lindex $transitions [expr {[llength $transitions] / 2}]]
    set load [lindex $loads [expr {[llength $loads] / 2}]]

    set pulled [ThreeStatePins $context]
    set points {}
    set index 0
    foreach vector [::etchar::function::vectors $inputs] {
        set id t.$index
        lappend points [list $id [::etchar::decks::truth_point $context $id $vector] \
            [::etchar::decks::truth_keys $outputs [dict keys $pulled]]]
        incr index
    }

    # a three-state output's own capacitance, at every vector where it is stated to float
    set vectors [::etchar::function::vectors $inputs]
    dict for {output condition} $pulled {
        foreach index [Floating $inputs $condition] {
            set id o.$output.$index
            lappend points [list $id [::etchar::decks::output_capacitance_point $context $id \
                $output [lindex $vectors $index] $transition $load] [::etchar::decks::capacitance_keys]]
        }
    }
    foreach pin $inputs {
        set others [lsearch -all -inline -exact -not $inputs $pin]
        set index 0
        foreach side [::etchar::function::vectors $others] {
            set vector [dict merge $side [dict create $pin 0]]
            set id c.$pin.$index
            lappend points [list $id [::etchar::decks::capacitance_point $context $id $pin $vector \
                $transition $load [lindex $outputs 0]] [::etchar::decks::capacitance_keys]]
            incr index
        }
    }
    return $points
}

# Three-state outputs of the cell definition and the condition stated for each.
proc ::etchar::stage::ThreeStatePins {context} {
    dict get $context definition three_state
}

# Indices of the input vectors at which a three-state condition holds.
proc ::etchar::stage::Floating {inputs condition} {
    set result {}
    set index 0
    foreach vector [::etchar::function::vectors $inputs] {
        if {[::etchar::function::evaluate $condition $vector]} {
            lappend result $index
        }
        incr index
    }
    return $result
}

# The circuit of a cell context: its name, frame deck and the files the frame reads.
proc ::etchar::stage::circuit {context {points {}}} {
    dict create name [circuit_name $context] frame [::etchar::decks::frame $context] \
        files [dict get $context files] points $points
}

proc ::etchar::stage::circuit_name {context} {
    return [dict get $context short].[dict get $context variant].[dict get $context corner name]
}

# Truth table rows, functions and arcs from the phase-one results.
proc ::etchar::stage::logic {context results} {
    set inputs [dict get $context inputs]
    set vdd [dict get $context corner vdd]
    set pulled [ThreeStatePins $context]
    set rows {}
    set index 0
    foreach vector [::etchar::function::vectors $inputs] {
        set values {}
        foreach output [dict get $context outputs] {
            set where "[dict get $context cell] at $vector"
            if {[dict exists $pulled $output]} {
                dict set values $output [::etchar::function::three_state_level \
                    [dict get $results t.$index level_${output}_low] \
                    [dict get $results t.$index level_${output}_high] $vdd $where]
            } else {
                dict set values $output [::etchar::function::level \
                    [dict get $results t.$index level_$output] $vdd $where]
            }
        }
        lappend rows [list $vector $values]
        incr index
    }
    set logic {}
    foreach output [dict get $context outputs] {
        set expression [::etchar::function::expression $inputs $output $rows]
        set stated [dict get $context definition function]
        if {[dict exists $stated $output]} {
            ::etchar::function::agree [dict get $context cell] $output [dict get $stated $output] $rows
        }
        set entry [dict create function $expression \
            arcs [::etchar::function::arcs $inputs $output $rows] three_state "" enables {}]
        # An output the definition does not call three-state is read free only. Where it
        # floats it usually settles between the rails and fails as undecided (ebufn_2's Z
        # read 0.35 V), but a floating level near a rail would pass as driven.
        if {[dict exists $pulled $output]} {
            ::etchar::function::agree_three_state [dict get $context cell] $output \
                [dict get $pulled $output] $rows
            dict set entry three_state [::etchar::function::expression $inputs $output $rows 1]
            dict set entry enables [::etchar::function::enable_arcs $inputs $output $rows]
        }
        dict set logic $output $entry
    }
    list $rows $logic
}

# The own capacitance of each three-state output in farads: charge over swing with the
# driver off, the largest of its states, rise and fall averaged, because Liberty gets
# one capacitance for the pin and the deck subtracts that same value from the load index.
proc ::etchar::stage::own_capacitance {context results} {
    set inputs [dict get $context inputs]
    set result {}
    dict for {output condition} [ThreeStatePins $context] {
        set ids [lmap index [Floating $inputs $condition] {string cat o.$output.$index}]
        set capacitance [::etchar::reduce::capacitance $results $ids [dict get $context corner vdd]]
        dict set result $output [expr {([dict get $capacitance rise] + [dict get $capacitance fall]) / 2.0}]
    }
    return $result
}

# The context with each three-state output's own capacitance and the load indices
# raised to it, as every delay point of the cell is placed.
proc ::etchar::stage::with_own {context results} {
    set own [own_capacitance $context $results]
    dict set context own_capacitance $own
    dict set context loads [FloorLoads $context $own]
    return $context
}

# PHASE TWO: DELAY POINTS

# Input edge and load of every place of the grid and of the middle of each grid cell.
proc ::etchar::stage::places {context} {
    set transitions [seconds $context]
    set loads [farads $context]
    set places {}
    foreach {edges columns} [list $transitions $loads [::etchar::reduce::midpoints $transitions] \
            [::etchar::reduce::midpoints $loads]] {
        foreach transition $edges {
            foreach load $columns {
                lappend places $transition $load
            }
        }
    }
    return $places
}

# Every delay point of the grid and of the middle of each grid cell that is not in have
# yet.
proc ::etchar::stage::phase_two {context logic have} {
    set places [places $context]
    set points {}
    set seen {}
    foreach output [dict get $context outputs] {
        dict for {pin states} [dict get $logic $output arcs] {
            set state 0
            foreach entry $states {
                set vector [dict merge [dict get $entry side] [dict create $pin 0]]
                foreach {transition load} $places {
                    set id [::etchar::reduce::delay_id $pin $state $transition $load]
                    if {![New $id $have seen]} {
                        continue
                    }
                    lappend points [list $id [::etchar::decks::delay_point $context $id \
                        $pin $vector [dict get $entry sense] $transition $load $output] \
                        [::etchar::decks::delay_keys]]
                }
                incr state
            }
        }
        dict for {pin states} [dict get $logic $output enables] {
            set state 0
            foreach entry $states {
                set enabling [dict get $entry enabling]
                set vector [dict merge [dict get $entry side] [dict create $pin [expr {!$enabling}]]]
                foreach {transition load} $places {
                    set id [::etchar::reduce::enable_id $pin $state $transition $load]
                    if {![New $id $have seen]} {
                        continue
                    }
                    lappend points [list $id [::etchar::decks::three_state_point $context $id \
                        $pin $vector [dict get $entry driven] $enabling $transition $load $output] \
                        [::etchar::decks::three_state_keys]]
                }
                incr state
            }
        }
    }
    return $points
}

# Whether a point is neither simulated yet nor already listed, and lists it.
proc ::etchar::stage::New {id have seen_name} {
    upvar 1 $seen_name seen
    if {[dict exists $have $id] || [dict exists $seen $id]} {
        return 0
    }
    dict set seen $id 1
    return 1
}

# Where the table misses its own simulation at the middle of a grid cell by more than
# the refinement target, the grid gains that cell's middle input edge and load.
proc ::etchar::stage::refine {context logic results} {
    variable share
    variable floor
    set facts [dict get $context facts]
    set derate [dict get $facts slew_derate_from_library]
    set vdd [dict get $context corner vdd]
    set transitions [seconds $context]
    set loads [farads $context]
    set misses {}
    foreach output [dict get $context outputs] {
        dict for {pin states} [dict get $logic $output arcs] {
            set grid [::etchar::reduce::state_tables $results $pin $states $transitions $loads $derate $vdd]
            set middle [::etchar::reduce::state_tables $results $pin $states \
                [::etchar::reduce::midpoints $transitions] [::etchar::reduce::midpoints $loads] $derate $vdd]
            set senses [lmap entry $states {dict get $entry sense}]
            foreach miss [Axes $grid $transitions $loads \
                    [::etchar::reduce::interpolation_misses $grid $middle $share $floor {} $senses]] {
                lappend misses [lreplace $miss 4 4 "$pin to $output [lindex $miss 4]"]
            }
        }
        dict for {pin states} [dict get $logic $output enables] {
            set grid [::etchar::reduce::three_state_tables $results $pin $states $transitions $loads $derate $vdd]
            set middle [::etchar::reduce::three_state_tables $results $pin $states \
                [::etchar::reduce::midpoints $transitions] [::etchar::reduce::midpoints $loads] $derate $vdd]
            set labels {}
            for {set state 0} {$state < [llength $states]} {incr state} {
                lappend labels "state $state"
            }
            foreach miss [Axes $grid $transitions $loads \
                    [::etchar::reduce::interpolation_misses $grid $middle $share $floor $labels]] {
                lappend misses [lreplace $miss 4 4 "$pin to $output [lindex $miss 4]"]
            }
        }
    }
    Parts $misses
}

# The axes a missed grid cell is split along. Each axis's bilinear error at the cell,
# h^2 f'' / 8 from the grid's own second differences over the two grid lines that
# bound it, is taken against the target there, the largest over the tables (grid: a
# list of dicts kind -> table). An axis whose estimate is at least twice the other's
# explains the miss and is split alone; otherwise both are. Returns the misses, each
# with its axes (rows, columns or both) appended. hd inv_8 at ss_100C_1v40 misses
# along its transitions (10 ps to 10 ns), where splitting its loads too ran them past
# the entry limit.
proc ::etchar::stage::Axes {grid transitions loads misses} {
    if {![llength $misses]} {
        return {}
    }
    set along_rows {}
    set along_columns {}
    foreach tables $grid {
        dict for {kind table} $tables {
            if {[string match source_* $kind]} {
                continue
            }
            set rows [Relative [::etchar::constraint::estimates $transitions $loads $table related] \
                [::etchar::constraint::lines $table related]]
            set columns [Relative [::etchar::constraint::estimates $transitions $loads $table constrained] \
                $table]
            set along_rows [Larger $along_rows $rows]
            set along_columns [Larger $along_columns $columns]
        }
    }
    lmap miss $misses {
        lassign $miss row column
        # along_rows holds a line a load, each an estimate a transition interval
        set by_rows [expr {max([lindex $along_rows $column $row],
            [lindex $along_rows [expr {$column + 1}] $row])}]
        set by_columns [expr {max([lindex $along_columns $row $column],
            [lindex $along_columns [expr {$row + 1}] $column])}]
        if {$by_rows > 0 && $by_rows >= 2.0 * $by_columns} {
            set axes rows
        } elseif {$by_columns > 0 && $by_columns >= 2.0 * $by_rows} {
            set axes columns
        } else {
            set axes both
        }
        linsert $miss end $axes
    }
}

# Estimates of grid lines against the target at each interval: the larger of share of
# the interval's mean magnitude and the floor.
proc ::etchar::stage::Relative {estimates lines} {
    variable share
    variable floor
    lmap line $estimates values $lines {
        set result {}
        foreach estimate $line low [lrange $values 0 end-1] high [lrange $values 1 end] {
            lappend result [expr {abs($estimate)
                / max($share * (abs($low) + abs($high)) / 2.0, $floor)}]
        }
        set result
    }
}

proc ::etchar::stage::Larger {one two} {
    if {![llength $one]} {
        return $two
    }
    lmap mine $one theirs $two {
        lmap a $mine b $theirs {expr {max($a, $b)}}
    }
}

# Parts a missed interval is split into, from misses {row column error bound text
# ?axes?}: returns {ROWS COLUMNS WORST}, ROWS and COLUMNS dicts interval -> parts (the
# most any miss of the interval asks), WORST the text of the miss furthest past its
# bound. A miss without axes splits both.
proc ::etchar::stage::Parts {misses} {
    variable split_margin
    set rows {}
    set columns {}
    set worst ""
    set furthest 0.0
    foreach miss $misses {
        lassign $miss row column error bound text axes
        if {![string is double -strict $error] || ![string is double -strict $bound] || $bound <= 0} {
            error "a miss of interval $row, $column gives error '$error' and bound '$bound'"
        }
        if {$axes eq ""} {
            set axes both
        }
        if {$axes ni {rows columns both}} {
            error "a miss of interval $row, $column names the axes '$axes'"
        }
        set ratio [expr {$error / $bound}]
        set parts [expr {max(2, int(ceil(sqrt($split_margin * $ratio))))}]
        foreach axis {rows columns} interval [list $row $column] {
            if {$axes ne "both" && $axes ne $axis} {
                continue
            }
            if {![dict exists [set $axis] $interval] || [dict get [set $axis] $interval] < $parts} {
                dict set $axis $interval $parts
            }
        }
        if {$ratio > $furthest} {
            set furthest $ratio
            set worst $text
        }
    }
    list $rows $columns $worst
}

# Index values with the given intervals split: intervals is a dict interval -> parts,
# each interval cut into that many equal parts.
proc ::etchar::stage::Split {values intervals} {
    set result {}
    set index 0
    foreach value $values {
        lappend result $value
        if {[dict exists $intervals $index]} {
            set parts [dict get $intervals $index]
            if {![string is integer -strict $parts] || $parts < 2} {
                error "interval $index cannot be split into '$parts' parts"
            }
            if {$index >= [llength $values] - 1} {
                error "interval $index lies past the index's last value"
            }
            set next [lindex $values [expr {$index + 1}]]
            for {set part 1} {$part < $parts} {incr part} {
                lappend result [expr {($value * ($parts - $part) + $next * $part) / double($parts)}]
            }
        }
        incr index
    }
    return $result
}

# Index values with each listed interval halved.
proc ::etchar::stage::Insert {values intervals} {
    set halves {}
    foreach interval $intervals {
        dict set halves $interval 2
    }
    Split $values $halves
}

# REDUCTION TO A LIBERTY CELL

proc ::etchar::stage::liberty_cell {context rows logic results} {
    set facts [dict get $context facts]
    set time [dict get $facts time_scale]
    set farad [dict get $facts capacitance_scale]
    set watt [dict get $facts power_scale]
    set vdd [dict get $context corner vdd]
    set derate [dict get $facts slew_derate_from_library]
    set inputs [dict get $context inputs]
    set transitions [dict get $context transitions]
    set loads [dict get $context loads]

    # leakage at every input vector
    set ids {}
    for {set index 0} {$index < [llength $rows]} {incr index} {
        lappend ids t.$index
    }
    set leakage {}
    foreach row $rows id $ids {
        set floating 0
        dict for {output value} [lindex $row 1] {
            if {$value eq "Z"} {
                set floating 1
            }
        }
        if {$floating} {
            set watts [::etchar::reduce::floating_leakage $results $id]
        } else {
            set watts [lindex [::etchar::reduce::leakage $results [list $id]] 0]
        }
        lappend leakage [list [::etchar::function::when [lindex $row 0]] [expr {$watts / $watt}]]
    }

    # input pins
    set floating [expr {[dict size [ThreeStatePins $context]] > 0}]
    set pins [lmap pin $inputs {input_pin $context $results $pin $floating}]

    # output pins: per-state arcs and the default arcs of each pair, one a sense
    set report {}
    foreach output [dict get $context outputs] {
        set arcs {}
        set enable_pins [Names [dict get $logic $output three_state]]
        dict for {pin states} [dict get $logic $output arcs] {
            set per_state [::etchar::reduce::state_tables $results $pin $states \
                [seconds $context] [farads $context] $derate $vdd]
            set fastest [::etchar::reduce::contamination $per_state]
            set defaults [::etchar::reduce::defaults $per_state [lmap entry $states {dict get $entry sense}]]
            foreach {sense own slowest} $defaults {
                set scaled {}
                foreach kind {cell_rise rise_transition cell_fall fall_transition} {
                    dict set scaled $kind [Scale [dict get $slowest $kind] $time]
                }
                if {[llength $defaults] == 3} {
                    set comment "propagation delay, the slowest of [llength $states] side state(s),\
                        with their largest transition"
                } else {
                    set comment "propagation delay, the slowest of the [llength $own] $sense side\
                        state(s) of [llength $states], with their largest transition"
                }
                lappend arcs [dict create related_pin $pin sense $sense when "" sdf_cond "" \
                    index_1 $transitions index_2 $loads tables $scaled comment $comment]
            }
            # the enable pins of a three-state output hold their enabling level in every
            # state of a data arc, so they stay out of its conditions
            set sides [lmap entry $states {Without [dict get $entry side] $enable_pins}]
            if {[llength $states] > 1 || [dict size [lindex $sides 0]]} {
                foreach entry $states tables $per_state side $sides {
                    set scaled {}
                    foreach kind {cell_rise rise_transition cell_fall fall_transition} {
                        dict set scaled $kind [Scale [dict get $tables $kind] $time]
                    }
                    lappend arcs [dict create related_pin $pin sense [dict get $entry sense] \
                        when [::etchar::function::when $side] \
                        sdf_cond [::etchar::function::sdf_cond $side] \
                        index_1 $transitions index_2 $loads tables $scaled]
                }
            }
            set labels [lmap side $sides {::etchar::function::when $side}]
            lappend report [::etchar::reduce::contamination_report [dict get $context cell] \
                $pin $output $labels $fastest [dict get $context transitions] \
                [dict get $context loads] $time]
        }
        dict for {pin states} [dict get $logic $output enables] {
            set per_state [::etchar::reduce::three_state_tables $results $pin $states \
                [seconds $context] [farads $context] $derate $vdd]
            lassign [::etchar::reduce::three_state_arcs $per_state] enable disable
            set enabling [dict get [lindex $states 0] enabling]
            foreach {type tables sense comment} [list \
                    three_state_enable $enable [expr {$enabling ? "positive_unate" : "negative_unate"}] \
                    "enable: the output starts at the other rail, the slowest of [llength $states] state(s)" \
                    three_state_disable $disable [expr {$enabling ? "negative_unate" : "positive_unate"}] \
                    "disable: the driver lets go, its current into the output held 10% of the\
                    supply off its level falling to a tenth; no edge is driven, so the\
                    transition is zero"] {
                set scaled {}
                dict for {kind values} $tables {
                    dict set scaled $kind [Scale $values $time]
                }
                set arc [dict create related_pin $pin sense $sense when "" sdf_cond "" \
                    timing_type $type index_1 $transitions index_2 $loads tables $scaled comment $comment]
                if {$type eq "three_state_disable"} {
                    dict set arc scalars {rise_transition 0 fall_transition 0}
                }
                lappend arcs $arc
            }
        }
        set pin [dict create name $output direction output \
            function [dict get $logic $output function] \
            max_capacitance [lindex $loads end] timing $arcs]
        if {[dict get $logic $output three_state] ne ""} {
            dict set pin three_state [dict get $logic $output three_state]
            dict set pin capacitance [expr {[dict get $context own_capacitance $output] / $farad}]
        }
        lappend pins $pin
    }

    set netlist [dict get $context netlist]
    set comment "[dict get $context cell]: etchar, [dict get $context variant], from\
        [::etchar::kit::portable [dict get $netlist source]] line [dict get $netlist line]"
    set cell [dict create name [dict get $context cell] area [dict get $context area] \
        comment $comment leakage $leakage pins $pins]
    list $cell [join $report \n]
}

# An input pin's Liberty dict: its capacitance as charge over swing, the largest over
# the side states of the other inputs (points c.PIN.N), rise and fall apart, and the
# grid's last transition as its max_transition. floating: the output may float.
proc ::etchar::stage::input_pin {context results pin floating} {
    set farad [dict get $context facts capacitance_scale]
    set count [expr {1 << ([llength [dict get $context inputs]] - 1)}]
    set ids {}
    for {set index 0} {$index < $count} {incr index} {
        lappend ids c.$pin.$index
    }
    set capacitance [::etchar::reduce::capacitance $results $ids [dict get $context corner vdd] \
        $floating]
    set rise [expr {[dict get $capacitance rise] / $farad}]
    set fall [expr {[dict get $capacitance fall] / $farad}]
    dict create name $pin direction input \
        capacitance [expr {($rise + $fall) / 2.0}] rise_capacitance $rise fall_capacitance $fall \
        max_transition [lindex [dict get $context transitions] end]
}

# Pin names in a function string.
proc ::etchar::stage::Names {expression} {
    lsort -unique [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $expression]
}

proc ::etchar::stage::Without {side pins} {
    dict remove $side {*}$pins
}

proc ::etchar::stage::Scale {rows scale} {
    lmap row $rows {lmap value $row {expr {$value / $scale}}}
}

proc ::etchar::stage::library_header {context cell} {
    set library [dict get $context library]
    set corner [dict get $context corner]
    set facts [dict get $context facts]
    set comment "Generated by etchar (bin/etchar char) for variant [dict get $context variant]\
        at [dict get $corner name] from ngspice runs on the kit's netlists; do not edit.\
        Thresholds, derate and units are those of [file tail [dict get $context shipped]]."
    if {[dict get $facts driver_waveform] eq ""} {
        set lower [dict get $facts slew_lower_threshold_pct_rise]
        set upper [dict get $facts slew_upper_threshold_pct_rise]
        append comment " That library ships no driver waveform\
            (driver_model [dict get $facts driver_model]), so inputs were driven with a\
            straight ramp whose [Number $lower] to [Number $upper]% time is the table\
            index times the slew derate [dict get $facts slew_derate_from_library]."
    }
    set name etchar_[dict get $context variant]__[dict get $corner name]
    ::etchar::liberty::header $name $facts $corner [::etchar::liberty::templates $cell] $comment
}

proc ::etchar::stage::Number {value} {
    regsub {\.0+$} [format %g $value] ""
}

# CHARACTERISATION

proc ::etchar::stage::default_build {} {
    variable root
    file join $root build
}

# SETTINGS
# Every setting and tool a run reads is checked before it writes a file, and a bad one
# is named. Returns the build folder (the project's build/ when none is given),
# normalised.

proc ::etchar::stage::settings {build} {
    set build_setting --build
    if {$build eq ""} {
        set build [default_build]
        set build_setting "the build folder"
    }
    set build [file normalize $build]
    ::etchar::pool::workers
    foreach tool {ngspice setpriv sha256sum} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on PATH, and etchar runs it"
        }
    }
    Folder $build_setting $build
    if {[info exists ::env(ETCHAR_CACHE)] && $::env(ETCHAR_CACHE) ne ""} {
        Folder ETCHAR_CACHE $::env(ETCHAR_CACHE)
    }
    ::etchar::kit::PdkRoot
    return $build
}

# A folder setting must name a folder, or a path whose first existing part is one.
proc ::etchar::stage::Folder {setting path} {
    set path [file normalize $path]
    set place $path
    while {![file exists $place]} {
        set place [file dirname $place]
    }
    if {[file isdirectory $place]} {
        return
    }
    if {$place eq $path} {
        error "$setting names $path, which is a file, not a folder"
    }
    error "$setting names $path, which lies under the file $place"
}

# Characterises cells of one variant at one corner and writes one Liberty file a cell.
# Everything it writes lies under build: netlists, cell files, the invocation's own run
# folder (run/VARIANT.CORNER.HOST.PID, with one folder wN a worker) and, unless
# ETCHAR_CACHE names another, the cache. The named cells' earlier files go first, so that
# a cell that fails at any stage leaves no Liberty for merge to take. The failures are
# raised together at the end, with the error code {ETCHAR FAILED WRITTEN}, where WRITTEN
# lists the files of the cells that succeeded. Each cell is one circuit, whose ngspice
# sessions stay open from the truth table through the last refinement round.
proc ::etchar::stage::char {variant_name corner_name cell_names {build ""}} {
    variable asked 0
    variable announced 0

    # names and settings, then the earlier files
    variant $variant_name
    ::etchar::corners::parse $corner_name
    set seen {}
    foreach cell $cell_names {
        if {![regexp {^[A-Za-z0-9_]+$} $cell]} {
            error "cell name '$cell' is not a plain name of letters, digits and underscores"
        }
        if {$cell in $seen} {
            error "cell $cell is named twice"
        }
        lappend seen $cell
    }
    set build [settings $build]
    set folder [file join $build cells $variant_name $corner_name]
    foreach cell $cell_names {
        file delete [file join $folder $cell.lib] [file join $folder $cell.contamination.txt]
    }

    ::etchar::cache::use_build $build
    ::etchar::pool::reset_figures
    set run [::etchar::files::run_folder $build $variant_name.$corner_name]
    try {
        set written [Characterise $variant_name $corner_name $cell_names $build $run]
    } finally {
        ::etchar::pool::finish
        if {$asked} {
            Figures $variant_name $corner_name
        }
    }
    ::etchar::files::tidy $run
    return $written
}

proc ::etchar::stage::Characterise {variant_name corner_name cell_names build run} {
    variable root
    variable rounds
    variable largest_index
    set definitions [::etchar::cells::load [file join $root cells cells.tcl]]
    set contexts {}
    set flops {}
    set failures {}
    foreach cell $cell_names {
        set definition [::etchar::cells::get $definitions $cell]
        if {[catch {context $variant_name $corner_name $cell $definition $build} context]} {
            lappend failures "$cell: $context"
            continue
        }
        if {[::etchar::cells::is_sequential $definition]} {
            dict set flops $cell $context
        } else {
            dict set contexts $cell $context
        }
    }

    set circuits {}
    dict for {cell context} $contexts {
        lappend circuits [circuit $context [phase_one $context]]
    }
    set outcome [RunPoints $circuits $run truth]

    set logic {}
    set have {}
    set origins {}
    dict for {cell context} $contexts {
        set name [circuit_name $context]
        lassign [dict get $outcome $name] status results origin
        dict set origins $cell $origin
        if {$status ne "ok"} {
            lappend failures "$cell: $results"
            dict unset contexts $cell
            continue
        }
        if {[catch {
            set found [logic $context $results]
            set context [with_own $context $results]
        } message]} {
            lappend failures "$cell: [Traced $message [dict get $origins $cell]]"
            ::etchar::pool::finish [list $name]
            dict unset contexts $cell
            continue
        }
        dict set contexts $cell $context
        dict set logic $cell $found
        dict set have $cell $results
    }

    # delay points, then rounds of grid refinement
    set open [dict keys $contexts]
    for {set round 0} {[llength $open] && $round <= $rounds} {incr round} {
        set circuits {}
        set ready {}
        foreach cell $open {
            set context [dict get $contexts $cell]
            # a cell whose points cannot be made fails alone
            if {[catch {phase_two $context [lindex [dict get $logic $cell] 1] \
                    [dict get $have $cell]} points]} {
                lappend failures "$cell: $points"
                ::etchar::pool::finish [list [circuit_name $context]]
                dict unset contexts $cell
                continue
            }
            lappend circuits [circuit $context $points]
            lappend ready $cell
        }
        set open $ready
        set outcome [RunPoints $circuits $run "round [expr {$round + 1}]"]
        set still {}
        foreach cell $open {
            set context [dict get $contexts $cell]
            set name [circuit_name $context]
            lassign [dict get $outcome $name] status values origin
            dict set origins $cell [dict merge [dict get $origins $cell] $origin]
            set failed ""
            if {$status ne "ok"} {
                set failed $values
            } else {
                dict set have $cell [dict merge [dict get $have $cell] $values]
                if {[catch {refine $context [lindex [dict get $logic $cell] 1] \
                        [dict get $have $cell]} found]} {
                    set failed [Traced $found [dict get $origins $cell]]
                }
            }
            if {$failed ne ""} {
                lappend failures "$cell: $failed"
                ::etchar::pool::finish [list $name]
                dict unset contexts $cell
                continue
            }
            lassign $found rows columns worst
            if {![llength $rows] && ![llength $columns]} {
                ::etchar::pool::finish [list $name]
                continue
            }
            set transitions [Split [dict get $context transitions] $rows]
            set loads [Split [dict get $context loads] $columns]
            if {$round == $rounds || [llength $transitions] > $largest_index
                    || [llength $loads] > $largest_index} {
                lappend failures "$cell: the table misses its own simulation between grid\
                    points after $round refinement round(s): $worst"
                ::etchar::pool::finish [list $name]
                dict unset contexts $cell
                continue
            }
            dict set contexts $cell transitions $transitions
            dict set contexts $cell loads $loads
            lappend still $cell
        }
        set open $still
    }

    set written {}
    dict for {cell context} $contexts {
        lassign [dict get $logic $cell] rows arcs
        if {[catch {liberty_cell $context $rows $arcs [dict get $have $cell]} made]} {
            lappend failures "$cell: [Traced $made [dict get $origins $cell]]"
            continue
        }
        lassign $made liberty_cell report
        set folder [file join $build cells $variant_name $corner_name]
        ::etchar::liberty::write [file join $folder $cell.lib] [library_header $context $liberty_cell] \
            [list $liberty_cell]
        Report [file join $folder $cell.contamination.txt] $context $report
        lappend written [file join $folder $cell.lib]
    }

    # flops, one circuit each through all of its rounds
    dict for {cell context} $flops {
        if {[catch {::etchar::flop::characterise $context $run} liberty_cell]} {
            lappend failures "$cell: $liberty_cell"
            ::etchar::pool::finish [list [circuit_name $context]]
            continue
        }
        set path [file join $build cells $variant_name $corner_name $cell.lib]
        ::etchar::liberty::write $path [library_header $context $liberty_cell] [list $liberty_cell]
        lappend written $path
    }
    if {[llength $failures]} {
        return -code error -errorcode [list ETCHAR FAILED $written] "characterisation failed\
            for [llength $failures] cell(s) of $variant_name at $corner_name:\n[join $failures \n]"
    }
    return $written
}

# Pool runs with progress on stderr: cell, variant, corner, round, points done of the
# round's total and how many came from the cache, at every tenth of the round and at its
# end. A round without circuits does not ask the pool.
proc ::etchar::stage::RunPoints {circuits run round} {
    variable done
    variable asked
    if {![llength $circuits]} {
        return {}
    }
    set asked 1
    set done {}
    foreach circuit $circuits {
        dict set done [dict get $circuit name] [dict create round $round \
            total [llength [dict get $circuit points]] finished 0 cached 0 shown 0]
    }
    ::etchar::pool::run $circuits $run ::etchar::stage::Progress 1 ::etchar::stage::Opened
}

# The first session of the invocation names its run folder.
proc ::etchar::stage::Opened {folder} {
    variable announced
    if {!$announced} {
        set announced 1
        puts stderr "etchar: ngspice runs in $folder"
    }
}

proc ::etchar::stage::Progress {name origin} {
    variable done
    dict with done $name {
        incr finished
        if {$origin ne "fresh"} {
            incr cached
        }
        if {$finished == $total || 10 * $finished >= ($shown + 1) * $total} {
            set shown [expr {10 * $finished / $total}]
            lassign [split $name .] cell variant corner
            puts stderr "etchar: $cell $variant $corner $round: $finished of $total points, $cached from the cache"
        }
    }
}

# ngspice figures of the invocation, from the pool: sessions, transients, and the share
# of ngspice CPU spent loading the circuit (models and netlist).
proc ::etchar::stage::Figures {variant corner} {
    set figures [::etchar::pool::figures]
    set cpu [dict get $figures cpu]
    set load [dict get $figures load_cpu]
    set share [expr {$cpu > 0 ? 100.0 * $load / $cpu : 0.0}]
    puts stderr [format "etchar: %s %s ngspice: %d session(s), %d transient(s), %.1f CPU s,\
        %.1f s (%.1f%%) loading circuits, largest session %.0f MB" $variant $corner \
        [dict get $figures sessions] [dict get $figures transients] $cpu $load $share \
        [expr {[dict get $figures resident] / 1048576.0}]]
}

# A failure that names a point whose result came from the cache says so, because a bad
# entry is then the first suspect.
proc ::etchar::stage::Traced {message origins} {
    if {[regexp {\ypoint (\S+)} $message -> id] && [dict exists $origins $id]} {
        append message " (this result came from the cache entry [dict get $origins $id])"
    }
    return $message
}

proc ::etchar::stage::Report {path context lines} {
    set text "# generated by bin/etchar char; do not edit\n"
    append text "# contamination delay (least over side states and over the table),\
        [dict get $context variant] [dict get $context corner name]\n"
    append text [format "# %-26s %-4s %-4s %-5s %10s %10s %10s  %s" cell pin out edge \
        "delay ns" "input ns" "load pF" "side state"] \n
    ::etchar::files::replace $path $text$lines\n
}
