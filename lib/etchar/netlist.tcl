package require Tcl 8.6
package require etchar::kit 0.1
package require etchar::files 0.1
package provide etchar::netlist 0.1

namespace eval ::etchar::netlist {
    namespace export hd_subckt spice_file_subckt cdl_subckt cdl_file_subckt devices check write

    # MOS subcircuits that the combined sky130 ngspice library loads
    variable models {
        nfet_01v8 nfet_01v8_lvt nfet_03v3_nvt nfet_05v0_nvt nfet_g5v0d10v5
        pfet_01v8 pfet_01v8_hvt pfet_01v8_lvt pfet_g5v0d10v5
        special_nfet_01v8 special_pfet_01v8_hvt
    }

    # Keep the sizes and the diffusion lengths sa, sb and sd, which the sky130_fd_pr__
    # subcircuits take for their stress model; without them hdll inv_8 drives about
    # 15% differently. Drop the keys that only CDL tools read. A key on neither list
    # fails, because dropping it unseen could change the device.
    variable kept_keys {w l m sa sb sd}
    variable dropped_keys {mult topography area perim ad as pd ps nrd nrs}
    variable word_keys {topography}    ;# keys whose values are not numbers
    variable narrowest_nfet 0.42       ;# um, the least width the nfet_01v8 bins take

    variable directions {I input O output B inout}
    variable lines        ;# cached file lines, keyed by path
    variable starts       ;# cached .subckt line indices, keyed by path
    array set lines {}
    array set starts {}
}

# HELPERS

proc ::etchar::netlist::Fail {file line message} {
    return -code error -errorcode [list ETCHAR NETLIST $file $line] "$file:$line: $message"
}

proc ::etchar::netlist::Lines {path} {
    variable lines
    if {![info exists lines($path)]} {
        set channel [open $path r]
        set lines($path) [split [read $channel] \n]
        close $channel
    }
    return $lines($path)
}

proc ::etchar::netlist::Words {text} {
    regexp -all -inline {\S+} $text
}

# Digits with an optional fraction and exponent, then an optional scale
# suffix, such as 650000u, 1e+06u or 0.65.
proc ::etchar::netlist::Number {value} {
    regexp -nocase {^([0-9]+(\.[0-9]*)?|\.[0-9]+)(e[+-]?[0-9]+)?(meg|mil|[tgkmunpfa])?$} $value
}

proc ::etchar::netlist::NodeName {word} {
    regexp {^[A-Za-z0-9_#!./:<>\[\]-]+$} $word
}

# Returns the indices of the .subckt and .ends lines of a cell.
proc ::etchar::netlist::Cut {source lines name} {
    variable starts
    if {![info exists starts($source)]} {
        set found [dict create]
        set index 0
        foreach text $lines {
            if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $text -> cell] && ![dict exists $found $cell]} {
                dict set found $cell $index
            }
            incr index
        }
        set starts($source) $found
    }
    if {![dict exists $starts($source) $name]} {
        error "subckt $name is not in $source"
    }
    set first [dict get $starts($source) $name]

    for {set index [expr {$first + 1}]} {$index < [llength $lines]} {incr index} {
        set keyword [lindex [Words [lindex $lines $index]] 0]
        if {[string equal -nocase $keyword .ends]} {
            return [list $first $index]
        }
        if {[string equal -nocase $keyword .subckt]} {
            break
        }
    }
    Fail $source [expr {$first + 1}] "subckt $name has no .ends"
}

# Joins continuation lines. Each statement is a flat list of word and line
# number pairs. Comment lines are skipped, except .PININFO, which CDL hides
# behind a comment star.
proc ::etchar::netlist::Statements {source lines first last} {
    set statements {}
    for {set index $first} {$index <= $last} {incr index} {
        set number [expr {$index + 1}]
        set text [lindex $lines $index]

        # String trim takes a NUL off the ends, so control characters are
        # looked for before it. A tab is plain white space.
        if {[regexp {[[:cntrl:]]} [string map {\t " "} $text] character]} {
            Fail $source $number [format "line has the control character 0x%02X" [scan $character %c]]
        }
        set text [string trim $text]
        if {$text eq ""} {
            continue
        }
        if {[string index $text 0] eq "*" && ![regexp -nocase {^\*\.pininfo\M} $text]} {
            continue
        }

        set pairs {}
        set continued [expr {[string index $text 0] eq "+"}]
        if {$continued} {
            set text [string range $text 1 end]
        }
        foreach word [Words $text] {
            lappend pairs $word $number
        }

        if {$continued} {
            if {[llength $statements] == 0} {
                Fail $source $number "continuation line with no statement before it"
            }
            lset statements end [concat [lindex $statements end] $pairs]
        } else {
            lappend statements $pairs
        }
    }
    return $statements
}

