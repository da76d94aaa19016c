package require etchar::function 0.1
package provide etchar::decks 0.1

namespace eval ::etchar::decks {
    variable folder [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] decks]
    # Transient maximum step: step_scale (1 + T / 10 ps)^0.25 (1 + S / 1 ps)^0.15 for an
    # input edge T and an expected output slew S, from 1 ps to 5 ps. ngspice's
    # measurements interpolate linearly between time points, and just after a fast input
    # edge a small voltage error becomes a long delay error on a slow output, so a fast
    # input needs a short step at every load while a slow input with a small load does
    # not. The constants come from a step study against a 0.1 ps step (doc/method.rst).
    variable step_scale 0.446e-12
    variable step_least 1e-12
    variable step_most 5e-12
    # Every maximum step is detuned from the 10 fs grid on which the decks place their
    # edges. With a step of exactly 1 ps, ngspice now and then came within about 1e-23 s
    # of a corner of a source, cut its step below its least step and stopped with
    # "Timestep too small": 3 of some 10,000 transients of hd dfrtp_1, and inv_8 at
    # ss_n40C_1v28 (a 1.77 ns edge into 500 fF). Detuned by this factor, they ran.
    variable detune 1.000713
    variable lead 50e-12       ;# quiet time before the first edge
    variable settle_share 0.02 ;# a settled output lies within 2% of the supply of a rail
    variable long_windows 4    ;# windows an edge runs again over where it did not settle
    variable tail 20e-12       ;# simulated past the last measurement, which must lie inside
    variable gmin_default 1e-12
    # Leakage is taken with gmin lowered, because the default 1 pS across every junction
    # carries more current than an off sky130 inverter leaks, and with abstol lowered,
    # because the default 1 pA lets a leakage of a few pA settle anywhere within about
    # 1 pA of its value (ebufn_2 hdll read 2.61 pW at one vector after another operating
    # point and 3.47 pW alone).
    variable gmin_leakage 1e-15
    variable abstol_default 1e-12
    variable abstol_leakage 1e-16
    # Three-state outputs carry a pull branch: a switch, a resistor and a rail source. The
    # weak pull reads a floating output in DC and moves a driven one by about 0.5% of the
    # supply. The hold puts the rail source straight onto the output.
    variable weak_resistance 1e6
    variable hold_resistance 1.0
    variable release 20e-12    ;# the hold lets go this long before the enabling edge
    variable hold_share 0.1    ;# a disabled driver is held this share of the supply off its level
    variable hold_ramp 50e-12  ;# the held level moves off the rail over this time
    variable templates
    array set templates {}
}

# TEMPLATES

proc ::etchar::decks::template {name} {
    variable folder
    variable templates
    if {![info exists templates($name)]} {
        set path [file join $folder $name.sp]
        if {![file readable $path]} {
            error "deck template $path is missing"
        }
        set channel [open $path]
        set templates($name) [read $channel]
        close $channel
    }
    return $templates($name)
}

proc ::etchar::decks::render {name values} {
    set map {}
    dict for {key value} $values {
        lappend map "{{$key}}" $value
    }
    set text [string map $map [template $name]]
    if {[regexp {\{\{([A-Z_]+)\}\}} $text -> missing]} {
        error "deck template $name: no value for {{$missing}}"
    }
    return $text
}

proc ::etchar::decks::Time {seconds} {
    format %.6e $seconds
}

# DRIVER WAVEFORM

# Times and shares of the swing for a rising input of the given transition (library
# units converted to seconds by the caller). Without a shipped waveform the input is a
# straight ramp whose lower to upper slew threshold time is the transition times derate.
proc ::etchar::decks::edge {facts transition} {
    set waveform [dict get $facts driver_waveform]
    if {$waveform eq ""} {
        set lower [dict get $facts slew_lower_threshold_pct_rise]
        set upper [dict get $facts slew_upper_threshold_pct_rise]
        set derate [dict get $facts slew_derate_from_library]
        set full [expr {$transition * $derate * 100.0 / ($upper - $lower)}]
        return [list 0.0 0.0 $full 1.0]
    }
    set scale [dict get $facts time_scale]
    set times [Interpolate [dict get $waveform index_1] [dict get $waveform values] \
        [expr {$transition / $scale}]]
    set result {}
    foreach time $times share [dict get $waveform index_2] {
        lappend result [expr {$time * $scale}] $share
    }
    return $result
}

