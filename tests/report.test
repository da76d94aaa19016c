package require tcltest 2.5
namespace import ::tcltest::*

set report_root [file dirname [file dirname [file normalize [info script]]]]
lappend ::auto_path [file join $report_root lib etchar]
package require etchar::report
package require etchar::liberty

set report_scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] etchar-report-[pid]]
file mkdir $report_scratch

# LIBRARIES OF ONE CELL
# A three-state cell whose TE_B groups carry the given disable tables, written by our own
# writer for both sides; the kit side is given its own grid.

proc report_facts {} {
    dict create time_unit 1ns capacitive_load_unit {1 pf} leakage_power_unit 1nW \
        voltage_unit 1V current_unit 1mA pulling_resistance_unit 1kohm \
        input_threshold_pct_rise 50.0 input_threshold_pct_fall 50.0 \
        output_threshold_pct_rise 50.0 output_threshold_pct_fall 50.0 \
        slew_lower_threshold_pct_rise 20.0 slew_lower_threshold_pct_fall 20.0 \
        slew_upper_threshold_pct_rise 80.0 slew_upper_threshold_pct_fall 80.0 \
        slew_derate_from_library 1.0 nom_voltage 1.8 nom_temperature 25.0 nom_process 1.0 \
        driver_waveform {} driver_model ""
}

proc report_arc {type when index_1 index_2 tables} {
    set arc [dict create related_pin TE_B sense positive_unate when $when sdf_cond "" \
        timing_type $type index_1 $index_1 index_2 $index_2 tables $tables \
        scalars {rise_transition 0 fall_transition 0}]
    if {$when ne ""} {
        dict set arc sdf_cond "A == 1'b1"
    }
    return $arc
}

proc report_write {name index_1 index_2 rise fall {type three_state_disable} {when ""}} {
    report_file $name $index_1 $index_2 [list [report_arc $type $when $index_1 $index_2 \
        [dict create cell_rise $rise cell_fall $fall]]]
}

proc report_file {name index_1 index_2 arcs} {
    set input [dict create name A direction input capacitance 0.002 rise_capacitance 0.002 \
        fall_capacitance 0.002 max_transition 1.5]
    set output [dict create name Z direction output function "(A)" three_state "(TE_B)" \
        capacitance 0.003 max_capacitance 0.1 timing $arcs]
    set cell [dict create name test_ebufn area 1.0 comment "written by a test" \
        leakage {{"!A" 1.0}} pins [list $input [dict replace $input name TE_B] $output]]
    set header [etchar::liberty::header etchar_test__tt_025C_1v80 [report_facts] \
        {name tt_025C_1v80 process tt vdd 1.8 temp 25} \
        [list [etchar::liberty::template_name [llength $index_1] [llength $index_2]]] "written by a test"]
    set path [file join $::report_scratch $name.lib]
    etchar::liberty::write $path $header [list $cell]
    return $path
}

# Ours on three input edges by two loads, the kit on the first and last edge only.
set report_kit [report_write kit {0.01 1.5} {0.001 0.1} {{40 50} {100 200}} {{20 20} {-10 -20}}]

proc report_ours {args} {
    set rise [dict merge {0 {44 50} 1 {70 70} 2 {90 210}} $args]
    report_write ours {0.01 0.5 1.5} {0.001 0.1} \
        [list [dict get $rise 0] [dict get $rise 1] [dict get $rise 2]] {{21 19} {0 0} {-11 -18}}
}

# HAND CALCULATION
# cell_rise: |44-40|/40 = 0.10, 0/50 = 0, |90-100|/100 = 0.10, |210-200|/200 = 0.05;
# median of {0 0.05 0.10 0.10} is 0.075, the largest 0.10. cell_fall: 1/20 = 0.05,
# 1/20 = 0.05, 1/10 = 0.10, 2/20 = 0.10; median 0.075. All eight: median 0.075.

test report-1.1 {each table's errors at the kit's grid only, against a hand calculation} -body {
    set rows [etchar::report::kit_errors [report_ours] $::report_kit three_state_disable]
    lmap row $rows {
        lassign $row cell pin related kind errors
        list $cell $pin $related $kind [lmap error $errors {format %.4f $error}]
    }
} -result {{test_ebufn Z TE_B cell_rise {0.1000 0.0000 0.1000 0.0500}} {test_ebufn Z TE_B cell_fall {0.0500 0.0500 0.1000 0.1000}}}

test report-1.2 {the text gives each table's median and largest, then the median of every entry} -body {
    set lines [split [etchar::report::kit_error_text [report_ours] $::report_kit three_state_disable] \n]
    list [llength $lines] [lrange [lindex $lines 2] 4 end] [lrange [lindex $lines 3] 4 end] [lindex $lines end]
} -result {5 {4 7.50 10.00} {4 7.50 10.00} {all 8 entries: median 7.50%}}

test report-1.3 {the median of an odd count is its middle, of an even count the mean of the two middle, in any order} -body {
    list [etchar::report::median {3 1 2}] [etchar::report::median {2 3 1}] \
        [etchar::report::median {4 1 3 2}] [etchar::report::median {1 2 3 4}] \
        [catch {etchar::report::median {}} message] $message
} -result {2 2 2.5 2.5 1 {no values to take a median of}}

