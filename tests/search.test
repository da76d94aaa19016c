package require tcltest 2.5
namespace import ::tcltest::*

lappend ::auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib etchar]
package require etchar::decks

# The search, middle and bisection deck templates run in ngspice on a toy judge: a
# point works where s_x is at least the bound, and the bound lies where the judge's
# s_g changes sign. Each run echoes the s_x it tried, so a test sees which ends ran.

variable search_scratch [makeDirectory search_decks]

# Renders a template around a resistor and runs it in ngspice. values: the template's
# values beyond the toy's own. Returns the echoed keys as a dict, with trace the list
# of every s_x tried and steps_run the runs of s_step 0 (reference runs).
proc search_run {template bound values} {
    set judge [join [list \
        "  let s_g = [format %.6e $bound] - s_x" \
        "  if s_step = 0" "    let s_ref = 5e-12" "  end" \
        "  if s_g <= 0" "    let s_ok = 1" "  end" \
        "  if abs(s_g) < 1e-12" "    let s_near = 1" "  end" \
        "  echo \"@ toy trace \$&s_x \$&s_step \$&s_ref\""] \n]
    set common [dict create ID toy ANCHOR 0 \
        TIMES "  let s_stop = 2e-12" DRIVE "" SAVE "all" MAXSTEP 1e-12 \
        OUTCOME [join [list "  set s_st = \"0.0\"" "  set s_kt = 1" "  set s_vt = 0"] \n] \
        JUDGE $judge]
    set text [::etchar::decks::render $template [dict merge $common $values]]
    set deck [file join $::search_scratch toy.sp]
    set channel [open $deck w]
    puts $channel "* toy\nv1 a 0 1\nr1 a 0 1k\n.control\n$text\n.endc\n.end"
    close $channel
    set output [exec sh -c "cd [list $::search_scratch] && ngspice -b toy.sp 2>&1"]
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^@ toy (\S+) (.*)$} $line -> key value]} {
            if {$key eq "trace"} {
                lassign $value x step reference
                dict lappend result trace [format %.4g [expr {$x * 1e12}]]
                dict lappend result steps_run $step
                dict lappend result references $reference
            } else {
                dict set result $key $value
            }
        }
    }
    return $result
}

# A search from -100 to 100 ps, to 0.1 ps, with an optional guess.
proc search_toy {bound args} {
    set options [dict merge {-guess "" -steps 22} $args]
    set guess [dict get $options -guess]
    search_run search $bound [dict create PASS 100e-12 FAIL -100e-12 \
        TOLERANCE 0.1e-12 STEPS [dict get $options -steps] COARSE 1e-12 FINE_WIDTH 0 \
        PROBING [expr {$guess ne ""}] GUESS [expr {$guess eq "" ? 0 : $guess}] PROBE 4e-12]
}

# Seconds in ps, from a value or from a result's key.
proc search_ps {value {key ""}} {
    if {$key ne ""} {
        set value [dict get $value $key]
    }
    format %.4g [expr {$value * 1e12}]
}

# SEARCH DECK

test search-1.1 {without a guess the far and near ends run first and the search ends within the tolerance above the bound} -body {
    set result [search_toy 37.3e-12]
    set value [dict get $result value]
    list [lrange [dict get $result trace] 0 1] [format %.0f [dict get $result outcome]] \
        [expr {$value >= 37.3e-12 && $value - 37.3e-12 <= 0.1e-12}] \
        [lrange [dict get $result steps_run] 0 2] [search_ps $result reference]
} -result {{100 -100} 1 1 {0 1 1} 5}

test search-1.2 {with a guess near the bound the far end runs, then the guess, and the near end never} -body {
    set result [search_toy 37.3e-12 -guess 35e-12]
    set trace [dict get $result trace]
    list [lrange $trace 0 1] [expr {"-100" in $trace}] [format %.0f [dict get $result outcome]] \
        [expr {abs([dict get $result value] - 37.3e-12) <= 0.1e-12}]
} -result {{100 35} 0 1 1}

