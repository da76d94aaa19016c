package require Tcl 8.6
package provide etchar::header 0.1

namespace eval ::etchar::header {
    namespace export facts cell_grid read_text

    # One kit file kept in memory: cell_grid is called once per cell on the same
    # corner file, and re-reading 13 to 17 MB each time would dominate. Only files
    # under PDK_ROOT are kept, because a file of our own can be rewritten within the
    # second with the same size, which its time stamp and size would not show.
    variable cache {}

    # LIBERTY TOKENS
    # One alternative per token kind. Together they cover every character, so
    # the token list is contiguous and nothing is silently skipped: a lone `"`
    # (unterminated string), a `\` not ending a line and a `/*` with no `*/`
    # fall through to the last alternative `.` and are reported by Tokens.
    # The whole RE has branches at top level, so Tcl picks the longest match.
    variable tokenRe [join {
        {"(?:[^"\\]|\\.)*"}
        {/\*(?:[^*]|\*+[^*/])*\*+/}
        {\\[ \t\r]*\n}
        {[{}();:,]}
        {(?:[^\s{}();:,"\\/]|/(?!\*))+}
        {\s+}
        {.}
    } |]

    # Delay and transition tables whose grids cell_grid reports.
    variable gridTables {cell_rise cell_fall rise_transition fall_transition}

    # Relative tolerance between the grids of one pin's tables. The kit
    # rounds the same vector differently in different tables (0.0230505800
    # against 0.0230506000, 9e-7 relative); anything past 1e-5 is a real
    # difference.
    variable gridTolerance 1e-5
}

# READING

proc ::etchar::header::Open {path} {
    if {[catch {open $path rb} chan]} {
        Fail $path {} OPEN "cannot open: $chan"
    }
    if {[string match *.gz $path]} {
        if {[catch {zlib push gunzip $chan} msg]} {
            close $chan
            Fail $path {} OPEN "cannot gunzip: $msg"
        }
    }
    return $chan
}

proc ::etchar::header::read_text {path} {
    set chan [Open $path]
    try {
        set text [read $chan]
    } on error {msg} {
        Fail $path {} READ "cannot read: $msg"
    } finally {
        catch {close $chan}
    }
    return $text
}

proc ::etchar::header::Whole {path} {
    variable cache
    set key [list [file normalize $path]]
    if {![catch {file stat $path st}]} {
        lappend key $st(mtime) $st(size)
    }
    if {[llength $cache] == 2 && [lindex $cache 0] eq $key} {
        return [lindex $cache 1]
    }
    set text [read_text $path]
    set kit [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""
        && [string first [file normalize $::env(PDK_ROOT)]/ [lindex $key 0]] == 0}]
    set cache [expr {$kit ? [list $key $text] : {}}]
    return $text
}

# Offset of the first `cell (` in text at or after start, or -1.
proc ::etchar::header::FirstCell {text {start 0}} {
    if {[regexp -indices -start $start {\mcell\s*\(} $text where]} {
        return [lindex $where 0]
    }
    return -1
}

# The header only: read in chunks until the first `cell (` turns up, so the
# 13 MB of cells behind it are never read. Returns {text cut} where cut is
# the offset of the first cell group, or -1 when the file has none.
proc ::etchar::header::ReadHeader {path} {
    set chan [Open $path]
    set text {}
    set cut -1
    try {
        while {1} {
            set from [expr {max(0, [string length $text] - 16)}]
            append text [read $chan 65536]
            set cut [FirstCell $text $from]
            if {$cut >= 0 || [eof $chan]} break
        }
    } on error {msg} {
        Fail $path {} READ "cannot read: $msg"
    } finally {
        catch {close $chan}
    }
    if {$cut >= 0} {
        set text [string range $text 0 [expr {$cut - 1}]]
    }
    return [list $text $cut]
}

# ERRORS

# Line number (1-based) of offset in text.
proc ::etchar::header::LineOf {text offset} {
    set before [string range $text 0 [expr {$offset - 1}]]
    return [expr {[string length $before]
        - [string length [string map {\n {}} $before]] + 1}]
}

# Raise "FILE:LINE: message" (or "FILE: message" when line is empty).
proc ::etchar::header::Fail {path line kind message} {
    set where $path
    if {$line ne {}} {
        append where :$line
    }
    return -code error -level 2 -errorcode [list ETCHAR HEADER $kind] \
        "$where: $message"
}

# LIBERTY PARSER
#
# A parse context is a dict: path, text (the full text the offsets refer
# to). Nodes:
#   {simple  NAME VALUE OFFSET}          name : value ;
#   {complex NAME ARGS OFFSET}           name (args) ;
#   {group   TYPE ARGS BODY OFFSET}      type (args) { body }
# VALUE and ARGS have quotes removed. OFFSET is into the context's text.

# Significant tokens of text[from..to] as a flat list of
#   kind text offset newline-before
# kind is W (word), S (string, unquoted) or the punctuation character itself.
proc ::etchar::header::Tokens {ctx from to} {
    variable tokenRe
    set text [dict get $ctx text]
    set piece [string range $text $from $to]
    set out {}
    set nl 0
    foreach pair [regexp -all -inline -indices $tokenRe $piece] {
        lassign $pair s e
        set tok [string range $piece $s $e]
        set c [string index $tok 0]
        switch -exact -- $c {
            \" {
                if {[string length $tok] < 2} {
                    Fail [dict get $ctx path] [LineOf $text [expr {$from + $s}]] \
                        SYNTAX "unterminated string"
                }
                lappend out S [string map {\\\n {} \\\r\n {}} \
                    [string range $tok 1 end-1]] [expr {$from + $s}] $nl
                set nl 0
            }
            \\ {
                if {[string index $tok end] ne "\n"} {
                    Fail [dict get $ctx path] [LineOf $text [expr {$from + $s}]] \
                        SYNTAX "stray backslash"
                }
            }
            / {
                if {[string match /\\** $tok]} {
                    # comment; a newline inside it still separates lines
                    if {[string first \n $tok] >= 0} {set nl 1}
                } elseif {[string index $piece [expr {$e + 1}]] eq "*"} {
                    Fail [dict get $ctx path] [LineOf $text [expr {$from + $s}]] \
                        SYNTAX "unterminated /* comment"
                } else {
                    lappend out W $tok [expr {$from + $s}] $nl
                    set nl 0
                }
            }
            \{ - \} - ( - ) - ; - : - , {
                lappend out $c $tok [expr {$from + $s}] $nl
                set nl 0
            }
            default {
                if {[string is space $c]} {
                    if {[string first \n $tok] >= 0} {set nl 1}
                } else {
                    lappend out W $tok [expr {$from + $s}] $nl
                    set nl 0
                }
            }
        }
    }
    return $out
}

# Parse text[from..to]. expectOpen is how many groups may still be open at
# the end (1 for a header cut before its first cell: the library group).
# Returns the list of top-level nodes; open groups are closed implicitly.
proc ::etchar::header::Parse {ctx from to expectOpen} {
    set path [dict get $ctx path]
    set text [dict get $ctx text]
    set toks [Tokens $ctx $from $to]
    set n [llength $toks]
    set body {}
    set stack {}
    set closedTop {}
    set i 0
    while {$i < $n} {
        lassign [lrange $toks $i [expr {$i + 3}]] kind tok off
        incr i 4
        if {$kind eq "\}"} {
            if {[llength $stack] == 0} {
                Fail $path [LineOf $text $off] SYNTAX \
                    "unbalanced braces: `\}` with no open group"
            }
            lassign [lindex $stack end] type args goff parent
            set stack [lrange $stack 0 end-1]
            set node [list group $type $args $body $goff]
            set body $parent
            lappend body $node
            if {[llength $stack] == 0} {
                set closedTop [list $type $goff $off]
            }
            continue
        }
        if {$kind ne "W" && $kind ne "S"} {
            Fail $path [LineOf $text $off] SYNTAX "unexpected `$tok`"
        }
        if {[llength $stack] == 0 && $expectOpen && $closedTop ne {}} {
            lassign $closedTop type goff coff
            Fail $path [LineOf $text $coff] SYNTAX \
                "unbalanced braces: group $type (line [LineOf $text $goff])\
                 closed here, before the text that follows it"
        }
        set name $tok
        set nameOff $off
        lassign [lrange $toks $i [expr {$i + 3}]] kind tok off
        incr i 4
        switch -- $kind {
            : {
                set value {}
                set first 1
                while {1} {
                    lassign [lrange $toks $i [expr {$i + 3}]] kind tok off nl
                    incr i 4
                    if {$kind eq ";" && !$first} break
                    if {($kind eq "W" || $kind eq "S") && ($first || !$nl)} {
                        lappend value $tok
                        set first 0
                        continue
                    }
                    if {$first} {
                        Fail $path [LineOf $text $nameOff] SYNTAX \
                            "attribute $name has no value"
                    }
                    Fail $path [LineOf $text $nameOff] SYNTAX \
                        "attribute $name is not ended by `;`"
                }
                if {[llength $value] == 1} {
                    set value [lindex $value 0]
                } else {
                    set value [join $value " "]
                }
                if {[llength $stack] == 0} {
                    Fail $path [LineOf $text $nameOff] SYNTAX \
                        "attribute $name outside any group (no library group?)"
                }
                lappend body [list simple $name $value $nameOff]
            }
            ( {
                set args {}
                while {1} {
                    lassign [lrange $toks $i [expr {$i + 3}]] kind tok off
                    incr i 4
                    switch -- $kind {
                        ) break
                        , continue
                        W - S {lappend args $tok}
                        default {
                            Fail $path [LineOf $text $nameOff] SYNTAX \
                                "$name (...) is not closed by `)`"
                        }
                    }
                }
                lassign [lrange $toks $i [expr {$i + 3}]] kind tok off
                incr i 4
                switch -- $kind {
                    ; {
                        if {[llength $stack] == 0} {
                            Fail $path [LineOf $text $nameOff] SYNTAX \
                                "attribute $name outside any group (no library group?)"
                        }
                        lappend body [list complex $name $args $nameOff]
                    }
                    \{ {
                        lappend stack [list $name $args $nameOff $body]
                        set body {}
                    }
                    default {
                        Fail $path [LineOf $text $nameOff] SYNTAX \
                            "attribute $name (...) is not ended by `;`"
                    }
                }
            }
            default {
                Fail $path [LineOf $text $nameOff] SYNTAX \
                    "expected `:` or `(` after $name"
            }
        }
    }
    if {[llength $stack] > $expectOpen} {
        lassign [lindex $stack end] type args goff
        Fail $path [LineOf $text $goff] SYNTAX \
            "unbalanced braces: group $type ([join $args {, }]) is not closed"
    }
    if {[llength $stack] < $expectOpen} {
        if {$closedTop ne {}} {
            lassign $closedTop type goff coff
            Fail $path [LineOf $text $coff] SYNTAX \
                "unbalanced braces: group $type (line [LineOf $text $goff])\
                 closed here, before its cells"
        }
        Fail $path [LineOf $text $to] SYNTAX "no library group"
    }
    # Close the groups allowed to stay open.
    while {[llength $stack]} {
        lassign [lindex $stack end] type args goff parent
        set stack [lrange $stack 0 end-1]
        set node [list group $type $args $body $goff]
        set body $parent
        lappend body $node
    }
    return $body
}

# First simple attribute NAME in body, as {value offset}, or {}.
proc ::etchar::header::Simple {body name} {
    foreach node $body {
        if {[lindex $node 0] eq "simple" && [lindex $node 1] eq $name} {
            return [lrange $node 2 3]
        }
    }
    return {}
}

# First complex attribute NAME in body, as {args offset}, or {}.
proc ::etchar::header::Complex {body name} {
    foreach node $body {
        if {[lindex $node 0] eq "complex" && [lindex $node 1] eq $name} {
            return [lrange $node 2 3]
        }
    }
    return {}
}

# All groups of TYPE in body (a glob pattern), in file order.
proc ::etchar::header::Groups {body type} {
    set out {}
    foreach node $body {
        if {[lindex $node 0] eq "group" && [string match $type [lindex $node 1]]} {
            lappend out $node
        }
    }
    return $out
}

# A number, normalised to a double, or an error naming what it belongs to.
proc ::etchar::header::Number {ctx what value offset} {
    if {![string is double -strict $value]} {
        Fail [dict get $ctx path] [LineOf [dict get $ctx text] $offset] VALUE \
            "$what is not a number: \"$value\""
    }
    return [expr {double($value)}]
}

# A quoted list of numbers ("0.01, 0.02, ...") as a Tcl list of doubles.
proc ::etchar::header::Numbers {ctx what value offset} {
    set out {}
    foreach v [regexp -all -inline {[^,\s]+} $value] {
        lappend out [Number $ctx $what $v $offset]
    }
    return $out
}

# Items of a quoted list as written: "1, 2, 3" -> {1 2 3}.
proc ::etchar::header::Items {value} {
    return [regexp -all -inline {[^,\s]+} $value]
}

# HEADER

# Parse a header text (cut is where its first cell starts, or -1). Returns
# {ctx library-group-node}.
proc ::etchar::header::ParseHeader {path text cut} {
    set ctx [dict create path $path text $text]
    if {$cut >= 0} {
        set top [Parse $ctx 0 [expr {$cut - 1}] 1]
    } else {
        set top [Parse $ctx 0 [expr {[string length $text] - 1}] 0]
    }
    set libs [Groups $top library]
    if {[llength $top] != 1 || [llength $libs] != 1} {
        Fail $path 1 SYNTAX "expected one library group at the top of the file"
    }
    return [list $ctx [lindex $libs 0]]
}

# Templates of a library body: name -> dict kind/variable_1/.../index_2.
proc ::etchar::header::Templates {ctx lib} {
    set out [dict create]
    foreach g [Groups [lindex $lib 3] *_template] {
        lassign $g - kind args body off
        set name [lindex $args 0]
        if {[dict exists $out $name]} {
            Fail [dict get $ctx path] [LineOf [dict get $ctx text] $off] VALUE \
                "template $name defined twice"
        }
        set t [dict create kind $kind]
        foreach v {variable_1 variable_2 variable_3} {
            set a [Simple $body $v]
            if {$a ne {}} {dict set t $v [lindex $a 0]}
        }
        foreach v {index_1 index_2 index_3} {
            set a [Complex $body $v]
            if {$a ne {}} {dict set t $v [Items [join [lindex $a 0] ,]]}
        }
        dict set out $name $t
    }
    return $out
}

# Library facts of a Liberty file, from its header only. Returns a dict:
#   file library
#   input_threshold_pct_rise/_fall output_threshold_pct_rise/_fall
#   slew_lower_threshold_pct_rise/_fall slew_upper_threshold_pct_rise/_fall
#   slew_derate_from_library nom_voltage nom_temperature nom_process  (doubles)
#   time_unit voltage_unit current_unit leakage_power_unit
#   pulling_resistance_unit                            (strings as written)
#   capacitive_load_unit  {1.0 pf}
#   operating_conditions  {name .. voltage .. temperature .. process ..
#                          tree_type ..} of the default group ({} if none)
#   voltage_map           supply -> volts, in file order
#   driver_model          string, {} when absent
#   driver_waveform       {} or {name index_1 index_2 values} of the first
#                         normalized_driver_waveform group (values: rows)
#   templates             name -> {variable_1 .. index_1 {..} ..} as written,
#                         for every *_template group
# A missing threshold, derate, unit or nominal condition is an error.
proc ::etchar::header::facts {path} {
    lassign [ReadHeader $path] text cut
    lassign [ParseHeader $path $text $cut] ctx lib
    lassign $lib - - libArgs body libOff
    set libLine [LineOf $text $libOff]
    set f [dict create file $path library [lindex $libArgs 0]]

    # Required simple attributes of the library group.
    set required {
        input_threshold_pct_rise number   input_threshold_pct_fall number
        output_threshold_pct_rise number  output_threshold_pct_fall number
        slew_lower_threshold_pct_rise number slew_lower_threshold_pct_fall number
        slew_upper_threshold_pct_rise number slew_upper_threshold_pct_fall number
        slew_derate_from_library number
        time_unit string  voltage_unit string  current_unit string
        leakage_power_unit string  pulling_resistance_unit string
        nom_voltage number  nom_temperature number  nom_process number
    }
    foreach {name type} $required {
        set a [Simple $body $name]
        if {$a eq {}} {
            Fail $path $libLine MISSING \
                "library [lindex $libArgs 0] has no $name attribute"
        }
        lassign $a value off
        if {$type eq "number"} {
            set value [Number $ctx $name $value $off]
        }
        dict set f $name $value
    }
    set a [Complex $body capacitive_load_unit]
    if {$a eq {}} {
        Fail $path $libLine MISSING \
            "library [lindex $libArgs 0] has no capacitive_load_unit attribute"
    }
    lassign $a args off
    if {[llength $args] != 2} {
        Fail $path [LineOf $text $off] VALUE \
            "capacitive_load_unit needs (value, unit), got ([join $args {, }])"
    }
    dict set f capacitive_load_unit \
        [list [Number $ctx capacitive_load_unit [lindex $args 0] $off] \
             [lindex $args 1]]

    # Default operating conditions: the named one, else the only one.
    set ocs [Groups $body operating_conditions]
    set want [lindex [Simple $body default_operating_conditions] 0]
    set oc {}
    foreach g $ocs {
        if {$want eq {} || [lindex $g 2 0] eq $want} {
            set oc $g
            break
        }
    }
    if {$want ne {} && $oc eq {}} {
        Fail $path [LineOf $text [lindex [Simple $body default_operating_conditions] 1]] \
            MISSING "default_operating_conditions $want has no operating_conditions group"
    }
    if {$want eq {} && [llength $ocs] > 1} {
        set oc {}
    }
    set ocDict [dict create]
    if {$oc ne {}} {
        lassign $oc - - ocArgs ocBody
        dict set ocDict name [lindex $ocArgs 0]
        foreach k {voltage temperature process} {
            set a [Simple $ocBody $k]
            if {$a eq {}} {
                Fail $path [LineOf $text [lindex $oc 4]] MISSING \
                    "operating_conditions [lindex $ocArgs 0] has no $k attribute"
            }
            dict set ocDict $k [Number $ctx $k {*}$a]
        }
        dict set ocDict tree_type [lindex [Simple $ocBody tree_type] 0]
    }
    dict set f operating_conditions $ocDict

    set vmap [dict create]
    foreach node $body {
        if {[lindex $node 0] eq "complex" && [lindex $node 1] eq "voltage_map"} {
            lassign $node - - args off
            if {[llength $args] != 2} {
                Fail $path [LineOf $text $off] VALUE \
                    "voltage_map needs (name, volts), got ([join $args {, }])"
            }
            dict set vmap [lindex $args 0] \
                [Number $ctx "voltage_map [lindex $args 0]" [lindex $args 1] $off]
        }
    }
    dict set f voltage_map $vmap

    dict set f driver_model [lindex [Simple $body driver_model] 0]

    # The first normalized_driver_waveform group, if any.
    set wave {}
    set g [lindex [Groups $body normalized_driver_waveform] 0]
    if {$g ne {}} {
        lassign $g - - - wbody woff
        set wave [dict create name [lindex [Simple $wbody driver_waveform_name] 0]]
        foreach k {index_1 index_2} {
            set a [Complex $wbody $k]
            if {$a eq {}} {
                Fail $path [LineOf $text $woff] MISSING \
                    "normalized_driver_waveform has no $k"
            }
            lassign $a args off
            dict set wave $k [Numbers $ctx "normalized_driver_waveform $k" \
                [join $args ,] $off]
        }
        set a [Complex $wbody values]
        if {$a eq {}} {
            Fail $path [LineOf $text $woff] MISSING \
                "normalized_driver_waveform has no values"
        }
        lassign $a args off
        set rows {}
        foreach row $args {
            lappend rows [Numbers $ctx "normalized_driver_waveform values" $row $off]
        }
        if {[llength $rows] != [llength [dict get $wave index_1]]} {
            Fail $path [LineOf $text $off] VALUE \
                "normalized_driver_waveform has [llength $rows] rows of values\
                 for [llength [dict get $wave index_1]] transitions"
        }
        dict set wave values $rows
    }
    dict set f driver_waveform $wave

    set templates [dict create]
    dict for {name t} [Templates $ctx $lib] {
        dict unset t kind
        dict set templates $name $t
    }
    dict set f templates $templates
    return $f
}

# ONE CELL

# Offsets {start open close} of the cell group NAME in text: start of the
# `cell` keyword, its `{` and its matching `}`.
proc ::etchar::header::FindCell {path text cell} {
    set len [string length $cell]
    set pos -1
    while {[set pos [string first $cell $text [expr {$pos + 1}]]] >= 0} {
        set before [string range $text [expr {max(0, $pos - 64)}] [expr {$pos - 1}]]
        set after [string range $text [expr {$pos + $len}] [expr {$pos + $len + 64}]]
        if {[regexp {\mcell\s*\(\s*("?)$} $before -> q1]
                && [regexp [string map [list Q $q1] {^Q\s*\)\s*\{}] $after brace]} {
            set start [expr {$pos - [string length $before] \
                + [string last cell $before]}]
            set open [expr {$pos + $len + [string length $brace] - 1}]
            return [list $start $open [MatchBrace $path $text $open $cell]]
        }
    }
    Fail $path {} MISSING "no cell $cell in the file"
}

# Offset of the `}` closing the `{` at open, skipping strings and comments.
proc ::etchar::header::MatchBrace {path text open cell} {
    set depth 0
    set i $open
    while {[regexp -indices -start $i {[{}"]|/\*} $text where]} {
        set i [lindex $where 0]
        switch -- [string index $text $i] {
            \{ {incr depth}
            \} {
                if {[incr depth -1] == 0} {
                    return $i
                }
            }
            \" {
                if {![regexp -indices -start $i {\A"(?:[^"\\]|\\.)*"} $text where]} {
                    Fail $path [LineOf $text $i] SYNTAX \
                        "unterminated string in cell $cell"
                }
                set i [lindex $where 1]
            }
            / {
                set i [string first */ $text [expr {$i + 2}]]
                if {$i < 0} {
                    Fail $path [LineOf $text [lindex $where 0]] SYNTAX \
                        "unterminated /* comment in cell $cell"
                }
                incr i
            }
        }
        incr i
    }
    Fail $path [LineOf $text $open] SYNTAX \
        "unbalanced braces: cell $cell is not closed"
}

# Pin groups of a cell body, including those inside bus and bundle groups.
proc ::etchar::header::Pins {body} {
    set out {}
    foreach node $body {
        if {[lindex $node 0] ne "group"} continue
        switch -- [lindex $node 1] {
            pin {lappend out $node}
            bus - bundle {lappend out {*}[Pins [lindex $node 3]]}
        }
    }
    return $out
}

# Grids of one cell. Returns a dict keyed by each pin that has delay or
# transition tables: {index_1 {..} index_2 {..}}, the vectors of the pin's
# first cell_rise table (first table of any kind if it has none), with
# numbers as doubles. Every other cell_rise/cell_fall/rise_transition/
# fall_transition table of the pin must agree within gridTolerance relative.
# Tables on the built-in `scalar` template have no grid and are skipped; a
# table without index vectors takes its template's. Key `pins` maps every
# pin (also those inside bus/bundle groups) to its direction.
# The parse context and the parsed group of one cell.
proc ::etchar::header::CellNode {path cell} {
    set text [Whole $path]
    lassign [FindCell $path $text $cell] start open close
    # The library group still has to close after the cell; when nothing
    # follows, the cell took the closing brace of the library as its own.
    if {[string first "\}" $text [expr {$close + 1}]] < 0} {
        Fail $path [LineOf $text $start] SYNTAX \
            "unbalanced braces: cell $cell is not closed (its `\}` closes\
             the library group)"
    }
    set ctx [dict create path $path text $text]
    set top [Parse $ctx $start $close 0]
    set node [lindex $top 0]
    if {[llength $top] != 1 || [lindex $node 1] ne "cell"} {
        Fail $path [LineOf $text $start] SYNTAX "cell $cell does not parse as one group"
    }
    # A cell inside a cell means the braces of the one asked for are short.
    foreach g [Groups [lindex $node 3] cell] {
        Fail $path [LineOf $text [lindex $g 4]] SYNTAX \
            "unbalanced braces: cell [lindex $g 2 0] starts inside cell $cell\
             (line [LineOf $text $start])"
    }
    list $ctx $node
}

proc ::etchar::header::cell_grid {path cell} {
    variable gridTables
    variable gridTolerance
    lassign [CellNode $path $cell] ctx node
    set text [dict get $ctx text]

    set templates {}
    set grid [dict create]
    set pins [dict create]
    foreach pin [Pins [lindex $node 3]] {
        lassign $pin - - names pbody
        set dir [lindex [Simple $pbody direction] 0]
        # The delay and transition tables of this pin, cell_rise first.
        set tables {}
        foreach timing [Groups $pbody timing] {
            set related [lindex [Simple [lindex $timing 3] related_pin] 0]
            foreach t [lindex $timing 3] {
                # A table on the built-in `scalar` template is one number
                # with no grid (the kit's three_state_disable transitions).
                if {[lindex $t 0] eq "group" && [lindex $t 1] in $gridTables
                        && [lindex $t 2 0] ne "scalar"} {
                    lappend tables [list $t $related]
                }
            }
        }
        set ref {}
        foreach tr $tables {
            if {[lindex $tr 0 1] eq "cell_rise"} {
                set ref $tr
                break
            }
        }
        if {$ref eq {} && [llength $tables]} {
            set ref [lindex $tables 0]
        }
        foreach name $names {
            dict set pins $name $dir
        }
        if {$ref eq {}} continue

        # Index vectors of each table, from its template where it has none.
        set vectors {}
        foreach tr $tables {
            lassign [lindex $tr 0] - ttype targs tbody toff
            set v [dict create]
            foreach k {index_1 index_2} {
                set a [Complex $tbody $k]
                if {$a ne {}} {
                    lassign $a args off
                    dict set v $k [Numbers $ctx "$ttype $k" [join $args ,] $off]
                    continue
                }
                if {$templates eq {}} {
                    set cut [FirstCell $text]
                    lassign [ParseHeader $path [string range $text 0 [expr {$cut - 1}]] $cut] hctx lib
                    set templates [Templates $hctx $lib]
                }
                set tname [lindex $targs 0]
                if {![dict exists $templates $tname]} {
                    Fail $path [LineOf $text $toff] MISSING \
                        "cell $cell: $ttype has no $k and its template\
                         \"$tname\" is not defined in the library"
                }
                if {[dict exists $templates $tname $k]} {
                    dict set v $k [Numbers $ctx "template $tname $k" \
                        [join [dict get $templates $tname $k] ,] $toff]
                } else {
                    dict set v $k {}
                }
            }
            lappend vectors [list $tr $v]
        }
        set refV {}
        foreach tv $vectors {
            if {[lindex $tv 0] eq $ref} {
                set refV [lindex $tv 1]
                break
            }
        }
        foreach tv $vectors {
            lassign $tv tr v
            lassign $tr t related
            foreach k {index_1 index_2} {
                set want [dict get $refV $k]
                set got [dict get $v $k]
                set bad {}
                if {[llength $want] != [llength $got]} {
                    set bad "has [llength $got] entries, not [llength $want]"
                    set how ""
                } else {
                    set how ", beyond $gridTolerance relative"
                    set e 0
                    foreach a $want b $got {
                        set m [expr {max(abs($a), abs($b))}]
                        if {$m > 0 && abs($a - $b) > $gridTolerance * $m} {
                            set bad "entry $e is $b, not $a"
                            break
                        }
                        incr e
                    }
                }
                if {$bad ne {}} {
                    Fail $path [LineOf $text [lindex $t 4]] GRID \
                        "cell $cell pin [join $names ,]: [lindex $t 1] (related_pin\
                         $related) $k $bad as in [lindex $ref 0 1] (related_pin\
                         [lindex $ref 1], line [LineOf $text [lindex $ref 0 4]])$how"
                }
            }
        }
        foreach name $names {
            dict set grid $name $refV
        }
    }
    dict set grid pins $pins
    return $grid
}

# Every timing group of a cell as a dict: pin, related_pin, when, timing_type,
# timing_sense (empty where the group gives none) and tables (kind -> dict of index_1,
# index_2 and values as lists of numbers).
proc ::etchar::header::cell_timing {path cell} {
    lassign [CellNode $path $cell] ctx node
    set result {}
    foreach pin [Pins [lindex $node 3]] {
        lassign $pin - - names body
        foreach timing [Groups $body timing] {
            set timing_body [lindex $timing 3]
            set tables {}
            foreach table [Groups $timing_body *] {
                lassign $table - kind - table_body offset
                set entry {}
                foreach key {index_1 index_2} {
                    set found [Complex $table_body $key]
                    if {$found ne {}} {
                        dict set entry $key [Numbers $ctx "$kind $key" [join [lindex $found 0] ,] [lindex $found 1]]
                    }
                }
                set found [Complex $table_body values]
                if {$found eq {}} {
                    Fail $path [LineOf [dict get $ctx text] $offset] MISSING "cell $cell: $kind has no values"
                }
                dict set entry values [lmap row [lindex $found 0] {
                    Numbers $ctx "$kind values" $row [lindex $found 1]
                }]
                dict set tables $kind $entry
            }
            foreach name $names {
                lappend result [dict create pin $name \
                    related_pin [lindex [Simple $timing_body related_pin] 0] \
                    when [lindex [Simple $timing_body when] 0] \
                    timing_type [lindex [Simple $timing_body timing_type] 0] \
                    timing_sense [lindex [Simple $timing_body timing_sense] 0] tables $tables]
            }
        }
    }
    return $result
}
