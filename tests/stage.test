package require tcltest 2.5
namespace import ::tcltest::*

lappend ::auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib etchar]
package require etchar::stage

# CACHE ORIGINS IN FAILURES

test stage-1.1 {a failure on a point from the cache names the entry; a fresh point's does not} -body {
    set origins {d.A.0.10.1 build/cache/ab/abc d.A.0.10.2 build/cache/cd/cde}
    list [etchar::stage::Traced "point d.A.0.10.1 after the falling input: output at 1.4 V" $origins] \
        [etchar::stage::Traced "point d.A.0.20.1 after the falling input: output at 1.4 V" $origins] \
        [etchar::stage::Traced "no point named here" $origins]
} -result {{point d.A.0.10.1 after the falling input: output at 1.4 V (this result came from the cache entry build/cache/ab/abc)} {point d.A.0.20.1 after the falling input: output at 1.4 V} {no point named here}}

if {[info script] eq $::argv0} {
    cleanupTests
}
