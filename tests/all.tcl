package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend ::auto_path [file join [file dirname $here] lib etchar]

# RUN EVERY TEST FILE IN ONE INTERPRETER
# Each file counts into the shared tcltest totals, so the last line sums the suite.
configure -testdir $here -singleproc 1 -verbose e
foreach file [lsort [glob -directory $here *.test]] {
    source $file
}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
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
