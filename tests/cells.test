package require tcltest 2.5
namespace import ::tcltest::*

lappend ::auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib etchar]
package require etchar::cells

set cells_root [file dirname [file dirname [file normalize [info script]]]]
set cells_file [file join $cells_root cells cells.tcl]
set cells_cases [file join $cells_root tests cases]

proc cells_case {name} {
    return [file join $::cells_cases $name]
}

# Inputs and outputs of every loaded cell, in file order.
proc cells_pins {cells} {
    set result {}
    dict for {name cell} $cells {
        lappend result $name [dict get $cell inputs] [dict get $cell outputs]
    }
    return $result
}

# THE PROJECT FILE

test cells-1.1 {six cells in file order} -body {
    dict keys [etchar::cells::load $cells_file]
} -result {inv_8 a21oi_2 xor2_1 mux2_1 ebufn_2 dfrtp_1}

test cells-1.2 {inputs and outputs of every cell} -body {
    cells_pins [etchar::cells::load $cells_file]
} -result {inv_8 A Y a21oi_2 {A1 A2 B1} Y xor2_1 {A B} X mux2_1 {A0 A1 S} X ebufn_2 {A TE_B} Z dfrtp_1 {CLK D RESET_B} Q}

test cells-1.3 {stated functions} -body {
    set cells [etchar::cells::load $cells_file]
    lmap name {inv_8 a21oi_2 xor2_1 mux2_1} {dict get $cells $name function}
} -result {{Y "!A"} {} {X "(A&!B) | (!A&B)"} {}}

test cells-1.4 {ebufn_2: three-state output and its enable} -body {
    dict get [etchar::cells::get [etchar::cells::load $cells_file] ebufn_2] three_state
} -result {Z TE_B}

test cells-1.5 {dfrtp_1: clock, clear and flip-flop} -body {
    set cell [etchar::cells::get [etchar::cells::load $cells_file] dfrtp_1]
    list [dict get $cell clock] [dict get $cell clear] [dict get $cell ff]
} -result {CLK {RESET_B low} {IQ IQ_N -clocked_on CLK -next_state D -clear !RESET_B}}

test cells-1.6 {every entry carries every field} -body {
    set cells [etchar::cells::load $cells_file]
    lsort -unique [lmap name [dict keys $cells] {dict keys [dict get $cells $name]}]
} -result {{name inputs outputs function three_state clock clear ff}}

test cells-1.7 {a second load starts afresh} -body {
    etchar::cells::load $cells_file
    dict size [etchar::cells::load $cells_file]
} -result 6

test cells-1.8 {a failed load leaves nothing behind} -body {
    catch {etchar::cells::load [cells_case cells_twice.tcl]}
    dict keys [etchar::cells::load $cells_file]
} -result {inv_8 a21oi_2 xor2_1 mux2_1 ebufn_2 dfrtp_1}

test cells-1.9 {supplies common to every cell} -body {
    set etchar::cells::supplies
} -result {VPWR VGND VPB VNB}

# GARBLED DEFINITION FILES

test cells-2.1 {an unknown option fails naming the file} -body {
    etchar::cells::load [cells_case cells_unknown_option.tcl]
} -returnCodes error \
    -result "[cells_case cells_unknown_option.tcl]: define_cell xor2_1: unknown option -output"

test cells-2.2 {an odd option count fails naming the file} -body {
    etchar::cells::load [cells_case cells_odd_options.tcl]
} -returnCodes error \
    -result "[cells_case cells_odd_options.tcl]: define_cell a21oi_2: options must come in pairs"

test cells-2.3 {missing -outputs fails naming the file} -body {
    etchar::cells::load [cells_case cells_no_outputs.tcl]
} -returnCodes error \
    -result "[cells_case cells_no_outputs.tcl]: define_cell mux2_1: needs -inputs and -outputs"

test cells-2.4 {empty -inputs fails naming the file} -body {
    etchar::cells::load [cells_case cells_no_inputs.tcl]
} -returnCodes error \
    -result "[cells_case cells_no_inputs.tcl]: define_cell inv_8: needs -inputs and -outputs"

test cells-2.5 {-function naming a non-output fails naming the file} -body {
    etchar::cells::load [cells_case cells_function_not_output.tcl]
} -returnCodes error \
    -result "[cells_case cells_function_not_output.tcl]: define_cell xor2_1: -function names Y, which is not an output"

test cells-2.6 {a cell defined twice fails naming the file} -body {
    etchar::cells::load [cells_case cells_twice.tcl]
} -returnCodes error \
    -result "[cells_case cells_twice.tcl]: define_cell inv_8: defined twice"

test cells-2.7 {a Tcl syntax error fails naming the file} -body {
    etchar::cells::load [cells_case cells_syntax.tcl]
} -returnCodes error -result "[cells_case cells_syntax.tcl]: missing close-brace"

test cells-2.8 {a command other than define_cell fails naming the file} -body {
    etchar::cells::load [cells_case cells_unknown_command.tcl]
} -returnCodes error \
    -result "[cells_case cells_unknown_command.tcl]: invalid command name \"define_corner\""

test cells-2.9 {a missing file fails naming it} -body {
    etchar::cells::load [cells_case cells_absent.tcl]
} -returnCodes error -match glob -result "*\"[cells_case cells_absent.tcl]\"*"

# LOOKUP

test cells-3.1 {get returns the entry} -body {
    dict get [etchar::cells::get [etchar::cells::load $cells_file] xor2_1] inputs
} -result {A B}

test cells-3.2 {get of an undefined cell fails} -body {
    etchar::cells::get [etchar::cells::load $cells_file] xor2_2
} -returnCodes error -result "cell xor2_2 has no define_cell entry"

test cells-3.3 {get from an empty set fails} -body {
    etchar::cells::get {} inv_8
} -returnCodes error -result "cell inv_8 has no define_cell entry"

# SEQUENTIAL OR NOT

test cells-4.1 {xor2_1 is not sequential} -body {
    etchar::cells::is_sequential [etchar::cells::get [etchar::cells::load $cells_file] xor2_1]
} -result 0

test cells-4.2 {ebufn_2, a three-state buffer, is not sequential} -body {
    etchar::cells::is_sequential [etchar::cells::get [etchar::cells::load $cells_file] ebufn_2]
} -result 0

test cells-4.3 {dfrtp_1, a flip-flop, is} -body {
    etchar::cells::is_sequential [etchar::cells::get [etchar::cells::load $cells_file] dfrtp_1]
} -result 1

test cells-4.4 {every cell of the file} -body {
    set cells [etchar::cells::load $cells_file]
    lmap name [dict keys $cells] {etchar::cells::is_sequential [dict get $cells $name]}
} -result {0 0 0 0 0 1}

if {[info script] eq $::argv0} {
    cleanupTests
}
