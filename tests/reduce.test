package require tcltest 2.5
namespace import ::tcltest::*

lappend ::auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib etchar]
package require etchar::reduce

# HELPERS

# Two states on a 1 by 2 grid; each table entry is given in ps.
proc reduce_state {rise rise_slew fall fall_slew} {
    set scale 1e-12
    dict create \
        cell_rise [list [lmap value $rise {expr {$value * $scale}}]] \
        rise_transition [list [lmap value $rise_slew {expr {$value * $scale}}]] \
        cell_fall [list [lmap value $fall {expr {$value * $scale}}]] \
        fall_transition [list [lmap value $fall_slew {expr {$value * $scale}}]]
}

proc reduce_ps {rows} {
    lmap row $rows {lmap value $row {format %.3g [expr {$value * 1e12}]}}
}

# PROPAGATION AND CONTAMINATION
# Unequal states in both orders. The propagation transition is the largest of the
# states; the contamination transition follows the state that was picked.

test reduce-1.1 {propagation takes the slower delay and the larger transition at each entry} -body {
    set first [reduce_state {100 50} {10 20} {80 90} {30 40}]
    set second [reduce_state {90 60} {11 21} {85 70} {31 41}]
    set slowest [etchar::reduce::propagation [list $first $second]]
    list [reduce_ps [dict get $slowest cell_rise]] [reduce_ps [dict get $slowest rise_transition]] \
        [reduce_ps [dict get $slowest cell_fall]] [reduce_ps [dict get $slowest fall_transition]] \
        [dict get $slowest source_rise] [dict get $slowest source_fall]
} -result {{{100 60}} {{11 21}} {{85 90}} {{31 41}} {{0 1}} {{1 0}}}

test reduce-1.2 {propagation with the states swapped picks the same values} -body {
    set first [reduce_state {100 50} {10 20} {80 90} {30 40}]
    set second [reduce_state {90 60} {11 21} {85 70} {31 41}]
    set slowest [etchar::reduce::propagation [list $second $first]]
    list [reduce_ps [dict get $slowest cell_rise]] [reduce_ps [dict get $slowest rise_transition]] \
        [dict get $slowest source_rise]
} -result {{{100 60}} {{11 21}} {{1 0}}}

test reduce-1.3 {contamination takes the faster state at each entry, in both orders} -body {
    set first [reduce_state {100 50} {10 20} {80 90} {30 40}]
    set second [reduce_state {90 60} {11 21} {85 70} {31 41}]
    set one [etchar::reduce::contamination [list $first $second]]
    set two [etchar::reduce::contamination [list $second $first]]
    list [reduce_ps [dict get $one cell_rise]] [reduce_ps [dict get $one rise_transition]] \
        [reduce_ps [dict get $two cell_rise]] [reduce_ps [dict get $two cell_fall]]
} -result {{{90 50}} {{11 20}} {{90 50}} {{80 70}}}

test reduce-1.4 {a tie in delay goes to the earlier state, in both orders} -body {
    set first [reduce_state {100 50} {10 20} {80 90} {30 40}]
    set second [reduce_state {100 50} {12 22} {80 90} {32 42}]
    list [dict get [etchar::reduce::propagation [list $first $second]] source_rise] \
        [reduce_ps [dict get [etchar::reduce::contamination [list $second $first]] rise_transition]]
} -result {{{0 0}} {{12 22}}}

test reduce-1.5 {negative entries are picked by value, not by size} -body {
    set first [reduce_state {-70 5} {10 20} {80 90} {30 40}]
    set second [reduce_state {-60 4} {11 21} {85 70} {31 41}]
    list [reduce_ps [dict get [etchar::reduce::propagation [list $first $second]] cell_rise]] \
        [reduce_ps [dict get [etchar::reduce::contamination [list $first $second]] cell_rise]]
} -result {{{-60 5}} {{-70 4}}}

test reduce-1.6 {no states, or a state short of an entry, fails} -body {
    set first [reduce_state {100 50} {10 20} {80 90} {30 40}]
    set short [reduce_state {100} {10} {80} {30}]
    set no_slew [dict replace $first rise_transition {{10}}]
    list [catch {etchar::reduce::propagation {}}] \
        [catch {etchar::reduce::propagation [list $first $short]} message] $message \
        [catch {etchar::reduce::propagation [list $first $no_slew]} message] $message
} -result {1 1 {state 1 has no cell_rise or rise_transition entry at 0,1} 1 {state 1 has no cell_rise or rise_transition entry at 0,1}}