# Linear in the transition between rows, and beyond the last row along the last interval.
proc ::etchar::decks::Interpolate {index rows value} {
    set count [llength $index]
    if {$count == 1} {
        return [lindex $rows 0]
    }
    set at 0
    while {$at < $count - 2 && $value > [lindex $index [expr {$at + 1}]]} {
        incr at
    }
    set low [lindex $index $at]
    set high [lindex $index [expr {$at + 1}]]
    set weight [expr {($value - $low) / double($high - $low)}]
    set result {}
    foreach a [lindex $rows $at] b [lindex $rows [expr {$at + 1}]] {
        lappend result [expr {$a + $weight * ($b - $a)}]
    }
    return $result
}

proc ::etchar::decks::edge_length {facts transition} {
    lindex [edge $facts $transition] end-1
}

# Points of a single edge at start with the driver waveform: rising, or falling from the
# supply.
proc ::etchar::decks::ramp {facts transition vdd start falling} {
    set points [list 0 [expr {$falling ? $vdd : 0}]]
    foreach {time share} [edge $facts $transition] {
        set level [expr {$falling ? 1.0 - $share : $share}]
        lappend points [Time [expr {$start + $time}]] [format %.6g [expr {$level * $vdd}]]
    }
    return $points
}

# A PWL that rises at start and falls at middle, or falls first and rises again when
# inverted: two ramps.
proc ::etchar::decks::pulse {facts transition vdd start middle {inverted 0}} {
    concat [ramp $facts $transition $vdd $start $inverted] \
        [lrange [ramp $facts $transition $vdd $middle [expr {!$inverted}]] 2 end]
}

# DECK FRAME

# The circuit of one cell at one corner, without points. context: cell (full name),
# variant, netlist (dict with name, ports, path), corner (dict), models (the .lib line
# or empty), inputs, outputs.
proc ::etchar::decks::frame {context} {
    set sources {}
    foreach pin [dict get $context inputs] {
        lappend sources "v[string tolower $pin] [string tolower $pin] 0 pwl(0 0 1 0)"
    }
    set loads {}
    foreach pin [dict get $context outputs] {
        lappend loads "cload_[string tolower $pin] [string tolower $pin] 0 1f"
    }
    set pulled [ThreeState $context]
    foreach pin $pulled {
        set node [string tolower $pin]
        lappend loads "vhold_$node hold_$node 0 pwl(0 0 1 0)" \
            "spull_$node $node pull_$node hold_$node 0 etchar_pull" \
            "rpull_$node pull_$node rail_$node 1e6" \
            "vrail_$node rail_$node 0 pwl(0 0 1 0)"
    }
    if {[llength $pulled]} {
        lappend loads ".model etchar_pull sw vt=0.5 vh=0 ron=1 roff=1e15"
    }
    set ports [lmap port [dict get $context netlist ports] {string tolower $port}]
    set corner [dict get $context corner]
    render frame [dict create \
        CELL [dict get $context cell] \
        VARIANT [dict get $context variant] \
        CORNER [dict get $corner name] \
        MODELS [dict get $context models] \
        NETLIST [dict get $context netlist path] \
        TEMP [dict get $corner temp] \
        VDD [dict get $corner vdd] \
        SOURCES [join $sources \n] \
        PORTS [join $ports] \
        SUBCKT [dict get $context netlist name] \
        LOADS [join $loads \n]]
}

# Every input held at the vector's level, one pin optionally given a pulse instead.
proc ::etchar::decks::Drive {context vector {pin ""} {pwl ""}} {
    set vdd [dict get $context corner vdd]
    set lines {}
    foreach input [dict get $context inputs] {
        if {$input eq $pin} {
            set points $pwl
        } else {
            set level [expr {[dict get $vector $input] ? $vdd : 0}]
            set points [list 0 $level 1 $level]
        }
        lappend lines "alter @v[string tolower $input]\[pwl\] = \[ [join $points] \]"
    }
    join $lines \n
}

