package require etchar::decks 0.1
package require etchar::function 0.1
package require etchar::reduce 0.1
package require etchar::header 0.1
package require etchar::pool 0.1
package provide etchar::sequential 0.1

namespace eval ::etchar::sequential {
    variable step 0.25e-9       ;# time for each edge of a loading sequence, at tt
    # Quiet time between a loading sequence and the measured edges, at tt. hd's hold at
    # the fastest edges (data rising) read -20.16, -21.54, -21.83 and -21.90 ps after
    # 0.25, 0.35, 0.5 and 1 ns, and its setup (data falling) 84.14, 84.24, 84.33 and
    # 84.48 ps.
    variable settle 0.5e-9
    # A stored state is held this long, with Gear steps up to a tenth of it, before its
    # leakage is read, because some inner nodes settle through leakage alone. hd's
    # cleared state with the clock and data high read 99, 21.2, 20.6 and 20.56 pW after
    # 50 ns, 10 us, 100 us and 1 ms (20.55 pW after 10 ms), and trapezoidal steps rang
    # by some 0.1 uA at the end of a few ns.
    variable hold 1e-3
    variable degrade 1.1        ;# a capture is late past this multiple of its far delay
    variable rail_share 0.1     ;# removal: the output stays this share of the supply off its reset rail
    variable tolerance 0.1e-12  ;# a search ends with its bracket this narrow
    # Search steps after the two ends. A seed of hdll's setup at ss_n40C_1v44 (5 ns
    # clock and 224 ps data edges), searched over its whole bracket of 23.5 ns, crept
    # along a flat part of the delay curve (1.77 to 1.86 ns in its last ten steps against
    # a bound of 1.85 ns) and had 0.72 ps left after 20.
    variable search_steps 30
    # A search runs its points with the coarse maximum step until one lies near the
    # bound; that one runs again with the fine step, as does every point after it.
    variable coarse_step 10e-12
    # The search's fine step is this multiple of the step rule, and the bisection that
    # checks it runs at the rule itself. Of six hd searches at three times the rule,
    # five moved by under 0.04 ps from the rule's step and recovery at 1.5 ns edges by
    # 0.35 ps.
    variable search_scale 3.0
    variable probe 4e-12         ;# first step of a search's probes around its guess
    # A removal decides on a level that jumps from rail to rail and is never near its
    # bound, so it runs at the fine step once its bracket is this narrow. hd's removal
    # at 10 ps and 1.21 ns edges read 446.6 ps with the coarse step throughout and
    # 447.1 ps with the fine one.
    variable fine_width 20e-12
    variable near_share 0.05     ;# near: a delay within this share of its bound, or a level within this share of the supply
    variable bisect_steps 30    ;# bisection steps after the two ends
}

# A maximum step not taken from the step rule, detuned as the rule's are.
proc ::etchar::sequential::MaxStep {seconds} {
    ::etchar::decks::Time [::etchar::decks::detuned $seconds]
}

# ROLES

# The pins a flop definition names: clock, data, clear and its active level, the
# output and the ff group's state names.
proc ::etchar::sequential::roles {definition} {
    set ff [dict get $definition ff]
    if {[llength $ff] < 2 || [llength $ff] % 2} {
        error "-ff needs two state names and option pairs, not '$ff'"
    }
    set options [lrange $ff 2 end]
    foreach option {-clocked_on -next_state} {
        if {![dict exists $options $option]} {
            error "-ff has no $option"
        }
    }
    set inputs [dict get $definition inputs]
    set clock [dict get $options -clocked_on]
    set data [dict get $options -next_state]
    foreach pin [list $clock $data] {
        if {$pin ni $inputs} {
            error "-ff names $pin, which is not one input of the cell"
        }
    }
    if {$clock ne [dict get $definition clock]} {
        error "-ff is clocked on $clock, but -clock names [dict get $definition clock]"
    }
    set clear ""
    set active ""
    if {[dict get $definition clear] ne ""} {
        lassign [dict get $definition clear] clear level
        if {$clear ni $inputs || $level ni {low high}} {
            error "-clear must name an input and low or high, not '[dict get $definition clear]'"
        }
        set active [expr {$level eq "high"}]
    }
    set others [lsearch -all -inline -not -exact $inputs $clock]
    set others [lsearch -all -inline -not -exact $others $data]
    set others [lsearch -all -inline -not -exact $others $clear]
    if {[llength $others]} {
        error "input(s) $others have no role in the flop"
    }
    if {[llength [dict get $definition outputs]] != 1} {
        error "a flop needs exactly one output"
    }
    dict create clock $clock data $data clear $clear active $active \
        output [lindex [dict get $definition outputs] 0] names [lrange $ff 0 1] \
        clear_function [expr {[dict exists $options -clear] ? [dict get $options -clear] : ""}]
}

# TIMES

proc ::etchar::sequential::Settle {context} {
    variable settle
    expr {$settle * [dict get $context settle_scale] * [::etchar::decks::stretch $context]}
}

proc ::etchar::sequential::Step {context} {
    variable step
    expr {$step * [dict get $context settle_scale]}
}

# The least transition of the delay grid drives every edge that is not measured.
proc ::etchar::sequential::Fast {context} {
    set scale [dict get $context facts time_scale]
    expr {[lindex [dict get $context transitions] 0] * $scale}
}

