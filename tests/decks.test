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
        format %.4g [expr {[etchar::decks::maxstep $context $transition $load] / $etchar::decks::detune * 1e12}]
    }
} -result {1 1.002 1.589 4.999 5}

test decks-3.3 {every maximum step is detuned off the 10 fs grid of the edges} -body {
    set context [dict create largest_load 1e-12 settle_scale 1.0]
    list [etchar::decks::Time [etchar::decks::maxstep $context 10e-12 0.0]] \
        [etchar::decks::Time [etchar::decks::detuned 10e-12]]
} -result {1.000713e-12 1.000713e-11}

# At 100 ps into 0.1 pF the slower corner doubles S from 150 to 300 ps, so the step
# grows by (301/151)^0.15 = 1.109.
test decks-3.2 {a slower corner stretches the window, and its step grows with the slew but shrinks by the root of the stretch} -body {
    set facts [dict create slew_lower_threshold_pct_rise 20.0 slew_upper_threshold_pct_rise 80.0 \
        slew_derate_from_library 1.0 driver_waveform {} time_scale 1e-9]
    set tt [dict create largest_load 1e-12 settle_scale 1.0 facts $facts]
    set slow [dict replace $tt settle_scale 2.0]
    list [format %.3g [expr {[etchar::decks::maxstep $slow 100e-12 0.1e-12] / [etchar::decks::maxstep $tt 100e-12 0.1e-12]}]] \
        [format %.4g [expr {[etchar::decks::window $tt 60e-12 1e-12] * 1e9}]] \
        [format %.4g [expr {[etchar::decks::window $slow 60e-12 1e-12] * 1e9}]]
} -result {0.784 8.4 16.7}

# THREE-STATE FRAME
# Contexts as stage builds them, without the kit: an inverter and ebufn_2 at tt 1.8 V.

proc decks_cell {name inputs outputs {three_state {}}} {
    set facts [dict merge [decks_facts {} 1.0] {
        input_threshold_pct_rise 50.0 input_threshold_pct_fall 50.0
        output_threshold_pct_rise 50.0 output_threshold_pct_fall 50.0
        slew_lower_threshold_pct_fall 20.0 slew_upper_threshold_pct_fall 80.0
    }]
    dict create cell $name variant test definition [dict create three_state $three_state] \
        netlist [dict create name $name ports [concat $inputs VGND VNB VPB VPWR $outputs] path $name.spice] \
        corner {name tt_025C_1v80 process tt vdd 1.8 temp 25} facts $facts models "" \
        inputs $inputs outputs $outputs largest_load 10e-15 settle_scale 1.0
}

set decks_inv [decks_cell inv_1 A Y]
set decks_ebufn [decks_cell ebufn_2 {A TE_B} Z {Z TE_B}]

# First matching deck line
proc decks_line {text pattern} {
    lsearch -inline -glob [split $text \n] $pattern
}

test decks-4.1 {a frame without three-state outputs has no pull branch} -body {
    set frame [etchar::decks::frame $::decks_inv]
    list [regexp {vhold_|spull_|etchar_pull} $frame] \
        [string match "*xcell a vgnd vnb vpb vpwr y inv_1\ncload_y y 0 1f\n\n.control*" $frame] \
        [expr {$frame eq [etchar::decks::frame [dict remove $::decks_inv definition]]}]
} -result {0 1 1}

test decks-4.2 {a three-state frame holds the four pull lines and the switch model once} -body {
    set lines [split [etchar::decks::frame $::decks_ebufn] \n]
    list [lsearch -all -inline -regexp $lines {^(vhold|spull|rpull|vrail)_}] \
        [lsearch -all -inline -glob $lines .model*]
} -result {{{vhold_z hold_z 0 pwl(0 0 1 0)} {spull_z z pull_z hold_z 0 etchar_pull} {rpull_z pull_z rail_z 1e6} {vrail_z rail_z 0 pwl(0 0 1 0)}} {{.model etchar_pull sw vt=0.5 vh=0 ron=1 roff=1e15}}}

# PULL BRANCH

