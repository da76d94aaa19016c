package require tcltest 2.5
namespace import ::tcltest::*

lappend ::auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib etchar]
package require etchar::function

# Truth table rows {vector {output value}} from a Tcl expression over the inputs.
proc fn_rows {inputs output body} {
    set rows {}
    foreach vector [etchar::function::vectors $inputs] {
        set value [apply [list $inputs "expr {($body) ? 1 : 0}"] {*}[dict values $vector]]
        lappend rows [list $vector [dict create $output $value]]
    }
    return $rows
}

# Vectors where an expression and the table it came from disagree.
proc fn_mismatches {expression output rows} {
    set result {}
    foreach row $rows {
        lassign $row vector values
        if {[etchar::function::evaluate $expression $vector] != [dict get $values $output]} {
            lappend result $vector
        }
    }
    return $result
}

set fn_xor2 [fn_rows {A B} X {$A ^ $B}]
set fn_a21oi [fn_rows {A1 A2 B1} Y {!(($A1 && $A2) || $B1)}]
set fn_mux2 [fn_rows {A0 A1 S} X {$S ? $A1 : $A0}]
set fn_inv [fn_rows {A} Y {!$A}]

# OUTPUT LEVELS

test function-1.1 {just under 0.1*vdd is a 0} -body {
    etchar::function::level 0.179 1.8 "xor2_1 at A 0 B 0"
} -result 0

test function-1.2 {just over 0.1*vdd is undecided} -body {
    etchar::function::level 0.181 1.8 "xor2_1 at A 0 B 0"
} -returnCodes error \
    -result "xor2_1 at A 0 B 0: output settles at 0.181 V, within neither 10% of a rail (vdd 1.8 V)"

test function-1.3 {just under 0.9*vdd is undecided} -body {
    etchar::function::level 1.619 1.8 "xor2_1 at A 1 B 0"
} -returnCodes error \
    -result "xor2_1 at A 1 B 0: output settles at 1.619 V, within neither 10% of a rail (vdd 1.8 V)"

test function-1.4 {just over 0.9*vdd is a 1} -body {
    etchar::function::level 1.621 1.8 "xor2_1 at A 1 B 0"
} -result 1

test function-1.5 {the rails themselves} -body {
    list [etchar::function::level 0.0 1.8] [etchar::function::level 1.8 1.8]
} -result {0 1}

test function-1.6 {limits follow vdd: 1.44 V supply} -body {
    list [etchar::function::level 0.143 1.44] [etchar::function::level 1.297 1.44] \
        [catch {etchar::function::level 0.145 1.44}] [catch {etchar::function::level 1.295 1.44}]
} -result {0 1 1 1}

test function-1.7 {mid-rail fails naming the place} -body {
    etchar::function::level 0.9 1.8 "a21oi_2 at A1 1 A2 0 B1 0"
} -returnCodes error \
    -result "a21oi_2 at A1 1 A2 0 B1 0: output settles at 0.9 V, within neither 10% of a rail (vdd 1.8 V)"

test function-1.8 {a level that is not a number fails} -body {
    etchar::function::level 1.7V 1.8 "inv_8 at A 0"
} -returnCodes error -result "inv_8 at A 0: output level '1.7V' is not a number"

test function-1.9 {an empty level fails} -body {
    etchar::function::level "" 1.8 "inv_8 at A 0"
} -returnCodes error -result "inv_8 at A 0: output level '' is not a number"

# VECTORS

test function-2.1 {first input is the most significant bit} -body {
    etchar::function::vectors {A1 A2 B1}
} -result {{A1 0 A2 0 B1 0} {A1 0 A2 0 B1 1} {A1 0 A2 1 B1 0} {A1 0 A2 1 B1 1} {A1 1 A2 0 B1 0} {A1 1 A2 0 B1 1} {A1 1 A2 1 B1 0} {A1 1 A2 1 B1 1}}

test function-2.2 {one input} -body {
    etchar::function::vectors {A}
} -result {{A 0} {A 1}}