# Time from the start of an edge to its input threshold.
proc ::etchar::sequential::Crossing {facts transition direction} {
    set shape [::etchar::decks::edge $facts $transition]
    set share [expr {[dict get $facts input_threshold_pct_$direction] / 100.0}]
    if {$direction eq "fall"} {
        set share [expr {1.0 - $share}]
    }
    set before ""
    foreach {time level} $shape {
        if {$level >= $share} {
            if {$before eq ""} {
                return $time
            }
            lassign $before early low
            return [expr {$early + ($time - $early) * ($share - $low) / ($level - $low)}]
        }
        set before [list $time $level]
    }
    error "the driver waveform never reaches the input threshold"
}

# PIECEWISE LINEAR SOURCES

# A source's PWL from its first level and its edges, each {anchor time direction
# transition}: the edge crosses the input threshold at time after the anchor, a vector
# computed in the point's control loop, or at time itself where the anchor is empty.
# Returns the let lines of the anchored points and the alter line.
proc ::etchar::sequential::Pwl {context pin first edges} {
    set facts [dict get $context facts]
    set vdd [dict get $context corner vdd]
    set node [string tolower $pin]
    set level [expr {$first ? $vdd : 0}]
    set points [list 0 [format %.6g $level]]
    set lets {}
    set count 0
    set last 0.0
    foreach edge $edges {
        lassign $edge anchor time direction transition
        set shift [expr {$time - [Crossing $facts $transition $direction]}]
        foreach {offset share} [::etchar::decks::edge $facts $transition] {
            set volts [expr {$direction eq "rise" ? $share * $vdd : (1.0 - $share) * $vdd}]
            set at [expr {$shift + $offset}]
            if {$anchor eq ""} {
                if {$at <= $last} {
                    error "$pin: an edge at [format %.4g $time] s starts before the one before it ends"
                }
                set last $at
                lappend points [::etchar::decks::Time $at]
            } else {
                set name w_${node}_$count
                incr count
                set sign [expr {$at < 0 ? "-" : "+"}]
                lappend lets "  let $name = $anchor $sign [::etchar::decks::Time [expr {abs($at)}]]"
                lappend points "\$&$name"
            }
            lappend points [format %.6g $volts]
        }
    }
    # The last point lies far beyond any transient, as in the other decks: a source
    # whose last point lay within the run stopped hd's hold searches with "Timestep too
    # small" at their end.
    lappend points 1 [lindex $points end]
    list $lets "  alter @v$node\[pwl\] = \[ [join $points] \]"
}

proc ::etchar::sequential::Drive {context sources} {
    set lets {}
    set alters {}
    dict for {pin source} $sources {
        lassign $source first edges
        lassign [Pwl $context $pin $first $edges] more alter
        lappend lets {*}$more
        lappend alters $alter
    }
    join [concat $lets $alters] \n
}

# LOADING SEQUENCES

# Edges that leave the output at level after the clear is released (its function IQ is
# 0 after a clear): the clear alone, or the data set and one clock pulse, after which the
# output settles into load. With held set, the clear stays active. Returns the sources
# so far and the time from which the next edges may follow.
proc ::etchar::sequential::Load {context roles level load {held 0}} {
    variable ::etchar::decks::lead
    set step [Step $context]
    set fast [Fast $context]
    set active [dict get $roles active]
    set inactive [expr {!$active}]
    set sources [dict create]
    dict set sources [dict get $roles clock] {0 {}}
    dict set sources [dict get $roles data] {0 {}}
    set release [expr {$active ? "fall" : "rise"}]
    set edges {}
    if {!$held} {
        lappend edges [list "" $lead $release $fast]
    }
    dict set sources [dict get $roles clear] [list $active $edges]
    set ready [expr {$lead + $step}]
    set stored [expr {$level ^ [dict get $context cleared]}]
    if {$stored} {
        dict set sources [dict get $roles data] [list 0 [list [list "" $lead rise $fast]]]
        dict set sources [dict get $roles clock] [list 0 [list \
            [list "" [expr {$lead + $step}] rise $fast] \
            [list "" [expr {$lead + 2 * $step}] fall $fast]]]
        set ready [expr {$lead + 3 * $step + [::etchar::decks::expected_slew $context $load] * 8.0 / 1.5}]
    }
    list $sources $ready
}

# Appends an edge to a source, or makes it hold the level from the start when it has
# no edge yet and already sits there.
proc ::etchar::sequential::Edge {sources_name pin anchor time direction transition} {
    upvar 1 $sources_name sources
    lassign [dict get $sources $pin] first edges
    lappend edges [list $anchor $time $direction $transition]
    dict set sources $pin [list $first $edges]
}

# The level a source ends at.
proc ::etchar::sequential::Final {sources pin} {
    lassign [dict get $sources $pin] first edges
    if {![llength $edges]} {
        return $first
    }
    expr {[lindex $edges end 2] eq "rise"}
}

proc ::etchar::sequential::Set {sources_name pin level time transition} {
    upvar 1 $sources_name sources
    if {[Final $sources $pin] != $level} {
        Edge sources $pin "" $time [expr {$level ? "rise" : "fall"}] $transition
        return 1
    }
    return 0
}

# DELAY POINTS

