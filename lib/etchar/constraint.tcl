package require etchar::reduce 0.1
package require etchar::sequential 0.1
package provide etchar::constraint 0.1

namespace eval ::etchar::constraint {
    variable target 0.8e-12      ;# placement: an interval's bilinear estimate at most this
    variable floor 1.6e-12       ;# acceptance: a test holds the table within this
    variable largest 16          ;# entries an index may grow to
    variable rounds 3            ;# acceptance rounds that may split intervals after placement
    # Neighbouring transitions of the first grid lie at most this factor apart. A review
    # run at hd ss_n40C_1v28 found the tables' shape between about 10 and 700 ps of edge,
    # where a grid even in the square root leaves one interval from 10 to 277 ps, so the
    # first grid is spaced evenly in the logarithm.
    variable ratio 3.0
    variable resolution 1e-14    ;# transitions lie on the decks' 10 fs grid
    variable spread 10           ;# transitions a pulse width table starts with
}

# FIRST GRID

# Transitions from the first to the last value of a kit index, spaced evenly in their
# logarithm, with as few intervals as keep neighbours within ratio of each other and
# at least two, so that every axis has a second difference.
proc ::etchar::constraint::first_grid {index} {
    variable ratio
    if {[llength $index] < 2} {
        error "an index of [llength $index] value(s) has no range to grid"
    }
    set low [lindex $index 0]
    set high [lindex $index end]
    foreach value [list $low $high] {
        if {![string is double -strict $value] || $value <= 0} {
            error "index value '$value' is not a positive transition"
        }
    }
    if {$high <= $low} {
        error "index from $low to $high s does not rise"
    }
    set count [expr {max(2, int(ceil(log($high / $low) / log($ratio) - 1e-9)))}]
    set result [list $low]
    for {set step 1} {$step < $count} {incr step} {
        lappend result [Round [expr {$low * pow($high / $low, double($step) / $count)}]]
    }
    lappend result $high
}

# The first grid's rows or columns that are searched without a guess: its ends and
# middle. The others take their guesses from these.
proc ::etchar::constraint::seeds {index} {
    set last [expr {[llength $index] - 1}]
    lsort -unique -real [list [lindex $index 0] [lindex $index [expr {$last / 2}]] [lindex $index end]]
}

proc ::etchar::constraint::Round {seconds} {
    variable resolution
    expr {round($seconds / $resolution) * $resolution}
}

# Transitions from the first to the last of an index, spaced evenly in their square
# root, for a pulse width table; an empty index stays empty.
proc ::etchar::constraint::Spread {index} {
    variable spread
    if {![llength $index]} {
        return {}
    }
    set first [expr {sqrt([lindex $index 0])}]
    set last [expr {sqrt([lindex $index end])}]
    set result {}
    for {set step 0} {$step < $spread} {incr step} {
        set root [expr {$first + ($last - $first) * $step / double($spread - 1)}]
        lappend result [expr {$step == $spread - 1 ? [lindex $index end] : $root * $root}]
    }
    lset result 0 [lindex $index 0]
    return $result
}

# ESTIMATES

# The signed second derivative at an inner point of a line from its two neighbours.
proc ::etchar::constraint::Second {index values point} {
    lassign [lrange $index [expr {$point - 1}] [expr {$point + 1}]] x0 x1 x2
    lassign [lrange $values [expr {$point - 1}] [expr {$point + 1}]] y0 y1 y2
    expr {2.0 * (($y2 - $y1) / ($x2 - $x1) - ($y1 - $y0) / ($x1 - $x0)) / ($x2 - $x0)}
}

