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
    variable search_steps 20    ;# search steps after the two ends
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
    variable spread 10           ;# transitions an axis of a constraint table starts with
    variable skip_share 0.25     ;# a cell's middle is searched where curvature predicts this share of the floor
    variable largest_constraint 24  ;# entries a constraint table's axis may grow to
    # Refinement rounds of a constraint table after its first grid. hd's setup of falling
    # data at ff_n40C_1v95 still missed by more than the floor after three (table 151 ps,
    # the flop works at 149.4 ps).
    variable constraint_rounds 5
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
    foreach key {outcome reference level_start} {
        if {![dict exists $values $key]} {
            error "point $id has no $key"
        }
        if {![string is double -strict [dict get $values $key]]} {
            error "point $id: $key is '[dict get $values $key]', not a number"
        }
    }
    set start [start_level $context {} $kind $which]
    set vdd [dict get $context corner vdd]
    if {abs([dict get $values level_start] - ($start ? $vdd : 0.0)) > 0.1 * $vdd} {
        error "point $id: the output starts at [dict get $values level_start] V, not at\
            the [expr {$start ? "high" : "low"}] rail"
    }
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

# One middle test of a two-dimensional group: whether the constraint at a grid cell's
# middle lies within the floor of the table's value there. It runs the far end for the
# reference delay (a removal, judged on a level, has none), then the value plus the
# floor, which must work, and the value less the floor, which must not, all at the
# search's fine step: three transients, where a search takes some eight. The far end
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

