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

if {[info script] eq $::argv0} {
    cleanupTests
}