test report-1.4 {the error is relative to the kit, so swapping the files changes it} -body {
    set ours [report_ours]
    set forward [lindex [etchar::report::kit_errors $ours $::report_kit three_state_disable] 0 4 0]
    set kit_on_ours [report_write swapped {0.01 1.5} {0.001 0.1} {{44 50} {90 210}} {{21 19} {-11 -18}}]
    set backward [lindex [etchar::report::kit_errors $::report_kit $kit_on_ours three_state_disable] 0 4 0]
    list [format %.4f $forward] [format %.4f $backward]
} -result {0.1000 0.0909}

# The hdll kit splits the disable by edge: three_state_disable_rise holds cell_rise under
# a when, three_state_disable_fall holds cell_fall.
test report-1.5 {a kit that splits the type by edge gives the same errors as one group} -body {
    set index_1 {0.01 1.5}
    set index_2 {0.001 0.1}
    set split [report_file split $index_1 $index_2 [list \
        [report_arc three_state_disable_rise A $index_1 $index_2 {cell_rise {{40 50} {100 200}}}] \
        [report_arc three_state_disable_fall A $index_1 $index_2 {cell_fall {{20 20} {-10 -20}}}]]]
    set twice [report_file twice $index_1 $index_2 [list \
        [report_arc three_state_disable_rise A $index_1 $index_2 {cell_rise {{40 50} {100 200}}}] \
        [report_arc three_state_disable A $index_1 $index_2 {cell_rise {{40 50} {100 200}}}] \
        [report_arc three_state_disable_rise "" $index_1 $index_2 {cell_rise {{40 50} {100 200}}}]]]
    list [expr {[etchar::report::kit_errors [report_ours] $split three_state_disable]
            eq [etchar::report::kit_errors [report_ours] $::report_kit three_state_disable]}] \
        [catch {etchar::report::kit_errors [report_ours] $twice three_state_disable} message] \
        [string match "*has two three_state_disable cell_rise tables from TE_B to Z" $message]
} -result {1 1 1}

# MISSING AND GARBLED INPUT