# Whether a middle test holds the table: 1 where the value plus the floor works and the
# value less the floor does not, 0 where either does the other. A far end that fails, a
# wrong starting level or a missing or non-numeric result is an error.
proc ::etchar::sequential::middle_holds {id values start vdd} {
    foreach key [middle_keys] {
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
    if {round([dict get $values far]) != 1} {
        error "point $id: the flop fails at the far end"
    }
    set above [expr {round([dict get $values above])}]
    set below [expr {round([dict get $values below])}]
    expr {$above == 1 && $below == 0}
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

proc ::etchar::sequential::clear_id {pin state transition load} {
    format "r.%s.%d.%.6g.%.6g" $pin $state [expr {$transition * 1e12}] [expr {$load * 1e15}]
}

proc ::etchar::sequential::middle_id {kind which related constrained} {
    format "m.%s.%s.%.6g.%.6g" $kind $which [expr {$related * 1e12}] [expr {$constrained * 1e12}]
}

proc ::etchar::sequential::search_id {kind which related {constrained ""}} {
    set id [format "s.%s.%s.%.6g" $kind $which [expr {$related * 1e12}]]
    if {$constrained ne ""} {
        append id [format ".%.6g" [expr {$constrained * 1e12}]]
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

# The value of one finished search in seconds. A pulse whose shortest full-swing width
# already works is limited by its edges and takes that width.
proc ::etchar::sequential::search_value {id values start vdd pulse} {
    variable tolerance
    foreach key [search_keys] {
        if {![dict exists $values $key]} {
            error "point $id has no $key"
        }
    }
    if {abs([dict get $values level_start] - ($start ? $vdd : 0.0)) > 0.1 * $vdd} {
        error "point $id: the output starts at [dict get $values level_start] V, not at\
            the [expr {$start ? "high" : "low"}] rail"
    }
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

# Search points of a group at the given indices. have: points already simulated.
# known: the group's indices of the round before, {} in the first, from whose tables
# each search takes its guess.
proc ::etchar::sequential::group_points {context roles group related constrained load bracket have seen_name known} {
    upvar 1 $seen_name seen
    set vdd [dict get $context corner vdd]
    set two [dict get $group two]
    set points {}
    foreach entry [dict get $group entries] {
        lassign $entry - kind sides
        foreach which $sides {
            set table {}
            if {[llength $known]} {
                lassign $known old_related old_constrained
                set table [SideTable $context $kind $which $old_related $old_constrained $two $have]
            }
            foreach r $related {
                foreach c [expr {$two ? $constrained : [list ""]}] {
                    set id [search_id $kind $which $r $c]
                    if {[dict exists $have $id] || [dict exists $seen $id]} {
                        continue
                    }
                    dict set seen $id 1
                    set guess ""
                    if {[llength $table]} {
                        set guess [Interpolate $old_related $old_constrained $table $r $c]
                    }
                    set edge [expr {$c eq "" ? $r : $c}]
                    lappend points [list $id [search_point $context $roles $id $kind $which \
                        $r $edge $load $bracket -guess $guess] [search_keys]]
                }
            }
        }
    }
    return $points
}

# Middle tests of a two-dimensional group at the given grid cells ({row column} each),
# each against the middle of the group's table at that cell.
proc ::etchar::sequential::middle_points {context roles group related constrained cells load bracket have seen_name floor} {
    upvar 1 $seen_name seen
    set grid [group_tables $context $group $related $constrained $have]
    set points {}
    foreach cell $cells {
        lassign $cell row column
        set r [expr {([lindex $related $row] + [lindex $related [expr {$row + 1}]]) / 2.0}]
        set c [expr {([lindex $constrained $column] + [lindex $constrained [expr {$column + 1}]]) / 2.0}]
        foreach entry [dict get $group entries] {
            lassign $entry table kind sides
            if {[llength $sides] != 1} {
                error "[group_name $group]: a middle test needs one side a table, not '$sides'"
            }
            set id [middle_id $kind [lindex $sides 0] $r $c]
            if {[dict exists $have $id] || [dict exists $seen $id]} {
                continue
            }
            dict set seen $id 1
            set value [::etchar::reduce::Centre [dict get $grid $table] $row $column]
            lappend points [list $id [middle_point $context $roles $id $kind [lindex $sides 0] \
                $r $c $load $bracket $value $floor] [middle_keys]]
        }
    }
    return $points
}

# One side's table of a search kind in seconds: rows over related, one value a row for
# a pulse width.
proc ::etchar::sequential::SideTable {context kind which related constrained two results} {
    set vdd [dict get $context corner vdd]
    set start [start_level $context {} $kind $which]
    set rows {}
    foreach r $related {
        set row {}
        foreach c [expr {$two ? $constrained : [list ""]}] {
            set id [search_id $kind $which $r $c]
            if {![dict exists $results $id]} {
                error "point $id has no result"
            }
            lappend row [search_value $id [dict get $results $id] $start $vdd \
                [expr {$kind in {clock_high clock_low clear_low}}]]
        }
        lappend rows $row
    }
    return $rows
}

# Bilinear interpolation in a table over rows and columns, or linear over rows where the
# columns are empty; a point outside takes the last interval.
proc ::etchar::sequential::Interpolate {rows columns table row column} {
    lassign [Bracket $rows $row] low high weight
    if {![llength $columns]} {
        set a [lindex $table $low 0]
        set b [lindex $table $high 0]
        return [expr {$a + $weight * ($b - $a)}]
    }
    lassign [Bracket $columns $column] left right across
    set top [expr {[lindex $table $low $left] + $across * ([lindex $table $low $right] - [lindex $table $low $left])}]
    set bottom [expr {[lindex $table $high $left] + $across * ([lindex $table $high $right] - [lindex $table $high $left])}]
    expr {$top + $weight * ($bottom - $top)}
}

proc ::etchar::sequential::Bracket {index value} {
    set count [llength $index]
    if {$count < 2} {
        error "an index of $count value(s) cannot be interpolated"
    }
    set at 0
    while {$at < $count - 2 && $value > [lindex $index [expr {$at + 1}]]} {
        incr at
    }
    set low [lindex $index $at]
    set high [lindex $index [expr {$at + 1}]]
    list $at [expr {$at + 1}] [expr {($value - $low) / double($high - $low)}]
}

# A group's tables in seconds at the given indices: kind -> rows over related (one row
# of one value each for a pulse width), the largest over the sides.
proc ::etchar::sequential::group_tables {context group related constrained results} {
    set tables {}
    foreach entry [dict get $group entries] {
        lassign $entry table kind sides
        set found [lmap which $sides {
            dict create $table [SideTable $context $kind $which $related $constrained \
                [dict get $group two] $results]
        }]
        dict set tables $table [dict get [largest $found] $table]
    }
    return $tables
}

# Where a group's table misses the flop at the middle of a grid cell by more than the
# floor, the grid gains that middle on the axis whose curvature makes the miss, or on
# both where neither makes three quarters of it. A two-dimensional group's middles are
# middle tests (a cell not tested is taken to hold), a pulse width's are searches.
# Returns the related and constrained intervals that gain a middle, and the first miss
# of a two-dimensional group or the worst of a pulse width.
proc ::etchar::sequential::group_misses {context group related constrained results floor} {
    set vdd [dict get $context corner vdd]
    set middle_related [::etchar::reduce::midpoints $related]
    set grid [group_tables $context $group $related $constrained $results]
    if {[dict get $group two]} {
        set middle_constrained [::etchar::reduce::midpoints $constrained]
        set misses {}
        for {set row 0} {$row < [llength $middle_related]} {incr row} {
            for {set column 0} {$column < [llength $middle_constrained]} {incr column} {
                set r [lindex $middle_related $row]
                set c [lindex $middle_constrained $column]
                foreach entry [dict get $group entries] {
                    lassign $entry table kind sides
                    set id [middle_id $kind [lindex $sides 0] $r $c]
                    if {![dict exists $results $id]} {
                        continue
                    }
                    set start [start_level $context {} $kind [lindex $sides 0]]
                    if {[middle_holds $id [dict get $results $id] $start $vdd]} {
                        continue
                    }
                    set corners [::etchar::reduce::Centre [dict get $grid $table] $row $column]
                    set side [expr {[dict get $results $id above] < 0.5 ? "fails" : "works"}]
                    set tested [expr {$side eq "fails" ? $corners + $floor : $corners - $floor}]
                    lappend misses [list $row $column "[group_name $group] $table:\
                        table [format %.4g [expr {$corners * 1e12}]] ps, the flop $side at\
                        [format %.4g [expr {$tested * 1e12}]] ps"]
                }
            }
        }
        set rows {}
        set columns {}
        foreach miss $misses {
            lassign $miss row column
            lassign [Curvature $grid $related $constrained $row $column] along_rows along_columns
            if {$along_rows >= 0.25 * $along_columns} {
                lappend rows [lindex $middle_related $row]
            }
            if {$along_columns >= 0.25 * $along_rows} {
                lappend columns [lindex [::etchar::reduce::midpoints $constrained] $column]
            }
        }
        return [list [lsort -unique -real $rows] [lsort -unique -real $columns] \
            [lindex $misses 0 2]]
    }
    set middle [group_tables $context $group $middle_related {} $results]
    set rows {}
    set worst ""
    set worst_error 0.0
    dict for {kind values} $grid {
        set inside [dict get $middle $kind]
        for {set row 0} {$row < [llength $values] - 1} {incr row} {
            set low [lindex $values $row 0]
            set high [lindex $values [expr {$row + 1}] 0]
            set simulated [lindex $inside $row 0]
            set error [expr {abs(($low + $high) / 2.0 - $simulated)}]
            if {$error > $floor} {
                lappend rows {*}[Split $context $group $related $grid $row]
                if {$error > $worst_error} {
                    set worst_error $error
                    set worst "[group_name $group] $kind: table [format %.4g [expr {($low + $high) / 2e-12}]] ps,\
                        simulated [format %.4g [expr {$simulated * 1e12}]] ps"
                }
            }
        }
    }
    list [lsort -unique -real $rows] {} $worst
}

# Where a pulse width changes between an interval's ends from a width of its own to the
# shortest full-swing pulse, which is linear in the transition, the interval is split
# where the line through the two widths below it meets that shortest pulse, so that both
# parts are smooth. The interval is split in its middle too, because the table that
# misses may be another one of the group (hdll's CLK low pulse missed by 2.1 ps where
# the high pulse's kink took every split).
proc ::etchar::sequential::Split {context group related grid row} {
    set facts [dict get $context facts]
    set low [lindex $related $row]
    set high [lindex $related [expr {$row + 1}]]
    set middle [expr {($low + $high) / 2.0}]
    if {$row < 1} {
        return $middle
    }
    set result [list $middle]
    foreach {table rows} $grid {
        set before [lindex $rows [expr {$row - 1}] 0]
        set here [lindex $rows $row 0]
        set there [lindex $rows [expr {$row + 1}] 0]
        set entry [lsearch -index 0 -inline [dict get $group entries] $table]
        set kind [lindex $entry 1]
        set active [dict get $context active]
        set short_low [Shortest $facts $kind $active $low]
        set short_high [Shortest $facts $kind $active $high]
        if {abs($there - $short_high) > 1e-14 || abs($here - $short_low) < 1e-14} {
            continue
        }
        # the width along the line through the two entries below, the shortest pulse linear
        set slope [expr {($here - $before) / ($low - [lindex $related [expr {$row - 1}]])}]
        set edge [expr {($short_high - $short_low) / ($high - $low)}]
        if {abs($edge - $slope) < 1e-12} {
            continue
        }
        set cross [expr {$low + ($here - $short_low) / ($edge - $slope)}]
        if {$cross > $low && $cross < $high} {
            lappend result $cross
        }
    }
    return $result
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

# The cells of a group's grid whose middles are searched: those where the curvature of
# the grid's own entries predicts an interpolation error above skip_share of the floor.
# Elsewhere the grid is taken to hold the bound, which the own check off the grid then
# tests at its points.
proc ::etchar::sequential::Bent {context group related constrained results floor} {
    variable skip_share
    set grid [group_tables $context $group $related $constrained $results]
    set cells {}
    for {set row 0} {$row < [llength $related] - 1} {incr row} {
        for {set column 0} {$column < [llength $constrained] - 1} {incr column} {
            lassign [Curvature $grid $related $constrained $row $column] along_rows along_columns
            if {$along_rows + $along_columns > $skip_share * $floor} {
                lappend cells [list $row $column]
            }
        }
    }
    return $cells
}

# The interpolation error that the curvature along each axis makes at the middle of a
# grid cell, h^2 |f''| / 8 from the second difference over three neighbouring grid
# lines, the largest over the group's tables.
proc ::etchar::sequential::Curvature {tables rows columns row column} {
    set along_rows 0.0
    set along_columns 0.0
    dict for {kind table} $tables {
        set first [expr {min($row, [llength $rows] - 3)}]
        if {$first >= 0} {
            set values [lmap index [list $first [expr {$first + 1}] [expr {$first + 2}]] {
                expr {([lindex $table $index $column] + [lindex $table $index [expr {$column + 1}]]) / 2.0}
            }]
            set along_rows [expr {max($along_rows, [Bend [lrange $rows $first [expr {$first + 2}]] \
                $values [expr {[lindex $rows [expr {$row + 1}]] - [lindex $rows $row]}]])}]
        }
        set first [expr {min($column, [llength $columns] - 3)}]
        if {$first >= 0} {
            set values [lmap index [list $first [expr {$first + 1}] [expr {$first + 2}]] {
                expr {([lindex $table $row $index] + [lindex $table [expr {$row + 1}] $index]) / 2.0}
            }]
            set along_columns [expr {max($along_columns, [Bend [lrange $columns $first [expr {$first + 2}]] \
                $values [expr {[lindex $columns [expr {$column + 1}]] - [lindex $columns $column]}]])}]
        }
    }
    list $along_rows $along_columns
}

proc ::etchar::sequential::Bend {points values width} {
    lassign $points x0 x1 x2
    lassign $values y0 y1 y2
    set second [expr {2.0 * (($y2 - $y1) / ($x2 - $x1) - ($y1 - $y0) / ($x1 - $x0)) / ($x2 - $x0)}]
    expr {abs($second) * $width * $width / 8.0}
}

# Transitions from the first to the last of an index, spaced evenly in their square
# root; an empty index stays empty. hd dfrtp_1's tables bend most at fast edges, where
# points spaced evenly in the transition left 5 to 12 ps between points, and points
# spaced evenly in its logarithm left 12 ps in the widest interval at the top.
proc ::etchar::sequential::Spread {index} {
    variable spread
    if {![llength $index]} {
        return {}
    }
    set first [expr {sqrt([lindex $index 0])}]
    set last [expr {sqrt([lindex $index end])}]
    set result {}
    for {set step 0} {$step < $spread} {incr step} {
        set root [expr {$first + ($last - $first) * $step / double($spread - 1)}]
        lappend result [expr {$step == $spread - 1 ? [lindex $index end] : $root * $root}]
    }
    lset result 0 [lindex $index 0]
    return $result
}

# CHARACTERISATION

# Characterises a flop in three phases on one circuit: stored states and pin
# capacitance, the clock and clear arcs with their refinement rounds, and the
# constraint and pulse width searches with theirs. Returns the Liberty cell dict.
# Raises an error naming what failed; the caller ends the circuit's sessions.
proc ::etchar::sequential::characterise {context run} {
    variable ::etchar::stage::rounds
    variable constraint_rounds
    variable ::etchar::stage::largest_index
    variable largest_constraint
    set roles [roles [dict get $context definition]]
    # The clear leaves the output low, as for a Q pin whose function is the first state
    # name; the stored states read it back.
    dict set context cleared 0
    dict set context active [dict get $roles active]
    set name [::etchar::stage::circuit_name $context]
    set facts [dict get $context facts]
    set derate [dict get $facts slew_derate_from_library]
    set vdd [dict get $context corner vdd]
    set clock [dict get $roles clock]
    set data [dict get $roles data]
    set clear [dict get $roles clear]
    set origins {}

    # stored states and pin capacitance
    set states [held_states $context $roles]
    set points {}
    set index 0
    foreach state $states {
        lappend points [list h.$index [held_point $context $roles h.$index $state] [held_keys]]
        incr index
    }
    set transitions [::etchar::stage::seconds $context]
    set loads [::etchar::stage::farads $context]
    set transition [lindex $transitions [expr {[llength $transitions] / 2}]]
    set load [lindex $loads [expr {[llength $loads] / 2}]]
    set inputs [dict get $context inputs]
    foreach pin $inputs {
        set others [lsearch -all -inline -exact -not $inputs $pin]
        set index 0
        foreach side [::etchar::function::vectors $others] {
            lappend points [list c.$pin.$index [capacitance_point $context $roles c.$pin.$index \
                $pin $side $transition $load] [::etchar::decks::capacitance_keys]]
            incr index
        }
    }
    set have [Run $context $points $run truth origins]
    set output [dict get $roles output]
    set index 0
    foreach state $states {
        set level [dict get $have h.$index level]
        if {abs($level - ([dict get $state $output] ? $vdd : 0.0)) > 0.1 * $vdd} {
            error "point h.$index: $output reads $level V in the state\
                [::etchar::function::when $state], so the output does not follow\
                [lindex [dict get $roles names] 0] as loaded"
        }
        incr index
    }

    # clock and clear arcs
    set clear_states {}
    foreach side [::etchar::function::vectors [list $clock $data]] {
        lappend clear_states $side
    }
    for {set round 0} {1} {incr round} {
        set places [::etchar::stage::places $context]
        set points {}
        set seen {}
        foreach {t c} $places {
            set id [::etchar::reduce::delay_id $clock 0 $t $c]
            if {![dict exists $have $id] && ![dict exists $seen $id]} {
                dict set seen $id 1
                lappend points [list $id [clock_point $context $roles $id $t $c] [::etchar::decks::delay_keys]]
            }
            if {$clear eq ""} {
                continue
            }
            set state 0
            foreach side $clear_states {
                set id [clear_id $clear $state $t $c]
                if {![dict exists $have $id] && ![dict exists $seen $id]} {
                    dict set seen $id 1
                    lappend points [list $id [clear_point $context $roles $id $side $t $c] [clear_keys]]
                }
                incr state
            }
        }
        set have [dict merge $have [Run $context $points $run "round [expr {$round + 1}]" origins]]
        if {[catch {DelayMisses $context $roles $clear_states $have} found]} {
            error [::etchar::stage::Traced $found $origins]
        }
        lassign $found rows columns worst
        if {![llength $rows]} {
            break
        }
        set transitions [::etchar::stage::Insert [dict get $context transitions] $rows]
        set loads [::etchar::stage::Insert [dict get $context loads] $columns]
        if {$round == $rounds || [llength $transitions] > $largest_index
                || [llength $loads] > $largest_index} {
            error "the table misses its own simulation between grid points after $round\
                refinement round(s): $worst"
        }
        dict set context transitions $transitions
        dict set context loads $loads
    }
    set transitions [::etchar::stage::seconds $context]
    set loads [::etchar::stage::farads $context]
    set clocked [lindex [::etchar::reduce::state_tables $have $clock {{sense positive_unate}} \
        $transitions $loads $derate $vdd] 0]
    set cleared_tables {}
    if {$clear ne ""} {
        set cleared_tables [clear_tables $have $clear $clear_states $transitions $loads $derate \
            $vdd [dict get $context cleared]]
    }

    # constraints and pulse widths, searched at the least load
    set search_load [lindex $loads 0]
    set groups [groups $roles]
    set grids {}
    set longest 0.0
    foreach group $groups {
        set grid [kit_index $context $group]
        lappend grids $grid
        foreach value [concat {*}$grid] {
            set longest [expr {max($longest, $value)}]
        }
    }
    set delay 0.0
    foreach kind {cell_rise cell_fall} {
        foreach row [dict get $clocked $kind] {
            set delay [expr {max($delay, [lindex $row 0])}]
        }
    }
    set bracket [expr {2.0 * $longest + $delay}]
    set constraint_floor [expr {0.8 * 2e-12}]
    # the kit's grid seeds each group; the table then takes spread points an axis,
    # spaced evenly in the square root of the transition, each guessed from the seed
    set points {}
    set seen {}
    set open {}
    set known $grids
    set grids {}
    for {set index 0} {$index < [llength $groups]} {incr index} {
        lassign [lindex $known $index] related constrained
        lappend points {*}[group_points $context $roles [lindex $groups $index] $related \
            $constrained $search_load $bracket $have seen {}]
        lappend grids [list [Spread $related] [Spread $constrained]]
        lappend open $index
    }
    set have [dict merge $have [Run $context $points $run "constraint seeds" origins]]
    for {set round 0} {[llength $open]} {incr round} {
        # the grid, each point guessed from the grid of the round before, then the
        # middles of its cells: searches for a pulse width, middle tests against the
        # grid for a two-dimensional group
        set points {}
        set seen {}
        foreach index $open {
            lassign [lindex $grids $index] related constrained
            lappend points {*}[group_points $context $roles [lindex $groups $index] $related \
                $constrained $search_load $bracket $have seen [lindex $known $index]]
        }
        set have [dict merge $have [Run $context $points $run "constraints [expr {$round + 1}]" origins]]
        set points {}
        foreach index $open {
            lassign [lindex $grids $index] related constrained
            set group [lindex $groups $index]
            if {![dict get $group two]} {
                lappend points {*}[group_points $context $roles $group \
                    [::etchar::reduce::midpoints $related] {} $search_load $bracket $have seen \
                    [lindex $grids $index]]
                continue
            }
            lappend points {*}[middle_points $context $roles $group $related $constrained \
                [Bent $context $group $related $constrained $have $constraint_floor] \
                $search_load $bracket $have seen $constraint_floor]
        }
        set have [dict merge $have [Run $context $points $run "constraint middles [expr {$round + 1}]" origins]]
        set still {}
        foreach index $open {
            lassign [lindex $grids $index] related constrained
            set group [lindex $groups $index]
            if {[catch {group_misses $context $group $related $constrained $have $constraint_floor} found]} {
                error [::etchar::stage::Traced $found $origins]
            }
            lassign $found more_related more_constrained worst
            if {![llength $more_related] && ![llength $more_constrained]} {
                continue
            }
            set related [lsort -real -unique [concat $related $more_related]]
            set constrained [lsort -real -unique [concat $constrained $more_constrained]]
            if {$round == $constraint_rounds || [llength $related] > $largest_constraint
                    || [llength $constrained] > $largest_constraint} {
                error "the constraint table misses the flop between grid points after\
                    $round refinement round(s): $worst"
            }
            lset known $index [lindex $grids $index]
            lset grids $index [list $related $constrained]
            lappend still $index
        }
        set open $still
    }
    ::etchar::pool::finish [list $name]

    cell $context $roles $have $states $clocked $cleared_tables $clear_states $groups $grids \
        $search_load $bracket
}

# Runs one round of points on the flop's circuit and returns its results.
proc ::etchar::sequential::Run {context points run round origins_name} {
    upvar 1 $origins_name origins
    set name [::etchar::stage::circuit_name $context]
    set outcome [::etchar::stage::RunPoints [list [::etchar::stage::circuit $context $points]] $run $round]
    if {![dict exists $outcome $name]} {
        return {}
    }
    lassign [dict get $outcome $name] status results origin
    set origins [dict merge $origins $origin]
    if {$status ne "ok"} {
        error $results
    }
    return $results
}

# Refinement of the clock and clear arcs on the shared grid.
proc ::etchar::sequential::DelayMisses {context roles clear_states results} {
    variable ::etchar::stage::share
    variable ::etchar::stage::floor
    set derate [dict get $context facts slew_derate_from_library]
    set vdd [dict get $context corner vdd]
    set transitions [::etchar::stage::seconds $context]
    set loads [::etchar::stage::farads $context]
    set middle_transitions [::etchar::reduce::midpoints $transitions]
    set middle_loads [::etchar::reduce::midpoints $loads]
    set clock [dict get $roles clock]
    set clear [dict get $roles clear]
    set grid [::etchar::reduce::state_tables $results $clock {{sense positive_unate}} \
        $transitions $loads $derate $vdd]
    set middle [::etchar::reduce::state_tables $results $clock {{sense positive_unate}} \
        $middle_transitions $middle_loads $derate $vdd]
    set misses [lmap miss [::etchar::reduce::interpolation_misses $grid $middle $share $floor] {
        lset miss 4 "$clock to [dict get $roles output] [lindex $miss 4]"
    }]
    if {$clear ne ""} {
        set cleared [dict get $context cleared]
        set grid [clear_tables $results $clear $clear_states $transitions $loads $derate $vdd $cleared]
        set middle [clear_tables $results $clear $clear_states $middle_transitions $middle_loads \
            $derate $vdd $cleared]
        set labels [lmap side $clear_states {string cat "clear " [::etchar::function::when $side]}]
        lappend grid [largest $grid]
        lappend middle [largest $middle]
        lappend labels "clear, slowest"
        lappend misses {*}[::etchar::reduce::interpolation_misses $grid $middle $share $floor $labels]
    }
    set rows [lsort -unique -integer [lmap miss $misses {lindex $miss 0}]]
    set columns [lsort -unique -integer [lmap miss $misses {lindex $miss 1}]]
    list $rows $columns [lindex $misses 0 4]
}

# LIBERTY CELL

proc ::etchar::sequential::cell {context roles results states clocked cleared_tables clear_states groups grids search_load bracket} {
    set facts [dict get $context facts]
    set time [dict get $facts time_scale]
    set farad [dict get $facts capacitance_scale]
    set watt [dict get $facts power_scale]
    set vdd [dict get $context corner vdd]
    set clock [dict get $roles clock]
    set clear [dict get $roles clear]
    set output [dict get $roles output]
    set transitions [dict get $context transitions]
    set loads [dict get $context loads]

    # leakage of every stored state
    set leakage {}
    set index 0
    foreach state $states {
        set watts [lindex [::etchar::reduce::leakage $results [list h.$index]] 0]
        lappend leakage [list [::etchar::function::when $state] [expr {$watts / $watt}]]
        incr index
    }

    # constraint groups by pin
    set timing {}
    foreach group $groups grid $grids {
        lassign $grid related constrained
        set tables [group_tables $context $group $related $constrained $results]
        set scaled {}
        dict for {kind rows} $tables {
            if {[dict get $group two]} {
                dict set scaled $kind [::etchar::stage::Scale $rows $time]
            } else {
                dict set scaled $kind [lmap row $rows {expr {[lindex $row 0] / $time}}]
            }
        }
        set entry [dict create related_pin [dict get $group related] \
            timing_type [dict get $group type] comment [Comment $group] \
            index_1 [lmap value $related {expr {$value / $time}}] tables $scaled]
        if {[dict get $group two]} {
            dict set entry index_2 [lmap value $constrained {expr {$value / $time}}]
        } else {
            dict set entry related_output_pin $output
        }
        dict lappend timing [dict get $group pin] $entry
    }

    # input pins
    set pins {}
    set inputs [dict get $context inputs]
    foreach pin $inputs {
        set count [expr {1 << ([llength $inputs] - 1)}]
        set ids {}
        for {set index 0} {$index < $count} {incr index} {
            lappend ids c.$pin.$index
        }
        set capacitance [::etchar::reduce::capacitance $results $ids $vdd]
        set rise [expr {[dict get $capacitance rise] / $farad}]
        set fall [expr {[dict get $capacitance fall] / $farad}]
        set entry [dict create name $pin direction input \
            capacitance [expr {($rise + $fall) / 2.0}] rise_capacitance $rise fall_capacitance $fall \
            max_transition [lindex $transitions end]]
        if {$pin eq $clock} {
            dict set entry clock 1
        }
        if {[dict exists $timing $pin]} {
            dict set entry timing [dict get $timing $pin]
        }
        lappend pins $entry
    }

    # output pin: the clock arc, and the clear arc with one group a clock level
    set arcs {}
    set scaled {}
    foreach kind {cell_rise rise_transition cell_fall fall_transition} {
        dict set scaled $kind [::etchar::stage::Scale [dict get $clocked $kind] $time]
    }
    lappend arcs [dict create related_pin $clock sense non_unate when "" sdf_cond "" \
        timing_type rising_edge index_1 $transitions index_2 $loads tables $scaled \
        comment "clock to output, the data loaded at the rising edge"]
    if {$clear ne ""} {
        set slowest [largest $cleared_tables]
        set comment "clear to output, the slowest of [llength $clear_states] clock and data states,\
            with their largest transition"
        lappend arcs [ClearArc $clear $slowest "" $transitions $loads $time $comment]
        foreach level {0 1} {
            set chosen {}
            foreach side $clear_states tables $cleared_tables {
                if {[dict get $side $clock] == $level} {
                    lappend chosen $tables
                }
            }
            set side [dict create $clock $level]
            lappend arcs [ClearArc $clear [largest $chosen] $side $transitions $loads $time \
                "clear to output with the clock [expr {$level ? "high" : "low"}], the slowest data state"]
        }
    }
    lappend pins [dict create name $output direction output \
        function [lindex [dict get $roles names] [dict get $context cleared]] \
        max_capacitance [lindex $loads end] timing $arcs]

    set netlist [dict get $context netlist]
    set comment "[dict get $context cell]: etchar, [dict get $context variant], from\
        [::etchar::kit::portable [dict get $netlist source]] line [dict get $netlist line];\
        constraints and pulse widths searched at [format %.6g [expr {$search_load / $farad}]]\
        on the output, within [format %.4g [expr {$bracket * 1e9}]] ns of the clock edge"
    set ff [dict create names [dict get $roles names] clocked_on $clock next_state [dict get $roles data]]
    if {[dict get $roles clear_function] ne ""} {
        dict set ff clear [dict get $roles clear_function]
    }
    dict create name [dict get $context cell] area [dict get $context area] \
        comment $comment leakage $leakage ff $ff pins $pins
}

proc ::etchar::sequential::ClearArc {clear tables side transitions loads time comment} {
    set scaled {}
    dict for {kind rows} $tables {
        dict set scaled $kind [::etchar::stage::Scale $rows $time]
    }
    dict create related_pin $clear sense positive_unate \
        when [::etchar::function::when $side] sdf_cond [::etchar::function::sdf_cond $side] \
        timing_type clear index_1 $transitions index_2 $loads tables $scaled comment $comment
}

proc ::etchar::sequential::Comment {group} {
    switch -- [dict get $group type] {
        setup_rising {
            return "setup: the latest data edge before the clock edge at which the flop\
                loads it with a clock to output delay at most 10% above that with the data\
                far from the edge"
        }
        hold_rising {
            return "hold: the earliest data edge after the clock edge at which the flop\
                keeps the data it had, with a clock to output delay at most 10% above that\
                with the data far from the edge"
        }
        recovery_rising {
            return "recovery: the latest release of the clear before the clock edge at\
                which the flop loads the data with a clock to output delay at most 10%\
                above that with the release far from the edge"
        }
        removal_rising {
            return "removal: the earliest release of the clear after the clock edge at which\
                the output stays within 10% of the supply of its cleared level"
        }
        min_pulse_width {
            return "pulse width: the shortest pulse after which the flop loads or clears\
                correctly, with a clock to output delay at most 10% above that of a long\
                pulse; where the shortest full-swing pulse works, its width"
        }
    }
}
