#!/usr/bin/env tclsh
# One table of a reduced-swing flop at one corner:
#   tclsh char/flop.tcl CELL CORNER TABLE OUTDIR
# TABLE is edge, Q, Q_N, pins, setup, hold, width, leakage or row. The result is
# a dict in OUTDIR/TABLE.dict, which char/char.tcl merges for the Liberty
# writer. Every table but edge takes CLK's rising edge from the edge table
# of the same cell and corner, which must be there.

set here [file dirname [file normalize [info script]]]
source [file join $here corners.tcl]
source [file join $here spice.tcl]
source [file join $here buffer.tcl]

namespace eval flop {
    variable root [file dirname $here]
    variable slews {0.01 0.035 0.12 0.43 1.5}
    variable loads {0.0005 0.0021 0.0089 0.038 0.16}
    # Setup, hold and pulse width by CLK slew, and setup and hold by D slew.
    # Each corner adds the slew at which OpenSTA reads the tables in the
    # readout block, rcdrv_a1_4's X transition into its row, to the CLK
    # slews, and D's 0.04 and 0.08 ns bound the block's mux2_1 outputs. A
    # falling D's hold can jump by half a nanosecond between two slews at
    # ss_n40C_1v60 (see constraint_table), where interpolation reads short.
    variable constraint_slews {0.01 0.3 1.5}
    variable constraint_data_slews {0.01 0.04 0.08 1.5}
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
    # a setup or hold is checked these far after the limit found, and moved
    # on in steps of last_step, at most last_steps
    variable last_checks {setup {0.05} hold {0.05 0.15}}
    variable last_step 0.05
    variable last_steps 40
    # The rising CLK edge: "" for a straight ramp, or the shape that the
    # edge table measured (a dict of slew, shares and times)
    variable clock_edge ""
    # The edge table: rcdrv_a1_4 on 16 of the cell over the row clock net,
    # at 100 MHz with D alternating, read at the far flop on the third
    # rising edge, from A's 50 % point until A falls
    variable edge_driver rcdrv_a1_4
    variable edge_flops 16
    variable edge_step 0.005
    variable edge_shares {0.02 0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.85 0.9}
    variable edge_creep 0.005
    # The row table: every flop's D an ideal ramp of this slew, moving at
    # once, and rising and falling 4 ns before the arrival for the reference
    variable row_data_slew 0.06
    variable row_settled 4.0
    # the driver's X table of the corner, for the setup and hold tables'
    # stretch and shift and the row table's arrival
    variable driver_table ""
    # The corner's vedge, the top of the edge, must be this close to the
    # level measured here
    variable edge_level_tolerance 0.001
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
    variable clock_edge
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
        if {$fall < $rise + $clock_ramp} {
            error "CLK phases shorter than its ramp at $middle ns"
        }
        set pulse [pulse $middle $high $clock_slew $level]
        if {[lindex $pulse 0] > [lindex $clock end-1]} {
            lappend clock {*}$pulse
        } elseif {$clock_edge ne "" && $rise > [lindex $clock end-1]} {
            # only the measured edge's slow start reaches back into the fall
            set clock [overlap $clock $pulse $level]
        } else {
            error "CLK phases shorter than its ramp at $middle ns"
        }
        set time [expr {$middle + $high}]
    }
    set stop [expr {$time + $phase}]
    lappend data [expr {2.0 * $stop + 10.0}] [lindex $data end]
    # a measured edge has points closer than a picosecond
    if {$clock_edge ne ""} {
        set clock [distinct $clock]
    }
    return [list [ns $clock [expr {$clock_edge eq "" ? 6 : 10}]] [ns $data] $middles $stop]
}

# pwl points without any that lie within a femtosecond of the one before,
# which ngspice would step between and write as one time
proc flop::distinct {points} {
    set result [lrange $points 0 1]
    foreach {t v} [lrange $points 2 end] {
        if {$t - [lindex $result end-1] >= 1e-6} {
            lappend result $t $v
        }
    }
    return $result
}

