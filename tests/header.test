package require tcltest 2.5
namespace import ::tcltest::*

lappend ::auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib etchar]
package require etchar::header

# FILES
# The kit's own corner files, and the hand-written cases next to this file.
set hdr_pdk $::env(PDK_ROOT)
set hdr_hd [file join $hdr_pdk sky130A libs.ref sky130_fd_sc_hd lib]
set hdr_hd_tt [file join $hdr_hd sky130_fd_sc_hd__tt_025C_1v80.lib]
set hdr_hd_hot [file join $hdr_hd sky130_fd_sc_hd__tt_100C_1v80.lib]
set hdr_hdll_tt [file join $hdr_pdk sky130_fd_sc_hdll nldm sky130_fd_sc_hdll__tt_025C_1v80.lib.gz]
set hdr_cases [file join [file dirname [file normalize [info script]]] cases]

proc hdr_case {name} {
    return [file join $::hdr_cases $name]
}

# 1 when a and b agree to rel relative.
proc hdr_near {a b {rel 1e-5}} {
    return [expr {abs($a - $b) <= $rel * max(abs($a), abs($b))}]
}

# THE KIT: FACTS

test header-1.1 {hd tt_025C_1v80: thresholds and derate} -body {
    set f [etchar::header::facts $hdr_hd_tt]
    lmap k {input_threshold_pct_rise input_threshold_pct_fall
            output_threshold_pct_rise output_threshold_pct_fall
            slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
            slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
            slew_derate_from_library} {dict get $f $k}
} -result {50.0 50.0 50.0 50.0 20.0 20.0 80.0 80.0 1.0}

test header-1.2 {hd tt_025C_1v80: library name, file and units} -body {
    set f [etchar::header::facts $hdr_hd_tt]
    list [dict get $f library] [expr {[dict get $f file] eq $hdr_hd_tt}] \
        [lmap k {time_unit voltage_unit current_unit leakage_power_unit
                 pulling_resistance_unit capacitive_load_unit} {dict get $f $k}]
} -result {sky130_fd_sc_hd__tt_025C_1v80 1 {1ns 1V 1mA 1nW 1kohm {1.0 pf}}}

test header-1.3 {hd tt_025C_1v80: nominal and default operating conditions} -body {
    set f [etchar::header::facts $hdr_hd_tt]
    list [dict get $f nom_voltage] [dict get $f nom_temperature] \
        [dict get $f nom_process] [dict get $f operating_conditions]
} -result {1.8 25.0 1.0 {name tt_025C_1v80 voltage 1.8 temperature 25.0 process 1.0 tree_type balanced_tree}}

test header-1.4 {hd tt_025C_1v80: voltage map in file order} -body {
    dict get [etchar::header::facts $hdr_hd_tt] voltage_map
} -result {VSS 0.0 KAPWR 1.8 LOWLVPWR 1.8 VGND 0.0 VNB 0.0 VPB 1.8 VPWR 1.8 VPWRIN 1.8}

test header-1.5 {hd tt_025C_1v80: the ramp driver waveform} -body {
    set f [etchar::header::facts $hdr_hd_tt]
    set w [dict get $f driver_waveform]
    list [dict get $f driver_model] [dict get $w name] \
        [llength [dict get $w index_1]] [lindex [dict get $w index_1] 0] \
        [lindex [dict get $w index_1] end] [dict get $w index_2] \
        [llength [dict get $w values]] [lindex [dict get $w values] end]
} -result {ramp ramp 8 0.01 1.5 {0.0 0.5 1.0} 8 {0.0 1.25 2.5}}

test header-1.6 {hd tt_025C_1v80: templates as written} -body {
    set t [dict get [etchar::header::facts $hdr_hd_tt] templates]
    list [lsort [dict keys $t]] [dict get $t del_1_7_7] [dict get $t power_inputs_1]
} -result {{constraint_3_0_1 del_1_7_7 driver_waveform_template power_inputs_1 power_outputs_1 vio_3_3_1} {variable_1 input_net_transition variable_2 total_output_net_capacitance index_1 {1 2 3 4 5 6 7} index_2 {1 2 3 4 5 6 7}} {variable_1 input_transition_time index_1 {1 2 3 4 5 6 7}}}