test decks-5.1 {open: the switch control low, the weak resistor and the rail at 0} -body {
    split [etchar::decks::Pull $::decks_ebufn open] \n
} -result {{alter @vhold_z[pwl] = [ 0 0 1 0 ]} {alter rpull_z 1.000000e+06} {alter @vrail_z[pwl] = [ 0 0 1 0 ]}}

test decks-5.2 {low and high: the switch closed through the weak resistor to either rail} -body {
    list [split [etchar::decks::Pull $::decks_ebufn low] \n] [split [etchar::decks::Pull $::decks_ebufn high] \n]
} -result {{{alter @vhold_z[pwl] = [ 0 1 1 1 ]} {alter rpull_z 1.000000e+06} {alter @vrail_z[pwl] = [ 0 0 1 0 ]}} {{alter @vhold_z[pwl] = [ 0 1 1 1 ]} {alter rpull_z 1.000000e+06} {alter @vrail_z[pwl] = [ 0 1.8 1 1.8 ]}}}

test decks-5.3 {drive: the given PWL through the hold resistance} -body {
    split [etchar::decks::Pull $::decks_ebufn drive {0 0 1e-10 1.8}] \n
} -result {{alter @vhold_z[pwl] = [ 0 1 1 1 ]} {alter rpull_z 1.000000e+00} {alter @vrail_z[pwl] = [ 0 0 1e-10 1.8 ]}}

# The rail source holds the other rail until 1 ps past the release, moves to the driven
# rail while the switch is open, and from 1 ps past the close moves to the held level
# over 50 ps.
test decks-5.4 {hold: the rail source straight onto the output, open from release to close} -body {
    split [etchar::decks::Pull $::decks_ebufn hold 0 1.8 1.62 30e-12 2e-9] \n
} -result {{alter @vhold_z[pwl] = [ 0 1 3.000000e-11 1 3.100000e-11 0 2.000000e-09 0 2.001000e-09 1 ]} {alter rpull_z 1.000000e+00} {alter @vrail_z[pwl] = [ 0 0 3.100000e-11 0 3.200000e-11 1.8 2.001000e-09 1.8 2.051000e-09 1.62 ]}}

test decks-5.5 {an unknown pull mode fails, and a cell without three-state outputs gets no lines} -body {
    list [catch {etchar::decks::Pull $::decks_ebufn weak} message] $message \
        [etchar::decks::Pull $::decks_inv high]
} -result {1 {unknown pull mode weak} {}}

# LOADS

test decks-6.1 {the load of a three-state output is the index less its own capacitance} -body {
    set context [dict replace $::decks_ebufn own_capacitance {Z 3e-15}]
    list [etchar::decks::Loads $context 10e-15] [etchar::decks::Loads $context 3e-15] \
        [etchar::decks::Loads $::decks_inv 10e-15]
} -result {{alter cload_z 7.000000e-15} {alter cload_z 0.000000e+00} {alter cload_y 1.000000e-14}}

