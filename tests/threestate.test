package require tcltest 2.5
namespace import ::tcltest::*

set three_root [file dirname [file dirname [file normalize [info script]]]]
lappend ::auto_path [file join $three_root lib etchar]
package require etchar::stage

# The committed ebufn_2 samples, which signoff's rebuilt check holds equal to what was
# just built, are set against decks written here for the purpose: one ngspice process
# each, with straight ramps, the external load placed as a number in the deck, and Z
# started at a rail by .ic or held by a source of its own rather than by etchar's
# switch. signoff does not simulate the disable arcs, Z's own capacitance or the
# floating leakage, and it places a Z index as the external load, so these tests stand
# in for it there.

set three_slow 0
set three_scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] etchar-threestate-[pid]]
file mkdir $three_scratch

# SAMPLE READING

proc three_sample {variant {corner tt_025C_1v80}} {
    file join $::three_root doc samples $variant $corner ebufn_2.lib
}

# Facts of a sample in seconds, farads and watts: thresholds, derate, Z's capacitance,
# the leakage of each state and every Z table, and its corner's process, supply and
# temperature.
proc three_read {variant {corner tt_025C_1v80}} {
    set path [three_sample $variant $corner]
    if {![file readable $path]} {
        error "$path is missing"
    }
    set facts [etchar::stage::facts $path]
    set text [etchar::header::read_text $path]
    if {![regexp {pin \("Z"\) \{[^\}]*?capacitance : ([0-9.eE+-]+);} $text -> capacitance]} {
        error "$path: Z has no capacitance"
    }
    set leakage {}
    foreach {- when value} [regexp -all -inline {leakage_power \(\) \{\s*when : "([^"]+)";\s*value : ([0-9.eE+-]+);} $text] {
        dict set leakage $when [expr {$value * [dict get $facts power_scale]}]
    }
    set cell sky130_fd_sc_[string map {_plain ""} $variant]__ebufn_2
    set tables {}
    foreach arc [etchar::header::cell_timing $path $cell] {
        set key [dict get $arc related_pin]/[dict get $arc timing_type]
        dict for {kind table} [dict get $arc tables] {
            dict set tables $key $kind $table
        }
    }
    dict create facts $facts cell $cell tables $tables leakage $leakage \
        capacitance [expr {$capacitance * [dict get $facts capacitance_scale]}] \
        at [etchar::corners::parse $corner]
}

# A table entry in seconds, bilinear between index points.
proc three_entry {sample arc kind transition load} {
    set facts [dict get $sample facts]
    set table [dict get $sample tables $arc $kind]
    set row [three_place [dict get $table index_1] [expr {$transition / [dict get $facts time_scale]}]]
    set column [three_place [dict get $table index_2] [expr {$load / [dict get $facts capacitance_scale]}]]
    lassign $row r weight_r
    lassign $column c weight_c
    set values [dict get $table values]
    set low [expr {(1 - $weight_c) * [lindex $values $r $c] + $weight_c * [lindex $values $r [expr {$c + 1}]]}]
    set high [expr {(1 - $weight_c) * [lindex $values [expr {$r + 1}] $c]
        + $weight_c * [lindex $values [expr {$r + 1}] [expr {$c + 1}]]}]
    expr {((1 - $weight_r) * $low + $weight_r * $high) * [dict get $facts time_scale]}
}

# Interval and weight of a value inside an index.
proc three_place {index value} {
    for {set at 0} {$at < [llength $index] - 2 && $value > [lindex $index [expr {$at + 1}]]} {incr at} {}
    set low [lindex $index $at]
    set high [lindex $index [expr {$at + 1}]]
    list $at [expr {($value - $low) / double($high - $low)}]
}

proc three_index {sample which position} {
    set facts [dict get $sample facts]
    set table [dict get $sample tables A/combinational cell_rise]
    set scale [dict get $facts [expr {$which eq "index_1" ? "time_scale" : "capacitance_scale"}]]
    expr {[lindex [dict get $table $which] $position] * $scale}
}

proc three_middle {sample which position} {
    expr {([three_index $sample $which $position] + [three_index $sample $which [expr {$position + 1}]]) / 2.0}
}

