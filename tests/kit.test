package require tcltest 2.5
namespace import ::tcltest::*

lappend ::auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib etchar]
package require etchar::kit

set kit_cells {inv_8 a21oi_2 xor2_1 mux2_1 ebufn_2 dfrtp_1}
set kit_doc [file join [file dirname [file dirname [file normalize [info script]]]] doc kit_cells.md]

# Runs a script with PDK_ROOT set to root, or unset when root is empty.
proc kit_with_root {root script} {
    set saved [array get ::env PDK_ROOT]
    try {
        if {$root eq ""} {
            unset ::env(PDK_ROOT)
        } else {
            set ::env(PDK_ROOT) $root
        }
        uplevel 1 $script
    } finally {
        array set ::env $saved
    }
}

proc kit_scratch {} {
    close [file tempfile path etchar_kit]
    file delete $path
    file mkdir $path
    return $path
}

# LIBRARIES

test kit-1.1 {a library that is not on this machine fails clearly} -body {
    etchar::kit::library nokit
} -returnCodes error -result "library 'nokit' is not a kit on this machine; known libraries: hd hdll"

test kit-1.2 {short and full names give the same library} -body {
    list [expr {[etchar::kit::library hd] eq [etchar::kit::library sky130_fd_sc_hd]}] \
        [expr {[etchar::kit::library hdll] eq [etchar::kit::library sky130_fd_sc_hdll]}]
} -result {1 1}

test kit-1.3 {hd ships sixteen corners and no ccsnoise file among them} -body {
    set corners [dict get [etchar::kit::library hd] corners]
    list [llength $corners] [expr {"tt_025C_1v80" in $corners}] \
        [llength [lsearch -all $corners *ccsnoise*]] [expr {$corners eq [lsort $corners]}]
} -result {16 1 0 1}

test kit-1.4 {hdll ships exactly three corners} -body {
    dict get [etchar::kit::library hdll] corners
} -result {ff_100C_1v95 ss_n40C_1v44 tt_025C_1v80}

test kit-1.5 {library views and layout kinds} -body {
    set hd [etchar::kit::library hd]
    set hdll [etchar::kit::library hdll]
    list [dict get $hd name] [dict get $hd prefix] [dict get $hd layout_kind] \
        [file isdirectory [dict get $hd layout]] [file isfile [dict get $hd spice]] \
        [dict get $hdll name] [dict get $hdll layout_kind] [file isfile [dict get $hdll layout]] \
        [dict get $hdll spice] [file isfile [dict get $hdll cdl]] [file isfile [dict get $hdll lef]]
} -result {hd sky130_fd_sc_hd mag 1 1 hdll gds 1 {} 1 1}

test kit-1.6 {an unset PDK_ROOT fails} -body {
    kit_with_root "" {etchar::kit::library hd}
} -returnCodes error -result "PDK_ROOT is not set, so the sky130 kit cannot be found"

