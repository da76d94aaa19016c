package require tcltest 2.5
namespace import ::tcltest::*

set command_root [file dirname [file dirname [file normalize [info script]]]]
lappend ::auto_path [file join $command_root lib etchar]
package require etchar::cache

set command_scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] etchar-command-[pid]]
file mkdir $command_scratch

# Runs bin/etchar from folder with the given environment; returns exit status, stdout
# and stderr.
proc command_run {folder environment args} {
    set saved {}
    dict for {name value} $environment {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        set ::env($name) $value
    }
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec [file join $::command_root bin etchar] {*}$args \
            2>[file join $::command_scratch stderr]} output options]
        if {$status} {
            set code [dict get $options -errorcode]
            set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
            set output ""
        }
    } finally {
        cd $here
        dict for {name value} $environment {
            if {[dict exists $saved $name]} {
                set ::env($name) [dict get $saved $name]
            } else {
                unset ::env($name)
            }
        }
    }
    set channel [open [file join $::command_scratch stderr]]
    set errors [read $channel]
    close $channel
    list $status $output [string trim $errors]
}

proc command_read {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# OPTIONS

test command-1.1 {a repeated option is refused, not read as a cell} -body {
    command_run $::command_scratch {} char --variant hd_plain --corner tt_025C_1v80 --corner inv_8
} -result {2 {} {etchar char: option --corner is given twice}}

test command-1.2 {an unknown option, an option after a name and an option without a value are refused} -body {
    list [command_run $::command_scratch {} char --variant hd_plain --corners tt_025C_1v80 inv_8] \
        [command_run $::command_scratch {} char --variant hd_plain --corner tt_025C_1v80 inv_8 --build x] \
        [command_run $::command_scratch {} merge --output]
} -result {{2 {} {etchar char: unknown option --corners (known: --variant, --corner, --build)}} {2 {} {etchar char: option --build comes after the first name; options go first}} {2 {} {etchar merge: --output needs a value}}}

test command-1.3 {merge into a folder fails with a message and exit 1} -body {
    set folder [file join $::command_scratch merged]
    file mkdir $folder
    set cell [file join $::command_root doc samples hd_plain tt_025C_1v80 xor2_1.lib]
    concat [command_run $::command_scratch {} merge --output $folder $cell] \
        [list [glob -nocomplain -directory $folder *]]
} -match glob -result {1 {} {etchar: merge: output * is a folder, not a file} {}}

# ONE BUILD FOLDER
# inv_8 is characterised from another working folder into a build folder of the test's
# own. The cache is a copy of the project's, when a build has made one, so that only
# what the test changes is simulated.

proc command_cache {} {
    set cache [file join $::command_scratch cache]
    set built [file join $::command_root build cache]
    if {![file exists $cache] && [file isdirectory $built]} {
        file copy $built $cache
    }
    file mkdir $cache
    return $cache
}

proc command_char {build {jobs 2}} {
    set elsewhere [file join $::command_scratch elsewhere]
    file mkdir $elsewhere
    command_run $elsewhere [list ETCHAR_CACHE [command_cache] ETCHAR_JOBS $jobs] \
        char --variant hd_plain --corner tt_025C_1v80 --build $build inv_8
}

test command-2.1 {char run from another folder writes only under its build folder, with progress lines} -body {
    set build [file join $::command_scratch first]
    lassign [command_char $build] status output errors
    set written [lmap path [glob -nocomplain -directory $build *] {file tail $path}]
    list $status $output [lsort $written] \
        [glob -nocomplain -directory [file join $::command_scratch elsewhere] *] \
        [regexp {etchar: inv_8 hd_plain tt_025C_1v80 truth: 3 of 3 points, [0-9]+ from the cache} $errors] \
        [regexp {etchar: inv_8 hd_plain tt_025C_1v80 round 1: ([0-9]+) of \1 points, [0-9]+ from the cache} $errors]
} -result [list 0 "wrote [file join $command_scratch first cells hd_plain tt_025C_1v80 inv_8.lib]" \
    {cells netlists run} {} 1 1]

# The cut takes the last digit off the exponent of the leakage of point t.0, which still
# parses and would give a leakage many decades too large.
test command-2.2 {a cache entry cut by one byte runs again and the Liberty equals the first run's} -body {
    set cut 0
    foreach path [glob -nocomplain -directory [command_cache] */*] {
        set text [command_read $path]
        if {![regexp {\n@ t\.0 leakage \S+$} $text] || [string first "@ t.0 level_Y" $text] < 0} {
            continue
        }
        set channel [open $path wb]
        puts -nonewline $channel [string range $text 0 end-1]
        close $channel
        incr cut
    }
    set build [file join $::command_scratch second]
    lassign [command_char $build] status output errors
    set first [command_read [file join $::command_scratch first cells hd_plain tt_025C_1v80 inv_8.lib]]
    set second [command_read [file join $build cells hd_plain tt_025C_1v80 inv_8.lib]]
    list [expr {$cut >= 1}] $status [expr {$first eq $second}] \
        [regexp {inv_8 hd_plain tt_025C_1v80 truth: 3 of 3 points, 2 from the cache} $errors]
} -result {1 0 1 1}

test command-2.3 {a rerun with one worker after runs with two simulates nothing} -body {
    set build [file join $::command_scratch third]
    lassign [command_char $build 1] status output errors
    set first [command_read [file join $::command_scratch first cells hd_plain tt_025C_1v80 inv_8.lib]]
    set third [command_read [file join $build cells hd_plain tt_025C_1v80 inv_8.lib]]
    set rounds [regexp -all -line {^etchar: inv_8 hd_plain tt_025C_1v80 (truth|round [0-9]+): ([0-9]+) of \2 points, \2 from the cache$} $errors]
    list $status [expr {$first eq $third}] [expr {$rounds >= 3}] \
        [regexp {ngspice: 0 session\(s\), 0 transient\(s\)} $errors]
} -result {0 1 1 1}

file delete -force $command_scratch

if {[info script] eq $::argv0} {
    cleanupTests
}
