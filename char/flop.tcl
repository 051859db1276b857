#!/usr/bin/env tclsh
# One table of a reduced-swing flop at one corner:
#   tclsh char/flop.tcl CELL CORNER TABLE OUTDIR
# TABLE is Q, Q_N, pins, setup, hold or width. The result is a dict in
# OUTDIR/TABLE.dict, which char/char.tcl merges for the Liberty writer.

set here [file dirname [file normalize [info script]]]
source [file join $here corners.tcl]
source [file join $here spice.tcl]

namespace eval flop {
    variable root [file dirname $here]
    variable slews {0.01 0.035 0.12 0.43 1.5}
    variable loads {0.0005 0.0021 0.0089 0.038 0.16}
    variable constraint_slews {0.01 0.5 1.5}
    # Q and Q_N are timed one at a time; the other output carries the
    # smallest load of the index.
    variable other_load 0.0005
    # Each CLK phase lasts this long, edges included, so that Q settles at
    # the slowest corner into the largest load before the next edge.
    variable phase 10.0
    # Constraint and pulse-width runs load Q lightly, so shorter phases do,
    # and output tables need longer ones above 50 fF for the cold corner.
    variable short_phase 7.0
    variable long_phase 15.0
    variable short_output_phase 10.0
    variable max_step 0.02
    variable push_out 0.10
}

proc flop::fail {message} {
    puts stderr "flop: $message"
    exit 1
}

# Full-range ramp time of an edge whose 20-80 % slew is given
proc flop::ramp {slew} {
    return [expr {$slew / 0.6}]
}

proc flop::deck {cell setup} {
    variable root
    set netlist [file join $root build extracted $cell.spice]
    if {![file readable $netlist]} {
        error "no extracted netlist $netlist (run make extract)"
    }
    set vdd [dict get $setup vdd]
    return [join [list \
        "* $cell characterisation at [dict get $setup name]" \
        ".lib [corners::model_lib] [dict get $setup process]" \
        ".include $netlist" \
        ".temp [dict get $setup temp]" \
        ".option klu" \
        "VPWR vpwr 0 $vdd" \
        "VPB vpb 0 $vdd" \
        "VCLK clk 0 pwl(0 0 1 0)" \
        "VD d 0 pwl(0 0 1 0)" \
        "X1 clk d 0 0 vpb vpwr q qn $cell" \
        "CQ q 0 1f" \
        "CQN qn 0 1f" \
        ".save v(clk) v(d) v(q) v(qn) i(vpwr) i(vpb) i(vclk) i(vd)" \
        ".end"] \n]
}

# Clock and data for a run of edges. Each edge is a dict: clk (its level),
# d (the value it should take), and optionally at (D's 50 % point before
# the CLK 50 % point, default half the low phase), then (D flips again this
# long after the edge), high and low (the phase lengths after and before
# it, 50 % to 50 %). Returns both pwl lists, the CLK 50 % times and the stop.
proc flop::stimulus {edges clock_slew data_slew vdd} {
    variable phase
    set clock_ramp [ramp $clock_slew]
    set data_ramp [ramp $data_slew]
    set level_of [list 0 $vdd]
    set previous [dict get [lindex $edges 0] d]
    set clock [list 0 0]
    set data [list 0 [lindex $level_of $previous]]
    set middles {}
    set time 0.0
    foreach edge $edges {
        set low [expr {[dict exists $edge low] ? [dict get $edge low] : $phase}]
        set high [expr {[dict exists $edge high] ? [dict get $edge high] : $phase}]
        set middle [expr {$time + $low}]
        lappend middles $middle
        set changes {}
        set value [dict get $edge d]
        if {$value != $previous} {
            set before [expr {[dict exists $edge at] ? [dict get $edge at] : $low / 2.0}]
            lappend changes [expr {$middle - $before}] $value
        }
        if {[dict exists $edge then]} {
            lappend changes [expr {$middle + [dict get $edge then]}] [expr {!$value}]
        }
        foreach {change next} $changes {
            set first [expr {$change - $data_ramp / 2.0}]
            if {$first <= [lindex $data end-1]} {
                error "D changes out of order at $change ns"
            }
            lappend data $first [lindex $level_of $previous] [expr {$first + $data_ramp}] [lindex $level_of $next]
            set previous $next
        }
        set level [dict get $edge clk]
        set rise [expr {$middle - $clock_ramp / 2.0}]
        set fall [expr {$middle + $high - $clock_ramp / 2.0}]
        if {$rise <= [lindex $clock end-1] || $fall < $rise + $clock_ramp} {
            error "CLK phases shorter than its ramp at $middle ns"
        }
        lappend clock $rise 0 [expr {$rise + $clock_ramp}] $level $fall $level [expr {$fall + $clock_ramp}] 0
        set time [expr {$middle + $high}]
    }
    set stop [expr {$time + $phase}]
    lappend data [expr {2.0 * $stop + 10.0}] [lindex $data end]
    return [list [ns $clock] [ns $data] $middles $stop]
}