test kit-1.7 {a PDK_ROOT without the kit folder fails} -setup {
    set scratch [kit_scratch]
} -body {
    kit_with_root $scratch {etchar::kit::library hdll}
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result "library hdll: kit folder * is missing"

test kit-1.8 {liberty_path gives the shipped file and refuses other corners} -body {
    set path [etchar::kit::liberty_path hdll tt_025C_1v80]
    list [file tail $path] [file isfile $path] \
        [catch {etchar::kit::liberty_path hdll tt_100C_1v80} message] $message
} -result {sky130_fd_sc_hdll__tt_025C_1v80.lib.gz 1 1 {library hdll ships no Liberty file for corner 'tt_100C_1v80'; shipped corners: ff_100C_1v95 ss_n40C_1v44 tt_025C_1v80. etchar characterises only the corners a kit ships. tt_100C_1v80 is to be written by the V/T model, which is not built yet (signoff/pending, etchar:corner:hdll_hd_only_set)}}

test kit-1.9 {a corner outside the plan's sets names no pending row, and a model-written corner its own} -body {
    list [catch {etchar::kit::liberty_path hd tt_150C_1v80} message] $message \
        [catch {etchar::kit::liberty_path hd ss_125C_1v50} message] $message
} -match glob -result {1 {library hd ships no Liberty file for corner 'tt_150C_1v80'; shipped corners: *. etchar characterises only the corners a kit ships} 1 {library hd ships no Liberty file for corner 'ss_125C_1v50'; * (signoff/pending, etchar:corner:ss_125C_1v50)}}

# INVENTORY

test kit-2.1 {the release cells are complete in hd} -body {
    set corners [dict get [etchar::kit::library hd] corners]
    lmap row [etchar::kit::inventory hd $kit_cells] {
        list [dict get $row cell] [dict get $row spice] [dict get $row cdl] \
            [dict get $row layout] [dict get $row lef] \
            [expr {[dict get $row liberty] eq $corners}]
    }
} -result {{inv_8 yes yes yes yes 1} {a21oi_2 yes yes yes yes 1} {xor2_1 yes yes yes yes 1} {mux2_1 yes yes yes yes 1} {ebufn_2 yes yes yes yes 1} {dfrtp_1 yes yes yes yes 1}}

test kit-2.2 {the release cells are complete in hdll, which has no SPICE} -body {
    set corners [dict get [etchar::kit::library hdll] corners]
    lmap row [etchar::kit::inventory hdll $kit_cells] {
        list [dict get $row cell] [dict get $row spice] [dict get $row cdl] \
            [dict get $row layout] [dict get $row lef] \
            [expr {[dict get $row liberty] eq $corners}]
    }
} -result {{inv_8 n.a. yes yes yes 1} {a21oi_2 n.a. yes yes yes 1} {xor2_1 n.a. yes yes yes 1} {mux2_1 n.a. yes yes yes 1} {ebufn_2 n.a. yes yes yes 1} {dfrtp_1 n.a. yes yes yes 1}}

test kit-2.3 {a cell the kit lacks is reported missing in every view} -body {
    set hd [lindex [etchar::kit::inventory hd {inv_99}] 0]
    set hdll [lindex [etchar::kit::inventory hdll {sky130_fd_sc_hdll__inv_99}] 0]
    list $hd [etchar::kit::missing_views hd $hd] $hdll [etchar::kit::missing_views hdll $hdll]
} -result {{cell inv_99 spice no cdl no layout no lef no liberty {}} {SPICE CDL layout LEF Liberty} {cell inv_99 spice n.a. cdl no layout no lef no liberty {}} {CDL layout LEF Liberty}}

test kit-2.4 {the table keeps a missing cell and lists it after the table} -body {
    set text [etchar::kit::table {inv_8 inv_99}]
    list [llength [regexp -all -inline -line {^\| inv_99 \|.*$} $text]] \
        [regexp -line {^- sky130_fd_sc_hd__inv_99 has no SPICE, CDL, layout, LEF or Liberty view\.$} $text] \
        [regexp -line {^- sky130_fd_sc_hdll__inv_99 has no CDL, layout, LEF or Liberty view\.$} $text] \
        [regexp -line {^Every cell} $text]
} -result {2 1 1 0}

test kit-2.5 {the table of the release cells has one row per cell and library} -body {
    set text [etchar::kit::table $kit_cells]
    list [llength [regexp -all -inline -line {^\| [a-z0-9_]+ \| hdl?l? \|.*$} $text]] \
        [regexp -line {^\| inv_8 \| hd \| yes \| yes \| yes \| yes \| 16 of 16 \|$} $text] \
        [regexp -line {^\| dfrtp_1 \| hdll \| n\.a\. \| yes \| yes \| yes \| 3 of 3 \|$} $text] \
        [regexp -line {^Every cell is present in every view of both libraries\.$} $text]
} -result {12 1 1 1}

test kit-2.6 {the table of one named library has only its rows, under either name} -body {
    set text [etchar::kit::table $kit_cells hdll]
    list [llength [regexp -all -inline -line {^\| [a-z0-9_]+ \| hdll \|.*$} $text]] \
        [llength [regexp -all -inline -line {^\| [a-z0-9_]+ \| hd \|.*$} $text]] \
        [regexp -line {^Every cell is present in every view of hdll\.$} $text] \
        [expr {[etchar::kit::table $kit_cells sky130_fd_sc_hdll] eq $text}] \
        [expr {[etchar::kit::table $kit_cells {hd hdll}] eq [etchar::kit::table $kit_cells]}]
} -result {6 0 1 1 1}

# LEF AND DOCUMENT

test kit-3.1 {lef_area of hd inv_8 is 4.14 by 2.72} -body {
    etchar::kit::lef_area hd inv_8
} -result 11.2608

test kit-3.2 {lef_area of a missing macro fails} -body {
    etchar::kit::lef_area hdll inv_99
} -returnCodes error -match glob -result "library hdll has no LEF macro sky130_fd_sc_hdll__inv_99 in *"

test kit-3.3 {write_markdown names its generator on the first line} -setup {
    set scratch [kit_scratch]
} -body {
    set path [etchar::kit::write_markdown [file join $scratch doc cells.md] $kit_cells]
    set channel [open $path]
    set first [gets $channel]
    close $channel
    set first
} -cleanup {
    file delete -force $scratch
} -result {<!-- generated by bin/etchar kit --markdown (etchar::kit::write_markdown); do not edit -->}

test kit-3.4 {doc/kit_cells.md matches what the kit gives now} -setup {
    set scratch [kit_scratch]
} -body {
    set path [etchar::kit::write_markdown [file join $scratch cells.md] $kit_cells]
    set texts {}
    foreach name [list $path $kit_doc] {
        set channel [open $name]
        lappend texts [read $channel]
        close $channel
    }
    expr {[lindex $texts 0] eq [lindex $texts 1]}
} -cleanup {
    file delete -force $scratch
} -result 1

if {[info script] eq $::argv0} {
    cleanupTests
}
