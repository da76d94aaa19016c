package require Tcl 8.6
package provide etchar::kit 0.1

namespace eval ::etchar::kit {
    namespace export library liberty_path full_name inventory missing_views defined_cells table \
        lef_area write_markdown

    variable known {hd hdll}
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable generator "bin/etchar kit --markdown"
    variable names        ;# cached name sets, keyed by reader and file
    array set names {}
}

# LIBRARIES

proc ::etchar::kit::ShortName {name} {
    variable known
    switch -- $name {
        hd - sky130_fd_sc_hd { return hd }
        hdll - sky130_fd_sc_hdll { return hdll }
    }
    error "library '$name' is not a kit on this machine; known libraries: $known"
}

proc ::etchar::kit::PdkRoot {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so the sky130 kit cannot be found"
    }
    set root $::env(PDK_ROOT)
    if {![file isdirectory $root]} {
        error "PDK_ROOT names $root, which is not a folder"
    }
    return $root
}

# A path under PDK_ROOT written as $PDK_ROOT/..., so that files written on two
# machines compare equal; any other path as it is.
proc ::etchar::kit::portable {path} {
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        set root [file normalize $::env(PDK_ROOT)]
        set full [file normalize $path]
        if {[string first $root/ $full] == 0} {
            return \$PDK_ROOT[string range $full [string length $root] end]
        }
    }
    return $path
}

proc ::etchar::kit::library {name} {
    set short [ShortName $name]
    set prefix sky130_fd_sc_$short
    set root [PdkRoot]

    switch -- $short {
        hd {
            set base [file join $root sky130A libs.ref $prefix]
            set spice [file join $base spice $prefix.spice]
            set layout_kind mag
            set layout [file join $base mag]
            set lef [file join $base lef $prefix.lef]
            set liberty_pattern [file join $base lib ${prefix}__*.lib]
        }
        hdll {
            set base [file join $root $prefix]
            set spice ""
            set layout_kind gds
            set layout [file join $base gds $prefix.gds]
            set lef [file join $base lef ${prefix}_merged.lef]
            set liberty_pattern [file join $base nldm ${prefix}__*.lib.gz]
        }
    }
    if {![file isdirectory $base]} {
        error "library $short: kit folder $base is missing"
    }

    # shipped corners
    set corners {}
    foreach path [glob -nocomplain $liberty_pattern] {
        if {![regexp "^${prefix}__(\\w+)\\.lib(\\.gz)?\$" [file tail $path] -> corner]} {
            continue
        }
        if {![string match *_ccsnoise $corner]} {
            lappend corners $corner
        }
    }
    if {[llength $corners] == 0} {
        error "library $short: no Liberty file matches $liberty_pattern"
    }

    return [dict create name $short prefix $prefix spice $spice \
        cdl [file join $base cdl $prefix.cdl] \
        layout_kind $layout_kind layout $layout lef $lef \
        liberty_pattern $liberty_pattern corners [lsort $corners]]
}

proc ::etchar::kit::liberty_path {lib corner} {
    set library [library $lib]
    set name [dict get $library name]
    if {$corner ni [dict get $library corners]} {
        set message "library $name ships no Liberty file for corner '$corner'; shipped\
            corners: [dict get $library corners]. etchar characterises only the corners a\
            kit ships"
        set row [PendingRow $name $corner]
        if {$row ne ""} {
            append message ". $corner is to be written by the V/T model, which is not\
                built yet (signoff/pending, $row)"
        }
        error $message
    }
    return [string map [list * $corner] [dict get $library liberty_pattern]]
}

# The pending row of a corner that a library does not ship and the V/T model is to
# write, or an empty string for a corner outside the plan's sets.
proc ::etchar::kit::PendingRow {name corner} {
    variable root
    package require etchar::corners
    set sets [::etchar::corners::load [file join $root corners corners.tcl]]
    if {$corner in [dict get $sets model_written]} {
        return etchar:corner:$corner
    }
    if {$name eq "hdll" && $corner in [dict get $sets hd_only]} {
        return etchar:corner:hdll_hd_only_set
    }
    return ""
}

proc ::etchar::kit::FullName {library cell} {
    set prefix [dict get $library prefix]
    if {[string match ${prefix}__* $cell]} {
        return $cell
    }
    return ${prefix}__$cell
}

proc ::etchar::kit::full_name {lib cell} {
    return [FullName [library $lib] $cell]
}