proc flop::ns {points} {
    set result {}
    foreach {time value} $points {
        lappend result [format %.6gn $time] [format %.6g $value]
    }
    return $result
}

proc flop::supply_current {wave} {
    return [lmap a [dict get $wave i(vpwr)] b [dict get $wave i(vpb)] {expr {-($a + $b)}}]
}

# Supply energy in pJ over a window
proc flop::cycle_energy {wave vdd start end} {
    return [expr {$vdd * [measure::integral $wave supply $start $end] * 1e3}]
}

# Supply energy in pJ over a window, less the quiescent current at its end
proc flop::energy {wave vdd start end} {
    set quiet [expr {[measure::integral $wave supply [expr {$end - 0.5}] $end] / 0.5}]
    set charge [measure::integral $wave supply $start $end]
    return [expr {$vdd * ($charge - $quiet * ($end - $start)) * 1e3}]
}

proc flop::run_edges {session edges clock_slew data_slew setup} {
    variable max_step
    set vdd [dict get $setup vdd]
    lassign [stimulus $edges $clock_slew $data_slew $vdd] clock data middles stop
    spice::pwl $session vclk $clock
    spice::pwl $session vd $data
    set wave [spice::transient $session [expr {$stop * 1e-9}] [expr {$max_step * 1e-9}] {v(clk) v(d) v(q) v(qn) i(vpwr) i(vpb) i(vclk) i(vd)}]
    # times in ns from here on
    dict set wave time [lmap t [dict get $wave time] {expr {$t * 1e9}}]
    dict set wave supply [supply_current $wave]
    return [list $wave $middles]
}

