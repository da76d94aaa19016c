package require tcltest 2.5
namespace import ::tcltest::*

lappend ::auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib etchar]
package require etchar::reduce
package require etchar::sequential
package require etchar::flop

# HELPERS

# The dfrtp_1 line of cells/cells.tcl as cells::load makes it.
proc sequential_definition {} {
    dict create name dfrtp_1 inputs {CLK D RESET_B} outputs {Q} function {} three_state {} \
        clock CLK clear {RESET_B low} ff {IQ IQ_N -clocked_on CLK -next_state D -clear !RESET_B}
}

# A straight ramp: 80 ps of transition make a 100 ps edge.
proc sequential_facts {{rise 50.0} {fall 50.0}} {
    dict create driver_waveform "" slew_lower_threshold_pct_rise 20.0 \
        slew_upper_threshold_pct_rise 80.0 slew_derate_from_library 0.75 \
        input_threshold_pct_rise $rise input_threshold_pct_fall $fall
}

proc sequential_context {} {
    dict create facts [sequential_facts] corner {vdd 1.8} cleared 0
}

proc sequential_ps {seconds} {
    format %.6g [expr {$seconds * 1e12}]
}

# A finished search whose keys follow search_keys; overrides replace the defaults.
proc sequential_search {args} {
    set known [dict merge [dict create value 63e-12 fail 61e-12 width 0.07e-12 outcome 1 \
        steps 14 reference 212e-12 level_start 0.004] $args]
    set values {}
    foreach key [etchar::sequential::search_keys] {
        dict set values $key [dict get $known $key]
    }
    return $values
}

# ROLES

test sequential-1.1 {dfrtp_1 names its clock, data, clear, output and states} -body {
    set roles [etchar::sequential::roles [sequential_definition]]
    lmap key {clock data clear active output names clear_function} {dict get $roles $key}
} -result {CLK D RESET_B 0 Q {IQ IQ_N} !RESET_B}

test sequential-1.2 {-ff without -clocked_on fails} -body {
    etchar::sequential::roles [dict replace [sequential_definition] \
        ff {IQ IQ_N -next_state D -clear !RESET_B}]
} -returnCodes error -result {-ff has no -clocked_on}

test sequential-1.3 {a clock that is not an input fails} -body {
    etchar::sequential::roles [dict replace [sequential_definition] inputs {CK D RESET_B}]
} -returnCodes error -result {-ff names CLK, which is not one input of the cell}

test sequential-1.4 {-clock naming another pin than -clocked_on fails} -body {
    etchar::sequential::roles [dict replace [sequential_definition] clock D]
} -returnCodes error -result {-ff is clocked on CLK, but -clock names D}

test sequential-1.5 {a clear with an unknown level fails} -body {
    etchar::sequential::roles [dict replace [sequential_definition] clear {RESET_B falling}]
} -returnCodes error -result {-clear must name an input and low or high, not 'RESET_B falling'}

test sequential-1.6 {an input with no role fails} -body {
    etchar::sequential::roles [dict replace [sequential_definition] inputs {CLK D RESET_B SCE}]
} -returnCodes error -result {input(s) SCE have no role in the flop}

test sequential-1.7 {two outputs fail} -body {
    etchar::sequential::roles [dict replace [sequential_definition] outputs {Q Q_N}]
} -returnCodes error -result {a flop needs exactly one output}

# THRESHOLD CROSSINGS

test sequential-2.1 {a straight ramp crosses 50% at half its edge, rising and falling} -body {
    set facts [sequential_facts]
    list [sequential_ps [etchar::sequential::Crossing $facts 80e-12 rise]] \
        [sequential_ps [etchar::sequential::Crossing $facts 80e-12 fall]] \
        [sequential_ps [etchar::sequential::Crossing $facts 48e-12 rise]]
} -result {50 50 30}

