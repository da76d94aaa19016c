package provide etchar::function 0.1

namespace eval ::etchar::function {}

# TRUTH TABLE

# Every assignment of the inputs, first input as the most significant bit.
proc ::etchar::function::vectors {inputs} {
    set count [llength $inputs]
    set result {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set vector {}
        for {set bit 0} {$bit < $count} {incr bit} {
            dict set vector [lindex $inputs $bit] [expr {($code >> ($count - 1 - $bit)) & 1}]
        }
        lappend result $vector
    }
    return $result
}

# A DC level is a logic value only within 10% of a rail; anything between is undecided.
proc ::etchar::function::level {volts vdd {where ""}} {
    if {![string is double -strict $volts]} {
        error "$where: output level '$volts' is not a number"
    }
    if {$volts < 0.1 * $vdd} {
        return 0
    }
    if {$volts > 0.9 * $vdd} {
        return 1
    }
    error "$where: output settles at $volts V, within neither 10% of a rail (vdd $vdd V)"
}

# A three-state output is read twice, under a weak pull to each rail. It is driven where
# both readings agree on a level and floats (Z) where each follows its pull.
proc ::etchar::function::three_state_level {low high vdd {where ""}} {
    set pulled_low [level $low $vdd "$where, pulled low"]
    set pulled_high [level $high $vdd "$where, pulled high"]
    if {$pulled_low == $pulled_high} {
        return $pulled_low
    }
    if {!$pulled_low && $pulled_high} {
        return Z
    }
    error "$where: output reads $low V pulled low and $high V pulled high, against both pulls"
}

# rows: list of {vector outputs}, outputs a dict pin -> 0/1
proc ::etchar::function::lookup {rows vector output} {
    foreach row $rows {
        lassign $row input values
        if {$input eq $vector} {
            return [dict get $values $output]
        }
    }
    error "truth table has no row for $vector"
}

# SENSITISING SIDE STATES

# For each input, the assignments of the other inputs under which the input toggles the
# output between 0 and 1, with the sense in that state. A floating output (Z) toggles
# nothing here; enable_arcs takes those.
proc ::etchar::function::arcs {inputs output rows} {
    set result {}
    foreach {pin side low high} [Pairs $inputs $output $rows] {
        if {$low eq $high || "Z" in [list $low $high]} {
            continue
        }
        set sense [expr {$high ? "positive_unate" : "negative_unate"}]
        dict lappend result $pin [dict create side $side sense $sense]
    }
    return $result
}

# For each input, the assignments of the other inputs under which the input switches the
# output between driven and floating: the level it is driven to and the pin level that
# drives it (0 when the pin enables low, as TE_B does).
proc ::etchar::function::enable_arcs {inputs output rows} {
    set result {}
    foreach {pin side low high} [Pairs $inputs $output $rows] {
        if {$low eq "Z" && $high ne "Z"} {
            dict lappend result $pin [dict create side $side driven $high enabling 1]
        } elseif {$high eq "Z" && $low ne "Z"} {
            dict lappend result $pin [dict create side $side driven $low enabling 0]
        }
    }
    dict for {pin states} $result {
        set levels [lsort -unique [lmap state $states {dict get $state enabling}]]
        if {[llength $levels] > 1} {
            error "$pin enables $output when high in some states and when low in others"
        }
    }
    return $result
}

# The output with each input low and high, at every assignment of the other inputs:
# a flat list of pin, side, low and high.
proc ::etchar::function::Pairs {inputs output rows} {
    set result {}
    foreach pin $inputs {
        set others [lsearch -all -inline -exact -not $inputs $pin]
        foreach side [vectors $others] {
            lappend result $pin $side \
                [lookup $rows [Assign $inputs $side $pin 0] $output] \
                [lookup $rows [Assign $inputs $side $pin 1] $output]
        }
    }
    return $result
}

proc ::etchar::function::Assign {inputs side pin value} {
    set vector {}
    foreach input $inputs {
        if {$input eq $pin} {
            dict set vector $input $value
        } else {
            dict set vector $input [dict get $side $input]
        }
    }
    return $vector
}

# LIBERTY STRINGS

proc ::etchar::function::when {side} {
    set terms {}
    dict for {pin value} $side {
        lappend terms [expr {$value ? $pin : "!$pin"}]
    }
    join $terms &
}

proc ::etchar::function::sdf_cond {side} {
    set terms {}
    dict for {pin value} $side {
        lappend terms "$pin == 1'b$value"
    }
    join $terms " && "
}

# MINIMAL SUM OF PRODUCTS

