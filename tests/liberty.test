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
    dict create related_pin A sense [expr {$when eq "" ? "non_unate" : "positive_unate"}] \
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
    list [llength $misses] [string match "*A to Y cell_rise at 0.01, 0.1: default 0.15, slowest side state (B) 0.2*" [lindex $misses 1]]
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
} -result {{bare A to Y: 0 default groups beside 2 per-state groups, not one}}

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

file delete -force $liberty_scratch

if {[info script] eq $::argv0} {
    cleanupTests
}