test sequential-2.2 {thresholds of 30 and 70 move the crossing, a falling edge from the top} -body {
    set low_rise [sequential_facts 30.0 70.0]
    set high_rise [sequential_facts 70.0 30.0]
    list [sequential_ps [etchar::sequential::Crossing $low_rise 80e-12 rise]] \
        [sequential_ps [etchar::sequential::Crossing $low_rise 80e-12 fall]] \
        [sequential_ps [etchar::sequential::Crossing $high_rise 80e-12 rise]] \
        [sequential_ps [etchar::sequential::Crossing $high_rise 80e-12 fall]]
} -result {30 30 70 70}

# PIECEWISE LINEAR SOURCES
# Edges of 80 ps cross 50% 50 ps into a 100 ps edge, edges of 48 ps 30 ps into 60 ps.

test sequential-3.1 {absolute edges end in a point at 1 s at the final level} -body {
    lassign [etchar::sequential::Pwl [sequential_context] CLK 0 \
        {{"" 1e-9 rise 80e-12} {"" 2e-9 fall 48e-12} {"" 2.6e-9 rise 80e-12}}] lets alter
    list $lets $alter
} -result {{} {  alter @vclk[pwl] = [ 0 0 9.500000e-10 0 1.050000e-09 1.8 1.970000e-09 1.8 2.030000e-09 0 2.550000e-09 0 2.650000e-09 1.8 1 1.8 ]}}

test sequential-3.2 {an absolute edge that starts before the one before it ends is refused} -body {
    etchar::sequential::Pwl [sequential_context] CLK 0 {{"" 1e-9 rise 80e-12} {"" 1.07e-9 fall 48e-12}}
} -returnCodes error -result {CLK: an edge at 1.07e-09 s starts before the one before it ends}

test sequential-3.3 {anchored edges are let vectors named by pin and count} -body {
    lassign [etchar::sequential::Pwl [sequential_context] D 1 \
        {{s_related 0 fall 80e-12} {s_constrained 20e-12 rise 48e-12}}] lets alter
    list $lets $alter
} -result {{{  let w_d_0 = s_related - 5.000000e-11} {  let w_d_1 = s_related + 5.000000e-11} {  let w_d_2 = s_constrained - 1.000000e-11} {  let w_d_3 = s_constrained + 5.000000e-11}} {  alter @vd[pwl] = [ 0 1.8 $&w_d_0 1.8 $&w_d_1 0 $&w_d_2 0 $&w_d_3 1.8 1 1.8 ]}}

# SEARCH VALUES
# The tolerance is 0.1 ps, echoed to six digits, so a width up to 1.001 times it passes.

test sequential-4.1 {a closed search gives its value} -body {
    sequential_ps [etchar::sequential::search_value s.setup.rise.40.60 [sequential_search] 0 1.8 0]
} -result 63

test sequential-4.2 {a width just inside 1.001 times the tolerance passes, just past fails} -body {
    list [catch {etchar::sequential::search_value s.setup.rise.40.60 \
            [sequential_search width 1.0009e-13] 0 1.8 0}] \
        [catch {etchar::sequential::search_value s.setup.rise.40.60 \
            [sequential_search width 1.0011e-13] 0 1.8 0} message] $message
} -result {0 1 {point s.setup.rise.40.60: the search ended with a bracket of 1.0011e-13 s}}

test sequential-4.3 {working at both ends fails a constraint and gives a pulse its fail end} -body {
    list [catch {etchar::sequential::search_value s.hold.fall.40.60 \
            [sequential_search outcome 2] 0 1.8 0} message] \
        [string match "point s.hold.fall.40.60 is not bracketed: the flop works at both ends*" $message] \
        [sequential_ps [etchar::sequential::search_value s.clock_high.1.40 \
            [sequential_search outcome 2.000000e+00] 0 1.8 1]]
} -result {1 1 61}

