package require tcltest 2.5
namespace import ::tcltest::*

set cache_root [file dirname [file dirname [file normalize [info script]]]]
lappend ::auto_path [file join $cache_root lib etchar]
package require etchar::cache
package require etchar::decks
package require etchar::pool

set cache_cases [file join $cache_root tests cases]
set cache_scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] etchar-cache-[pid]]
file mkdir $cache_scratch
set cache_saved [expr {[info exists ::env(ETCHAR_CACHE)] ? $::env(ETCHAR_CACHE) : ""}]
set ::env(ETCHAR_CACHE) [file join $cache_scratch store]

proc cache_file {name text} {
    set path [file join $::cache_scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The frame deck of the test RC cell at a given temperature, and the text of one truth
# point.
proc cache_context {temperature netlist {cell measure_rc}} {
    set facts [dict create input_threshold_pct_rise 50.0 input_threshold_pct_fall 50.0 \
        output_threshold_pct_rise 50.0 output_threshold_pct_fall 50.0 \
        slew_lower_threshold_pct_rise 20.0 slew_lower_threshold_pct_fall 20.0 \
        slew_upper_threshold_pct_rise 80.0 slew_upper_threshold_pct_fall 80.0 \
        slew_derate_from_library 1.0 driver_waveform {} time_scale 1e-9]
    dict create cell $cell variant test \
        netlist [dict create name $cell ports {A VGND VNB VPB VPWR Y} path $netlist] \
        corner [dict create name tt_025C_1v80 process tt vdd 1.8 temp $temperature] \
        facts $facts models "" inputs A outputs Y largest_load 10e-15 settle_scale 1.0
}

proc cache_deck {temperature netlist {cell measure_rc}} {
    etchar::decks::frame [cache_context $temperature $netlist $cell]
}

proc cache_circuit {name temperature {netlist ""} {cell measure_rc}} {
    if {$netlist eq ""} {
        set netlist [file join $::cache_cases $cell.spice]
    }
    set context [cache_context $temperature $netlist $cell]
    dict create name $name frame [etchar::decks::frame $context] files [list $netlist] \
        points [list [list t.0 [etchar::decks::truth_point $context t.0 {A 1}] {level_Y leakage}]]
}

# KEYS

test cache-1.1 {frames that differ only in temperature give different circuit and point keys} -body {
    set netlist [file join $::cache_cases measure_rc.spice]
    set cold [cache_circuit cold 25]
    set hot [cache_circuit hot 125]
    list [expr {[string map {125 25} [dict get $hot frame]] eq [dict get $cold frame]}] \
        [expr {[lindex [dict get $hot points] 0 1] eq [lindex [dict get $cold points] 0 1]}] \
        [expr {[etchar::pool::circuit_key $cold] ne [etchar::pool::circuit_key $hot]}] \
        [expr {[etchar::pool::point_keys $cold] ne [etchar::pool::point_keys $hot]}] \
        [expr {[etchar::pool::point_keys $cold] eq [etchar::pool::point_keys $cold]}]
} -result {1 1 1 1 1}

test cache-1.8 {a point's key follows its own text, and the same text under another name keys alike} -body {
    set circuit [cache_circuit one 25]
    lassign [lindex [dict get $circuit points] 0] id text keys
    set other [dict replace $circuit name two points [list [list t.0 [string map {{A 1} {A 0}} $text] $keys] \
        [list t.0 "$text\n" $keys] [list t.0 $text $keys]]]
    lassign [etchar::pool::point_keys $other] first second third
    set key [lindex [etchar::pool::point_keys $circuit] 0]
    list [expr {$second ne $key}] [expr {$third eq $key}] [regexp {^[0-9a-f]{64}$} $key]
} -result {1 1 1}

test cache-1.9 {text keys are the SHA-256 of each text, in order} -body {
    etchar::cache::text_keys [list abc "" abc]
} -result {ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad e3b0c44298fc1c149afbf4c8996fb92427ae41e4649b934ca495991b7852b855 ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad}

test cache-1.2 {changing one capacitor of an included netlist changes the key, the deck text does not} -body {
    set netlist [cache_file cell.spice ".subckt cell A Y\nc1 A Y 1.00f\n.ends\n"]
    set deck [cache_deck 25 $netlist]
    set before [etchar::cache::key $deck [list $netlist]]
    cache_file cell.spice ".subckt cell A Y\nc1 A Y 1.01f\n.ends\n"
    etchar::cache::forget
    set after [etchar::cache::key $deck [list $netlist]]
    expr {$before ne $after}
} -result 1

test cache-1.7 {a copy of the project in another folder finds the same key} -body {
    set netlist [file join $::cache_cases measure_rc.spice]
    set here [cache_deck 25 $netlist]
    set copy [file join $::cache_scratch copy]
    file mkdir [file join $copy tests cases]
    file copy -force $netlist [file join $copy tests cases]
    set moved [file join $copy tests cases measure_rc.spice]
    set there [cache_deck 25 $moved]
    set saved $::etchar::cache::root
    set ::etchar::cache::root $copy
    set key_there [etchar::cache::key $there [list $moved]]
    set ::etchar::cache::root $saved
    list [expr {$here ne $there}] [expr {[etchar::cache::key $here [list $netlist]] eq $key_there}]
} -result {1 1}

test cache-1.3 {a file that is missing cannot be digested} -body {
    etchar::cache::digest [list [file join $::cache_scratch nothing.spice]]
} -returnCodes error -match glob -result {cannot digest *nothing.spice: file is missing}

test cache-1.4 {model files follow .include and .lib of the section asked for, and no other} -body {
    set folder [file join $::cache_cases cache_models]
    lmap path [etchar::cache::model_files [file join $folder top.lib.spice] first] {file tail $path}
} -result {common.spice first.spice shared.lib.spice top.lib.spice}

test cache-1.5 {a section that includes a missing file fails} -body {
    etchar::cache::model_files [file join $::cache_cases cache_missing.lib.spice] tt
} -returnCodes error -match glob -result {model file *cache_nothing_here.spice is missing}

test cache-1.6 {the kit's tt section loads the FET models through nested includes} -body {
    set files [etchar::cache::model_files [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt]
    list [expr {[lsearch -glob $files */continuous/models_fet.spice] >= 0}] \
        [expr {[lsearch -glob $files */parameters_fet_tt.spice] >= 0}] \
        [expr {[lsearch -glob $files */parameters_fet_ss.spice] >= 0}]
} -result {1 1 0}

# ENTRIES

test cache-2.1 {stored results come back, and an entry under another key's name is removed} -body {
    etchar::cache::store abc123 "@ t.0 leakage 1e-12\n"
    set back [etchar::cache::fetch abc123]
    set path [etchar::cache::path abc123]
    set channel [open $path w]
    puts -nonewline $channel "etchar result other\n@ t.0 leakage 1e-12\n"
    close $channel
    list $back [etchar::cache::fetch abc123] [file exists $path]
} -result {{@ t.0 leakage 1e-12
} {} 0}

test cache-2.3 {an entry with one byte changed, or without its digest, is removed} -body {
    set result {}
    foreach {from to} {{leakage 3e-12} {leakage 4e-12} {sha256 } {}} {
        etchar::cache::store abc124 "@ t.0 leakage 3e-12\n"
        set path [etchar::cache::path abc124]
        set channel [open $path rb]
        set whole [read $channel]
        close $channel
        regsub {sha256 [0-9a-f]+\n} $whole {} bare
        set channel [open $path wb]
        puts -nonewline $channel [expr {$from eq "sha256 " ? $bare : [string map [list $from $to] $whole]}]
        close $channel
        lappend result [etchar::cache::fetch abc124] [file exists $path]
    }
    set result
} -result {{} 0 {} 0}

test cache-2.2 {a write leaves no temporary file behind} -body {
    etchar::cache::store def456 "@ t.0 leakage 2e-12\n"
    glob -nocomplain -directory [file dirname [etchar::cache::path def456]] *.tmp
} -result {}

# THE POOL AND THE CACHE

proc cache_run {circuits} {
    set outcome [etchar::pool::run $circuits [file join $::cache_scratch run]]
    etchar::pool::finish
    return $outcome
}

test cache-3.1 {a point runs once, then comes from the cache; two equal circuits simulate once} -body {
    etchar::pool::reset_figures
    set first [cache_run [list [cache_circuit one 25] [cache_circuit two 25]]]
    set sessions [dict get [etchar::pool::figures] sessions]
    set again [cache_run [list [cache_circuit one 25]]]
    set key [lindex [etchar::pool::point_keys [cache_circuit one 25]] 0]
    list [lindex [dict get $first one] 0] [lindex [dict get $first two] 0] $sessions \
        [dict size [lindex [dict get $first one] 2]] \
        [expr {[dict get [lindex [dict get $again one] 2] t.0] eq [etchar::cache::path $key]}] \
        [format %.2f [dict get [lindex [dict get $first one] 1] t.0 level_Y]] \
        [expr {[lindex [dict get $first one] 1] eq [lindex [dict get $first two] 1]}]
} -result {ok ok 1 0 1 1.80 1}

test cache-3.2 {an entry that does not parse is thrown away and the point runs again} -body {
    set circuit [cache_circuit three 25]
    set key [lindex [etchar::pool::point_keys $circuit] 0]
    etchar::cache::store $key "@ t.0 level_Y not-a-number\n"
    set outcome [cache_run [list $circuit]]
    list [lindex [dict get $outcome three] 0] [lindex [dict get $outcome three] 2] \
        [string match "*@ t.0 level_Y 1.8*" [etchar::cache::fetch $key]]
} -result {ok {} 1}

# An entry cut by one byte still parses: the leakage of the resistor cell (4.86 uW) loses
# the last digit of its exponent and is read a million times larger.
test cache-3.3 {an entry cut by one byte fails its digest, is removed and runs again to the same results} -body {
    set circuit [cache_circuit four 25 "" measure_resistor]
    set clean [lindex [dict get [cache_run [list $circuit]] four] 1]
    set key [lindex [etchar::pool::point_keys $circuit] 0]
    set path [etchar::cache::path $key]
    set channel [open $path rb]
    set whole [read $channel]
    close $channel
    set channel [open $path wb]
    puts -nonewline $channel [string range $whole 0 end-1]
    close $channel
    set cut [etchar::pool::parse [string range $whole [string first "\n@" $whole]+1 end-1] {t.0 {level_Y leakage}}]
    set again [dict get [cache_run [list $circuit]] four]
    list [expr {[dict get $cut t.0 leakage] > 1e5 * [dict get $clean t.0 leakage]}] \
        [lindex $again 0] [lindex $again 2] [expr {[lindex $again 1] eq $clean}] \
        [expr {[etchar::cache::fetch $key] ne ""}]
} -result {1 ok {} 1 1}

# RESULT LINES

test cache-4.1 {result lines parse into points and keys} -body {
    etchar::pool::parse "noise\n@ t.0 level_Y 1.8\n@ t.0 leakage 2e-12\n" {t.0 {level_Y leakage}}
} -result {t.0 {level_Y 1.8 leakage 2e-12}}

test cache-4.2 {a missing value, a word, a repeat, an unasked point or a missing key fails} -body {
    set expect {t.0 {level_Y leakage}}
    lmap text [list "@ t.0 level_Y \n@ t.0 leakage 1" "@ t.0 level_Y high\n@ t.0 leakage 1" \
        "@ t.0 level_Y 1\n@ t.0 level_Y 1\n@ t.0 leakage 1" "@ t.1 level_Y 1" "@ t.0 level_Y 1"] {
        catch {etchar::pool::parse $text $expect} message
        set message
    }
} -result {{point t.0: no value for level_Y} {point t.0: level_Y is 'high', not a number} {point t.0: level_Y is printed twice} {point t.1 was not asked for} {point t.0: no leakage}}

test cache-4.3 {the first trouble line of a log is found, with the netlist line before it, and commands are skipped} -body {
    list [etchar::pool::error_line "Note: fine\nError: measure  d2  trig(TARG) : out of interval\n"] \
        [etchar::pool::error_line "doAnalyses: TRAN:  Timestep too small; time = 1e-10\n"] \
        [etchar::pool::error_line "Netlist line no. 4:\nUndefined parameter \[abc\]\nNetlist line no. 770:\nCannot compute substitute\n"] \
        [etchar::pool::error_line "Note: Compatibility modes selected: hs a\n\nNo. of Data Rows : 1456\n"] \
        [etchar::pool::error_line "ngspice 12 -> echo unknown cannot\nunknown cannot\n"]
} -result {{Error: measure  d2  trig(TARG) : out of interval} {doAnalyses: TRAN:  Timestep too small; time = 1e-10} {Netlist line no. 4: Undefined parameter [abc]} {} {unknown cannot}}

test cache-4.4 {ETCHAR_JOBS must be a whole number of at least one} -body {
    set saved [expr {[info exists ::env(ETCHAR_JOBS)] ? $::env(ETCHAR_JOBS) : ""}]
    set result {}
    foreach value {3 0 two -1 1.5} {
        set ::env(ETCHAR_JOBS) $value
        lappend result [catch {etchar::pool::workers} message] $message
    }
    if {$saved eq ""} {unset ::env(ETCHAR_JOBS)} else {set ::env(ETCHAR_JOBS) $saved}
    set result
} -result {0 3 1 {ETCHAR_JOBS must be a whole number of at least 1, not '0'} 1 {ETCHAR_JOBS must be a whole number of at least 1, not 'two'} 1 {ETCHAR_JOBS must be a whole number of at least 1, not '-1'} 1 {ETCHAR_JOBS must be a whole number of at least 1, not '1.5'}}

test cache-4.5 {an interrupt is quoted as the log's own first trouble line} -body {
    etchar::pool::error_line "ngspice 2 -> source f.sp\n\nInterrupted once . . .\nWarning: clearing control structures\n"
} -result {Interrupted once . . .}

# ONE PROCESS TAG
# Two interpreters of this process stand for two invocations on machines or containers
# whose host and process id agree. The second keys its own texts while the first waits
# for its sums.

test cache-5.1 {two invocations of one process tag on one cache keep their own key texts} -body {
    set cache [file join $::cache_scratch one_tag]
    set first [interp create]
    set second [interp create]
    foreach invocation [list $first $second] {
        $invocation eval [list lappend ::auto_path [file join $::cache_root lib etchar]]
        $invocation eval {package require etchar::cache}
        $invocation eval [list set ::env(ETCHAR_CACHE) $cache]
    }
    interp alias $first Meanwhile $second eval {::etchar::cache::text_keys {beta gamma}}
    $first eval {
        rename ::etchar::cache::Sums ::etchar::cache::OwnSums
        proc ::etchar::cache::Sums {paths} {
            Meanwhile
            OwnSums $paths
        }
    }
    try {
        set keys [$first eval {::etchar::cache::text_keys {alpha delta}}]
    } finally {
        interp delete $first
        interp delete $second
    }
    list [expr {$keys eq [lmap text {alpha delta} {sha2::sha256 -hex -- $text}]}] \
        [glob -nocomplain -directory [file join $cache tmp] *]
} -result {1 {}}

file delete -force $cache_scratch
if {$cache_saved eq ""} {
    unset ::env(ETCHAR_CACHE)
} else {
    set ::env(ETCHAR_CACHE) $cache_saved
}
etchar::cache::forget

if {[info script] eq $::argv0} {
    cleanupTests
}
