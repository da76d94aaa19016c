package require tcltest 2.5
namespace import ::tcltest::*

set command_root [file dirname [file dirname [file normalize [info script]]]]
lappend ::auto_path [file join $command_root lib etchar]
package require etchar::cache

set command_scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] etchar-command-[pid]]
file mkdir $command_scratch
set command_started 0

# Starts program (a copy of bin/etchar) in folder with the given environment and returns
# its pipe and the file that takes its stderr.
proc command_start {program folder environment args} {
    set errors [file join $::command_scratch stderr.[incr ::command_started]]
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
        set channel [open |[list $program {*}$args 2> $errors] r]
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
    list $channel $errors
}

# Waits for a started command; returns exit status, stdout (empty on failure) and stderr.
proc command_wait {started} {
    lassign $started channel errors
    set output [string trimright [read $channel] \n]
    set status [catch {close $channel} message options]
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
        set output ""
    }
    set text [command_read $errors]
    file delete $errors
    list $status $output [string trim $text]
}

# Runs bin/etchar from folder with the given environment; returns exit status, stdout
# and stderr.
proc command_run {folder environment args} {
    command_wait [command_start [file join $::command_root bin etchar] $folder $environment {*}$args]
}

proc command_read {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# A copy of the project, whose cell definitions a test may change.
proc command_copy {} {
    set copy [file join $::command_scratch copy]
    if {![file exists $copy]} {
        file mkdir $copy
        foreach folder {bin lib decks cells corners Makefile} {
            file copy [file join $::command_root $folder] $copy
        }
    }
    return $copy
}

proc command_write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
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

test command-1.4 {help and --help print the usage on stdout and exit 0} -body {
    lmap arguments {help --help} {
        lassign [command_run $::command_scratch {} {*}$arguments] status output errors
        list $status [lindex [split $output \n] 0] [llength [split $output \n]] $errors
    }
} -result [lrepeat 2 {0 {usage: etchar kit ?--markdown PATH? ?LIB ...?} 13 {}}]

test command-1.7 {CMD --help prints that command's synopsis, what it does and the settings it reads} -body {
    lmap arguments {{char --help} {char --variant hd_plain --help} {slowest --help} {gates --help}} {
        lassign [command_run $::command_scratch {} {*}$arguments] status output errors
        set lines [split $output \n]
        list $status [lindex $lines 0] [expr {[lindex $lines 1] eq "" && [lindex $lines 2] ne ""}] \
            [regexp {\nReads PDK_ROOT, ETCHAR_JOBS \(ngspice workers, default 2\) and ETCHAR_CACHE} $output] \
            $errors
    }
} -result {{0 {usage: etchar char --variant VARIANT --corner CORNER ?--build FOLDER? CELL ...} 1 1 {}} {0 {usage: etchar char --variant VARIANT --corner CORNER ?--build FOLDER? CELL ...} 1 1 {}} {0 {usage: etchar slowest FILE ...} 1 0 {}} {0 {usage: etchar gates PENDING} 1 0 {}}}

test command-1.8 {a cell named twice is refused as a repeated option is, and no file is touched} -body {
    set build [file join $::command_scratch twice]
    set folder [file join $build cells hd_plain tt_025C_1v80]
    file mkdir $folder
    close [open [file join $folder inv_8.lib] w]
    set result [lmap command {char constraints steprule} {
        command_run $::command_scratch {} $command --variant hd_plain --corner tt_025C_1v80 \
            --build $build inv_8 xor2_1 inv_8
    }]
    lappend result [lmap path [glob -directory $build */*/*/*] {file tail $path}]
} -result {{2 {} {etchar char: cell inv_8 is named twice}} {2 {} {etchar constraints: cell inv_8 is named twice}} {2 {} {etchar steprule: cell inv_8 is named twice}} inv_8.lib}

test command-1.9 {a check that cannot run says so, not that a value missed} -body {
    set build [file join $::command_scratch unrun]
    file mkdir $build
    lmap command {constraints steprule} {
        lassign [command_run $::command_scratch {} $command --variant hd_plain \
            --corner tt_025C_1v80 --build $build nocell] status output errors
        list $status [lindex [split [string trim $errors] \n] end]
    }
} -result {{1 {etchar: the constraint check could not run}} {1 {etchar: the step rule check could not run}}}

test command-1.5 {an unknown command and a char without its corner, variant or cells say so before the usage} -body {
    lmap arguments {frobnicate {char --variant hd_plain inv_8} {char --corner tt_025C_1v80 inv_8}
            {char --variant hd_plain --corner tt_025C_1v80}} {
        lassign [command_run $::command_scratch {} {*}$arguments] status output errors
        list $status {*}[lrange [split $errors \n] 0 1]
    }
} -result [list {2 {etchar: unknown command 'frobnicate'} {usage: etchar kit ?--markdown PATH? ?LIB ...?}} \
    {2 {etchar char: missing --corner} {usage: etchar kit ?--markdown PATH? ?LIB ...?}} \
    {2 {etchar char: missing --variant} {usage: etchar kit ?--markdown PATH? ?LIB ...?}} \
    {2 {etchar char: missing a cell name} {usage: etchar kit ?--markdown PATH? ?LIB ...?}}]

test command-1.6 {a command without options says it takes none} -body {
    list [command_run $::command_scratch {} slowest --quiet x.lib] \
        [command_run $::command_scratch {} gates --quiet signoff/pending]
} -result {{2 {} {etchar slowest: unknown option --quiet; slowest takes no options}} {2 {} {etchar gates: unknown option --quiet; gates takes no options}}}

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
    {cells netlists} {} 1 1]