# The signed bilinear error of each interval of one grid line, h^2 f'' / 8: the table
# less the truth at the interval's middle, positive where the line bends upwards.
# f'' is the mean of the second differences at the interval's two ends, or the one
# that exists at an end interval, which is the centred estimate at its middle.
proc ::etchar::constraint::line_estimates {index values} {
    set count [llength $index]
    if {$count < 3} {
        error "an index of $count value(s) has no second difference"
    }
    if {[llength $values] != $count} {
        error "a line of [llength $values] value(s) over an index of $count"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "table value '$value' is not a number"
        }
    }
    set result {}
    for {set interval 0} {$interval < $count - 1} {incr interval} {
        set seconds {}
        foreach point [list $interval [expr {$interval + 1}]] {
            if {$point >= 1 && $point <= $count - 2} {
                lappend seconds [Second $index $values $point]
            }
        }
        set curvature [expr {[::tcl::mathop::+ {*}$seconds] / double([llength $seconds])}]
        set width [expr {[lindex $index [expr {$interval + 1}]] - [lindex $index $interval]}]
        lappend result [expr {$width * $width * $curvature / 8.0}]
    }
    return $result
}

# The lines of a table along one axis: along related, one line a column.
proc ::etchar::constraint::lines {table axis} {
    if {$axis eq "related"} {
        set columns [llength [lindex $table 0]]
        return [lmap column [Count $columns] {lmap row $table {lindex $row $column}}]
    }
    return $table
}

proc ::etchar::constraint::Count {count} {
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result $index
    }
    return $result
}

# Signed estimates of one axis of a table: a list a grid line of the other axis, each
# a value an interval.
proc ::etchar::constraint::estimates {related constrained table axis} {
    set index [expr {$axis eq "related" ? $related : $constrained}]
    lmap line [lines $table $axis] {line_estimates $index $line}
}

# The largest magnitude over the grid lines of each interval of an axis.
proc ::etchar::constraint::worst {estimates} {
    set result [lmap value [lindex $estimates 0] {expr {abs($value)}}]
    foreach line [lrange $estimates 1 end] {
        set result [lmap mine $result theirs $line {expr {max($mine, abs($theirs))}}]
    }
    return $result
}

# PLACEMENT

# The parts each interval is split into: as many as bring its estimate to the target
# (the estimate falls with the square of the width). Where the index would pass the
# entry limit, parts go one at a time to the interval whose estimate is then the
# largest, so that the acceptance tests judge the best index the limit allows.
proc ::etchar::constraint::parts {worst} {
    variable largest
    set wanted [wanted $worst]
    if {[::tcl::mathop::+ 1 {*}$wanted] <= $largest} {
        return $wanted
    }
    set given [lmap estimate $worst {expr {1}}]
    set left [expr {$largest - 1 - [llength $worst]}]
    while {$left > 0} {
        # a tie goes to the larger estimate, so that the order of the intervals does not
        # decide
        set best -1
        set best_now 0.0
        set best_estimate 0.0
        set index 0
        foreach estimate $worst have $given want $wanted {
            set now [expr {$estimate / ($have * $have)}]
            if {$have < $want && ($now > $best_now
                    || ($now == $best_now && $estimate > $best_estimate))} {
                set best $index
                set best_now $now
                set best_estimate $estimate
            }
            incr index
        }
        if {$best < 0} {
            break
        }
        lset given $best [expr {[lindex $given $best] + 1}]
        incr left -1
    }
    return $given
}

# The parts each interval needs to bring its estimate to the target.
proc ::etchar::constraint::wanted {worst} {
    variable target
    lmap estimate $worst {
        expr {$estimate > $target ? int(ceil(sqrt($estimate / $target) - 1e-9)) : 1}
    }
}

# The largest estimate left once each interval is split into its parts.
proc ::etchar::constraint::left {worst parts} {
    set result 0.0
    foreach estimate $worst count $parts {
        set result [expr {max($result, $estimate / ($count * $count))}]
    }
    return $result
}

