package require tcltest 2.5
namespace import ::tcltest::*

lappend ::auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib etchar]
package require etchar::netlist

set netlist_cases [file join [file dirname [file normalize [info script]]] cases]

proc netlist_case {name} {
    return [file join $::netlist_cases $name]
}

proc netlist_scratch {} {
    close [file tempfile path etchar_netlist]
    file delete $path
    file mkdir $path
    return $path
}

# Keys of every device parameter dict, merged and sorted.
proc netlist_keys {netlist} {
    set keys {}
    foreach device [etchar::netlist::devices $netlist] {
        lappend keys {*}[dict keys [dict get $device parameters]]
    }
    return [lsort -unique $keys]
}

# SPICE AS SHIPPED

test netlist-1.1 {hd inv_8 is cut from the SPICE file as it is} -body {
    set netlist [etchar::netlist::hd_subckt hd inv_8]
    set channel [open [dict get $netlist source]]
    set whole [read $channel]
    close $channel
    set first [string first "\n.subckt sky130_fd_sc_hd__inv_8 " $whole]
    set last [string first "\n.ends\n" $whole $first]
    set expected [string range $whole $first+1 $last+6]
    set line [expr {[regexp -all \n [string range $whole 0 $first]] + 1}]
    list [expr {[dict get $netlist text] eq $expected}] \
        [expr {[dict get $netlist line] == $line}] \
        [dict get $netlist name] [dict get $netlist ports] \
        [llength [etchar::netlist::devices $netlist]]
} -result {1 1 sky130_fd_sc_hd__inv_8 {A VGND VNB VPB VPWR Y} 16}

test netlist-1.2 {hdll has no SPICE to cut} -body {
    etchar::netlist::hd_subckt hdll inv_8
} -returnCodes error -result "library hdll ships no SPICE netlist; use cdl_subckt"

test netlist-1.3 {a cell the SPICE file lacks fails} -body {
    etchar::netlist::hd_subckt hd inv_99
} -returnCodes error -match glob -result "subckt sky130_fd_sc_hd__inv_99 is not in *sky130_fd_sc_hd.spice"

test netlist-1.4 {values just inside the number rule pass, each device with its own line} -body {
    set netlist [etchar::netlist::spice_file_subckt [netlist_case netlist_inside.spice] netlist_inside]
    lmap device [etchar::netlist::devices $netlist] {
        list [dict get $device name] [dict get $device line] [dict get $device parameters]
    }
} -result {{X0 2 {w 1.5e-6 l 150000u}} {X1 3 {w 1e+06U l 0.15}}}

# CDL CONVERSION

test netlist-2.1 {hdll xor2_1: ports, directions and ten devices} -body {
    set netlist [etchar::netlist::cdl_subckt hdll xor2_1]
    list [dict get $netlist name] [dict get $netlist ports] [dict get $netlist directions] \
        [llength [etchar::netlist::devices $netlist]]
} -result {sky130_fd_sc_hdll__xor2_1 {A B VGND VNB VPB VPWR X} {A input B input VGND input VNB input VPB input VPWR input X output} 10}

test netlist-2.2 {hdll xor2_1: sky130_fd_pr__ models, sizes and diffusion lengths only} -body {
    set netlist [etchar::netlist::cdl_subckt hdll xor2_1]
    set models [lsort -unique [lmap device [etchar::netlist::devices $netlist] {dict get $device model}]]
    list $models [netlist_keys $netlist] \
        [regexp -nocase {mult|topography|area|perim|pininfo} [dict get $netlist text]] \
        [regexp -line {^\.subckt sky130_fd_sc_hdll__xor2_1 A B VGND VNB VPB VPWR X$} [dict get $netlist text]] \
        [regexp -line {^\.ends$} [dict get $netlist text]]
} -result {{sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt} {l m sa sb sd w} 0 1 1}