test header-1.7 {hdll tt_025C_1v80 (.gz): derate 0.75, snps_predriver, no waveform} -body {
    set f [etchar::header::facts $hdr_hdll_tt]
    list [dict get $f library] [dict get $f slew_derate_from_library] \
        [dict get $f driver_model] [dict get $f driver_waveform] \
        [dict get $f input_threshold_pct_rise] [dict get $f slew_upper_threshold_pct_fall] \
        [dict get $f time_unit] [dict get $f capacitive_load_unit]
} -result {sky130_fd_sc_hdll__tt_025C_1v80 0.75 snps_predriver {} 50.0 80.0 1ns {1.0 pf}}

test header-1.8 {hdll tt_025C_1v80: voltage map} -body {
    dict get [etchar::header::facts $hdr_hdll_tt] voltage_map
} -result {VPWR 1.8 VGND 0.0 VNB 0.0 VPB 1.8}

test header-2.1 {inv_8 at hd tt_025C_1v80: load index ends at 1.03547 pF} -body {
    set g [etchar::header::cell_grid $hdr_hd_tt sky130_fd_sc_hd__inv_8]
    list [lsort [dict keys $g]] [dict get $g pins] \
        [llength [dict get $g Y index_1]] [llength [dict get $g Y index_2]] \
        [hdr_near [lindex [dict get $g Y index_2] end] 1.03547] \
        [lindex [dict get $g Y index_1] end]
} -result {{Y pins} {A input Y output} 7 7 1 1.5}

test header-2.2 {inv_8 at hd tt_100C_1v80: its own file, load index ends at 1.07942 pF} -body {
    set g [etchar::header::cell_grid $hdr_hd_hot sky130_fd_sc_hd__inv_8]
    hdr_near [lindex [dict get $g Y index_2] end] 1.07942
} -result 1

test header-2.3 {xor2_1 in hdll (.gz)} -body {
    set g [etchar::header::cell_grid $hdr_hdll_tt sky130_fd_sc_hdll__xor2_1]
    list [lsort [dict keys $g]] [dict get $g pins] \
        [llength [dict get $g X index_1]] [llength [dict get $g X index_2]] \
        [hdr_near [lindex [dict get $g X index_1] 0] 0.01]
} -result {{X pins} {A input B input X output} 7 7 1}

test header-2.4 {ebufn_1: scalar three_state_disable transitions carry no grid} -body {
    set g [etchar::header::cell_grid $hdr_hd_tt sky130_fd_sc_hd__ebufn_1]
    list [dict get $g pins] [llength [dict get $g Z index_2]]
} -result {{A input TE_B input Z output} 7}

test header-2.5 {a cell not in the kit file} -body {
    etchar::header::cell_grid $hdr_hd_tt sky130_fd_sc_hd__inv_7
} -returnCodes error -match glob \
    -result "$hdr_hd_tt: no cell sky130_fd_sc_hd__inv_7 in the file"

# HAND-WRITTEN CASES: GOOD

test header-3.1 {good file: every fact} -body {
    set f [etchar::header::facts [hdr_case header_good.lib]]
    dict remove $f file
} -result {library test_good_tt input_threshold_pct_rise 50.0 input_threshold_pct_fall 50.0 output_threshold_pct_rise 50.0 output_threshold_pct_fall 50.0 slew_lower_threshold_pct_rise 20.0 slew_lower_threshold_pct_fall 20.0 slew_upper_threshold_pct_rise 80.0 slew_upper_threshold_pct_fall 80.0 slew_derate_from_library 1.0 time_unit 1ns voltage_unit 1V current_unit 1mA leakage_power_unit 1nW pulling_resistance_unit 1kohm nom_voltage 1.8 nom_temperature 25.0 nom_process 1.0 capacitive_load_unit {1.0 pf} operating_conditions {name tt voltage 1.8 temperature 25.0 process 1.0 tree_type balanced_tree} voltage_map {VPWR 1.8 VGND 0.0 VPB 1.8} driver_model ramp driver_waveform {name ramp index_1 {0.01 1.5} index_2 {0.0 0.5 1.0} values {{0.0 0.005 0.01} {0.0 0.75 1.5}}} templates {del_2_3 {variable_1 input_net_transition variable_2 total_output_net_capacitance index_1 {1 2} index_2 {1 2 3}} pow_2 {variable_1 input_transition_time index_1 {1.0 2.0}}}}