# xor2_1 A to X fall at the first input edge, as the first build wrote it: the slowest
# state moves from !B to B across the loads, and its own transition jumped with it.
test reduce-1.7 {the propagation transition does not jump where the slowest state changes} -body {
    set not_b [reduce_state {10 20 30} {1 1 1} {300 350 400} {150 250 350}]
    set b [reduce_state {10 20 30} {1 1 1} {290 360 420} {408 564 700}]
    list [reduce_ps [dict get [etchar::reduce::propagation [list $not_b $b]] fall_transition]] \
        [reduce_ps [dict get [etchar::reduce::propagation [list $b $not_b]] fall_transition]] \
        [dict get [etchar::reduce::propagation [list $not_b $b]] source_fall]
} -result {{{408 564 700}} {{408 564 700}} {{0 1 1}}}

# DEFAULT GROUPS A SENSE
# mux2_1's S: a positive state whose fall is slow and a negative state whose fall is
# fast, with a second positive state, in both orders.

proc reduce_mux_states {} {
    dict create \
        positive [reduce_state {100 120} {10 12} {400 420} {40 42}] \
        negative [reduce_state {130 90} {13 9} {120 140} {12 14}] \
        second [reduce_state {110 115} {11 15} {390 430} {39 43}]
}

test reduce-1.8 {a pair whose states disagree gets one default a sense, positive first, each of its own states} -body {
    set states [reduce_mux_states]
    set result {}
    foreach order {{positive negative second} {negative second positive}} {
        set defaults [etchar::reduce::defaults [lmap name $order {dict get $states $name}] \
            [lmap name $order {expr {$name eq "negative" ? "negative_unate" : "positive_unate"}}]]
        foreach {sense own tables} $defaults {
            lappend result $sense $own [reduce_ps [dict get $tables cell_fall]] \
                [reduce_ps [dict get $tables fall_transition]] [reduce_ps [dict get $tables cell_rise]]
        }
    }
    set result
} -result {positive_unate {0 2} {{400 430}} {{40 43}} {{110 120}} negative_unate 1 {{120 140}} {{12 14}} {{130 90}} positive_unate {1 2} {{400 430}} {{40 43}} {{110 120}} negative_unate 0 {{120 140}} {{12 14}} {{130 90}}}

test reduce-1.9 {states that agree keep one default, the slowest of them all} -body {
    set states [reduce_mux_states]
    set defaults [etchar::reduce::defaults [list [dict get $states negative] [dict get $states positive]] \
        {negative_unate negative_unate}]
    list [llength $defaults] [lindex $defaults 0] [lindex $defaults 1] \
        [reduce_ps [dict get [lindex $defaults 2] cell_fall]]
} -result {3 negative_unate {0 1} {{400 420}}}

test reduce-1.10 {no states, a sense short or over, or a sense that is none fails} -body {
    set states [reduce_mux_states]
    set two [list [dict get $states positive] [dict get $states negative]]
    lmap {tables senses} [list {} {} $two positive_unate $two {positive_unate negative_unate negative_unate} \
            $two {positive_unate sideways}] {
        catch {etchar::reduce::defaults $tables $senses} message
        set message
    }
} -result {{no state tables to reduce} {1 senses for 2 states} {3 senses for 2 states} {state sense 'sideways' is not one of positive_unate negative_unate non_unate}}

# RAW POINTS TO TABLES

proc reduce_point {start middle stop} {
    dict create delay_first 50e-12 slew_first 20e-12 delay_second 60e-12 slew_second 30e-12 \
        level_start $start level_middle $middle level_stop $stop
}

test reduce-2.1 {a positive state puts the first edge in the rise tables and divides by derate} -body {
    set id [etchar::reduce::delay_id A 0 10e-12 1e-15]
    set tables [lindex [etchar::reduce::state_tables [dict create $id [reduce_point 0.0 1.8 0.0]] \
        A {{side {B 0} sense positive_unate}} {10e-12} {1e-15} 0.75 1.8] 0]
    list [reduce_ps [dict get $tables cell_rise]] [reduce_ps [dict get $tables rise_transition]] \
        [reduce_ps [dict get $tables cell_fall]] [reduce_ps [dict get $tables fall_transition]]
} -result {50 26.7 60 40}