proc ::etchar::netlist::SubcktPorts {source statement} {
    set name [lindex $statement 2]
    set ports {}
    foreach {word number} [lrange $statement 4 end] {
        if {![NodeName $word]} {
            Fail $source $number "port '$word' of subckt $name is not a plain node name"
        }
        lappend ports $word
    }
    return $ports
}

# Splits a MOS statement into its six fields and its parameters, as flat lists
# of word and line pairs and of key, value and line triples.
proc ::etchar::netlist::MosDevice {source statement} {
    variable word_keys
    set start [lindex $statement 1]
    set name [lindex $statement 0]

    # fields and parameters
    set fields {}
    set parameters {}
    set seen [dict create]
    foreach {word number} $statement {
        set equals [string first = $word]
        if {$equals < 0} {
            if {[llength $parameters] > 0} {
                Fail $source $number "device $name has field '$word' after its parameters"
            }
            lappend fields $word $number
            continue
        }
        set key [string tolower [string range $word 0 $equals-1]]
        set value [string range $word $equals+1 end]
        if {$key eq ""} {
            Fail $source $number "device $name has a value '$word' without a key"
        }
        if {$value eq ""} {
            Fail $source $number "device $name has key '$key' without a value"
        }
        if {$key ni $word_keys && ![Number $value]} {
            Fail $source $number "device $name has $key=$value, which is not a SPICE number"
        }
        lappend parameters $key $value $number
        dict set seen $key 1
    }
    if {[llength $fields] != 12} {
        Fail $source $start "device $name has [expr {[llength $fields] / 2}] fields where a MOS\
            device needs six (name, drain, gate, source, bulk, model)"
    }

    # nodes and sizes
    foreach {word number} [lrange $fields 2 9] {
        if {![NodeName $word]} {
            Fail $source $number "device $name has node '$word', which is not a plain node name"
        }
    }
    foreach key {w l} {
        if {![dict exists $seen $key]} {
            Fail $source $start "device $name has no $key"
        }
    }
    return [list $fields $parameters]
}

# SPICE AS SHIPPED

proc ::etchar::netlist::hd_subckt {lib cell} {
    set library [::etchar::kit::library $lib]
    set source [dict get $library spice]
    if {$source eq ""} {
        error "library [dict get $library name] ships no SPICE netlist; use cdl_subckt"
    }
    return [spice_file_subckt $source [::etchar::kit::full_name $lib $cell]]
}

# Records a device's source line; a name that stands twice fails at its second line.
proc ::etchar::netlist::Once {source number name variable} {
    upvar 1 $variable device_lines
    if {[dict exists $device_lines $name]} {
        Fail $source $number "device $name stands twice, first at line [dict get $device_lines $name]"
    }
    dict set device_lines $name $number
}

# The text is the source lines as they are, so each device is only checked.
proc ::etchar::netlist::spice_file_subckt {source name} {
    set lines [Lines $source]
    lassign [Cut $source $lines $name] first last

    set statements [Statements $source $lines $first $last]
    set ports [SubcktPorts $source [lindex $statements 0]]
    set device_lines [dict create]
    foreach statement [lrange $statements 1 end-1] {
        set keyword [lindex $statement 0]
        set number [lindex $statement 1]
        switch -nocase -glob -- $keyword {
            .* {
                Fail $source $number "card $keyword is not expected inside a SPICE subckt"
            }
            x* {
                MosDevice $source $statement
                Once $source $number $keyword device_lines
            }
            default {
                Fail $source $number "device $keyword has the unknown device letter\
                    '[string index $keyword 0]'; only X instances of MOS devices are read"
            }
        }
    }

    return [dict create name $name ports $ports \
        text [join [lrange $lines $first $last] \n]\n \
        source $source line [expr {$first + 1}] lines $device_lines]
}

# CDL CONVERSION

proc ::etchar::netlist::MapModel {source number model} {
    variable models
    set base [regsub {^sky130_fd_pr__} $model ""]
    if {$base ni $models} {
        Fail $source $number "model '$model' has no known sky130_fd_pr__ mapping"
    }
    return sky130_fd_pr__$base
}

proc ::etchar::netlist::ConvertMos {source statement} {
    variable kept_keys
    variable dropped_keys
    variable narrowest_nfet
    set start [lindex $statement 1]
    set name [lindex $statement 0]
    lassign [MosDevice $source $statement] pairs parameters
    set fields [lmap {word number} $pairs {set word}]

    set model [MapModel $source $start [lindex $fields 5]]
    set kept {}
    foreach {key value number} $parameters {
        # The combined models bin nfet_01v8 from 0.42 um wide. hdll's CDL draws
        # dfrtp_1's latch pass devices as 0.36 um nfet_01v8, where hd's SPICE draws the
        # same devices as special_nfet_01v8, whose bins start at 0.36 um.
        if {$key eq "w" && $model eq "sky130_fd_pr__nfet_01v8" && [string is double -strict $value]
                && $value < $narrowest_nfet} {
            set model sky130_fd_pr__special_nfet_01v8
        }
        if {$key in $kept_keys} {
            lappend kept $key=$value
        } elseif {$key eq "mult" && $value != 1} {
            Fail $source $number "device $name has mult=$value, which has no sky130_fd_pr__\
                equivalent; write it as m"
        } elseif {$key ni $dropped_keys} {
            Fail $source $number "device $name has key '$key', which the sky130_fd_pr__\
                subcircuits do not take"
        }
    }

    return [join [list X[string range $name 1 end] {*}[lrange $fields 1 4] $model {*}$kept]]
}