test function-2.3 {the order follows the list, not the names} -body {
    etchar::function::vectors {B A}
} -result {{B 0 A 0} {B 0 A 1} {B 1 A 0} {B 1 A 1}}

# ARCS

test function-3.1 {xor2: two states a pin, positive then negative} -body {
    etchar::function::arcs {A B} X $fn_xor2
} -result {A {{side {B 0} sense positive_unate} {side {B 1} sense negative_unate}} B {{side {A 0} sense positive_unate} {side {A 1} sense negative_unate}}}

test function-3.2 {a21oi: A1 and A2 one state each, B1 three, all negative} -body {
    etchar::function::arcs {A1 A2 B1} Y $fn_a21oi
} -result {A1 {{side {A2 1 B1 0} sense negative_unate}} A2 {{side {A1 1 B1 0} sense negative_unate}} B1 {{side {A1 0 A2 0} sense negative_unate} {side {A1 0 A2 1} sense negative_unate} {side {A1 1 A2 0} sense negative_unate}}}

test function-3.3 {mux2: S toggles X only where A0 and A1 differ} -body {
    dict get [etchar::function::arcs {A0 A1 S} X $fn_mux2] S
} -result {{side {A0 0 A1 1} sense positive_unate} {side {A0 1 A1 0} sense negative_unate}}

test function-3.4 {mux2: each data pin only while selected} -body {
    set arcs [etchar::function::arcs {A0 A1 S} X $fn_mux2]
    list [dict get $arcs A0] [dict get $arcs A1]
} -result {{{side {A1 0 S 0} sense positive_unate} {side {A1 1 S 0} sense positive_unate}} {{side {A0 0 S 1} sense positive_unate} {side {A0 1 S 1} sense positive_unate}}}

test function-3.5 {an input that never toggles the output has no entry} -body {
    dict keys [etchar::function::arcs {A B} X [fn_rows {A B} X {$A}]]
} -result A

test function-3.6 {a constant output has no arcs} -body {
    etchar::function::arcs {A B} X [fn_rows {A B} X 1]
} -result {}

test function-3.7 {a table without a needed row fails} -body {
    etchar::function::arcs {A B} X [lrange $fn_xor2 0 2]
} -returnCodes error -result "truth table has no row for A 1 B 1"

# WHEN AND SDF_COND

test function-5.1 {when: one side pin low} -body {
    etchar::function::when {B 0}
} -result !B

test function-5.2 {when: one side pin high} -body {
    etchar::function::when {B 1}
} -result B

test function-5.3 {when: two side pins} -body {
    list [etchar::function::when {A1 1 A2 0}] [etchar::function::when {A1 0 A2 1}]
} -result {A1&!A2 !A1&A2}

test function-5.4 {sdf_cond: one side pin} -body {
    list [etchar::function::sdf_cond {B 0}] [etchar::function::sdf_cond {B 1}]
} -result {{B == 1'b0} {B == 1'b1}}

test function-5.5 {sdf_cond: two side pins} -body {
    etchar::function::sdf_cond {A1 1 A2 0}
} -result "A1 == 1'b1 && A2 == 1'b0"

# EXPRESSIONS FROM THE TABLE

test function-6.1 {xor2} -body {
    etchar::function::expression {A B} X $fn_xor2
} -result "(A&!B) | (!A&B)"

test function-6.2 {a21oi} -body {
    etchar::function::expression {A1 A2 B1} Y $fn_a21oi
} -result "(!A1&!B1) | (!A2&!B1)"

test function-6.3 {mux2} -body {
    etchar::function::expression {A0 A1 S} X $fn_mux2
} -result "(A0&!S) | (A1&S)"

test function-6.4 {inverter} -body {
    etchar::function::expression {A} Y $fn_inv
} -result "(!A)"

test function-6.5 {constant 0} -body {
    etchar::function::expression {A B} X [fn_rows {A B} X 0]
} -result 0

test function-6.6 {constant 1} -body {
    etchar::function::expression {A B} X [fn_rows {A B} X 1]
} -result 1

