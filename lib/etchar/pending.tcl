package provide etchar::pending 0.1

namespace eval ::etchar::pending {
    # Keys of accuracy gates, which may never stand on the list: signoff's kit median
    # (NAME:reference...) and the project's own gates (etchar:gate:...).
    variable gates {^[^:\s]+:reference(:|$) ^etchar:gate:}
}

# Rows of the pending list as {key reason}. A row must give a reason.
proc ::etchar::pending::rows {path} {
    if {![file readable $path]} {
        error "pending list $path is missing"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "$path:$number: row '$line' gives no reason"
        }
        if {![regexp {^[^:\s]+:[^:\s]+(:\S+)?$} $key]} {
            error "$path:$number: key '$key' is not NAME:CHECK or NAME:CHECK:ITEM"
        }
        lappend rows [list $key $reason]
    }
    return $rows
}

proc ::etchar::pending::gates {path} {
    variable gates
    set found {}
    foreach row [rows $path] {
        foreach pattern $gates {
            if {[regexp $pattern [lindex $row 0]]} {
                lappend found [lindex $row 0]
                break
            }
        }
    }
    return $found
}

# TESTS THAT FAIL AS LISTED
# A test that fails stays in the suite when the list names it (etchar:test:NAME). The
# suite is judged on what it ran: ran and failed are test names. Returns {misses
# problems}: the listed tests that failed, as {name reason}, and a line for each failed
# test the list does not name, each listed test that passed and each listed test that
# did not run.
proc ::etchar::pending::tests {path ran failed} {
    set listed {}
    foreach row [rows $path] {
        lassign $row key reason
        if {[regexp {^etchar:test:(\S+)$} $key -> name]} {
            dict set listed $name $reason
        }
    }
    set misses {}
    set problems {}
    foreach name $failed {
        if {[dict exists $listed $name]} {
            lappend misses [list $name [dict get $listed $name]]
        } else {
            lappend problems "$name failed and is not listed in $path"
        }
    }
    dict for {name reason} $listed {
        if {$name ni $ran} {
            lappend problems "$name is listed in $path but did not run"
        } elseif {$name ni $failed} {
            lappend problems "$name is listed in $path but passed: remove its row"
        }
    }
    list $misses $problems
}