# Clock to output: the data set high, one clock edge that loads it, the data set low
# and a second clock edge that loads that. First and second follow delay_keys, the
# output rising first.
proc ::etchar::sequential::clock_point {context roles id transition load} {
    variable ::etchar::decks::tail
    set facts [dict get $context facts]
    set vdd [dict get $context corner vdd]
    set settle [Settle $context]
    set fast [Fast $context]
    set window [::etchar::decks::window $context $transition $load]
    set clock [dict get $roles clock]
    set data [dict get $roles data]
    set first [expr {[dict get $context cleared] ? "fall" : "rise"}]
    set second [expr {$first eq "rise" ? "fall" : "rise"}]
    set level [expr {$first eq "fall"}]

    lassign [Load $context $roles $level $load] sources ready
    Set sources $data [expr {!$level}] $ready $fast
    set start [expr {$ready + $settle}]
    set middle [expr {$start + $window + $settle}]
    set stop [expr {$middle + $window}]
    set cross [Crossing $facts $transition rise]
    Edge sources $clock "" [expr {$start + $cross}] rise $transition
    Edge sources $clock "" [expr {$start + $window}] fall $fast
    Set sources $data $level [expr {$start + $window}] $fast
    Edge sources $clock "" [expr {$middle + $cross}] rise $transition

    set output [string tolower [dict get $roles output]]
    set values [dict create ID $id CLOCK [string tolower $clock] OUT $output \
        DRIVE [Drive $context $sources] LOAD [::etchar::decks::Loads $context $load] \
        END [::etchar::decks::Time [expr {$stop + $tail}]] \
        MAXSTEP [::etchar::decks::Time [::etchar::decks::maxstep $context $transition $load]] \
        START [::etchar::decks::Time $start] MIDDLE [::etchar::decks::Time $middle] \
        STOP [::etchar::decks::Time $stop] FIRST $first SECOND $second \
        IN [::etchar::decks::Level $facts input_threshold_pct_rise $vdd] \
        OUT_FIRST [::etchar::decks::Level $facts output_threshold_pct_$first $vdd] \
        OUT_SECOND [::etchar::decks::Level $facts output_threshold_pct_$second $vdd]]
    foreach {order edge} [list FIRST $first SECOND $second] {
        lassign [SlewLevels $facts $edge $vdd] from to
        dict set values SLEW_${order}_FROM $from
        dict set values SLEW_${order}_TO $to
    }
    ::etchar::decks::render clocked $values
}

proc ::etchar::sequential::SlewLevels {facts edge vdd} {
    set lower [::etchar::decks::Level $facts slew_lower_threshold_pct_$edge $vdd]
    set upper [::etchar::decks::Level $facts slew_upper_threshold_pct_$edge $vdd]
    expr {$edge eq "rise" ? [list $lower $upper] : [list $upper $lower]}
}

# Clear to output: the output loaded at the level the clear takes it from, the clock
# and data moved to the side state, then the clear asserted.
proc ::etchar::sequential::clear_point {context roles id side transition load} {
    variable ::etchar::decks::tail
    set facts [dict get $context facts]
    set vdd [dict get $context corner vdd]
    set settle [Settle $context]
    set fast [Fast $context]
    set cleared [dict get $context cleared]
    set clear [dict get $roles clear]
    set assert [expr {[dict get $roles active] ? "rise" : "fall"}]

    lassign [Load $context $roles [expr {!$cleared}] $load] sources ready
    foreach pin [list [dict get $roles clock] [dict get $roles data]] {
        Set sources $pin [dict get $side $pin] $ready $fast
    }
    set start [expr {$ready + $settle}]
    set stop [expr {$start + [::etchar::decks::window $context $transition $load]}]
    Edge sources $clear "" [expr {$start + [Crossing $facts $transition $assert]}] $assert $transition

    set edge [expr {$cleared ? "rise" : "fall"}]
    lassign [SlewLevels $facts $edge $vdd] from to
    ::etchar::decks::render clear [dict create ID $id PIN [string tolower $clear] \
        OUT [string tolower [dict get $roles output]] \
        DRIVE [Drive $context $sources] LOAD [::etchar::decks::Loads $context $load] \
        END [::etchar::decks::Time [expr {$stop + $tail}]] \
        MAXSTEP [::etchar::decks::Time [::etchar::decks::maxstep $context $transition $load]] \
        START [::etchar::decks::Time $start] STOP [::etchar::decks::Time $stop] \
        EDGE $assert IN [::etchar::decks::Level $facts input_threshold_pct_$assert $vdd] \
        OUT_EDGE $edge OUT_LEVEL [::etchar::decks::Level $facts output_threshold_pct_$edge $vdd] \
        SLEW_FROM $from SLEW_TO $to]
}

proc ::etchar::sequential::clear_keys {} {
    list delay_first slew_first level_start level_stop
}

# LEAKAGE AND PIN CAPACITANCE

# One stored state: the output loaded, the clock moved first (it loads the data the
# output already holds) and the data after it, then held until the currents settle.
# state: the input levels and the output level.
proc ::etchar::sequential::held_point {context roles id state} {
    variable hold
    set settle [Settle $context]
    set fast [Fast $context]
    set output [dict get $roles output]
    set clear [dict get $roles clear]
    set held [expr {[dict get $state $clear] == [dict get $roles active]}]
    lassign [Load $context $roles [dict get $state $output] [dict get $context largest_load] $held] sources ready
    set time $ready
    foreach pin [list [dict get $roles clock] [dict get $roles data]] {
        if {[Set sources $pin [dict get $state $pin] $time $fast]} {
            set time [expr {$time + $settle}]
        }
    }
    set end [expr {$time + $hold}]
    ::etchar::decks::render held [dict create ID $id OUT [string tolower $output] \
        DRIVE [Drive $context $sources] END [::etchar::decks::Time $end] \
        STOP [::etchar::decks::Time [expr {$end + $hold / 10.0}]] \
        MAXSTEP [MaxStep [expr {$hold / 10.0}]] \
        VDD [dict get $context corner vdd] \
        GMIN $::etchar::decks::gmin_leakage ABSTOL $::etchar::decks::abstol_leakage \
        GMIN_DEFAULT $::etchar::decks::gmin_default ABSTOL_DEFAULT $::etchar::decks::abstol_default]
}