test function-6.7 {every expression evaluates to its own table} -body {
    set cases [list {A B} X $fn_xor2 {A1 A2 B1} Y $fn_a21oi {A0 A1 S} X $fn_mux2 {A} Y $fn_inv \
        {A B} X [fn_rows {A B} X 0] {A B} X [fn_rows {A B} X 1]]
    lmap {inputs output rows} $cases {
        fn_mismatches [etchar::function::expression $inputs $output $rows] $output $rows
    }
} -result {{} {} {} {} {} {}}

test function-6.8 {a cover with a choice of primes still matches its table} -body {
    set rows [fn_rows {A B C} X {(!$A && $B) || ($A && !$C) || ($B && !$C) || (!$A && !$B && $C)}]
    fn_mismatches [etchar::function::expression {A B C} X $rows] X $rows
} -result {}

# EVALUATING STATED FUNCTIONS

test function-7.1 {not, and, or} -body {
    lmap vector [etchar::function::vectors {A B}] {
        list [etchar::function::evaluate !A $vector] \
            [etchar::function::evaluate A&B $vector] \
            [etchar::function::evaluate A|B $vector]
    }
} -result {{1 0 0} {1 0 1} {0 0 1} {0 1 1}}

test function-7.2 {xor} -body {
    lmap vector [etchar::function::vectors {A B}] {etchar::function::evaluate A^B $vector}
} -result {0 1 1 0}

test function-7.3 {+ is or and * is and} -body {
    lmap vector [etchar::function::vectors {A B}] {
        list [etchar::function::evaluate A+B $vector] [etchar::function::evaluate A*B $vector]
    }
} -result {{0 0} {1 0} {1 0} {1 1}}

test function-7.4 {parentheses override and-before-or} -body {
    set vector {A 0 B 1 C 0}
    list [etchar::function::evaluate "A & B | !C" $vector] \
        [etchar::function::evaluate "A & (B | !C)" $vector] \
        [etchar::function::evaluate "!(A | B)" $vector]
} -result {1 0 0}

test function-7.5 {constants} -body {
    list [etchar::function::evaluate 0 {A 1}] [etchar::function::evaluate 1 {A 0}] \
        [etchar::function::evaluate "A&1" {A 1}] [etchar::function::evaluate "A|0" {A 0}]
} -result {0 1 1 0}

test function-7.6 {a name that is not an input fails} -body {
    etchar::function::evaluate "A&C" {A 1 B 0}
} -returnCodes error -result "function 'A&C' names C, which is not an input"

test function-7.7 {a character outside the set fails} -body {
    etchar::function::evaluate "A'" {A 1}
} -returnCodes error -result "function 'A'' holds characters outside ! & | ^ + * ( )"

test function-7.8 {a minus sign fails} -body {
    etchar::function::evaluate "A-B" {A 1 B 0}
} -returnCodes error -result "function 'A-B' holds characters outside ! & | ^ + * ( )"

test function-7.9 {an unclosed parenthesis fails} -body {
    etchar::function::evaluate "(A&B" {A 1 B 0}
} -returnCodes error -result "function '(A&B' does not parse"

test function-7.10 {a trailing operator fails} -body {
    etchar::function::evaluate "A|" {A 1}
} -returnCodes error -result "function 'A|' does not parse"

test function-7.11 {an empty function fails} -body {
    etchar::function::evaluate "" {A 1}
} -returnCodes error -result "function '' does not parse"

test function-7.12 {two names with no operator between them fail} -body {
    etchar::function::evaluate "A B" {A 1 B 0}
} -returnCodes error -result "function 'A B' does not parse"

test function-7.13 {a digit other than 0 or 1 fails} -body {
    etchar::function::evaluate "A 2" {A 1}
} -returnCodes error -result "function 'A 2' does not parse"

# AGREEMENT WITH THE TABLE

test function-8.1 {xor2 as written in cells.tcl} -body {
    etchar::function::agree xor2_1 X "(A&!B) | (!A&B)" $fn_xor2
} -result {}

