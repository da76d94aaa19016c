package require tcltest 2.5
namespace import ::tcltest::*

lappend ::auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib etchar]
package require etchar::bisect

# PLACES

# The interval of an index that holds value strictly inside, or none.
proc bisect_interval {index value} {
    for {set at 0} {$at < [llength $index] - 1} {incr at} {
        if {$value > [lindex $index $at] && $value < [lindex $index [expr {$at + 1}]]} {
            return $at
        }
    }
    return none
}

test bisect-1.1 {four places, each strictly inside an interval of both indices, one in both last intervals} -body {
    set index_1 {12e-12 45e-12 210e-12 640e-12 1500e-12}
    set index_2 {18e-12 95e-12 330e-12 1200e-12}
    set intervals [lmap place [etchar::bisect::places $index_1 $index_2] {
        lassign $place related constrained
        list [bisect_interval $index_1 $related] [bisect_interval $index_2 $constrained]
    }]
    list [llength $intervals] [lsearch -all $intervals *none*] [expr {{3 2} in $intervals}]
} -result {4 {} 1}

test bisect-1.2 {on indices of two values every place lies inside their one interval} -body {
    lmap place [etchar::bisect::places {30e-12 700e-12} {25e-12 900e-12}] {
        lassign $place related constrained
        list [bisect_interval {30e-12 700e-12} $related] [bisect_interval {25e-12 900e-12} $constrained]
    }
} -result {{0 0} {0 0} {0 0} {0 0}}

test bisect-1.3 {an index of one value is refused on either axis} -body {
    list [catch {etchar::bisect::places {60e-12} {25e-12 900e-12}} message] $message \
        [catch {etchar::bisect::places {30e-12 700e-12} {80e-12}}]
} -result {1 {an index of 1 value(s) has no interval to check} 1}

# COMPARISON
# The bound is 2 ps.

test bisect-2.1 {an error just past the bound is a miss, just inside is not} -body {
    lassign [etchar::bisect::compare {{"hold fall" 40e-12 42.001e-12} {"setup rise" 75e-12 73.001e-12}}] \
        worst worst_error misses
    list $worst [format %.4g [expr {$worst_error * 1e12}]] $misses
} -result {{hold fall} 2.001 {{hold fall}}}

test bisect-2.2 {the worst row is the same in both orders} -body {
    set rows {{"recovery rise" -31e-12 -29.6e-12} {"removal rise" 54e-12 54.3e-12}}
    list [lindex [etchar::bisect::compare $rows] 0] [lindex [etchar::bisect::compare [lreverse $rows]] 0] \
        [lindex [etchar::bisect::compare $rows] 2]
} -result {{recovery rise} {recovery rise} {}}

test bisect-2.3 {a value that is not a number fails} -body {
    etchar::bisect::compare {{"setup fall" 18e-12 failed}}
} -returnCodes error -result {setup fall: 'failed' is not a number}

test bisect-2.4 {a row of the wrong length fails} -body {
    etchar::bisect::compare {{"setup fall" 18e-12 19e-12} {"hold rise" 23e-12}}
} -returnCodes error -match glob -result {a comparison row needs a label and two values*}

test bisect-2.5 {no rows fail} -body {
    etchar::bisect::compare {}
} -returnCodes error -result {no points to compare}

# BISECTED VALUES

proc bisect_point {args} {
    dict merge [dict create value 37e-12 width 0.06e-12 bracketed 2] $args
}

test bisect-3.1 {a closed bisection bracketed at both ends gives its value} -body {
    format %.6g [expr {[etchar::bisect::value b.setup.rise.31.7 [bisect_point]] * 1e12}]
} -result 37

test bisect-3.2 {bracketed 1, 0 and 5 fail with their own message} -body {
    set messages [lmap bracketed {1 0 5} {
        list [catch {etchar::bisect::value b.hold.fall.31.7 [bisect_point bracketed $bracketed]} message] $message
    }]
    list [lsort -unique [lmap pair $messages {lindex $pair 0}]] \
        [llength [lsort -unique [lmap pair $messages {lindex $pair 1}]]] [lindex $messages 2 1]
} -result {1 3 {point b.hold.fall.31.7: bracketed is 5, not 0, 1 or 2}}

test bisect-3.3 {a missing key fails} -body {
    etchar::bisect::value b.hold.fall.31.7 [dict remove [bisect_point] width]
} -returnCodes error -result {point b.hold.fall.31.7 has no width}

test bisect-3.4 {a value that is not a number fails} -body {
    etchar::bisect::value b.hold.fall.31.7 [bisect_point value failed]
} -returnCodes error -result {point b.hold.fall.31.7: value is 'failed', not a number}

test bisect-3.5 {a width just past 1.001 times the tolerance fails, just inside passes} -body {
    list [catch {etchar::bisect::value b.removal.rise.31.7 [bisect_point width 1.0009e-13]}] \
        [catch {etchar::bisect::value b.removal.rise.31.7 [bisect_point width 1.0011e-13]} message] $message
} -result {0 1 {point b.removal.rise.31.7: the bisection ended with a bracket of 1.0011e-13 s}}

if {[info script] eq $::argv0} {
    cleanupTests
}