# Quine-McCluskey prime implicants, essential ones first, then a greedy cover.
# A cube is a string over 0, 1 and - in input order. Rows where the output floats are
# don't-cares of the function. With floating set, the expression is that of the
# floating rows instead (Liberty's three_state).
proc ::etchar::function::expression {inputs output rows {floating 0}} {
    set ones {}
    set free {}
    foreach row $rows {
        lassign $row vector values
        set value [dict get $values $output]
        set cube [join [dict values $vector] ""]
        if {$floating} {
            if {$value eq "Z"} {
                lappend ones $cube
            }
        } elseif {$value eq "Z"} {
            lappend free $cube
        } elseif {$value} {
            lappend ones $cube
        }
    }
    if {![llength $ones]} {
        return 0
    }
    if {[llength $ones] + [llength $free] == (1 << [llength $inputs])} {
        return 1
    }
    set primes [Primes [concat $ones $free]]
    set cover [Cover $primes $ones]
    set terms {}
    # Terms with positive literals first and don't-cares last, as the kit orders them
    set keyed [lmap cube $cover {list [string map {1 a 0 b - c} $cube] $cube}]
    foreach pair [lsort -index 0 $keyed] {
        set cube [lindex $pair 1]
        set literals {}
        foreach pin $inputs digit [split $cube ""] {
            switch -- $digit {
                1 {lappend literals $pin}
                0 {lappend literals "!$pin"}
            }
        }
        lappend terms "([join $literals &])"
    }
    join $terms " | "
}

proc ::etchar::function::Primes {cubes} {
    set primes {}
    set current [lsort -unique $cubes]
    while {[llength $current]} {
        set next {}
        set used {}
        foreach first $current {
            foreach second $current {
                set merged [Merge $first $second]
                if {$merged ne ""} {
                    lappend next $merged
                    dict set used $first 1
                    dict set used $second 1
                }
            }
        }
        foreach cube $current {
            if {![dict exists $used $cube]} {
                lappend primes $cube
            }
        }
        set current [lsort -unique $next]
    }
    lsort -unique $primes
}

proc ::etchar::function::Merge {first second} {
    set differ -1
    for {set index 0} {$index < [string length $first]} {incr index} {
        set a [string index $first $index]
        set b [string index $second $index]
        if {$a eq $b} {
            continue
        }
        if {$a eq "-" || $b eq "-" || $differ >= 0} {
            return ""
        }
        set differ $index
    }
    if {$differ < 0} {
        return ""
    }
    string replace $first $differ $differ -
}

proc ::etchar::function::Covers {cube minterm} {
    foreach a [split $cube ""] b [split $minterm ""] {
        if {$a ne "-" && $a ne $b} {
            return 0
        }
    }
    return 1
}

proc ::etchar::function::Cover {primes minterms} {
    set chosen {}
    foreach minterm $minterms {
        set covering {}
        foreach prime $primes {
            if {[Covers $prime $minterm]} {
                lappend covering $prime
            }
        }
        if {[llength $covering] == 1 && [lindex $covering 0] ni $chosen} {
            lappend chosen [lindex $covering 0]
        }
    }
    set left [Uncovered $chosen $minterms]
    while {[llength $left]} {
        set best ""
        set most 0
        foreach prime $primes {
            set count [expr {[llength $left] - [llength [Uncovered [list $prime] $left]]}]
            if {$count > $most} {
                set most $count
                set best $prime
            }
        }
        if {$best eq ""} {
            error "no prime implicant covers $left"
        }
        lappend chosen $best
        set left [Uncovered [list $best] $left]
    }
    return $chosen
}

proc ::etchar::function::Uncovered {cubes minterms} {
    set result {}
    foreach minterm $minterms {
        set hit 0
        foreach cube $cubes {
            if {[Covers $cube $minterm]} {
                set hit 1
                break
            }
        }
        if {!$hit} {
            lappend result $minterm
        }
    }
    return $result
}

# STATED FUNCTIONS

# Evaluates a Liberty function string (! & | ^ + * and parentheses) under a vector.
proc ::etchar::function::evaluate {expression vector} {
    if {![regexp {^[A-Za-z0-9_!&|^+*() ]*$} $expression]} {
        error "function '$expression' holds characters outside ! & | ^ + * ( )"
    }
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[0-9]+|[!&|^+*()]} $expression]
    set tcl {}
    foreach token $tokens {
        switch -regexp -- $token {
            {^[&*]$} {append tcl " && "}
            {^[|+]$} {append tcl " || "}
            {^\^$} {append tcl " ^ "}
            {^[!()]$} {append tcl $token}
            {^[01]$} {append tcl " $token"}
            {^[0-9]+$} {error "function '$expression' does not parse"}
            default {
                if {![dict exists $vector $token]} {
                    error "function '$expression' names $token, which is not an input"
                }
                append tcl " [dict get $vector $token]"
            }
        }
    }
    if {[catch {expr $tcl} value]} {
        error "function '$expression' does not parse"
    }
    expr {$value ? 1 : 0}
}

# Fails on the first vector where the stated function and the simulation differ. Rows
# where the output floats are not compared.
proc ::etchar::function::agree {cell output stated rows} {
    foreach row $rows {
        lassign $row vector values
        set simulated [dict get $values $output]
        if {$simulated eq "Z"} {
            continue
        }
        set expected [evaluate $stated $vector]
        if {$expected != $simulated} {
            error "$cell: stated function $output = $stated gives $expected at $vector,\
                the netlist gives $simulated"
        }
    }
}

# Fails on the first vector where the stated three-state condition and the simulation
# differ.
proc ::etchar::function::agree_three_state {cell output stated rows} {
    foreach row $rows {
        lassign $row vector values
        set floats [expr {[dict get $values $output] eq "Z"}]
        set expected [evaluate $stated $vector]
        if {$expected != $floats} {
            error "$cell: stated three_state $output = $stated gives $expected at $vector,\
                the netlist [expr {$floats ? "floats" : "drives"}] there"
        }
    }
}