# The arc bound of 5% or 2 ps, whichever is larger.
proc three_within {table simulated} {
    expr {abs($table - $simulated) <= max(0.05 * abs($simulated), 2e-12)}
}

# STANDALONE DECKS

# Full ramp time for a table transition: the lower to upper slew threshold time is the
# transition times derate.
proc three_ramp {facts transition} {
    expr {$transition * [dict get $facts slew_derate_from_library] * 100.0
        / ([dict get $facts slew_upper_threshold_pct_rise] - [dict get $facts slew_lower_threshold_pct_rise])}
}

proc three_level {facts name {vdd 1.8}} {
    expr {[dict get $facts $name] / 100.0 * $vdd}
}

# Runs one batch deck: the circuit, then the control lines, at a corner's process,
# supply and temperature. Returns the "@ name value" lines as a dict.
proc three_run {variant name initial control {at {process tt vdd 1.8 temp 25}}} {
    set vdd [dict get $at vdd]
    set library [expr {[string match hdll* $variant] ? "hdll" : "hd"}]
    set netlist [etchar::stage::plain_netlist $library ebufn_2]
    set path [file join $::three_scratch $variant.cell.spice]
    etchar::netlist::write $netlist $path
    set ports [lmap port [dict get $netlist ports] {string tolower $port}]
    set deck [file join $::three_scratch $variant.$name.sp]
    set channel [open $deck w]
    puts $channel "* ebufn_2 $variant $name"
    puts $channel ".lib \"[etchar::stage::models]\" [dict get $at process]"
    puts $channel ".include \"$path\""
    puts $channel ".temp [dict get $at temp]"
    puts $channel "vvpwr vpwr 0 $vdd\nvvgnd vgnd 0 0\nvvpb vpb 0 $vdd\nvvnb vnb 0 0"
    puts $channel "va a 0 pwl(0 0 1 0)\nvte_b te_b 0 pwl(0 0 1 0)"
    puts $channel "xcell $ports [dict get $netlist name]"
    puts $channel "cload z 0 1f\nrside z side 1e15\nvside side 0 pwl(0 0 1 0)"
    puts $channel $initial
    puts $channel ".control\nset num_threads=1\n$control\n.endc\n.end"
    close $channel
    set init [file join $::three_scratch .spiceinit]
    file copy -force [file join $::three_root decks spiceinit] $init
    set output [exec sh -c "cd [list $::three_scratch] && ngspice -b [list $deck] 2>&1"]
    set result {}
    foreach {- key value} [regexp -all -line -inline {^@ (\S+) (\S+)$} $output] {
        if {![string is double -strict $value]} {
            error "$name: $key is '$value'"
        }
        dict set result $key $value
    }
    return $result
}

# Control lines of one A to Z point: A rises at 0.2 ns and falls 4 ns later, TE_B low.
proc three_data_point {facts tag transition external} {
    set ramp [three_ramp $facts $transition]
    set rise [format "0 0 0.2n 0 %.6e 1.8 4.2n 1.8 %.6e 0" [expr {0.2e-9 + $ramp}] [expr {4.2e-9 + $ramp}]]
    set in_rise [three_level $facts input_threshold_pct_rise]
    set in_fall [three_level $facts input_threshold_pct_fall]
    set out_rise [three_level $facts output_threshold_pct_rise]
    set out_fall [three_level $facts output_threshold_pct_fall]
    set low [three_level $facts slew_lower_threshold_pct_rise]
    set high [three_level $facts slew_upper_threshold_pct_rise]
    join [list \
        "alter @va\[pwl\] = \[ $rise \]" "alter @vte_b\[pwl\] = \[ 0 0 1 0 \]" \
        "alter cload [format %.6e $external]" "tran 0.1p 9n 0 1p" \
        "meas tran dr trig v(a) val=$in_rise rise=1 targ v(z) val=$out_rise rise=1" \
        "meas tran sr trig v(z) val=$low rise=1 targ v(z) val=$high rise=1" \
        "meas tran df trig v(a) val=$in_fall fall=1 targ v(z) val=$out_fall fall=1" \
        "meas tran sf trig v(z) val=$high fall=1 targ v(z) val=$low fall=1" \
        "echo \"@ ${tag}_rise \$&dr\"" "echo \"@ ${tag}_rise_slew \$&sr\"" \
        "echo \"@ ${tag}_fall \$&df\"" "echo \"@ ${tag}_fall_slew \$&sf\"" "destroy all"] \n
}