# The load index of a three-state output is a total capacitance, because OpenSTA adds
# the pin's own capacitance to its net: the deck places the index less that capacitance.
proc ::etchar::decks::Loads {context farads} {
    set lines {}
    foreach output [dict get $context outputs] {
        set external [expr {$farads - [Own $context $output]}]
        if {$external < 0} {
            error "load index [format %.6g $farads] F lies below $output's own capacitance\
                [format %.6g [Own $context $output]] F"
        }
        lappend lines "alter cload_[string tolower $output] [format %.6e $external]"
    }
    join $lines \n
}

proc ::etchar::decks::Own {context output} {
    if {[dict exists $context own_capacitance $output]} {
        return [dict get $context own_capacitance $output]
    }
    return 0.0
}

# Outputs with a pull branch: the three-state outputs of the cell definition.
proc ::etchar::decks::ThreeState {context} {
    set result {}
    if {[dict exists $context definition three_state]} {
        foreach {pin condition} [dict get $context definition three_state] {
            lappend result $pin
        }
    }
    return $result
}

# Whether every three-state output floats, by the cell definition, at both levels of pin.
proc ::etchar::decks::Floats {context vector pin} {
    foreach {output condition} [dict get $context definition three_state] {
        foreach level {0 1} {
            set assigned [dict merge $vector [dict create $pin $level]]
            if {![::etchar::function::evaluate $condition $assigned]} {
                return 0
            }
        }
    }
    return 1
}

# Settings of every pull branch for one point. Each point sets all of them, because a
# session keeps what the point before it altered. mode: open, low or high (the weak
# pull), drive PWL (the rail source straight onto the pin), or hold OTHER DRIVEN HELD
# RELEASE CLOSE (the rail source straight onto the pin at the rail OTHER until RELEASE,
# open until CLOSE, when it closes at the driven rail DRIVEN and then moves to HELD).
proc ::etchar::decks::Pull {context mode args} {
    variable weak_resistance
    variable hold_resistance
    variable hold_ramp
    set vdd [dict get $context corner vdd]
    set lines {}
    foreach output [ThreeState $context] {
        set node [string tolower $output]
        switch -- $mode {
            open {
                set hold {0 0 1 0}
                set resistance $weak_resistance
                set rail {0 0 1 0}
            }
            low - high {
                set hold {0 1 1 1}
                set resistance $weak_resistance
                set level [expr {$mode eq "high" ? $vdd : 0}]
                set rail [list 0 $level 1 $level]
            }
            drive {
                set hold {0 1 1 1}
                set resistance $hold_resistance
                set rail [lindex $args 0]
            }
            hold {
                lassign $args other driven held release close
                set hold [list 0 1 [Time $release] 1 [Time [expr {$release + 1e-12}]] 0 \
                    [Time $close] 0 [Time [expr {$close + 1e-12}]] 1]
                set resistance $hold_resistance
                set rail [list 0 $other [Time [expr {$release + 1e-12}]] $other \
                    [Time [expr {$release + 2e-12}]] $driven [Time [expr {$close + 1e-12}]] $driven \
                    [Time [expr {$close + 1e-12 + $hold_ramp}]] [format %.6g $held]]
            }
            default {
                error "unknown pull mode $mode"
            }
        }
        lappend lines "alter @vhold_$node\[pwl\] = \[ [join $hold] \]" \
            "alter rpull_$node [format %.6e $resistance]" \
            "alter @vrail_$node\[pwl\] = \[ [join $rail] \]"
    }
    join $lines \n
}

# POINT BLOCKS

# Output levels and supply power at one input vector.
proc ::etchar::decks::truth_point {context id vector} {
    variable gmin_default
    variable gmin_leakage
    variable abstol_default
    variable abstol_leakage
    set levels {}
    set nodes {}
    foreach output [dict get $context outputs] {
        set node [string tolower $output]
        lappend nodes v($node)
        lappend levels "let level_$node = v($node)" "echo \"@ $id level_$output \$&level_$node\""
    }
    set drive [Drive $context $vector]
    set pulled [ThreeState $context]
    if {[llength $pulled]} {
        append drive \n [Pull $context open]
    }
    set text [render truth [dict create ID $id DRIVE $drive GMIN $gmin_leakage \
        ABSTOL $abstol_leakage SAVE [join $nodes] LEVELS [join $levels \n]]]
    append text \n [render leakage [dict create ID $id SIDE "" VDD [dict get $context corner vdd] \
        GMIN_DEFAULT $gmin_default ABSTOL_DEFAULT $abstol_default]]

    # a three-state output read again under the weak pull to each rail
    foreach side {low high} {
        if {![llength $pulled]} {
            break
        }
        set levels {}
        foreach output $pulled {
            set node [string tolower $output]
            lappend levels "let level_$node = v($node)" \
                "echo \"@ $id level_${output}_$side \$&level_$node\""
        }
        append text \n [render pulled [dict create ID $id PULL [Pull $context $side] \
            GMIN $gmin_leakage ABSTOL $abstol_leakage LEVELS [join $levels \n]]]
        append text \n [render leakage [dict create ID $id SIDE _$side \
            VDD [dict get $context corner vdd] GMIN_DEFAULT $gmin_default \
            ABSTOL_DEFAULT $abstol_default]]
    }
    return $text
}