test function-8.2 {xor2 written with ^} -body {
    etchar::function::agree xor2_1 X "A^B" $fn_xor2
} -result {}

test function-8.3 {a function wrong in the last row only} -body {
    etchar::function::agree xor2_1 X "A|B" $fn_xor2
} -returnCodes error \
    -result "xor2_1: stated function X = A|B gives 1 at A 1 B 1, the netlist gives 0"

test function-8.4 {a function wrong in the first row only} -body {
    etchar::function::agree xor2_1 X "(A&!B) | (!A&B) | (!A&!B)" $fn_xor2
} -returnCodes error \
    -result "xor2_1: stated function X = (A&!B) | (!A&B) | (!A&!B) gives 1 at A 0 B 0, the netlist gives 0"

test function-8.5 {a21oi wrong in one middle row} -body {
    etchar::function::agree a21oi_2 Y "!((A1&A2) | B1) | (A1&!A2&B1)" $fn_a21oi
} -returnCodes error \
    -result "a21oi_2: stated function Y = !((A1&A2) | B1) | (A1&!A2&B1) gives 1 at A1 1 A2 0 B1 1, the netlist gives 0"

test function-8.6 {a garbled stated function fails} -body {
    etchar::function::agree inv_8 Y "!A)" $fn_inv
} -returnCodes error -result "function '!A)' does not parse"

# THREE-STATE LEVELS

# Truth table rows of an output that floats (Z) where floats holds and follows body
# elsewhere, both Tcl expressions over the inputs.
proc fn_three_state {inputs output body floats} {
    set rows {}
    foreach vector [etchar::function::vectors $inputs] {
        set levels [dict values $vector]
        if {[apply [list $inputs "expr {$floats}"] {*}$levels]} {
            set value Z
        } else {
            set value [apply [list $inputs "expr {($body) ? 1 : 0}"] {*}$levels]
        }
        lappend rows [list $vector [dict create $output $value]]
    }
    return $rows
}

set fn_ebufn [fn_three_state {A TE_B} Z {$A} {$TE_B}]

test function-9.1 {both readings low give 0, both high give 1, low then high float} -body {
    list [etchar::function::three_state_level 0.0 0.009 1.8] \
        [etchar::function::three_state_level 1.791 1.8 1.8] \
        [etchar::function::three_state_level 0.0 1.8 1.8] \
        [etchar::function::three_state_level 0.179 1.621 1.8]
} -result {0 1 Z Z}

test function-9.2 {a reading pulled low just past 0.1*vdd is undecided} -body {
    etchar::function::three_state_level 0.181 1.8 1.8 "ebufn_2 at A 0 TE_B 1"
} -returnCodes error \
    -result "ebufn_2 at A 0 TE_B 1, pulled low: output settles at 0.181 V, within neither 10% of a rail (vdd 1.8 V)"

test function-9.3 {a reading pulled high just short of 0.9*vdd is undecided} -body {
    etchar::function::three_state_level 0.0 1.619 1.8 "ebufn_2 at A 0 TE_B 1"
} -returnCodes error \
    -result "ebufn_2 at A 0 TE_B 1, pulled high: output settles at 1.619 V, within neither 10% of a rail (vdd 1.8 V)"

test function-9.4 {high when pulled low and low when pulled high fails} -body {
    etchar::function::three_state_level 1.8 0.0 1.8 "ebufn_2 at A 1 TE_B 1"
} -returnCodes error \
    -result "ebufn_2 at A 1 TE_B 1: output reads 1.8 V pulled low and 0.0 V pulled high, against both pulls"

test function-9.5 {a driven reading just past 10% of vdd from its rail is undecided, either pull} -body {
    list [catch {etchar::function::three_state_level 1.619 1.8 1.8 "ebufn_2 at A 1 TE_B 0"} message] \
        $message \
        [catch {etchar::function::three_state_level 0.0 0.181 1.8 "ebufn_2 at A 0 TE_B 0"} message] \
        $message
} -result {1 {ebufn_2 at A 1 TE_B 0, pulled low: output settles at 1.619 V, within neither 10% of a rail (vdd 1.8 V)} 1 {ebufn_2 at A 0 TE_B 0, pulled high: output settles at 0.181 V, within neither 10% of a rail (vdd 1.8 V)}}