test sequential-4.4 {failing at the far end, no bracket and an unknown outcome fail with their own message} -body {
    set messages {}
    set codes [lmap outcome {3 0 7} {
        set code [catch {etchar::sequential::search_value s.setup.fall.40.60 \
            [sequential_search outcome $outcome] 0 1.8 0} message]
        lappend messages $message
        set code
    }]
    list $codes [llength [lsort -unique $messages]] [lindex $messages 2]
} -result {{1 1 1} 3 {point s.setup.fall.40.60: outcome 7 is not one of 0 to 3}}

test sequential-4.5 {a missing key fails} -body {
    etchar::sequential::search_value s.setup.rise.40.60 \
        [dict remove [sequential_search] reference] 0 1.8 0
} -returnCodes error -result {point s.setup.rise.40.60 has no reference}

test sequential-4.6 {a start within 10% of the supply of its rail passes, just past fails} -body {
    lmap {level start} {0.179 0 0.181 0 1.621 1 1.619 1} {
        catch {etchar::sequential::search_value s.setup.rise.40.60 \
            [sequential_search level_start $level] $start 1.8 0}
    }
} -result {0 1 0 1}

# TABLE REDUCTION

test sequential-5.1 {the largest of two tables is the same in both orders} -body {
    set first {rise_constraint {{12e-12 -4e-12} {30e-12 7e-12}} fall_constraint {{5e-12 9e-12} {2e-12 1e-12}}}
    set second {rise_constraint {{11e-12 -3e-12} {31e-12 6e-12}} fall_constraint {{8e-12 3e-12} {2.5e-12 0.5e-12}}}
    lmap tables [list [list $first $second] [list $second $first]] {
        set largest [etchar::sequential::largest $tables]
        lmap kind {rise_constraint fall_constraint} {
            lmap row [dict get $largest $kind] {lmap value $row {sequential_ps $value}}
        }
    }
} -result {{{{12 -3} {31 7}} {{8 9} {2.5 1}}} {{{12 -3} {31 7}} {{8 9} {2.5 1}}}}

test sequential-5.2 {a table missing a kind fails, wherever it stands} -body {
    set full {cell_fall {{40e-12}} fall_transition {{22e-12}}}
    set short {cell_fall {{45e-12}}}
    list [catch {etchar::sequential::largest [list $full $short]} message] $message \
        [catch {etchar::sequential::largest [list $short $full]} message] $message
} -result {1 {tables of kinds cell_fall and cell_fall fall_transition cannot be compared} 1 {tables of kinds cell_fall fall_transition and cell_fall cannot be compared}}

test sequential-5.3 {no tables fail} -body {
    etchar::sequential::largest {}
} -returnCodes error -result {no tables to reduce}

# SHORTEST PULSE
# With 50% thresholds both crossings lie halfway, so the pulse is the edge and 0.1 ps.

test sequential-9.1 {the shortest full-swing pulse of each kind on a straight ramp} -body {
    set facts [sequential_facts]
    list [sequential_ps [etchar::sequential::Shortest $facts clock_high 0 80e-12]] \
        [sequential_ps [etchar::sequential::Shortest $facts clock_low 0 80e-12]] \
        [sequential_ps [etchar::sequential::Shortest $facts clear_low 0 80e-12]] \
        [sequential_ps [etchar::sequential::Shortest $facts clear_low 1 48e-12]]
} -result {100.1 100.1 100.1 60.1}

# GROUP TABLES
# A clock high pulse at two transitions; data 0 starts the output high, data 1 low.

proc sequential_pulses {low high} {
    set results {}
    foreach which {0 1} widths [list $low $high] level {1.79 0.006} {
        foreach related {20e-12 150e-12} width $widths {
            dict set results [etchar::sequential::search_id clock_high $which $related] \
                [sequential_search value $width fail [expr {$width - 1e-12}] level_start $level]
        }
    }
    return $results
}