proc ::etchar::decks::truth_keys {outputs {pulled {}}} {
    set keys [concat [lmap output $outputs {string cat level_ $output}] leakage]
    foreach output $pulled {
        lappend keys level_${output}_low level_${output}_high
    }
    if {[llength $pulled]} {
        lappend keys leakage_low leakage_high
    }
    return $keys
}

# Expected output slew: the kit sizes the largest load of a cell's grid for an output
# slew of about 1.5 ns at tt and 1.8 V, and slower corners stretch it by settle_scale.
# The settle window and the maximum step both follow from this one estimate.
proc ::etchar::decks::expected_slew {context load} {
    expr {1.5e-9 * [dict get $context settle_scale] * $load / [dict get $context largest_load]}
}

# Window for one edge: the input edge, then a settle part of 0.3 ns (stretched at a
# slower corner) and a little over five expected output slews for the output to settle.
# Without the stretch, hd's xor2_1, a21oi_2, mux2_1 and dfrtp_1 at ss_n40C_1v28 had not
# settled or not crossed at the end of the window at a fast edge into the least load.
proc ::etchar::decks::window {context transition load} {
    set length [edge_length [dict get $context facts] $transition]
    set fixed [expr {0.3e-9 * max(1.0, [dict get $context settle_scale])}]
    expr {$length + ($fixed + [expected_slew $context $load] * 8.0 / 1.5) * [stretch $context]}
}

# The factor on every settle part: 1 in a build, more where a check lengthens them
# (the context's window_scale).
proc ::etchar::decks::stretch {context} {
    if {[dict exists $context window_scale]} {
        return [dict get $context window_scale]
    }
    return 1.0
}

# At a slower corner (settle_scale above 1) the step shrinks by the square root of
# settle_scale before it is held between the limits: hd inv_8 at ss_n40C_1v28, a 10 ps
# edge into the largest load, read its second delay (3.13 ns) 0.14 ps off a 0.1 ps step
# at the tt rule's 1.89 ps, 0.10 ps at 1.5 ps and 0.04 ps at 1 ps. A faster corner keeps
# the rule, since hd's at ff_n40C_1v95 read a fast edge's slew into the least load
# 0.04 ps off at 1 ps and 0.28 ps off at 1.5 ps.
proc ::etchar::decks::maxstep {context transition load} {
    variable step_scale
    variable step_least
    variable step_most
    set shape [expr {pow(1.0 + $transition / 10e-12, 0.25)
        * pow(1.0 + [expected_slew $context $load] / 1e-12, 0.15)
        * min(1.0, pow([dict get $context settle_scale], -0.5))}]
    detuned [expr {min($step_most, max($step_least, $step_scale * $shape))}]
}

# A maximum step off the grid of the decks' edges.
proc ::etchar::decks::detuned {seconds} {
    variable detune
    expr {$seconds * $detune}
}

proc ::etchar::decks::Times {context transition load} {
    variable lead
    set window [window $context $transition $load]
    set start $lead
    set middle [expr {$start + $window}]
    set stop [expr {$middle + $window}]
    list $start $middle $stop
}