test reduce-2.2 {a negative state puts the first edge in the fall tables} -body {
    set id [etchar::reduce::delay_id A 0 10e-12 1e-15]
    set tables [lindex [etchar::reduce::state_tables [dict create $id [reduce_point 1.8 0.0 1.8]] \
        A {{side {B 1} sense negative_unate}} {10e-12} {1e-15} 1.0 1.8] 0]
    list [reduce_ps [dict get $tables cell_fall]] [reduce_ps [dict get $tables cell_rise]]
} -result {50 60}

test reduce-2.3 {an output 2% of the supply off its rail passes, just past that fails} -body {
    set id [etchar::reduce::delay_id A 0 10e-12 1e-15]
    set states {{side {} sense positive_unate}}
    list [catch {etchar::reduce::state_tables [dict create $id [reduce_point 0.0359 1.8 0.0]] \
            A $states {10e-12} {1e-15} 1.0 1.8}] \
        [catch {etchar::reduce::state_tables [dict create $id [reduce_point 0.0361 1.8 0.0]] \
            A $states {10e-12} {1e-15} 1.0 1.8} message] \
        [string match "*before the rising input*not within 2%*low rail*" $message] \
        [catch {etchar::reduce::state_tables [dict create $id [reduce_point 0.0 1.7639 0.0]] \
            A $states {10e-12} {1e-15} 1.0 1.8} message] \
        [string match "*after the rising input*high rail*" $message]
} -result {0 1 1 1 1}

test reduce-2.4 {a missing point or a slew of zero fails} -body {
    set id [etchar::reduce::delay_id A 0 10e-12 1e-15]
    set states {{side {} sense positive_unate}}
    set zero [dict replace [reduce_point 0.0 1.8 0.0] slew_second 0.0]
    list [catch {etchar::reduce::state_tables {} A $states {10e-12} {1e-15} 1.0 1.8} message] $message \
        [catch {etchar::reduce::state_tables [dict create $id $zero] A $states {10e-12} {1e-15} 1.0 1.8} message] \
        [string match "*fall slew 0.0 is not positive*" $message]
} -result {1 {point d.A.0.10_1 has no result} 1 1}

test reduce-2.5 {point names keep their value when the grid gains points} -body {
    list [etchar::reduce::delay_id A 1 1.224745e-10 2.27538e-14] [etchar::reduce::delay_id B 0 1.5e-9 1.03547e-12]
} -result {d.A.1.122.475_22.7538 d.B.0.1500_1035.47}

test reduce-2.6 {10.5 ps into 2 fF and 10 ps into 5.2 fF have names of their own} -body {
    list [etchar::reduce::delay_id A 0 10.5e-12 2e-15] [etchar::reduce::delay_id A 0 10e-12 5.2e-15] \
        [etchar::reduce::enable_id A 0 10.5e-12 2e-15] [etchar::reduce::enable_id A 0 10e-12 5.2e-15]
} -result {d.A.0.10.5_2 d.A.0.10_5.2 e.A.0.10.5_2 e.A.0.10_5.2}

# GRID REFINEMENT

test reduce-3.1 {midpoints of every interval} -body {
    etchar::reduce::midpoints {1.0 2.0 4.0 10.0}
} -result {1.5 3.0 7.0}

test reduce-3.2 {the centre of a cell is the mean of its four corners, in the last interval too} -body {
    set table {{1.0 2.0 4.0} {8.0 16.0 32.0} {64.0 128.0 256.0}}
    list [etchar::reduce::Centre $table 0 0] [etchar::reduce::Centre $table 1 1] [etchar::reduce::Centre $table 0 1] \
        [etchar::reduce::Centre $table 1 0]
} -result {6.75 108.0 13.5 54.0}