test search-1.3 {probes that fail up to the far end stop there, and the near end never runs} -body {
    set result [search_toy 97e-12 -guess 10e-12]
    set trace [dict get $result trace]
    list [lrange $trace 0 4] [expr {"-100" in $trace}] \
        [format %.0f [dict get $result outcome]] \
        [expr {abs([dict get $result value] - 97e-12) <= 0.1e-12}]
} -result {{100 10 14 30 94} 0 1 1}

test search-1.4 {probes that work down to the near end run the near end, and a flop that works there ends with outcome 2} -body {
    set result [search_toy -150e-12 -guess 10e-12]
    list [dict get $result trace] [format %.0f [dict get $result outcome]]
} -result {{100 10 6 -10 -74 -100} 2}

test search-1.5 {a far end that fails ends the search with outcome 3} -body {
    set result [search_toy 150e-12 -guess 10e-12]
    list [dict get $result trace] [format %.0f [dict get $result outcome]]
} -result {100 3}

test search-1.6 {with one step only the far end runs and echoes its reference delay} -body {
    set result [search_toy 37.3e-12 -steps 1]
    list [dict get $result trace] [format %.0f [dict get $result outcome]] [search_ps $result reference]
} -result {100 0 5}

test search-1.7 {a bound just above the near end is found after the near end ran} -body {
    set result [search_toy -99.5e-12 -guess 10e-12]
    list [expr {"-100" in [dict get $result trace]}] [format %.0f [dict get $result outcome]] \
        [expr {abs([dict get $result value] + 99.5e-12) <= 0.1e-12}]
} -result {1 1 1}

# MIDDLE DECK

proc middle_toy {bound value {first 0}} {
    set result [search_run middle $bound [dict create PASS 100e-12 FIRST $first \
        ABOVE [expr {$value + 1.6e-12}] BELOW [expr {$value - 1.6e-12}]]]
    list [dict get $result far] [dict get $result above] [dict get $result below] \
        [dict get $result trace] [dict get $result steps_run] [dict get $result references]
}

test search-2.1 {a middle within the floor of the table: the far end gives the reference, above works, below fails} -body {
    middle_toy 41e-12 40e-12
} -result {1 1 0 {100 41.6 38.4} {0 1 1} {5E-12 5E-12 5E-12}}

test search-2.2 {a middle just past the floor above the table: above fails} -body {
    lrange [middle_toy 41.7e-12 40e-12] 0 2
} -result {1 0 0}

test search-2.3 {a middle just past the floor below the table: below works} -body {
    lrange [middle_toy 38.3e-12 40e-12] 0 2
} -result {1 1 1}

test search-2.4 {a kind judged on a level skips the far end} -body {
    lrange [middle_toy 41e-12 40e-12 1] 0 3
} -result {1 1 0 {41.6 38.4}}

test search-2.5 {a far end that fails ends the test} -body {
    lrange [middle_toy 150e-12 40e-12] 0 3
} -result {0 0 0 100}

# BISECTION DECK

proc bisect_toy {bound args} {
    set options [dict merge {-reference ""} $args]
    set reference [dict get $options -reference]
    search_run bisect $bound [dict create PASS 100e-12 FAIL -100e-12 TOLERANCE 0.1e-12 \
        STEPS 32 FAR [expr {$reference eq ""}] REF [expr {$reference eq "" ? 0 : $reference}]]
}

test search-3.1 {a bisection takes its reference from its far end, or the one it is given} -body {
    set own [bisect_toy 37.3e-12]
    set given [bisect_toy 37.3e-12 -reference 7e-12]
    list [lindex [dict get $own steps_run] 0] [search_ps [lindex [dict get $own references] 0]] \
        [lsort -unique [dict get $given steps_run]] [search_ps [lindex [dict get $given references] 0]] \
        [expr {abs([dict get $own value] - 37.3e-12) <= 0.1e-12}]
} -result {0 5 1 7 1}

removeDirectory search_decks
if {[info script] eq $::argv0} {
    cleanupTests
}