# THREE-STATE EXPRESSIONS

test function-10.1 {ebufn_2: floating rows are don't-cares of the function} -body {
    etchar::function::expression {A TE_B} Z $fn_ebufn
} -result "(A)"

test function-10.2 {ebufn_2: the floating rows give the three_state condition} -body {
    etchar::function::expression {A TE_B} Z $fn_ebufn 1
} -result "(TE_B)"

test function-10.3 {an output that always floats has function 0} -body {
    set rows [fn_three_state {A TE_B} Z {$A} 1]
    list [etchar::function::expression {A TE_B} Z $rows] [etchar::function::expression {A TE_B} Z $rows 1]
} -result {0 1}

test function-10.4 {an output driven 1 wherever it is driven has function 1} -body {
    etchar::function::expression {A TE_B} Z [fn_three_state {A TE_B} Z 1 {$TE_B}]
} -result 1

# DATA AND ENABLE ARCS

test function-11.1 {ebufn_2: A has one data state and TE_B none} -body {
    etchar::function::arcs {A TE_B} Z $fn_ebufn
} -result {A {{side {TE_B 0} sense positive_unate}}}

test function-11.2 {ebufn_2: TE_B enables low, driving 0 and 1} -body {
    etchar::function::enable_arcs {A TE_B} Z $fn_ebufn
} -result {TE_B {{side {A 0} driven 0 enabling 0} {side {A 1} driven 1 enabling 0}}}

test function-11.3 {a pin that enables high in one state and low in another fails} -body {
    etchar::function::enable_arcs {EN S} Z [fn_three_state {EN S} Z 1 {$EN ^ $S}]
} -returnCodes error -result "EN enables Z when high in some states and when low in others"

test function-11.4 {an active-high enable} -body {
    etchar::function::enable_arcs {A EN} Z [fn_three_state {A EN} Z {$A} {!$EN}]
} -result {EN {{side {A 0} driven 0 enabling 1} {side {A 1} driven 1 enabling 1}}}

# AGREEMENT OF A THREE-STATE OUTPUT

test function-12.1 {functions that differ only where the output floats agree} -body {
    list [etchar::function::agree ebufn_2 Z A $fn_ebufn] \
        [etchar::function::agree ebufn_2 Z "A&!TE_B" $fn_ebufn] \
        [etchar::function::agree ebufn_2 Z "A|TE_B" $fn_ebufn]
} -result {{} {} {}}

test function-12.2 {a function wrong where the output is driven fails} -body {
    etchar::function::agree ebufn_2 Z "!A" $fn_ebufn
} -returnCodes error \
    -result "ebufn_2: stated function Z = !A gives 1 at A 0 TE_B 0, the netlist gives 0"

test function-12.3 {the stated three_state condition agrees} -body {
    etchar::function::agree_three_state ebufn_2 Z TE_B $fn_ebufn
} -result {}

test function-12.4 {an inverted three_state condition fails where the output is driven} -body {
    etchar::function::agree_three_state ebufn_2 Z "!TE_B" $fn_ebufn
} -returnCodes error \
    -result "ebufn_2: stated three_state Z = !TE_B gives 1 at A 0 TE_B 0, the netlist drives there"

test function-12.5 {a narrow three_state condition fails where the output floats} -body {
    etchar::function::agree_three_state ebufn_2 Z "TE_B&A" $fn_ebufn
} -returnCodes error \
    -result "ebufn_2: stated three_state Z = TE_B&A gives 0 at A 0 TE_B 1, the netlist floats there"

test function-12.6 {a three_state condition naming a pin that is not an input fails} -body {
    etchar::function::agree_three_state ebufn_2 Z "EN" $fn_ebufn
} -returnCodes error -result "function 'EN' names EN, which is not an input"

if {[info script] eq $::argv0} {
    cleanupTests
}