# One state; the grid is 2 by 2 with corners that all differ, so the centre is 100 ps.
proc reduce_refine {middle} {
    set grid [dict create cell_rise {{80e-12 90e-12} {110e-12 120e-12}} \
        rise_transition {{10e-12 11e-12} {12e-12 13e-12}} \
        cell_fall {{80e-12 90e-12} {110e-12 120e-12}} \
        fall_transition {{10e-12 11e-12} {12e-12 13e-12}}]
    set inside [dict create cell_rise [list [list $middle]] rise_transition {{11.5e-12}} \
        cell_fall {{100e-12}} fall_transition {{11.5e-12}}]
    etchar::reduce::interpolation_misses [list $grid] [list $inside] 0.04 1.6e-12
}

test reduce-3.3 {a cell whose centre misses by just under 4% passes, just over fails, both sides} -body {
    list [llength [reduce_refine 104.1e-12]] [llength [reduce_refine 104.3e-12]] \
        [llength [reduce_refine 96.2e-12]] [llength [reduce_refine 96.1e-12]]
} -result {0 1 0 1}

test reduce-3.4 {below 40 ps the floor of 1.6 ps holds instead of the share} -body {
    set grid [dict create cell_rise {{10e-12 11e-12} {12e-12 13e-12}} \
        rise_transition {{10e-12 11e-12} {12e-12 13e-12}} \
        cell_fall {{10e-12 11e-12} {12e-12 13e-12}} fall_transition {{10e-12 11e-12} {12e-12 13e-12}}]
    set near [dict create cell_rise {{13.05e-12}} rise_transition {{11.5e-12}} cell_fall {{11.5e-12}} \
        fall_transition {{11.5e-12}}]
    set far [dict replace $near cell_rise {{13.15e-12}}]
    list [llength [etchar::reduce::interpolation_misses [list $grid] [list $near] 0.04 1.6e-12]] \
        [lrange [lindex [etchar::reduce::interpolation_misses [list $grid] [list $far] 0.04 1.6e-12] 0] 0 1]
} -result {0 {0 0}}

# Two states whose transitions cross inside one cell: each interpolates well on its
# own, but the largest of them is 30 ps at every corner and 20 ps at the centre.
proc reduce_crossing {first_slews second_slews} {
    set first [dict create cell_rise {{100e-12 100e-12} {100e-12 100e-12}} \
        rise_transition $first_slews \
        cell_fall {{100e-12 100e-12} {100e-12 100e-12}} fall_transition {{10e-12 10e-12} {10e-12 10e-12}}]
    set second [dict replace $first cell_rise {{99e-12 102e-12} {101e-12 100e-12}} \
        rise_transition $second_slews]
    set first_inside [dict create cell_rise {{100e-12}} rise_transition {{20e-12}} cell_fall {{100e-12}} \
        fall_transition {{10e-12}}]
    set second_inside [dict replace $first_inside cell_rise {{100.5e-12}}]
    etchar::reduce::interpolation_misses [list $first $second] [list $first_inside $second_inside] 0.04 1.6e-12
}

test reduce-3.5 {the propagation transition is held to the largest of the states at the centre} -body {
    set crossing [reduce_crossing {{10e-12 30e-12} {30e-12 10e-12}} {{30e-12 10e-12} {10e-12 30e-12}}]
    set parallel [reduce_crossing {{10e-12 30e-12} {10e-12 30e-12}} {{10e-12 30e-12} {10e-12 30e-12}}]
    list [llength $crossing] [string match "propagation rise_transition: table 30 ps, simulated 20 ps" \
        [lindex $crossing 0 4]] [llength $parallel]
} -result {1 1 0}

# Two states of opposite sense whose falls cross inside one cell: each interpolates
# well on its own, but the slower of them is 120 ps at every corner and 100 ps at the
# centre. With a second positive state, the positive default is the slower of two.
proc reduce_sensed {senses {third {}}} {
    set first [dict create cell_rise {{100e-12 100e-12} {100e-12 100e-12}} \
        rise_transition {{10e-12 10e-12} {10e-12 10e-12}} \
        cell_fall {{80e-12 120e-12} {120e-12 80e-12}} fall_transition {{10e-12 10e-12} {10e-12 10e-12}}]
    set second [dict replace $first cell_fall {{120e-12 80e-12} {80e-12 120e-12}}]
    set first_inside [dict create cell_rise {{100e-12}} rise_transition {{10e-12}} cell_fall {{100e-12}} \
        fall_transition {{10e-12}}]
    set grid [list $first $second]
    set middle [list $first_inside $first_inside]
    if {$third ne ""} {
        lappend grid [dict replace $first cell_fall $third]
        lappend middle $first_inside
    }
    etchar::reduce::interpolation_misses $grid $middle 0.04 1.6e-12 {} $senses
}

