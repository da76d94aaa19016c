package require tcltest 2.5
namespace import ::tcltest::*

set steprule_root [file dirname [file dirname [file normalize [info script]]]]
lappend ::auto_path [file join $steprule_root lib etchar]
package require etchar::steprule

# PLACES

test steprule-1.1 {the fast corner, the slow corner and a fast edge into the largest load} -body {
    etchar::steprule::places {10e-12 80e-12 1.5e-9} {0.5e-15 4e-15 60e-15}
} -result {{10e-12 0.5e-15} {1.5e-9 60e-15} {10e-12 60e-15}}

test steprule-1.2 {a grid without loads has no places} -body {
    etchar::steprule::places {10e-12} {}
} -returnCodes error -result {a grid without transitions or loads has no places}

# REFINED DECKS

test steprule-2.1 {every transient line takes the fine step, detuned, and the rest of the deck stays} -body {
    etchar::steprule::refined "alter cload 1e-15\ntran 1p 3.2e-09 0 1.000713e-12\nmeas tran d find v(y) at=1n\ntran 1p 2e-09 0 2e-12"
} -result "alter cload 1e-15\ntran 1p 3.2e-09 0 1.000713e-13\nmeas tran d find v(y) at=1n\ntran 1p 2e-09 0 1.000713e-13"

test steprule-2.2 {a deck with no transient line fails} -body {
    etchar::steprule::refined "meas tran d find v(y) at=1n"
} -returnCodes error -result {a deck needs a transient line with a maximum step to refine}

# COMPARISON

test steprule-3.1 {an error of exactly the bound passes, one attosecond past it misses} -body {
    lassign [etchar::steprule::compare {{a 100.0e-12 100.1e-12} {b 50e-12 50.100001e-12}}] \
        worst error misses
    list $worst [format %.6f [expr {$error * 1e12}]] $misses
} -result {b 0.100001 {{b 0.100 ps}}}

test steprule-3.2 {the worst of unequal errors is found in both orders} -body {
    set rows {{small 10e-12 10.02e-12} {large 20e-12 20.07e-12}}
    list [lindex [etchar::steprule::compare $rows] 0] \
        [lindex [etchar::steprule::compare [lreverse $rows]] 0]
} -result {large large}

test steprule-3.3 {a garbled value, a short row and no rows fail} -body {
    list [catch {etchar::steprule::compare {{a 10e-12 x}}} one] $one \
        [catch {etchar::steprule::compare {{a 10e-12}}} two] $two \
        [catch {etchar::steprule::compare {}} three] $three
} -result {1 {a: 'x' is not a number} 1 {a comparison row needs a label and two values, not 'a 10e-12'} 1 {no points to compare}}

test steprule-3.4 {rows pair each point with its twin of the kind asked for, by the keys of its kind} -body {
    set results [dict create \
        d.A.0.10.1 {delay_first 1 slew_first 2 delay_second 3 slew_second 4} \
        d.A.0.10.1.fine {delay_first 1.5 slew_first 2 delay_second 3 slew_second 4} \
        d.A.0.10.1.settle {delay_first 9 slew_first 9 delay_second 9 slew_second 9} \
        e.B.0.10.1 {enable_delay 5 enable_slew 6 disable_delay 7} \
        e.B.0.10.1.fine {enable_delay 5 enable_slew 6.5 disable_delay 7} \
        e.B.0.10.1.settle {enable_delay 9 enable_slew 9 disable_delay 9}]
    list [lmap row [etchar::steprule::rows inv $results fine] {lrange $row 0 2}] \
        [lsort -unique [lmap row [etchar::steprule::rows inv $results settle] {lindex $row 2}]]
} -result {{{{inv d.A.0.10.1 delay_first} 1 1.5} {{inv d.A.0.10.1 slew_first} 2 2} {{inv d.A.0.10.1 delay_second} 3 3} {{inv d.A.0.10.1 slew_second} 4 4} {{inv e.B.0.10.1 enable_delay} 5 5} {{inv e.B.0.10.1 enable_slew} 6 6.5} {{inv e.B.0.10.1 disable_delay} 7 7}} 9}

test steprule-3.5 {a point without its twin, or a key missing from either, fails} -body {
    list [catch {etchar::steprule::rows inv {d.x {delay_first 1} d.x.fine {delay_first 1}} settle} one] $one \
        [catch {etchar::steprule::rows inv {d.x {delay_first 1} d.x.fine {delay_first 1}} fine} two] $two
} -result {1 {inv: point d.x has no settle twin} 1 {inv: point d.x has no slew_first}}

if {[info script] eq $::argv0} {
    cleanupTests
}