# Delay, slew and energy of one output over slew and load. Edges: set Q
# to 0, capture 1, capture 0, then capture 0 again, which gives the CLK
# energy with no output change.
proc flop::output_table {session setup output} {
    variable slews
    variable loads
    variable other_load
    variable phase
    variable long_phase
    variable short_output_phase
    set vdd [dict get $setup vdd]
    set vchar [dict get $setup vchar]
    set edges [list {clk vchar d 0} {clk vchar d 1} {clk vchar d 0} {clk vchar d 0}]
    set edges [lmap edge $edges {dict replace $edge clk $vchar}]
    set mine [expr {$output eq "Q" ? "cq" : "cqn"}]
    set theirs [expr {$output eq "Q" ? "cqn" : "cq"}]
    set node [expr {$output eq "Q" ? "v(q)" : "v(qn)"}]
    spice::alter $session $theirs ${other_load}p
    foreach key {cell_rise cell_fall rise_transition fall_transition power_rise power_fall clock_rise clock_fall} {
        set table($key) {}
    }
    foreach slew $slews {
        foreach key {cell_rise cell_fall rise_transition fall_transition power_rise power_fall} {
            set row($key) {}
        }
        foreach load $loads {
            spice::alter $session $mine ${load}p
            set phase [expr {$load > 0.05 ? $long_phase : $short_output_phase}]
            lassign [run_edges $session $edges $slew 0.01 $setup] wave middles
            set ramp [ramp $slew]
            # Q rises on edge 1 and falls on edge 2; Q_N the other way
            foreach edge {1 2} {
                set middle [lindex $middles $edge]
                set clock_mid [measure::crossing $wave v(clk) [expr {$vchar / 2.0}] rise [expr {$middle - $ramp}]]
                set direction [expr {($edge == 1) == ($output eq "Q") ? "rise" : "fall"}]
                set out_mid [measure::crossing $wave $node [expr {$vdd / 2.0}] $direction $clock_mid]
                if {$out_mid > $middle + $phase} {
                    error "$output did not follow edge $edge within the high phase"
                }
                # the output must settle within the cycle that is charged to it
                set settled [measure::value_at $wave $node [expr {$middle + 2.0 * $phase - $ramp}]]
                if {abs($settled - ($direction eq "rise" ? $vdd : 0.0)) > 0.02 * $vdd} {
                    error "$output at [format %.3f $settled] V is not settled before the edge after edge $edge"
                }
                lappend row(cell_$direction) [expr {$out_mid - $clock_mid}]
                lappend row(${direction}_transition) [measure::slew $wave $node 0 $vdd $direction $clock_mid]
                set start [expr {$middle - $ramp / 2.0}]
                set cycle($edge) [cycle_energy $wave $vdd $start [expr {$start + 2.0 * $phase}]]
                set rising_load($edge) [expr {$direction eq "rise" ? $load : $other_load}]
            }
            # edge 3 leaves Q alone: the CLK pin's own energy
            set middle [lindex $middles 3]
            set start [expr {$middle - $ramp / 2.0}]
            set clock_only_rise [energy $wave $vdd $start [expr {$start + $phase}]]
            set clock_only_cycle [cycle_energy $wave $vdd $start [expr {$start + 2.0 * $phase}]]
            set fall_start [expr {$start + $phase}]
            set clock_only_fall [energy $wave $vdd $fall_start [expr {$fall_start + $phase - 0.6}]]
            if {[measure::value_at $wave $node [expr {$middle + $phase}]] > 0.1 * $vdd == ($output eq "Q")} {
                error "$output moved on the edge that captures the value it holds"
            }
            # A whole cycle with the output moving, less one without, holds
            # the output's energy and the load's. The load that rises is
            # charged by the supply, which the output's own energy leaves out.
            foreach edge {1 2} {
                set direction [expr {($edge == 1) == ($output eq "Q") ? "rise" : "fall"}]
                set charged [expr {$direction eq "rise" ? $load : $other_load}]
                lappend row(power_$direction) [expr {$cycle($edge) - $clock_only_cycle - $charged * $vdd * $vdd}]
            }
            if {$load == [lindex $loads 0]} {
                lappend table(clock_rise) $clock_only_rise
                lappend table(clock_fall) $clock_only_fall
            }
        }
        foreach key {cell_rise cell_fall rise_transition fall_transition power_rise power_fall} {
            lappend table($key) $row($key)
        }
    }
    set result [dict create]
    foreach key {cell_rise cell_fall rise_transition fall_transition} {
        dict set result $key $table($key)
    }
    dict set result power [dict create rise $table(power_rise) fall $table(power_fall)]
    dict set result clock_power [dict create rise $table(clock_rise) fall $table(clock_fall)]
    return $result
}

# Pin capacitance by charge over swing and D's own energy. CLK and D move
# one at a time at the middle slew.
proc flop::pins_table {session setup} {
    variable slews
    variable phase
    set vdd [dict get $setup vdd]
    set vchar [dict get $setup vchar]
    set slew [lindex $slews 2]
    set ramp [ramp $slew]
    spice::alter $session cq 0.0005p
    spice::alter $session cqn 0.0005p

    # CLK: capture 0 twice, so the second edge moves nothing but CLK
    set edges [list [dict create clk $vchar d 0] [dict create clk $vchar d 0]]
    lassign [run_edges $session $edges $slew $slew $setup] wave middles
    set start [expr {[lindex $middles 1] - $ramp / 2.0}]
    set rise_charge [expr {-[measure::integral $wave i(vclk) $start [expr {$start + 2.0}]]}]
    set fall_start [expr {$start + $phase}]
    set fall_charge [measure::integral $wave i(vclk) $fall_start [expr {$fall_start + 2.0}]]
    set result [dict create]
    dict set result CLK rise_capacitance [expr {$rise_charge / $vchar * 1e3}]
    dict set result CLK fall_capacitance [expr {$fall_charge / $vchar * 1e3}]

    # D: rises and falls with CLK low, after a capture of 0
    set rise {}
    set fall {}
    foreach data_slew $slews {
        set data_ramp [ramp $data_slew]
        set edges [list [dict create clk $vchar d 0] [dict create clk $vchar d 1] [dict create clk $vchar d 0]]
        # the low phase before each edge holds the D change at its middle
        lassign [run_edges $session $edges $slew $data_slew $setup] wave middles
        foreach edge {1 2} name {rise fall} {
            set change [expr {[lindex $middles $edge] - $phase / 2.0 - $data_ramp / 2.0}]
            lappend $name [energy $wave $vdd $change [expr {$change + $phase / 2.0 - 1.0}]]
            if {$data_slew == $slew} {
                set charge [measure::integral $wave i(vd) $change [expr {$change + 2.0}]]
                set capacitance($name) [expr {abs($charge) / $vdd * 1e3}]
            }
        }
    }
    dict set result D rise_capacitance $capacitance(rise)
    dict set result D fall_capacitance $capacitance(fall)
    dict set result D power [dict create rise $rise fall $fall]

    return $result
}

