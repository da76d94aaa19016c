package provide etchar::cells 0.1

namespace eval ::etchar::cells {
    variable supplies {VPWR VGND VPB VNB}
}

# LOADING

# Evaluates a definition file in a safe interpreter where only command is known,
# handled by handler. Errors name the file. The corner sets load the same way.
proc ::etchar::cells::evaluate {path command handler} {
    set interp [interp create -safe]
    interp alias $interp $command {} $handler
    try {
        set channel [open $path]
        set text [read $channel]
        close $channel
        $interp eval $text
    } on error {message} {
        error "$path: $message"
    } finally {
        interp delete $interp
    }
}

proc ::etchar::cells::load {path} {
    variable loading {}
    evaluate $path define_cell ::etchar::cells::Define
    return $loading
}

proc ::etchar::cells::Define {name args} {
    variable loading
    set known {-inputs -outputs -function -three_state -clock -clear -ff}
    if {[llength $args] % 2} {
        error "define_cell $name: options must come in pairs"
    }
    set cell [dict create name $name inputs {} outputs {} function {} three_state {} \
        clock {} clear {} ff {}]
    foreach {option value} $args {
        if {$option ni $known} {
            error "define_cell $name: unknown option $option"
        }
        dict set cell [string range $option 1 end] $value
    }
    if {![llength [dict get $cell inputs]] || ![llength [dict get $cell outputs]]} {
        error "define_cell $name: needs -inputs and -outputs"
    }
    foreach {pin expression} [dict get $cell function] {
        if {$pin ni [dict get $cell outputs]} {
            error "define_cell $name: -function names $pin, which is not an output"
        }
    }
    if {[dict exists $loading $name]} {
        error "define_cell $name: defined twice"
    }
    dict set loading $name $cell
}

proc ::etchar::cells::get {cells name} {
    if {![dict exists $cells $name]} {
        error "cell $name has no define_cell entry"
    }
    return [dict get $cells $name]
}

proc ::etchar::cells::is_sequential {cell} {
    expr {[dict get $cell ff] ne ""}
}