test reduce-3.6 {states of opposite sense are not held to the slower of them between grid points} -body {
    list [reduce_sensed {positive_unate negative_unate}] [reduce_sensed {negative_unate positive_unate}] \
        [lindex [reduce_sensed {positive_unate positive_unate}] 0 4]
} -result {{} {} {propagation cell_fall: table 120 ps, simulated 100 ps}}

test reduce-3.7 {the default of a sense with two states is tested and named by its sense, in both orders} -body {
    set third {{120e-12 80e-12} {80e-12 120e-12}}
    set one [reduce_sensed {positive_unate negative_unate positive_unate} $third]
    set two [reduce_sensed {negative_unate positive_unate negative_unate} $third]
    list [llength $one] [lindex $one 0 4] [llength $two] [lindex $two 0 4]
} -result {1 {positive_unate propagation cell_fall: table 120 ps, simulated 100 ps} 1 {negative_unate propagation cell_fall: table 120 ps, simulated 100 ps}}

test reduce-3.8 {a sense for each state or none, and no other} -body {
    list [catch {reduce_sensed {positive_unate}} message] $message \
        [catch {reduce_sensed {positive_unate rising}} message] $message
} -result {1 {1 senses for 2 states} 1 {state sense 'rising' is not one of positive_unate negative_unate non_unate}}

# PIN CAPACITANCE AND LEAKAGE

proc reduce_charge {rise fall} {
    dict create charge_rise [expr {-$rise * 1.8}] charge_fall [expr {$fall * 1.8}] \
        level_start 0.0 level_middle 1.8 level_stop 0.0
}

test reduce-4.1 {capacitance takes the largest state, rise and fall apart, in both orders} -body {
    set points [dict create c.A.0 [reduce_charge 3e-15 5e-15] c.A.1 [reduce_charge 4e-15 2e-15]]
    set one [etchar::reduce::capacitance $points {c.A.0 c.A.1} 1.8]
    set two [etchar::reduce::capacitance $points {c.A.1 c.A.0} 1.8]
    lmap value [list [dict get $one rise] [dict get $one fall] [dict get $two rise] [dict get $two fall]] {
        format %.3g [expr {$value * 1e15}]
    }
} -result {4 5 4 5}

test reduce-4.2 {charge of the wrong sign, a missing point or no points fails} -body {
    set wrong [dict create c.A.0 [dict replace [reduce_charge 3e-15 5e-15] charge_rise 1e-15]]
    list [catch {etchar::reduce::capacitance $wrong c.A.0 1.8}] \
        [catch {etchar::reduce::capacitance {} c.A.0 1.8} message] $message \
        [catch {etchar::reduce::capacitance {} {} 1.8} message] $message
} -result {1 1 {point c.A.0 has no result} 1 {no capacitance points}}

test reduce-4.3 {an output between the rails during a capacitance point fails} -body {
    set points [dict create c.A.0 [dict replace [reduce_charge 3e-15 5e-15] level_middle 0.9]]
    catch {etchar::reduce::capacitance $points c.A.0 1.8} message
    set message
} -result {point c.A.0 level_middle: output at 0.9 V, not settled at a rail}

test reduce-4.4 {leakage is kept per state; a negative power or a missing one fails} -body {
    list [etchar::reduce::leakage {t.0 {leakage 2e-12} t.1 {leakage 3e-12}} {t.1 t.0}] \
        [catch {etchar::reduce::leakage {t.0 {leakage -1e-15}} t.0}] \
        [catch {etchar::reduce::leakage {} t.0} message] $message
} -result {{3e-12 2e-12} 1 1 {point t.0 has no leakage}}

