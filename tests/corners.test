package require tcltest 2.5
namespace import ::tcltest::*

lappend ::auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib etchar]
package require etchar::corners

set corners_root [file dirname [file dirname [file normalize [info script]]]]
set corners_file [file join $corners_root corners corners.tcl]
set corners_cases [file join $corners_root tests cases]

proc corners_case {name} {
    return [file join $::corners_cases $name]
}

# NAMES

test corners-1.1 {tt_025C_1v80} -body {
    etchar::corners::parse tt_025C_1v80
} -result {name tt_025C_1v80 process tt vdd 1.8 temp 25}

test corners-1.2 {ss_n40C_1v44: n is a minus sign} -body {
    etchar::corners::parse ss_n40C_1v44
} -result {name ss_n40C_1v44 process ss vdd 1.44 temp -40}

test corners-1.3 {ff_100C_1v95} -body {
    etchar::corners::parse ff_100C_1v95
} -result {name ff_100C_1v95 process ff vdd 1.95 temp 100}

test corners-1.4 {leading zeros are decimal} -body {
    set corner [etchar::corners::parse ss_n08C_1v08]
    list [dict get $corner temp] [dict get $corner vdd]
} -result {-8 1.08}

test corners-1.5 {vdd and temp are numbers} -body {
    set corner [etchar::corners::parse ss_n40C_1v44]
    list [expr {[dict get $corner vdd] + 0.01}] [expr {[dict get $corner temp] - 1}]
} -result {1.45 -41}

test corners-1.6 {the skewed sections} -body {
    lmap name {sf_025C_1v80 fs_025C_1v80} {dict get [etchar::corners::parse $name] process}
} -result {sf fs}

test corners-1.7 {a temperature without C fails} -body {
    etchar::corners::parse ss_40_1v44
} -returnCodes error \
    -result "corner 'ss_40_1v44' is not of the form PROCESS_TEMPC_VvMV (for example ss_n40C_1v44)"

test corners-1.8 {a supply with a decimal point fails} -body {
    etchar::corners::parse tt_025C_1.80
} -returnCodes error \
    -result "corner 'tt_025C_1.80' is not of the form PROCESS_TEMPC_VvMV (for example ss_n40C_1v44)"

test corners-1.9 {an unknown process fails} -body {
    etchar::corners::parse xx_025C_1v80
} -returnCodes error -result "corner 'xx_025C_1v80': process 'xx' is not one of tt ss ff sf fs"

test corners-1.10 {an empty name fails} -body {
    etchar::corners::parse ""
} -returnCodes error \
    -result "corner '' is not of the form PROCESS_TEMPC_VvMV (for example ss_n40C_1v44)"

test corners-1.11 {a minus sign instead of n fails} -body {
    etchar::corners::parse ss_-40C_1v44
} -returnCodes error \
    -result "corner 'ss_-40C_1v44' is not of the form PROCESS_TEMPC_VvMV (for example ss_n40C_1v44)"

test corners-1.12 {a library prefix fails} -body {
    etchar::corners::parse sky130_fd_sc_hd__tt_025C_1v80
} -returnCodes error \
    -result "corner 'sky130_fd_sc_hd__tt_025C_1v80' is not of the form PROCESS_TEMPC_VvMV (for example ss_n40C_1v44)"

test corners-1.13 {a supply without millivolts fails} -body {
    etchar::corners::parse tt_025C_1v
} -returnCodes error \
    -result "corner 'tt_025C_1v' is not of the form PROCESS_TEMPC_VvMV (for example ss_n40C_1v44)"

# THE PROJECT FILE

test corners-2.1 {four sets in file order} -body {
    dict keys [etchar::corners::load $corners_file]
} -result {both hd_only model_written ci}

test corners-2.2 {both} -body {
    dict get [etchar::corners::load $corners_file] both
} -result {tt_025C_1v80 ss_n40C_1v44 ff_100C_1v95}

test corners-2.3 {hd_only holds 13 corners} -body {
    set corners [dict get [etchar::corners::load $corners_file] hd_only]
    list [llength $corners] [lindex $corners 0] [lindex $corners end]
} -result {13 tt_100C_1v80 ff_n40C_1v95}

test corners-2.4 {model_written} -body {
    dict get [etchar::corners::load $corners_file] model_written
} -result {tt_085C_1v70 ss_125C_1v50 ff_n20C_1v85}

test corners-2.5 {ci} -body {
    dict get [etchar::corners::load $corners_file] ci
} -result tt_025C_1v80

test corners-2.6 {every corner of every set parses} -body {
    set sets [etchar::corners::load $corners_file]
    set count 0
    dict for {name corners} $sets {
        foreach corner $corners {
            etchar::corners::parse $corner
            incr count
        }
    }
    set count
} -result 20

test corners-2.7 {a failed load leaves nothing behind} -body {
    catch {etchar::corners::load [corners_case corners_bad_name.tcl]}
    dict keys [etchar::corners::load $corners_file]
} -result {both hd_only model_written ci}

# GARBLED CORNER FILES

test corners-3.1 {a malformed name in a set fails naming the file} -body {
    etchar::corners::load [corners_case corners_bad_name.tcl]
} -returnCodes error \
    -result "[corners_case corners_bad_name.tcl]: corner 'tt_025C_1.80' is not of the form PROCESS_TEMPC_VvMV (for example ss_n40C_1v44)"

test corners-3.2 {an unknown process in a set fails naming the file} -body {
    etchar::corners::load [corners_case corners_bad_process.tcl]
} -returnCodes error \
    -result "[corners_case corners_bad_process.tcl]: corner 'xx_025C_1v80': process 'xx' is not one of tt ss ff sf fs"

test corners-3.3 {a set without its list fails naming the file} -body {
    etchar::corners::load [corners_case corners_no_list.tcl]
} -returnCodes error \
    -result "[corners_case corners_no_list.tcl]: wrong # args: should be \"corner_set name corners\""

test corners-3.4 {a set defined twice fails naming the file} -body {
    etchar::corners::load [corners_case corners_twice.tcl]
} -returnCodes error -result "[corners_case corners_twice.tcl]: corner_set ci: defined twice"

test corners-3.5 {a missing file fails naming it} -body {
    etchar::corners::load [corners_case corners_absent.tcl]
} -returnCodes error -match glob -result "*\"[corners_case corners_absent.tcl]\"*"

if {[info script] eq $::argv0} {
    cleanupTests
}