test header-3.2 {good file: grid, tables rounded differently agree} -body {
    etchar::header::cell_grid [hdr_case header_good.lib] good_inv
} -result {Y {index_1 {0.01 1.5} index_2 {0.0005 0.0230506 0.1}} pins {A input Y output}}

test header-3.3 {good file: grid from the template, scalar table skipped} -body {
    etchar::header::cell_grid [hdr_case header_good.lib] good_ebufn
} -result {Z {index_1 {1.0 2.0} index_2 {1.0 2.0 3.0}} pins {A input TE_B input Z output}}

test header-3.4 {good file: a cell that is not there} -body {
    etchar::header::cell_grid [hdr_case header_good.lib] good_inv_2
} -returnCodes error -result "[hdr_case header_good.lib]: no cell good_inv_2 in the file"

test header-3.5 {good file: the error code of a missing cell} -body {
    catch {etchar::header::cell_grid [hdr_case header_good.lib] good} msg opts
    dict get $opts -errorcode
} -result {ETCHAR HEADER MISSING}

test header-3.6 {read_text returns the file as written} -body {
    set chan [open [hdr_case header_good.lib] rb]
    set want [read $chan]
    close $chan
    expr {[etchar::header::read_text [hdr_case header_good.lib]] eq $want}
} -result 1

test header-3.7 {a gzipped copy of the good file reads the same} -setup {
    set chan [open [hdr_case header_good.lib] rb]
    set text [read $chan]
    close $chan
    set gz [file join [temporaryDirectory] header_good.lib.gz]
    set chan [open $gz wb]
    puts -nonewline $chan [zlib gzip $text]
    close $chan
} -body {
    list [expr {[etchar::header::read_text $gz] eq $text}] \
        [expr {[dict remove [etchar::header::facts $gz] file]
               eq [dict remove [etchar::header::facts [hdr_case header_good.lib]] file]}] \
        [etchar::header::cell_grid $gz good_inv]
} -cleanup {
    file delete $gz
} -result {1 1 {Y {index_1 {0.01 1.5} index_2 {0.0005 0.0230506 0.1}} pins {A input Y output}}}

test header-3.8 {a file that does not exist} -body {
    etchar::header::facts [hdr_case header_absent.lib]
} -returnCodes error -match glob -result "[hdr_case header_absent.lib]: cannot open: *"

# HAND-WRITTEN CASES: MISSING FACTS

test header-4.1 {no slew_derate_from_library} -body {
    etchar::header::facts [hdr_case header_no_derate.lib]
} -returnCodes error \
    -result "[hdr_case header_no_derate.lib]:2: library test_no_derate has no slew_derate_from_library attribute"

test header-4.2 {no output_threshold_pct_fall} -body {
    etchar::header::facts [hdr_case header_no_threshold.lib]
} -returnCodes error \
    -result "[hdr_case header_no_threshold.lib]:2: library test_no_threshold has no output_threshold_pct_fall attribute"

test header-4.3 {no time_unit} -body {
    etchar::header::facts [hdr_case header_no_time_unit.lib]
} -returnCodes error \
    -result "[hdr_case header_no_time_unit.lib]:2: library test_no_time_unit has no time_unit attribute"

test header-4.4 {a missing fact has its own error code} -body {
    catch {etchar::header::facts [hdr_case header_no_derate.lib]} msg opts
    dict get $opts -errorcode
} -result {ETCHAR HEADER MISSING}

test header-4.5 {the cells of a file with a bad header still read} -body {
    dict get [etchar::header::cell_grid [hdr_case header_no_derate.lib] buf] X
} -result {index_1 {0.01 1.5} index_2 {0.001 1.0}}

# HAND-WRITTEN CASES: GARBLED TEXT

test header-5.1 {a header group left open} -body {
    etchar::header::facts [hdr_case header_open_group.lib]
} -returnCodes error \
    -result "[hdr_case header_open_group.lib]:9: unbalanced braces: group operating_conditions (tt) is not closed"

