package require etchar::decks 0.1
package provide etchar::reduce 0.1

namespace eval ::etchar::reduce {
    variable release_ratio 100   ;# a driver that let go carries under this part of its current
}

# CHECKS ON RAW POINTS

proc ::etchar::reduce::AtRail {volts vdd expected where} {
    set settle_share $::etchar::decks::settle_share
    set rail [expr {$expected ? $vdd : 0.0}]
    if {abs($volts - $rail) > $settle_share * $vdd} {
        error "$where: output at $volts V, not within [format %g [expr {100 * $settle_share}]]% of\
            the [expr {$expected ? "high" : "low"}] rail"
    }
}

proc ::etchar::reduce::AtEitherRail {volts vdd where {share ""}} {
    if {$share eq ""} {
        set share $::etchar::decks::settle_share
    }
    if {abs($volts) > $share * $vdd && abs($volts - $vdd) > $share * $vdd} {
        error "$where: output at $volts V, not settled at a rail"
    }
}

# DELAY TABLES

# points: dict id -> measured keys, with ids made by delay_id. Returns for each state a
# dict of cell_rise, rise_transition, cell_fall, fall_transition tables in seconds,
# rows over transitions and columns over loads.
proc ::etchar::reduce::state_tables {points pin states transitions loads derate vdd} {
    set result {}
    set state 0
    foreach entry $states {
        set sense [dict get $entry sense]
        set tables [dict create cell_rise {} rise_transition {} cell_fall {} fall_transition {}]
        foreach transition $transitions {
            set rows [dict create cell_rise {} rise_transition {} cell_fall {} fall_transition {}]
            foreach load $loads {
                set id [delay_id $pin $state $transition $load]
                if {![dict exists $points $id]} {
                    error "point $id has no result"
                }
                set values [dict get $points $id]
                set first [expr {$sense eq "positive_unate"}]
                AtRail [dict get $values level_start] $vdd [expr {!$first}] "point $id before the rising input"
                AtRail [dict get $values level_middle] $vdd $first "point $id after the rising input"
                AtRail [dict get $values level_stop] $vdd [expr {!$first}] "point $id after the falling input"
                if {$first} {
                    set order {rise first fall second}
                } else {
                    set order {fall first rise second}
                }
                foreach {edge which} $order {
                    dict lappend rows cell_$edge [dict get $values delay_$which]
                    set slew [dict get $values slew_$which]
                    if {$slew <= 0} {
                        error "point $id: output $edge slew $slew is not positive"
                    }
                    dict lappend rows ${edge}_transition [expr {$slew / $derate}]
                }
            }
            dict for {kind values} $rows {
                dict lappend tables $kind $values
            }
        }
        lappend result $tables
        incr state
    }
    return $result
}

# Points are named by their input edge in ps and load in fF, so that a grid that
# gains points keeps the names of those it had. The two numbers are joined by an
# underscore, because with a dot 10.5 ps into 2 fF and 10 ps into 5.2 fF would share a
# name.
proc ::etchar::reduce::delay_id {pin state transition load} {
    format "d.%s.%d.%.6g_%.6g" $pin $state [expr {$transition * 1e12}] [expr {$load * 1e15}]
}

proc ::etchar::reduce::enable_id {pin state transition load} {
    format "e.%s.%d.%.6g_%.6g" $pin $state [expr {$transition * 1e12}] [expr {$load * 1e15}]
}

# THREE-STATE TABLES