proc ::etchar::sequential::held_keys {} {
    list level leakage
}

# Every state a flop can hold: with the clear active the output is cleared, otherwise
# it may hold either level under every clock and data level.
proc ::etchar::sequential::held_states {context roles} {
    set output [dict get $roles output]
    set clear [dict get $roles clear]
    set inputs [dict get $context inputs]
    set result {}
    foreach vector [::etchar::function::vectors $inputs] {
        if {[dict get $vector $clear] == [dict get $roles active]} {
            lappend result [dict merge $vector [dict create $output [dict get $context cleared]]]
            continue
        }
        foreach level {0 1} {
            lappend result [dict merge $vector [dict create $output $level]]
        }
    }
    return $result
}

# Charge over swing on one input, the others at a side state. The flop is cleared
# first unless the side state keeps the clear active or the pin is the clear.
proc ::etchar::sequential::capacitance_point {context roles id pin side transition load} {
    variable ::etchar::decks::tail
    variable ::etchar::decks::lead
    set vdd [dict get $context corner vdd]
    set settle [Settle $context]
    set fast [Fast $context]
    set clear [dict get $roles clear]
    set active [dict get $roles active]
    set start [expr {$lead + $settle}]
    set window [::etchar::decks::window $context $transition $load]
    set middle [expr {$start + $window}]
    set stop [expr {$middle + $window}]
    set sources [dict create]
    foreach input [dict get $context inputs] {
        if {$input eq $pin} {
            continue
        }
        set level [dict get $side $input]
        if {$input eq $clear && $level != $active} {
            dict set sources $input [list $active [list [list "" $lead \
                [expr {$active ? "fall" : "rise"}] $fast]]]
        } else {
            dict set sources $input [list $level {}]
        }
    }
    set cross_rise [Crossing [dict get $context facts] $transition rise]
    set cross_fall [Crossing [dict get $context facts] $transition fall]
    dict set sources $pin [list 0 [list [list "" [expr {$start + $cross_rise}] rise $transition] \
        [list "" [expr {$middle + $cross_fall}] fall $transition]]]
    ::etchar::decks::render capacitance [dict create ID $id DRIVE [Drive $context $sources] \
        LOAD [::etchar::decks::Loads $context $load] STOP [::etchar::decks::Time $stop] \
        END [::etchar::decks::Time [expr {$stop + $tail}]] \
        MAXSTEP [::etchar::decks::Time [::etchar::decks::maxstep $context $transition $load]] \
        PIN [string tolower $pin] OUT [string tolower [dict get $roles output]] \
        START [::etchar::decks::Time $start] MIDDLE [::etchar::decks::Time $middle]]
}

# SEARCHES

