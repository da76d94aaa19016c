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
