package require tcltest 2.5
namespace import ::tcltest::*

set three_root [file dirname [file dirname [file normalize [info script]]]]
lappend ::auto_path [file join $three_root lib etchar]
package require etchar::stage

# The committed ebufn_2 samples, which signoff's rebuilt check holds equal to what was
# just built, are set against decks written here for the purpose: one ngspice process
# each, with straight ramps, the external load placed as a number in the deck, and Z
# started at a rail by .ic rather than by etchar's switch. signoff does not simulate
# the disable arcs, Z's own capacitance or the floating leakage, and it places a Z
# index as the external load, so these tests stand in for it there.

set three_scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] etchar-threestate-[pid]]
file mkdir $three_scratch

# SAMPLE READING

proc three_sample {variant} {
    file join $::three_root doc samples $variant tt_025C_1v80 ebufn_2.lib
}

# Facts of a sample in seconds, farads and watts: thresholds, derate, Z's capacitance,
# the leakage of each state and every Z table.
proc three_read {variant} {
    set path [three_sample $variant]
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
        capacitance [expr {$capacitance * [dict get $facts capacitance_scale]}]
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

proc three_level {facts name} {
    expr {[dict get $facts $name] / 100.0 * 1.8}
}

# Runs one batch deck: the circuit, then the control lines. Returns the "@ name value"
# lines as a dict.
proc three_run {variant name initial control} {
    set library [expr {[string match hdll* $variant] ? "hdll" : "hd"}]
    set netlist [etchar::stage::plain_netlist $library ebufn_2]
    set path [file join $::three_scratch $variant.cell.spice]
    etchar::netlist::write $netlist $path
    set ports [lmap port [dict get $netlist ports] {string tolower $port}]
    set deck [file join $::three_scratch $variant.$name.sp]
    set channel [open $deck w]
    puts $channel "* ebufn_2 $variant $name"
    puts $channel ".lib \"[etchar::stage::models]\" tt"
    puts $channel ".include \"$path\""
    puts $channel ".temp 25"
    puts $channel "vvpwr vpwr 0 1.8\nvvgnd vgnd 0 0\nvvpb vpb 0 1.8\nvvnb vnb 0 0"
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

# Control lines of one disable point with A low: Z driven low under a pull of the given
# resistance to the supply, TE_B rising at 3 ns, and the time
# from its threshold to Z's 10% move from the level it had when TE_B began to rise.
proc three_disable_point {facts tag transition resistance external} {
    set ramp [three_ramp $facts $transition]
    join [list \
        "alter @va\[pwl\] = \[ 0 0 1 0 \]" \
        [format "alter @vte_b\[pwl\] = \[ 0 0 3n 0 %.6e 1.8 \]" [expr {3e-9 + $ramp}]] \
        "alter @vside\[pwl\] = \[ 0 1.8 1 1.8 \]" "alter rside [format %.6e $resistance]" \
        "alter cload [format %.6e $external]" "tran 0.1p 12n 0 2p" \
        "meas tran level find v(z) at=3n" "let target = level + 0.18" \
        "meas tran d trig v(te_b) val=[three_level $facts input_threshold_pct_rise] rise=1\
            targ v(z) val=\$&target rise=1" \
        "echo \"@ ${tag}_level \$&level\"" "echo \"@ $tag \$&d\"" "destroy all"] \n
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
    set first_transition [three_index $sample index_1 0]

    set control [join [list \
        [three_data_point $facts grid $grid_transition [expr {$grid_load - $own}]] \
        [three_data_point $facts index $grid_transition $grid_load] \
        [three_data_point $facts between $middle_transition [expr {$middle_load - $own}]] \
        [three_enable_point $facts enable_rise 1 $grid_transition [expr {$grid_load - $own}]]] \n]
    set results [three_run $variant low ".ic v(z)=0" $control]

    set control [three_enable_point $facts enable_fall 0 $middle_transition [expr {$middle_load - $own}]]
    set results [dict merge $results [three_run $variant high ".ic v(z)=1.8" $control]]

    # disable at the largest load with the pull and twice it; Z's capacitance with TE_B
    # high, driven from the side source; leakage with TE_B high and Z held at each rail
    set control [join [list \
        [three_disable_point $facts pull $first_transition 1e5 [expr {$last_load - $own}]] \
        [three_disable_point $facts double $first_transition 2e5 [expr {$last_load - $own}]]] \n]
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

    # Through the pull alone a 10% move from a level V0 away from the other rail takes
    # R C ln(V0 / (V0 - 0.1 vdd)), 0.105 R C from the rail itself.
    test threestate-$number.5 "$variant: disable 0 to Z at the largest load against a second deck and R C" -body {
        lassign [three_results $variant] sample
        set transition [three_index $sample index_1 0]
        set load [three_index $sample index_2 end]
        set table [three_entry $sample TE_B/three_state_disable cell_rise $transition $load]
        set simulated [three_value $variant pull]
        set level [expr {1.8 - [three_value $variant pull_level]}]
        set rc [expr {1e5 * $load * log($level / ($level - 0.18))}]
        list [three_within $table $simulated] [expr {$table > $rc}] [expr {$table < 1.1 * $rc + 100e-12}]
    } -result {1 1 1}

    test threestate-$number.6 "$variant: doubling the pull adds its R C share" -body {
        set load [three_index [lindex [three_results $variant] 0] index_2 end]
        set added [expr {[three_value $variant double] - [three_value $variant pull]}]
        set level [expr {1.8 - [three_value $variant double_level]}]
        set expected [expr {1e5 * $load * log($level / ($level - 0.18))}]
        set ratio [expr {$added / $expected}]
        expr {$ratio > 0.95 && $ratio < 1.1 ? "within" : "ratio $ratio"}
    } -result within

    test threestate-$number.7 "$variant: the table's disable slope over load is R ln(1/0.9)" -body {
        lassign [three_results $variant] sample
        set facts [dict get $sample facts]
        set table [dict get $sample tables TE_B/three_state_disable cell_rise]
        set first [lindex [dict get $table values] 0 0]
        set last [lindex [dict get $table values] 0 end]
        set span [expr {([lindex [dict get $table index_2] end] - [lindex [dict get $table index_2] 0])
            * [dict get $facts capacitance_scale]}]
        set slope [expr {($last - $first) * [dict get $facts time_scale] / $span}]
        set ratio [expr {$slope / (1e5 * log(1 / 0.9))}]
        expr {$ratio > 0.97 && $ratio < 1.06 ? "within" : "ratio $ratio"}
    } -result within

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

# CLEAN-UP

file delete -force $three_scratch
if {[info script] eq $::argv0} {
    cleanupTests
}