test netlist-2.3 {hdll inv_8 keeps m=8 and the micrometre sizes} -body {
    set netlist [etchar::netlist::cdl_subckt hdll inv_8]
    lmap device [etchar::netlist::devices $netlist] {
        list [dict get $device name] [dict get $device nodes] [dict get $device model] \
            [dict get $device parameters]
    }
} -result {{XMIP1 {Y A VPWR VPB} sky130_fd_pr__pfet_01v8_hvt {m 8 w 1.0 l 0.18 sa 0.265 sb 0.265 sd 0.28}} {XMIN1 {Y A VGND VNB} sky130_fd_pr__nfet_01v8 {m 8 w 0.65 l 0.15 sa 0.265 sb 0.265 sd 0.28}}}

test netlist-2.4 {every release cell converts in both libraries and passes check} -body {
    set counts {}
    foreach lib {hd hdll} {
        foreach cell {inv_8 a21oi_2 xor2_1 mux2_1 ebufn_2 dfrtp_1} {
            set netlist [etchar::netlist::cdl_subckt $lib $cell]
            lappend counts [etchar::netlist::check $netlist [dict get $netlist ports]]
        }
    }
    set counts
} -result {2 6 10 12 8 28 2 6 10 12 8 28}

test netlist-2.5 {a good cell of our own joins its continuation line and keeps m=2} -body {
    set netlist [etchar::netlist::cdl_file_subckt [netlist_case netlist_good.cdl] netlist_good]
    list [dict get $netlist text] [dict get $netlist line] [dict get $netlist directions]
} -result [list ".subckt netlist_good A VGND VNB VPB VPWR Y
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=2 w=1.0 l=0.15 sa=0.265 sb=0.265 sd=0.28
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.65 l=0.15 sa=0.265 sb=0.265
.ends
" 1 {A input VGND input VNB input VPB input VPWR input Y output}]

test netlist-2.6 {an nfet_01v8 narrower than its least bin is the special nfet; 0.42 um and pfets stay} -body {
    set netlist [etchar::netlist::cdl_file_subckt [netlist_case netlist_narrow.cdl] netlist_narrow]
    lrange [split [dict get $netlist text] \n] 1 3
} -result [list "XMN1 Y A n1 VNB sky130_fd_pr__special_nfet_01v8 m=1 w=0.36 l=0.15 sa=0.265" \
    "XMN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15 sa=0.265" \
    "XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=1 w=0.36 l=0.15 sa=0.265"]

# GARBLED CDL

test netlist-3.1 {a device with too few fields names file and line} -body {
    etchar::netlist::cdl_file_subckt [netlist_case netlist_short.cdl] netlist_short
} -returnCodes error -match glob -result "*netlist_short.cdl:4: device MMN1 has 5 fields *"

test netlist-3.2 {a key without a value names the continuation line} -body {
    etchar::netlist::cdl_file_subckt [netlist_case netlist_novalue.cdl] netlist_novalue
} -returnCodes error -match glob -result "*netlist_novalue.cdl:4: device MMP1 has key 'sb' without a value"

test netlist-3.3 {an unknown device letter names file and line} -body {
    etchar::netlist::cdl_file_subckt [netlist_case netlist_letter.cdl] netlist_letter
} -returnCodes error -match glob -result "*netlist_letter.cdl:5: device QQ1 has the unknown device letter 'Q'*"

test netlist-3.4 {a subckt with no .ends names file and line} -body {
    etchar::netlist::cdl_file_subckt [netlist_case netlist_noends.cdl] netlist_noends
} -returnCodes error -match glob -result "*netlist_noends.cdl:1: subckt netlist_noends has no .ends"

test netlist-3.5 {a model with no sky130_fd_pr__ mapping names file and line} -body {
    etchar::netlist::cdl_file_subckt [netlist_case netlist_model.cdl] netlist_model
} -returnCodes error -match glob -result "*netlist_model.cdl:4: model 'nfet_99v9' has no known sky130_fd_pr__ mapping"

test netlist-3.6 {a width that is not a number names file and line} -body {
    etchar::netlist::cdl_file_subckt [netlist_case netlist_width.cdl] netlist_width
} -returnCodes error -result "[netlist_case netlist_width.cdl]:4: device MMN1 has w=abc, which is not a SPICE number"

test netlist-3.7 {a key on a + line after .SUBCKT is not taken as a port} -body {
    etchar::netlist::cdl_file_subckt [netlist_case netlist_port.cdl] netlist_port
} -returnCodes error -result "[netlist_case netlist_port.cdl]:2: port 'sb=1' of subckt netlist_port is not a plain node name"

# CHECK AND WRITE

test netlist-4.1 {check fails on a pin that is not a port} -body {
    set netlist [etchar::netlist::cdl_subckt hdll xor2_1]
    etchar::netlist::check $netlist {A B C X VGND VNB VPB VPWR}
} -returnCodes error -match glob -result "*sky130_fd_sc_hdll.cdl:15204: pin C of the cell is not a port of subckt sky130_fd_sc_hdll__xor2_1 *"

test netlist-4.2 {check fails on a device without a sky130_fd_pr__ model} -body {
    set netlist [etchar::netlist::cdl_file_subckt [netlist_case netlist_good.cdl] netlist_good]
    dict set netlist text [string map {sky130_fd_pr__nfet_01v8 nfet_01v8} [dict get $netlist text]]
    etchar::netlist::check $netlist {A Y}
} -returnCodes error -match glob -result "*netlist_good.cdl:5: device XMN1 of subckt netlist_good has no sky130_fd_pr__ model"

test netlist-4.3 {write puts the source comment first and creates folders} -setup {
    set scratch [netlist_scratch]
} -body {
    set netlist [etchar::netlist::cdl_subckt hdll inv_8]
    set path [etchar::netlist::write $netlist [file join $scratch hdll inv_8.spice]]
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    list [lindex $lines 0] [expr {[join [lrange $lines 1 end] \n] eq [dict get $netlist text]}]
} -cleanup {
    file delete -force $scratch
} -result {{* generated by etchar from $PDK_ROOT/sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl line 6139} 1}

# A reader that opened the old file keeps reading it whole, because the new one is renamed
# into place rather than written over it.
test netlist-4.5 {write replaces a netlist through a temporary file of its own} -setup {
    set scratch [netlist_scratch]
} -body {
    set path [file join $scratch hdll inv_8.spice]
    etchar::netlist::write [etchar::netlist::cdl_subckt hdll inv_8] $path
    set reader [open $path]
    etchar::netlist::write [etchar::netlist::cdl_subckt hdll xor2_1] $path
    set old [read $reader]
    close $reader
    set channel [open $path]
    set new [read $channel]
    close $channel
    list [regexp -line {^\.subckt sky130_fd_sc_hdll__inv_8 } $old] \
        [regexp -line {^\.subckt sky130_fd_sc_hdll__xor2_1 } $new] \
        [glob -nocomplain -directory [file dirname $path] *.tmp]
} -cleanup {
    file delete -force $scratch
} -result {1 1 {}}

test netlist-4.4 {check names the kit line of an hd device without a sky130_fd_pr__ model} -body {
    set netlist [etchar::netlist::hd_subckt hd inv_8]
    dict set netlist text [regsub {\nX3 (\S+ \S+ \S+ \S+) sky130_fd_pr__} [dict get $netlist text] "\nX3 \\1 "]
    etchar::netlist::check $netlist {A Y}
} -returnCodes error -match glob -result "*sky130_fd_sc_hd.spice:8548: device X3 of subckt sky130_fd_sc_hd__inv_8 has no sky130_fd_pr__ model"

# NGSPICE
# One run loads the tt models once (about 8 s) and serves both tests. The hd
# SPICE inv_8 and its own CDL, converted, sit side by side under two names so
# that their supply currents can be compared at every sweep point.

proc netlist_ngspice {} {
    set scratch [netlist_scratch]
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set hdll [etchar::netlist::cdl_subckt hdll inv_8]
    set shipped [etchar::netlist::hd_subckt hd inv_8]
    set converted [etchar::netlist::cdl_subckt hd inv_8]

    set deck [file join $scratch inv_8.spice]
    set channel [open $deck w]
    puts $channel "* inv_8 DC transfer"
    puts $channel ".lib \"$models\" tt"
    puts $channel [dict get $hdll text]
    puts $channel [dict get $shipped text]
    # The hd SPICE leaves out the diffusion lengths that the CDL gives, so they are
    # taken off here to compare sizes and m alone.
    regsub -all { s[abd]=\S+} [dict get $converted text] "" bare
    puts $channel [string map {sky130_fd_sc_hd__inv_8 converted_inv_8} $bare]
    puts $channel {
Vin a 0 0
Vhdll hdll_supply 0 1.8
Vshipped shipped_supply 0 1.8
Vconverted converted_supply 0 1.8
Xhdll a 0 0 hdll_supply hdll_supply hdll_out sky130_fd_sc_hdll__inv_8
Xshipped a 0 0 shipped_supply shipped_supply shipped_out sky130_fd_sc_hd__inv_8
Xconverted a 0 0 converted_supply converted_supply converted_out converted_inv_8

.control
set num_threads=1
dc vin 0 1.8 0.9
let hdll_out = v(hdll_out)
let shipped_current = i(vshipped)
let converted_current = i(vconverted)
echo "hdll_out $&hdll_out"
echo "shipped_current $&shipped_current"
echo "converted_current $&converted_current"
.endc
.end}
    close $channel

    try {
        set log [exec ngspice -b $deck 2>@1]
    } finally {
        file delete -force $scratch
    }
    set result [dict create]
    foreach name {hdll_out shipped_current converted_current} {
        if {![regexp "$name (\[^\"\n\]+)" $log -> values]} {
            error "ngspice printed no $name:\n$log"
        }
        dict set result $name $values
    }
    return $result
}

test netlist-5.1 {converted hdll inv_8 inverts in ngspice} -setup {
    set ::netlist_sweep [netlist_ngspice]
} -body {
    lassign [dict get $::netlist_sweep hdll_out] low_in middle_in high_in
    list [expr {abs($low_in - 1.8) < 0.01}] [expr {abs($high_in) < 0.01}]
} -result {1 1}

test netlist-5.2 {converted hd CDL inv_8 draws the supply current of the hd SPICE one} -body {
    lmap shipped [dict get $::netlist_sweep shipped_current] \
        converted [dict get $::netlist_sweep converted_current] {
        expr {abs($shipped - $converted) <= 1e-3 * abs($shipped)}
    }
} -cleanup {
    unset ::netlist_sweep
} -result {1 1 1}

# GARBLED SPICE

test netlist-6.1 {an hd width that is not a number names file and line} -body {
    etchar::netlist::spice_file_subckt [netlist_case netlist_width.spice] netlist_width
} -returnCodes error -result "[netlist_case netlist_width.spice]:3: device X1 has w=abc, which is not a SPICE number"

test netlist-6.2 {an hd length without a value names file and line} -body {
    etchar::netlist::spice_file_subckt [netlist_case netlist_length.spice] netlist_length
} -returnCodes error -result "[netlist_case netlist_length.spice]:3: device X1 has key 'l' without a value"

test netlist-6.3 {a NUL byte on a device line names file and line} -body {
    etchar::netlist::spice_file_subckt [netlist_case netlist_nul.spice] netlist_nul
} -returnCodes error -result "[netlist_case netlist_nul.spice]:3: line has the control character 0x00"

test netlist-6.4 {an hd device with three nodes names file and line} -body {
    etchar::netlist::spice_file_subckt [netlist_case netlist_short.spice] netlist_short
} -returnCodes error -match glob -result "[netlist_case netlist_short.spice]:3: device X1 has 5 fields *"

test netlist-6.5 {a device name that stands twice names its second line} -body {
    etchar::netlist::spice_file_subckt [netlist_case netlist_twice.spice] netlist_twice
} -returnCodes error -result "[netlist_case netlist_twice.spice]:4: device X0 stands twice, first at line 3"

if {[info script] eq $::argv0} {
    cleanupTests
}