# Per enable state, in seconds: the enable delay and transition of the edge the output
# is driven on, and the disable delay of the opposite move (Liberty and OpenSTA take the
# rise tables of a disable arc as 0 to Z and the fall tables as 1 to Z). A disabled
# driver makes no edge, so the disable arc has no transition here. states: dicts with
# driven, from function::enable_arcs.
proc ::etchar::reduce::three_state_tables {points pin states transitions loads derate vdd} {
    variable release_ratio
    set hold_share $::etchar::decks::hold_share
    set result {}
    set state 0
    foreach entry $states {
        set driven [dict get $entry driven]
        set edge [expr {$driven ? "rise" : "fall"}]
        set away [expr {$driven ? "fall" : "rise"}]
        set kinds [list enable_cell_$edge enable_${edge}_transition disable_cell_$away]
        set tables [dict create]
        foreach kind $kinds {
            dict set tables $kind {}
        }
        foreach transition $transitions {
            set rows [dict create]
            foreach load $loads {
                set id [enable_id $pin $state $transition $load]
                if {![dict exists $points $id]} {
                    error "point $id has no result"
                }
                set values [dict get $points $id]
                foreach key {enable_delay enable_slew disable_delay level_start level_enabled
                        level_held current_driven current_stop} {
                    if {![dict exists $values $key]} {
                        error "point $id has no $key"
                    }
                }
                AtRail [dict get $values level_start] $vdd [expr {!$driven}] "point $id before the enabling edge"
                AtRail [dict get $values level_enabled] $vdd $driven "point $id after the enabling edge"
                set held [expr {$driven ? (1.0 - $hold_share) * $vdd : $hold_share * $vdd}]
                if {abs([dict get $values level_held] - $held) > 0.01 * $vdd} {
                    error "point $id: the output is held at [dict get $values level_held] V,\
                        not at [format %.6g $held] V"
                }
                # The driver pushes current into the source when it drives high and draws
                # it when it drives low, and must have let go by the end of the point.
                set driving [dict get $values current_driven]
                set left [dict get $values current_stop]
                if {($driven && $driving <= 0) || (!$driven && $driving >= 0)} {
                    error "point $id: the driver gives $driving A against the held output,\
                        not a current [expr {$driven ? "into" : "out of"}] it"
                }
                if {abs($left) * $release_ratio > abs($driving)} {
                    error "point $id: $left A still flows at the end against $driving A driven,\
                        so the driver has not let go"
                }
                # A slow disabling edge can let the driver go before the edge reaches its
                # threshold, so a disable delay may be negative, as a delay may be.
                set slew [dict get $values enable_slew]
                if {$slew <= 0} {
                    error "point $id: enable slew $slew must be positive"
                }
                dict lappend rows enable_cell_$edge [dict get $values enable_delay]
                dict lappend rows enable_${edge}_transition [expr {$slew / $derate}]
                dict lappend rows disable_cell_$away [dict get $values disable_delay]
            }
            foreach kind $kinds {
                dict lappend tables $kind [dict get $rows $kind]
            }
        }
        lappend result $tables
        incr state
    }
    return $result
}

# The enable and the disable arc of a pin: at each entry the slowest state with that
# edge, and the largest transition. An edge no state has is left out.
proc ::etchar::reduce::three_state_arcs {state_tables} {
    if {![llength $state_tables]} {
        error "no state tables to reduce"
    }
    set enable {}
    set disable {}
    foreach arc {enable disable} {
        foreach kind {cell_rise rise_transition cell_fall fall_transition} {
            set found {}
            foreach tables $state_tables {
                if {[dict exists $tables ${arc}_$kind]} {
                    lappend found [dict get $tables ${arc}_$kind]
                }
            }
            if {![llength $found]} {
                continue
            }
            set result [lindex $found 0]
            foreach table [lrange $found 1 end] {
                set result [lmap mine $result theirs $table {
                    lmap a $mine b $theirs {expr {max($a, $b)}}
                }]
            }
            dict set $arc $kind $result
        }
    }
    list $enable $disable
}

# Propagation: at each entry and output edge the slowest state, and the largest
# transition over the states. The transition is not taken from the state that set the
# delay, because that state can change between neighbouring entries and the table would
# jump there. Contamination: the fastest state with its own transition. Ties go to the
# earlier state.
proc ::etchar::reduce::propagation {state_tables} {
    Pick $state_tables max
}

proc ::etchar::reduce::contamination {state_tables} {
    Pick $state_tables min
}

# The default groups of a pair: one a sense (senses: each state's own), positive_unate
# first as the kit writes them, each the propagation of its own states. A tool applies
# a non_unate group's tables to both input edges, so a pair whose states disagree would
# otherwise give a rising input the slowest fall of a state in which only a falling
# input makes the output fall. Returns a flat list of sense, the indices of its states
# and its tables.
proc ::etchar::reduce::defaults {state_tables senses} {
    if {![llength $state_tables]} {
        error "no state tables to reduce"
    }
    if {[llength $senses] != [llength $state_tables]} {
        error "[llength $senses] senses for [llength $state_tables] states"
    }
    set order {positive_unate negative_unate non_unate}
    foreach sense $senses {
        if {$sense ni $order} {
            error "state sense '$sense' is not one of $order"
        }
    }
    set result {}
    foreach sense $order {
        set own [lsearch -all -exact $senses $sense]
        if {[llength $own]} {
            lappend result $sense $own [propagation [lmap index $own {lindex $state_tables $index}]]
        }
    }
    return $result
}

