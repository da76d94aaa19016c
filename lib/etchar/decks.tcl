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
    variable lead 50e-12       ;# quiet time before the first edge
    variable tail 20e-12       ;# simulated past the last measurement, which must lie inside
    variable gmin_default 1e-12
    # Leakage is taken with gmin lowered, because the default 1 pS across every junction
    # carries more current than an off sky130 inverter leaks.
    variable gmin_leakage 1e-15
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

# A PWL that rises at start and falls at middle, both with the driver waveform.
proc ::etchar::decks::pulse {facts transition vdd start middle} {
    set shape [edge $facts $transition]
    set points [list 0 0]
    foreach {time share} $shape {
        lappend points [Time [expr {$start + $time}]] [format %.6g [expr {$share * $vdd}]]
    }
    foreach {time share} $shape {
        lappend points [Time [expr {$middle + $time}]] [format %.6g [expr {(1.0 - $share) * $vdd}]]
    }
    return $points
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

proc ::etchar::decks::Loads {context farads} {
    set lines {}
    foreach output [dict get $context outputs] {
        lappend lines "alter cload_[string tolower $output] [format %.6e $farads]"
    }
    join $lines \n
}

# POINT BLOCKS

# Output levels and supply power at one input vector.
proc ::etchar::decks::truth_point {context id vector} {
    variable gmin_default
    variable gmin_leakage
    set levels {}
    set nodes {}
    foreach output [dict get $context outputs] {
        set node [string tolower $output]
        lappend nodes v($node)
        lappend levels "let level_$node = v($node)" "echo \"@ $id level_$output \$&level_$node\""
    }
    set text [render truth [dict create ID $id DRIVE [Drive $context $vector] \
        GMIN $gmin_leakage SAVE [join $nodes] LEVELS [join $levels \n]]]
    append text \n [render leakage [dict create ID $id VDD [dict get $context corner vdd] \
        GMIN_DEFAULT $gmin_default]]
}

proc ::etchar::decks::truth_keys {outputs} {
    concat [lmap output $outputs {string cat level_ $output}] leakage
}

# Expected output slew: the kit sizes the largest load of a cell's grid for an output
# slew of about 1.5 ns at tt and 1.8 V, and slower corners stretch it by settle_scale.
# The settle window and the maximum step both follow from this one estimate.
proc ::etchar::decks::expected_slew {context load} {
    expr {1.5e-9 * [dict get $context settle_scale] * $load / [dict get $context largest_load]}
}

# Window for one edge: the input edge, 0.3 ns, and a little over five expected output
# slews for the output to settle.
proc ::etchar::decks::window {context transition load} {
    set length [edge_length [dict get $context facts] $transition]
    expr {$length + 0.3e-9 + [expected_slew $context $load] * 8.0 / 1.5}
}

proc ::etchar::decks::maxstep {context transition load} {
    variable step_scale
    variable step_least
    variable step_most
    set shape [expr {pow(1.0 + $transition / 10e-12, 0.25)
        * pow(1.0 + [expected_slew $context $load] / 1e-12, 0.15)}]
    expr {min($step_most, max($step_least, $step_scale * $shape))}
}

proc ::etchar::decks::Times {context transition load} {
    variable lead
    set window [window $context $transition $load]
    set start $lead
    set middle [expr {$start + $window}]
    set stop [expr {$middle + $window}]
    list $start $middle $stop
}

proc ::etchar::decks::capacitance_point {context id pin vector transition load output} {
    variable tail
    lassign [Times $context $transition $load] start middle stop
    set vdd [dict get $context corner vdd]
    set pwl [pulse [dict get $context facts] $transition $vdd $start $middle]
    render capacitance [dict create ID $id DRIVE [Drive $context $vector $pin $pwl] \
        LOAD [Loads $context $load] STOP [Time $stop] END [Time [expr {$stop + $tail}]] \
        MAXSTEP [Time [maxstep $context $transition $load]] PIN [string tolower $pin] OUT [string tolower $output] \
        START [Time $start] MIDDLE [Time $middle]]
}

proc ::etchar::decks::capacitance_keys {} {
    list charge_rise charge_fall level_start level_middle level_stop
}

# One delay point: the pin rises then falls under a fixed side state; sense says which
# way the output goes on the rising input.
proc ::etchar::decks::delay_point {context id pin vector sense transition load output} {
    variable tail
    lassign [Times $context $transition $load] start middle stop
    set facts [dict get $context facts]
    set vdd [dict get $context corner vdd]
    set pwl [pulse $facts $transition $vdd $start $middle]
    if {$sense eq "positive_unate"} {
        set first rise
        set second fall
    } else {
        set first fall
        set second rise
    }
    set values [dict create ID $id DRIVE [Drive $context $vector $pin $pwl] \
        LOAD [Loads $context $load] STOP [Time $stop] END [Time [expr {$stop + $tail}]] \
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