test reduce-4.5 {a floating output may lie within 10% of a rail, and just past it fails} -body {
    set near [dict create c.A.0 [dict replace [reduce_charge 3e-15 5e-15] level_middle -0.051]]
    set far [dict create c.A.0 [dict replace [reduce_charge 3e-15 5e-15] level_middle 1.619]]
    list [catch {etchar::reduce::capacitance $near c.A.0 1.8}] \
        [format %.3g [expr {[dict get [etchar::reduce::capacitance $near c.A.0 1.8 1] rise] * 1e15}]] \
        [catch {etchar::reduce::capacitance $far c.A.0 1.8 1} message] $message
} -result {1 3 1 {point c.A.0 level_middle: output at 1.619 V, not settled at a rail}}

# CONTAMINATION REPORT

test reduce-5.1 {the report gives the least delay of each edge, where it lies and its state} -body {
    set first [reduce_state {100 50} {10 20} {80 90} {30 40}]
    set second [reduce_state {90 60} {11 21} {85 70} {31 41}]
    set fastest [etchar::reduce::contamination [list $first $second]]
    set lines [split [etchar::reduce::contamination_report cell A X {!B B} $fastest {0.01} {0.001 0.002} 1e-9] \n]
    lmap line $lines {lrange $line 3 end}
} -result {{rise 0.05000 0.01000 0.00200 !B} {fall 0.07000 0.01000 0.00200 B}}

# THREE-STATE TABLES

# One enable point, times in ps: the enable delay and slew and the disable delay, with
# the levels and currents of a state driven to 1 (or to 0)
proc reduce_enable_point {enable enable_slew disable {driven 1}} {
    set scale 1e-12
    set values [dict create enable_delay [expr {$enable * $scale}] \
        enable_slew [expr {$enable_slew * $scale}] disable_delay [expr {$disable * $scale}]]
    if {$driven} {
        dict set values level_start 0.0
        dict set values level_enabled 1.8
        dict set values level_held 1.62
        dict set values current_driven 40e-6
        dict set values current_stop 1e-9
    } else {
        dict set values level_start 1.8
        dict set values level_enabled 0.0
        dict set values level_held 0.18
        dict set values current_driven -100e-6
        dict set values current_stop -1e-9
    }
    return $values
}

# A one-point grid
proc reduce_enable_one {changes {driven 1}} {
    set id [etchar::reduce::enable_id TE_B 0 10e-12 1e-15]
    set values [dict merge [reduce_enable_point 11 15 71 $driven] $changes]
    etchar::reduce::three_state_tables [dict create $id $values] TE_B \
        [list [dict create side {A 1} driven $driven enabling 0]] {10e-12} {1e-15} 1.0 1.8
}

test reduce-6.1 {a state driven 1 fills enable rise and disable fall tables, rows over transitions, with no disable transition} -body {
    set points {}
    foreach {transition load values} {
        10e-12 1e-15 {11 15 71} 10e-12 10e-15 {12 30 72}
        100e-12 1e-15 {13 45 73} 100e-12 10e-15 {14 60 74}
    } {
        dict set points [etchar::reduce::enable_id TE_B 0 $transition $load] [reduce_enable_point {*}$values]
    }
    set tables [lindex [etchar::reduce::three_state_tables $points TE_B \
        {{side {A 1} driven 1 enabling 0}} {10e-12 100e-12} {1e-15 10e-15} 0.75 1.8] 0]
    list [dict keys $tables] [reduce_ps [dict get $tables enable_cell_rise]] \
        [reduce_ps [dict get $tables enable_rise_transition]] \
        [reduce_ps [dict get $tables disable_cell_fall]]
} -result {{enable_cell_rise enable_rise_transition disable_cell_fall} {{11 12} {13 14}} {{20 40} {60 80}} {{71 72} {73 74}}}

test reduce-6.2 {a missing point or a missing key fails, naming the point} -body {
    list [catch {etchar::reduce::three_state_tables {} TE_B {{side {A 1} driven 1 enabling 0}} \
            {10e-12} {1e-15} 1.0 1.8} message] $message \
        [catch {etchar::reduce::three_state_tables \
            [dict create e.TE_B.0.10_1 [dict remove [reduce_enable_point 11 15 71] current_driven]] \
            TE_B {{side {A 1} driven 1 enabling 0}} {10e-12} {1e-15} 1.0 1.8} message] $message
} -result {1 {point e.TE_B.0.10_1 has no result} 1 {point e.TE_B.0.10_1 has no current_driven}}