# Leakage in every state from one operating point of eight copies, each
# held in its state by nodesets. A transient would not do: with CLK low,
# X, Y and S charge through off devices for tens of ns, which reads as
# nA of leakage.
proc flop::leakage_states {} {
    set states {}
    foreach clock {0 1} {
        foreach data {0 1} {
            foreach stored {0 1} {
                lappend states [list $clock $data $stored]
            }
        }
    }
    return $states
}

proc flop::leakage_deck {cell setup} {
    variable root
    set netlist [file join $root build extracted $cell.spice]
    if {![file readable $netlist]} {
        error "no extracted netlist $netlist (run make extract)"
    }
    set vdd [dict get $setup vdd]
    set vchar [dict get $setup vchar]
    set lines [list \
        "* $cell leakage at [dict get $setup name]" \
        ".lib [corners::model_lib] [dict get $setup process]" \
        ".include $netlist" \
        ".temp [dict get $setup temp]" \
        ".option klu"]
    set index 0
    foreach state [leakage_states] {
        lassign $state clock data stored
        set q [expr {$stored ? $vdd : 0}]
        set qn [expr {$stored ? 0 : $vdd}]
        # with CLK high the side that took the stored value is low
        set p [expr {$clock && $stored ? 0 : $vdd}]
        set pb [expr {$clock && !$stored ? 0 : $vdd}]
        # Without hints on DB and the sense nodes the solver can fall back
        # to gmin stepping, which drops the nodesets and may settle on the
        # slave's metastable point.
        set db [expr {$data ? 0 : $vdd}]
        set sense [expr {$clock ? 0 : 0.8 * $vdd}]
        lappend lines \
            "VPWR$index vpwr$index 0 $vdd" \
            "VPB$index vpb$index 0 $vdd" \
            "VCLK$index clk$index 0 [expr {$clock ? $vchar : 0}]" \
            "VD$index d$index 0 [expr {$data ? $vdd : 0}]" \
            "X$index clk$index d$index 0 0 vpb$index vpwr$index q$index qn$index $cell" \
            ".nodeset v(q$index)=$q v(qn$index)=$qn v(x$index.p)=$p v(x$index.pb)=$pb v(x$index.db)=$db" \
            ".nodeset v(x$index.x)=$sense v(x$index.y)=$sense v(x$index.s)=$sense"
        incr index
    }
    lappend lines ".end"
    return [join $lines \n]
}

# Power from every source of each copy, in nW
proc flop::leakage_table {session setup} {
    set vdd [dict get $setup vdd]
    set vchar [dict get $setup vchar]
    operating_point $session
    set result {}
    set index 0
    foreach state [leakage_states] {
        lassign $state clock data stored
        set clock_level [expr {$clock ? $vchar : 0}]
        set data_level [expr {$data ? $vdd : 0}]
        set expression "-($vdd * i(vpwr$index) + $vdd * i(vpb$index) + $clock_level * i(vclk$index) + $data_level * i(vd$index))"
        set power [held_power $session $index $expression $vdd $stored $state]
        set when [join [list [expr {$clock ? "CLK" : "!CLK"}] [expr {$data ? "D" : "!D"}] [expr {$stored ? "Q" : "!Q"}]] &]
        lappend result $when [expr {$power * 1e9}]
        incr index
    }
    return [dict create leakage $result]
}

