package require tcltest 2.5
namespace import ::tcltest::*

set pending_root [file dirname [file dirname [file normalize [info script]]]]
lappend ::auto_path [file join $pending_root lib etchar]
package require etchar::pending

set pending_scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] etchar-pending-[pid]]
file mkdir $pending_scratch

proc pending_file {text} {
    set path [file join $::pending_scratch pending]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test pending-1.1 {rows keep their keys and reasons; comments and blank lines are passed over} -body {
    etchar::pending::rows [pending_file "# heading\n\netchar:cell:mux2_1   not characterised yet\nhd_plain:faults:x  tool: reason\n"]
} -result {{etchar:cell:mux2_1 {not characterised yet}} {hd_plain:faults:x {tool: reason}}}

test pending-1.2 {the kit median and the project's gates are found, other rows are not} -body {
    etchar::pending::gates [pending_file "hd_plain:reference  the median is 30%\nhd_plain:reference:tt_025C_1v80/plain  x\netchar:gate:vt_unseen  missed\netchar:variant:hd  not built\nhd_plain:referenced_thing  y\n"]
} -result {hd_plain:reference hd_plain:reference:tt_025C_1v80/plain etchar:gate:vt_unseen}

test pending-1.3 {the committed list holds no gate} -body {
    etchar::pending::gates [file join $::pending_root signoff pending]
} -result {}

test pending-1.4 {a row without a reason, a malformed key or a missing list fails} -body {
    list [catch {etchar::pending::rows [pending_file "etchar:cell:mux2_1\n"]} message] [string match "*:1: row*gives no reason" $message] \
        [catch {etchar::pending::rows [pending_file "mux2_1 not built\n"]} message] [string match "*key 'mux2_1' is not*" $message] \
        [catch {etchar::pending::rows [file join $::pending_scratch nothing]}]
} -result {1 1 1 1 1}

# LISTED TEST MISSES

test pending-2.1 {a listed test that fails is a miss; one not listed, a listed pass and a listed test not run fail} -body {
    set path [pending_file "etchar:test:a-1.1  the sample is not built\netchar:test:b-1.1  x y z\netchar:test:c-1.1  not run\nhd_plain:arcs:x  tool: y\n"]
    etchar::pending::tests $path {a-1.1 b-1.1 d-1.1} {a-1.1 d-1.1}
} -match regexp -result {^\{\{a-1.1 \{the sample is not built\}\}\} \{\{d-1.1 failed and is not listed in \S+\} \{b-1.1 is listed in \S+ but passed: remove its row\} \{c-1.1 is listed in \S+ but did not run\}\}$}

test pending-2.2 {no listed test and no failure gives nothing; a missing list fails} -body {
    list [etchar::pending::tests [pending_file "hd_plain:arcs:x  tool: y\n"] {a-1.1} {}] \
        [catch {etchar::pending::tests [file join $::pending_scratch nothing] {} {}}]
} -result {{{} {}} 1}

file delete -force $pending_scratch

if {[info script] eq $::argv0} {
    cleanupTests
}