test reduce-6.3 {the output starts within 2% of the supply of the other rail, for either driven level} -body {
    list [catch {reduce_enable_one {level_start 0.0359}}] \
        [catch {reduce_enable_one {level_start 0.0361}} message] \
        [string match "point e.TE_B.0.10_1 before the enabling edge: output at 0.0361 V, not within 2% of the low rail" $message] \
        [catch {reduce_enable_one {level_start 1.7641} 0}] \
        [catch {reduce_enable_one {level_start 1.7639} 0} message] \
        [string match "*before the enabling edge*not within 2% of the high rail" $message]
} -result {0 1 1 0 1 1}

# 1% of 1.8 V is 18 mV either side of 1.62 V (driven 1) and of 0.18 V (driven 0).
test reduce-6.4 {the held output lies within 1% of the supply of a tenth of the supply off its driven rail} -body {
    list [catch {reduce_enable_one {level_held 1.6379}}] \
        [catch {reduce_enable_one {level_held 1.6021}}] \
        [catch {reduce_enable_one {level_held 1.6381}} message] $message \
        [catch {reduce_enable_one {level_held 0.1979} 0}] \
        [catch {reduce_enable_one {level_held 0.1981} 0}] \
        [catch {reduce_enable_one {level_held 0.1619} 0}]
} -result {0 0 1 {point e.TE_B.0.10_1: the output is held at 1.6381 V, not at 1.62 V} 0 1 1}

test reduce-6.5 {the driven current must flow into a held-high output and out of a held-low one} -body {
    list [catch {reduce_enable_one {current_driven 1e-9 current_stop 0.0}}] \
        [catch {reduce_enable_one {current_driven -40e-6}} message] $message \
        [catch {reduce_enable_one {current_driven 0.0}}] \
        [catch {reduce_enable_one {current_driven -1e-9 current_stop 0.0} 0}] \
        [catch {reduce_enable_one {current_driven 100e-6} 0} message] $message
} -result {0 1 {point e.TE_B.0.10_1: the driver gives -40e-6 A against the held output, not a current into it} 1 0 1 {point e.TE_B.0.10_1: the driver gives 100e-6 A against the held output, not a current out of it}}

# 40 uA driven: at the end a current of either sign up to 0.4 uA passes, and just past it fails.
test reduce-6.6 {a driver must have let go to a hundredth of its current by the end} -body {
    list [catch {reduce_enable_one {current_stop 0.399e-6}}] \
        [catch {reduce_enable_one {current_stop -0.399e-6}}] \
        [catch {reduce_enable_one {current_stop 0.401e-6}} message] $message \
        [catch {reduce_enable_one {current_stop -0.401e-6}}]
} -result {0 0 1 {point e.TE_B.0.10_1: 0.401e-6 A still flows at the end against 40e-6 A driven, so the driver has not let go} 1}

test reduce-6.7 {a zero or negative enable slew fails} -body {
    list [catch {reduce_enable_one {enable_slew 0.0}} message] $message \
        [catch {reduce_enable_one {enable_slew -1e-12}}]
} -result {1 {point e.TE_B.0.10_1: enable slew 0.0 must be positive} 1}

test reduce-6.8 {a negative disable delay is kept} -body {
    reduce_ps [dict get [lindex [reduce_enable_one {disable_delay -5e-12}] 0] disable_cell_fall]
} -result {-5}

# THREE-STATE ARCS

# One state's tables, in ps
proc reduce_enable_state {driven enable enable_slew disable} {
    set edge [expr {$driven ? "rise" : "fall"}]
    set away [expr {$driven ? "fall" : "rise"}]
    set tables {}
    foreach kind [list enable_cell_$edge enable_${edge}_transition disable_cell_$away] \
            values [list $enable $enable_slew $disable] {
        dict set tables $kind [list [lmap value $values {expr {$value * 1e-12}}]]
    }
    return $tables
}

proc reduce_ps_tables {tables} {
    set result {}
    dict for {kind rows} $tables {
        lappend result $kind [reduce_ps $rows]
    }
    return $result
}