proc ::etchar::reduce::Pick {state_tables which} {
    if {![llength $state_tables]} {
        error "no state tables to reduce"
    }
    set result {}
    foreach edge {rise fall} {
        set delays {}
        set slews {}
        set sources {}
        set first [lindex $state_tables 0]
        set rows [llength [dict get $first cell_$edge]]
        set columns [llength [lindex [dict get $first cell_$edge] 0]]
        for {set row 0} {$row < $rows} {incr row} {
            set delay_row {}
            set slew_row {}
            set source_row {}
            for {set column 0} {$column < $columns} {incr column} {
                set best ""
                set largest ""
                set state 0
                foreach tables $state_tables {
                    set delay [lindex [dict get $tables cell_$edge] $row $column]
                    set transition [lindex [dict get $tables ${edge}_transition] $row $column]
                    if {$delay eq "" || $transition eq ""} {
                        error "state $state has no cell_$edge or ${edge}_transition entry at $row,$column"
                    }
                    if {$best eq "" || ($which eq "max" && $delay > $best)
                            || ($which eq "min" && $delay < $best)} {
                        set best $delay
                        set slew $transition
                        set source $state
                    }
                    if {$largest eq "" || $transition > $largest} {
                        set largest $transition
                    }
                    incr state
                }
                lappend delay_row $best
                lappend slew_row [expr {$which eq "max" ? $largest : $slew}]
                lappend source_row $source
            }
            lappend delays $delay_row
            lappend slews $slew_row
            lappend sources $source_row
        }
        dict set result cell_$edge $delays
        dict set result ${edge}_transition $slews
        dict set result source_$edge $sources
    }
    return $result
}

# GRID REFINEMENT

# Midpoints of every interval of an index.
proc ::etchar::reduce::midpoints {values} {
    set result {}
    foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
        lappend result [expr {($low + $high) / 2.0}]
    }
    return $result
}

# Compares the simulated value at the middle of each grid cell with the table's
# bilinear interpolation there (the mean of its four corners), for every state and for
# the default tables of each sense with more than one state (senses: each state's own,
# all one sense where none are given), whose middle values are reduced from the states'
# middle points as the grid's are. A sense of one state writes that state's table,
# which is tested already. Returns {row column error_s bound_s text} for each cell that
# misses the bound (share of the value or the floor in seconds, whichever is larger),
# worst first.
# With labels given, the tables are taken as they are, each named by its label, and no
# default tables are reduced from them; a table may then hold only some kinds.
proc ::etchar::reduce::interpolation_misses {grid middle share floor {labels {}} {senses {}}} {
    set misses {}
    set first [lindex $grid 0]
    set any [lindex [dict keys $first] 0]
    set rows [llength [dict get $first $any]]
    set columns [llength [lindex [dict get $first $any] 0]]
    if {[llength $labels]} {
        set all_grid $grid
        set all_middle $middle
    } else {
        if {![llength $senses]} {
            set senses [lrepeat [llength $grid] positive_unate]
        }
        set all_grid $grid
        set all_middle $middle
        for {set state 0} {$state < [llength $grid]} {incr state} {
            lappend labels "state $state"
        }
        set reduced [defaults $grid $senses]
        foreach {sense own tables} $reduced {sense - inside} [defaults $middle $senses] {
            if {[llength $own] < 2} {
                continue
            }
            lappend all_grid $tables
            lappend all_middle $inside
            lappend labels [expr {[llength $reduced] == 3 ? "propagation" : "$sense propagation"}]
        }
    }
    for {set row 0} {$row < $rows - 1} {incr row} {
        for {set column 0} {$column < $columns - 1} {incr column} {
            set worst ""
            foreach tables $all_grid inside $all_middle label $labels {
                foreach kind [dict keys $tables] {
                    if {[string match source_* $kind]} {
                        continue
                    }
                    set corners [Centre [dict get $tables $kind] $row $column]
                    set simulated [lindex [dict get $inside $kind] $row $column]
                    set error [expr {abs($corners - $simulated)}]
                    set bound [expr {max($share * abs($simulated), $floor)}]
                    if {$error > $bound && ($worst eq "" || $error / $bound > [lindex $worst 0])} {
                        set worst [list [expr {$error / $bound}] $error $bound \
                            "$label $kind: table [format %.4g [expr {$corners * 1e12}]] ps,\
                            simulated [format %.4g [expr {$simulated * 1e12}]] ps"]
                    }
                }
            }
            if {$worst ne ""} {
                lappend misses [list [lindex $worst 0] $row $column {*}[lrange $worst 1 end]]
            }
        }
    }
    lmap miss [lsort -decreasing -real -index 0 $misses] {lrange $miss 1 end}
}