# Control lines of one enable point: TE_B falls at 0.2 ns from high, with Z started
# at the other rail by the deck's .ic line.
proc three_enable_point {facts tag a transition external} {
    set ramp [three_ramp $facts $transition]
    set edge [expr {$a ? "rise" : "fall"}]
    set low [three_level $facts slew_lower_threshold_pct_$edge]
    set high [three_level $facts slew_upper_threshold_pct_$edge]
    set from [expr {$a ? $low : $high}]
    set to [expr {$a ? $high : $low}]
    join [list \
        "alter @va\[pwl\] = \[ 0 [expr {1.8 * $a}] 1 [expr {1.8 * $a}] \]" \
        [format "alter @vte_b\[pwl\] = \[ 0 1.8 0.2n 1.8 %.6e 0 \]" [expr {0.2e-9 + $ramp}]] \
        "alter cload [format %.6e $external]" "tran 0.1p 5n 0 1p" \
        "meas tran d trig v(te_b) val=[three_level $facts input_threshold_pct_fall] fall=1\
            targ v(z) val=[three_level $facts output_threshold_pct_$edge] $edge=1" \
        "meas tran s trig v(z) val=$from $edge=1 targ v(z) val=$to $edge=1" \
        "echo \"@ $tag \$&d\"" "echo \"@ ${tag}_slew \$&s\"" "destroy all"] \n
}