test header-5.2 {one closing brace too many in the header} -body {
    etchar::header::facts [hdr_case header_extra_brace.lib]
} -returnCodes error \
    -result "[hdr_case header_extra_brace.lib]:14: unbalanced braces: group library (line 2) closed here, before the text that follows it"

test header-5.3 {a simple attribute without its semicolon} -body {
    etchar::header::facts [hdr_case header_no_semicolon.lib]
} -returnCodes error \
    -result "[hdr_case header_no_semicolon.lib]:4: attribute voltage_unit is not ended by `;`"

test header-5.4 {a complex attribute without its semicolon} -body {
    etchar::header::facts [hdr_case header_no_semicolon_complex.lib]
} -returnCodes error \
    -result "[hdr_case header_no_semicolon_complex.lib]:8: attribute capacitive_load_unit (...) is not ended by `;`"

test header-5.5 {a syntax error has its own error code} -body {
    catch {etchar::header::facts [hdr_case header_no_semicolon.lib]} msg opts
    dict get $opts -errorcode
} -result {ETCHAR HEADER SYNTAX}

test header-5.6 {an attribute without its semicolon inside the cell} -body {
    etchar::header::cell_grid [hdr_case header_cell_no_semicolon.lib] buf
} -returnCodes error \
    -result "[hdr_case header_cell_no_semicolon.lib]:37: attribute direction is not ended by `;`"

test header-5.7 {... which facts, reading the header only, does not see} -body {
    dict get [etchar::header::facts [hdr_case header_cell_no_semicolon.lib]] library
} -result test_cell_no_semicolon

test header-5.8 {a cell left open, with a cell after it} -body {
    etchar::header::cell_grid [hdr_case header_open_cell.lib] buf
} -returnCodes error -match glob \
    -result "[hdr_case header_open_cell.lib]:34: unbalanced braces: cell buf is not closed*"

test header-5.9 {the last cell left open} -body {
    etchar::header::cell_grid [hdr_case header_open_last_cell.lib] buf2
} -returnCodes error -match glob \
    -result "[hdr_case header_open_last_cell.lib]:51: unbalanced braces: cell buf2 is not closed*"

test header-5.10 {the closed cell before it still reads} -body {
    dict get [etchar::header::cell_grid [hdr_case header_open_last_cell.lib] buf] pins
} -result {A input X output}

# HAND-WRITTEN CASES: GRIDS OF ONE PIN, TOLERANCE 1e-5 RELATIVE

test header-6.1 {tables 0.99e-5 relative apart, above and below, pass} -body {
    etchar::header::cell_grid [hdr_case header_grid.lib] tol_inside
} -result {X {index_1 {0.01 1.5} index_2 {0.001 1.0}} pins {A input B input X output}}

test header-6.2 {a table 1.01e-5 relative above the first cell_rise fails} -body {
    etchar::header::cell_grid [hdr_case header_grid.lib] tol_outside
} -returnCodes error \
    -result "[hdr_case header_grid.lib]:89: cell tol_outside pin X: fall_transition (related_pin B) index_2 entry 1 is 1.0000101, not 1.0 as in cell_rise (related_pin A, line 74), beyond 1e-5 relative"

test header-6.3 {a table 1.01e-5 relative below the first cell_rise fails} -body {
    etchar::header::cell_grid [hdr_case header_grid.lib] tol_low
} -returnCodes error \
    -result "[hdr_case header_grid.lib]:106: cell tol_low pin X: cell_fall (related_pin A) index_2 entry 0 is 0.0009999899, not 0.001 as in cell_rise (related_pin A, line 102), beyond 1e-5 relative"

test header-6.4 {a table with another number of entries fails} -body {
    etchar::header::cell_grid [hdr_case header_grid.lib] tol_count
} -returnCodes error \
    -result "[hdr_case header_grid.lib]:127: cell tol_count pin X: rise_transition (related_pin A) index_1 has 3 entries, not 2 as in cell_rise (related_pin A, line 119)"

test header-6.5 {a grid mismatch has its own error code} -body {
    catch {etchar::header::cell_grid [hdr_case header_grid.lib] tol_outside} msg opts
    dict get $opts -errorcode
} -result {ETCHAR HEADER GRID}

if {[info script] eq $::argv0} {
    cleanupTests
}
