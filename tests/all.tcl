package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
lappend ::auto_path [file join [file dirname $here] lib etchar]
package require etchar::pending
# test files set globals of their own, so the list's path is taken before they run
set all_pending [file join [file dirname $here] signoff pending]

# FAILED TEST NAMES
# tcltest counts failures but does not name them, so each test is run through a
# wrapper that notes whether it added one. Test files import the wrapper.
set all_ran {}
set all_failed {}
rename ::tcltest::test ::tcltest::Counted
proc ::tcltest::test {name args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::Counted $name {*}$args]
    lappend ::all_ran $name
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::all_failed $name
    }
}
namespace import ::tcltest::*

# RUN EVERY TEST FILE IN ONE INTERPRETER
# Each file counts into the shared tcltest totals, so the last line sums the suite.
configure -testdir $here -singleproc 1 -verbose e
foreach file [lsort [glob -directory $here *.test]] {
    source $file
}

set passed $::tcltest::numTests(Passed)

# A failure that signoff/pending lists as etchar:test:NAME is a listed miss, which is
# printed and does not fail the suite; any other failure, and a listed test that passed
# or did not run, does.
lassign [etchar::pending::tests $all_pending $all_ran $all_failed] misses problems
foreach miss $misses {
    puts "listed miss: [lindex $miss 0]: [lindex $miss 1]"
}
foreach problem $problems {
    puts $problem
}
set failed [llength $problems]
# a failure tcltest counted outside any named test still fails the suite
set unnamed [expr {$::tcltest::numTests(Failed) - [llength $all_failed]}]
if {$unnamed > 0} {
    puts "$unnamed failure(s) outside any named test"
    incr failed $unnamed
}
set skipped $::tcltest::numTests(Skipped)
if {$skipped > 0} {
    puts "$skipped tests were skipped, which the suite does not allow"
    incr failed $skipped
}
# A file that resets the shared totals, or a suite that ran nothing, must not pass.
if {$passed + $failed == 0} {
    puts "no test was counted"
    incr failed
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