# Why a table cannot be placed within the entry limit, or empty where it can: an axis
# that would still estimate more than the floor at the limit. Its grid-line tests would
# miss there, so the table is refused before they run (at hd ss_n40C_1v28 the searches
# and tests of a table that cannot pass cost about an hour of CPU each).
proc ::etchar::constraint::unplaceable {name related constrained table} {
    variable floor
    variable largest
    set reasons {}
    foreach axis {related constrained} {
        set worst [worst [estimates $related $constrained $table $axis]]
        set parts [parts $worst]
        set remaining [left $worst $parts]
        if {$remaining > $floor} {
            lappend reasons [format "%s needs %d %s transitions for %.2g ps an interval, and\
                with %d one interval still estimates %.3g ps, past the %.2g ps its tests allow" \
                $name [::tcl::mathop::+ 1 {*}[wanted $worst]] $axis [expr {$::etchar::constraint::target * 1e12}] \
                $largest [expr {$remaining * 1e12}] [expr {$floor * 1e12}]]
        }
    }
    join $reasons "; "
}

# An index with each interval split evenly into its parts.
proc ::etchar::constraint::split_index {index parts} {
    if {[llength $parts] != [llength $index] - 1} {
        error "[llength $parts] part counts for [expr {[llength $index] - 1}] intervals"
    }
    set result [list [lindex $index 0]]
    foreach low [lrange $index 0 end-1] high [lrange $index 1 end] count $parts {
        for {set part 1} {$part < $count} {incr part} {
            lappend result [Round [expr {$low + ($high - $low) * $part / double($count)}]]
        }
        lappend result $high
    }
    return $result
}

# The placed indices of a table searched on its first grid: each axis split where its
# estimate exceeds the target.
proc ::etchar::constraint::place {related constrained table} {
    list [split_index $related [parts [worst [estimates $related $constrained $table related]]]] \
        [split_index $constrained [parts [worst [estimates $related $constrained $table constrained]]]]
}

# ACCEPTANCE TESTS

# The places where a table is tested: the middle of every grid cell, and the middle of
# every interval of every grid line, each with the table's value there. A place is
# {kind row column related constrained value}: kind cell for the cell between rows row
# and row + 1 and columns column and column + 1, related for the interval between rows
# row and row + 1 on column column, constrained for the interval between columns column
# and column + 1 on row row.
proc ::etchar::constraint::test_places {related constrained table} {
    set rows [llength $related]
    set columns [llength $constrained]
    if {[llength $table] != $rows || [lsort -unique [lmap row $table {llength $row}]] ne $columns} {
        error "a table of [llength $table] rows for $rows by $columns transitions"
    }
    set places {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set here [lindex $table $row $column]
            set r [lindex $related $row]
            set c [lindex $constrained $column]
            if {$row < $rows - 1} {
                set below [expr {$row + 1}]
                set r_middle [expr {($r + [lindex $related $below]) / 2.0}]
                lappend places [list related $row $column $r_middle $c \
                    [expr {($here + [lindex $table $below $column]) / 2.0}]]
            }
            if {$column < $columns - 1} {
                set right [expr {$column + 1}]
                set c_middle [expr {($c + [lindex $constrained $right]) / 2.0}]
                lappend places [list constrained $row $column $r $c_middle \
                    [expr {($here + [lindex $table $row $right]) / 2.0}]]
            }
            if {$row < $rows - 1 && $column < $columns - 1} {
                lappend places [list cell $row $column $r_middle $c_middle \
                    [::etchar::reduce::Centre $table $row $column]]
            }
        }
    }
    return $places
}

# A test's id names its place and the value it tests, because a grid line added at a
# cell's middle puts a line's test where the cell's was, against another value.
proc ::etchar::constraint::test_id {kind which related constrained value} {
    format "m.%s.%s.%.6g_%.6g_%.6g" $kind $which [expr {$related * 1e12}] \
        [expr {$constrained * 1e12}] [expr {$value * 1e12}]
}

