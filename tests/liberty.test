package require tcltest 2.5
namespace import ::tcltest::*

set liberty_root [file dirname [file dirname [file normalize [info script]]]]
lappend ::auto_path [file join $liberty_root lib etchar]
package require etchar::liberty
package require etchar::header

set liberty_scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] etchar-liberty-[pid]]
file mkdir $liberty_scratch

# UNITS

test liberty-1.1 {unit strings scale to SI} -body {
    lmap text {1ns 1ps 1V 1mA 1nW 1kohm 1pf 10ff} {format %.3g [etchar::liberty::unit_scale $text]}
} -result {1e-09 1e-12 1 0.001 1e-09 1e+03 1e-12 1e-14}

test liberty-1.2 {a unit with no number, an unknown prefix or no unit fails} -body {
    lmap text {ns 1xs 1.0 ""} {catch {etchar::liberty::unit_scale $text}}
} -result {1 1 1 1}

# A ONE-CELL LIBRARY

proc liberty_facts {} {
    dict create time_unit 1ns voltage_unit 1V current_unit 1mA leakage_power_unit 1nW \
        pulling_resistance_unit 1kohm capacitive_load_unit {1.0 pf} \
        input_threshold_pct_rise 50.0 input_threshold_pct_fall 50.0 \
        output_threshold_pct_rise 50.0 output_threshold_pct_fall 50.0 \
        slew_lower_threshold_pct_rise 20.0 slew_lower_threshold_pct_fall 20.0 \
        slew_upper_threshold_pct_rise 80.0 slew_upper_threshold_pct_fall 80.0 \
        slew_derate_from_library 0.75 driver_waveform {}
}

proc liberty_cell {name {rows 2}} {
    set index_1 [lrange {0.01 0.1 1.5} 0 [expr {$rows - 1}]]
    set table [lrange {{0.01 0.02} {0.03 0.04} {0.05 0.06}} 0 [expr {$rows - 1}]]
    set tables [dict create cell_rise $table rise_transition $table cell_fall $table fall_transition $table]
    dict create name $name area 12.5 comment "$name for a test" leakage {{!A 0.002} {A 0.004}} pins [list \
        [dict create name A direction input capacitance 0.002 rise_capacitance 0.0021 \
            fall_capacitance 0.0019 max_transition 1.5] \
        [dict create name Y direction output function "(!A)" max_capacitance 0.1 timing [list \
            [dict create related_pin A sense negative_unate when "" sdf_cond "" \
                index_1 $index_1 index_2 {0.001 0.1} tables $tables]]]]
}

proc liberty_write {name cell {rows 2}} {
    set corner {name tt_025C_1v80 process tt vdd 1.8 temp 25}
    set header [etchar::liberty::header etchar_test__tt_025C_1v80 [liberty_facts] $corner \
        [list [etchar::liberty::template_name $rows 2]] "written by a test"]
    set path [file join $::liberty_scratch $name.lib]
    etchar::liberty::write $path $header [list $cell]
    return $path
}

test liberty-2.1 {a written library gives back its thresholds, derate and grid} -body {
    set path [liberty_write one [liberty_cell test_inv]]
    set facts [etchar::header::facts $path]
    set grid [etchar::header::cell_grid $path test_inv]
    list [dict get $facts slew_derate_from_library] [dict get $facts slew_upper_threshold_pct_rise] \
        [dict get $facts time_unit] [dict get $facts capacitive_load_unit] [dict get $facts driver_waveform] \
        [dict get $grid Y index_1] [dict get $grid Y index_2] [dict get $grid pins]
} -result {0.75 80.0 1ns {1.0 pf} {} {0.01 0.1} {0.001 0.1} {A input Y output}}

test liberty-2.3 {a driver waveform whose index values differ only past seven digits is written increasing} -body {
    set corner {name ss_n40C_1v60 process ss vdd 1.6 temp -40}
    set facts [dict replace [liberty_facts] driver_waveform [dict create name ramp \
        index_1 {0.6299605 0.629961 1.774768 1.7747683 1.77477} index_2 {0.0 0.5 1.0} \
        values {{0.0 0.1 0.2} {0.0 0.2 0.4} {0.0 0.3 0.6} {0.0 0.4 0.8} {0.0 0.5 1.0}}]]
    set header [etchar::liberty::header etchar_test__ss_n40C_1v60 $facts $corner \
        [list [etchar::liberty::template_name 2 2]] "written by a test"]
    set path [file join $::liberty_scratch waveform.lib]
    etchar::liberty::write $path $header [list [liberty_cell test_inv]]
    set index [dict get [etchar::header::facts $path] driver_waveform index_1]
    set increasing 1
    foreach low [lrange $index 0 end-1] high [lrange $index 1 end] {
        if {$high <= $low} {
            set increasing 0
        }
    }
    list $increasing $index
} -result {1 {0.6299605 0.629961 1.774768 1.7747683 1.77477}}

test liberty-2.2 {the cell's leakage is the mean of its states} -body {
    set path [liberty_write two [liberty_cell test_inv]]
    set channel [open $path]
    set text [read $channel]
    close $channel
    regexp {cell_leakage_power : ([0-9.e-]+);} $text -> value
    set value
} -result 0.003

# MERGE

