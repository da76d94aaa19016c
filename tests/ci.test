package require tcltest 2.5
namespace import ::tcltest::*

set ci_root [file dirname [file dirname [file normalize [info script]]]]

# Runs the time limit block of .ci/run as if the run had started SECONDS ago, and
# returns its exit status and output.
proc ci_limit {seconds} {
    set channel [open [file join $::ci_root .ci run]]
    set text [read $channel]
    close $channel
    if {![regexp {\n(# The specification gives CI 60 minutes\.\n.*?\nfi\n)} $text -> block]} {
        error "no time limit block in .ci/run"
    }
    set start [expr {$seconds eq "" ? "" : "started=\$(( \$(date +%s) - $seconds ))"}]
    set script "set -u\nstatus=0\n$start\n$block\nexit \$status\n"
    set status [catch {exec bash -c $script 2>@1} output options]
    if {$status} {
        set status [lindex [dict get $options -errorcode] end]
    }
    return [list $status $output]
}

test ci-1.1 {a run one second past 60 minutes fails and says so, one under passes} -body {
    lassign [ci_limit 3601] over overtext
    lassign [ci_limit 3599] under undertext
    list $over [string match "*past the specification's limit of 3600 s*" $overtext] \
        $under [string match "*past the specification*" $undertext]
} -result {1 1 0 0}

test ci-1.2 {a run whose start time is missing fails} -body {
    expr {[lindex [ci_limit ""] 0] != 0}
} -result 1

if {[info script] eq $::argv0} {
    cleanupTests
}