# NAME SETS
# Every reader returns a dict keyed by the names it found, and runs once per
# file and process.

proc ::etchar::kit::ReadFile {path {gzip 0}} {
    set channel [open $path rb]
    try {
        if {$gzip} {
            zlib push gunzip $channel
        }
        return [read $channel]
    } finally {
        close $channel
    }
}

proc ::etchar::kit::Cached {reader path} {
    variable names
    set key $reader,$path
    if {![info exists names($key)]} {
        set names($key) [$reader $path]
    }
    return $names($key)
}

proc ::etchar::kit::ReadLiberty {path} {
    set text [ReadFile $path [string match *.gz $path]]
    set cells [dict create]
    foreach {match cell} [regexp -all -inline {cell\s*\(\s*"([^"]+)"\s*\)} $text] {
        dict set cells $cell 1
    }
    return $cells
}

proc ::etchar::kit::ReadSubckts {path} {
    set text [ReadFile $path]
    set cells [dict create]
    foreach {match cell} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {
        dict set cells $cell 1
    }
    return $cells
}

proc ::etchar::kit::ReadGds {path} {
    set data [ReadFile $path]
    set size [string length $data]
    set structures [dict create]
    set position 0

    # record header: 2-byte big-endian length, record type, data type
    while {$position + 4 <= $size} {
        binary scan $data @${position}Sucu length type
        if {$length < 4} {
            error "$path: GDS record at byte $position has length $length"
        }
        if {$type == 0x06} {   ;# STRNAME
            set name [string range $data [expr {$position + 4}] [expr {$position + $length - 1}]]
            dict set structures [string trimright $name \0] 1
        } elseif {$type == 0x04} {   ;# ENDLIB
            break
        }
        incr position $length
    }
    return $structures
}

proc ::etchar::kit::ReadLef {path} {
    set macros [dict create]
    set macro ""
    foreach line [split [ReadFile $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            MACRO {
                set macro [lindex $words 1]
                dict set macros $macro {}
            }
            SIZE {
                if {$macro ne "" && [lindex $words 2] eq "BY"} {
                    dict set macros $macro [list [lindex $words 1] [lindex $words 3]]
                }
            }
            END {
                if {$macro ne "" && [lindex $words 1] eq $macro} {
                    set macro ""
                }
            }
        }
    }
    return $macros
}

# INVENTORY

proc ::etchar::kit::YesNo {condition} {
    expr {$condition ? "yes" : "no"}
}

proc ::etchar::kit::inventory {lib cells} {
    set library [library $lib]
    set cdl [Cached ReadSubckts [dict get $library cdl]]
    set lef [Cached ReadLef [dict get $library lef]]
    if {[dict get $library spice] ne ""} {
        set spice [Cached ReadSubckts [dict get $library spice]]
    }
    if {[dict get $library layout_kind] eq "gds"} {
        set gds [Cached ReadGds [dict get $library layout]]
    }
    set liberty [dict create]
    foreach corner [dict get $library corners] {
        dict set liberty $corner [Cached ReadLiberty [liberty_path $lib $corner]]
    }

    set rows {}
    foreach cell $cells {
        set full [FullName $library $cell]
        set short [string range $full [string length [dict get $library prefix]__] end]

        if {[info exists spice]} {
            set in_spice [YesNo [dict exists $spice $full]]
        } else {
            set in_spice n.a.
        }
        if {[info exists gds]} {
            set in_layout [YesNo [dict exists $gds $full]]
        } else {
            set in_layout [YesNo [file isfile [file join [dict get $library layout] $full.mag]]]
        }
        set corners {}
        dict for {corner defined} $liberty {
            if {[dict exists $defined $full]} {
                lappend corners $corner
            }
        }

        lappend rows [dict create cell $short spice $in_spice \
            cdl [YesNo [dict exists $cdl $full]] layout $in_layout \
            lef [YesNo [dict exists $lef $full]] liberty $corners]
    }
    return $rows
}

# Liberty is listed once when the cell is absent from every corner, and
# otherwise once per corner that lacks it.
proc ::etchar::kit::missing_views {lib row} {
    set missing {}
    foreach {key label} {spice SPICE cdl CDL layout layout lef LEF} {
        if {[dict get $row $key] eq "no"} {
            lappend missing $label
        }
    }
    set corners [dict get [library $lib] corners]
    set present [dict get $row liberty]
    if {[llength $present] == 0} {
        lappend missing Liberty
    } else {
        foreach corner $corners {
            if {$corner ni $present} {
                lappend missing "Liberty $corner"
            }
        }
    }
    return $missing
}

