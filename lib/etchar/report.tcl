package require etchar::header 0.1
package provide etchar::report 0.1

namespace eval ::etchar::report {
    variable tolerance 1e-6   ;# relative, for finding a kit index value in ours
}

# KIT ERROR

# The error of each table of ours against the kit, as signoff's reference check takes
# it: |ours - kit| / |kit| at every entry of the kit's grid. Our timing groups of the
# given type without a `when` are compared, and only the kinds that both files give as
# tables, so that scalar zero transitions are left out. The kit may split a type by
# edge, as hdll does (three_state_disable_rise with cell_rise under a `when`, and
# three_state_disable_fall with cell_fall). Returns one row a table:
# {cell pin related_pin kind errors}.
proc ::etchar::report::kit_errors {path kit type} {
    set text [::etchar::header::read_text $path]
    set cells [lmap {- name} [regexp -all -inline -line {^  cell \("([^"]+)"\) \{$} $text] {set name}]
    if {![llength $cells]} {
        error "$path: no cell groups"
    }
    set rows {}
    foreach cell $cells {
        set theirs [Tables $kit $cell $type 1]
        dict for {pair tables} [Tables $path $cell $type] {
            lassign $pair pin related
            if {![dict exists $theirs $pair]} {
                error "$kit: cell $cell has no $type group from $related to $pin"
            }
            dict for {kind table} $tables {
                if {![dict exists $theirs $pair $kind]} {
                    continue
                }
                lappend rows [list $cell $pin $related $kind \
                    [Errors $table [dict get $theirs $pair $kind] "$cell $related to $pin $kind"]]
            }
        }
    }
    if {![llength $rows]} {
        error "$path: no $type table to compare with $kit"
    }
    return $rows
}

# Tables with index vectors of the groups of one type without `when`, keyed by
# {pin related_pin} and kind. With split set, groups of the type with _rise or _fall
# added count too, under any `when`, for the kinds of their edge.
proc ::etchar::report::Tables {path cell type {split 0}} {
    set result {}
    foreach timing [::etchar::header::cell_timing $path $cell] {
        set kinds {cell_rise rise_transition cell_fall fall_transition}
        if {[dict get $timing timing_type] eq $type && [dict get $timing when] eq ""} {
        } elseif {$split && [dict get $timing timing_type] in [list ${type}_rise ${type}_fall]} {
            set edge [lindex [split [dict get $timing timing_type] _] end]
            set kinds [list cell_$edge ${edge}_transition]
        } else {
            continue
        }
        set pair [list [dict get $timing pin] [dict get $timing related_pin]]
        if {![dict exists $result $pair]} {
            dict set result $pair {}
        }
        dict for {kind table} [dict get $timing tables] {
            if {$kind ni $kinds || ![dict exists $table index_1] || ![dict exists $table index_2]} {
                continue
            }
            if {[dict exists $result $pair $kind]} {
                error "$path: cell $cell has two $type $kind tables from [lindex $pair 1] to [lindex $pair 0]"
            }
            dict set result $pair $kind $table
        }
    }
    return $result
}

proc ::etchar::report::Errors {ours kit where} {
    set rows [Places [dict get $ours index_1] [dict get $kit index_1] "$where index_1"]
    set columns [Places [dict get $ours index_2] [dict get $kit index_2] "$where index_2"]
    set errors {}
    foreach row $rows kit_row [dict get $kit values] {
        foreach column $columns expected $kit_row {
            if {$expected == 0} {
                error "$where: the kit's entry at $row,$column is zero, so no relative error exists"
            }
            set value [lindex [dict get $ours values] $row $column]
            if {$value eq ""} {
                error "$where: no entry at $row,$column"
            }
            lappend errors [expr {abs($value - $expected) / abs($expected)}]
        }
    }
    return $errors
}

# Where each kit index value stands in ours.
proc ::etchar::report::Places {ours kit where} {
    variable tolerance
    lmap value $kit {
        set found -1
        set position 0
        foreach candidate $ours {
            if {abs($candidate - $value) <= $tolerance * max(abs($value), 1e-12)} {
                set found $position
                break
            }
            incr position
        }
        if {$found < 0} {
            error "$where: the kit's $value is not on our grid"
        }
        set found
    }
}

proc ::etchar::report::median {values} {
    set count [llength $values]
    if {!$count} {
        error "no values to take a median of"
    }
    set sorted [lsort -real $values]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    expr {([lindex $sorted [expr {$middle - 1}]] + [lindex $sorted $middle]) / 2.0}
}

# Text of the comparison: one line a table and the median over every entry.
proc ::etchar::report::kit_error_text {path kit type} {
    set rows [kit_errors $path $kit $type]
    set lines [list "etchar kit error: $type tables of $path against $kit" \
        [format "%-28s %-5s %-8s %-16s %7s %9s %9s" cell pin related table entries "median %" "largest %"]]
    set all {}
    foreach row $rows {
        lassign $row cell pin related kind errors
        lappend lines [format "%-28s %-5s %-8s %-16s %7d %9.2f %9.2f" $cell $pin $related $kind \
            [llength $errors] [expr {100 * [median $errors]}] \
            [expr {100 * [tcl::mathfunc::max {*}$errors]}]]
        lappend all {*}$errors
    }
    lappend lines [format "all %d entries: median %.2f%%" [llength $all] [expr {100 * [median $all]}]]
    join $lines \n
}

# KIT ERROR REPORT
# From signoff's models/reference.CORNER.csv of a run: one row a kit grid point of each
# table that both libraries give, with etchar's value and the kit's in ps.

namespace eval ::etchar::report {
    variable bin_width 5.0      ;# % a histogram bin, up to the last edge
    variable bin_last 50.0      ;# % where the one open bin above begins
    variable median_agreement 0.01  ;# percentage points between our median and signoff's
}

# Rows {library corner kind error_pct} of one reference file, kind being delay, slew or
# constraint; the corner comes from the file's name, the library from each cell's name.
# A missing file, a wrong header, a garbled row or a kit value of zero fails, naming the
# line.
proc ::etchar::report::reference_rows {path} {
    if {![regexp {^reference\.(.+)\.csv$} [file tail $path] -> corner]} {
        error "$path: not a reference.CORNER.csv of signoff"
    }
    if {![file readable $path]} {
        error "$path is missing"
    }
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {[lindex $lines 0] ne "cell,arc,timing_type,table,index,own_ps,kit_ps"} {
        error "$path: the header is '[lindex $lines 0]', not signoff's"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        lassign $fields cell arc type table index own kit
        if {[llength $fields] != 7 || ![string is double -strict $own]
                || ![string is double -strict $kit]
                || ![regexp {^sky130_fd_sc_(hd|hdll)__} $cell -> library]} {
            error "$path line $number is garbled: '$line'"
        }
        switch -glob -- $table {
            cell_rise - cell_fall {set kind delay}
            rise_transition - fall_transition {set kind slew}
            *_constraint {set kind constraint}
            default {error "$path line $number: unknown table '$table'"}
        }
        if {$kit == 0} {
            error "$path line $number: the kit's value is zero"
        }
        lappend rows [list $library $corner $kind [expr {100.0 * abs($own - $kit) / abs($kit)}]]
    }
    if {![llength $rows]} {
        error "$path has no rows"
    }
    return $rows
}

# The share (0 to 1) quantile, linear between the sorted values.
proc ::etchar::report::quantile {values share} {
    set count [llength $values]
    if {!$count} {
        error "no values to take a quantile of"
    }
    set sorted [lsort -real $values]
    set at [expr {$share * ($count - 1)}]
    set low [expr {int(floor($at))}]
    set high [expr {min($low + 1, $count - 1)}]
    set low_value [lindex $sorted $low]
    expr {$low_value + ($at - $low) * ([lindex $sorted $high] - $low_value)}
}

# Counts in the bins [0, 5), [5, 10) ... [45, 50) and [50, infinity).
proc ::etchar::report::histogram {values} {
    variable bin_width
    variable bin_last
    set count [expr {int(round($bin_last / $bin_width)) + 1}]
    set bins [lrepeat $count 0]
    foreach value $values {
        set bin [expr {min($count - 1, int(floor($value / $bin_width)))}]
        if {$value < 0 || $bin < 0} {
            error "an error of $value% is negative"
        }
        lset bins $bin [expr {[lindex $bins $bin] + 1}]
    }
    return $bins
}

# signoff's kit median of one corner from the report.json beside the models folder.
proc ::etchar::report::signoff_median {path corner} {
    package require json
    set report [file join [file dirname [file dirname $path]] report.json]
    if {![file readable $report]} {
        error "$report is missing"
    }
    set channel [open $report]
    set text [read $channel]
    close $channel
    if {[catch {::json::json2dict $text} parsed] || ![dict exists $parsed figures]} {
        error "$report is not a signoff report with figures"
    }
    set name kit_median_error_${corner}_plain_pct
    if {![dict exists $parsed figures $name]} {
        error "$report has no $name"
    }
    dict get $parsed figures $name
}

# The report's text. files: reference.CORNER.csv files of one run; run: the run that made
# them. Each corner's delay and slew median is held to signoff's printed median.
proc ::etchar::report::kit_report {files run} {
    variable median_agreement
    variable bin_width
    variable bin_last
    if {![llength $files]} {
        error "no reference files"
    }
    set values {}
    set corners {}
    foreach path $files {
        set rows [reference_rows $path]
        set both {}
        foreach row $rows {
            lassign $row library corner kind error
            dict lappend values [list $library $corner $kind] $error
            if {$kind ne "constraint"} {
                lappend both $error
            }
            if {$corner ni $corners} {
                lappend corners $corner
            }
        }
        set ours [median $both]
        set theirs [signoff_median $path $corner]
        if {abs($ours - $theirs) > $median_agreement} {
            error "$path: the delay and slew median is [format %.4f $ours]%, signoff's\
                [format %.4f $theirs]%"
        }
    }
    set libraries {hd hdll}
    set lines [list "Kit error" "=========" "" \
        "Generated by \`\`bin/etchar kitreport\`\` from signoff's models/reference.CORNER.csv" \
        "files of $run; do not edit." "" \
        "Each entry is the difference between etchar's value and the kit's over the kit's, at" \
        "one point of the kit's grid of a table that both libraries give, as signoff's" \
        "reference check takes it. Delay is cell_rise and" \
        "cell_fall, slew rise_transition and fall_transition. The 90th percentile is linear" \
        "between the sorted entries. Each corner's median over delay and slew equals signoff's" \
        "printed kit median within [format %g $median_agreement] percentage points, which the command checks." \
        "Extracted netlists are not built, so there are no extracted columns (signoff/pending:" \
        "etchar:variant:hd and etchar:variant:hdll)." "" \
        ".. list-table:: Error against the kit, % (entries)" "   :header-rows: 1" "" "   * - corner"]
    foreach library $libraries {
        foreach kind {delay slew} {
            lappend lines "     - $library plain $kind median" "     - $library plain $kind p90"
        }
    }
    foreach corner [lsort $corners] {
        lappend lines "   * - $corner"
        foreach library $libraries {
            foreach kind {delay slew} {
                set key [list $library $corner $kind]
                if {![dict exists $values $key]} {
                    lappend lines "     - not built" "     - not built"
                    continue
                }
                set these [dict get $values $key]
                lappend lines [format "     - %.2f (%d)" [median $these] [llength $these]] \
                    [format "     - %.2f" [quantile $these 0.9]]
            }
        }
    }
    foreach library $libraries {
        set delays {}
        set slews {}
        dict for {key these} $values {
            lassign $key name corner kind
            if {$name ne $library} {
                continue
            }
            if {$kind eq "delay"} {
                lappend delays {*}$these
            } elseif {$kind eq "slew"} {
                lappend slews {*}$these
            }
        }
        if {![llength $delays] && ![llength $slews]} {
            continue
        }
        lappend lines "" "$library plain, every corner above:" "" "::" "" \
            [format "    %-10s %7s %7s" "error %" delay slew]
        set width [expr {max(1, [tcl::mathfunc::max 1 {*}[histogram $delays] {*}[histogram $slews]])}]
        set start 0.0
        foreach d [histogram $delays] s [histogram $slews] {
            set label [expr {$start < $bin_last ? [format "%g-%g" $start [expr {$start + $bin_width}]] \
                : [format "%g+" $start]}]
            lappend lines [format "    %-10s %7d %7d  %s" $label $d $s \
                [string repeat # [expr {int(round(40.0 * ($d + $s) / (2.0 * $width)))}]]]
            set start [expr {$start + $bin_width}]
        }
    }
    return "[join $lines \n]\n"
}