# A constraint is the offset between the threshold crossings of the related and the
# constrained edge at which the flop still works: setup and recovery with the
# constrained pin first, hold and removal with it after the clock. A pulse width is the
# time between the threshold crossings of a pulse.
#
# The stimulus of one search as a function of s_x, a vector of the control loop, and
# what the point measures. kind: setup hold recovery removal (which: the constrained
# pin's edge), clock_high clock_low (which: the data loaded), clear_low (which: the
# clock during the pulse). Returns a dict of the template fragments and the ends.
proc ::etchar::sequential::Plan {context roles kind which related constrained load bracket} {
    set facts [dict get $context facts]
    set vdd [dict get $context corner vdd]
    set step [Step $context]
    set fast [Fast $context]
    set clock [dict get $roles clock]
    set data [dict get $roles data]
    set clear [dict get $roles clear]
    set active [dict get $roles active]
    set cleared [dict get $context cleared]
    set inactive [expr {$active ? "fall" : "rise"}]
    # the test edges start no earlier than the settle time after the last loading edge
    set length 0.0
    foreach transition [list $related $constrained] {
        foreach direction {rise fall} {
            set length [expr {max($length, [Crossing $facts $transition $direction])}]
        }
    }
    set window [::etchar::decks::window $context $related $load]

    # which level the output starts at, which edge it makes, and the anchors
    switch -- $kind {
        setup - hold {
            if {$which ni {rise fall}} {
                error "$kind needs rise or fall, not '$which'"
            }
            set new [expr {$which eq "rise"}]
            set kept [expr {$kind eq "setup" ? $new : !$new}]
            lassign [Load $context $roles [expr {!$kept}] $load] sources ready
            if {[Set sources $data [expr {!$new}] $ready $fast]} {
                set ready [expr {$ready + $step}]
            }
            set expected $kept
        }
        recovery - removal {
            if {$which ne "rise" && $which ne "fall"} {
                error "$kind needs the clear's edge, not '$which'"
            }
            # The data holds its level from the operating point on. Moved while the
            # clear is held, an inner node of hd's master kept its charge past the
            # point: removal at 1.21 ns release edges read 446.6 ps, where the flop
            # still loads at 468.8 ps from the settled state.
            lassign [Load $context $roles $cleared $load 1] sources ready
            dict set sources $data [list [expr {!$cleared}] {}]
            set expected [expr {!$cleared}]
        }
        clock_high - clock_low {
            if {$which ni {0 1}} {
                error "$kind needs the data level 0 or 1, not '$which'"
            }
            lassign [Load $context $roles [expr {!$which}] $load] sources ready
            if {$kind eq "clock_low"} {
                Set sources $clock 1 $ready $fast
                set ready [expr {$ready + $step}]
            }
            if {[Set sources $data $which $ready $fast]} {
                set ready [expr {$ready + $step}]
            }
            set expected $which
        }
        clear_low {
            if {$which ni {0 1}} {
                error "$kind needs the clock level 0 or 1, not '$which'"
            }
            lassign [Load $context $roles [expr {!$cleared}] $load] sources ready
            if {[Set sources $clock $which $ready $fast]} {
                set ready [expr {$ready + $step}]
            }
            set expected $cleared
        }
        default {
            error "unknown search kind '$kind'"
        }
    }
    set anchor [expr {$ready + [Settle $context] + $length}]
    set qedge [expr {$expected ? "rise" : "fall"}]
    set half [expr {$vdd / 2.0}]
    set compare [expr {$expected ? ">" : "<"}]

    # times of the two edges from s_x, and the test edges
    switch -- $kind {
        setup - recovery {
            set times [list "  let s_related = s_a + s_x" "  let s_constrained = s_a" \
                "  if s_x < 0" "    let s_related = s_a" "    let s_constrained = s_a - s_x" "  end"]
        }
        hold - removal {
            set times [list "  let s_related = s_a - s_x" "  let s_constrained = s_a" \
                "  if s_x >= 0" "    let s_related = s_a" "    let s_constrained = s_a + s_x" "  end"]
        }
        default {
            set times [list "  let s_related = s_a" "  let s_constrained = s_a + s_x"]
        }
    }
    switch -- $kind {
        setup - hold {
            Edge sources $clock s_related 0 rise $related
            Edge sources $data s_constrained 0 $which $constrained
            set measured s_related
        }
        recovery - removal {
            Edge sources $clock s_related 0 rise $related
            Edge sources $clear s_constrained 0 $which $constrained
            set measured s_related
        }
        clock_high {
            Edge sources $clock s_related 0 rise $related
            Edge sources $clock s_constrained 0 fall $related
            set measured s_related
        }
        clock_low {
            Edge sources $clock s_related 0 fall $related
            Edge sources $clock s_constrained 0 rise $related
            set measured s_constrained
        }
        clear_low {
            set assert [expr {$active ? "rise" : "fall"}]
            Edge sources $clear s_related 0 $assert $related
            Edge sources $clear s_constrained 0 $inactive $related
            set measured s_related
        }
    }
    # The point ends once both edges and the output have settled: a capture twice the
    # far delay after the later edge, other kinds and the far end itself the settle
    # part of the window after the later edge's end. hdll's slow clock edges load Q
    # well past their threshold, so a far end timed from the threshold (setup, data
    # falling, 1.5 ns clock edge) had not loaded yet. A release of the clear that ended after the point would
    # leave a late capture unseen (hd removal at 1.21 ns edges: its ramp ends 1 ns after
    # its threshold).
    switch -- $kind {
        setup - hold {set directions [list rise $which]}
        recovery - removal {set directions [list rise $which]}
        clock_high {set directions {rise fall}}
        clock_low {set directions {fall rise}}
        clear_low {set directions [list [expr {$active ? "rise" : "fall"}] $inactive]}
    }
    lassign $directions related_direction constrained_direction
    set second [expr {$kind in {clock_high clock_low clear_low} ? $related : $constrained}]
    set related_rest [expr {[::etchar::decks::edge_length $facts $related]
        - [Crossing $facts $related $related_direction]}]
    set constrained_rest [expr {[::etchar::decks::edge_length $facts $second]
        - [Crossing $facts $second $constrained_direction]}]
    set quiet [expr {$window - [::etchar::decks::edge_length $facts $related]}]
    if {$kind in {removal clear_low}} {
        lappend times "  let s_end = s_related + [::etchar::decks::Time [expr {$related_rest + $quiet}]]" \
            "  let s_later = s_constrained + [::etchar::decks::Time [expr {$constrained_rest + $quiet}]]"
    } else {
        lappend times "  let s_after = [::etchar::decks::Time [expr {$related_rest + $quiet}]]" \
            "  if s_step > 0" "    let s_after = 2 * s_ref" "  end" \
            "  let s_end = s_related + s_after" \
            "  let s_later = s_constrained + [::etchar::decks::Time $constrained_rest] + s_after"
    }
    lappend times "  if s_later > s_end" "    let s_end = s_later" "  end"
    lappend times "  let s_stop = s_end + [::etchar::decks::Time $::etchar::decks::tail]"
    lappend times "  let s_td = $measured - [::etchar::decks::Time [expr {$length + 1e-12}]]"

    # what the point measures
    set node [string tolower [dict get $roles output]]
    set outcome [list "  meas tran s_level find v($node) at=[::etchar::decks::Time $ready]" \
        "  set s_st = \"\$&s_level\"" "  set s_kt = 0" "  set s_vt = 0"]
    set low [format %.6g [expr {$::etchar::sequential::rail_share * $vdd}]]
    set high [format %.6g [expr {(1.0 - $::etchar::sequential::rail_share) * $vdd}]]
    switch -- $kind {
        removal {
            # the output's furthest excursion from its reset rail
            set extreme [expr {$cleared ? "min" : "max"}]
            lappend outcome "  meas tran s_peak $extreme v($node) from=\$&s_td to=\$&s_end" \
                "  set s_vt = \"\$&s_peak\""
            if {$cleared} {
                set judge [list "  let s_g = $high - \$s_vt"]
            } else {
                set judge [list "  let s_g = \$s_vt - $low"]
            }
            # the excursion steps from rail to rail over a few ps, so only a point
            # between the rails guides the secant
            lappend judge "  if s_g <= 0" "    let s_ok = 1" "  end" \
                "  if abs(s_g) < [format %.6g [expr {$::etchar::sequential::near_share * $vdd}]]" \
                "    let s_near = 1" "  end" \
                "  let s_k = 0" "  if \$s_vt > [format %.6g [expr {0.02 * $vdd}]]" \
                "    if \$s_vt < [format %.6g [expr {0.98 * $vdd}]]" "      let s_k = 1" "    end" "  end"
        }
        clear_low {
            lappend outcome "  meas tran s_final find v($node) at=\$&s_end" "  set s_vt = \"\$&s_final\""
            set judge [list "  let s_v = \$s_vt"]
            if {$cleared} {
                lappend judge "  if s_v >= $high"
            } else {
                lappend judge "  if s_v <= $low"
            }
            lappend judge "    let s_ok = 1" "  end"
        }
        default {
            set in [::etchar::decks::Level $facts input_threshold_pct_rise $vdd]
            set out [::etchar::decks::Level $facts output_threshold_pct_$qedge $vdd]
            lappend outcome "  meas tran s_final find v($node) at=\$&s_end" \
                "  if s_final $compare [format %.6g $half]" \
                "    meas tran s_delay trig v([string tolower $clock]) val=$in rise=1 td=\$&s_td targ v($node) val=$out $qedge=LAST" \
                "    set s_vt = \"\$&s_delay\"" "    set s_kt = 1" "  end"
            set judge [list "  if s_k > 0" "    let s_d = \$s_vt" "    if s_step = 0" \
                "      let s_ref = s_d" "    end" \
                "    let s_g = s_d - $::etchar::sequential::degrade * s_ref" \
                "    if s_g <= 0" "      let s_ok = 1" "    end" \
                "    if abs(s_g) < $::etchar::sequential::near_share * s_ref" "      let s_near = 1" "    end" \
                "  end"]
        }
    }

    # ends: the far end works, the near end must not
    if {$kind in {clock_high clock_low clear_low}} {
        set fail [Shortest $facts $kind $active $related]
        set pass [expr {$fail + $bracket}]
    } else {
        set fail [expr {-$bracket}]
        set pass $bracket
    }
    set saves [list v($node) v([string tolower $clock])]
    dict create sources $sources anchor $anchor times [join $times \n] outcome [join $outcome \n] \
        judge [join $judge \n] pass $pass fail $fail save [join $saves] \
        maxstep [::etchar::decks::maxstep $context [expr {min($related, $constrained)}] $load]
}

