package require tcltest 2.5
namespace import ::tcltest::*

lappend ::auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib etchar]
package require etchar::stage
package require etchar::header
package require etchar::kit

# CACHE ORIGINS IN FAILURES

test stage-1.1 {a failure on a point from the cache names the entry; a fresh point's does not} -body {
    set origins {d.A.0.10.1 build/cache/ab/abc d.A.0.10.2 build/cache/cd/cde}
    list [etchar::stage::Traced "point d.A.0.10.1 after the falling input: output at 1.4 V" $origins] \
        [etchar::stage::Traced "point d.A.0.20.1 after the falling input: output at 1.4 V" $origins] \
        [etchar::stage::Traced "no point named here" $origins]
} -result {{point d.A.0.10.1 after the falling input: output at 1.4 V (this result came from the cache entry build/cache/ab/abc)} {point d.A.0.20.1 after the falling input: output at 1.4 V} {no point named here}}

# KIT INDEX A CORNER

test stage-2.1 {each corner takes its own kit index: inv_8's loads at ss_n40C_1v28 differ from tt's} -body {
    etchar::kit::PdkRoot
    set cell sky130_fd_sc_hd__inv_8
    set grids [lmap corner {tt_025C_1v80 ss_n40C_1v28} {
        dict get [etchar::header::cell_grid [etchar::kit::liberty_path hd $corner] $cell] Y
    }]
    lassign $grids tt ss
    list [expr {[dict get $tt index_2] ne [dict get $ss index_2]}] [llength [dict get $ss index_2]] \
        [lindex [dict get $tt index_2] end] [lindex [dict get $ss index_2] end]
} -result {1 7 1.03547 0.500498}

# LOAD FLOOR

test stage-3.1 {a three-state output's load indices below its own capacitance rise to it; a gate's stay} -body {
    set context [dict create facts {capacitance_scale 1e-12} loads {0.0035096 0.00383 0.01 0.05} \
        definition {three_state {Z TE_B}}]
    set own {Z 3.82987e-15}
    list [etchar::stage::FloorLoads $context $own] \
        [etchar::stage::FloorLoads [dict replace $context definition {three_state {}}] $own] \
        [etchar::stage::FloorLoads $context {Z 1e-15}]
} -result {{0.00383 0.01 0.05} {0.0035096 0.00383 0.01 0.05} {0.0035096 0.00383 0.01 0.05}}

test stage-3.9 {the own capacitance of a three-state output from its floating points raises the load indices below it} -body {
    set context [dict create inputs {A TE_B} corner {vdd 1.8} facts {capacitance_scale 1e-12} \
        loads {0.0030 0.0040 0.0100} definition {three_state {Z TE_B}}]
    set results {}
    foreach index {1 3} farads {3.4e-15 3.2e-15} {
        dict set results o.Z.$index [dict create charge_rise [expr {-$farads * 1.8}] \
            charge_fall [expr {$farads * 1.8}] level_start 0.0 level_middle 0.0 level_stop 0.0]
    }
    set context [etchar::stage::with_own $context $results]
    list [format %.3g [dict get $context own_capacitance Z]] [dict get $context loads]
} -result {3.4e-15 {0.0034 0.004 0.01}}

# SPLITTING MISSED INTERVALS
# A miss r times past the target splits its interval into ceil(sqrt(1.25 r)) parts, at
# least two: up to 3.2 times two parts, just past it three, and 7.2 and 12.8 the next
# edges.

test stage-3.2 {a miss just inside and just past 3.2 and 7.2 times the target splits into 2, 3 and 4 parts} -body {
    lmap ratio {0.5 3.19 3.21 7.19 7.21 12.79 12.81} {
        dict get [lindex [etchar::stage::Parts [list [list 0 0 $ratio 1.0 x]]] 0] 0
    }
} -result {2 2 3 3 4 4 5}

test stage-3.3 {an interval named by two misses takes the larger split, in either order; the worst text is the furthest miss} -body {
    set one {1 0 5.0 1.0 first}
    set two {1 2 1.5 1.0 second}
    list [etchar::stage::Parts [list $one $two]] [etchar::stage::Parts [list $two $one]]
} -result {{{1 3} {0 3 2 2} first} {{1 3} {2 2 0 3} first}}

