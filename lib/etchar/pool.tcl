package require etchar::cache 0.1
package provide etchar::pool 0.1

namespace eval ::etchar::pool {
    variable running
    array set running {}
    # Every run reads the kit's ngspice init from its own folder, where ngspice looks
    # before HOME, so that a user's own .spiceinit cannot change the results.
    variable init [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] decks spiceinit]
}

proc ::etchar::pool::workers {} {
    set count 2
    if {[info exists ::env(ETCHAR_JOBS)] && $::env(ETCHAR_JOBS) ne ""} {
        set count $::env(ETCHAR_JOBS)
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "ETCHAR_JOBS must be a whole number of at least 1, not '$count'"
    }
    return $count
}

# RESULT LINES

# Lines "@ ID KEY VALUE". Every expected key of every expected point must be present
# once with a number; anything else is an error naming the first point that fails.
proc ::etchar::pool::parse {text expect} {
    set results {}
    foreach line [split $text \n] {
        if {![string match "@ *" $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4} {
            error "point [lindex $words 1]: no value for [lindex $words 2]"
        }
        lassign $words - id key value
        if {![string is double -strict $value]} {
            error "point $id: $key is '$value', not a number"
        }
        if {![dict exists $expect $id]} {
            error "point $id was not asked for"
        }
        if {[dict exists $results $id $key]} {
            error "point $id: $key is printed twice"
        }
        dict set results $id $key $value
    }
    dict for {id keys} $expect {
        foreach key $keys {
            if {![dict exists $results $id $key]} {
                error "point $id: no $key"
            }
        }
    }
    return $results
}

proc ::etchar::pool::ResultLines {text} {
    join [lsearch -all -inline -glob [split $text \n] "@ *"] \n
}

# ngspice reports trouble in its log without always exiting non-zero. The first such
# line is quoted with the netlist line ngspice names just before it.
proc ::etchar::pool::error_line {text} {
    set previous ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^(error|fatal)\y|timestep too small|simulation\(s\) aborted|singular matrix|no such vector|failed!|^undefined\y|\ycannot\y|\ycould not\y|\yunknown\y} $line]} {
            if {[regexp {^Netlist line no\. [0-9]+:$} $previous]} {
                return "$previous $line"
            }
            return $line
        }
        if {$line ne ""} {
            set previous $line
        }
    }
    return ""
}

# The first point, in the order asked, without every expected measurement in the text.
proc ::etchar::pool::FirstIncomplete {text expect} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^@ (\S+) (\S+) \S+$} $line -> id key]} {
            dict set found $id $key 1
        }
    }
    dict for {id keys} $expect {
        foreach key $keys {
            if {![dict exists $found $id $key]} {
                return $id
            }
        }
    }
    return ""
}

# RUN

# jobs: list of dicts with name, deck, files (every file the deck reads) and expect
# (point -> keys). Returns a dict name -> {ok RESULTS ORIGIN} or {failed MESSAGE fresh},
# where ORIGIN is the cache entry the results came from or "fresh". Jobs with the same
# key simulate once; a failed job is never cached. progress, when given, is a command
# prefix called with the job's name, its point count and its origin as each job ends.
proc ::etchar::pool::run {jobs {folder build/run} {progress ""}} {
    variable running
    variable init
    set outcome {}
    set queue {}
    set keyed {}
    foreach job $jobs {
        set name [dict get $job name]
        set key [key $job]
        dict set job key $key
        set stored [::etchar::cache::fetch $key]
        if {$stored ne ""} {
            if {![catch {parse $stored [dict get $job expect]} results]} {
                set origin [::etchar::cache::path $key]
                dict set outcome $name [list ok $results $origin]
                Progress $progress $job $origin
                continue
            }
            ::etchar::cache::discard $key
        }
        if {[dict exists $keyed $key]} {
            dict lappend keyed $key $job
            continue
        }
        dict set keyed $key [list $job]
        lappend queue $job
    }

    set count [workers]
    set free {}
    for {set worker 1} {$worker <= $count} {incr worker} {
        set place [file join $folder w$worker]
        file mkdir $place
        file copy -force $init [file join $place .spiceinit]
        lappend free $worker
    }
    array unset running
    set active 0
    while {[llength $queue] || $active} {
        while {[llength $queue] && [llength $free]} {
            set worker [lindex $free 0]
            set free [lrange $free 1 end]
            Start [lindex $queue 0] [file join $folder w$worker] $worker
            set queue [lrange $queue 1 end]
            incr active
        }
        vwait ::etchar::pool::finished
        lassign $::etchar::pool::finished worker job status message
        incr active -1
        lappend free $worker
        foreach same [dict get $keyed [dict get $job key]] {
            dict set outcome [dict get $same name] [list $status $message fresh]
            Progress $progress $same fresh
        }
    }
    return $outcome
}

# The cache key of a job: its deck, every file the deck reads and the ngspice init.
proc ::etchar::pool::key {job} {
    variable init
    ::etchar::cache::key [dict get $job deck] [concat [dict get $job files] [list $init]]
}

proc ::etchar::pool::Progress {progress job origin} {
    if {$progress ne ""} {
        {*}$progress [dict get $job name] [dict size [dict get $job expect]] $origin
    }
}

proc ::etchar::pool::Start {job folder worker} {
    variable running
    set base [file join [file normalize $folder] [dict get $job name]]
    set deck $base.sp
    set log $base.log
    set channel [open $deck w]
    puts -nonewline $channel [dict get $job deck]
    close $channel
    set here [pwd]
    cd $folder
    try {
        set pipe [open |[list ngspice -b $deck 2>@1] r]
    } finally {
        cd $here
    }
    fconfigure $pipe -blocking 0 -translation auto
    set running($pipe) [dict create job $job worker $worker deck $deck log $log text ""]
    fileevent $pipe readable [list ::etchar::pool::Read $pipe]
}

proc ::etchar::pool::Read {pipe} {
    variable running
    dict append running($pipe) text [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set state $running($pipe)
    unset running($pipe)
    set exit ""
    if {[catch {close $pipe} message options]} {
        set exit [lindex [dict get $options -errorcode] end]
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            set exit $message
        }
    }
    set job [dict get $state job]
    set text [dict get $state text]
    set log [dict get $state log]
    set channel [open $log w]
    puts -nonewline $channel $text
    close $channel
    set expect [dict get $job expect]
    set trouble [error_line $text]
    set failure ""
    if {$exit ne ""} {
        set failure "ngspice exited with $exit"
        if {$trouble ne ""} {
            append failure ": $trouble"
        }
    } elseif {[catch {parse $text $expect} results]} {
        set failure $results
        if {$trouble ne ""} {
            append failure "; ngspice says: $trouble"
        }
    } elseif {$trouble ne ""} {
        set failure "ngspice says: $trouble"
    } elseif {![regexp -line {^Note: Compatibility modes selected: hs a\s*$} $text]} {
        set failure "ngspice did not read the kit's init (ngbehavior=hsa)"
    }
    if {$failure eq ""} {
        ::etchar::cache::store [dict get $job key] [ResultLines $text]
        set result [list ok $results]
    } else {
        set where "job [dict get $job name] (deck [dict get $state deck], log $log)"
        set point [FirstIncomplete $text $expect]
        if {$point ne ""} {
            append where ", point $point"
        }
        set result [list failed "$where: $failure"]
    }
    set ::etchar::pool::finished [list [dict get $state worker] $job {*}$result]
}