test liberty-3.1 {cells of one corner merge, with the union of their table templates} -body {
    set first [liberty_write first [liberty_cell test_a 2]]
    set second [liberty_write second [liberty_cell test_b 3] 3]
    set merged [file join $::liberty_scratch merged.lib]
    etchar::liberty::merge $merged [list $second $first]
    set channel [open $merged]
    set text [read $channel]
    close $channel
    list [regexp -all {cell \("test_[ab]"\)} $text] [regexp -all {lu_table_template \("etchar_delay_[23]x2"\)} $text] \
        [dict get [etchar::header::cell_grid $merged test_b] Y index_1] \
        [dict get [etchar::header::facts $merged] slew_derate_from_library]
} -result {2 2 {0.01 0.1 1.5} 0.75}

test liberty-3.2 {headers that differ beyond their templates do not merge} -body {
    set first [liberty_write first [liberty_cell test_a]]
    set corner {name tt_100C_1v80 process tt vdd 1.8 temp 100}
    set header [etchar::liberty::header etchar_test__tt_100C_1v80 [liberty_facts] $corner \
        [list [etchar::liberty::template_name 2 2]] "written by a test"]
    set other [file join $::liberty_scratch other.lib]
    etchar::liberty::write $other $header [list [liberty_cell test_b]]
    etchar::liberty::merge [file join $::liberty_scratch bad.lib] [list $first $other]
} -returnCodes error -match glob -result {merge: the header of *differs from that of *}

test liberty-3.3 {a file etchar did not write, or no files, do not merge} -body {
    set foreign [file join $::liberty_scratch foreign.lib]
    set channel [open $foreign w]
    puts $channel "library (x) \{\n\}"
    close $channel
    list [catch {etchar::liberty::merge [file join $::liberty_scratch bad.lib] [list $foreign]} message] \
        [string match "*no cell group, or not a file that etchar wrote" $message] \
        [catch {etchar::liberty::merge [file join $::liberty_scratch bad.lib] {}}]
} -result {1 1 1}

test liberty-3.4 {an output that is a folder is refused and leaves nothing in it} -body {
    set first [liberty_write first [liberty_cell test_a]]
    set folder [file join $::liberty_scratch out]
    file mkdir $folder
    list [catch {etchar::liberty::merge $folder [list $first]} message] $message \
        [glob -nocomplain -directory $folder *]
} -match glob -result {1 {merge: output * is a folder, not a file} {}}

test liberty-3.5 {a cell that stands twice, in two files or one, is refused} -body {
    set first [liberty_write first [liberty_cell test_a]]
    set again [liberty_write again [liberty_cell test_a]]
    set corner {name tt_025C_1v80 process tt vdd 1.8 temp 25}
    set header [etchar::liberty::header etchar_test__tt_025C_1v80 [liberty_facts] $corner \
        [list [etchar::liberty::template_name 2 2]] "written by a test"]
    set twice [file join $::liberty_scratch twice.lib]
    etchar::liberty::write $twice $header [list [liberty_cell test_c] [liberty_cell test_c]]
    set merged [file join $::liberty_scratch merged_twice.lib]
    list [catch {etchar::liberty::merge $merged [list $first $again]} message] $message \
        [catch {etchar::liberty::merge $merged [list $twice]} message] $message [file exists $merged]
} -match glob -result {1 {merge: cell test_a stands in both *first.lib and *again.lib} 1 {merge: cell test_c stands in both *twice.lib and *twice.lib} 0}

# SLOWEST SIDE STATE
# One pair with a default group and two per-state groups on a 1 by 2 grid; delays in ns.

proc liberty_arc {when delays} {
    set table [list $delays]
    set slews {{0.01 0.02}}
    dict create related_pin A sense positive_unate \
        when $when sdf_cond [expr {$when eq "" ? "" : "B == 1'b0"}] index_1 {0.01} index_2 {0.001 0.1} \
        tables [dict create cell_rise $table rise_transition $slews cell_fall $table fall_transition $slews]
}

proc liberty_pair {name arcs} {
    set cell [liberty_cell $name 1]
    set pins [dict get $cell pins]
    lset pins 1 [dict replace [lindex $pins 1] timing $arcs]
    dict set cell pins $pins
    liberty_write $name $cell 1
}

test liberty-4.1 {a default group equal to its slowest state passes, in either order of states} -body {
    set one [liberty_pair order_one [list [liberty_arc "" {0.1 0.2}] [liberty_arc !B {0.1 0.15}] [liberty_arc B {0.09 0.2}]]]
    set two [liberty_pair order_two [list [liberty_arc "" {0.1 0.2}] [liberty_arc B {0.09 0.2}] [liberty_arc !B {0.1 0.15}]]]
    list [etchar::liberty::slowest_misses $one] [etchar::liberty::slowest_misses $two]
} -result {{} {}}

test liberty-4.2 {the fastest state written as the default is caught} -body {
    set path [liberty_pair fastest [list [liberty_arc "" {0.09 0.15}] [liberty_arc !B {0.1 0.15}] [liberty_arc B {0.09 0.2}]]]
    set misses [etchar::liberty::slowest_misses $path]
    list [llength $misses] [string match "*A to Y cell_rise at 0.01, 0.1: positive_unate default 0.15, slowest side state (B) 0.2*" [lindex $misses 1]]
} -result {4 1}

test liberty-4.3 {5% of the slowest state passes, just past it fails, below and above} -body {
    lmap default {0.0951 0.0949 0.1049 0.1051} {
        set path [liberty_pair edge_$default [list [liberty_arc "" [list $default 0.2]] [liberty_arc !B {0.1 0.2}] [liberty_arc B {0.05 0.1}]]]
        llength [etchar::liberty::slowest_misses $path]
    }
} -result {0 2 0 2}

