package require etchar::cells 0.1
package provide etchar::corners 0.1

namespace eval ::etchar::corners {
    variable processes {tt ss ff sf fs}
}

# Splits a kit-style corner name into process section, temperature and supply.
proc ::etchar::corners::parse {name} {
    variable processes
    if {![regexp {^([a-z]+)_(n?)([0-9]+)C_([0-9]+)v([0-9]+)$} $name -> process minus degrees whole fraction]} {
        error "corner '$name' is not of the form PROCESS_TEMPC_VvMV (for example ss_n40C_1v44)"
    }
    if {$process ni $processes} {
        error "corner '$name': process '$process' is not one of $processes"
    }
    set temperature [scan $degrees %d]
    if {$minus eq "n"} {
        set temperature [expr {-$temperature}]
    }
    set supply [expr {double("$whole.$fraction")}]
    return [dict create name $name process $process vdd $supply temp $temperature]
}

proc ::etchar::corners::load {path} {
    variable loading {}
    ::etchar::cells::evaluate $path corner_set ::etchar::corners::DefineSet
    return $loading
}

proc ::etchar::corners::DefineSet {name corners} {
    variable loading
    if {[dict exists $loading $name]} {
        error "corner_set $name: defined twice"
    }
    foreach corner $corners {
        parse $corner
    }
    dict set loading $name $corners
}
