package require Tcl 8.6
package provide etchar::files 0.1

namespace eval ::etchar::files {
    variable mode ""   ;# permissions of a new file under this process's umask
}

# Host and process id name run folders. A process id alone repeats across machines, and
# across containers on one machine, that share a folder.
proc ::etchar::files::host {} {
    set host [regsub -all {[^A-Za-z0-9-]+} [info hostname] -]
    expr {$host eq "" ? "unknown" : $host}
}

proc ::etchar::files::tag {} {
    return [host].[pid]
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
# An invocation runs ngspice in BUILD/run/PREFIX.HOST.PID. It removes that folder when it
# succeeds, with the folders of earlier invocations of the same prefix on this host whose
# process has ended (one interrupted, killed or failed), and keeps it when it fails,
# because the failure names the decks and logs in it.

proc ::etchar::files::run_folder {build prefix} {
    file join $build run $prefix.[tag]
}

# Ended invocations are found through /proc, so elsewhere only the own folder goes.
proc ::etchar::files::tidy {run} {
    set folder [file dirname $run]
    set own [string range [file tail $run] 0 end-[string length .[pid]]]
    set stale {}
    if {[file isdirectory /proc/[pid]]} {
        foreach name [glob -nocomplain -types d -directory $folder -tails $own.*] {
            set id [string range $name [string length $own.] end]
            if {[string is digit -strict $id] && ![file exists /proc/$id]} {
                lappend stale [file join $folder $name]
            }
        }
    }
    file delete -force $run {*}$stale
    # the parent too, once no other invocation runs in it
    catch {file delete $folder}
}