test report-2.1 {a kit index value that is not on our grid fails, naming it} -body {
    set ours [report_write offgrid {0.01 0.5 1.4} {0.001 0.1} {{44 50} {70 70} {90 210}} {{21 19} {0 0} {-11 -18}}]
    etchar::report::kit_errors $ours $::report_kit three_state_disable
} -returnCodes error -result {test_ebufn TE_B to Z cell_rise index_1: the kit's 1.5 is not on our grid}

test report-2.2 {a kit entry of zero fails, because it has no relative error} -body {
    set kit [report_write zero {0.01 1.5} {0.001 0.1} {{40 0} {100 200}} {{20 20} {-10 -20}}]
    etchar::report::kit_errors [report_ours] $kit three_state_disable
} -returnCodes error -result {test_ebufn TE_B to Z cell_rise: the kit's entry at 0,1 is zero, so no relative error exists}

test report-2.3 {a kit without the group, a type nobody has, and groups with a when only fail} -body {
    set enable [report_write enable {0.01 1.5} {0.001 0.1} {{40 50} {100 200}} {{20 20} {-10 -20}} three_state_enable]
    set conditioned [report_write conditioned {0.01 0.5 1.5} {0.001 0.1} {{44 50} {70 70} {90 210}} \
        {{21 19} {0 0} {-11 -18}} three_state_disable A]
    list [catch {etchar::report::kit_errors [report_ours] $enable three_state_disable} message] \
        [string match "*has no three_state_disable group from TE_B to Z" $message] \
        [catch {etchar::report::kit_errors [report_ours] $::report_kit combinational} message] \
        [string match "*no combinational table to compare with*" $message] \
        [catch {etchar::report::kit_errors $conditioned $::report_kit three_state_disable} message] \
        [string match "*no three_state_disable table to compare with*" $message]
} -result {1 1 1 1 1 1}

test report-2.4 {a garbled file, one with no cell and a missing file fail} -body {
    set garbled [file join $::report_scratch garbled.lib]
    set channel [open [report_ours]]
    set text [read $channel]
    close $channel
    set channel [open $garbled w]
    puts -nonewline $channel [string map {"values (\"44.0" "values (\"4x4.0"} $text]
    close $channel
    set empty [file join $::report_scratch empty.lib]
    set channel [open $empty w]
    puts $channel "library (x) \{\n\}"
    close $channel
    list [catch {etchar::report::kit_errors $garbled $::report_kit three_state_disable}] \
        [catch {etchar::report::kit_errors $empty $::report_kit three_state_disable} message] \
        [string match "*no cell groups" $message] \
        [catch {etchar::report::kit_errors [file join $::report_scratch none.lib] $::report_kit three_state_disable}]
} -result {1 1 1 1}

# COMMAND

test report-3.1 {etchar kiterror prints the text of each file, and refuses a missing option} -body {
    set command [file join $::report_root bin etchar]
    set ours [report_ours]
    set printed [exec $command kiterror --kit $::report_kit --type three_state_disable $ours $ours]
    set status [catch {exec $command kiterror --kit $::report_kit $ours 2>@1} message]
    list [regexp -all -line {^all 8 entries: median 7.50%$} $printed] $status \
        [lindex [split $message \n] 0]
} -result {2 1 {etchar kiterror: missing --type}}

file delete -force $report_scratch

# KIT ERROR REPORT
# tests/cases/kitreport holds two signoff outputs of one corner: hd's delays err by 10,
# 20 and 40% and its slew by 10% (median of the four 15%, as its report.json prints),
# and hdll's by 5% and 25%, whose report.json prints 15.02% against the 15% they give.

set report_cases [file join $report_root tests cases kitreport]

test report-5.1 {a value just past each bin edge falls in the bin above, one just short in the bin below} -body {
    set above {}
    set below {}
    for {set edge 5} {$edge <= 50} {incr edge 5} {
        lappend above [expr {$edge + 1e-9}]
        lappend below [expr {$edge - 1e-9}]
    }
    list [etchar::report::histogram $above] [etchar::report::histogram $below] \
        [etchar::report::histogram {0.0 50.0 1e3}]
} -result {{0 1 1 1 1 1 1 1 1 1 1} {1 1 1 1 1 1 1 1 1 1 0} {1 0 0 0 0 0 0 0 0 0 2}}

test report-5.2 {the 90th percentile lies between the sorted entries, in either order} -body {
    list [etchar::report::quantile {10 20 40} 0.9] [etchar::report::quantile {40 10 20} 0.9] \
        [etchar::report::quantile {7} 0.9]
} -result {36.0 36.0 7.0}

test report-5.3 {rows give library, corner, kind and error from the file's name and rows} -body {
    lmap row [etchar::report::reference_rows \
            [file join $report_cases hd_plain models reference.tt_025C_1v80.csv]] {
        lassign $row library corner kind error
        list $library $corner $kind [format %.4g $error]
    }
} -result {{hd tt_025C_1v80 delay 10} {hd tt_025C_1v80 delay 20} {hd tt_025C_1v80 delay 40} {hd tt_025C_1v80 slew 10} {hd tt_025C_1v80 constraint 200}}

test report-5.4 {a missing file, a garbled row, a wrong header and a kit value of zero fail} -body {
    set results {}
    lappend results [catch {etchar::report::reference_rows \
        [file join $report_scratch reference.tt_025C_1v80.csv]} message] $message
    foreach {name text} {
        garbled "cell,arc,timing_type,table,index,own_ps,kit_ps\nsky130_fd_sc_hd__inv_8,A-Y,combinational,cell_rise,0 0,1x0,100"
        header "cell,arc,table,own_ps,kit_ps\nsky130_fd_sc_hd__inv_8,A-Y,cell_rise,110,100"
        zero "cell,arc,timing_type,table,index,own_ps,kit_ps\nsky130_fd_sc_hd__inv_8,A-Y,combinational,cell_rise,0 0,110,0"
    } {
        set folder [file join $report_scratch $name]
        file mkdir $folder
        set path [file join $folder reference.tt_025C_1v80.csv]
        set channel [open $path w]
        puts $channel $text
        close $channel
        lappend results [catch {etchar::report::reference_rows $path} message] \
            [string map [list $report_scratch SCRATCH] $message]
    }
    set results
} -result {1 {*reference.tt_025C_1v80.csv is missing} 1 {SCRATCH/garbled/reference.tt_025C_1v80.csv line 2 is garbled: 'sky130_fd_sc_hd__inv_8,A-Y,combinational,cell_rise,0 0,1x0,100'} 1 {SCRATCH/header/reference.tt_025C_1v80.csv: the header is 'cell,arc,table,own_ps,kit_ps', not signoff's} 1 {SCRATCH/zero/reference.tt_025C_1v80.csv line 2: the kit's value is zero}} -match glob

test report-5.5 {the report gives hand-calculated medians and 90th percentiles and holds signoff's printed median} -body {
    set text [etchar::report::kit_report \
        [list [file join $report_cases hd_plain models reference.tt_025C_1v80.csv]] "run X"]
    list [regexp {files of run X; do not edit} $text] \
        [regexp {\* - tt_025C_1v80\n     - 20.00 \(3\)\n     - 36.00\n     - 10.00 \(1\)\n     - 10.00\n     - not built} $text] \
        [regexp {\n    0-5 +0 +0 *\n    5-10 +0 +0 *\n    10-15 +1 +1 } $text] [regexp {\n    40-45 +1 +0 } $text]
} -result {1 1 1 1}

test report-5.6 {a median that differs from signoff's printed one by more than 0.01 percentage points fails} -body {
    etchar::report::kit_report \
        [list [file join $report_cases hdll_plain models reference.tt_025C_1v80.csv]] "run X"
} -returnCodes error -match glob -result {*reference.tt_025C_1v80.csv: the delay and slew median is 15.0000%, signoff's 15.0200%}

if {[info script] eq $::argv0} {
    cleanupTests
}