test reduce-7.1 {two states with one edge: the larger value wins at each entry, in both orders} -body {
    set first [reduce_enable_state 1 {100 50} {10 20} {80 90}]
    set second [reduce_enable_state 1 {90 60} {11 19} {85 70}]
    lassign [etchar::reduce::three_state_arcs [list $first $second]] enable disable
    lassign [etchar::reduce::three_state_arcs [list $second $first]] swapped_enable swapped_disable
    list [reduce_ps_tables $enable] [reduce_ps_tables $disable] \
        [expr {$swapped_enable eq $enable}] [expr {$swapped_disable eq $disable}]
} -result {{cell_rise {{100 60}} rise_transition {{11 20}}} {cell_fall {{85 90}}} 1 1}

test reduce-7.2 {states driven to 0 and 1 each give their own edge} -body {
    set low [reduce_enable_state 0 {100 50} {10 20} {80 90}]
    set high [reduce_enable_state 1 {90 60} {11 19} {85 70}]
    lassign [etchar::reduce::three_state_arcs [list $low $high]] enable disable
    list [reduce_ps_tables $enable] [reduce_ps_tables $disable]
} -result {{cell_rise {{90 60}} rise_transition {{11 19}} cell_fall {{100 50}} fall_transition {{10 20}}} {cell_rise {{80 90}} cell_fall {{85 70}}}}

test reduce-7.3 {no states fail} -body {
    etchar::reduce::three_state_arcs {}
} -returnCodes error -result {no state tables to reduce}

# LEAKAGE OF A FLOATING OUTPUT

test reduce-8.1 {the larger of the two held readings, in both orders} -body {
    list [etchar::reduce::floating_leakage {t.1 {leakage 1e-12 leakage_low 2e-12 leakage_high 5e-12}} t.1] \
        [etchar::reduce::floating_leakage {t.1 {leakage 1e-12 leakage_low 5e-12 leakage_high 2e-12}} t.1]
} -result {5e-12 5e-12}

test reduce-8.2 {a missing or negative reading fails} -body {
    list [catch {etchar::reduce::floating_leakage {t.1 {leakage 1e-12 leakage_low 2e-12}} t.1} message] $message \
        [catch {etchar::reduce::floating_leakage {} t.1} message] $message \
        [catch {etchar::reduce::floating_leakage {t.1 {leakage_low 2e-12 leakage_high -1e-15}} t.1} message] \
        $message
} -result {1 {point t.1 has no leakage_high} 1 {point t.1 has no leakage_low} 1 {point t.1: supplies deliver -1e-15 W, less than nothing}}

# GRID REFINEMENT WITH LABELS
# Two states holding only cell_rise and cell_fall on a 2 by 2 grid whose delays cross:
# each state interpolates well, the slowest of them would not.

proc reduce_labelled {second_fall {labels {{state 0} {state 1}}} {slews 0}} {
    set first [dict create cell_rise {{80e-12 120e-12} {120e-12 80e-12}} \
        cell_fall {{80e-12 90e-12} {110e-12 120e-12}}]
    set second [dict create cell_rise {{120e-12 80e-12} {80e-12 120e-12}} \
        cell_fall {{80e-12 90e-12} {110e-12 120e-12}}]
    set first_inside {cell_rise {{100e-12}} cell_fall {{100e-12}}}
    set second_inside [dict create cell_rise {{100e-12}} cell_fall [list [list $second_fall]]]
    if {$slews} {
        set flat {{10e-12 10e-12} {10e-12 10e-12}}
        foreach name {first second} {
            dict set $name rise_transition $flat
            dict set $name fall_transition $flat
            dict set ${name}_inside rise_transition {{10e-12}}
            dict set ${name}_inside fall_transition {{10e-12}}
        }
    }
    etchar::reduce::interpolation_misses [list $first $second] [list $first_inside $second_inside] \
        0.04 1.6e-12 $labels
}

test reduce-9.1 {with labels the tables are compared as given, with no propagation entry} -body {
    list [reduce_labelled 100e-12] [lindex [reduce_labelled 100e-12 {} 1] 0 4]
} -result {{} {propagation cell_rise: table 120 ps, simulated 100 ps}}

test reduce-9.2 {a miss names the label of its table} -body {
    set misses [reduce_labelled 110e-12]
    list [llength $misses] [lrange [lindex $misses 0] 0 1] [lindex $misses 0 4]
} -result {1 {0 0} {state 1 cell_fall: table 100 ps, simulated 110 ps}}

if {[info script] eq $::argv0} {
    cleanupTests
}