# A three-state output that floats at both levels of the pin is held at ground through
# the closed switch, as another driver of its net would hold it. Held only weakly, it
# follows the input's coupling to below ground. One that is driven at either level gets
# the weak pull, because a held output would short its own driver.
proc ::etchar::decks::capacitance_point {context id pin vector transition load output} {
    variable tail
    lassign [Times $context $transition $load] start middle stop
    set vdd [dict get $context corner vdd]
    set pwl [pulse [dict get $context facts] $transition $vdd $start $middle]
    set drive [Drive $context $vector $pin $pwl]
    if {[llength [ThreeState $context]]} {
        if {[Floats $context $vector $pin]} {
            append drive \n [Pull $context drive {0 0 1 0}]
        } else {
            append drive \n [Pull $context low]
        }
    }
    render capacitance [dict create ID $id DRIVE $drive \
        LOAD [Loads $context $load] STOP [Time $stop] END [Time [expr {$stop + $tail}]] \
        MAXSTEP [Time [maxstep $context $transition $load]] PIN [string tolower $pin] OUT [string tolower $output] \
        START [Time $start] MIDDLE [Time $middle]]
}

# The capacitance of a three-state output with its driver off: no external load, and the
# rail source driven straight onto the pin through the closed switch. The load only sets
# the window and the step, as for the input pins.
proc ::etchar::decks::output_capacitance_point {context id output vector transition load} {
    variable tail
    lassign [Times $context $transition $load] start middle stop
    set vdd [dict get $context corner vdd]
    set node [string tolower $output]
    set pwl [pulse [dict get $context facts] $transition $vdd $start $middle]
    set lines {}
    foreach name [dict get $context outputs] {
        lappend lines "alter cload_[string tolower $name] 0"
    }
    render capacitance [dict create ID $id \
        DRIVE "[Drive $context $vector]\n[Pull $context drive $pwl]" \
        LOAD [join $lines \n] STOP [Time $stop] END [Time [expr {$stop + $tail}]] \
        MAXSTEP [Time [maxstep $context $transition $load]] PIN rail_$node OUT $node \
        START [Time $start] MIDDLE [Time $middle]]
}

proc ::etchar::decks::capacitance_keys {} {
    list charge_rise charge_fall level_start level_middle level_stop
}

# One delay point under a fixed side state: the input rises in one transient and falls
# in a second, each from the operating point at its level before the edge, over one
# window each; sense says which way the output goes on the rising input.
proc ::etchar::decks::delay_point {context id pin vector sense transition load output} {
    variable tail
    variable settle_share
    variable long_windows
    lassign [Times $context $transition $load] start middle stop
    set facts [dict get $context facts]
    set vdd [dict get $context corner vdd]
    set drives {}
    foreach falling {0 1} {
        set drive [Drive $context $vector $pin [ramp $facts $transition $vdd $start $falling]]
        if {[llength [ThreeState $context]]} {
            append drive \n [Pull $context open]
        }
        lappend drives $drive
    }
    if {$sense eq "positive_unate"} {
        set first rise
        set second fall
    } else {
        set first fall
        set second rise
    }
    set long_middle [expr {$start + $long_windows * ($middle - $start)}]
    set rails [list [format %.6g $vdd] 0]
    if {$first eq "fall"} {
        set rails [lreverse $rails]
    }
    set values [dict create ID $id DRIVE_FIRST [lindex $drives 0] DRIVE_SECOND [lindex $drives 1] \
        LOAD [Loads $context $load] END_FIRST [Time [expr {$middle + $tail}]] \
        END_SECOND [Time [expr {$middle + $tail}]] \
        RAIL_FIRST [lindex $rails 0] RAIL_SECOND [lindex $rails 1] \
        SETTLED [format %.6g [expr {$settle_share * $vdd}]] \
        LONG_MIDDLE [Time $long_middle] LONG_END [Time [expr {$long_middle + $tail}]] \
        MAXSTEP [Time [maxstep $context $transition $load]] PIN [string tolower $pin] OUT [string tolower $output] \
        START [Time $start] MIDDLE [Time $middle] FIRST $first SECOND $second \
        IN_RISE [Level $facts input_threshold_pct_rise $vdd] \
        IN_FALL [Level $facts input_threshold_pct_fall $vdd] \
        OUT_FIRST [Level $facts output_threshold_pct_$first $vdd] \
        OUT_SECOND [Level $facts output_threshold_pct_$second $vdd]]
    foreach {order edge} [list FIRST $first SECOND $second] {
        set lower [Level $facts slew_lower_threshold_pct_$edge $vdd]
        set upper [Level $facts slew_upper_threshold_pct_$edge $vdd]
        if {$edge eq "rise"} {
            dict set values SLEW_${order}_FROM $lower
            dict set values SLEW_${order}_TO $upper
        } else {
            dict set values SLEW_${order}_FROM $upper
            dict set values SLEW_${order}_TO $lower
        }
    }
    render delay $values
}

