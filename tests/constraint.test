package require tcltest 2.5
namespace import ::tcltest::*

lappend ::auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib etchar]
package require etchar::constraint
package require etchar::flop

# HELPERS

proc constraint_ps {values} {
    lmap value $values {format %.6g [expr {$value * 1e12}]}
}

# A table of picoseconds from a function of related and constrained transitions in ps.
proc constraint_table {related constrained function} {
    lmap r $related {
        lmap c $constrained {expr {[$function [expr {$r * 1e12}] [expr {$c * 1e12}]] * 1e-12}}
    }
}

# The outcome of every test place against a setup-like truth (a constraint at or above
# the truth works), through the results a middle test deck reports.
proc constraint_outcomes {places truth} {
    set floor $::etchar::constraint::floor
    lmap place $places {
        lassign $place - - - r c value
        set bound [expr {[$truth [expr {$r * 1e12}] [expr {$c * 1e12}]] * 1e-12}]
        set values [dict create far 1 above [expr {$value + $floor >= $bound}] \
            below [expr {$value - $floor >= $bound}] level_start 0.003]
        etchar::constraint::outcome m.test $values 0 1.8
    }
}

# 100 ps plus a plane: bilinear interpolation holds it exactly.
proc constraint_plane {r c} {
    expr {100.0 + 0.2 * $r + 0.1 * $c}
}

# The plane with a bend along related that is 2.9 ps at the middle of its first interval
# on the first constrained grid line and -2.9 ps on the last, and nothing at the grid
# points or halfway between the constrained lines, where the cell middles lie.
proc constraint_bend {r c} {
    set pi [expr {acos(-1.0)}]
    expr {[constraint_plane $r $c] + 2.9 * sin($pi * $r / 100.0) * cos($pi * $c / 100.0)}
}

# FIRST GRID

test constraint-1.1 {tt's constraint index gives six transitions evenly spaced in their logarithm, within 3 of each other} -body {
    set grid [etchar::constraint::first_grid {10e-12 500e-12 1500e-12}]
    set ratios [lmap low [lrange $grid 0 end-1] high [lrange $grid 1 end] {expr {$high / $low <= 3.0}}]
    list [constraint_ps $grid] [lsort -unique $ratios]
} -result {{10 27.24 74.21 202.14 550.65 1500} 1}

test constraint-1.2 {a range of exactly nine takes two intervals, just past it three} -body {
    list [constraint_ps [etchar::constraint::first_grid {10e-12 90e-12}]] \
        [llength [etchar::constraint::first_grid {10e-12 90.1e-12}]]
} -result {{10 30 90} 4}

test constraint-1.3 {a narrow range still takes three transitions, so it has a second difference} -body {
    constraint_ps [etchar::constraint::first_grid {10e-12 20e-12}]
} -result {10 14.14 20}

test constraint-1.4 {an index of one value, a zero, a falling range or a garbled value fails} -body {
    lmap index {{10e-12} {0 1e-9} {1e-9 10e-12} {10e-12 x}} {
        catch {etchar::constraint::first_grid $index} message
        set message
    }
} -result {{an index of 1 value(s) has no range to grid} {index value '0' is not a positive transition} {index from 1e-9 to 10e-12 s does not rise} {index value 'x' is not a positive transition}}

test constraint-1.5 {the seeds are the ends and the middle of a first grid} -body {
    list [constraint_ps [etchar::constraint::seeds {10e-12 27.29e-12 74.47e-12 203.3e-12 554.8e-12 1500e-12}]] \
        [constraint_ps [etchar::constraint::seeds {10e-12 30e-12 90e-12}]]
} -result {{10 74.47 1500} {10 30 90}}

# ESTIMATES
# f = 2.5 x^2 has f'' = 5, so an interval of width h is off by 5 h^2 / 8 at its middle,
# which is exactly what bilinear interpolation misses there.

