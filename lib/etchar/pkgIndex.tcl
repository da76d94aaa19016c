foreach name {files kit netlist header cells corners function decks sequential constraint flop cache pool reduce liberty stage bisect pending bench release report steprule} {
    package ifneeded etchar::$name 0.1 [list source [file join $dir $name.tcl]]
}