test liberty-4.7 {a file rewritten at once with the same size is read again} -body {
    set result {}
    foreach default {0.0951 0.0949} {
        set path [liberty_pair rewritten [list [liberty_arc "" [list $default 0.2]] [liberty_arc !B {0.1 0.2}] [liberty_arc B {0.05 0.1}]]]
        lappend result [llength [etchar::liberty::slowest_misses $path]]
    }
    set result
} -result {0 2}

test liberty-4.4 {below 40 ps the bound is 2 ps} -body {
    lmap default {0.0181 0.0179} {
        set path [liberty_pair floor_$default [list [liberty_arc "" [list $default 0.2]] [liberty_arc !B {0.02 0.2}] [liberty_arc B {0.01 0.1}]]]
        llength [etchar::liberty::slowest_misses $path]
    }
} -result {0 2}

test liberty-4.5 {per-state groups without a default group are a miss} -body {
    set path [liberty_pair bare [list [liberty_arc !B {0.1 0.15}] [liberty_arc B {0.09 0.2}]]]
    etchar::liberty::slowest_misses $path
} -result {{bare A to Y: 0 positive_unate default groups beside 2 positive_unate per-state groups, not one}}

test liberty-4.6 {a state on another index, or a file with no cell, fails} -body {
    set other [dict replace [liberty_arc B {0.09 0.2}] index_2 {0.001 0.2}]
    set path [liberty_pair index [list [liberty_arc "" {0.1 0.2}] [liberty_arc !B {0.1 0.15}] $other]]
    set empty [file join $::liberty_scratch empty.lib]
    set channel [open $empty w]
    puts $channel "library (x) \{\n  time_unit : \"1ns\";\n\}"
    close $channel
    list [catch {etchar::liberty::slowest_misses $path} message] [string match "*has another index_2*" $message] \
        [catch {etchar::liberty::slowest_misses $empty}] \
        [catch {etchar::liberty::slowest_misses [file join $::liberty_scratch nothing.lib]}]
} -result {1 1 1 1}

# THREE-STATE OUTPUTS
# ebufn_2 on a 1 by 2 grid: A to Z, and the enable and disable groups of TE_B.

proc liberty_enable {type when delays} {
    set arc [dict replace [liberty_arc $when $delays] related_pin TE_B timing_type $type \
        sense [expr {$type eq "three_state_enable" ? "negative_unate" : "positive_unate"}]]
    if {$when ne ""} {
        dict set arc sdf_cond [expr {$when eq "A" ? "A == 1'b1" : "A == 1'b0"}]
    }
    return $arc
}

proc liberty_ebufn {name arcs} {
    set cell [liberty_cell $name 1]
    lassign [dict get $cell pins] input output
    set data [dict replace [liberty_arc "" {0.1 0.2}] sense positive_unate]
    dict set cell pins [list $input [dict replace $input name TE_B] \
        [dict replace $output name Z function "(A)" three_state "(TE_B)" capacitance 0.0025 \
            timing [concat [list $data] $arcs]]]
    return $cell
}

test liberty-5.1 {a three-state output writes its three_state condition and capacitance} -body {
    set text [etchar::liberty::cell [liberty_ebufn test_ebufn {}]]
    set output [string range $text [string first {pin ("Z")} $text] end]
    list [regexp -line {^      three_state : "\(TE_B\)";$} $output] \
        [regexp -line {^      capacitance : 0.0025;$} $output] \
        [regexp {three_state :} [etchar::liberty::cell [liberty_cell test_inv]]]
} -result {1 1 0}

test liberty-5.2 {an arc writes its timing_type, combinational when it has none} -body {
    set text [etchar::liberty::cell [liberty_ebufn test_ebufn [list \
        [liberty_enable three_state_enable "" {0.1 0.2}] [liberty_enable three_state_disable "" {0.3 0.4}]]]]
    lmap {- type} [regexp -all -inline {timing_type : "([a-z_]+)";} $text] {set type}
} -result {combinational three_state_enable three_state_disable}