test constraint-2.1 {a parabola's estimate is 5 h^2 / 8 on every interval, signed by its bend} -body {
    set index {1 3 4 8}
    set up [lmap x $index {expr {2.5 * $x * $x}}]
    set down [lmap x $index {expr {-2.5 * $x * $x}}]
    list [etchar::constraint::line_estimates $index $up] [etchar::constraint::line_estimates $index $down]
} -result {{2.5 0.625 10.0} {-2.5 -0.625 -10.0}}

test constraint-2.2 {a straight line has no estimate} -body {
    etchar::constraint::line_estimates {1 3 4 8} {2 6 8 16}
} -result {0.0 0.0 0.0}

test constraint-2.3 {an inner interval takes the mean of its two second differences, an end interval its one} -body {
    # second differences 0 at x = 1 and 1 at x = 2 over unit steps
    etchar::constraint::line_estimates {0 1 2 3} {0 1 2 4}
} -result {0.0 0.0625 0.125}

test constraint-2.4 {two transitions, a line of another length or a garbled value fail} -body {
    lmap case {{{1 2} {1 2}} {{1 2 3} {1 2}} {{1 2 3} {1 2 y}}} {
        catch {etchar::constraint::line_estimates {*}$case} message
        set message
    }
} -result {{an index of 2 value(s) has no second difference} {a line of 2 value(s) over an index of 3} {table value 'y' is not a number}}

test constraint-2.5 {an axis's estimate is the largest over the other axis's lines, in either order} -body {
    set flat {0.0 0.0}
    set bent {1.0 -2.0}
    list [etchar::constraint::worst [list $flat $bent]] [etchar::constraint::worst [list $bent $flat]] \
        [etchar::constraint::worst {{-3 1} {2 -1}}]
} -result {{1.0 2.0} {1.0 2.0} {3 1}}

# PLACEMENT

test constraint-3.1 {an interval just past 0.8 ps splits in two, just under stays; four times 0.8 splits in two, just past in three} -body {
    etchar::constraint::parts {0.81e-12 0.79e-12 3.2e-12 3.21e-12}
} -result {2 1 2 3}

test constraint-3.2 {past the entry limit the parts go to the largest estimates, the same in both orders} -body {
    # alone they would take 10, 6 and 3 parts, 20 transitions in all
    set forward [etchar::constraint::parts {80e-12 21e-12 3.3e-12}]
    set backward [etchar::constraint::parts {3.3e-12 21e-12 80e-12}]
    list $forward $backward [expr {1 + [::tcl::mathop::+ {*}$forward]}]
} -result {{8 5 2} {2 5 8} 16}

test constraint-3.3 {an index splits evenly into its parts; a wrong count fails} -body {
    list [constraint_ps [etchar::constraint::split_index {0 10e-12 40e-12 100e-12} {1 2 3}]] \
        [catch {etchar::constraint::split_index {0 10e-12} {1 2}} message] $message
} -result {{0 10 25 40 60 80 100} 1 {2 part counts for 1 intervals}}

# 8 ps over (r / 100 ps)^2 along related and a line along constrained, so related's
# intervals of 100 ps are off by 2 ps and constrained's by nothing.
proc constraint_related_bend {r c} {
    expr {8.0 * ($r / 100.0) * ($r / 100.0) + 0.1 * $c}
}

proc constraint_constrained_bend {r c} {
    constraint_related_bend $c $r
}

test constraint-3.4 {curvature along one axis splits that axis only, in both orders} -body {
    set index {0 100e-12 200e-12 300e-12}
    set one [etchar::constraint::place $index $index [constraint_table $index $index constraint_related_bend]]
    set other [etchar::constraint::place $index $index [constraint_table $index $index constraint_constrained_bend]]
    list [lmap axis $one {constraint_ps $axis}] [lmap axis $other {constraint_ps $axis}]
} -result {{{0 50 100 150 200 250 300} {0 100 200 300}} {{0 100 200 300} {0 50 100 150 200 250 300}}}