test stage-3.4 {split intervals keep the index's values and cut each interval into equal parts; halving is unchanged} -body {
    list [etchar::stage::Split {10 20 40 80} {0 2 2 4}] [etchar::stage::Insert {10 20 40 80} {1}] \
        [etchar::stage::Split {10 20 40 80} {}]
} -result {{10 15.0 20 40 50.0 60.0 70.0 80} {10 20 30.0 40 80} {10 20 40 80}}

test stage-3.5 {a split into fewer than two parts, past the last value, or a garbled miss fails} -body {
    list [catch {etchar::stage::Split {10 20 40} {0 1}} message] $message \
        [catch {etchar::stage::Split {10 20 40} {2 2}} message] $message \
        [catch {etchar::stage::Split {10 20 40} {0 two}}] \
        [catch {etchar::stage::Parts {{0 0 abc 1.0 x}}} message] $message \
        [catch {etchar::stage::Parts {{0 0 1.0 0 x}}}]
} -result {1 {interval 0 cannot be split into '1' parts} 1 {interval 2 lies past the index's last value} 1 1 {a miss of interval 0, 0 gives error 'abc' and bound '1.0'} 1}

# The axis of a miss, from made-up tables on a 4 by 4 grid (ps): one that bends along
# its transitions only, one along its loads only, and one along both.

proc stage_table {along} {
    lmap t {1 2 3 4} {lmap c {1 2 3 4} {
        switch -- $along {
            rows {expr {(100.0 * $t * $t + 10.0 * $c) * 1e-12}}
            columns {expr {(100.0 * $c * $c + 10.0 * $t) * 1e-12}}
            both {expr {(100.0 * $c * $c + 100.0 * $t * $t) * 1e-12}}
        }
    }}
}

test stage-3.6 {a miss is split along the axis whose curvature explains it, or along both, as where neither bends} -body {
    set flat [lmap t {1 2 3 4} {lmap c {1 2 3 4} {expr {(10.0 * $t + 10.0 * $c) * 1e-12}}}]
    concat [lmap along {rows columns both} {
        lindex [etchar::stage::Axes [list [dict create cell_rise [stage_table $along]]] \
            {1 2 3 4} {1 2 3 4} {{1 1 5e-12 1e-12 x}}] 0 end
    }] [lindex [etchar::stage::Axes [list [dict create cell_rise $flat]] {1 2 3 4} {1 2 3 4} \
        {{1 1 5e-12 1e-12 x}}] 0 end]
} -result {rows columns both both}

test stage-3.7 {the larger bend over a state's tables decides, in either order; a garbled table fails} -body {
    set weak [lmap row [stage_table columns] {lmap value $row {expr {$value / 100.0}}}]
    set one [dict create cell_rise [stage_table rows] cell_fall $weak]
    set two [dict create cell_rise $weak cell_fall [stage_table rows]]
    list [lindex [etchar::stage::Axes [list $one] {1 2 3 4} {1 2 3 4} {{1 1 5e-12 1e-12 x}}] 0 end] \
        [lindex [etchar::stage::Axes [list $two] {1 2 3 4} {1 2 3 4} {{1 1 5e-12 1e-12 x}}] 0 end] \
        [catch {etchar::stage::Axes [list [dict create cell_rise {{1 2 3 4} {1 x 3 4} {1 2 3 4} {1 2 3 4}}]] \
            {1 2 3 4} {1 2 3 4} {{1 1 5e-12 1e-12 x}}}] \
        [etchar::stage::Axes [list [dict create cell_rise [stage_table rows]]] {1 2 3 4} {1 2 3 4} {}]
} -result {rows rows 1 {}}

test stage-3.8 {a miss split along one axis leaves the other's intervals alone} -body {
    etchar::stage::Parts {{1 2 10.0 1.0 x rows} {0 3 4.0 1.0 y columns}}
} -result {{1 4} {3 3} x}

# DEFAULT GROUPS A SENSE
# A mux2 written by liberty_cell from made-up points on a 2 by 2 grid. S under !A0&A1
# is positive and falls slowly; S under A0&!A1 is negative and falls much faster. Every
# entry of every table differs from the rest (ps: a base a pin, state and edge, 100 a
# row and 10 a column).

set stage_root [file dirname [file dirname [file normalize [info script]]]]
set stage_scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] etchar-stage-[pid]]
file mkdir $stage_scratch