# The outcome of one test from its results: holds where the value plus the floor
# works and the value less the floor does not; high where the value less the floor
# works (the table lies above the flop's constraint), low where the value plus the
# floor fails (below it), both where both happen. A far end that fails, a wrong start
# or a missing or non-numeric result is an error naming the point.
proc ::etchar::constraint::outcome {id values start vdd} {
    ::etchar::sequential::checked $id $values [::etchar::sequential::middle_keys] $start $vdd
    if {round([dict get $values far]) != 1} {
        error "point $id: the flop fails at the far end"
    }
    set above [expr {round([dict get $values above]) == 1}]
    set below [expr {round([dict get $values below]) == 1}]
    if {$above && !$below} {
        return holds
    }
    if {!$above && $below} {
        return both
    }
    expr {$below ? "high" : "low"}
}

# The intervals a missed test splits, as {related_intervals constrained_intervals}. A
# grid line's test splits its own interval. A cell's test splits the axis whose signed
# estimate at the cell (the mean over its two bounding lines) explains the miss: the one
# of the miss's sign, or the larger where both are. Where neither is, or they are
# equal, both axes split. hdll's recovery at tt missed a cell's middle by more than
# 1.6 ps where both axes bent the same way (0.74 ps estimated on the release axis,
# 0.48 ps on the clock axis), and splitting both took the clock axis past 16.
proc ::etchar::constraint::explain {place outcome along_related along_constrained} {
    lassign $place kind row column
    switch -- $kind {
        related {return [list [list $row] {}]}
        constrained {return [list {} [list $column]]}
        cell {}
        default {error "unknown test kind '$kind'"}
    }
    set sign [switch -- $outcome {high {expr {1}} low {expr {-1}} default {expr {0}}}]
    set across_related [expr {([lindex $along_related $column $row]
        + [lindex $along_related [expr {$column + 1}] $row]) / 2.0}]
    set across_constrained [expr {([lindex $along_constrained $row $column]
        + [lindex $along_constrained [expr {$row + 1}] $column]) / 2.0}]
    set related_share [expr {max(0.0, $sign * $across_related)}]
    set constrained_share [expr {max(0.0, $sign * $across_constrained)}]
    if {$related_share > $constrained_share} {
        return [list [list $row] {}]
    }
    if {$constrained_share > $related_share} {
        return [list {} [list $column]]
    }
    list [list $row] [list $column]
}

# The misses of a table's tests: {related_intervals constrained_intervals first_miss},
# the intervals sorted, the first miss as text. outcomes: one per place, in order.
proc ::etchar::constraint::misses {name related constrained table places outcomes} {
    if {[llength $places] != [llength $outcomes]} {
        error "[llength $outcomes] outcomes for [llength $places] tests"
    }
    set along_related [estimates $related $constrained $table related]
    set along_constrained [estimates $related $constrained $table constrained]
    set rows {}
    set columns {}
    set first ""
    foreach place $places outcome $outcomes {
        if {$outcome eq "holds"} {
            continue
        }
        lassign [explain $place $outcome $along_related $along_constrained] more_rows more_columns
        lappend rows {*}$more_rows
        lappend columns {*}$more_columns
        if {$first eq ""} {
            lassign $place kind - - r c value
            set floor $::etchar::constraint::floor
            set text [switch -- $outcome {
                high {format "works at %.4g ps" [expr {($value - $floor) * 1e12}]}
                low {format "fails at %.4g ps" [expr {($value + $floor) * 1e12}]}
                both {format "fails at %.4g ps and works at %.4g ps" \
                    [expr {($value + $floor) * 1e12}] [expr {($value - $floor) * 1e12}]}
            }]
            set first [format "%s at %.4g ps and %.4g ps edges (%s test): table %.4g ps, the flop %s" \
                $name [expr {$r * 1e12}] [expr {$c * 1e12}] \
                [dict get {cell "cell middle" related "related line" constrained "constrained line"} $kind] \
                [expr {$value * 1e12}] $text]
        }
    }
    list [lsort -unique -integer $rows] [lsort -unique -integer $columns] $first
}

# INTERPOLATION