# A parabola along related whose two 1 ns intervals each estimate E ps, and a line
# along constrained. At the entry limit of 16 they take 8 and 7 parts, so E / 49 is left.
proc constraint_steep {estimate} {
    set index {0 1000e-12 2000e-12}
    set a [expr {4.0 * $estimate / 1e6}]
    list $index [lmap r {0 1000 2000} {lmap c {0 1000 2000} {expr {($a * $r * $r + 0.1 * $c) * 1e-12}}}]
}

test constraint-3.5 {a table that would still estimate just past 1.6 ps at the entry limit is refused, just under it is placed} -body {
    lassign [constraint_steep [expr {1.61 * 49}]] index past
    lassign [constraint_steep [expr {1.59 * 49}]] index under
    list [etchar::constraint::unplaceable "setup_rising of D rise_constraint" $index $index $past] \
        [etchar::constraint::unplaceable "setup_rising of D rise_constraint" $index $index $under] \
        [llength [lindex [etchar::constraint::place $index $index $under] 0]]
} -result {{setup_rising of D rise_constraint needs 21 related transitions for 0.8 ps an interval, and with 16 one interval still estimates 1.61 ps, past the 1.6 ps its tests allow} {} 16}

test constraint-3.6 {the estimate left after splitting is the largest over the intervals, in either order} -body {
    list [format %.3g [etchar::constraint::left {4.0 9.0} {2 2}]] [format %.3g [etchar::constraint::left {9.0 4.0} {2 2}]] \
        [etchar::constraint::wanted {0.8e-12 0.81e-12}]
} -result {2.25 2.25 {1 2}}

# ACCEPTANCE TESTS

test constraint-4.1 {a 2 by 3 table is tested at two cell middles, three related and four constrained midpoints} -body {
    set places [etchar::constraint::test_places {10e-12 30e-12} {10e-12 20e-12 40e-12} \
        {{1e-12 3e-12 8e-12} {2e-12 6e-12 7e-12}}]
    set kinds {}
    foreach place $places {
        dict incr kinds [lindex $place 0]
    }
    set first_cell [lsearch -inline -index 0 $places cell]
    set last_line [lindex [lsearch -all -inline -index 0 $places constrained] end]
    list $kinds [lrange $first_cell 0 2] [constraint_ps [lrange $first_cell 3 5]] \
        [lrange $last_line 0 2] [constraint_ps [lrange $last_line 3 5]]
} -result {{related 3 constrained 4 cell 2} {cell 0 0} {20 15 3} {constrained 1 1} {30 30 6.5}}

test constraint-4.2 {a table whose shape does not fit its indices fails} -body {
    etchar::constraint::test_places {10e-12 30e-12} {10e-12 20e-12 40e-12} {{1e-12 3e-12} {2e-12 6e-12}}
} -returnCodes error -result {a table of 2 rows for 2 by 3 transitions}

test constraint-4.3 {two tests at one place against different values have different ids} -body {
    set a [etchar::constraint::test_id setup rise 50e-12 50e-12 101e-12]
    set b [etchar::constraint::test_id setup rise 50e-12 50e-12 102.5e-12]
    list $a [expr {$a ne $b}]
} -result {m.setup.rise.50_50_101 1}

test constraint-4.4 {searches and tests at 10.5 and 2 ps and at 10 and 5.2 ps have names of their own} -body {
    list [etchar::sequential::search_id setup rise 10.5e-12 2e-12] \
        [etchar::sequential::search_id setup rise 10e-12 5.2e-12] \
        [etchar::constraint::test_id setup rise 10.5e-12 2e-12 30e-12] \
        [etchar::constraint::test_id setup rise 10e-12 5.2e-12 30e-12] \
        [etchar::sequential::clear_id RESET_B 0 10.5e-12 2e-15] \
        [etchar::sequential::clear_id RESET_B 0 10e-12 5.2e-15]
} -result {s.setup.rise.10.5_2 s.setup.rise.10_5.2 m.setup.rise.10.5_2_30 m.setup.rise.10_5.2_30 r.RESET_B.0.10.5_2 r.RESET_B.0.10_5.2}

