package require etchar::cache 0.1
package provide etchar::pool 0.1

namespace eval ::etchar::pool {
    # Every session reads the kit's ngspice init from its own folder, where ngspice
    # looks before HOME, so that a user's own .spiceinit cannot change the results.
    variable init [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] decks spiceinit]
    # A model load costs as much as about 30 delay points, so a worker opens a session
    # for a circuit that others already serve only while this many wait for each of
    # them. With one such worker for all, every free worker joined a circuit of 84
    # waiting points at once: hdll inv_8 in CI spent 59 of its 75 ngspice CPU s
    # loading models in eight sessions.
    variable share_least 40
    variable sessions        ;# pipe -> session dict, kept across runs until finish
    array set sessions {}
    variable event ""
    variable stats {}
    variable tick ""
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

# ngspice reports trouble in its output without always exiting. The first such line is
# quoted with the netlist line ngspice names just before it. In pipe mode ngspice echoes
# each command after its prompt; those lines are commands, not reports. An interrupt
# (SIGINT) stops the command that runs and is reported as "Interrupted once . . .".
proc ::etchar::pool::error_line {text} {
    set previous ""
    foreach line [split $text \n] {
        if {[regexp {^ngspice [0-9]+ -> } $line]} {
            continue
        }
        set line [string trim $line]
        if {[regexp -nocase {^(error|fatal)\y|timestep too small|simulation\(s\) aborted|singular matrix|no such vector|failed!|^undefined\y|\ycannot\y|\ycould not\y|\yunknown\y|^interrupted\y} $line]} {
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

# KEYS

# The key of a circuit covers its frame deck, every file the deck reads and the ngspice
# init; a point's key adds its own command text, so that keys do not depend on how
# points are shared among workers.
proc ::etchar::pool::circuit_key {circuit} {
    variable init
    ::etchar::cache::key [dict get $circuit frame] [concat [dict get $circuit files] [list $init]]
}

proc ::etchar::pool::point_keys {circuit {key ""}} {
    if {$key eq ""} {
        set key [circuit_key $circuit]
    }
    ::etchar::cache::text_keys [lmap point [dict get $circuit points] {
        string cat "circuit $key\n" [lindex $point 1]
    }]
}

# RUN

# circuits: dicts of name, frame (the deck without points), files (every file the frame
# reads) and points (each {ID TEXT KEYS}, where TEXT is the point's ngspice commands).
# Returns name -> {ok RESULTS ORIGINS} or {failed MESSAGE ORIGINS}, where RESULTS maps
# point and key to value and ORIGINS maps each point taken from the cache to its entry.
# A circuit's sessions stay open for later runs until finish. progress, when given, is a
# command prefix called with the circuit's name and the point's origin as each point
# ends ("fresh" or a cache entry). With cache 0 every point simulates: nothing is
# fetched, stored or shared between equal points (the benchmark runs so). Worker N runs
# in folder/wN, made when it opens its first session; opened, when given, is a command
# prefix called with folder each time a session opens.
proc ::etchar::pool::run {circuits {folder build/run} {progress ""} {cache 1} {opened ""}} {
    variable event
    variable sessions
    set serial 0
    set folder [file normalize $folder]
    set places {}
    set free {}
    for {set worker 1} {$worker <= [workers]} {incr worker} {
        lappend places [file join $folder w$worker]
        lappend free $worker
    }

    # cached points, and one simulation a key
    set outcome {}
    set queues {}
    set waiting {}
    set details {}
    foreach circuit $circuits {
        set name [dict get $circuit name]
        if {[dict exists $outcome $name]} {
            error "circuit $name is given twice"
        }
        dict set outcome $name [dict create status ok results {} origins {} message ""]
        set frame_key [circuit_key $circuit]
        dict set details $name [dict create key $frame_key frame [dict get $circuit frame]]
        dict set queues $name {}
        if {$cache} {
            set hashes [point_keys $circuit $frame_key]
        } else {
            set hashes [lmap point [dict get $circuit points] {string cat uncached. [incr serial]}]
        }
        foreach point [dict get $circuit points] key $hashes {
            lassign $point id text keys
            set stored [expr {$cache ? [::etchar::cache::fetch $key] : ""}]
            if {$stored ne ""} {
                if {![catch {parse $stored [dict create $id $keys]} values]} {
                    set entry [::etchar::cache::path $key]
                    dict set outcome $name results $id [dict get $values $id]
                    dict set outcome $name origins $id $entry
                    Progress $progress $name $entry
                    continue
                }
                ::etchar::cache::discard $key
            }
            if {[dict exists $waiting $key]} {
                dict lappend waiting $key [list $name $id]
                continue
            }
            dict set waiting $key [list [list $name $id]]
            dict lappend queues $name [list $id $text $keys $key]
        }
    }

    # one point at a time a worker
    set active 0
    while 1 {
        set idle {}
        foreach worker $free {
            set name [Choose $worker $queues]
            if {$name eq ""} {
                lappend idle $worker
                continue
            }
            set point [lindex [dict get $queues $name] 0]
            dict set queues $name [lrange [dict get $queues $name] 1 end]
            if {[Send $worker [lindex $places [expr {$worker - 1}]] $name [dict get $details $name] $point]
                    && $opened ne ""} {
                {*}$opened $folder
            }
            incr active
        }
        set free $idle
        if {!$active} {
            break
        }
        vwait ::etchar::pool::event
        lassign $event pipe worker name point status payload
        set event ""
        incr active -1
        lappend free $worker
        lassign $point id text keys key

        # a failed circuit caches nothing more; a point failed fails every circuit that
        # waits on it
        if {$status eq "ok"} {
            if {$cache && [dict get $outcome $name status] eq "ok"} {
                ::etchar::cache::store $key [ResultLines $payload]
            }
            set values [parse $payload [dict create $id $keys]]
        }
        foreach same [dict get $waiting $key] {
            lassign $same other other_id
            if {[dict get $outcome $other status] ne "ok"} {
                continue
            }
            if {$status eq "ok"} {
                dict set outcome $other results $other_id [dict get $values $id]
                Progress $progress $other fresh
            } else {
                dict set outcome $other status failed
                dict set outcome $other message $payload
                dict set queues $other {}
            }
        }
    }
    dict map {name result} $outcome {
        if {[dict get $result status] eq "ok"} {
            list ok [dict get $result results] [dict get $result origins]
        } else {
            finish [list $name]
            list failed [dict get $result message] [dict get $result origins]
        }
    }
}

proc ::etchar::pool::Progress {progress name origin} {
    if {$progress ne ""} {
        {*}$progress $name $origin
    }
}

# The circuit a free worker takes next: one it already has a session for, else the one
# with the most points waiting that no worker serves, else the one with the most points
# waiting of those that have share_least for each worker serving them.
proc ::etchar::pool::Choose {worker queues} {
    variable sessions
    variable share_least
    set served {}
    foreach pipe [array names sessions] {
        dict lappend served [dict get $sessions($pipe) name] [dict get $sessions($pipe) worker]
    }
    set best ""
    set most 0
    set shared ""
    set shared_most 0
    dict for {name queue} $queues {
        set waiting [llength $queue]
        if {!$waiting} {
            continue
        }
        set workers [expr {[dict exists $served $name] ? [dict get $served $name] : {}}]
        if {$worker in $workers} {
            return $name
        }
        if {![llength $workers] && $waiting > $most} {
            set best $name
            set most $waiting
        } elseif {[llength $workers] && $waiting >= $share_least * [llength $workers]
                && $waiting > $shared_most} {
            set shared $name
            set shared_most $waiting
        }
    }
    expr {$best ne "" ? $best : $shared}
}

# SESSIONS

# Sends a point to the worker's session of the circuit, opening the session first when
# there is none. Returns whether it opened one.
proc ::etchar::pool::Send {worker place name details point} {
    variable sessions
    set pipe ""
    foreach candidate [array names sessions] {
        set session $sessions($candidate)
        if {[dict get $session worker] == $worker && [dict get $session name] eq $name} {
            if {[dict get $session key] eq [dict get $details key] && [dict get $session state] eq "idle"} {
                set pipe $candidate
            } else {
                Quit $candidate
            }
        }
    }
    set opened [expr {$pipe eq ""}]
    if {$opened} {
        set pipe [Open $worker $place $name $details]
    }
    dict set sessions($pipe) point $point
    if {[dict get $sessions($pipe) state] eq "idle"} {
        Next $pipe
    }
    return $opened
}

proc ::etchar::pool::Open {worker place name details} {
    variable init
    variable sessions
    variable stats

    # worker folder
    MakeFolder $place
    file copy -force $init [file join $place .spiceinit]

    set frame [file join $place $name.sp]
    set log [file join $place $name.log]
    set channel [open $frame w]
    puts -nonewline $channel [dict get $details frame]
    close $channel
    # setpriv has the kernel kill the session when etchar ends, however it ends, because
    # an interrupted etchar cannot quit its sessions and ngspice would finish its point.
    set here [pwd]
    cd $place
    try {
        set pipe [open |[list setpriv --pdeathsig KILL ngspice -p 2>@1] r+]
    } finally {
        cd $here
    }
    fconfigure $pipe -blocking 0 -buffering line -translation auto
    set record [open $log w]
    set sessions($pipe) [dict create worker $worker name $name key [dict get $details key] \
        frame $frame log $log record $record pid [lindex [pid $pipe] 0] state loading \
        marker 0 text "" point {} load_cpu 0.0]
    fileevent $pipe readable [list ::etchar::pool::Read $pipe]
    # ngspice asks on stdin whether to run a netlist with parameter errors anyway, and
    # would read the next command as the answer and wait for another; without the
    # interactive flag it exits instead.
    puts $pipe "unset interactive"
    puts $pipe "source [file tail $frame]"
    puts $pipe "echo etchar-done 0"
    dict incr stats sessions
    return $pipe
}

# An invocation that ends removes the parent of its own run folder when that is empty,
# which can fall between the steps of another invocation's mkdir, so a failed mkdir is
# tried once more.
proc ::etchar::pool::MakeFolder {path} {
    if {[catch {file mkdir $path}]} {
        file mkdir $path
    }
}

proc ::etchar::pool::Next {pipe} {
    variable sessions
    dict with sessions($pipe) {
        incr marker
        set state busy
        set text ""
        puts $pipe [lindex $point 1]
        puts $pipe "echo etchar-done $marker"
    }
}

proc ::etchar::pool::Read {pipe} {
    variable sessions
    if {![info exists sessions($pipe)]} {
        return
    }
    set chunk [read $pipe]
    set session $sessions($pipe)
    puts -nonewline [dict get $session record] $chunk
    set from [expr {max(0, [string length [dict get $session text]] - 40)}]
    dict append sessions($pipe) text $chunk
    set text [dict get $sessions($pipe) text]
    set marker "etchar-done [dict get $session marker]"
    if {[regexp -indices -start $from "(?:^|\n)$marker\n" $text found]} {
        dict set sessions($pipe) text ""
        Done $pipe [string range $text 0 [lindex $found 0]]
        return
    }
    if {[eof $pipe]} {
        Died $pipe $text
    }
}

# A marker has been read: the source of the frame, or one point.
proc ::etchar::pool::Done {pipe text} {
    variable sessions
    variable stats
    set session $sessions($pipe)
    set point [dict get $session point]
    dict incr stats transients [regexp -all {Initial Transient Solution} $text]
    foreach {- seconds} [regexp -all -inline -line {^Transient analysis time = (.*)$} $text] {
        dict lappend stats trantime [string trim $seconds]
    }
    Resident $pipe
    set trouble [error_line $text]
    if {[dict get $session state] eq "loading"} {
        dict set sessions($pipe) load_cpu [Cpu [dict get $session pid]]
        set failure ""
        if {$trouble ne ""} {
            set failure "ngspice says: $trouble"
        } elseif {![regexp -line {^Note: Compatibility modes selected: hs a\s*$} $text]} {
            set failure "ngspice did not read the kit's init (ngbehavior=hsa)"
        }
        if {$failure ne ""} {
            Fail $pipe "loading the frame deck" $failure
            return
        }
        Next $pipe
        return
    }
    lassign $point id - keys
    set failure ""
    if {[catch {parse $text [dict create $id $keys]} values]} {
        set failure $values
        if {$trouble ne ""} {
            append failure "; ngspice says: $trouble"
        }
    } elseif {$trouble ne ""} {
        set failure "ngspice says: $trouble"
    }
    if {$failure ne ""} {
        Fail $pipe "point $id" $failure
        return
    }
    dict set sessions($pipe) state idle
    dict set sessions($pipe) point {}
    Event $pipe $session ok [ResultLines $text]
}

# The session ended without its marker: ngspice exited or was killed.
proc ::etchar::pool::Died {pipe text} {
    variable sessions
    variable stats
    set session $sessions($pipe)
    fconfigure $pipe -blocking 1
    set exit "ended"
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set exit "exited with [lindex $code end]"
        } elseif {[lindex $code 0] eq "CHILDKILLED"} {
            set exit "was killed by [lindex $code 2]"
        } else {
            set exit "ended: $message"
        }
    }
    close [dict get $session record]
    unset sessions($pipe)
    dict incr stats unmeasured
    set where [expr {[dict get $session state] eq "loading" ? "loading the frame deck" \
        : "point [lindex [dict get $session point] 0]"}]
    set failure "ngspice $exit"
    set trouble [error_line $text]
    if {$trouble ne ""} {
        append failure ": $trouble"
    }
    if {[dict get $session state] ne "idle"} {
        Event $pipe $session failed [Where $session $where $failure]
    }
}

proc ::etchar::pool::Fail {pipe where failure} {
    variable sessions
    set session $sessions($pipe)
    Quit $pipe
    Event $pipe $session failed [Where $session $where $failure]
}

proc ::etchar::pool::Where {session where failure} {
    return "[dict get $session name] $where (deck [dict get $session frame], log [dict get $session log]): $failure"
}

proc ::etchar::pool::Event {pipe session status payload} {
    set ::etchar::pool::event [list $pipe [dict get $session worker] [dict get $session name] \
        [dict get $session point] $status $payload]
}

# Ends a session with quit, or collects one that already ended.
proc ::etchar::pool::Quit {pipe} {
    variable sessions
    variable stats
    if {![info exists sessions($pipe)]} {
        return
    }
    set session $sessions($pipe)
    unset sessions($pipe)
    fileevent $pipe readable {}
    set cpu [Cpu [dict get $session pid]]
    if {$cpu eq "" || [dict get $session load_cpu] eq ""} {
        dict incr stats unmeasured
    } else {
        dict set stats load_cpu [expr {[Stat load_cpu] + [dict get $session load_cpu]}]
        dict set stats cpu [expr {[Stat cpu] + $cpu}]
    }
    fconfigure $pipe -blocking 1
    catch {puts $pipe quit; flush $pipe}
    set rest ""
    catch {set rest [read $pipe]}
    puts -nonewline [dict get $session record] $rest
    close [dict get $session record]
    catch {close $pipe}
}

# Ends the sessions of the named circuits, or every session.
proc ::etchar::pool::finish {{names *}} {
    variable sessions
    foreach pipe [array names sessions] {
        if {$names eq "*" || [dict get $sessions($pipe) name] in $names} {
            Quit $pipe
        }
    }
}

# FIGURES

# CPU seconds of a process so far, from /proc; empty where that cannot be read.
proc ::etchar::pool::Cpu {pid} {
    variable tick
    if {$tick eq ""} {
        if {[catch {exec getconf CLK_TCK} tick] || ![string is integer -strict $tick]} {
            set tick 100
        }
    }
    if {[catch {open /proc/$pid/stat} channel]} {
        return ""
    }
    set line [read $channel]
    ::close $channel
    set fields [split [string range $line [string last ) $line]+2 end]]
    lassign [lrange $fields 11 12] user system
    if {![string is integer -strict $user] || ![string is integer -strict $system]} {
        return ""
    }
    expr {($user + $system) / double($tick)}
}