# Bilinear interpolation in a table over rows and columns, or linear over rows where the
# columns are empty; a point outside takes the last interval.
proc ::etchar::constraint::Interpolate {rows columns table row column} {
    lassign [Bracket $rows $row] low high weight
    if {![llength $columns]} {
        set a [lindex $table $low 0]
        set b [lindex $table $high 0]
        return [expr {$a + $weight * ($b - $a)}]
    }
    lassign [Bracket $columns $column] left right across
    set top [expr {[lindex $table $low $left] + $across * ([lindex $table $low $right] - [lindex $table $low $left])}]
    set bottom [expr {[lindex $table $high $left] + $across * ([lindex $table $high $right] - [lindex $table $high $left])}]
    expr {$top + $weight * ($bottom - $top)}
}

proc ::etchar::constraint::Bracket {index value} {
    set count [llength $index]
    if {$count < 2} {
        error "an index of $count value(s) cannot be interpolated"
    }
    set at 0
    while {$at < $count - 2 && $value > [lindex $index [expr {$at + 1}]]} {
        incr at
    }
    set low [lindex $index $at]
    set high [lindex $index [expr {$at + 1}]]
    list $at [expr {$at + 1}] [expr {($value - $low) / double($high - $low)}]
}

# PULSE WIDTHS

# Where a pulse width table misses its searched middle by more than the floor, the
# interval gains its middle, and its kink where it has one (Split). Returns the
# transitions to add and the worst miss. grid and middle: kind -> one value a row.
proc ::etchar::constraint::pulse_misses {name related grid middle split} {
    variable floor
    set rows {}
    set worst ""
    set worst_error 0.0
    dict for {kind values} $grid {
        set inside [dict get $middle $kind]
        for {set row 0} {$row < [llength $values] - 1} {incr row} {
            set low [lindex $values $row 0]
            set high [lindex $values [expr {$row + 1}] 0]
            set simulated [lindex $inside $row 0]
            set error [expr {abs(($low + $high) / 2.0 - $simulated)}]
            if {$error > $floor} {
                lappend rows {*}[{*}$split $row]
                if {$error > $worst_error} {
                    set worst_error $error
                    set worst "$name $kind: table [format %.4g [expr {($low + $high) / 2e-12}]] ps,\
                        simulated [format %.4g [expr {$simulated * 1e12}]] ps"
                }
            }
        }
    }
    list [lsort -unique -real $rows] $worst
}

# Where a pulse width changes between an interval's ends from a width of its own to the
# shortest full-swing pulse, which is linear in the transition, the interval is split
# where the line through the two widths below it meets that shortest pulse, so that both
# parts are smooth. The interval is split in its middle too, because the table that
# misses may be another one of the group (hdll's CLK low pulse missed by 2.1 ps where
# the high pulse's kink took every split).
proc ::etchar::constraint::Split {facts active entries related grid row} {
    set low [lindex $related $row]
    set high [lindex $related [expr {$row + 1}]]
    set middle [expr {($low + $high) / 2.0}]
    if {$row < 1} {
        return $middle
    }
    set result [list $middle]
    foreach {table rows} $grid {
        set before [lindex $rows [expr {$row - 1}] 0]
        set here [lindex $rows $row 0]
        set there [lindex $rows [expr {$row + 1}] 0]
        set kind [lindex [lsearch -index 0 -inline $entries $table] 1]
        set short_low [::etchar::sequential::Shortest $facts $kind $active $low]
        set short_high [::etchar::sequential::Shortest $facts $kind $active $high]
        if {abs($there - $short_high) > 1e-14 || abs($here - $short_low) < 1e-14} {
            continue
        }
        # the width along the line through the two entries below, the shortest pulse linear
        set slope [expr {($here - $before) / ($low - [lindex $related [expr {$row - 1}]])}]
        set edge [expr {($short_high - $short_low) / ($high - $low)}]
        if {abs($edge - $slope) < 1e-12} {
            continue
        }
        set cross [expr {$low + ($here - $short_low) / ($edge - $slope)}]
        if {$cross > $low && $cross < $high} {
            lappend result $cross
        }
    }
    return $result
}
