package require sha256
package require etchar::files 0.1
package provide etchar::cache 0.1

namespace eval ::etchar::cache {
    variable digests        ;# file -> SHA-256, taken once a run
    array set digests {}
    variable version ""
    variable sections       ;# {path section} -> the files it reads
    array set sections {}
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable build [file join $root build]
}

# MODEL FILES

# Every file that `.lib PATH SECTION` reads, through nested .include and .lib lines.
proc ::etchar::cache::model_files {path section} {
    variable sections
    set key [list [file normalize $path] $section]
    if {![info exists sections($key)]} {
        set found {}
        Walk [lindex $key 0] $section found
        set sections($key) [lsort -unique $found]
    }
    return $sections($key)
}

proc ::etchar::cache::Walk {path section variable} {
    upvar 1 $variable found
    if {![file readable $path]} {
        error "model file $path is missing"
    }
    lappend found $path
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set inside [expr {$section eq ""}]
    foreach line $lines {
        if {$section ne ""} {
            if {[regexp -nocase {^\s*\.lib\s+(\S+)\s*$} $line -> name] && $name eq $section} {
                set inside 1
                continue
            }
            if {[regexp -nocase {^\s*\.endl\y} $line]} {
                set inside 0
                continue
            }
        }
        if {!$inside} {
            continue
        }
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> name]} {
            set included [file normalize [file join [file dirname $path] $name]]
            if {$included ni $found} {
                Walk $included "" found
            }
        } elseif {[regexp -nocase {^\s*\.lib\s+"?([^"\s]+)"?\s+(\S+)} $line -> name inner]} {
            Walk [file normalize [file join [file dirname $path] $name]] $inner found
        }
    }
}

# DIGESTS

# sha256sum takes well under a second on the 2 MB FET models, where tcllib's pure-Tcl
# SHA-256 takes about 9 s, so files are digested by the system tool, once a run.
proc ::etchar::cache::digest {paths} {
    variable digests
    set missing {}
    foreach path $paths {
        if {![info exists digests($path)]} {
            if {![file readable $path]} {
                error "cannot digest $path: file is missing"
            }
            lappend missing $path
        }
    }
    dict for {path sum} [Sums $missing] {
        set digests($path) $sum
    }
    lmap path $paths {set digests($path)}
}

# SHA-256 of each text, in order. A run keys thousands of points, and tcllib takes about
# 9 ms a point where one sha256sum over files written for it takes a few. Each text gets
# a file of its own from file tempfile, because invocations that share a cache may share
# a process id too.
proc ::etchar::cache::text_keys {texts} {
    if {![llength $texts]} {
        return {}
    }
    set place [file join [folder] tmp]
    file mkdir $place
    set paths {}
    try {
        foreach text $texts {
            set channel [file tempfile path [file join $place key.tmp]]
            lappend paths $path
            fconfigure $channel -translation binary
            puts -nonewline $channel [encoding convertto utf-8 $text]
            close $channel
        }
        set sums [Sums $paths]
        lmap path $paths {dict get $sums $path}
    } finally {
        file delete {*}$paths
    }
}

# path -> SHA-256 from sha256sum, 500 files a call; every path must come back.
proc ::etchar::cache::Sums {paths} {
    set sums {}
    for {set first 0} {$first < [llength $paths]} {incr first 500} {
        set part [lrange $paths $first [expr {$first + 499}]]
        if {[catch {exec sha256sum {*}$part} output]} {
            error "sha256sum failed: $output"
        }
        foreach line [split $output \n] {
            if {![regexp {^([0-9a-f]{64})\s+\*?(.+)$} $line -> sum path]} {
                error "sha256sum printed a line etchar cannot read: $line"
            }
            dict set sums $path $sum
        }
    }
    foreach path $paths {
        if {![dict exists $sums $path]} {
            error "sha256sum gave no digest for $path"
        }
    }
    return $sums
}

proc ::etchar::cache::forget {} {
    variable digests
    variable sections
    array unset digests
    array set digests {}
    array unset sections
    array set sections {}
}

proc ::etchar::cache::ngspice_version {} {
    variable version
    if {$version eq ""} {
        if {[catch {exec ngspice -v} output] && ![string match *ngspice-* $output]} {
            error "ngspice -v failed: $output"
        }
        if {![regexp -line {^.*(ngspice-[0-9][^\s]*).*$} $output line]} {
            error "ngspice -v printed no version line"
        }
        set version [string trim $line]
    }
    return $version
}

# The key covers the rendered deck (process section, supply and temperature are in its
# text), every file the deck reads and the simulator's version. The build folder and the
# project's own folder are taken out of paths, so that a copy of the project, or a build
# folder elsewhere, finds the same entries.
proc ::etchar::cache::key {deck files} {
    variable root
    variable build
    set files [lsort -unique $files]
    set map [list $build/ {$BUILD/} $root/ {$ROOT/}]
    set text [string map $map $deck]
    foreach path $files sum [digest $files] {
        append text \n "file [string map $map $path] $sum"
    }
    append text \n [ngspice_version]
    ::sha2::sha256 -hex -- $text
}

# ENTRIES

proc ::etchar::cache::use_build {folder} {
    variable build
    set build [file normalize $folder]
}

proc ::etchar::cache::folder {} {
    variable build
    if {[info exists ::env(ETCHAR_CACHE)] && $::env(ETCHAR_CACHE) ne ""} {
        return $::env(ETCHAR_CACHE)
    }
    file join $build cache
}

proc ::etchar::cache::path {key} {
    file join [folder] [string range $key 0 1] $key
}

# Returns the stored result lines, or an empty string when there is no entry. An entry
# is its key, the SHA-256 of its result lines and the lines. One that does not name its
# own key or whose lines fail their digest (a file cut short, a changed byte) is removed,
# so that its point runs again.
proc ::etchar::cache::fetch {key} {
    set path [path $key]
    if {![file exists $path]} {
        return ""
    }
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    if {![regexp {^etchar result ([0-9a-f]+)\nsha256 ([0-9a-f]{64})\n} $text header named sum]
            || $named ne $key} {
        discard $key
        return ""
    }
    set lines [string range $text [string length $header] end]
    if {[::sha2::sha256 -hex -- $lines] ne $sum} {
        discard $key
        return ""
    }
    return $lines
}

proc ::etchar::cache::discard {key} {
    file delete [path $key]
}

proc ::etchar::cache::store {key text} {
    ::etchar::files::replace [path $key] \
        "etchar result $key\nsha256 [::sha2::sha256 -hex -- $text]\n$text" binary
}