proc flop::operating_point {session} {
    set answer [spice::ask $session op]
    set fault [spice::fault_in $answer]
    if {$fault ne ""} {
        error "operating point failed: $fault"
    }
}

# The power that expression gives for copy index of a leakage deck, once its
# Q and Q_N are seen to hold the stored value
proc flop::held_power {session index expression vdd stored state} {
    set answer [spice::ask $session "print $expression v(q$index) v(qn$index)"]
    set fault [spice::fault_in $answer]
    set figures [lmap {whole value} [regexp -all -inline -line {^\S.*\s=\s+([-+0-9.eE]+)$} $answer] {set value}]
    set numbers [lmap figure $figures {string is double -strict $figure}]
    if {$fault ne "" || [llength $figures] != 3 || 0 in $numbers} {
        error "no leakage figure for state $state: [string trim $answer]"
    }
    lassign $figures power q qn
    if {($q > 0.5 * $vdd) != $stored || ($qn > 0.5 * $vdd) == $stored} {
        error "state $state did not hold at the operating point (Q $q, Q_N $qn)"
    }
    return $power
}

# CLK to Q of a capture whose D change is placed by the edge dicts, less
# the push-out limit over the reference delay; "fail" when Q did not take
# the value by the end of the high phase.
proc flop::push_out {session setup edges clock_slew data_slew reference} {
    variable push_out
    variable phase
    set vdd [dict get $setup vdd]
    set vchar [dict get $setup vchar]
    lassign [run_edges $session $edges $clock_slew $data_slew $setup] wave middles
    set middle [lindex $middles end]
    set value [dict get [lindex $edges end] d]
    set direction [expr {$value ? "rise" : "fall"}]
    set end [expr {$middle + $phase - [ramp $clock_slew] / 2.0 - 0.1}]
    set q_end [measure::value_at $wave v(q) $end]
    if {($q_end > 0.9 * $vdd) != $value || ($q_end < 0.1 * $vdd) == $value} {
        return fail
    }
    set clock_mid [measure::crossing $wave v(clk) [expr {$vchar / 2.0}] rise [expr {$middle - [ramp $clock_slew]}]]
    if {[catch {measure::crossing $wave v(q) [expr {$vdd / 2.0}] $direction $clock_mid} q_mid]} {
        return fail
    }
    set delay [expr {$q_mid - $clock_mid}]
    if {$reference eq ""} {
        return $delay
    }
    return [expr {$delay - (1.0 + $push_out) * $reference}]
}

# Setup or hold of D for one edge of D, at one CLK and one D slew. x is
# the time by which D leads the CLK 50 % point (setup) or trails it (hold).
proc flop::constraint_edges {kind sense x} {
    set value [expr {$sense eq "rise"}]
    if {$kind eq "setup"} {
        return [list [dict create clk vchar d [expr {!$value}]] [dict create clk vchar d $value at $x]]
    }
    # hold: capture the old value, then D takes the new one x after the edge
    return [list [dict create clk vchar d $value] [dict create clk vchar d [expr {!$value}] then $x]]
}

proc flop::constraint_point {session setup kind sense clock_slew data_slew x {reference ""}} {
    set edges [lmap edge [constraint_edges $kind $sense $x] {dict replace $edge clk [dict get $setup vchar]}]
    return [push_out $session $setup $edges $clock_slew $data_slew $reference]
}