proc ::etchar::pool::Resident {pipe} {
    variable sessions
    variable stats
    if {[catch {open /proc/[dict get $sessions($pipe) pid]/status} channel]} {
        return
    }
    set text [read $channel]
    ::close $channel
    if {[regexp -line {^VmRSS:\s+([0-9]+) kB} $text -> kilobytes]} {
        dict set stats resident [expr {max([Stat resident], $kilobytes * 1024)}]
    }
}

proc ::etchar::pool::Stat {name} {
    variable stats
    expr {[dict exists $stats $name] ? [dict get $stats $name] : 0}
}

# Sessions opened, transients run, model-load and total CPU seconds of ended sessions,
# sessions whose CPU could not be read (one that died, or no /proc), the largest
# resident size seen, and ngspice's transient analysis time as printed for each point
# whose text asks for it (rusage trantime), in the order read, since the last reset. A
# session open at the reset counts whole when it ends.
proc ::etchar::pool::figures {} {
    variable stats
    set trantime {}
    if {[dict exists $stats trantime]} {
        set trantime [dict get $stats trantime]
    }
    dict create sessions [Stat sessions] transients [Stat transients] \
        load_cpu [Stat load_cpu] cpu [Stat cpu] unmeasured [Stat unmeasured] \
        resident [Stat resident] trantime $trantime
}

proc ::etchar::pool::reset_figures {} {
    variable stats
    set stats {}
}
