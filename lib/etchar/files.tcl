package require Tcl 8.6
package provide etchar::files 0.1

namespace eval ::etchar::files {
    variable mode ""   ;# permissions of a new file under this process's umask
}

# The process tag that names run folders: host and process id. A process id alone
# repeats across machines, and across containers on one machine, that share a folder.
proc ::etchar::files::tag {} {
    set host [regsub -all {[^A-Za-z0-9-]+} [info hostname] -]
    if {$host eq ""} {
        set host unknown
    }
    return $host.[pid]
}

# Writes text to path through a temporary file of its own in the same folder, made by
# file tempfile, and renames it into place, so that two writers of one path, wherever
# they run, never mix their texts. translation is that of the channel (auto or binary).
proc ::etchar::files::replace {path text {translation auto}} {
    file mkdir [file dirname $path]
    set channel [file tempfile temporary $path.tmp]
    try {
        fconfigure $channel -translation $translation
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
    file attributes $temporary -permissions [Mode]
    file rename -force $temporary $path
    return $path
}

# file tempfile makes its files readable by their owner alone; an output takes the
# permissions any new file would have.
proc ::etchar::files::Mode {} {
    variable mode
    if {$mode eq ""} {
        if {[catch {exec sh -c umask} mask] || ![regexp {^0?[0-7]{1,3}$} [string trim $mask]]} {
            error "cannot read the umask: $mask"
        }
        set mode [format 0%o [expr {0666 & ~[scan [string trim $mask] %o]}]]
    }
    return $mode
}

# RUN FOLDERS

# The run folder of one invocation: prefix (for example hd_plain.tt_025C_1v80) and the
# process tag, under folder.
proc ::etchar::files::run_folder {folder prefix} {
    file join $folder $prefix.[tag]
}

# Run folders of earlier invocations with this prefix on this host whose process has
# ended: one interrupted, killed or failed. Linux only, where /proc lists the running
# processes.
proc ::etchar::files::stale_runs {folder prefix} {
    if {![file isdirectory /proc/[pid]]} {
        return {}
    }
    set host [lindex [split [tag] .] 0]
    set stale {}
    foreach path [glob -nocomplain -types d -directory $folder -tails *] {
        if {[string first $prefix.$host. $path] != 0} {
            continue
        }
        set id [string range $path [string length $prefix.$host.] end]
        if {[string is digit -strict $id] && $id != [pid] && ![file exists /proc/$id]} {
            lappend stale [file join $folder $path]
        }
    }
    lsort $stale
}