proc flop::constraint_table {session setup kind} {
    variable constraint_slews
    spice::alter $session cq 0.0005p
    spice::alter $session cqn 0.0005p
    set result [dict create]
    foreach sense {rise fall} {
        set rows {}
        set previous ""
        foreach clock_slew $constraint_slews {
            set row {}
            foreach data_slew $constraint_slews {
                set ramps [expr {([ramp $clock_slew] + [ramp $data_slew]) / 2.0}]
                set reference [constraint_point $session $setup $kind $sense $clock_slew $data_slew [expr {4.0 + $ramps}]]
                if {$reference eq "fail"} {
                    error "$kind $sense: no capture with D settled [expr {4.0 + $ramps}] ns from the edge"
                }
                set evaluate [list apply {{evaluate reference x} {{*}$evaluate $x $reference}} \
                    [list flop::constraint_point $session $setup $kind $sense $clock_slew $data_slew] $reference]
                # start about the neighbouring point's result, or from D
                # well clear of the edge against D just after it
                if {$previous eq ""} {
                    set guess [list [expr {1.0 + $ramps}] -0.5]
                } else {
                    set guess [list [expr {$previous + 0.1 + $ramps / 4.0}] [expr {$previous - 0.1 - $ramps / 4.0}]]
                }
                if {[catch {measure::bracket $evaluate {*}$guess 8} found]} {
                    error "$kind $sense at CLK slew $clock_slew, D slew $data_slew: $found"
                }
                lassign $found good f_good bad f_bad
                set found [measure::search $evaluate $good $bad 0.001 30 [expr {0.01 * $reference}] $f_good $f_bad]
                lappend row $found
                set previous $found
            }
            lappend rows $row
        }
        dict set result $sense $rows
    }
    return $result
}


# Shortest CLK high and low pulses, 50 % to 50 %, after which Q has taken
# D, the larger of the two values
proc flop::width_point {session setup level value x} {
    set vchar [dict get $setup vchar]
    if {$level eq "high"} {
        set edges [list [dict create clk $vchar d [expr {!$value}]] [dict create clk $vchar d $value high $x]]
    } else {
        # D takes the new value in the high phase before the short low one
        set edges [list [dict create clk $vchar d [expr {!$value}] then 3.0] [dict create clk $vchar d $value low $x]]
    }
    return [push_out $session $setup $edges $::flop::width_slew 0.01 ""]
}

proc flop::width_table {session setup} {
    variable constraint_slews
    variable phase
    spice::alter $session cq 0.0005p
    spice::alter $session cqn 0.0005p
    set result [dict create]
    foreach level {high low} {
        set values {}
        foreach clock_slew $constraint_slews {
            set ::flop::width_slew $clock_slew
            set shortest [expr {1.001 * [ramp $clock_slew]}]
            set widest $shortest
            set guess 2.0
            foreach value {0 1} {
                set evaluate [list apply {{session setup level value x} {
                    set delay [flop::width_point $session $setup $level $value $x]
                    expr {$delay eq "fail" ? "fail" : -1}
                }} $session $setup $level $value]
                if {[{*}$evaluate $shortest] ne "fail"} {
                    continue
                }
                # the other value's width, a little wider, is a close start
                lassign [measure::bracket $evaluate [expr {max($guess, $shortest + 0.01)}] $shortest 8] good f_good
                set width [measure::search $evaluate $good $shortest 0.002 30 0.0 $f_good fail]
                set widest [expr {max($widest, $width)}]
                set guess [expr {$width + 0.05}]
            }
            lappend values $widest
        }
        dict set result $level $values
    }
    return $result
}

# Main
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        flop::fail "usage: tclsh char/flop.tcl CELL CORNER TABLE OUTDIR"
    }
    lassign $argv cell corner table outdir
    if {$table ni {Q Q_N pins setup hold width leakage}} {
        flop::fail "unknown table '$table' (Q, Q_N, pins, setup, hold, width, leakage)"
    }
    if {[catch {
        set setup [dict merge [dict create name $corner] [corners::get $corner] [corners::params $corner]]
    } message]} {
        flop::fail $message
    }
    if {[catch {expr {$table eq "leakage" ? [flop::leakage_deck $cell $setup] : [flop::deck $cell $setup]}} deck]} {
        flop::fail $deck
    }
    if {$table in {setup hold width}} {
        set flop::phase $flop::short_phase
    }
    set command [list apply {{table setup session} {
        switch -- $table {
            Q - Q_N { flop::output_table $session $setup $table }
            pins { flop::pins_table $session $setup }
            setup - hold { flop::constraint_table $session $setup $table }
            width { flop::width_table $session $setup }
            leakage { flop::leakage_table $session $setup }
        }
    }} $table $setup]
    if {[catch {spice::run_table $outdir flop.sp $deck $table $command} seconds]} {
        flop::fail "$cell $corner $table: $seconds"
    }
    puts "flop: $cell $corner $table in $seconds s"
}
