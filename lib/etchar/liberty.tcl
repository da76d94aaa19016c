package require etchar::files 0.1
package provide etchar::liberty 0.1

namespace eval ::etchar::liberty {
    variable thresholds {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
    }
    variable units {time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit}
}

# NUMBERS AND UNITS

# "1ns" -> 1e-09, "1pf" -> 1e-12; the prefix table covers what Liberty allows.
proc ::etchar::liberty::unit_scale {text} {
    if {![regexp -nocase {^\s*([0-9.eE+-]+)\s*([a-zA-Z]*?)(s|v|a|w|ohm|f)\s*$} $text -> number prefix base]} {
        error "unit '$text' is not a number, a prefix and a unit"
    }
    set prefixes {"" 1.0 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set prefix [string tolower $prefix]
    if {![dict exists $prefixes $prefix]} {
        error "unit '$text' has an unknown prefix '$prefix'"
    }
    expr {$number * [dict get $prefixes $prefix]}
}

proc ::etchar::liberty::Number {value {digits 7}} {
    set text [format %.${digits}g $value]
    if {[string first e $text] < 0 && [string first . $text] < 0} {
        append text .0
    }
    return $text
}

proc ::etchar::liberty::Vector {values} {
    return "\"[join [lmap value $values {Number $value}] {, }]\""
}

# The kit's driver waveform is copied with ten digits, because its index can hold
# values that seven do not tell apart (hd ss_n40C_1v60: 1.7747680, 1.7747683 and
# 1.7747700 ns), which OpenSTA then reads as a non-increasing index.
proc ::etchar::liberty::Exact {values} {
    return "\"[join [lmap value $values {Number $value 10}] {, }]\""
}

proc ::etchar::liberty::Rows {rows indent} {
    set lines [lmap row $rows {Vector $row}]
    join $lines ", \\\n$indent"
}

# HEADER

# Everything before the first cell. It must be the same for every cell of a variant and
# corner, because the merge requires it; only the table templates may differ.
proc ::etchar::liberty::header {name facts corner templates comment} {
    variable thresholds
    variable units
    set vdd [dict get $corner vdd]
    set text "/* $comment */\n"
    append text "library (\"$name\") \{\n"
    append text "  technology (\"cmos\");\n"
    append text "  delay_model : \"table_lookup\";\n"
    foreach unit $units {
        append text "  $unit : \"[dict get $facts $unit]\";\n"
    }
    lassign [dict get $facts capacitive_load_unit] amount unit
    append text "  capacitive_load_unit ($amount, \"$unit\");\n"
    foreach threshold $thresholds {
        append text "  $threshold : [Number [dict get $facts $threshold]];\n"
    }
    append text "  slew_derate_from_library : [Number [dict get $facts slew_derate_from_library]];\n"
    append text "  nom_process : 1.0;\n"
    append text "  nom_voltage : [Number $vdd];\n"
    append text "  nom_temperature : [Number [dict get $corner temp]];\n"
    append text "  default_operating_conditions : \"[dict get $corner name]\";\n"
    append text "  operating_conditions (\"[dict get $corner name]\") \{\n"
    append text "    process : 1.0;\n"
    append text "    voltage : [Number $vdd];\n"
    append text "    temperature : [Number [dict get $corner temp]];\n"
    append text "    tree_type : \"balanced_tree\";\n"
    append text "  \}\n"
    foreach {supply level} {VPWR 1 VGND 0 VPB 1 VNB 0} {
        append text "  voltage_map (\"$supply\", [Number [expr {$level * $vdd}]]);\n"
    }
    set waveform [dict get $facts driver_waveform]
    if {$waveform ne ""} {
        append text "  lu_table_template (\"driver_waveform_template\") \{\n"
        append text "    variable_1 : input_net_transition;\n"
        append text "    variable_2 : normalized_voltage;\n"
        append text "    index_1 ([Vector [Count [llength [dict get $waveform index_1]]]]);\n"
        append text "    index_2 ([Vector [Count [llength [dict get $waveform index_2]]]]);\n"
        append text "  \}\n"
        append text "  normalized_driver_waveform (\"driver_waveform_template\") \{\n"
        append text "    driver_waveform_name : \"[dict get $waveform name]\";\n"
        append text "    index_1 ([Exact [dict get $waveform index_1]]);\n"
        append text "    index_2 ([Exact [dict get $waveform index_2]]);\n"
        append text "    values ([Rows [dict get $waveform values] {            }]);\n"
        append text "  \}\n"
    }
    foreach template [lsort -unique $templates] {
        append text [Template $template]
    }
    return $text
}

proc ::etchar::liberty::Count {count} {
    set result {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend result $index
    }
    return $result
}

# TABLE TEMPLATES

proc ::etchar::liberty::template_name {rows columns} {
    return "etchar_delay_${rows}x$columns"
}

proc ::etchar::liberty::constraint_template_name {rows columns} {
    return "etchar_constraint_${rows}x$columns"
}

proc ::etchar::liberty::pulse_template_name {count} {
    return "etchar_pulse_$count"
}

proc ::etchar::liberty::Template {name} {
    if {[regexp {^etchar_delay_([0-9]+)x([0-9]+)$} $name -> rows columns]} {
        set variables {input_net_transition total_output_net_capacitance}
        set sizes [list $rows $columns]
    } elseif {[regexp {^etchar_constraint_([0-9]+)x([0-9]+)$} $name -> rows columns]} {
        set variables {related_pin_transition constrained_pin_transition}
        set sizes [list $rows $columns]
    } elseif {[regexp {^etchar_pulse_([0-9]+)$} $name -> count]} {
        set variables {related_pin_transition}
        set sizes [list $count]
    } else {
        error "unknown table template $name"
    }
    set text "  lu_table_template (\"$name\") \{\n"
    set number 1
    foreach variable $variables {
        append text "    variable_$number : $variable;\n"
        incr number
    }
    set number 1
    foreach size $sizes {
        append text "    index_$number ([Vector [Count $size]]);\n"
        incr number
    }
    append text "  \}\n"
}

# Names of the table templates the tables of a cell dict refer to.
proc ::etchar::liberty::templates {cell} {
    set names {}
    foreach pin [dict get $cell pins] {
        if {![dict exists $pin timing]} {
            continue
        }
        foreach group [dict get $pin timing] {
            if {[dict get $pin direction] eq "input"} {
                foreach kind [dict keys [dict get $group tables]] {
                    lappend names [ConstraintTemplate [Indexed $group $kind]]
                }
            } elseif {[dict exists $group tables] && [dict size [dict get $group tables]]} {
                lappend names [template_name [llength [dict get $group index_1]] \
                    [llength [dict get $group index_2]]]
            }
        }
    }
    lsort -unique $names
}

# A constraint group as one of its tables sees it: with that table's own indices where
# the group gives them (indices: kind -> {index_1 index_2}).
proc ::etchar::liberty::Indexed {group kind} {
    if {[dict exists $group indices $kind]} {
        lassign [dict get $group indices $kind] index_1 index_2
        dict set group index_1 $index_1
        dict set group index_2 $index_2
    }
    return $group
}

proc ::etchar::liberty::ConstraintTemplate {group} {
    set rows [llength [dict get $group index_1]]
    if {[dict exists $group index_2]} {
        return [constraint_template_name $rows [llength [dict get $group index_2]]]
    }
    return [pulse_template_name $rows]
}

# CELL

# cell: dict with name, area, comment, leakage (list of {when watts-in-unit}), pins (list of
# pin dicts: name direction capacitance rise fall max_transition | function max_capacitance
# timing, and three_state with capacitance for a three-state output), where timing is a
# list of arcs: related_pin sense when sdf_cond index_1 index_2 tables (cell_rise
# rise_transition cell_fall fall_transition, library units, any of them absent), an
# optional timing_type (default combinational) and optional scalars (kind -> one value,
# written with Liberty's scalar template in place of a table of that kind).
# A flop adds ff (names, a pair such as {IQ IQ_N}, clocked_on, next_state, optional clear
# and preset). Its input pins may add clock 1 and timing, a list of constraint groups:
# related_pin timing_type (setup_rising, hold_rising, recovery_rising, removal_rising, the
# _falling forms of these, min_pulse_width), optional related_output_pin and comment,
# index_1 (related pin transitions), index_2 (constrained pin transitions, absent for a
# one-dimensional table), optional indices (kind -> {index_1 index_2}, a table's own
# indices in place of the group's) and tables (rise_constraint fall_constraint, either or
# both: one row an index_1 entry, or one plain list where index_2 is absent).
proc ::etchar::liberty::cell {cell} {
    set text "  /* [dict get $cell comment] */\n"
    append text "  cell (\"[dict get $cell name]\") \{\n"
    append text "    area : [Number [dict get $cell area]];\n"
    set leakage [dict get $cell leakage]
    set total 0.0
    foreach state $leakage {
        set total [expr {$total + [lindex $state 1]}]
    }
    append text "    cell_leakage_power : [Number [expr {$total / [llength $leakage]}]];\n"
    foreach state $leakage {
        lassign $state when value
        append text "    leakage_power () \{\n"
        append text "      when : \"$when\";\n"
        append text "      value : [Number $value];\n"
        append text "    \}\n"
    }
    foreach {supply type} {VGND primary_ground VNB pwell VPB nwell VPWR primary_power} {
        append text "    pg_pin (\"$supply\") \{\n"
        append text "      pg_type : \"$type\";\n"
        append text "      voltage_name : \"$supply\";\n"
        if {$type in {pwell nwell}} {
            append text "      physical_connection : \"device_layer\";\n"
        } else {
            append text "      related_bias_pin : \"[expr {$supply eq "VGND" ? "VNB" : "VPB"}]\";\n"
        }
        append text "    \}\n"
    }
    if {[dict exists $cell ff]} {
        append text [Flop [dict get $cell ff]]
    }
    foreach pin [dict get $cell pins] {
        append text [Pin $pin]
    }
    append text "  \}\n"
}

proc ::etchar::liberty::Flop {ff} {
    set names [dict get $ff names]
    if {[llength $names] != 2} {
        error "ff group needs two state names, not {$names}"
    }
    set text "    ff (\"[lindex $names 0]\", \"[lindex $names 1]\") \{\n"
    foreach key {clocked_on next_state clear preset} {
        if {[dict exists $ff $key]} {
            append text "      $key : \"[dict get $ff $key]\";\n"
        }
    }
    append text "    \}\n"
}

proc ::etchar::liberty::Pin {pin} {
    set text "    pin (\"[dict get $pin name]\") \{\n"
    set direction [dict get $pin direction]
    append text "      direction : \"$direction\";\n"
    append text "      related_power_pin : \"VPWR\";\n"
    append text "      related_ground_pin : \"VGND\";\n"
    if {$direction eq "input"} {
        append text "      capacitance : [Number [dict get $pin capacitance]];\n"
        append text "      rise_capacitance : [Number [dict get $pin rise_capacitance]];\n"
        append text "      fall_capacitance : [Number [dict get $pin fall_capacitance]];\n"
        if {[dict exists $pin clock] && [dict get $pin clock]} {
            append text "      clock : \"true\";\n"
        }
        append text "      max_transition : [Number [dict get $pin max_transition]];\n"
        if {[dict exists $pin timing]} {
            foreach group [dict get $pin timing] {
                append text [Constraint $group]
            }
        }
    } else {
        append text "      function : \"[dict get $pin function]\";\n"
        if {[dict exists $pin three_state]} {
            append text "      three_state : \"[dict get $pin three_state]\";\n"
            append text "      capacitance : [Number [dict get $pin capacitance]];\n"
        }
        append text "      max_capacitance : [Number [dict get $pin max_capacitance]];\n"
        append text "      power_down_function : \"(!VPWR + VGND)\";\n"
        foreach arc [dict get $pin timing] {
            append text [Timing $arc]
        }
    }
    append text "    \}\n"
}

proc ::etchar::liberty::Timing {arc} {
    set text "      timing () \{\n"
    if {[dict exists $arc comment]} {
        append text "        /* [dict get $arc comment] */\n"
    }
    append text "        related_pin : \"[dict get $arc related_pin]\";\n"
    set type combinational
    if {[dict exists $arc timing_type]} {
        set type [dict get $arc timing_type]
    }
    append text "        timing_type : \"$type\";\n"
    append text "        timing_sense : \"[dict get $arc sense]\";\n"
    if {[dict get $arc when] ne ""} {
        append text "        when : \"[dict get $arc when]\";\n"
        append text "        sdf_cond : \"[dict get $arc sdf_cond]\";\n"
    }
    set index_1 [dict get $arc index_1]
    set index_2 [dict get $arc index_2]
    set template [template_name [llength $index_1] [llength $index_2]]
    foreach kind {cell_rise rise_transition cell_fall fall_transition} {
        if {[dict exists $arc scalars $kind]} {
            append text "        $kind (\"scalar\") \{\n"
            append text "          values (\"[Number [dict get $arc scalars $kind]]\");\n"
            append text "        \}\n"
            continue
        }
        if {![dict exists $arc tables $kind]} {
            continue
        }
        append text "        $kind (\"$template\") \{\n"
        append text "          index_1 ([Vector $index_1]);\n"
        append text "          index_2 ([Vector $index_2]);\n"
        append text "          values ([Rows [dict get $arc tables $kind] {                  }]);\n"
        append text "        \}\n"
    }
    append text "      \}\n"
}

# A setup, hold, recovery, removal or pulse width group of an input pin. Tables are
# checked against their index vectors, since a two-dimensional table with its rows and
# columns swapped would otherwise be written without complaint.
proc ::etchar::liberty::Constraint {group} {
    set type [dict get $group timing_type]
    if {![regexp {^((setup|hold|recovery|removal)_(rising|falling)|min_pulse_width)$} $type]} {
        error "constraint group of timing_type $type is not a setup, hold, recovery,\
            removal or pulse width group"
    }
    set related [dict get $group related_pin]
    set text "      timing () \{\n"
    if {[dict exists $group comment]} {
        append text "        /* [dict get $group comment] */\n"
    }
    append text "        related_pin : \"$related\";\n"
    if {[dict exists $group related_output_pin]} {
        append text "        related_output_pin : \"[dict get $group related_output_pin]\";\n"
    }
    append text "        timing_type : \"$type\";\n"
    set written 0
    foreach kind {rise_constraint fall_constraint} {
        if {![dict exists $group tables $kind]} {
            continue
        }
        set values [dict get $group tables $kind]
        set table [Indexed $group $kind]
        set index_1 [dict get $table index_1]
        append text "        $kind (\"[ConstraintTemplate $table]\") \{\n"
        append text "          index_1 ([Vector $index_1]);\n"
        if {[dict exists $table index_2]} {
            set index_2 [dict get $table index_2]
            set widths [lsort -unique [lmap row $values {llength $row}]]
            if {[llength $values] != [llength $index_1] || $widths ne [llength $index_2]} {
                error "$type from $related: $kind is not [llength $index_1] rows of\
                    [llength $index_2] values"
            }
            append text "          index_2 ([Vector $index_2]);\n"
            append text "          values ([Rows $values {                  }]);\n"
        } else {
            if {[llength $values] != [llength $index_1]} {
                error "$type from $related: $kind has [llength $values] values for\
                    [llength $index_1] transitions"
            }
            append text "          values ([Vector $values]);\n"
        }
        append text "        \}\n"
        incr written
    }
    if {!$written} {
        error "$type from $related: no rise_constraint or fall_constraint table"
    }
    append text "      \}\n"
}

# FILES

proc ::etchar::liberty::write {path header cells} {
    set text $header
    foreach cell $cells {
        append text [cell $cell]
    }
    ::etchar::files::replace $path "$text\}\n"
}

# MERGE

# Splits one of our own files into header (templates taken out), templates and cell text.
proc ::etchar::liberty::Split {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set start [string first "\n  /* " $text [string first "library (" $text]]
    set cell [string first "\n  cell (" $text]
    if {$cell < 0 || $start < 0 || $start > $cell} {
        error "$path: no cell group, or not a file that etchar wrote"
    }
    set end [string last "\n\}" $text]
    if {$end < $cell} {
        error "$path: the library group is not closed"
    }
    set header [string range $text 0 $start]
    set body [string range $text [expr {$start + 1}] $end]
    set templates {}
    set pattern {  lu_table_template \("(etchar_[a-z]+_[0-9x]+)"\) \{\n(?:    [^\n]*\n)*  \}\n}
    foreach {group name} [regexp -all -inline $pattern $header] {
        lappend templates $name
    }
    regsub -all $pattern $header "" header
    list $header $templates $body
}

proc ::etchar::liberty::merge {output paths} {
    if {![llength $paths]} {
        error "merge: no cell files for $output"
    }
    if {[file isdirectory $output]} {
        error "merge: output $output is a folder, not a file"
    }
    set first ""
    set templates {}
    set bodies {}
    set cells {}
    foreach path [lsort $paths] {
        lassign [Split $path] header names body
        if {$first eq ""} {
            set first $header
            set from $path
        } elseif {$header ne $first} {
            error "merge: the header of $path differs from that of $from"
        }
        foreach {- cell} [regexp -all -inline -line {^  cell \("([^"]+)"\) \{$} $body] {
            if {[dict exists $cells $cell]} {
                error "merge: cell $cell stands in both $path and [dict get $cells $cell]"
            }
            dict set cells $cell $path
        }
        lappend templates {*}$names
        append bodies $body
    }
    set text $first
    foreach name [lsort -unique $templates] {
        append text [Template $name]
    }
    append text $bodies "\}\n"
    ::etchar::files::replace $output $text
}

# SLOWEST SIDE STATE

# Each default group of an input and output pair must give, at every entry of its
# delay tables, the slowest of the pair's per-state groups of its own timing_sense
# within the arc bound (5% or 2 ps, whichever is larger). signoff's arcs check accepts a
# default group anywhere between the fastest and the slowest state when per-state
# groups stand beside it, so this check holds the rule. Beside per-state groups, every
# sense they have needs exactly one default group and a default group needs per-state
# groups of its own sense; anything else is a miss. A group there without a
# timing_sense is an error, because a reader may take its sense from the function, so
# the states it must give cannot be told. Constraint groups, and any group with neither
# cell_rise nor cell_fall, are left out; a delay arc is compared on the delay kinds it
# has, as a clear arc has cell_fall only. Returns one line a miss.
proc ::etchar::liberty::slowest_misses {path {share 0.05} {floor_seconds 2e-12}} {
    package require etchar::header
    set facts [::etchar::header::facts $path]
    set floor [expr {$floor_seconds / [unit_scale [dict get $facts time_unit]]}]
    set text [::etchar::header::read_text $path]
    set cells [regexp -all -inline {\mcell\s*\(\s*"?([^")\s]+)"?\s*\)} $text]
    if {![llength $cells]} {
        error "$path: no cell groups"
    }
    set misses {}
    foreach {- cell} $cells {
        set pairs {}
        foreach arc [::etchar::header::cell_timing $path $cell] {
            if {[regexp {^(setup_|hold_|recovery_|removal_|min_pulse_width$)} [dict get $arc timing_type]]
                    || (![dict exists $arc tables cell_rise] && ![dict exists $arc tables cell_fall])} {
                continue
            }
            dict lappend pairs [list [dict get $arc pin] [dict get $arc related_pin] \
                [dict get $arc timing_type]] $arc
        }
        dict for {pair arcs} $pairs {
            lassign $pair pin related
            if {1 ni [lmap arc $arcs {expr {[dict get $arc when] ne ""}}]} {
                continue
            }

            # groups by sense
            set defaults {}
            set states {}
            foreach arc $arcs {
                set sense [dict get $arc timing_sense]
                set group [expr {[dict get $arc when] eq "" ? "the default group"
                    : "the group when [dict get $arc when]"}]
                if {$sense eq ""} {
                    error "$path: $cell $related to $pin: $group has no timing_sense beside\
                        per-state groups, so the states it must give cannot be told"
                }
                if {$sense ni {positive_unate negative_unate non_unate}} {
                    error "$path: $cell $related to $pin: $group has timing_sense $sense, not\
                        positive_unate, negative_unate or non_unate"
                }
                if {[dict get $arc when] eq ""} {
                    dict lappend defaults $sense $arc
                } else {
                    dict lappend states $sense $arc
                }
            }

            foreach sense [lsort -unique [concat [dict keys $defaults] [dict keys $states]]] {
                set count 0
                if {[dict exists $defaults $sense]} {
                    set count [llength [dict get $defaults $sense]]
                }
                if {![dict exists $states $sense]} {
                    lappend misses "$cell $related to $pin: $count $sense default group(s) beside no\
                        per-state group of that sense"
                } elseif {$count != 1} {
                    lappend misses "$cell $related to $pin: $count $sense default groups beside\
                        [llength [dict get $states $sense]] $sense per-state groups, not one"
                } else {
                    lappend misses {*}[SlowestMisses $path $cell $related $pin \
                        [lindex [dict get $defaults $sense] 0] [dict get $states $sense] $share $floor]
                }
            }
        }
    }
    return $misses
}

# The entries of one default group that are not the slowest of the per-state groups
# given, all of its sense.
proc ::etchar::liberty::SlowestMisses {path cell related pin default states share floor} {
    set sense [dict get $default timing_sense]
    set kinds {}
    foreach kind {cell_rise cell_fall} {
        if {[dict exists $default tables $kind]} {
            lappend kinds $kind
        }
    }
    foreach state $states {
        set groups [list "the $sense default group" "the group when [dict get $state when]"]
        foreach kind {cell_rise cell_fall} {
            if {[dict exists $state tables $kind] != ($kind in $kinds)} {
                if {$kind ni $kinds} {
                    set groups [lreverse $groups]
                }
                error "$path: $cell $related to $pin: $kind stands in [lindex $groups 0]\
                    but not in [lindex $groups 1]"
            }
        }
    }
    set misses {}
    foreach kind $kinds {
        set table [dict get $default tables $kind]
        Shape $table "$path: $cell $related to $pin $kind of the $sense default group"
        foreach state $states {
            set other [dict get $state tables $kind]
            Shape $other "$path: $cell $related to $pin $kind of the group when [dict get $state when]"
            foreach key {index_1 index_2} {
                if {[dict get $other $key] ne [dict get $table $key]} {
                    error "$path: $cell $related to $pin $kind: the group when\
                        [dict get $state when] has another $key than the $sense default group"
                }
            }
        }
        set row 0
        foreach values [dict get $table values] {
            set column 0
            foreach value $values {
                set slowest ""
                foreach state $states {
                    set candidate [lindex [dict get $state tables $kind values] $row $column]
                    if {$slowest eq "" || $candidate > $slowest} {
                        set slowest $candidate
                        set when [dict get $state when]
                    }
                }
                set bound [expr {max($share * abs($slowest), $floor)}]
                if {abs($value - $slowest) > $bound} {
                    lappend misses [format "%s %s to %s %s at %s, %s: %s default %.4g, slowest side\
                        state (%s) %.4g, bound %.4g" $cell $related $pin $kind \
                        [lindex [dict get $table index_1] $row] \
                        [lindex [dict get $table index_2] $column] $sense $value $when $slowest $bound]
                }
                incr column
            }
            incr row
        }
    }
    return $misses
}

# A delay table must hold one row of values an index_1 entry, each as long as index_2.
proc ::etchar::liberty::Shape {table where} {
    foreach key {index_1 index_2} {
        if {![dict exists $table $key]} {
            error "$where has no $key"
        }
    }
    set rows [dict get $table values]
    set widths [lsort -unique [lmap row $rows {llength $row}]]
    if {[llength $rows] != [llength [dict get $table index_1]]
            || $widths ne [llength [dict get $table index_2]]} {
        error "$where is not [llength [dict get $table index_1]] rows of\
            [llength [dict get $table index_2]] values"
    }
}