test decks-6.2 {an index just below the own capacitance fails} -body {
    etchar::decks::Loads [dict replace $::decks_ebufn own_capacitance {Z 3e-15}] [expr {3e-15 - 1e-18}]
} -returnCodes error -result {load index 2.999e-15 F lies below Z's own capacitance 3e-15 F}

# ENABLE AND DISABLE POINTS

test decks-7.1 {driven 1: Z rises when enabled, is held 0.18 V below vdd and the disable times the current into the source falling} -body {
    set text [etchar::decks::three_state_point $::decks_ebufn e.TE_B.1.50.5 TE_B {A 1 TE_B 1} \
        1 0 50e-12 5e-15 Z]
    list [regexp {\{\{} $text] \
        [decks_line $text "meas tran enable_delay *"] \
        [decks_line $text "let current_released *"] \
        [string match "meas tran disable_delay trig v(te_b) val=0.9 rise=1 td=* targ i(vrail_z) val=\$&current_released fall=1 td=*" \
            [decks_line $text "meas tran disable_delay *"]] \
        [string match {alter @vrail_z[[]pwl] = [[] 0 0 * 0 * 1.8 * 1.8 * 1.62 ]} [decks_line $text "alter @vrail_z*"]] \
        [decks_line $text "alter rpull_z*"] \
        [string match {alter @vte_b[[]pwl] = [[] 0 1.8 5.000000e-11 1.8 * 0 * 0 * 1.8 ]} \
            [decks_line $text "alter @vte_b*"]]
} -result {0 {meas tran enable_delay trig v(te_b) val=0.9 fall=1 td=5.000000e-11 targ v(z) val=0.9 rise=1 td=5.000000e-11} {let current_released = 0.1 * current_driven} 1 1 {alter rpull_z 1.000000e+00} 1}

test decks-7.2 {driven 0: Z falls when enabled, is held 0.18 V above ground and the disable times the drawn current rising} -body {
    set text [etchar::decks::three_state_point $::decks_ebufn e.TE_B.0.50.5 TE_B {A 0 TE_B 1} \
        0 0 50e-12 5e-15 Z]
    list [regexp {\{\{} $text] \
        [decks_line $text "meas tran enable_delay *"] \
        [string match "* targ i(vrail_z) val=\$&current_released rise=1 *" [decks_line $text "meas tran disable_delay *"]] \
        [string match {alter @vrail_z[[]pwl] = [[] 0 1.8 * 1.8 * 0 * 0 * 0.18 ]} [decks_line $text "alter @vrail_z*"]] \
        [decks_line $text "alter @va?pwl*"] [decks_line $text "save *"]
} -result {0 {meas tran enable_delay trig v(te_b) val=0.9 fall=1 td=5.000000e-11 targ v(z) val=0.9 fall=1 td=5.000000e-11} 1 1 {alter @va[pwl] = [ 0 0 1 0 ]} {save v(te_b) v(z) i(vrail_z)}}

test decks-7.3 {an enable pin that enables high starts low} -body {
    set context [decks_cell ebufn_test {A EN} Z {Z !EN}]
    set text [etchar::decks::three_state_point $context e.EN.1.50.5 EN {A 1 EN 0} 1 1 50e-12 5e-15 Z]
    list [string match {alter @ven[[]pwl] = [[] 0 0 5.000000e-11 0 * 1.8 * 1.8 * 0 ]} \
            [decks_line $text "alter @ven*"]] \
        [decks_line $text "meas tran enable_delay *"]
} -result {1 {meas tran enable_delay trig v(en) val=0.9 rise=1 td=5.000000e-11 targ v(z) val=0.9 rise=1 td=5.000000e-11}}

test decks-7.4 {the inverted pulse starts at vdd, falls at start, rises at the middle, mirroring the plain one} -body {
    set facts [decks_facts $::decks_waveform 1.0]
    set plain [etchar::decks::pulse $facts 0.1e-9 1.8 50e-12 1e-9]
    set inverted [etchar::decks::pulse $facts 0.1e-9 1.8 50e-12 1e-9 1]
    list [lmap value $inverted {format %.4g $value}] \
        [lsort -unique [lmap {time level} $plain {mirror_time mirror_level} $inverted {
            list [expr {$time == $mirror_time}] [format %.4g [expr {$level + $mirror_level}]]
        }]]
} -result {{0 1.8 5e-11 1.8 1.333e-10 0.9 2.167e-10 0 1e-09 0 1.083e-09 0.9 1.167e-09 1.8} {{1 1.8}}}

# 60 ps with no waveform is a 100 ps ramp, and 0.3 ns follow it at tt; a slower corner
# stretches the 0.3 ns.
test decks-7.5 {the disable window is the input edge and 0.3 ns stretched by the corner} -body {
    list [format %.5g [expr {[etchar::decks::disable_window $::decks_ebufn 60e-12] * 1e9}]] \
        [format %.5g [expr {[etchar::decks::disable_window [dict replace $::decks_ebufn settle_scale 2.0] 60e-12] * 1e9}]]
} -result {0.4 0.7}

if {[info script] eq $::argv0} {
    cleanupTests
}