proc ::etchar::reduce::Centre {table row column} {
    set below [expr {$row + 1}]
    set right [expr {$column + 1}]
    expr {([lindex $table $row $column] + [lindex $table $row $right]
        + [lindex $table $below $column] + [lindex $table $below $right]) / 4.0}
}

# PIN CAPACITANCE

# Charge over swing, rise and fall apart, at each side state; the pin takes the
# largest of its states.
# With floating set, the output may float during the point and is held only to within
# 10% of a rail, the logic levels, because an input's coupling moves a floating output.
proc ::etchar::reduce::capacitance {points ids vdd {floating 0}} {
    set rise ""
    set fall ""
    foreach id $ids {
        if {![dict exists $points $id]} {
            error "point $id has no result"
        }
        set values [dict get $points $id]
        foreach level {level_start level_middle level_stop} {
            AtEitherRail [dict get $values $level] $vdd "point $id $level" \
                [expr {$floating ? 0.1 : ""}]
        }
        set up [expr {-[dict get $values charge_rise] / $vdd}]
        set down [expr {[dict get $values charge_fall] / $vdd}]
        if {$up <= 0 || $down <= 0} {
            error "point $id: charge over swing gives $up F rising and $down F falling"
        }
        if {$rise eq "" || $up > $rise} {
            set rise $up
        }
        if {$fall eq "" || $down > $fall} {
            set fall $down
        }
    }
    if {$rise eq ""} {
        error "no capacitance points"
    }
    dict create rise $rise fall $fall
}

# LEAKAGE

proc ::etchar::reduce::leakage {points ids} {
    set result {}
    foreach id $ids {
        if {![dict exists $points $id leakage]} {
            error "point $id has no leakage"
        }
        set watts [dict get $points $id leakage]
        if {$watts < 0} {
            error "point $id: supplies deliver $watts W, less than nothing"
        }
        lappend result $watts
    }
    return $result
}

# A floating output is held at either rail by whatever else drives its net, so its
# leakage is the larger of the two held readings.
proc ::etchar::reduce::floating_leakage {points id} {
    set result ""
    foreach key {leakage_low leakage_high} {
        if {![dict exists $points $id $key]} {
            error "point $id has no $key"
        }
        set watts [dict get $points $id $key]
        if {$watts < 0} {
            error "point $id: supplies deliver $watts W, less than nothing"
        }
        if {$result eq "" || $watts > $result} {
            set result $watts
        }
    }
    return $result
}

# CONTAMINATION REPORT

# One line a arc and output edge: the least delay over the table, where it lies, and
# the state that gives it.
# labels: the when string of each state, in state order.
proc ::etchar::reduce::contamination_report {cell pin output labels fastest transitions loads scale} {
    set lines {}
    foreach edge {rise fall} {
        set best ""
        set rows [dict get $fastest cell_$edge]
        for {set row 0} {$row < [llength $rows]} {incr row} {
            for {set column 0} {$column < [llength [lindex $rows $row]]} {incr column} {
                set value [lindex $rows $row $column]
                if {$best eq "" || $value < $best} {
                    set best $value
                    set where [list $row $column]
                }
            }
        }
        lassign $where row column
        set label [lindex $labels [lindex [dict get $fastest source_$edge] $row $column]]
        lappend lines [format "%-28s %-4s %-4s %-5s %10.5f %10.5f %10.5f  %s" $cell $pin $output \
            $edge [expr {$best / $scale}] [lindex $transitions $row] [lindex $loads $column] \
            [expr {$label eq "" ? "-" : $label}]]
    }
    join $lines \n
}