proc ::etchar::netlist::cdl_subckt {lib cell} {
    set library [::etchar::kit::library $lib]
    return [cdl_file_subckt [dict get $library cdl] [::etchar::kit::full_name $lib $cell]]
}

proc ::etchar::netlist::cdl_file_subckt {source name} {
    variable directions
    set lines [Lines $source]
    lassign [Cut $source $lines $name] first last

    set statements [Statements $source $lines $first $last]
    set ports [SubcktPorts $source [lindex $statements 0]]
    set pins [dict create]
    set body {}
    set device_lines [dict create]    ;# converted name to source line

    foreach statement [lrange $statements 1 end-1] {
        set keyword [lindex $statement 0]
        set number [lindex $statement 1]

        # pin directions
        if {[regexp -nocase {^\*?\.pininfo$} $keyword]} {
            foreach {word number} [lrange $statement 2 end] {
                if {![regexp {^([^:]+):(.)$} $word -> pin letter]
                        || ![dict exists $directions [string toupper $letter]]} {
                    Fail $source $number ".PININFO entry '$word' is not PIN:I, PIN:O or PIN:B"
                }
                if {$pin ni $ports} {
                    Fail $source $number ".PININFO names $pin, which is not a port of $name"
                }
                dict set pins $pin [dict get $directions [string toupper $letter]]
            }
            continue
        }

        switch -nocase -glob -- $keyword {
            .* {
                Fail $source $number "card $keyword is not expected inside a CDL subckt"
            }
            m* {
                lappend body [ConvertMos $source $statement]
                Once $source $number X[string range $keyword 1 end] device_lines
            }
            default {
                Fail $source $number "device $keyword has the unknown device letter\
                    '[string index $keyword 0]'; only M devices are converted"
            }
        }
    }

    set text [join [list ".subckt $name [join $ports]" {*}$body .ends] \n]\n
    return [dict create name $name ports $ports directions $pins text $text \
        source $source line [expr {$first + 1}] lines $device_lines]
}

# CHECKS

# Lists the devices of a netlist dict. The model of an X instance is its last
# word without an equals sign, and a primitive device has an empty model. A
# device the readers did not record takes the line of the .subckt.
proc ::etchar::netlist::devices {netlist} {
    set lines [split [dict get $netlist text] \n]
    set statements [Statements [dict get $netlist source] $lines 0 [expr {[llength $lines] - 1}]]
    set result {}
    foreach statement $statements {
        set words {}
        foreach {word number} $statement {
            lappend words $word
        }
        set name [lindex $words 0]
        if {[string index $name 0] eq "."} {
            continue
        }

        set fields {}
        set parameters [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                dict set parameters [string tolower $key] $value
            } else {
                lappend fields $word
            }
        }
        set model ""
        if {[string match -nocase x* $name]} {
            set model [lindex $fields end]
            set fields [lrange $fields 0 end-1]
        }
        set line [dict get $netlist line]
        if {[dict exists $netlist lines $name]} {
            set line [dict get $netlist lines $name]
        }
        lappend result [dict create name $name nodes $fields model $model \
            parameters $parameters line $line]
    }
    return $result
}

proc ::etchar::netlist::check {netlist pins} {
    set source [dict get $netlist source]
    set line [dict get $netlist line]
    set name [dict get $netlist name]

    set ports [string tolower [dict get $netlist ports]]
    foreach pin $pins {
        if {[string tolower $pin] ni $ports} {
            Fail $source $line "pin $pin of the cell is not a port of subckt $name\
                (ports: [dict get $netlist ports])"
        }
    }

    set devices [devices $netlist]
    foreach device $devices {
        if {![string match sky130_fd_pr__* [dict get $device model]]} {
            Fail $source [dict get $device line] "device [dict get $device name] of subckt\
                $name has no sky130_fd_pr__ model"
        }
    }
    return [llength $devices]
}

# OUTPUT

# Two invocations may write the same netlist at once.
proc ::etchar::netlist::write {netlist path} {
    ::etchar::files::replace $path "* generated by etchar from\
        [::etchar::kit::portable [dict get $netlist source]] line [dict get $netlist line]\n[dict get $netlist text]"
}