proc stage_mux_context {} {
    dict create variant hd_plain cell etchar_test_mux2 short mux2 area 11.26 \
        facts {time_unit 1ns voltage_unit 1V current_unit 1mA leakage_power_unit 1nW
            pulling_resistance_unit 1kohm capacitive_load_unit {1.0 pf}
            input_threshold_pct_rise 50.0 input_threshold_pct_fall 50.0
            output_threshold_pct_rise 50.0 output_threshold_pct_fall 50.0
            slew_lower_threshold_pct_rise 20.0 slew_lower_threshold_pct_fall 20.0
            slew_upper_threshold_pct_rise 80.0 slew_upper_threshold_pct_fall 80.0
            slew_derate_from_library 1.0 driver_waveform {}
            time_scale 1e-9 capacitance_scale 1e-12 power_scale 1e-9} \
        corner {name tt_025C_1v80 process tt vdd 1.8 temp 25} \
        inputs {A0 A1 S} outputs X transitions {0.02 0.8} loads {0.002 0.1} \
        definition {inputs {A0 A1 S} outputs X three_state {} function {}} \
        netlist {source mux2.spice line 1}
}

# Base delays in ps of each pin's states in function::arcs order: {rise fall}.
proc stage_mux_bases {} {
    dict create A0 {{200 210} {220 230}} A1 {{240 250} {260 270}} S {{300 400} {250 120}}
}

# Truth table, leakage and pin capacitance points.
proc stage_mux_static {} {
    set vdd 1.8
    set results {}
    set index 0
    foreach vector [etchar::function::vectors {A0 A1 S}] {
        set x [expr {[dict get $vector S] ? [dict get $vector A1] : [dict get $vector A0]}]
        dict set results t.$index [dict create level_X [expr {$x * $vdd}] leakage [expr {($index + 1) * 1e-12}]]
        incr index
    }
    foreach pin {A0 A1 S} {
        for {set index 0} {$index < 4} {incr index} {
            dict set results c.$pin.$index [dict create level_start 0.0 level_middle 0.0 level_stop 0.0 \
                charge_rise [expr {-$vdd * 2e-15}] charge_fall [expr {$vdd * 1.9e-15}]]
        }
    }
    return $results
}

# Delay points of every state of every arc.
proc stage_mux_delays {context logic} {
    set vdd 1.8
    set results {}
    set transitions [etchar::stage::seconds $context]
    set loads [etchar::stage::farads $context]
    dict for {pin states} [dict get $logic X arcs] {
        set state 0
        foreach entry $states base [dict get [stage_mux_bases] $pin] {
            lassign $base rise fall
            set positive [expr {[dict get $entry sense] eq "positive_unate"}]
            set row 0
            foreach transition $transitions {
                set column 0
                foreach load $loads {
                    set step [expr {100 * $row + 10 * $column}]
                    set up [expr {($rise + $step) * 1e-12}]
                    set down [expr {($fall + $step) * 1e-12}]
                    set high [expr {$positive ? 0.0 : $vdd}]
                    dict set results [etchar::reduce::delay_id $pin $state $transition $load] [dict create \
                        level_start $high level_middle [expr {$vdd - $high}] level_stop $high \
                        delay_first [expr {$positive ? $up : $down}] slew_first [expr {($positive ? 50 : 40) * 1e-12}] \
                        delay_second [expr {$positive ? $down : $up}] slew_second [expr {($positive ? 40 : 50) * 1e-12}]]
                    incr column
                }
                incr row
            }
            incr state
        }
    }
    return $results
}