# One search point: the secant search or, with -template bisect, plain bisection.
# Options:
#   -guess SECONDS: a value expected from the table so far, which the search tries after
#     the far end and then probes around, four times further each step, until the
#     probes bracket the bound. The near end then runs only where no probe fails.
#   -ends {FAR NEAR}: ends of its own in place of the bracket's; only these two run.
#   -reference SECONDS: for a bisection, the reference delay of the kind's reference
#     point in place of its far end's own; empty for the far end's own.
#   -steps N: runs at most N transients (1 with no reference: the far end alone).
proc ::etchar::sequential::search_point {context roles id kind which related constrained load bracket args} {
    variable tolerance
    variable search_steps
    variable bisect_steps
    variable probe
    variable coarse_step
    variable fine_width
    variable search_scale
    set options [dict merge {-template search -guess "" -ends "" -reference "" -steps ""} $args]
    if {[dict size $options] != 5} {
        error "search_point takes -template, -guess, -ends, -reference and -steps, not '$args'"
    }
    set template [dict get $options -template]
    set guess [dict get $options -guess]
    set reference [dict get $options -reference]
    set plan [Plan $context $roles $kind $which $related $constrained $load $bracket]
    set steps [expr {($template eq "search" ? $search_steps : $bisect_steps) + 2}]
    if {[llength [dict get $options -ends]]} {
        lassign [dict get $options -ends] pass fail
        dict set plan pass $pass
        dict set plan fail $fail
        set steps 2
    }
    if {[dict get $options -steps] ne ""} {
        set steps [dict get $options -steps]
    }
    set fine [expr {[dict get $plan maxstep] * ($template eq "search" ? $search_scale : 1.0)}]
    # a level-judged pulse cannot tell how near it lies, so it runs fine throughout
    set coarse [expr {$kind eq "clear_low" ? $fine : [::etchar::decks::detuned $coarse_step]}]
    set text [::etchar::decks::render $template [dict create ID $id \
        PASS [::etchar::decks::Time [dict get $plan pass]] \
        FAIL [::etchar::decks::Time [dict get $plan fail]] \
        ANCHOR [::etchar::decks::Time [dict get $plan anchor]] \
        TIMES [dict get $plan times] DRIVE [Drive $context [dict get $plan sources]] \
        SAVE [dict get $plan save] MAXSTEP [::etchar::decks::Time $fine] \
        OUTCOME [dict get $plan outcome] JUDGE [dict get $plan judge] \
        TOLERANCE [::etchar::decks::Time $tolerance] STEPS $steps \
        COARSE [::etchar::decks::Time $coarse] \
        FINE_WIDTH [::etchar::decks::Time [expr {$kind eq "removal" ? $fine_width : 0.0}]] \
        PROBING [expr {$guess ne ""}] \
        GUESS [::etchar::decks::Time [expr {$guess eq "" ? 0.0 : $guess}]] \
        PROBE [::etchar::decks::Time $probe] \
        FAR [expr {$reference eq ""}] \
        REF [::etchar::decks::Time [expr {$reference eq "" ? 0.0 : $reference}]]]]
    return "[::etchar::decks::Loads $context $load]\n$text"
}

# REFERENCES