# CLK points with a pulse that starts before the last one has ended (a
# short low phase at a long slew): the two add up, as signoff adds its
# edges, no higher than the level
proc flop::overlap {clock pulse level} {
    set start [lindex $pulse 0]
    set kept {}
    set last {}
    foreach {t v} $clock {
        if {$t < $start} {
            lappend kept $t $v
        } else {
            lappend last $t $v
        }
    }
    # the last point before the pulse carries the earlier pulse into it
    set earlier [concat [lrange $kept end-1 end] $last]
    set times [lsort -real -unique [concat [dict keys $last] [lmap {t v} $pulse {set t}]]]
    foreach t $times {
        set sum [expr {[interpolate_points $earlier $t] + [interpolate_points $pulse $t]}]
        lappend kept $t [expr {min($sum, $level)}]
    }
    return $kept
}

# A pwl list's value at t, zero outside it
proc flop::interpolate_points {points t} {
    if {$t < [lindex $points 0] || $t > [lindex $points end-1]} {
        return 0.0
    }
    return [interpolate [lmap {x y} $points {set x}] [lmap {x y} $points {set y}] $t]
}

# The pwl points of one CLK pulse whose rising 50 % point is at middle and
# falling one high later. The fall is a straight ramp. The rise is one too,
# or the measured edge, stretched so that its 20 % to 80 % takes the slew
# and moved so that its 50 % point is at middle. Where the fall starts
# before that edge has reached the top, CLK is the rise less the fall, as
# signoff builds it from a Liberty driver waveform.
proc flop::pulse {middle high slew level} {
    variable clock_edge
    set ramp [ramp $slew]
    set fall [expr {$middle + $high - $ramp / 2.0}]
    if {$clock_edge eq ""} {
        set rise [expr {$middle - $ramp / 2.0}]
        return [list $rise 0 [expr {$rise + $ramp}] $level $fall $level [expr {$fall + $ramp}] 0]
    }
    set scale [expr {$slew / [dict get $clock_edge slew]}]
    set times [lmap t [dict get $clock_edge times] {expr {$middle + $t * $scale}}]
    set shares [dict get $clock_edge shares]
    set points {}
    foreach t [lsort -real -unique [concat $times [list $fall [expr {$fall + $ramp}]]]] {
        set up [interpolate $times $shares $t]
        set down [expr {$t <= $fall ? 0.0 : min(1.0, ($t - $fall) / $ramp)}]
        lappend points $t [expr {max(0.0, $up - $down) * $level}]
        if {$t >= $fall + $ramp} {
            break
        }
    }
    return $points
}

# Start and end of a rising CLK edge whose 50 % point is at middle
proc flop::rise_span {middle slew} {
    variable clock_edge
    if {$clock_edge eq ""} {
        set ramp [ramp $slew]
        return [list [expr {$middle - $ramp / 2.0}] [expr {$middle + $ramp / 2.0}]]
    }
    set scale [expr {$slew / [dict get $clock_edge slew]}]
    set times [dict get $clock_edge times]
    return [list [expr {$middle + [lindex $times 0] * $scale}] [expr {$middle + [lindex $times end] * $scale}]]
}

# Linear between points, held at the ends
interp alias {} flop::interpolate {} measure::interpolate

