package require tcltest 2.5
namespace import ::tcltest::*

set release_root [file dirname [file dirname [file normalize [info script]]]]
lappend ::auto_path [file join $release_root lib etchar]
package require etchar::release

set release_cases [file join $release_root tests cases]
set release_scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] etchar-release-[pid]]
file mkdir $release_scratch

proc release_file {name text} {
    set path [file join $::release_scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc release_report {change {name report.json}} {
    set channel [open [file join $::release_cases release_report.json]]
    set text [read $channel]
    close $channel
    release_file $name [string map $change $text]
}

# REPORTS

test release-1.1 {a report gives its verdict, kit median by corner and libraries} -body {
    etchar::release::summary [release_report {}]
} -result {name hd_plain verdict OPEN medians {tt_025C_1v80 10.463309943264282} libraries build/lib/hd_plain/tt_025C_1v80.lib}

test release-1.2 {a missing, garbled or incomplete report fails} -body {
    set result {}
    foreach path [list [file join $::release_scratch nothing.json] [release_file garbled.json "\{\"name\": "] \
            [release_report {"verdict" "judgement"} verdict.json] [release_report {"OPEN" "MAYBE"} maybe.json] \
            [release_report {kit_median_error_tt_025C_1v80_plain_pct kit_spread} spread.json] \
            [release_report {10.463309943264282 "\"ten\""} ten.json]] {
        lappend result [catch {etchar::release::summary $path} message] [regsub -all {\S+/} $message {}]
    }
    set result
} -match glob -result {1 {signoff report nothing.json is missing} 1 {signoff report garbled.json is not JSON*} 1 {signoff report verdict.json has no verdict} 1 {signoff report maybe.json has the verdict 'MAYBE'} 1 {signoff report spread.json gives no kit median} 1 {signoff report ten.json: kit_median_error_tt_025C_1v80_plain_pct is 'ten', not a number}}

# CONFIGURATIONS

test release-2.1 {a configuration gives its file's name, its cells and its report; names inside sections are not its own} -body {
    etchar::release::config [release_file hd_plain.toml "include = \"x\"\n\[\[corner\]\]\nname = \"tt\"\n\[library\]\ncells = \[\"a_1\",\n    \"b_2\"\]\n"]
} -result {name hd_plain cells {a_1 b_2} report build/signoff/hd_plain/report.json}

test release-2.2 {a configuration without cells, with its own name, or missing fails} -body {
    list [catch {etchar::release::config [release_file a.toml "\[library\]\ncells = \[\]\n"]} one] \
        [catch {etchar::release::config [release_file b.toml "name = \"other\"\ncells = \[\"a_1\"\]\n"]} two] \
        [catch {etchar::release::config [file join $::release_scratch c.toml]} three] \
        [regsub -all {\S+/} [list $one $two $three] {}]
} -result {1 1 1 {{signoff configuration a.toml lists no cells} {signoff configuration b.toml sets its own name, which the release note does not follow} {signoff configuration c.toml is missing}}}

# THE NOTE

test release-3.1 {the note has a row a configuration and corner, with the run} -body {
    set summary [etchar::release::summary [release_report {}]]
    set text [etchar::release::note [list $summary] {hd_plain {inv_8 xor2_1}} "make release at commit abc"]
    list [string match "*Run: make release at commit abc.*" $text] \
        [string match "*   \* - hd_plain\n     - inv_8, xor2_1\n     - tt_025C_1v80\n     - SIGNOFF OPEN\n     - 10.46%*" $text] \
        [catch {etchar::release::note [list $summary] {} run} message] $message
} -result {1 1 1 {no cell list is given for configuration hd_plain}}

file delete -force $release_scratch

if {[info script] eq $::argv0} {
    cleanupTests
}