# Whether a search kind is judged on the delay against a reference delay; a removal and
# the clear's pulse are judged on a level.
proc ::etchar::sequential::Referenced {kind} {
    expr {$kind ni {removal clear_low}}
}

proc ::etchar::sequential::reference_id {kind which related} {
    format "f.%s.%s.%.6g" $kind $which [expr {$related * 1e12}]
}

# The reference delay of a kind, side and related transition in seconds, from its
# reference point; 0 for a kind judged on a level. A far end that fails, a wrong
# starting level, or a missing or non-positive delay is an error.
proc ::etchar::sequential::reference {context kind which related results} {
    if {![Referenced $kind]} {
        return 0.0
    }
    set id [reference_id $kind $which $related]
    if {![dict exists $results $id]} {
        error "point $id has no result"
    }
    set values [dict get $results $id]
    checked $id $values {outcome reference level_start} [start_level $context {} $kind $which] \
        [dict get $context corner vdd]
    if {[format %.0f [dict get $values outcome]] == 3} {
        error "point $id: the flop fails at the far end ([dict get $values value] s)"
    }
    set delay [dict get $values reference]
    if {$delay <= 0} {
        error "point $id: the reference delay is $delay s, not positive"
    }
    return $delay
}

proc ::etchar::sequential::search_keys {} {
    list value fail width outcome steps reference level_start
}

# One acceptance test of a constraint table: whether the constraint at a place between
# grid points lies within the floor of the table's value there. It runs the far end for the
# reference delay (a removal, judged on a level, has none), then the value plus the
# floor, which must work, and the value less the floor, which must not, all at the
# search's fine step: three transients, where a search takes some nine. The far end
# is the point's own, because the reference moves with the constrained edge: hd
# dfrtp_1's recovery reference at 22 ps clock edges read 167.22 ps after a 10 ps release
# edge and 167.02 ps after a 1.38 ns one, and a reference shared along the row moved
# the table there by 2.5 ps.
proc ::etchar::sequential::middle_point {context roles id kind which related constrained load bracket value floor} {
    variable search_scale
    set plan [Plan $context $roles $kind $which $related $constrained $load $bracket]
    set fine [expr {[dict get $plan maxstep] * $search_scale}]
    set text [::etchar::decks::render middle [dict create ID $id \
        PASS [::etchar::decks::Time [dict get $plan pass]] \
        ANCHOR [::etchar::decks::Time [dict get $plan anchor]] \
        TIMES [dict get $plan times] DRIVE [Drive $context [dict get $plan sources]] \
        SAVE [dict get $plan save] MAXSTEP [::etchar::decks::Time $fine] \
        OUTCOME [dict get $plan outcome] JUDGE [dict get $plan judge] \
        FIRST [expr {[Referenced $kind] ? 0 : 1}] \
        ABOVE [::etchar::decks::Time [expr {$value + $floor}]] \
        BELOW [::etchar::decks::Time [expr {$value - $floor}]]]]
    return "[::etchar::decks::Loads $context $load]\n$text"
}

proc ::etchar::sequential::middle_keys {} {
    list far above below level_start
}

proc ::etchar::sequential::bisect_keys {} {
    list value width bracketed
}

# The start level a search expects at its anchor.
proc ::etchar::sequential::start_level {context roles kind which} {
    switch -- $kind {
        setup {expr {$which ne "rise"}}
        hold {expr {$which eq "rise"}}
        recovery - removal {dict get $context cleared}
        clock_high - clock_low {expr {!$which}}
        clear_low {expr {![dict get $context cleared]}}
    }
}

# IDS
# Numbers of one name are joined by an underscore, as in reduce's delay_id.

proc ::etchar::sequential::clear_id {pin state transition load} {
    format "r.%s.%d.%.6g_%.6g" $pin $state [expr {$transition * 1e12}] [expr {$load * 1e15}]
}

proc ::etchar::sequential::search_id {kind which related {constrained ""}} {
    set id [format "s.%s.%s.%.6g" $kind $which [expr {$related * 1e12}]]
    if {$constrained ne ""} {
        append id [format "_%.6g" [expr {$constrained * 1e12}]]
    }
    return $id
}

# TABLES

# Per side state of the clear arc, in seconds: the output's delay and transition on the
# edge the clear makes.
proc ::etchar::sequential::clear_tables {points pin states transitions loads derate vdd cleared} {
    set edge [expr {$cleared ? "rise" : "fall"}]
    set result {}
    set state 0
    foreach side $states {
        set tables [dict create cell_$edge {} ${edge}_transition {}]
        foreach transition $transitions {
            set delays {}
            set slews {}
            foreach load $loads {
                set id [clear_id $pin $state $transition $load]
                if {![dict exists $points $id]} {
                    error "point $id has no result"
                }
                set values [dict get $points $id]
                ::etchar::reduce::AtRail [dict get $values level_start] $vdd [expr {!$cleared}] \
                    "point $id before the clear"
                ::etchar::reduce::AtRail [dict get $values level_stop] $vdd $cleared \
                    "point $id after the clear"
                set slew [dict get $values slew_first]
                if {$slew <= 0} {
                    error "point $id: output $edge slew $slew is not positive"
                }
                lappend delays [dict get $values delay_first]
                lappend slews [expr {$slew / $derate}]
            }
            dict lappend tables cell_$edge $delays
            dict lappend tables ${edge}_transition $slews
        }
        lappend result $tables
        incr state
    }
    return $result
}