proc ::etchar::decks::delay_keys {} {
    list delay_first slew_first delay_second slew_second level_start level_middle level_stop
}

proc ::etchar::decks::Level {facts name vdd} {
    format %.6g [expr {[dict get $facts $name] / 100.0 * $vdd}]
}

# One enable and disable point of a three-state output. The output is held at the other
# rail until just before the enabling edge, so that it starts there, and is left free
# while it is driven. Once it has settled, the rail source closes onto it again at its
# driven level and moves a tenth of the supply towards the other rail, so that the
# driver pushes a current into the source. The disable delay runs from the disabling
# edge to that current falling to a tenth of its driven value: the driver letting go,
# whatever the load. driven: the level the output is driven to in this state; enabling:
# the pin level that drives it.
proc ::etchar::decks::three_state_point {context id pin vector driven enabling transition load output} {
    variable tail
    variable lead
    variable release
    variable step_least
    variable hold_share
    set facts [dict get $context facts]
    set vdd [dict get $context corner vdd]
    set length [edge_length $facts $transition]
    set start $lead
    set close [expr {$start + [window $context $transition $load]}]
    set middle [expr {$close + [window $context $transition $load] - $length}]
    set stop [expr {$middle + [disable_window $context $transition]}]
    set pwl [pulse $facts $transition $vdd $start $middle [expr {!$enabling}]]
    set other [expr {$driven ? 0 : $vdd}]
    set rail [expr {$driven ? $vdd : 0}]
    set held [expr {$driven ? (1.0 - $hold_share) * $vdd : $hold_share * $vdd}]
    set enable [expr {$enabling ? "rise" : "fall"}]
    set disable [expr {$enabling ? "fall" : "rise"}]
    set edge [expr {$driven ? "rise" : "fall"}]
    set lower [Level $facts slew_lower_threshold_pct_$edge $vdd]
    set upper [Level $facts slew_upper_threshold_pct_$edge $vdd]
    # A driver that holds the output high pushes current into the source, which then
    # falls as it lets go; one that holds it low draws current, which rises to zero.
    set letgo [expr {$driven ? "fall" : "rise"}]
    set node [string tolower $output]
    # The step is held to the rule's least step, because a point times the driver
    # switching off within a few ps as well as an edge into the load. The disable of hd
    # state 1 at the fastest edge into the largest load, as measured before the hold,
    # moved by 0.14 ps against a 0.1 ps step at the rule's 1.59 ps and by 0.05 ps at 1 ps.
    render tristate [dict create ID $id \
        DRIVE "[Drive $context $vector $pin $pwl]\n[Pull $context hold $other $rail $held \
            [expr {$start - $release}] $close]" \
        LOAD [Loads $context $load] END [Time [expr {$stop + $tail}]] \
        MAXSTEP [Time [expr {min([detuned $step_least], [maxstep $context $transition $load])}]] \
        PIN [string tolower $pin] OUT $node SOURCE vrail_$node \
        START [Time $start] CLOSE [Time $close] MIDDLE [Time $middle] STOP [Time $stop] \
        ENABLE $enable DISABLE $disable EDGE $edge LETGO $letgo \
        IN_ENABLE [Level $facts input_threshold_pct_$enable $vdd] \
        IN_DISABLE [Level $facts input_threshold_pct_$disable $vdd] \
        OUT_LEVEL [Level $facts output_threshold_pct_$edge $vdd] \
        SLEW_FROM [expr {$driven ? $lower : $upper}] SLEW_TO [expr {$driven ? $upper : $lower}]]
}

proc ::etchar::decks::three_state_keys {} {
    list enable_delay enable_slew disable_delay level_start level_enabled level_held \
        current_driven current_stop
}

# Time for the disable measurement: the input edge and 0.3 ns for the driver to let go,
# stretched at slower corners. The output is held by a source, so the load plays no part.
proc ::etchar::decks::disable_window {context transition} {
    set length [edge_length [dict get $context facts] $transition]
    expr {$length + 0.3e-9 * [dict get $context settle_scale] * [stretch $context]}
}