test sequential-10.1 {a pulse width table takes the larger side at each transition} -body {
    set group {type min_pulse_width two 0 entries {{rise_constraint clock_high {0 1}}}}
    lmap results [list [sequential_pulses {110e-12 140e-12} {125e-12 130e-12}] \
            [sequential_pulses {125e-12 130e-12} {110e-12 140e-12}]] {
        set tables [etchar::flop::PulseTables [sequential_context] $group {20e-12 150e-12} $results]
        lmap row [dict get $tables rise_constraint] {sequential_ps [lindex $row 0]}
    }
} -result {{125 140} {125 140}}

# CLEAR TABLES

proc sequential_cleared {args} {
    set id [etchar::sequential::clear_id RESET_B 0 40e-12 2e-15]
    dict create $id [dict merge [dict create delay_first 210e-12 slew_first 45e-12 \
        level_start 1.795 level_stop 0.002] $args]
}

test sequential-11.1 {a cleared point gives its delay and derated slew} -body {
    set tables [lindex [etchar::sequential::clear_tables [sequential_cleared] RESET_B {{CLK 0 D 0}} \
        {40e-12} {2e-15} 0.75 1.8 0] 0]
    list [sequential_ps [lindex [dict get $tables cell_fall] 0 0]] \
        [sequential_ps [lindex [dict get $tables fall_transition] 0 0]]
} -result {210 60}

test sequential-11.2 {an output off its rail before the clear fails naming the point} -body {
    etchar::sequential::clear_tables [sequential_cleared level_start 1.62] RESET_B {{CLK 0 D 0}} \
        {40e-12} {2e-15} 0.75 1.8 0
} -returnCodes error -match glob -result {point r.RESET_B.0.40_2 before the clear: output at 1.62 V*high rail}

test sequential-11.3 {a slew that is not positive fails} -body {
    list [catch {etchar::sequential::clear_tables [sequential_cleared slew_first 0.0] RESET_B \
            {{CLK 0 D 0}} {40e-12} {2e-15} 0.75 1.8 0} message] $message \
        [catch {etchar::sequential::clear_tables [sequential_cleared slew_first -3e-12] RESET_B \
            {{CLK 0 D 0}} {40e-12} {2e-15} 0.75 1.8 0}]
} -result {1 {point r.RESET_B.0.40_2: output fall slew 0.0 is not positive} 1}

# REFERENCES

proc sequential_reference {args} {
    set known [dict merge [dict create value 3.4e-9 fail -3.4e-9 width 6.8e-9 outcome 0 \
        steps 1 reference 230e-12 level_start 1.79] $args]
    set values {}
    foreach key [etchar::sequential::search_keys] {
        dict set values $key [dict get $known $key]
    }
    dict create [etchar::sequential::reference_id setup fall 40e-12] $values
}

test sequential-12.1 {a reference point gives its delay; a removal has none} -body {
    list [sequential_ps [etchar::sequential::reference [sequential_context] setup fall 40e-12 \
        [sequential_reference]]] \
        [etchar::sequential::reference [sequential_context] removal rise 40e-12 {}]
} -result {230 0.0}

test sequential-12.2 {a missing reference point, a far end that fails, a delay that is not positive, a wrong start and a garbled value fail} -body {
    lmap results [list {} [sequential_reference outcome 3] [sequential_reference reference 0] \
            [sequential_reference level_start 0.01] [sequential_reference reference 2.3e-10x]] {
        catch {etchar::sequential::reference [sequential_context] setup fall 40e-12 $results} message
        set message
    }
} -match glob -result {{point f.setup.fall.40 has no result} {*fails at the far end*} {*reference delay is 0 s, not positive} {*starts at 0.01 V, not at the high rail} {*reference is '2.3e-10x', not a number}}

test sequential-12.5 {search_point refuses an unknown option} -body {
    etchar::sequential::search_point {} {} s.x setup rise 20e-12 20e-12 1e-15 1e-9 -gues 1e-12
} -returnCodes error -result {search_point takes -template, -guess, -ends, -reference and -steps, not '-gues 1e-12'}

if {[info script] eq $::argv0} {
    cleanupTests
}