test constraint-5.1 {a test holds where above works and below fails, is high where below works, low where above fails} -body {
    lmap pair {{1 0} {1 1} {0 0} {0 1}} {
        lassign $pair above below
        etchar::constraint::outcome m.x [dict create far 1 above $above below $below level_start 0.004] 0 1.8
    }
} -result {holds high low both}

test constraint-5.2 {a missing or garbled result, a far end that fails or a wrong start fails naming the point} -body {
    lmap values {{far 1 above 1 level_start 0.004} {far 1 above 1 below x level_start 0.004}
            {far 0 above 1 below 0 level_start 0.004} {far 1 above 1 below 0 level_start 1.2}} {
        catch {etchar::constraint::outcome m.x $values 0 1.8} message
        set message
    }
} -match glob -result {{point m.x has no below} {point m.x: below is 'x', not a number} {point m.x: the flop fails at the far end} {point m.x: the output starts at 1.2 V*}}

# MISSES

test constraint-6.1 {a grid line's miss splits its own interval} -body {
    list [etchar::constraint::explain {related 1 2} low {} {}] \
        [etchar::constraint::explain {constrained 1 2} high {} {}]
} -result {{1 {}} {{} 2}}

# Signed estimates a line: along related one line a column, each an interval of rows;
# along constrained one line a row, each an interval of columns.
test constraint-6.2 {a cell's miss splits the one axis whose estimate has its sign, in both orders} -body {
    set up {{1.0} {1.0}}
    set down {{-1.0} {-1.0}}
    list [etchar::constraint::explain {cell 0 0} high $up $down] \
        [etchar::constraint::explain {cell 0 0} high $down $up] \
        [etchar::constraint::explain {cell 0 0} low $up $down] \
        [etchar::constraint::explain {cell 0 0} low $down $up]
} -result {{0 {}} {{} 0} {{} 0} {0 {}}}

test constraint-6.3 {where both axes have the miss's sign the larger splits, in both orders} -body {
    set more {{0.74} {0.76}}
    set less {{0.48} {0.46}}
    list [etchar::constraint::explain {cell 0 0} high $more $less] \
        [etchar::constraint::explain {cell 0 0} high $less $more]
} -result {{0 {}} {{} 0}}

test constraint-6.4 {a cell's miss that neither axis explains, or both equally, splits both} -body {
    set up {{1.0} {1.0}}
    set flat {{0.0} {0.0}}
    list [etchar::constraint::explain {cell 0 0} high $up $up] \
        [etchar::constraint::explain {cell 0 0} low $up $up] \
        [etchar::constraint::explain {cell 0 0} low $flat $flat] \
        [etchar::constraint::explain {cell 0 0} both $up $up]
} -result {{0 0} {0 0} {0 0} {0 0}}

test constraint-6.5 {a bend of 2.9 ps on a grid line that the cell middles miss by nothing is caught by its grid-line test alone} -body {
    set index {0 100e-12 200e-12}
    set table [constraint_table $index $index constraint_plane]
    set places [etchar::constraint::test_places $index $index $table]
    set middles [lsearch -all -inline -index 0 $places cell]
    set only [etchar::constraint::misses setup $index $index $table $middles \
        [constraint_outcomes $middles constraint_bend]]
    set all [etchar::constraint::misses setup $index $index $table $places \
        [constraint_outcomes $places constraint_bend]]
    list [etchar::constraint::place $index $index $table] $only [lrange $all 0 1] [lindex $all 2]
} -result {{{0 100e-12 200e-12} {0 100e-12 200e-12}} {{} {} {}} {{0 1} {}} {setup at 50 ps and 0 ps edges (related line test): table 110 ps, the flop fails at 111.6 ps}}