# Inner node between the output transistor on Z and the rest of its stack, for Z driven
# low and driven high
set three_inner {
    hd_plain {xcell.a_392_47# xcell.a_320_309#}
    hdll_plain {xcell.snda xcell.sndteb}
}

# Control lines of one disable point: A at level a, Z held by the side source a tenth of
# the supply off the level A drives it to, TE_B rising at 3 ns. The delay runs from
# TE_B's threshold to the current into the source falling to a tenth of its value
# before the edge. The same lines time a second observable: the output transistor's
# inner node crossing the level at which a DC sweep of TE_B finds a tenth of that
# current. With Z held and the output transistor's gate steady, its current follows
# that node.
proc three_disable_point {variant facts tag a transition external {vdd 1.8}} {
    set ramp [three_ramp $facts $transition]
    set held [expr {$a ? 0.9 * $vdd : 0.1 * $vdd}]
    set inner [lindex [dict get $::three_inner $variant] $a]
    set edge [expr {$a ? "fall" : "rise"}]
    set end [expr {3e-9 + $ramp + 1e-9}]
    set threshold [three_level $facts input_threshold_pct_rise $vdd]
    join [list \
        "alter @va\[pwl\] = \[ 0 [expr {$vdd * $a}] 1 [expr {$vdd * $a}] \]" \
        "alter @vte_b\[pwl\] = \[ 0 0 1 0 \]" \
        "alter @vside\[pwl\] = \[ 0 $held 1 $held \]" "alter rside 1" \
        "alter cload [format %.6e $external]" \
        "dc vte_b 0 $vdd 0.5m" "let dc_tenth = 0.1 * i(vside)\[0\]" \
        "meas dc inner_level find v($inner) when i(vside)=\$&dc_tenth cross=1" \
        "set inner_level = \"\$&inner_level\"" "destroy all" \
        [format "alter @vte_b\[pwl\] = \[ 0 0 3n 0 %.6e %g \]" [expr {3e-9 + $ramp}] $vdd] \
        [format "tran 0.1p %.6e 0 1p" $end] \
        "meas tran driven find i(vside) at=2.9n" "let tenth = 0.1 * driven" \
        "meas tran d trig v(te_b) val=$threshold rise=1 td=3n targ i(vside) val=\$&tenth $edge=1 td=3n" \
        "meas tran n trig v(te_b) val=$threshold rise=1 td=3n targ v($inner) val=\$inner_level cross=1 td=3n" \
        "echo \"@ ${tag} \$&d\"" "echo \"@ ${tag}_inner \$&n\"" "destroy all"] \n
}

# Disable entries compared, each into the largest load: table kind, deck key and input
# edge. A 0 to Z at the fastest edge and a 1 to Z between the last two edges, and both
# at the slowest edge.
proc three_disable_places {sample} {
    set last [three_index $sample index_1 end]
    list cell_rise release_low [three_index $sample index_1 0] \
        cell_fall release_high [expr {([three_index $sample index_1 end-1] + $last) / 2.0}] \
        cell_rise slow_low $last cell_fall slow_high $last
}

# CACHED RUNS
# Each variant's decks run once, on first use.

proc three_results {variant} {
    if {[info exists ::three_done($variant)]} {
        return $::three_done($variant)
    }
    set sample [three_read $variant]
    set facts [dict get $sample facts]
    set own [dict get $sample capacitance]
    set grid_transition [three_index $sample index_1 1]
    set grid_load [three_index $sample index_2 1]
    set middle_transition [three_middle $sample index_1 2]
    set middle_load [three_middle $sample index_2 1]
    set last_load [three_index $sample index_2 end]

    set control [join [list \
        [three_data_point $facts grid $grid_transition [expr {$grid_load - $own}]] \
        [three_data_point $facts index $grid_transition $grid_load] \
        [three_data_point $facts between $middle_transition [expr {$middle_load - $own}]] \
        [three_enable_point $facts enable_rise 1 $grid_transition [expr {$grid_load - $own}]]] \n]
    set results [three_run $variant low ".ic v(z)=0" $control]

    set control [three_enable_point $facts enable_fall 0 $middle_transition [expr {$middle_load - $own}]]
    set results [dict merge $results [three_run $variant high ".ic v(z)=1.8" $control]]

    # disable at its four places, with A high for 1 to Z; Z's capacitance with TE_B
    # high, driven from the side source; leakage with TE_B high and Z held at each rail
    set points {}
    foreach {kind key transition} [three_disable_places $sample] {
        lappend points [three_disable_point $variant $facts $key [expr {$kind eq "cell_fall"}] \
            $transition [expr {$last_load - $own}]]
    }
    set control [join $points \n]
    foreach a {0 1} {
        append control \n [join [list \
            "alter @va\[pwl\] = \[ 0 [expr {1.8 * $a}] 1 [expr {1.8 * $a}] \]" \
            "alter @vte_b\[pwl\] = \[ 0 1.8 1 1.8 \]" "alter cload 0" "alter rside 1" \
            "alter @vside\[pwl\] = \[ 0 0 1n 0 1.1n 1.8 4n 1.8 4.1n 0 \]" "tran 0.1p 7n 0 1p" \
            "meas tran up integ i(vside) from=0.5n to=3.5n" \
            "meas tran down integ i(vside) from=3.5n to=6.5n" \
            "echo \"@ charge_up_$a \$&up\"" "echo \"@ charge_down_$a \$&down\"" "destroy all"] \n]
    }
    append control \n "option gmin=1e-15 abstol=1e-16"
    foreach a {0 1} {
        append control \n "alter @va\[pwl\] = \[ 0 [expr {1.8 * $a}] 1 [expr {1.8 * $a}] \]"
        foreach level {0 1.8} tag {low high} {
            append control \n [join [list "alter @vside\[pwl\] = \[ 0 $level 1 $level \]" "op" \
                "let power = -1.8 * (i(vvpwr) + i(vvpb))" "echo \"@ leakage_${tag}_$a \$&power\"" \
                "destroy all"] \n]
        }
    }
    set results [dict merge $results [three_run $variant side "" $control]]
    set ::three_done($variant) [list $sample $results]
}

proc three_value {variant key} {
    lassign [three_results $variant] sample results
    if {![dict exists $results $key]} {
        error "$variant: the standalone decks gave no $key"
    }
    dict get $results $key
}

# Z'S LOAD INDEX IS A TOTAL CAPACITANCE

foreach variant {hd_plain hdll_plain} number {1 2} {
    test threestate-$number.1 "$variant: A to Z at a grid point, external load the index less Z's capacitance" -body {
        lassign [three_results $variant] sample
        set transition [three_index $sample index_1 1]
        set load [three_index $sample index_2 1]
        set misses {}
        foreach {kind key} {cell_rise grid_rise rise_transition grid_rise_slew
                cell_fall grid_fall fall_transition grid_fall_slew} {
            set simulated [three_value $variant $key]
            if {[string match *transition $kind]} {
                set simulated [expr {$simulated / [dict get $sample facts slew_derate_from_library]}]
            }
            set table [three_entry $sample A/combinational $kind $transition $load]
            if {![three_within $table $simulated]} {
                lappend misses "$kind: table $table, deck $simulated"
            }
        }
        set misses
    } -result {}

    test threestate-$number.2 "$variant: the same point with the index as the external load misses" -body {
        lassign [three_results $variant] sample
        set transition [three_index $sample index_1 1]
        set load [three_index $sample index_2 1]
        set table [three_entry $sample A/combinational cell_rise $transition $load]
        set simulated [three_value $variant index_rise]
        list [three_within $table $simulated] [expr {$simulated > $table}]
    } -result {0 1}

    test threestate-$number.3 "$variant: A to Z between grid points" -body {
        lassign [three_results $variant] sample
        set transition [three_middle $sample index_1 2]
        set load [three_middle $sample index_2 1]
        set misses {}
        foreach {kind key} {cell_rise between_rise cell_fall between_fall} {
            set table [three_entry $sample A/combinational $kind $transition $load]
            set simulated [three_value $variant $key]
            if {![three_within $table $simulated]} {
                lappend misses "$kind: table $table, deck $simulated"
            }
        }
        set misses
    } -result {}

    test threestate-$number.4 "$variant: enable to 1 at a grid point and to 0 between points, from the other rail" -body {
        lassign [three_results $variant] sample
        set derate [dict get $sample facts slew_derate_from_library]
        set misses {}
        foreach {kind key transition load} [list \
                cell_rise enable_rise [three_index $sample index_1 1] [three_index $sample index_2 1] \
                rise_transition enable_rise_slew [three_index $sample index_1 1] [three_index $sample index_2 1] \
                cell_fall enable_fall [three_middle $sample index_1 2] [three_middle $sample index_2 1] \
                fall_transition enable_fall_slew [three_middle $sample index_1 2] [three_middle $sample index_2 1]] {
            set simulated [three_value $variant $key]
            if {[string match *transition $kind]} {
                set simulated [expr {$simulated / $derate}]
            }
            set table [three_entry $sample TE_B/three_state_enable $kind $transition $load]
            if {![three_within $table $simulated]} {
                lappend misses "$kind: table $table, deck $simulated"
            }
        }
        set misses
    } -result {}

    test threestate-$number.5 "$variant: disable against a deck that holds Z with a source of its own" -body {
        lassign [three_results $variant] sample
        set last_load [three_index $sample index_2 end]
        set misses {}
        foreach {kind key transition} [three_disable_places $sample] {
            set table [three_entry $sample TE_B/three_state_disable $kind $transition $last_load]
            set simulated [three_value $variant $key]
            if {![three_within $table $simulated]} {
                lappend misses "$kind $key: table $table, deck $simulated"
            }
        }
        set misses
    } -result {}

    # A second simulation of another kind, at the same four places: the output
    # transistor's inner node crossing its DC tenth-current level. In standalone decks
    # of both libraries at input edges of 0.01, 0.053, 0.28 and 1.5 ns the two
    # observables agreed within 1.3 ps.
    test threestate-$number.6 "$variant: disable against the output transistor's inner node and a DC sweep" -body {
        lassign [three_results $variant] sample
        set last_load [three_index $sample index_2 end]
        set misses {}
        foreach {kind key transition} [three_disable_places $sample] {
            set table [three_entry $sample TE_B/three_state_disable $kind $transition $last_load]
            set simulated [three_value $variant ${key}_inner]
            if {![three_within $table $simulated]} {
                lappend misses "$kind $key: table $table, inner node $simulated"
            }
        }
        set misses
    } -result {}

    test threestate-$number.7 "$variant: the disable tables are flat in load, and the transition is zero" -body {
        lassign [three_results $variant] sample
        set facts [dict get $sample facts]
        set spans {}
        foreach kind {cell_rise cell_fall} {
            set widest 0.0
            foreach row [dict get $sample tables TE_B/three_state_disable $kind values] {
                set widest [expr {max($widest, [tcl::mathfunc::max {*}$row] - [tcl::mathfunc::min {*}$row])}]
            }
            lappend spans [expr {$widest * [dict get $facts time_scale] < 1e-12 ? "flat" : "spans $widest"}]
        }
        foreach kind {rise_transition fall_transition} {
            lappend spans [dict get $sample tables TE_B/three_state_disable $kind values]
        }
        set spans
    } -result {flat flat 0.0 0.0}

    test threestate-$number.8 "$variant: Z's capacitance with the driver off against a second deck" -body {
        lassign [three_results $variant] sample
        set rise [expr {max(-[three_value $variant charge_up_0], -[three_value $variant charge_up_1]) / 1.8}]
        set fall [expr {max([three_value $variant charge_down_0], [three_value $variant charge_down_1]) / 1.8}]
        set simulated [expr {($rise + $fall) / 2.0}]
        set ratio [expr {[dict get $sample capacitance] / $simulated}]
        expr {$ratio > 0.98 && $ratio < 1.02 ? "within" : "ratio $ratio"}
    } -result within

    test threestate-$number.9 "$variant: leakage with Z floating is the larger of Z held at each rail" -body {
        lassign [three_results $variant] sample
        set result {}
        foreach a {0 1} when {!A&TE_B A&TE_B} {
            set simulated [expr {max([three_value $variant leakage_low_$a],
                [three_value $variant leakage_high_$a])}]
            set ratio [expr {[dict get $sample leakage $when] / $simulated}]
            lappend result [expr {$ratio > 0.98 && $ratio < 1.02 ? "within" : "ratio $ratio"}]
        }
        set result
    } -result {within within}
}

# THE PULLS AT THE SLOWEST CORNERS
# etchar's own truth points at each library's slowest kit corner, where the weak pull
# drags hardest on a driven Z. A level counts only within 10% of a rail. At a56833e the
# driven high Z pulled low read 1.2625 V of 1.28 V (hd) and 1.4292 V of 1.44 V (hdll).

proc three_pulled {variant corner} {
    set definition [etchar::cells::get [etchar::cells::load \
        [file join $::three_root cells cells.tcl]] ebufn_2]
    set build [file join $::three_scratch $variant.$corner]
    set context [etchar::stage::context $variant $corner ebufn_2 $definition $build]
    set points [lsearch -all -inline -glob [etchar::stage::phase_one $context] {t.*}]
    set saved [expr {[info exists ::env(ETCHAR_CACHE)] ? $::env(ETCHAR_CACHE) : ""}]
    set ::env(ETCHAR_CACHE) [file join $build cache]
    set circuit [etchar::stage::circuit $context $points]
    set outcome [etchar::pool::run [list $circuit] [file join $build run]]
    etchar::pool::finish
    if {$saved eq ""} {
        unset ::env(ETCHAR_CACHE)
    } else {
        set ::env(ETCHAR_CACHE) $saved
    }
    lassign [dict get $outcome [dict get $circuit name]] status results
    if {$status ne "ok"} {
        error "$variant $corner truth points: $results"
    }
    list [dict get $context corner vdd] $results
}

foreach {variant corner} {hd_plain ss_n40C_1v28 hdll_plain ss_n40C_1v44} {
    test threestate-4.[incr three_slow] "$variant $corner: a driven Z stays at its rail under the\
            weak pull to the other, and a floating Z follows each pull" -body {
        lassign [three_pulled $variant $corner] vdd results
        set worst 0.0
        set misses {}
        # inputs A and TE_B, A the more significant bit
        foreach index {0 1 2 3} a {0 0 1 1} te_b {0 1 0 1} {
            set low [dict get $results t.$index level_Z_low]
            set high [dict get $results t.$index level_Z_high]
            if {$te_b} {
                set offs [list $low [expr {$vdd - $high}]]
            } else {
                set rail [expr {$a ? $vdd : 0.0}]
                set offs [list [expr {abs($low - $rail)}] [expr {abs($high - $rail)}]]
            }
            foreach off $offs {
                set worst [expr {max($worst, $off / $vdd)}]
                if {$off > 0.1 * $vdd} {
                    lappend misses "A $a TE_B $te_b: $off V off its rail"
                }
            }
        }
        list $misses [expr {$worst < 0.1}]
    } -result {{} 1}
}

# THE DISABLE AT THE SLOWEST CORNERS
# The committed samples of each library's slowest kit corner against the deck that holds
# Z with a source of its own, at the same four places into the largest load as at tt.
# The inner node stands in for the current only while the output transistor's gate is
# steady, which it is not there: at hd ss_n40C_1v28 a 10 ps edge's 1 to Z disable read
# 93.6 ps on the current and 82.8 ps on the inner node.

proc three_slow_disable {variant corner} {
    if {[info exists ::three_slow_done($variant)]} {
        return $::three_slow_done($variant)
    }
    set sample [three_read $variant $corner]
    set at [dict get $sample at]
    set last_load [three_index $sample index_2 end]
    set points {}
    foreach {kind key transition} [three_disable_places $sample] {
        lappend points [three_disable_point $variant [dict get $sample facts] $key \
            [expr {$kind eq "cell_fall"}] $transition \
            [expr {$last_load - [dict get $sample capacitance]}] [dict get $at vdd]]
    }
    set results [three_run $variant slow_disable "" [join $points \n] $at]
    set ::three_slow_done($variant) [list $sample $results]
}

foreach {variant corner} {hd_plain ss_n40C_1v28 hdll_plain ss_n40C_1v44} {
    test threestate-4.[incr three_slow] "$variant $corner: disable against a deck that holds Z\
            with a source of its own" -body {
        lassign [three_slow_disable $variant $corner] sample results
        set last_load [three_index $sample index_2 end]
        set misses {}
        foreach {kind key transition} [three_disable_places $sample] {
            if {![dict exists $results $key]} {
                error "the standalone deck gave no $key"
            }
            set table [three_entry $sample TE_B/three_state_disable $kind $transition $last_load]
            set simulated [dict get $results $key]
            if {![three_within $table $simulated]} {
                lappend misses "$kind $key: table $table, deck $simulated"
            }
        }
        set misses
    } -result {}
}

# A PATH IN OPENSTA
# The hd samples of ebufn_2 and inv_8 in one library, TE_B driving ebufn_2 and Z
# driving inv_8, timed by OpenSTA and simulated in ngspice from the plain netlists.

proc three_sta {} {
    if {[info exists ::three_timed]} {
        return $::three_timed
    }
    set library [file join $::three_scratch path.lib]
    etchar::liberty::merge $library [list [three_sample hd_plain] \
        [file join $::three_root doc samples hd_plain tt_025C_1v80 inv_8.lib]]
    set channel [open [file join $::three_scratch path.v] w]
    puts $channel "module path (A, TE_B, Y);\n  input A, TE_B;\n  output Y;\n  wire z;"
    puts $channel "  sky130_fd_sc_hd__ebufn_2 driver (.A(A), .TE_B(TE_B), .Z(z));"
    puts $channel "  sky130_fd_sc_hd__inv_8 receiver (.A(z), .Y(Y));\nendmodule"
    close $channel
    set script [file join $::three_scratch path.tcl]
    set channel [open $script w]
    puts $channel [string map [list @LIBRARY@ [list $library] \
            @VERILOG@ [list [file join $::three_scratch path.v]]] {
        read_liberty @LIBRARY@
        read_verilog @VERILOG@
        link_design path
        create_clock -name virtual -period 10
        set_input_delay 0 -clock virtual [get_ports {A TE_B}]
        set_output_delay 0 -clock virtual [get_ports Y]
        set_input_transition 0.1 [get_ports {A TE_B}]
        set worst [lindex [find_timing_paths -from [get_ports TE_B]] 0]
        puts "worst [get_property [lindex [get_property $worst points] end] arrival]"
        foreach {name edge} {to_one rise to_zero fall} {
            set path [lindex [find_timing_paths -fall_from [get_ports TE_B] -${edge}_through [get_pins driver/Z]] 0]
            puts "$name [get_property [lindex [get_property $path points] end] arrival]"
        }
        report_dcalc -from [get_pins driver/TE_B] -to [get_pins driver/Z] -digits 5
    }]
    close $channel
    set output [exec sta -no_init -exit $script 2>@1]
    if {[regexp -line {^(Warning|Error).*$} $output warning]} {
        error "OpenSTA: $warning"
    }
    set result {}
    foreach name {worst to_one to_zero} {
        if {![regexp -line "^$name (\\S+)\$" $output -> value] || ![string is double -strict $value]} {
            error "OpenSTA printed no $name arrival"
        }
        dict set result $name [expr {$value * 1e-9}]
    }
    # the slew each arc hands Z, under the arc type report_dcalc prints above it
    set type ""
    set disable {}
    set slews 0
    foreach line [split $output \n] {
        regexp {^Arc type: (.*)$} $line -> type
        if {[regexp {^Slew = (\S+)$} $line -> slew]} {
            incr slews
            if {$type eq "tristate disable"} {
                lappend disable $slew
            }
        }
    }
    if {$slews != 4} {
        error "OpenSTA's report_dcalc gave $slews slews for the four edges of TE_B to Z"
    }
    dict set result disable_slews $disable
    set ::three_timed $result
}

# TE_B falls with the 0.1 ns transition OpenSTA is given, Z starting at the other rail,
# and the delay runs from TE_B's threshold to Y's.
proc three_path_spice {a} {
    set lines {}
    foreach cell {ebufn_2 inv_8} {
        set netlist [etchar::stage::plain_netlist hd $cell]
        set path [file join $::three_scratch path.$cell.spice]
        etchar::netlist::write $netlist $path
        lappend lines ".include \"$path\""
        dict set names $cell [dict get $netlist name]
    }
    set facts [dict get [three_read hd_plain] facts]
    set ramp [three_ramp $facts 0.1e-9]
    set edge [expr {$a ? "fall" : "rise"}]
    set deck [file join $::three_scratch path.$a.sp]
    set channel [open $deck w]
    puts $channel "* ebufn_2 into inv_8, A at $a"
    puts $channel ".lib \"[etchar::stage::models]\" tt"
    puts $channel [join $lines \n]
    puts $channel ".temp 25\nvvpwr vpwr 0 1.8\nvvgnd vgnd 0 0\nvvpb vpb 0 1.8\nvvnb vnb 0 0"
    puts $channel "va a 0 [expr {1.8 * $a}]"
    puts $channel [format "vte_b te_b 0 pwl(0 1.8 1n 1.8 %.6e 0)" [expr {1e-9 + $ramp}]]
    puts $channel "xdriver a te_b vgnd vnb vpb vpwr z [dict get $names ebufn_2]"
    puts $channel "xreceiver z vgnd vnb vpb vpwr y [dict get $names inv_8]"
    puts $channel ".ic v(z)=[expr {$a ? 0 : 1.8}]"
    puts $channel ".control\nset num_threads=1\ntran 0.1p 3n 0 1p"
    puts $channel "meas tran d trig v(te_b) val=[three_level $facts input_threshold_pct_fall] fall=1\
        targ v(y) val=[three_level $facts output_threshold_pct_$edge] $edge=1"
    puts $channel "echo \"@ path \$&d\"\n.endc\n.end"
    close $channel
    set output [exec sh -c "cd [list $::three_scratch] && ngspice -b [list $deck] 2>&1"]
    if {![regexp -line {^@ path (\S+)$} $output -> value] || ![string is double -strict $value]} {
        error "the path deck with A at $a gave no delay"
    }
    return $value
}

test threestate-3.1 {OpenSTA's enable paths from TE_B through Z and inv_8 agree with ngspice within 10%} -body {
    set timed [three_sta]
    set result {}
    foreach {name a} {to_one 1 to_zero 0} {
        set simulated [three_path_spice $a]
        set ratio [expr {[dict get $timed $name] / $simulated}]
        lappend result [expr {abs($ratio - 1.0) <= 0.1 ? "within" : "$name ratio $ratio"}]
    }
    set result
} -result {within within}

test threestate-3.2 {the worst path from TE_B is an enable path, and the disable arcs hand Z no slew} -body {
    set timed [three_sta]
    list [expr {[dict get $timed worst] == max([dict get $timed to_one], [dict get $timed to_zero])}] \
        [dict get $timed disable_slews]
} -result {1 {0.00000 0.00000}}

# CLEAN-UP

file delete -force $three_scratch
if {[info script] eq $::argv0} {
    cleanupTests
}
