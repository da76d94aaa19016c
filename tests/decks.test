package require tcltest 2.5
namespace import ::tcltest::*

lappend ::auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib etchar]
package require etchar::decks

proc decks_facts {waveform derate} {
    dict create slew_lower_threshold_pct_rise 20.0 slew_upper_threshold_pct_rise 80.0 \
        slew_derate_from_library $derate driver_waveform $waveform time_scale 1e-9
}

# The hd waveform as the kit ships it, with two rows whose times differ, so that an
# interpolation between rows shows.
set decks_waveform [dict create name ramp index_1 {0.01 0.1 1.5} index_2 {0.0 0.5 1.0} \
    values {{0.0 0.008333333 0.01666667} {0.0 0.0833333 0.1666667} {0.0 1.25 2.5}}]

proc decks_ps {edge} {
    lmap {time share} $edge {list [format %.4g [expr {$time * 1e12}]] $share}
}

# DRIVER WAVEFORM

test decks-1.1 {the shipped waveform is driven as written at an index entry} -body {
    decks_ps [etchar::decks::edge [decks_facts $::decks_waveform 1.0] 0.1e-9]
} -result {{0 0.0} {83.33 0.5} {166.7 1.0}}

test decks-1.2 {off the grid the waveform interpolates between rows, in the first and the last interval} -body {
    list [decks_ps [etchar::decks::edge [decks_facts $::decks_waveform 1.0] 0.055e-9]] \
        [decks_ps [etchar::decks::edge [decks_facts $::decks_waveform 1.0] 0.8e-9]]
} -result {{{0 0.0} {45.83 0.5} {91.67 1.0}} {{0 0.0} {666.7 0.5} {1333 1.0}}}

test decks-1.3 {past the last row the waveform follows the last interval} -body {
    decks_ps [etchar::decks::edge [decks_facts $::decks_waveform 1.0] 2.0e-9]
} -result {{0 0.0} {1667 0.5} {3333 1.0}}

test decks-1.4 {without a waveform the ramp's 20 to 80% time is the index times derate} -body {
    set hd [etchar::decks::edge [decks_facts {} 1.0] 0.1e-9]
    set hdll [etchar::decks::edge [decks_facts {} 0.75] 0.1e-9]
    list [decks_ps $hd] [decks_ps $hdll] \
        [format %.4g [expr {0.6 * [etchar::decks::edge_length [decks_facts {} 0.75] 0.1e-9] * 1e12}]]
} -result {{{0 0.0} {166.7 1.0}} {{0 0.0} {125 1.0}} 75}

test decks-1.5 {the pulse rises at start and falls at the middle with the same shape} -body {
    set points [etchar::decks::pulse [decks_facts {} 1.0] 0.06e-9 1.8 50e-12 1e-9]
    lmap value $points {format %.4g $value}
} -result {0 0 5e-11 0 1.5e-10 1.8 1e-09 1.8 1.1e-09 0}

# TEMPLATES

test decks-2.1 {a placeholder left without a value fails} -body {
    etchar::decks::render delay {ID x}
} -returnCodes error -match glob -result {deck template delay: no value for *}

test decks-2.2 {a template that does not exist fails} -body {
    etchar::decks::render nothing_here {}
} -returnCodes error -match glob -result {deck template *nothing_here.sp is missing}

# MAXIMUM STEP

# 0.446 ps (1 + T/10 ps)^0.25 (1 + S/1 ps)^0.15 with S = 1.5 ns times load over 1 pF:
# 240 ps and no load give 0.446 x 2.236 = 0.997 ps, held at 1; 245 ps give 1.002 ps;
# 10 ps into 1 pF give 0.446 x 1.189 x 2.996 = 1.589 ps; 1.95 ns into 1 pF give
# 0.446 x 3.742 x 2.996 = 4.999 ps, and 1.96 ns are held at 5.
test decks-3.1 {the maximum step grows with input edge and load from 1 ps to 5 ps, just either side of each end} -body {
    set context [dict create largest_load 1e-12 settle_scale 1.0]
    lmap {transition load} {240e-12 0.0 245e-12 0.0 10e-12 1e-12 1.95e-9 1e-12 1.96e-9 1e-12} {
        format %.4g [expr {[etchar::decks::maxstep $context $transition $load] * 1e12}]
    }
} -result {1 1.002 1.589 4.999 5}

# At 100 ps into 0.1 pF the slower corner doubles S from 150 to 300 ps, so the step
# grows by (301/151)^0.15 = 1.109.
test decks-3.2 {a slower corner stretches the step and the window alike} -body {
    set facts [dict create slew_lower_threshold_pct_rise 20.0 slew_upper_threshold_pct_rise 80.0 \
        slew_derate_from_library 1.0 driver_waveform {} time_scale 1e-9]
    set tt [dict create largest_load 1e-12 settle_scale 1.0 facts $facts]
    set slow [dict replace $tt settle_scale 2.0]
    list [format %.3g [expr {[etchar::decks::maxstep $slow 100e-12 0.1e-12] / [etchar::decks::maxstep $tt 100e-12 0.1e-12]}]] \
        [format %.4g [expr {[etchar::decks::window $tt 60e-12 1e-12] * 1e9}]] \
        [format %.4g [expr {[etchar::decks::window $slow 60e-12 1e-12] * 1e9}]]
} -result {1.11 8.4 16.4}

if {[info script] eq $::argv0} {
    cleanupTests
}