test liberty-5.3 {an arc whose tables hold only cell_rise and cell_fall writes only those} -body {
    set arc [liberty_enable three_state_disable "" {0.3 0.4}]
    dict set arc tables [dict remove [dict get $arc tables] rise_transition fall_transition]
    set text [etchar::liberty::Timing $arc]
    lmap {- kind} [regexp -all -inline {(cell_rise|rise_transition|cell_fall|fall_transition) \(} $text] {set kind}
} -result {cell_rise cell_fall}

test liberty-5.5 {scalars stand in order among the tables, with Liberty's scalar template, and read back} -body {
    set arc [liberty_enable three_state_disable "" {0.3 0.4}]
    dict set arc tables [dict remove [dict get $arc tables] rise_transition fall_transition]
    dict set arc scalars {rise_transition 0 fall_transition 0}
    set text [etchar::liberty::Timing $arc]
    set path [liberty_write scalars [liberty_ebufn scalars [list $arc]] 1]
    set read {}
    foreach timing [etchar::header::cell_timing $path scalars] {
        if {[dict get $timing timing_type] eq "three_state_disable"} {
            set read [dict get $timing tables fall_transition]
        }
    }
    list [lmap {- kind template} [regexp -all -inline {(cell_rise|rise_transition|cell_fall|fall_transition) \("([a-z_0-9x]+)"\)} $text] {list $kind $template}] \
        [regexp {rise_transition \("scalar"\) \{\n +values \("0.0"\);\n +\}} $text] $read
} -result {{{cell_rise etchar_delay_1x2} {rise_transition scalar} {cell_fall etchar_delay_1x2} {fall_transition scalar}} 1 {values 0.0}}

test liberty-5.4 {enable and disable groups of one pin are kept apart by timing_type} -body {
    set defaults [liberty_write defaults_only [liberty_ebufn defaults_only [list \
        [liberty_enable three_state_enable "" {0.1 0.2}] [liberty_enable three_state_disable "" {0.3 0.4}]]] 1]
    set states [liberty_write enable_states [liberty_ebufn enable_states [list \
        [liberty_enable three_state_enable "" {0.1 0.2}] [liberty_enable three_state_enable !A {0.1 0.15}] \
        [liberty_enable three_state_enable A {0.09 0.2}] [liberty_enable three_state_disable "" {0.3 0.4}]]] 1]
    list [etchar::liberty::slowest_misses $defaults] [etchar::liberty::slowest_misses $states]
} -result {{} {}}

# FLOPS
# A made-up dfrtp: constraints on a 3 by 2 grid of CLK and pin transitions, pulse widths
# on 3 CLK transitions, and Q on a 2 by 2 grid. Every table entry differs from the rest.

proc liberty_clear {when delays} {
    dict create related_pin RESET_B timing_type clear sense positive_unate when $when \
        sdf_cond [dict get {"" "" D "D == 1'b1" !D "D == 1'b0"} $when] \
        index_1 {0.015 0.6} index_2 {0.002 0.08} \
        tables [dict create cell_fall $delays fall_transition {{0.025 0.116} {0.037 0.128}}]
}

proc liberty_edge {when {kinds {cell_rise rise_transition cell_fall fall_transition}}} {
    set tables {
        cell_rise {{0.301 0.412} {0.523 0.634}} rise_transition {{0.041 0.152} {0.063 0.174}}
        cell_fall {{0.311 0.422} {0.533 0.644}} fall_transition {{0.035 0.126} {0.047 0.138}}
    }
    dict create related_pin CLK timing_type rising_edge sense non_unate when $when \
        sdf_cond [dict get {"" "" D "D == 1'b1" !D "D == 1'b0"} $when] \
        index_1 {0.015 0.6} index_2 {0.002 0.08} tables [dict filter $tables script {kind -} {expr {$kind in $kinds}}]
}

proc liberty_flop {name {arcs {}}} {
    if {![llength $arcs]} {
        set arcs [list [liberty_edge ""] [liberty_clear "" {{0.221 0.332} {0.443 0.554}}]]
    }
    set input {direction input capacitance 0.0017 rise_capacitance 0.0018 fall_capacitance 0.0016 max_transition 1.2}
    set related {index_1 {0.02 0.4 1.2}}
    set grid {index_1 {0.02 0.4 1.2} index_2 {0.03 0.9}}
    dict create name $name area 24.5 comment "$name for a test" \
        leakage {{!CLK&!D 0.0081} {CLK&D 0.0093}} \
        ff {names {IQ IQ_N} clocked_on CLK next_state D clear !RESET_B} pins [list \
        [dict replace $input name CLK clock 1 timing [list \
            [dict create related_pin CLK related_output_pin Q timing_type min_pulse_width {*}$related \
                tables {rise_constraint {0.271 0.283 0.297} fall_constraint {0.254 0.266 0.278}}]]] \
        [dict replace $input name D timing [list \
            [dict create related_pin CLK timing_type setup_rising comment "D setup to CLK" {*}$grid tables {
                rise_constraint {{0.121 0.142} {0.163 0.184} {0.205 0.226}}
                fall_constraint {{0.131 0.152} {0.173 0.194} {0.215 0.236}}}] \
            [dict create related_pin CLK timing_type hold_rising {*}$grid tables {
                rise_constraint {{-0.051 -0.072} {-0.043 -0.064} {-0.035 -0.056}}
                fall_constraint {{-0.061 -0.082} {-0.053 -0.074} {-0.045 -0.066}}}]]] \
        [dict replace $input name RESET_B timing [list \
            [dict create related_pin CLK timing_type recovery_rising {*}$grid tables {
                rise_constraint {{0.311 0.322} {0.333 0.344} {0.355 0.366}}}] \
            [dict create related_pin CLK timing_type removal_rising {*}$grid tables {
                rise_constraint {{-0.211 -0.222} {-0.233 -0.244} {-0.255 -0.266}}}] \
            [dict create related_pin RESET_B related_output_pin Q timing_type min_pulse_width {*}$related \
                tables {fall_constraint {0.391 0.402 0.413}}]]] \
        [dict create name Q direction output function IQ max_capacitance 0.08 timing $arcs]]
}

proc liberty_flop_write {name cell} {
    set corner {name tt_025C_1v80 process tt vdd 1.8 temp 25}
    set header [etchar::liberty::header etchar_test__tt_025C_1v80 [liberty_facts] $corner \
        [etchar::liberty::templates $cell] "written by a test"]
    set path [file join $::liberty_scratch $name.lib]
    etchar::liberty::write $path $header [list $cell]
    return $path
}

# The text of the timing group of the given type that follows `after` in text.
proc liberty_group {text type {after 0}} {
    set at [string first "timing_type : \"$type\";" $text $after]
    set start [string last "timing () \{" $text $at]
    string range $text $start [string first "\n      \}\n" $text $at]
}

proc liberty_read {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

test liberty-6.1 {a flop writes its ff group, clock pin, constraint groups and edge and clear arcs} -body {
    set text [liberty_read [liberty_flop_write flop [liberty_flop test_dfrtp]]]
    set ff [string first "    ff (" $text]
    set setup [liberty_group $text setup_rising]
    set pulse [liberty_group $text min_pulse_width]
    set edge [liberty_group $text rising_edge]
    set clear [liberty_group $text clear]
    list [regexp {\n    ff \("IQ", "IQ_N"\) \{\n      clocked_on : "CLK";\n      next_state : "D";\n      clear : "!RESET_B";\n    \}\n} $text] \
        [expr {$ff > [string last "pg_pin (" $text] && $ff < [string first "pin (\"CLK\")" $text]}] \
        [regexp -all {clock : "true";} $text] \
        [regexp {pin \("CLK"\) \{\n[^\}]*clock : "true";\n      max_transition : 1.2;\n      timing \(\)} $text] \
        [regexp -all {timing_type : "setup_rising";} $text] \
        [regexp {^timing \(\) \{\n        /\* D setup to CLK \*/\n        related_pin : "CLK";\n        timing_type : "setup_rising";\n} $setup] \
        [regexp -all {_constraint \("etchar_constraint_3x2"\)} $setup] \
        [regexp {rise_constraint \("etchar_constraint_3x2"\) \{\n +index_1 \("0.02, 0.4, 1.2"\);\n +index_2 \("0.03, 0.9"\);\n +values \("0.121, 0.142", \\\n} $setup] \
        [regexp {related_output_pin : "Q";} $pulse] [regexp -all {_constraint \("etchar_pulse_3"\)} $pulse] \
        [regexp {rise_constraint \("etchar_pulse_3"\) \{\n +index_1 \("0.02, 0.4, 1.2"\);\n +values \("0.271, 0.283, 0.297"\);\n +\}} $pulse] \
        [regexp {index_2} $pulse] [regexp -all {timing_sense} $text] \
        [regexp {timing_sense : "non_unate";} $edge] [regexp {timing_sense : "positive_unate";} $clear] \
        [lmap {- kind} [regexp -all -inline {\n +([a-z_]+) \("etchar_delay_2x2"\)} $edge] {set kind}] \
        [lmap {- kind} [regexp -all -inline {\n +([a-z_]+) \("etchar_delay_2x2"\)} $clear] {set kind}]
} -result {1 1 1 1 1 1 2 1 1 2 1 0 2 1 1 {cell_rise rise_transition cell_fall fall_transition} {cell_fall fall_transition}}

test liberty-6.2 {a cell names its templates, each family by its own name} -body {
    set cell [liberty_flop test_dfrtp]
    list [etchar::liberty::templates $cell] [etchar::liberty::templates [liberty_cell test_inv 3]] \
        [etchar::liberty::constraint_template_name 3 2] [etchar::liberty::pulse_template_name 3] \
        [etchar::liberty::template_name 2 2] [catch {etchar::liberty::Template etchar_pulse_3x2}]
} -result {{etchar_constraint_3x2 etchar_delay_2x2 etchar_pulse_3} etchar_delay_3x2 etchar_constraint_3x2 etchar_pulse_3 etchar_delay_2x2 1}

test liberty-6.3 {a written flop reads back: templates, every group and the constraint values as written} -body {
    set path [liberty_flop_write flop_read [liberty_flop test_dfrtp]]
    set templates [dict get [etchar::header::facts $path] templates]
    set groups {}
    foreach timing [etchar::header::cell_timing $path test_dfrtp] {
        lappend groups [list [dict get $timing pin] [dict get $timing related_pin] \
            [dict get $timing timing_type] [dict keys [dict get $timing tables]]]
        dict set read [dict get $timing pin] [dict get $timing timing_type] [dict get $timing tables]
    }
    list [dict get $templates etchar_constraint_3x2] [dict get $templates etchar_pulse_3] $groups \
        [dict get $read D setup_rising rise_constraint] [dict get $read D hold_rising fall_constraint values] \
        [dict get $read CLK min_pulse_width fall_constraint] [dict get $read RESET_B min_pulse_width fall_constraint values]
} -result [list {variable_1 related_pin_transition variable_2 constrained_pin_transition index_1 {1.0 2.0 3.0} index_2 {1.0 2.0}} \
    {variable_1 related_pin_transition index_1 {1.0 2.0 3.0}} \
    [list {CLK CLK min_pulse_width {rise_constraint fall_constraint}} {D CLK setup_rising {rise_constraint fall_constraint}} \
        {D CLK hold_rising {rise_constraint fall_constraint}} {RESET_B CLK recovery_rising rise_constraint} \
        {RESET_B CLK removal_rising rise_constraint} {RESET_B RESET_B min_pulse_width fall_constraint} \
        {Q CLK rising_edge {cell_rise rise_transition cell_fall fall_transition}} {Q RESET_B clear {cell_fall fall_transition}}] \
    {index_1 {0.02 0.4 1.2} index_2 {0.03 0.9} values {{0.121 0.142} {0.163 0.184} {0.205 0.226}}} \
    {{-0.061 -0.082} {-0.053 -0.074} {-0.045 -0.066}} {index_1 {0.02 0.4 1.2} values {{0.254 0.266 0.278}}} {{0.391 0.402 0.413}}]

test liberty-6.4 {a flop and a gate merge with each template once} -body {
    set flop [liberty_flop_write flop_merge [liberty_flop test_dfrtp]]
    set gate [liberty_write gate_merge [liberty_cell test_inv]]
    set merged [file join $::liberty_scratch merged_flop.lib]
    etchar::liberty::merge $merged [list $flop $gate]
    set text [liberty_read $merged]
    list [lmap {- name} [regexp -all -inline {lu_table_template \("(etchar_[a-z0-9_]+)"\)} $text] {set name}] \
        [lmap {- name} [regexp -all -inline {\n  cell \("([a-z_]+)"\)} $text] {set name}] \
        [dict keys [dict get [etchar::header::facts $merged] templates]] \
        [llength [etchar::header::cell_timing $merged test_dfrtp]]
} -result {{etchar_constraint_3x2 etchar_delay_2x2 etchar_pulse_3} {test_dfrtp test_inv} {etchar_constraint_3x2 etchar_delay_2x2 etchar_pulse_3} 8}

test liberty-6.5 {constraint tables off their index, an unknown constraint type and a lone ff name are refused} -body {
    set grid {related_pin CLK timing_type setup_rising index_1 {0.02 0.4 1.2} index_2 {0.03 0.9}}
    set swapped [dict create {*}$grid tables {rise_constraint {{0.121 0.142 0.163} {0.184 0.205 0.226}}}]
    set short [dict create {*}$grid tables {fall_constraint {{0.121 0.142} {0.163 0.184} {0.205}}}]
    set pulse [dict create related_pin CLK timing_type min_pulse_width index_1 {0.02 0.4 1.2} \
        tables {rise_constraint {0.271 0.283}}]
    set unknown [dict replace $swapped timing_type setup_sideways]
    set bare [dict remove $swapped tables]
    set cell [dict replace [liberty_flop test_dfrtp] ff {names IQ clocked_on CLK next_state D}]
    list {*}[lmap group [list $swapped $short $pulse $unknown] {
        catch {etchar::liberty::Constraint $group} message
        set message
    }] [catch {etchar::liberty::Constraint $bare}] [catch {etchar::liberty::cell $cell}]
} -result {{setup_rising from CLK: rise_constraint is not 3 rows of 2 values} {setup_rising from CLK: fall_constraint is not 3 rows of 2 values} {min_pulse_width from CLK: rise_constraint has 2 values for 3 transitions} {constraint group of timing_type setup_sideways is not a setup, hold, recovery, removal or pulse width group} 1 1}

test liberty-6.6 {OpenSTA reads the flop without a warning and finds its register, check and width arcs} -body {
    if {[auto_execok sta] eq ""} {
        error "OpenSTA's sta is not on PATH"
    }
    set path [liberty_flop_write flop_sta [liberty_flop test_dfrtp]]
    set script [file join $::liberty_scratch flop_sta.tcl]
    set channel [open $script w]
    puts $channel "read_liberty [list $path]\nreport_lib_cell etchar_test__tt_025C_1v80/test_dfrtp"
    puts $channel {puts "clock [get_property [get_lib_pins etchar_test__tt_025C_1v80/test_dfrtp/CLK] is_register_clock]"}
    close $channel
    set output [exec sta -no_init -no_splash -exit $script 2>@1]
    list [regexp -nocase -all -line {^.*(warning|error).*$} $output] \
        {*}[lmap role {{Reg Clk to Q} {Reg Set/Clr} setup hold recovery removal width} {
            regexp -line "^ +$role\$" $output
        }] [regexp -line {^clock 1$} $output]
} -result {0 1 1 1 1 1 1 1 1}

test liberty-6.7 {Yosys reads the flop without a warning} -body {
    if {[auto_execok yosys] eq ""} {
        error "yosys is not on PATH"
    }
    set path [liberty_flop_write flop_yosys [liberty_flop test_dfrtp]]
    set output [exec yosys -p "read_liberty -lib [list $path]" 2>@1]
    list [regexp -nocase -all -line {^.*(warning|error).*$} $output] \
        [regexp -line {^Imported 1 cell types from liberty file\.$} $output]
} -result {0 1}

# The setup group of the made-up dfrtp with its fall table on a 2 by 3 grid of its own.
proc liberty_own_indices {} {
    set cell [liberty_flop test_dfrtp]
    set pins [dict get $cell pins]
    set data [lindex $pins 1]
    set timing [dict get $data timing]
    set setup [lindex $timing 0]
    dict set setup indices fall_constraint {{0.02 1.2} {0.03 0.3 0.9}}
    dict set setup tables fall_constraint {{0.131 0.152 0.161} {0.215 0.236 0.248}}
    dict set data timing [lreplace $timing 0 0 $setup]
    dict set cell pins [lreplace $pins 1 1 $data]
    return $cell
}

test liberty-6.8 {a constraint table with indices of its own writes them and its own template, and reads back} -body {
    set cell [liberty_own_indices]
    set path [liberty_flop_write flop_own $cell]
    set read {}
    foreach timing [etchar::header::cell_timing $path test_dfrtp] {
        if {[dict get $timing timing_type] eq "setup_rising"} {
            set read [dict get $timing tables]
        }
    }
    list [etchar::liberty::templates $cell] \
        [dict get $read rise_constraint index_1] [dict get $read rise_constraint index_2] \
        [dict get $read fall_constraint index_1] [dict get $read fall_constraint index_2] \
        [dict get $read fall_constraint values]
} -result {{etchar_constraint_2x3 etchar_constraint_3x2 etchar_delay_2x2 etchar_pulse_3} {0.02 0.4 1.2} {0.03 0.9} {0.02 1.2} {0.03 0.3 0.9} {{0.131 0.152 0.161} {0.215 0.236 0.248}}}

test liberty-6.9 {a table of its own indices that does not fit them is refused} -body {
    set cell [liberty_own_indices]
    set setup [lindex [dict get [lindex [dict get $cell pins] 1] timing] 0]
    dict set setup tables fall_constraint {{0.131 0.152} {0.215 0.236}}
    etchar::liberty::Constraint $setup
} -returnCodes error -result {setup_rising from CLK: fall_constraint is not 2 rows of 3 values}

test liberty-6.10 {OpenSTA reads a constraint table with indices of its own without a warning} -body {
    if {[auto_execok sta] eq ""} {
        error "OpenSTA's sta is not on PATH"
    }
    set path [liberty_flop_write flop_own_sta [liberty_own_indices]]
    set script [file join $::liberty_scratch flop_own_sta.tcl]
    set channel [open $script w]
    puts $channel "read_liberty [list $path]\nreport_lib_cell etchar_test__tt_025C_1v80/test_dfrtp"
    close $channel
    set output [exec sta -no_init -no_splash -exit $script 2>@1]
    list [regexp -nocase -all -line {^.*(warning|error).*$} $output] [regexp -line {^ +setup$} $output]
} -result {0 1}

# SLOWEST SIDE STATE OF A FLOP
# The clear arc of Q under D and !D, cell_fall only, beside its default group.

test liberty-7.1 {a clear arc whose default is its slowest state passes, in either order of states} -body {
    set one [liberty_flop_write clear_one [liberty_flop clear_one [list [liberty_edge ""] \
        [liberty_clear "" {{0.31 0.46} {0.58 0.70}}] [liberty_clear D {{0.31 0.40} {0.50 0.70}}] \
        [liberty_clear !D {{0.25 0.46} {0.58 0.61}}]]]]
    set two [liberty_flop_write clear_two [liberty_flop clear_two [list [liberty_edge ""] \
        [liberty_clear "" {{0.31 0.46} {0.58 0.70}}] [liberty_clear !D {{0.25 0.46} {0.58 0.61}}] \
        [liberty_clear D {{0.31 0.40} {0.50 0.70}}]]]]
    list [etchar::liberty::slowest_misses $one] [etchar::liberty::slowest_misses $two]
} -result {{} {}}

test liberty-7.2 {a clear arc whose default is its fastest state misses at every entry, in either order} -body {
    set result {}
    foreach {name states} {fast_one {D !D} fast_two {!D D}} {
        set arcs [list [liberty_edge ""] [liberty_clear "" {{0.25 0.40} {0.50 0.61}}]]
        foreach when $states {
            lappend arcs [liberty_clear $when [dict get {D {{0.31 0.40} {0.50 0.70}} !D {{0.25 0.46} {0.58 0.61}}} $when]]
        }
        set misses [etchar::liberty::slowest_misses [liberty_flop_write $name [liberty_flop $name $arcs]]]
        lappend result [llength $misses] [string match "$name RESET_B to Q cell_fall at 0.015, 0.08:\
            positive_unate default 0.4, slowest side state (!D) 0.46, bound 0.023" [lindex $misses 1]]
    }
    set result
} -result {4 1 4 1}

test liberty-7.3 {constraint groups are left out, even under a when} -body {
    set path [liberty_flop_write constraint_when [liberty_flop constraint_when]]
    set text [liberty_read $path]
    set at [string first {timing_type : "hold_rising";} $text]
    set text [string replace $text $at [expr {$at + 27}] "timing_type : \"hold_rising\";\n        when : \"RESET_B\";"]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    set whens [lmap timing [etchar::header::cell_timing $path constraint_when] {
        if {[dict get $timing when] eq ""} continue
        list [dict get $timing timing_type] [dict get $timing when]
    }]
    list $whens [etchar::liberty::slowest_misses $path]
} -result {{{hold_rising RESET_B}} {}}

test liberty-7.4 {a delay kind in only one of the default and a state group is an error naming both} -body {
    set lost [liberty_flop_write kind_lost [liberty_flop kind_lost [list [liberty_edge ""] \
        [liberty_edge D {cell_rise rise_transition}] [liberty_clear "" {{0.31 0.46} {0.58 0.70}}]]]]
    set gained [liberty_flop_write kind_gained [liberty_flop kind_gained [list [liberty_edge "" {cell_fall fall_transition}] \
        [liberty_edge !D] [liberty_clear "" {{0.31 0.46} {0.58 0.70}}]]]]
    lmap path [list $lost $gained] {
        catch {etchar::liberty::slowest_misses $path} message
        string range $message [string first ": " $message] end
    }
} -result {{: kind_lost CLK to Q: cell_fall stands in the non_unate default group but not in the group when D} {: kind_gained CLK to Q: cell_rise stands in the group when !D but not in the non_unate default group}}

# SLOWEST SIDE STATE A SENSE
# mux2_1's S to Y on a 1 by 2 grid: two positive states, !B and C, and a negative state
# D much slower at the first entry and faster at the second; delays in ns.

proc liberty_sensed {when sense delays} {
    dict replace [liberty_arc $when $delays] sense $sense
}

proc liberty_mux {name defaults {order {!B C D}}} {
    set states [dict create !B [liberty_sensed !B positive_unate {0.10 0.15}] \
        C [liberty_sensed C positive_unate {0.09 0.20}] D [liberty_sensed D negative_unate {0.30 0.05}]]
    set arcs {}
    foreach {sense delays} $defaults {
        lappend arcs [liberty_sensed "" $sense $delays]
    }
    foreach when $order {
        lappend arcs [dict get $states $when]
    }
    liberty_pair $name $arcs
}

# A group's timing_sense line taken out of a written file: the first of the default
# groups, or of the group when WHEN.
proc liberty_unsensed {path {when ""}} {
    set text [liberty_read $path]
    set pattern [expr {$when eq "" ? {timing_sense : "[a-z_]+";\n(?!        when)}
        : "timing_sense : \"\[a-z_\]+\";\n(?=        when : \"$when\")"}]
    regsub $pattern $text "" text
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test liberty-8.1 {each default a sense equal to the slowest of its own states passes, in either order} -body {
    set defaults {positive_unate {0.10 0.20} negative_unate {0.30 0.05}}
    list [etchar::liberty::slowest_misses [liberty_mux sensed_one $defaults]] \
        [etchar::liberty::slowest_misses [liberty_mux sensed_two $defaults {D C !B}]]
} -result {{} {}}

test liberty-8.2 {a default held to every state is caught against its own, in either order} -body {
    set defaults {positive_unate {0.30 0.20} negative_unate {0.30 0.20}}
    lmap {name order} {every_one {!B C D} every_two {D C !B}} {
        etchar::liberty::slowest_misses [liberty_mux $name $defaults $order]
    }
} -result [lmap name {every_one every_two} {list \
    "$name A to Y cell_rise at 0.01, 0.1: negative_unate default 0.2, slowest side state (D) 0.05, bound 0.0025" \
    "$name A to Y cell_fall at 0.01, 0.1: negative_unate default 0.2, slowest side state (D) 0.05, bound 0.0025" \
    "$name A to Y cell_rise at 0.01, 0.001: positive_unate default 0.3, slowest side state (!B) 0.1, bound 0.005" \
    "$name A to Y cell_fall at 0.01, 0.001: positive_unate default 0.3, slowest side state (!B) 0.1, bound 0.005"}]

test liberty-8.3 {5% of its own slowest state passes, just past it fails, below and above} -body {
    lmap negative {0.2851 0.2849 0.3149 0.3151} {
        llength [etchar::liberty::slowest_misses [liberty_mux past_$negative \
            [list positive_unate {0.10 0.20} negative_unate [list $negative 0.05]]]]
    }
} -result {0 2 0 2}

test liberty-8.4 {a sense of states without a default, a default of no state's sense, and two of one sense are misses} -body {
    set lost [liberty_mux lost {positive_unate {0.10 0.20}}]
    set old [liberty_mux old {non_unate {0.30 0.20}}]
    set twice [liberty_mux twice {positive_unate {0.10 0.20} negative_unate {0.30 0.05} negative_unate {0.30 0.05}}]
    lmap path [list $lost $old $twice] {etchar::liberty::slowest_misses $path}
} -result {{{lost A to Y: 0 negative_unate default groups beside 1 negative_unate per-state groups, not one}} {{old A to Y: 0 negative_unate default groups beside 1 negative_unate per-state groups, not one} {old A to Y: 1 non_unate default group(s) beside no per-state group of that sense} {old A to Y: 0 positive_unate default groups beside 2 positive_unate per-state groups, not one}} {{twice A to Y: 2 negative_unate default groups beside 1 negative_unate per-state groups, not one}}}

test liberty-8.5 {a default or a state without timing_sense, or with one that is none, is an error} -body {
    set defaults {positive_unate {0.10 0.20} negative_unate {0.30 0.05}}
    set result {}
    foreach {name when} {bare_default "" bare_state C} {
        set path [liberty_unsensed [liberty_mux $name $defaults] $when]
        catch {etchar::liberty::slowest_misses $path} message
        lappend result [string range $message [string first ": " $message] end]
    }
    set path [liberty_mux sideways $defaults]
    set text [string map {{timing_sense : "negative_unate";} {timing_sense : "sideways";}} [liberty_read $path]]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    catch {etchar::liberty::slowest_misses $path} message
    lappend result [string range $message [string first ": " $message] end]
} -result {{: bare_default A to Y: the default group has no timing_sense beside per-state groups, so the states it must give cannot be told} {: bare_state A to Y: the group when C has no timing_sense beside per-state groups, so the states it must give cannot be told} {: sideways A to Y: the default group has timing_sense sideways, not positive_unate, negative_unate or non_unate}}

test liberty-8.6 {a default without a state stays unjudged, and a table short of its index fails} -body {
    set alone [liberty_unsensed [liberty_pair alone [list [liberty_arc "" {0.1 0.2}]]]]
    set short [dict replace [liberty_sensed "" negative_unate {0.30 0.05}] tables \
        [dict create cell_rise {{0.30}} rise_transition {{0.01}} cell_fall {{0.30}} fall_transition {{0.01}}]]
    set path [liberty_pair short [list [liberty_sensed "" positive_unate {0.10 0.20}] $short \
        [liberty_sensed !B positive_unate {0.10 0.15}] [liberty_sensed D negative_unate {0.30 0.05}]]]
    catch {etchar::liberty::slowest_misses $path} message
    list [etchar::liberty::slowest_misses $alone] [string range $message [string first ": " $message] end]
} -result {{} {: short A to Y cell_rise of the negative_unate default group is not 1 rows of 2 values}}

test liberty-8.7 {each timing group reads back with its timing_sense, empty where it has none} -body {
    set path [liberty_unsensed [liberty_mux read_back {positive_unate {0.10 0.20} negative_unate {0.30 0.05}}]]
    lmap timing [etchar::header::cell_timing $path read_back] {
        list [dict get $timing when] [dict get $timing timing_sense]
    }
} -result {{{} {}} {{} negative_unate} {!B positive_unate} {C positive_unate} {D negative_unate}}

file delete -force $liberty_scratch

if {[info script] eq $::argv0} {
    cleanupTests
}