test constraint-6.6 {outcomes that do not match the tests fail} -body {
    set index {0 100e-12 200e-12}
    set table [constraint_table $index $index constraint_plane]
    etchar::constraint::misses setup $index $index $table [etchar::constraint::test_places $index $index $table] {holds}
} -returnCodes error -result {1 outcomes for 16 tests}

test constraint-6.7 {a search result that is missing or garbled fails naming the point} -body {
    set context [dict create corner {vdd 1.8}]
    set id [etchar::sequential::search_id setup rise 10e-12 10e-12]
    set good [dict create value 60e-12 fail 59.95e-12 width 0.05e-12 outcome 1 steps 9 \
        reference 200e-12 level_start 0.003]
    lmap results [list {} [dict create $id [dict replace $good value 6x]]] {
        catch {etchar::flop::SideTable $context setup rise {10e-12} {10e-12} $results} message
        set message
    }
} -result {{point s.setup.rise.10_10 has no result} {point s.setup.rise.10_10: value is '6x', not a number}}

# INTERPOLATION
# Rows 1 2 4, columns 10 20 50, every entry different.

set constraint_corners {{1.0 3.0 8.0} {2.0 6.0 7.0} {5.0 9.0 15.0}}

test constraint-7.1 {off the grid in the first interval of both axes} -body {
    # top 1 + 0.4 * 2 = 1.8, bottom 2 + 0.4 * 4 = 3.6, halfway 2.7
    format %.6g [etchar::constraint::Interpolate {1 2 4} {10 20 50} $constraint_corners 1.5 14]
} -result 2.7

test constraint-7.2 {in the last interval of both axes} -body {
    # top 6 + 0.5 * 1 = 6.5, bottom 9 + 0.5 * 6 = 12, halfway 9.25
    format %.6g [etchar::constraint::Interpolate {1 2 4} {10 20 50} $constraint_corners 3 35]
} -result 9.25

test constraint-7.3 {beyond the last index the last interval extends} -body {
    # across 1.5: top 6 + 1.5 = 7.5, bottom 9 + 9 = 18; weight 1.5: 7.5 + 15.75
    format %.6g [etchar::constraint::Interpolate {1 2 4} {10 20 50} $constraint_corners 5 65]
} -result 23.25

test constraint-7.4 {with no columns the interpolation runs along rows} -body {
    set table {{4.0} {7.0} {13.0}}
    list [format %.6g [etchar::constraint::Interpolate {1 2 4} {} $table 1.25 ""]] \
        [format %.6g [etchar::constraint::Interpolate {1 2 4} {} $table 3 ""]]
} -result {4.75 10}

test constraint-7.5 {an index of one value cannot be interpolated} -body {
    etchar::constraint::Bracket {40e-12} 30e-12
} -returnCodes error -result {an index of 1 value(s) cannot be interpolated}

# PULSE WIDTHS

test constraint-8.1 {a pulse width table starts with ten transitions evenly spaced in their square root, the ends kept} -body {
    set spread [etchar::constraint::Spread {1e-12 30e-12 100e-12}]
    list [lindex $spread 0] [lindex $spread end] [constraint_ps $spread]
} -result {1e-12 100e-12 {1 4 9 16 25 36 49 64 81 100}}

test constraint-8.2 {an empty index stays empty} -body {
    etchar::constraint::Spread {}
} -result {}

test constraint-8.3 {a pulse width interval whose middle misses by just past the floor splits, just under does not} -body {
    set grid [dict create rise_constraint {{100e-12} {120e-12} {140e-12}}]
    set middle [dict create rise_constraint {{111.61e-12} {128.41e-12}}]
    lassign [etchar::constraint::pulse_misses "min_pulse_width of CLK" {10e-12 50e-12 90e-12} $grid \
        $middle {apply {{row} {expr {$row * 40e-12 + 30e-12}}}}] rows worst
    list [constraint_ps $rows] $worst
} -result {30 {min_pulse_width of CLK rise_constraint: table 110 ps, simulated 111.6 ps}}

if {[info script] eq $::argv0} {
    cleanupTests
}