# Cache entries of the truth table point t.0 of a cell with output Y
proc command_truth_entries {cache} {
    lmap path [glob -nocomplain -directory $cache */*] {
        set text [command_read $path]
        if {![regexp {\n@ t\.0 leakage \S+$} $text] || [string first "@ t.0 level_Y" $text] < 0} {
            continue
        }
        set path
    }
}

# The cut takes the last digit off the exponent of the leakage of point t.0, which still
# parses and would give a leakage many decades too large.
test command-2.2 {a cache entry cut by one byte runs again and the Liberty equals the first run's} -body {
    set cut 0
    foreach path [command_truth_entries [command_cache]] {
        set text [command_read $path]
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

# KIT

test command-3.1 {kit lists only the libraries named, and --markdown writes what is listed} -body {
    set path [file join $::command_scratch kit hdll.md]
    lassign [command_run $::command_scratch {} kit --markdown $path hdll] status output errors
    set rows [regexp -all -inline -line {^\| [a-z0-9_]+ \| (?:hd|hdll) \|} $output]
    set written [regexp -all -inline -line {^\| [a-z0-9_]+ \| (?:hd|hdll) \|} [command_read $path]]
    list $status $errors [llength $rows] [lsort -unique [lmap row $rows {lindex $row 3}]] \
        [expr {$written eq $rows}]
} -result {0 {} 6 hdll 1}

test command-3.3 {kit lists a cell added to the cell definitions} -body {
    set copy [command_copy]
    set definitions [file join $copy cells cells.tcl]
    set shipped [command_read [file join $::command_root cells cells.tcl]]
    command_write $definitions "$shipped\ndefine_cell inv_2 -inputs {A} -outputs {Y}\n"
    try {
        lassign [command_wait [command_start [file join $copy bin etchar] $::command_scratch {} \
            kit hdll]] status output errors
    } finally {
        command_write $definitions $shipped
    }
    list $status [lmap row [regexp -all -inline -line {^\| [a-z0-9_]+ \| hdll \|} $output] {lindex $row 1}]
} -result {0 {inv_8 a21oi_2 xor2_1 mux2_1 ebufn_2 dfrtp_1 inv_2}}

test command-3.2 {kit with no library lists both, and its markdown equals doc/kit_cells.md} -body {
    set path [file join $::command_scratch kit both.md]
    lassign [command_run $::command_scratch {} kit --markdown $path] status output errors
    set rows [regexp -all -inline -line {^\| [a-z0-9_]+ \| (?:hd|hdll) \|} $output]
    list $status [llength $rows] [lsort -unique [lmap row $rows {lindex $row 3}]] \
        [expr {[command_read $path] eq [command_read [file join $::command_root doc kit_cells.md]]}]
} -result {0 12 {hd hdll} 1}

# EARLY ERRORS
# A run that fails before it asks the pool for points prints only its error and makes
# no run folder.

test command-4.1 {a bad variant, corner or PDK_ROOT fails with only its message and no run folder} -body {
    set build [file join $::command_scratch early]
    set result {}
    foreach {environment variant corner} [list \
            {} hd_fancy tt_025C_1v80 \
            {} hd_plain typical \
            {} hd_plain tt_150C_1v80 \
            [list PDK_ROOT [file join $::command_root README.md]] hd_plain tt_025C_1v80] {
        lassign [command_run $::command_scratch $environment \
            char --variant $variant --corner $corner --build $build inv_8] status output errors
        lappend result $status [llength [split $errors \n]] [lindex [split $errors \n] 0]
    }
    lappend result [file exists [file join $build run]]
} -result [list 1 1 {etchar: variant 'hd_fancy' is not one of hd hd_plain hdll hdll_plain} \
    1 1 {etchar: corner 'typical' is not of the form PROCESS_TEMPC_VvMV (for example ss_n40C_1v44)} \
    1 2 {etchar: characterisation failed for 1 cell(s) of hd_plain at tt_150C_1v80:} \
    1 1 "etchar: PDK_ROOT names [file join $command_root README.md], which is not a folder" 0]

test command-4.2 {an hdll corner that the kit does not ship is refused, naming the shipped corners and the pending row} -body {
    set build [file join $::command_scratch early]
    set result {}
    foreach {corner row} {ss_n40C_1v28 etchar:corner:hdll_hd_only_set tt_085C_1v70 etchar:corner:tt_085C_1v70} {
        lassign [command_run $::command_scratch {} char --variant hdll_plain --corner $corner \
            --build $build inv_8] status output errors
        lappend result $status [lindex [split $errors \n] 1] \
            [regexp -line "^[string map {. \\.} $row] " [command_read [file join $::command_root signoff pending]]]
    }
    lassign [command_run $::command_scratch {} config --variant hdll_plain --corners tt_085C_1v70 \
        --cells inv_8 --output [file join $build hdll.toml]] status output errors
    lappend result $status [string match "*which is not built yet (signoff/pending, etchar:corner:tt_085C_1v70)" $errors] \
        [file exists [file join $build cells hdll_plain]] [file exists [file join $build hdll.toml]]
} -result {1 {inv_8: library hdll ships no Liberty file for corner 'ss_n40C_1v28'; shipped corners: ff_100C_1v95 ss_n40C_1v44 tt_025C_1v80. etchar characterises only the corners a kit ships. ss_n40C_1v28 is to be written by the V/T model, which is not built yet (signoff/pending, etchar:corner:hdll_hd_only_set)} 1 1 {inv_8: library hdll ships no Liberty file for corner 'tt_085C_1v70'; shipped corners: ff_100C_1v95 ss_n40C_1v44 tt_025C_1v80. etchar characterises only the corners a kit ships. tt_085C_1v70 is to be written by the V/T model, which is not built yet (signoff/pending, etchar:corner:tt_085C_1v70)} 1 1 1 0 0}

# Each setting is refused with its name before a file is written: the build folder
# does not come to exist, and an earlier Liberty file stays.
test command-4.3 {a bad ETCHAR_JOBS, ETCHAR_CACHE or --build is named before any file is written} -body {
    set build [file join $::command_scratch settings]
    set plain [file join $::command_scratch plain_file]
    close [open $plain w]
    set result {}
    foreach {environment folder} [list \
            {ETCHAR_JOBS 0} $build {ETCHAR_JOBS abc} $build {ETCHAR_JOBS -1} $build \
            {ETCHAR_JOBS 1.5} $build [list ETCHAR_CACHE $plain] $build \
            [list ETCHAR_CACHE [file join $plain cache]] $build {} $plain {} [file join $plain build]] {
        foreach command {char constraints steprule} {
            lassign [command_run $::command_scratch $environment $command --variant hd_plain \
                --corner tt_025C_1v80 --build $folder inv_8] status output errors
            lappend result [list $command $status [string map [list $plain PLAIN] $errors]]
        }
    }
    lappend result [file exists $build]
} -result [list \
    {char 1 {etchar: ETCHAR_JOBS must be a whole number of at least 1, not '0'}} \
    {constraints 1 {etchar: ETCHAR_JOBS must be a whole number of at least 1, not '0'}} \
    {steprule 1 {etchar: ETCHAR_JOBS must be a whole number of at least 1, not '0'}} \
    {char 1 {etchar: ETCHAR_JOBS must be a whole number of at least 1, not 'abc'}} \
    {constraints 1 {etchar: ETCHAR_JOBS must be a whole number of at least 1, not 'abc'}} \
    {steprule 1 {etchar: ETCHAR_JOBS must be a whole number of at least 1, not 'abc'}} \
    {char 1 {etchar: ETCHAR_JOBS must be a whole number of at least 1, not '-1'}} \
    {constraints 1 {etchar: ETCHAR_JOBS must be a whole number of at least 1, not '-1'}} \
    {steprule 1 {etchar: ETCHAR_JOBS must be a whole number of at least 1, not '-1'}} \
    {char 1 {etchar: ETCHAR_JOBS must be a whole number of at least 1, not '1.5'}} \
    {constraints 1 {etchar: ETCHAR_JOBS must be a whole number of at least 1, not '1.5'}} \
    {steprule 1 {etchar: ETCHAR_JOBS must be a whole number of at least 1, not '1.5'}} \
    {char 1 {etchar: ETCHAR_CACHE names PLAIN, which is a file, not a folder}} \
    {constraints 1 {etchar: ETCHAR_CACHE names PLAIN, which is a file, not a folder}} \
    {steprule 1 {etchar: ETCHAR_CACHE names PLAIN, which is a file, not a folder}} \
    {char 1 {etchar: ETCHAR_CACHE names PLAIN/cache, which lies under the file PLAIN}} \
    {constraints 1 {etchar: ETCHAR_CACHE names PLAIN/cache, which lies under the file PLAIN}} \
    {steprule 1 {etchar: ETCHAR_CACHE names PLAIN/cache, which lies under the file PLAIN}} \
    {char 1 {etchar: --build names PLAIN, which is a file, not a folder}} \
    {constraints 1 {etchar: --build names PLAIN, which is a file, not a folder}} \
    {steprule 1 {etchar: --build names PLAIN, which is a file, not a folder}} \
    {char 1 {etchar: --build names PLAIN/build, which lies under the file PLAIN}} \
    {constraints 1 {etchar: --build names PLAIN/build, which lies under the file PLAIN}} \
    {steprule 1 {etchar: --build names PLAIN/build, which lies under the file PLAIN}} \
    0]

# make in the copy, with the given variables; returns its exit status.
proc command_make {target args} {
    set saved [expr {[info exists ::env(ETCHAR_CACHE)] ? $::env(ETCHAR_CACHE) : ""}]
    set ::env(ETCHAR_CACHE) [command_cache]
    try {
        set status [catch {exec make -s -C [command_copy] $target {*}$args > /dev/null 2> /dev/null}]
    } finally {
        if {$saved eq ""} {unset ::env(ETCHAR_CACHE)} else {set ::env(ETCHAR_CACHE) $saved}
    }
    return $status
}

# An earlier inv_8.lib (the committed sample) lies in the cell folder when char is
# refused for a bad setting or a cell named twice, and when it writes inv_8 afresh.
test command-4.4 {make release merges only the files its own char invocation wrote} -body {
    set copy [command_copy]
    set folder [file join $copy build cells hd_plain tt_025C_1v80]
    set library [file join $copy build release lib hd_plain tt_025C_1v80.lib]
    set result {}
    foreach variables {{ETCHAR_JOBS=abc CELLS=inv_8} {{CELLS=inv_8 inv_8}} CELLS=inv_8} {
        file mkdir $folder
        file copy -force [file join $::command_root doc samples hd_plain tt_025C_1v80 inv_8.lib] $folder
        file delete $library
        lappend result [command_make build/release/lib/hd_plain/tt_025C_1v80.lib {*}$variables] \
            [file exists $library] \
            [llength [split [string trim [command_read [file join $folder release.stamp]]] \n]]
    }
    lappend result [string match "*cell (\"sky130_fd_sc_hd__inv_8\")*" [command_read $library]]
} -result {1 0 0 1 0 0 0 1 1 1}

test command-4.5 {the release note's run names every variable that narrows the release, quoted as one word} -body {
    file copy -force [file join $::command_root Makefile] [command_copy]
    set output [exec make -n -C [command_copy] release SUBSET=method {CELLS=xor2_1 mux2_1} \
        {CORNERS=tt_025C_1v80 ss_n40C_1v44} VARIANTS=hdll_plain 2> /dev/null]
    set runs [regexp -all -inline {bin/etchar release --output doc/release.rst --run "make release [^,"]*,} $output]
    lsort -unique $runs
} -result {{bin/etchar release --output doc/release.rst --run "make release SUBSET=method CORNERS='tt_025C_1v80 ss_n40C_1v44' CELLS='xor2_1 mux2_1' VARIANTS='hdll_plain',}}

# A FAILED CELL
# The copy of the project characterises inv_8 from the cache: first as shipped, then
# with its definition broken.

# Returns the broken run's status and stderr, whether the good run wrote inv_8.lib, which
# of the cell's files the broken run left, and the status of a merge of its Liberty.
proc command_break {edit} {
    set copy [command_copy]
    set program [file join $copy bin etchar]
    set definitions [file join $copy cells cells.tcl]
    set shipped [command_read [file join $::command_root cells cells.tcl]]
    set build [file join $::command_scratch broken]
    set folder [file join $build cells hd_plain tt_025C_1v80]
    set arguments [list char --variant hd_plain --corner tt_025C_1v80 --build $build inv_8]

    command_write $definitions $shipped
    lassign [command_wait [command_start $program $::command_scratch \
        [list ETCHAR_CACHE [command_cache]] {*}$arguments]] status
    set good [expr {$status == 0 && [file exists [file join $folder inv_8.lib]]}]

    command_write $definitions [string map $edit $shipped]
    lassign [command_wait [command_start $program $::command_scratch \
        [list ETCHAR_CACHE [command_cache]] {*}$arguments]] status output errors
    set left [lmap path [glob -nocomplain -directory $folder inv_8.*] {file tail $path}]
    set merge [lindex [command_run $::command_scratch {} merge \
        --output [file join $build merged.lib] [file join $folder inv_8.lib]] 0]
    list $status $errors $good $left $merge
}

test command-5.1 {a cell whose logic disagrees with its stated function leaves no Liberty} -body {
    lassign [command_break {{-function {Y "!A"}} {-function {Y "A"}}}] status errors good left merge
    list $status [string match "*\netchar: characterisation failed for 1 cell(s) of hd_plain at\
        tt_025C_1v80:\ninv_8: sky130_fd_sc_hd__inv_8: stated function Y = A gives * the netlist gives *" \
        $errors] $good $left $merge
} -result {1 1 1 {} 1}

test command-5.2 {a definition file that does not load leaves no Liberty of the named cell} -body {
    lassign [command_break {{define_cell inv_8} {define_cell [inv_8}}] status errors good left merge
    list $status [string match "etchar: */copy/cells/cells.tcl: *" $errors] \
        [llength [split $errors \n]] $good $left $merge
} -result {1 1 1 1 {} 1}

# TWO INVOCATIONS
# Two runs of inv_8 share one build folder. Each has a cache of its own without the
# truth table point t.0, so that each opens an ngspice session while the other runs.

set command_host [etchar::files::host]

test command-6.1 {two char runs of one cell at once, in folders named by host and process, write the same files} -body {
    set one [file join $::command_scratch cache_one]
    set two [file join $::command_scratch cache_two]
    file copy [command_cache] $one
    file delete {*}[command_truth_entries $one]
    file copy $one $two
    set build [file join $::command_scratch shared]
    set started [lmap cache [list $one $two] {
        command_start [file join $::command_root bin etchar] $::command_scratch \
            [list ETCHAR_CACHE $cache ETCHAR_JOBS 1] \
            char --variant hd_plain --corner tt_025C_1v80 --build $build inv_8
    }]
    set statuses {}
    set folders {}
    foreach run $started {
        lassign [command_wait $run] status output errors
        lappend statuses $status
        set folder ""
        regexp -line {^etchar: ngspice runs in (.*)$} $errors -> folder
        lappend folders [string map [list $build BUILD] $folder]
    }
    set first [file join $::command_scratch first]
    if {![file exists [file join $first cells hd_plain tt_025C_1v80 inv_8.lib]]} {
        command_char $first
    }
    list $statuses [llength [lsort -unique $folders]] \
        [lmap folder $folders {regexp "^BUILD/run/hd_plain\\.tt_025C_1v80\\.$::command_host\\.\[0-9\]+\$" $folder}] \
        [expr {[command_read [file join $build cells hd_plain tt_025C_1v80 inv_8.lib]]
            eq [command_read [file join $first cells hd_plain tt_025C_1v80 inv_8.lib]]}] \
        [expr {[command_read [file join $build netlists hd_plain inv_8.spice]]
            eq [command_read [file join $first netlists hd_plain inv_8.spice]]}] \
        [glob -nocomplain -directory $build */*/*.tmp */*/*/*.tmp] \
        [file exists [file join $build run]]
} -result {{0 0} 2 {1 1} 1 1 {} 0}

# AN INTERRUPT
# etchar is sent SIGINT while its sessions load the models of inv_8 from an empty
# cache. Polls are counted: 600 of 50 ms for the run to start, 40 of 50 ms for its
# sessions to end.

# Process ids whose working folder lies under folder.
proc command_working_in {folder} {
    set found {}
    foreach link [glob -nocomplain /proc/*/cwd] {
        if {![catch {file readlink $link} place] && [string first $folder/ $place/] == 0} {
            lappend found [lindex [file split $link] 2]
        }
    }
    return $found
}

proc command_poll {count script} {
    for {set poll 0} {$poll < $count} {incr poll} {
        if {[uplevel 1 $script]} {
            return 1
        }
        after 50
    }
    return 0
}

test command-7.1 {SIGINT to etchar ends its ngspice sessions, and a later good run removes its run folder} -body {
    set build [file join $::command_scratch interrupted]
    set empty [file join $::command_scratch empty_cache]
    file mkdir $empty
    lassign [command_start [file join $::command_root bin etchar] $::command_scratch \
        [list ETCHAR_CACHE $empty ETCHAR_JOBS 2] \
        char --variant hd_plain --corner tt_025C_1v80 --build $build inv_8] channel errors
    set folder ""
    set started [command_poll 600 {
        regexp -line {^etchar: ngspice runs in (.*)$} [command_read $errors] -> folder
    }]
    set sessions {}
    command_poll 600 {llength [set sessions [command_working_in $folder]]}
    exec kill -INT [pid $channel]
    catch {close $channel}
    set ended [command_poll 40 {expr {![llength [command_working_in $folder]]}}]
    set left [file isdirectory $folder]
    lassign [command_char $build] status
    list $started [expr {[llength $sessions] > 0}] $ended $left $status [file exists $folder] \
        [file exists [file join $build run]]
} -result {1 1 1 1 0 0 0}

file delete -force $command_scratch

if {[info script] eq $::argv0} {
    cleanupTests
}