# The largest value at each entry over tables of the same kinds.
proc ::etchar::sequential::largest {tables} {
    if {![llength $tables]} {
        error "no tables to reduce"
    }
    set result [lindex $tables 0]
    set kinds [lsort [dict keys $result]]
    foreach other [lrange $tables 1 end] {
        if {[lsort [dict keys $other]] ne $kinds} {
            error "tables of kinds [lsort [dict keys $other]] and $kinds cannot be compared"
        }
        dict for {kind rows} $result {
            dict set result $kind [lmap mine $rows theirs [dict get $other $kind] {
                lmap a $mine b $theirs {expr {max($a, $b)}}
            }]
        }
    }
    return $result
}

# Fails naming the point where a result lacks one of keys, holds one that is not a
# number, or starts its output more than 10% of the supply off the expected rail.
proc ::etchar::sequential::checked {id values keys start vdd} {
    foreach key $keys {
        if {![dict exists $values $key]} {
            error "point $id has no $key"
        }
        if {![string is double -strict [dict get $values $key]]} {
            error "point $id: $key is '[dict get $values $key]', not a number"
        }
    }
    if {abs([dict get $values level_start] - ($start ? $vdd : 0.0)) > 0.1 * $vdd} {
        error "point $id: the output starts at [dict get $values level_start] V, not at\
            the [expr {$start ? "high" : "low"}] rail"
    }
}

# The value of one finished search in seconds. A pulse whose shortest full-swing width
# already works is limited by its edges and takes that width.
proc ::etchar::sequential::search_value {id values start vdd pulse} {
    variable tolerance
    checked $id $values [search_keys] $start $vdd
    switch -- [format %.0f [dict get $values outcome]] {
        1 {
            # the width is echoed to six digits
            if {[dict get $values width] > 1.001 * $tolerance} {
                error "point $id: the search ended with a bracket of [dict get $values width] s"
            }
            return [dict get $values value]
        }
        2 {
            if {$pulse} {
                return [dict get $values fail]
            }
            error "point $id is not bracketed: the flop works at both ends\
                ([dict get $values fail] and [dict get $values value] s)"
        }
        3 {
            error "point $id is not bracketed: the flop fails at the far end\
                ([dict get $values value] s)"
        }
        0 {
            error "point $id: no bracket within [format %g [expr {$tolerance * 1e12}]] ps after\
                [format %.0f [dict get $values steps]] simulations, [dict get $values width] s left"
        }
    }
    error "point $id: outcome [dict get $values outcome] is not one of 0 to 3"
}

# CONSTRAINT GROUPS

# The constraint groups of a flop. Each entry gives the Liberty table, the search kind
# and the sides whose largest value the table takes (a constrained edge, or the data or
# clock levels under which a pulse must work).
proc ::etchar::sequential::groups {roles} {
    set clock [dict get $roles clock]
    set data [dict get $roles data]
    set clear [dict get $roles clear]
    set release [expr {[dict get $roles active] ? "fall" : "rise"}]
    set assert [expr {[dict get $roles active] ? "rise" : "fall"}]
    set result [list \
        [dict create type setup_rising pin $data related $clock two 1 entries \
            {{rise_constraint setup rise} {fall_constraint setup fall}}] \
        [dict create type hold_rising pin $data related $clock two 1 entries \
            {{rise_constraint hold rise} {fall_constraint hold fall}}] \
        [dict create type min_pulse_width pin $clock related $clock two 0 entries \
            {{rise_constraint clock_high {0 1}} {fall_constraint clock_low {0 1}}}]]
    if {$clear ne ""} {
        lappend result \
            [dict create type recovery_rising pin $clear related $clock two 1 entries \
                [list [list ${release}_constraint recovery $release]]] \
            [dict create type removal_rising pin $clear related $clock two 1 entries \
                [list [list ${release}_constraint removal $release]]] \
            [dict create type min_pulse_width pin $clear related $clear two 0 entries \
                [list [list ${assert}_constraint clear_low {0 1}]]]
    }
    return $result
}

proc ::etchar::sequential::group_name {group} {
    return "[dict get $group type] of [dict get $group pin]"
}

# The kit's index of a group, in seconds: related pin transitions, and constrained pin
# transitions for a two-dimensional group.
proc ::etchar::sequential::kit_index {context group} {
    set scale [dict get $context facts time_scale]
    foreach timing [::etchar::header::cell_timing [dict get $context shipped] [dict get $context cell]] {
        if {[dict get $timing pin] ne [dict get $group pin]
                || [dict get $timing timing_type] ne [dict get $group type]
                || [dict get $timing related_pin] ne [dict get $group related]} {
            continue
        }
        dict for {kind table} [dict get $timing tables] {
            set related [lmap value [dict get $table index_1] {expr {$value * $scale}}]
            if {![dict get $group two]} {
                return [list $related {}]
            }
            if {![dict exists $table index_2]} {
                error "[dict get $context shipped]: [group_name $group] has no index_2"
            }
            return [list $related [lmap value [dict get $table index_2] {expr {$value * $scale}}]]
        }
    }
    error "[dict get $context shipped]: [dict get $context cell] has no [group_name $group]\
        from [dict get $group related] to take the grid from"
}

# The shortest full-swing pulse of a pulse kind at a transition, its search's near end.
# active: the clear's active level.
proc ::etchar::sequential::Shortest {facts kind active transition} {
    set first [expr {$kind eq "clock_low" ? "fall" : "rise"}]
    if {$kind eq "clear_low"} {
        set first [expr {$active ? "rise" : "fall"}]
    }
    set second [expr {$first eq "rise" ? "fall" : "rise"}]
    expr {[::etchar::decks::edge_length $facts $transition] - [Crossing $facts $transition $first]
        + [Crossing $facts $transition $second] + 0.1e-12}
}