proc stage_mux_write {} {
    set context [stage_mux_context]
    set results [stage_mux_static]
    lassign [etchar::stage::logic $context $results] rows logic
    set results [dict merge $results [stage_mux_delays $context $logic]]
    lassign [etchar::stage::liberty_cell $context $rows $logic $results] cell
    set header [etchar::liberty::header etchar_test__tt_025C_1v80 [dict get $context facts] \
        [dict get $context corner] [etchar::liberty::templates $cell] "written by a test"]
    set path [file join $::stage_scratch mux2.lib]
    etchar::liberty::write $path $header [list $cell]
    return $path
}

test stage-4.1 {S to X, whose states disagree, gets a positive and a negative default group of its own states; A0 keeps one} -body {
    set path [stage_mux_write]
    set groups {}
    foreach timing [etchar::header::cell_timing $path etchar_test_mux2] {
        lappend groups [list [dict get $timing related_pin] [dict get $timing when] [dict get $timing timing_sense] \
            [dict get $timing tables cell_fall values]]
    }
    set text [etchar::header::read_text $path]
    list $groups [regexp -all {propagation delay, the slowest of 2 side state\(s\), with their largest transition} $text] \
        [regexp -all {propagation delay, the slowest of the 1 (positive|negative)_unate side state\(s\) of 2, with their largest transition} $text]
} -result {{{A0 {} positive_unate {{0.23 0.24} {0.33 0.34}}} {A0 !A1&!S positive_unate {{0.21 0.22} {0.31 0.32}}} {A0 A1&!S positive_unate {{0.23 0.24} {0.33 0.34}}} {A1 {} positive_unate {{0.27 0.28} {0.37 0.38}}} {A1 !A0&S positive_unate {{0.25 0.26} {0.35 0.36}}} {A1 A0&S positive_unate {{0.27 0.28} {0.37 0.38}}} {S {} positive_unate {{0.4 0.41} {0.5 0.51}}} {S {} negative_unate {{0.12 0.13} {0.22 0.23}}} {S !A0&A1 positive_unate {{0.4 0.41} {0.5 0.51}}} {S A0&!A1 negative_unate {{0.12 0.13} {0.22 0.23}}}} 2 2}

# OpenSTA times S rising to X falling at the grid's second transition and first load,
# where A0&!A1 gives 220 ps and !A0&A1 500 ps. With A0 and A1 held, OpenSTA leaves out
# the default groups of a pair once another group's when holds, so that half reads the
# per-state group whatever the default groups say.
test stage-4.2 {OpenSTA takes S rising to X falling from the negative state, with A0=1 A1=0 set and without} -body {
    if {[auto_execok sta] eq ""} {
        error "OpenSTA's sta is not on PATH"
    }
    set path [stage_mux_write]
    set script [file join $::stage_scratch mux2.tcl]
    set channel [open $script w]
    puts $channel [string map [list @LIBRARY@ [list $path] \
            @VERILOG@ [list [file join $::stage_root tests cases stage_mux2.v]]] {
        read_liberty @LIBRARY@
        read_verilog @VERILOG@
        link_design mux_path
        create_clock -name virtual -period 10
        set_input_delay 0 -clock virtual [get_ports {A0 A1 S}]
        set_output_delay 0 -clock virtual [get_ports X]
        set_input_transition 0.8 [get_ports {A0 A1 S}]
        set_load 0.002 [get_ports X]
        foreach name {free held} {
            if {$name eq "held"} {
                set_case_analysis 1 [get_ports A0]
                set_case_analysis 0 [get_ports A1]
            }
            set path [lindex [find_timing_paths -rise_from [get_ports S] -fall_to [get_ports X]] 0]
            puts "$name [get_property [lindex [get_property $path points] end] arrival]"
        }
    }]
    close $channel
    set output [exec sta -no_init -no_splash -exit $script 2>@1]
    if {[regexp -line {^(Warning|Error).*$} $output warning]} {
        error "OpenSTA: $warning"
    }
    lmap name {free held} {
        if {![regexp -line "^$name (\\S+)\$" $output -> value]} {
            error "OpenSTA printed no $name arrival: $output"
        }
        format %.4f $value
    }
} -result {0.2200 0.2200}

file delete -force $stage_scratch

if {[info script] eq $::argv0} {
    cleanupTests
}