# REPORT

# The cells of a definition file (cells/cells.tcl by default), in its order.
proc ::etchar::kit::defined_cells {{path ""}} {
    variable root
    package require etchar::cells
    if {$path eq ""} {
        set path [file join $root cells cells.tcl]
    }
    dict keys [::etchar::cells::load $path]
}

# Short names of the named libraries in the order given, each once; every known library
# when none is named.
proc ::etchar::kit::Libraries {names} {
    variable known
    if {![llength $names]} {
        return $known
    }
    set result {}
    foreach name $names {
        set short [ShortName $name]
        if {$short ni $result} {
            lappend result $short
        }
    }
    return $result
}

proc ::etchar::kit::Enumerate {items {conjunction or}} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] $conjunction [lindex $items end]"
}

# The rows of the named libraries, or of every known library when none is named.
proc ::etchar::kit::table {cells {libraries {}}} {
    variable known
    set libraries [Libraries $libraries]
    set lines {}
    lappend lines "| cell | library | SPICE | CDL | layout | LEF | Liberty corners |"
    lappend lines "|------|---------|-------|-----|--------|-----|-----------------|"
    set notes {}

    foreach lib $libraries {
        set rows($lib) [inventory $lib $cells]
        set shipped($lib) [llength [dict get [library $lib] corners]]
    }

    set index 0
    foreach cell $cells {
        foreach lib $libraries {
            set row [lindex $rows($lib) $index]
            lappend lines [format "| %s | %s | %s | %s | %s | %s | %d of %d |" \
                [dict get $row cell] $lib [dict get $row spice] [dict get $row cdl] \
                [dict get $row layout] [dict get $row lef] \
                [llength [dict get $row liberty]] $shipped($lib)]

            set full [FullName [library $lib] $cell]
            set views {}
            set corners {}
            foreach view [missing_views $lib $row] {
                if {[regexp {^Liberty (\S+)$} $view -> corner]} {
                    lappend corners $corner
                } else {
                    lappend views $view
                }
            }
            if {[llength $views] > 0} {
                lappend notes "- $full has no [Enumerate $views] view."
            }
            if {[llength $corners] > 0} {
                lappend notes "- $full is absent from the Liberty files of [Enumerate $corners and]."
            }
        }
        incr index
    }

    lappend lines ""
    if {[llength $notes] == 0} {
        if {[lsort $libraries] eq [lsort $known]} {
            lappend lines "Every cell is present in every view of both libraries."
        } else {
            lappend lines "Every cell is present in every view of [Enumerate $libraries and]."
        }
    } else {
        lappend lines "Missing views:" ""
        lappend lines {*}$notes
    }
    return [join $lines \n]\n
}

proc ::etchar::kit::lef_area {lib cell} {
    set library [library $lib]
    set full [FullName $library $cell]
    set macros [Cached ReadLef [dict get $library lef]]
    if {![dict exists $macros $full]} {
        error "library [dict get $library name] has no LEF macro $full in [dict get $library lef]"
    }
    set size [dict get $macros $full]
    if {[llength $size] != 2} {
        error "LEF macro $full in [dict get $library lef] has no SIZE line"
    }

    # Multiply in whole nanometres so that 4.14 x 2.72 gives 11.2608 and not
    # a binary rounding tail.
    lassign $size width height
    set width_nm [expr {round($width * 1000)}]
    set height_nm [expr {round($height * 1000)}]
    return [expr {$width_nm * $height_nm / 1e6}]
}

proc ::etchar::kit::write_markdown {path {cells {}} {libraries {}}} {
    variable generator
    if {[llength $cells] == 0} {
        set cells [defined_cells]
    }

    set text "<!-- generated by $generator (etchar::kit::write_markdown); do not edit -->\n\n"
    append text "# Kit views of the release cells\n\n"
    append text "Each row gives the views that the kit under \$PDK_ROOT ships for one\
        cell of one library. The layout of an hd cell is its Magic file, and the layout of an\
        hdll cell is a structure in the library GDS. The hdll kit ships no SPICE netlist,\
        so etchar converts the CDL netlist instead. The last column counts the Liberty\
        corners that define the cell against the corners the library ships.\n\n"
    append text [table $cells $libraries]

    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}