proc flop::ns {points {digits 6}} {
    set result {}
    foreach {time value} $points {
        lappend result [format %.${digits}gn $time] [format %.6g $value]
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
    # A stop that is no whole number of picoseconds has been seen to end
    # the record with its last time written twice.
    set stop [expr {ceil($stop * 1e3) * 1e-12}]
    set wave [spice::transient $session $stop [expr {$max_step * 1e-9}] {v(clk) v(d) v(q) v(qn) i(vpwr) i(vpb) i(vclk) i(vd)}]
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
    set level [dict get $setup clock]
    set edges [lmap value {0 1 0 0} {dict create clk $level d $value}]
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
                set clock_mid [measure::crossing $wave v(clk) [expr {$level / 2.0}] rise [expr {$middle - $ramp}]]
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
    set swing [dict get $setup clock]
    set slew [lindex $slews 2]
    set ramp [ramp $slew]
    spice::alter $session cq 0.0005p
    spice::alter $session cqn 0.0005p

    # CLK: capture 0 twice, so the second edge moves nothing but CLK
    set edges [list [dict create clk $swing d 0] [dict create clk $swing d 0]]
    lassign [run_edges $session $edges $slew $slew $setup] wave middles
    set middle [lindex $middles 1]
    lassign [rise_span $middle $slew] start end
    set fall_start [expr {$middle + $phase - $ramp / 2.0}]
    set end [expr {min(max($start + 2.0, $end), $fall_start)}]
    set rise_charge [expr {-[measure::integral $wave i(vclk) $start $end]}]
    set fall_charge [measure::integral $wave i(vclk) $fall_start [expr {$fall_start + 2.0}]]
    set result [dict create]
    dict set result CLK rise_capacitance [expr {$rise_charge / $swing * 1e3}]
    dict set result CLK fall_capacitance [expr {$fall_charge / $swing * 1e3}]

    # D: rises and falls with CLK low, after a capture of 0
    set rise {}
    set fall {}
    foreach data_slew $slews {
        set data_ramp [ramp $data_slew]
        set edges [list [dict create clk $swing d 0] [dict create clk $swing d 1] [dict create clk $swing d 0]]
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
    set swing [dict get $setup clock]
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
            "VCLK$index clk$index 0 [expr {$clock ? $swing : 0}]" \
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
    set swing [dict get $setup clock]
    operating_point $session
    set result {}
    set index 0
    foreach state [leakage_states] {
        lassign $state clock data stored
        set clock_level [expr {$clock ? $swing : 0}]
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
    set swing [dict get $setup clock]
    lassign [run_edges $session $edges $clock_slew $data_slew $setup] wave middles
    set middle [lindex $middles end]
    set value [dict get [lindex $edges end] d]
    set direction [expr {$value ? "rise" : "fall"}]
    set end [expr {$middle + $phase - [ramp $clock_slew] / 2.0 - 0.1}]
    set q_end [measure::value_at $wave v(q) $end]
    if {($q_end > 0.9 * $vdd) != $value || ($q_end < 0.1 * $vdd) == $value} {
        return fail
    }
    set clock_mid [measure::crossing $wave v(clk) [expr {$swing / 2.0}] rise [expr {$middle - [ramp $clock_slew]}]]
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
        return [list [dict create clk swing d [expr {!$value}]] [dict create clk swing d $value at $x]]
    }
    # hold: capture the old value, then D takes the new one x after the edge
    return [list [dict create clk swing d $value] [dict create clk swing d [expr {!$value}] then $x]]
}

proc flop::constraint_point {session setup kind sense clock_slew data_slew x {reference ""}} {
    set edges [lmap edge [constraint_edges $kind $sense $x] {dict replace $edge clk [dict get $setup clock]}]
    return [push_out $session $setup $edges $clock_slew $data_slew $reference]
}

# The CLK slew at which a setup or hold of the index's slew is simulated.
# OpenSTA reads rcdrv_a1_4's edge on the row at the slew of one capacitor,
# which can be faster or slower than the row's own. Each value is taken on
# the more demanding of the edge at the index's slew and the row's edge that
# OpenSTA gives that slew: hold on the slower edge, setup on the faster.
proc flop::constraint_slew {kind slew} {
    variable clock_edge
    if {$clock_edge eq ""} {
        return $slew
    }
    set stretch [dict get $clock_edge stretch $kind]
    set stretch [expr {$kind eq "hold" ? max($stretch, 1.0) : min($stretch, 1.0)}]
    return [expr {$slew * $stretch}]
}

# The CLK slews of the constraint and pulse-width tables at a corner: the
# fixed ones and the driver's Liberty X transition at the edge table's A
# slew and load, to 0.1 ps
proc flop::clock_index {edge table} {
    variable constraint_slews
    set row [expr {round(1e4 * [driver_x $edge $table rise_transition]) / 1e4}]
    return [lsort -real -unique [concat $constraint_slews $row]]
}

# What a setup or hold adds for where the row's edge arrives (arrival_shift)
proc flop::arrival {kind} {
    variable clock_edge
    if {$clock_edge eq ""} {
        return 0.0
    }
    return [dict get $clock_edge shift $kind]
}

proc flop::constraint_table {session setup kind} {
    variable constraint_slews
    variable constraint_data_slews
    variable last_checks
    variable last_step
    variable last_steps
    spice::alter $session cq 0.0005p
    spice::alter $session cqn 0.0005p
    set result [dict create]
    foreach sense {rise fall} {
        set rows {}
        set previous ""
        foreach clock_slew $constraint_slews {
            set row {}
            foreach data_slew $constraint_data_slews {
                set ramps [expr {([ramp $clock_slew] + [ramp $data_slew]) / 2.0}]
                set simulated [constraint_slew $kind $clock_slew]
                set reference [constraint_point $session $setup $kind $sense $simulated $data_slew [expr {4.0 + $ramps}]]
                if {$reference eq "fail"} {
                    error "$kind $sense: no capture with D settled [expr {4.0 + $ramps}] ns from the edge"
                }
                set evaluate [list apply {{evaluate reference x} {{*}$evaluate $x $reference}} \
                    [list flop::constraint_point $session $setup $kind $sense $simulated $data_slew] $reference]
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
                set close [expr {0.01 * $reference}]
                set found [measure::search $evaluate $good $bad 0.001 30 $close $f_good $f_bad]
                # The push-out need not fall steadily as D moves away from the
                # edge: at ss_n40C_1v60 a falling D pushes Q out by 12 to 14 %
                # for several hundred ps, with short stretches under 10 %. Good
                # probes at each check after the limit found keep it; from a
                # bad one the search steps on to the last limit.
                foreach check [dict get $last_checks $kind] {
                    set below ""
                    set above [expr {$found + $check}]
                    for {set step 1} {1} {incr step} {
                        set f_above [{*}$evaluate $above]
                        if {$f_above ne "fail" && $f_above <= 0} {
                            break
                        }
                        if {$step >= $last_steps} {
                            error "$kind $sense at CLK slew $clock_slew, D slew $data_slew: pushed out $last_steps steps after $found ns"
                        }
                        set below $above
                        set f_below $f_above
                        set above [expr {$above + $last_step}]
                    }
                    if {$below ne ""} {
                        set found [measure::search $evaluate $above $below 0.001 30 $close $f_above $f_below]
                    }
                }
                lappend row [expr {$found + [arrival $kind]}]
                set previous $found
            }
            lappend rows $row
        }
        dict set result $sense $rows
    }
    dict set result clock_slews $constraint_slews
    return $result
}


# Shortest CLK high and low pulses, 50 % to 50 %, after which Q has taken
# D, the larger of the two values
proc flop::width_point {session setup level value x} {
    set swing [dict get $setup clock]
    if {$level eq "high"} {
        set edges [list [dict create clk $swing d [expr {!$value}]] [dict create clk $swing d $value high $x]]
    } else {
        # D takes the new value in the high phase before the short low one
        set edges [list [dict create clk $swing d [expr {!$value}] then 3.0] [dict create clk $swing d $value low $x]]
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
    dict set result clock_slews $constraint_slews
    return $result
}

# The CLK edge of the row

# rcdrv_a1_4 on 16 of the cell over the row clock net, as benches/clock.sp
# has them: A at 100 MHz with 100 ps ramps, D alternating 6 ns after each
# rising edge, 5 fF on every Q and Q_N. The row table moves D itself and
# reads every Q.
proc flop::edge_deck {cell setup {row 0}} {
    variable root
    variable edge_driver
    variable edge_flops
    set netlists {}
    foreach name [list $cell $edge_driver] {
        set netlist [file join $root build extracted $name.spice]
        if {![file readable $netlist]} {
            error "no extracted netlist $netlist (run make extract)"
        }
        lappend netlists $netlist
    }
    set vdd [dict get $setup vdd]
    set lines [list \
        "* CLK edge of $edge_driver on $edge_flops $cell at [dict get $setup name]" \
        ".lib [corners::model_lib] [dict get $setup process]" \
        ".include [lindex $netlists 0]" \
        ".include [lindex $netlists 1]" \
        ".include [file join $root benches row_net.sp]" \
        ".temp [dict get $setup temp]" \
        ".option klu" \
        "VDD vdd 0 $vdd" \
        "VA a 0 pulse(0 $vdd 2n 100p 100p 4.9n 10n)" \
        [expr {$row ? "VD d 0 pwl(0 0 1n 0)" : "VD d 0 pulse(0 $vdd 8n 100p 100p 9.9n 20n)"}] \
        "XDRV a 0 0 vdd vdd x $edge_driver" \
        "VROW x row 0" \
        "XNET row [join [lmap i [edge_range] {string cat ck $i}]] clock_net"]
    foreach i [edge_range] {
        lappend lines "XF$i ck$i d 0 0 vdd vdd q$i qn$i $cell" "CQ$i q$i 0 5f" "CQN$i qn$i 0 5f"
    }
    if {$row} {
        lappend lines ".save v(a) [join [lmap i [edge_range] {string cat v(q$i)}]]" .end
    } else {
        lappend lines ".save v(a) v(ck0) v(ck[expr {$edge_flops - 1}]) i(vrow)" .end
    }
    return [join $lines \n]
}

proc flop::edge_range {} {
    variable edge_flops
    set result {}
    for {set i 0} {$i < $edge_flops} {incr i} {
        lappend result $i
    }
    return $result
}

# The shape of the far flop's CLK on the third rising edge. Its top is the
# level that rcdrv_a1_4's Liberty times X against: the level CLK holds
# reach times its delay plus transition after A's 50 % point, found with
# the two as char/buffer.tcl does, so that the 50 % point and the slew of
# the shape are the ones OpenSTA carries from the driver. The shape is the
# first time CLK reaches each share of a fixed grid, then each creep step
# above 0.9, then the top; times are in ns from the 50 % point, and share 0
# lies before 0.02 on the line from 0.05.
proc flop::edge_shape {wave name vdd start} {
    variable edge_shares
    variable edge_creep
    set at [measure::crossing $wave v(a) [expr {$vdd / 2.0}] rise $start]
    lassign [buffer::rise_on_own_level $wave $at $name] delay transition level
    set shares $edge_shares
    for {set k 1} {0.9 + $k * $edge_creep < 1.0 - 1e-9} {incr k} {
        lappend shares [format %.3f [expr {0.9 + $k * $edge_creep}]]
    }
    lappend shares 1.0
    set times [lmap share $shares {measure::crossing $wave $name [expr {$share * $level}] rise $at}]
    set first [expr {[lindex $times 0] - ([lindex $times 1] - [lindex $times 0]) * [lindex $shares 0] / ([lindex $shares 1] - [lindex $shares 0])}]
    set shares [linsert $shares 0 0.0]
    set times [linsert $times 0 $first]
    set middle [interpolate $shares $times 0.5]
    return [dict create level $level slew $transition shares $shares \
        times [lmap t $times {format %.6f [expr {$t - $middle}]}]]
}

# The edge of the row, with A's slew and the row's charge over the swing,
# which is the load that OpenSTA gives the driver without parasitics
proc flop::edge_table {session setup} {
    variable edge_step
    variable edge_flops
    variable edge_level_tolerance
    set vdd [dict get $setup vdd]
    set far v(ck[expr {$edge_flops - 1}])
    set wave [spice::transient $session 27e-9 [expr {$edge_step * 1e-9}] [list v(a) v(ck0) $far i(vrow)]]
    dict set wave time [lmap t [dict get $wave time] {expr {$t * 1e9}}]
    set edge [edge_shape $wave $far $vdd 21.5]
    set level [dict get $edge level]
    if {abs($level - [dict get $setup vedge]) > $edge_level_tolerance} {
        error [format "CLK tops out at %.4f V on the row, but the corner's vedge is %s V" $level [dict get $setup vedge]]
    }

    # the charge from the start of the edge to its top, in pF (the current
    # is in A and the time in ns)
    set at [measure::crossing $wave v(a) [expr {$vdd / 2.0}] rise 21.5]
    set start [expr {$at + [lindex [dict get $edge times] 0] - 0.1}]
    set top [measure::crossing $wave $far [expr {0.999 * $level}] rise $at]
    set load [expr {1e3 * abs([measure::integral $wave i(vrow) $start $top]) / $level}]
    # A's 50 % point to each end flop's CLK at 50 % of the level
    set near_delay [expr {[measure::crossing $wave v(ck0) [expr {$level / 2.0}] rise $at] - $at}]
    set far_delay [expr {[measure::crossing $wave $far [expr {$level / 2.0}] rise $at] - $at}]
    return [dict merge $edge [dict create a_slew [measure::slew $wave v(a) 0 $vdd rise 21.5] load $load \
        near_slew [measure::slew $wave v(ck0) 0 $level rise $at] near_delay $near_delay far_delay $far_delay]]
}

# Setup on the row

# A's rising 50 % points in the edge deck, in ns: a set edge that takes
# the old value and a tested edge for D rising, then the same for D falling
proc flop::row_edges {} {
    return {2.05 12.05 22.05 32.05}
}

# One run of the row with every D moving at once: D rises lead_rise before
# the second arrival and falls lead_fall before the fourth, each arrival
# A's 50 % point plus delay. Returns each flop's CLK to Q on the two tested
# edges from the arrival, or fail where it did not take D by A's fall.
proc flop::row_run {session vdd delay lead_rise lead_fall} {
    variable row_data_slew
    variable max_step
    variable edge_flops
    set arrivals [lmap at [row_edges] {expr {$at + $delay}}]
    set ramp [ramp $row_data_slew]
    set rise [expr {[lindex $arrivals 1] - $lead_rise - $ramp / 2.0}]
    set fall [expr {[lindex $arrivals 3] - $lead_fall - $ramp / 2.0}]
    if {$rise <= [lindex $arrivals 0] + 1.0 || $fall <= [lindex $arrivals 2] + 1.0} {
        error "D moves within a nanosecond of a set edge"
    }
    spice::pwl $session vd [ns [list 0 0 $rise 0 [expr {$rise + $ramp}] $vdd $fall $vdd [expr {$fall + $ramp}] 0]]
    set stop [expr {[lindex [row_edges] 3] + 5.2}]
    set wave [spice::transient $session [expr {$stop * 1e-9}] [expr {$max_step * 1e-9}] \
        [concat v(a) [lmap i [edge_range] {string cat v(q$i)}]]]
    dict set wave time [lmap t [dict get $wave time] {expr {$t * 1e9}}]
    set result {}
    foreach i [edge_range] {
        foreach sense {rise fall} at [list [lindex $arrivals 1] [lindex $arrivals 3]] {
            set value [expr {$sense eq "rise"}]
            # A falls 4.9 ns after each rising ramp ends
            set end [expr {$at - $delay + 4.9}]
            set before [measure::value_at $wave v(q$i) [expr {$at - 1.0}]]
            if {($before > 0.5 * $vdd) == $value} {
                error "flop $i did not take [expr {!$value}] on the set edge before D's $sense"
            }
            set q_end [measure::value_at $wave v(q$i) $end]
            if {($q_end > 0.9 * $vdd) != $value || ($q_end < 0.1 * $vdd) == $value} {
                dict set result $sense $i fail
                continue
            }
            set found ""
            for {set count 1} {![catch {measure::crossing $wave v(q$i) [expr {$vdd / 2.0}] $sense [expr {$at - 0.5}] $count} t]
                    && $t <= $end} {incr count} {
                set found $t
            }
            dict set result $sense $i [expr {$found eq "" ? "fail" : $found - $at}]
        }
    }
    return $result
}

# The figure of a sense over the flops: the largest CLK to Q less the
# push-out limit over its own reference, or fail where any flop failed
proc flop::row_figure {delays references} {
    variable push_out
    set worst ""
    dict for {i delay} $delays {
        if {$delay eq "fail"} {
            return fail
        }
        set f [expr {$delay - (1.0 + $push_out) * [dict get $references $i]}]
        if {$worst eq "" || $f > $worst} {
            set worst $f
        }
    }
    return $worst
}

# Setup of the 16 flops on the row with every D moving at once, as the
# readout block's parallel load moves them: each D sense's least lead
# before OpenSTA's clock arrival (A's 50 % point plus the driver's Liberty X
# delay at A's slew and the row's load) at which no flop's CLK to Q is
# pushed out by more than 10 %. The flops' sense amplifiers draw charge from
# the creeping edge while they decide, so deciding together late slows the
# edge for all. Both senses are searched in step, one run each probe, by
# measure::bracket and measure::search in a coroutine each.
proc flop::row_table {session setup} {
    variable clock_edge
    variable driver_table
    variable row_settled
    variable row_data_slew
    set vdd [dict get $setup vdd]
    set delay [driver_x $clock_edge $driver_table cell_rise]
    set lead [expr {$row_settled + [ramp $row_data_slew] / 2.0}]
    set references [row_run $session $vdd $delay $lead $lead]
    foreach sense {rise fall} {
        dict for {i value} [dict get $references $sense] {
            if {$value eq "fail"} {
                error "flop $i missed D's $sense with D settled"
            }
        }
    }
    set close [expr {0.002 * [tcl::mathfunc::min {*}[dict values [dict get $references rise]] \
        {*}[dict values [dict get $references fall]]]}]
    set searches {}
    foreach sense {rise fall} {
        set name ::flop::row_search_$sense
        set ask [coroutine $name apply {{close} {
            set evaluate [list apply {{x} {yield [list probe $x]}}]
            lassign [measure::bracket $evaluate 0.0 -0.5 8] good f_good bad f_bad
            return [list done [measure::search $evaluate $good $bad 0.001 30 $close $f_good $f_bad]]
        }} $close]
        dict set searches $sense $ask
    }
    for {set count 1} {1} {incr count} {
        set leads [dict map {sense ask} $searches {lindex $ask 1}]
        if {[lsearch -exact [lmap ask [dict values $searches] {lindex $ask 0}] probe] < 0} {
            break
        }
        if {$count > 40} {
            error "the row's searches did not close within 40 runs"
        }
        set delays [row_run $session $vdd $delay [dict get $leads rise] [dict get $leads fall]]
        dict for {sense ask} $searches {
            if {[lindex $ask 0] eq "probe"} {
                set f [row_figure [dict get $delays $sense] [dict get $references $sense]]
                dict set searches $sense [::flop::row_search_$sense $f]
            }
        }
    }
    return [dict create rise [dict get $leads rise] fall [dict get $leads fall] \
        clock_slew [expr {round(1e4 * [driver_x $clock_edge $driver_table rise_transition]) / 1e4}] \
        data_slew $row_data_slew runs $count]
}

# How much slower the row's edge is than the one OpenSTA gives it: the
# driver's Liberty X transition at A's slew and the row's load, taken from
# the driver's own X table of this corner, as OpenSTA takes it. The flops'
# CLK pins draw more of their charge late in the edge than one capacitor
# of the same charge over the swing. The far flop's edge, the slowest,
# stretches the holds, and the near flop's, the fastest, the setups.
proc flop::stretch {edge table} {
    set transition [driver_x $edge $table rise_transition]
    return [dict create hold [expr {[dict get $edge slew] / $transition}] \
        setup [expr {[dict get $edge near_slew] / $transition}]]
}

# How far the row's CLK edge is from where OpenSTA puts it, in ns: A's 50 %
# point plus the driver's Liberty X delay at A's slew and the row's load,
# which is the arrival that each setup and hold is measured from. The
# driver's table is taken into one capacitor, and the CLK pins draw more of
# their charge late in the edge, so the row's 50 % point can come earlier
# than that: 19 ps at the near flop at ss_n40C_1v60. A setup grows by the
# time that the near flop's edge comes earlier, and a hold by the time that
# the far flop's comes later; neither is made shorter.
proc flop::arrival_shift {edge table} {
    set delay [driver_x $edge $table cell_rise]
    return [dict create setup [expr {max($delay - [dict get $edge near_delay], 0.0)}] \
        hold [expr {max([dict get $edge far_delay] - $delay, 0.0)}]]
}

# One of the driver's X tables of this corner at A's slew and the row's load
proc flop::driver_x {edge table name} {
    if {![file readable $table]} {
        error "no X table of the driver at $table (the driver's tables run first)"
    }
    set channel [open $table r]
    set x [string trim [read $channel]]
    close $channel
    if {![string is list $x] || [llength $x] % 2 || ![dict exists $x $name]} {
        error "garbled X table in $table"
    }
    return [lookup $buffer::slews $buffer::loads [dict get $x $name] [dict get $edge a_slew] [dict get $edge load]]
}

# A table by slew and load, bilinear inside the grid and linear beyond its
# edges from the two outer points, as OpenSTA reads Liberty
proc flop::lookup {slews loads rows slew load} {
    lassign [axis_share $slews $slew] i a
    lassign [axis_share $loads $load] j b
    set value 0.0
    foreach di {0 1} wi [list [expr {1 - $a}] $a] {
        foreach dj {0 1} wj [list [expr {1 - $b}] $b] {
            set value [expr {$value + $wi * $wj * [lindex $rows $i+$di $j+$dj]}]
        }
    }
    return $value
}

proc flop::axis_share {axis x} {
    set i 0
    while {$i < [llength $axis] - 2 && $x >= [lindex $axis $i+1]} {
        incr i
    }
    set x0 [lindex $axis $i]
    return [list $i [expr {($x - $x0) / ([lindex $axis $i+1] - $x0)}]]
}

# The edge that the edge table left beside this table's folder
proc flop::read_edge {outdir} {
    set path [file join [file dirname $outdir] edge edge.dict]
    if {![file readable $path]} {
        error "no CLK edge at $path (the edge table runs first)"
    }
    set channel [open $path r]
    set edge [string trim [read $channel]]
    close $channel
    if {![string is list $edge] || [llength $edge] % 2 || ![dict exists $edge slew] || ![dict exists $edge shares]
            || ![dict exists $edge times] || ![dict exists $edge a_slew] || ![dict exists $edge load]
            || ![dict exists $edge near_slew] || ![dict exists $edge near_delay] || ![dict exists $edge far_delay]
            || [llength [dict get $edge shares]] != [llength [dict get $edge times]]} {
        error "garbled CLK edge in $path"
    }
    return $edge
}

# Main
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        flop::fail "usage: tclsh char/flop.tcl CELL CORNER TABLE OUTDIR"
    }
    lassign $argv cell corner table outdir
    if {$table ni {edge Q Q_N pins setup hold width leakage row}} {
        flop::fail "unknown table '$table' (edge, Q, Q_N, pins, setup, hold, width, leakage, row)"
    }
    if {[catch {
        set setup [dict merge [dict create name $corner] [corners::get $corner] [corners::params $corner]]
        dict set setup clock [dict get $setup vedge]
        if {$table ne "edge"} {
            set flop::clock_edge [flop::read_edge $outdir]
        }
        if {$table in {setup hold width row}} {
            set driver [file join [file dirname [file dirname $outdir]] $flop::edge_driver X X.dict]
            set flop::driver_table $driver
            set flop::constraint_slews [flop::clock_index $flop::clock_edge $driver]
        }
        if {$table in {setup hold}} {
            dict set flop::clock_edge stretch [flop::stretch $flop::clock_edge $driver]
            dict set flop::clock_edge shift [flop::arrival_shift $flop::clock_edge $driver]
        }
    } message]} {
        flop::fail $message
    }
    if {[catch {
        switch -- $table {
            edge { flop::edge_deck $cell $setup }
            row { flop::edge_deck $cell $setup 1 }
            leakage { flop::leakage_deck $cell $setup }
            default { flop::deck $cell $setup }
        }
    } deck]} {
        flop::fail $deck
    }
    if {$table in {setup hold width}} {
        set flop::phase $flop::short_phase
    }
    set command [list apply {{table setup session} {
        switch -- $table {
            edge { flop::edge_table $session $setup }
            Q - Q_N { flop::output_table $session $setup $table }
            pins { flop::pins_table $session $setup }
            setup - hold { flop::constraint_table $session $setup $table }
            width { flop::width_table $session $setup }
            leakage { flop::leakage_table $session $setup }
            row { flop::row_table $session $setup }
        }
    }} $table $setup]
    if {[catch {spice::run_table $outdir flop.sp $deck $table $command} seconds]} {
        flop::fail "$cell $corner $table: $seconds"
    }
    if {$table in {setup hold}} {
        puts [format "flop: %s %s %s in %s s, the edge stretched %.3f times, %.1f ps added for its arrival" \
            $cell $corner $table $seconds [dict get $flop::clock_edge stretch $table] \
            [expr {1e3 * [dict get $flop::clock_edge shift $table]}]]
    } else {
        puts "flop: $cell $corner $table in $seconds s"
    }
}
