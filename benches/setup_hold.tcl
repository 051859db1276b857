#!/usr/bin/env tclsh
# Setup and hold of 16 rcsff_1 on rcdrv_a1_4's row clock, timed from OpenSTA's clock arrival

set setup_hold_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $setup_hold_root char spice.tcl]

namespace eval setup_hold {
    variable root $::setup_hold_root
    variable flops 16
    # full ramp of the ideal clock and data sources, and the largest step
    variable ramp 0.1
    variable max_step 0.02
    variable push_out 0.10
    variable rail_share 0.1
    # Each probe is a set edge, which captures the other value with D
    # settled, and then the edge under test. The set cycle is short (3 ns
    # high, 5 ns low), the tested one is a 100 MHz cycle (5 ns high) with 2 ns
    # low after it. The order leaves D at the next probe's set value.
    variable first_edge 2.0
    variable set_high 3.0
    variable set_low 5.0
    variable test_high 5.0
    variable test_low 2.0
    # D takes the value that a hold probe captures this long after the set
    # edge's fall, 4.5 ns before the tested edge
    variable settle_after 0.5
    variable probes {
        hold_rise  {kind hold  before 1 value 0}
        setup_fall {kind setup before 1 value 0}
        hold_fall  {kind hold  before 0 value 1}
        setup_rise {kind setup before 0 value 1}
    }
    # The reference run places every D at least 4 ns from its tested edge,
    # by a guessed arrival half a nanosecond after the source's edge.
    variable settled {hold 4.0 setup 4.5}
    variable guessed_arrival 0.5
    # A search closes once it has the limit to 2 ps, about as close as the
    # runs repeat: the flops share their clock, and its edge moves a little
    # with what they all do. Two probes this close that disagree with their
    # order close it too. Its first step out from
    # the Liberty value is this share of the value and 5 ps.
    variable tolerance 0.002
    variable noise 0.005
    variable first_step 0.1
    variable probe_limit 12
    variable run_limit 12
    # A closed hold search that has not seen D within this of the Liberty
    # hold asks for it at most this many times more
    variable placement 0.0005
    variable placement_limit 3
    # The runs with every flop's D at one setup offset place each D within
    # this of it, in at most so many runs. Their second offset gives the
    # setup 5 % (at least 2 ps) more lead than Liberty states.
    variable together_placement 0.001
    variable together_limit 4
    variable margin 0.05
}

proc setup_hold::environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set; setup_hold runs as signoff's command bench"
    }
    return $env($name)
}

# Deck

proc setup_hold::deck {header netlist vdd} {
    variable root
    variable flops
    set lines [list \
        "* rcsff_1 setup and hold on rcdrv_a1_4's row clock" \
        ".include $header" \
        ".include $netlist" \
        ".include [file join $root benches row_net.sp]" \
        ".option klu" \
        "VDD vdd 0 $vdd" \
        "VIN in 0 pwl(0 0 1 0)" \
        "XBUF in 0 0 vdd vdd a sky130_fd_sc_hd__clkbuf_2" \
        "XDRV a 0 0 vdd vdd x rcdrv_a1_4" \
        "XNET x [join [lmap i [range $flops] {string cat ck $i}]] clock_net"]
    # Q of each flop loads the unselected input of the next flop's mux, as
    # the shift path of the readout block does
    foreach i [range $flops] {
        set previous [expr {($i + $flops - 1) % $flops}]
        lappend lines \
            "VD$i s$i 0 pwl(0 0 1 0)" \
            "XB$i s$i 0 0 vdd vdd m$i sky130_fd_sc_hd__buf_1" \
            "XM$i m$i q$previous 0 0 0 vdd vdd d$i sky130_fd_sc_hd__mux2_1" \
            "XF$i ck$i d$i 0 0 vdd vdd q$i qn$i rcsff_1"
    }
    lappend lines .end
    return [join $lines \n]
}

proc setup_hold::deck_file {dir header netlist vdd} {
    file mkdir [file join $dir runs]
    set path [file join $dir runs setup_hold.sp]
    set out [open $path w]
    puts $out [deck $header $netlist $vdd]
    close $out
    return setup_hold.sp
}

proc setup_hold::range {count} {
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result $i
    }
    return $result
}

proc setup_hold::vectors {} {
    variable flops
    return [concat v(a) [lmap i [range $flops] {string cat v(d$i)}] [lmap i [range $flops] {string cat v(q$i)}]]
}

# Sources

# pwl points of a source that starts at level and moves to each new level
# of changes, a list of {time level} whose ramps centre on the time
proc setup_hold::source {start changes} {
    variable ramp
    set points [list 0 $start]
    set last 0.0
    foreach change $changes {
        lassign $change at level
        set begin [expr {$at - $ramp / 2.0}]
        if {$begin <= $last} {
            error "a source moves at $at ns, too close to its move before"
        }
        lappend points $begin [lindex $points end] [expr {$begin + $ramp}] $level
        set last [expr {$begin + $ramp}]
    }
    # Times go to 10 fs: two moves closer than ngspice's written precision
    # (0.1 fs) would give a step between them and one time written twice.
    return [lmap {time value} $points {list [format %.5fn $time] [format %.6g $value]}]
}

# Clock source edges of a run: a list of {rise fall}, 50 % points in ns
proc setup_hold::clock_points {edges vdd} {
    set changes {}
    foreach edge $edges {
        lassign $edge rise fall
        lappend changes [list $rise $vdd] [list $fall 0]
    }
    return [concat {*}[source 0 $changes]]
}

# The set and tested edges of the probe runs, in probe order
proc setup_hold::probe_edges {} {
    variable probes
    variable first_edge
    variable set_high
    variable set_low
    variable test_high
    variable test_low
    set edges {}
    set at $first_edge
    foreach name [dict keys $probes] {
        lappend edges [list $at [expr {$at + $set_high}]]
        set at [expr {$at + $set_high + $set_low}]
        lappend edges [list $at [expr {$at + $test_high}]]
        set at [expr {$at + $test_high + $test_low}]
    }
    return $edges
}

proc setup_hold::tested_edges {} {
    set edges [probe_edges]
    return [lmap k [range [expr {[llength $edges] / 2}]] {lindex $edges [expr {2 * $k + 1}]}]
}

# The moves of one flop's D for a probe run: a list of {time value probe},
# where time is where D would cross half VDD at the flop, with the flop
# quiet. arrivals holds the clock arrival of each tested edge, offsets the
# offset of each probe (hold: D after the arrival, setup: D before it).
proc setup_hold::data_moves {offsets arrivals} {
    variable probes
    variable set_high
    variable settle_after
    set edges [probe_edges]
    set level [dict get [lindex [dict values $probes] 0] before]
    set moves {}
    set k 0
    dict for {name probe} $probes {
        if {[dict get $probe before] != $level} {
            error "probe $name starts from D = [dict get $probe before], but D is $level"
        }
        set arrival [lindex $arrivals $k]
        set offset [dict get $offsets $name]
        set value [dict get $probe value]
        if {[dict get $probe kind] eq "hold"} {
            set set_fall [expr {[lindex $edges [expr {2 * $k}] 0] + $set_high}]
            lappend moves [list [expr {$set_fall + $settle_after}] $value ""]
            set level [expr {!$value}]
            lappend moves [list [expr {$arrival + $offset}] $level $name]
        } else {
            set level $value
            lappend moves [list [expr {$arrival - $offset}] $level $name]
        }
        incr k
    }
    return $moves
}

# pwl points of one flop's D source: each move earlier by the delay from
# the source to the flop's pin that timing holds for its sense
proc setup_hold::data_source {moves timing vdd} {
    set start [expr {!([lindex $moves 0 1])}]
    set changes [lmap move $moves {
        lassign $move at value
        list [expr {$at - [dict get $timing [expr {$value ? "rise" : "fall"}]]}] [expr {$value * $vdd}]
    }]
    return [concat {*}[source [expr {$start * $vdd}] $changes]]
}

# Waveform readings

proc setup_hold::last_crossing {wave name level direction from to} {
    set found ""
    set count 1
    while {![catch {measure::crossing $wave $name $level $direction $from $count} at] && $at <= $to} {
        set found $at
        incr count
    }
    if {$found eq ""} {
        error "$name does not $direction through $level between $from and $to ns"
    }
    return $found
}

# Whether a vector is within the rail share of VDD of the rail of value at a time
proc setup_hold::on_rail {wave name at value vdd} {
    variable rail_share
    set level [measure::value_at $wave $name $at]
    return [expr {abs($level - $value * $vdd) <= $rail_share * $vdd}]
}

# A's 50 % point on each rising edge, found from half a nanosecond before
# the source's own
proc setup_hold::clock_rises {wave edges vdd} {
    return [lmap edge $edges {
        measure::crossing $wave v(a) [expr {$vdd / 2.0}] rise [expr {[lindex $edge 0] - 0.5}]
    }]
}

# CLK to Q of one flop on a tested edge, from the arrival to Q's last
# crossing of half VDD toward value before the end of the high phase, or
# "fail" when Q is then not at value's rail
proc setup_hold::clock_to_q {wave flop arrival end value vdd} {
    if {![on_rail $wave v(q$flop) $end $value $vdd]} {
        return fail
    }
    set direction [expr {$value ? "rise" : "fall"}]
    if {[catch {last_crossing $wave v(q$flop) [expr {$vdd / 2.0}] $direction [expr {$arrival - 0.5}] $end} at]} {
        return fail
    }
    return [expr {$at - $arrival}]
}

# The figure that a search reads: CLK to Q less the push-out limit over the
# reference, above zero where it is pushed out further, or "fail"
proc setup_hold::figure {delay reference} {
    variable push_out
    if {$delay eq "fail"} {
        return fail
    }
    return [expr {$delay - (1.0 + $push_out) * $reference}]
}

# Runs

proc setup_hold::run {session edges data vdd} {
    variable max_step
    variable flops
    set stop [expr {[lindex $edges end 1] + 0.2}]
    spice::pwl $session vin [clock_points $edges $vdd]
    foreach i [range $flops] {
        spice::pwl $session vd$i [lindex $data $i]
    }
    set wave [spice::transient $session [expr {$stop * 1e-9}] [expr {$max_step * 1e-9}] [vectors]]
    dict set wave time [lmap t [dict get $wave time] {expr {$t * 1e9}}]
    return $wave
}

# One probe run: every flop's D by its moves. Returns the wave and the
# arrival of each tested edge.
proc setup_hold::probe_run {session vdd moves timing driver_delay} {
    variable flops
    set data [lmap i [range $flops] {data_source [dict get $moves $i] [dict get $timing $i] $vdd}]
    set wave [run $session [probe_edges] $data $vdd]
    set arrivals [lmap at [clock_rises $wave [tested_edges] $vdd] {expr {$at + $driver_delay}}]
    return [list $wave $arrivals]
}

# CLK to Q of each flop's probes in a run, or fail, after checking that
# every set edge took its value
proc setup_hold::outcomes {wave arrivals a_delay vdd run} {
    variable flops
    variable probes
    set result {}
    foreach i [range $flops] {
        foreach {name probe} $probes edge [tested_edges] arrival $arrivals {
            set value [dict get $probe value]
            if {![on_rail $wave v(q$i) [expr {[lindex $edge 0] - 1.0}] [expr {!$value}] $vdd]} {
                error "flop $i did not take [expr {!$value}] on the set edge of $name ($run)"
            }
            set end [expr {[lindex $edge 1] + $a_delay - 0.1}]
            dict set result $i $name [clock_to_q $wave $i $arrival $end $value $vdd]
        }
    }
    return $result
}

# The reference run: every probe with D settled. It gives A's delay from
# its source and its slew, and each flop's D delay from its source and D's
# slew in each sense, from the setup probes (with CLK low). Returns these
# as a dict, the wave and A's rises.
proc setup_hold::reference {session vdd} {
    variable flops
    variable probes
    variable settled
    variable guessed_arrival
    set tested [tested_edges]
    set guesses [lmap edge $tested {expr {[lindex $edge 0] + $guessed_arrival}}]
    set offsets [dict map {name probe} $probes {dict get $settled [dict get $probe kind]}]
    set moves [data_moves $offsets $guesses]
    set data [lrepeat $flops [data_source $moves {rise 0.0 fall 0.0} $vdd]]
    set wave [run $session [probe_edges] $data $vdd]

    set rises [clock_rises $wave $tested $vdd]
    set result [dict create a_delay [expr {[lindex $rises 0] - [lindex $tested 0 0]}] \
        a_slew [measure::slew $wave v(a) 0 $vdd rise [expr {[lindex $tested 0 0] - 0.5}]]]
    foreach i [range $flops] {
        foreach move $moves {
            lassign $move at value name
            if {$name ni {setup_rise setup_fall}} {
                continue
            }
            set sense [expr {$value ? "rise" : "fall"}]
            set pin [measure::crossing $wave v(d$i) [expr {$vdd / 2.0}] $sense [expr {$at - 1.0}]]
            dict set result flop $i timing $sense [expr {$pin - $at}]
            dict set result flop $i slew $sense [measure::slew $wave v(d$i) 0 $vdd $sense [expr {$at - 1.0}]]
        }
    }
    return [list $result $wave $rises]
}

# Each flop's clock-to-Q in each probe's place with D settled, from the
# reference run, once the driver's delay is known
proc setup_hold::references {wave rises a_delay driver_delay vdd} {
    set arrivals [lmap at $rises {expr {$at + $driver_delay}}]
    set result {}
    dict for {i delays} [outcomes $wave $arrivals $a_delay $vdd "reference run"] {
        dict for {name delay} $delays {
            if {$delay eq "fail"} {
                error "flop $i did not take D settled in the place of $name"
            }
            dict set result $i $name $delay
        }
    }
    return $result
}

# Liberty figures through benches/setup_hold_liberty.py, as a dict in ns
proc setup_hold::liberty {path a_slew d_rise d_fall} {
    variable root
    set script [file join $root benches setup_hold_liberty.py]
    if {[catch {exec python3 $script $path --a-slew $a_slew --d-rise $d_rise --d-fall $d_fall 2>@1} text]} {
        error "Liberty figures of $path: $text"
    }
    set figures {}
    foreach line [split [string trim $text] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "Liberty figures of $path: cannot read '$line'"
        }
        dict set figures $name $value
    }
    foreach name {driver_delay clock_slew setup_rise setup_fall hold_rise hold_fall} {
        if {![dict exists $figures $name]} {
            error "Liberty figures of $path: no $name"
        }
    }
    return $figures
}

proc setup_hold::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Searches

# Every search takes its next probe from a state dict, so that one run of
# the deck serves all flops and probes. The offset grows toward the good
# side, D further from the edge, and is where D crossed half VDD at the
# flop's pin. That can differ from where the deck placed it, because the
# flop loads D differently while it decides, so a search keeps the offsets
# that the probes really had. The next probe comes from those: the secant
# of the bracket's ends with the Illinois weight, aimed half the tolerance
# to the good side, or their middle where the bad end is a failure. Until
# both sides are found it steps out from the Liberty value: half as far
# again as the secant of two probes shows, or by the figure of one (a
# push-out of 1 ps for each ps of D), or twice as far each time past
# failures. A hold search also decides whether the flop keeps its value
# with D at the Liberty hold: kept once a probe at or before it kept the
# value, lost once one at or after it lost it, each within the placement.
# One that has closed without deciding asks for the Liberty hold again.
proc setup_hold::search_start {liberty place {start ""} {hints {}}} {
    variable first_step
    return [dict create liberty $liberty start [expr {$start eq "" ? $liberty : $start}] started 0 place $place \
        placed "" placing 0 settled 0 step [expr {$first_step * abs($liberty) + 0.005}] hints $hints points {}]
}

# The offsets of the first run: flop i takes the i-th of 16 offsets from
# half a scale below the Liberty value to three quarters of one above it,
# the scale being the Liberty value and at least 100 ps. A flop's push-out
# need not fall steadily as D moves away from the edge: at ss_n40C_1v60 a
# falling D pushes Q out by 12 to 14 % over several hundred ps after the
# edge. The scan finds the last offset that still pushes Q out too far,
# and every search starts there.
proc setup_hold::scan_offsets {liberty} {
    variable flops
    set scale [expr {max(abs($liberty), 0.1)}]
    set low [expr {$liberty - 0.5 * $scale}]
    set step [expr {1.25 * $scale / ($flops - 1)}]
    return [lmap i [range $flops] {expr {$low + $i * $step}}]
}

# Where the scan's probes, a list of {offset figure}, put the last limit:
# between the greatest bad offset and the next good one, on the line where
# both have figures. Where the scan is all on one side, a scan's width
# further out. Returns the start and the two offsets about it, as hints
# for the searches.
proc setup_hold::scan_start {points} {
    set points [lsort -real -index 0 $points]
    set step [expr {([lindex $points end 0] - [lindex $points 0 0]) / ([llength $points] - 1)}]
    set bad ""
    foreach point $points {
        if {[lindex $point 1] eq "fail" || [lindex $point 1] > 0} {
            set bad $point
        }
    }
    # all on one side: a whole scan further out
    set span [expr {[lindex $points end 0] - [lindex $points 0 0]}]
    if {$bad eq ""} {
        return [list [expr {[lindex $points 0 0] - $span}] {}]
    }
    set above [lrange $points [expr {[lsearch -exact $points $bad] + 1}] end]
    if {[llength $above] == 0} {
        return [list [expr {[lindex $bad 0] + $span}] {}]
    }
    set good [lindex $above 0]
    set hints [dict create bad [lindex $bad 0] good [lindex $good 0]]
    if {[lindex $bad 1] eq "fail"} {
        return [list [expr {0.5 * ([lindex $bad 0] + [lindex $good 0])}] $hints]
    }
    return [list [secant $good $bad] $hints]
}

# The least good and the greatest bad offset, each with its figure, or ""
proc setup_hold::ends {points} {
    set good ""
    set bad ""
    foreach point $points {
        lassign $point x f
        if {$f ne "fail" && $f <= 0} {
            if {$good eq "" || $x < [lindex $good 0]} {
                set good $point
            }
        } elseif {$bad eq "" || $x > [lindex $bad 0]} {
            set bad $point
        }
    }
    return [list $good $bad]
}

# The root of the line through two probes with figures, or "" where they
# lie too close together to give a slope
proc setup_hold::secant {a b} {
    variable tolerance
    lassign $a xa fa
    lassign $b xb fb
    if {abs($xa - $xb) < 0.25 * $tolerance || $fa == $fb} {
        return ""
    }
    return [expr {$xa - $fa * ($xb - $xa) / ($fb - $fa)}]
}

# The two probes with figures nearest the limit
proc setup_hold::nearest {points} {
    set numeric [lsearch -all -inline -not -index 1 $points fail]
    return [lrange [lsort -command {apply {{a b} {
        expr {abs([lindex $a 1]) < abs([lindex $b 1]) ? -1 : abs([lindex $a 1]) > abs([lindex $b 1])}
    }}} $numeric] 0 1]
}

# Whether the bracket is narrower than the tolerance, or three times that
# with figures at both ends, or the secant of the two probes nearest the
# limit, no more than ten tolerances apart, puts it within half the
# tolerance of the good end, or two probes
# disagreed with their order, or the last two landed outside it
proc setup_hold::closed {state} {
    variable tolerance
    if {[dict get $state settled]} {
        return 1
    }
    set points [dict get $state points]
    lassign [ends $points] good bad
    if {$good eq "" || $bad eq ""} {
        return 0
    }
    set span [expr {[lindex $good 0] - [lindex $bad 0]}]
    if {$span <= $tolerance || $span <= 3.0 * $tolerance && [lindex $bad 1] ne "fail"} {
        return 1
    }
    set near [nearest $points]
    if {[llength $near] == 2 && abs([lindex $near 0 0] - [lindex $near 1 0]) <= 10.0 * $tolerance
            && [set root [secant {*}$near]] ne "" && $root <= [lindex $good 0]
            && [lindex $good 0] - $root <= 0.5 * $tolerance} {
        return 1
    }
    # the last two probes landed outside the bracket: D lands a little
    # differently from run to run, so a bracket of a few ps may take no more
    set outside 0
    foreach point [lrange $points end-1 end] {
        if {[lindex $point 0] > [lindex $good 0] || [lindex $point 0] < [lindex $bad 0]} {
            incr outside
        }
    }
    return [expr {[llength $points] > 3 && $outside == 2}]
}

# The next offset to ask for, or "" when the search has closed
proc setup_hold::next_offset {state} {
    variable tolerance
    variable probe_limit
    variable placement_limit
    set points [dict get $state points]
    set count [llength $points]
    if {![dict get $state started]} {
        return [dict get $state start]
    }
    if {[closed $state]} {
        if {[dict get $state place] && [dict get $state placed] eq ""} {
            if {[dict get $state placing] >= $placement_limit} {
                error "D never landed at the Liberty hold"
            }
            return [dict get $state liberty]
        }
        return ""
    }
    if {$count >= $probe_limit} {
        error "no close within $probe_limit probes"
    }
    lassign [ends $points] good bad
    set step [dict get $state step]
    if {$good ne "" && $bad ne ""} {
        set span [expr {[lindex $good 0] - [lindex $bad 0]}]
        if {[lindex $bad 1] eq "fail"} {
            set x [expr {[lindex $good 0] - 0.5 * $span}]
        } else {
            # Illinois: the end that the last probes left alone counts half
            # as far from the limit for each of them after the first
            set run 0
            set last ""
            foreach point [lreverse $points] {
                set side [expr {[lindex $point 1] eq "fail" || [lindex $point 1] > 0}]
                if {$last ne "" && $side != $last} {
                    break
                }
                set last $side
                incr run
            }
            set weight [expr {0.5 ** max($run - 1, 0)}]
            lassign $good x_good f_good
            lassign $bad x_bad f_bad
            if {$last} {
                set f_good [expr {$f_good * $weight}]
            } else {
                set f_bad [expr {$f_bad * $weight}]
            }
            set x [expr {$x_good - $f_good * ($x_bad - $x_good) / ($f_bad - $f_good)}]
            # the secant of the two probes nearest the limit, where it lies
            # well inside the bracket, follows a curved figure better
            set near [nearest $points]
            set near [expr {[llength $near] == 2 ? [secant {*}$near] : ""}]
            if {$near ne "" && $near > $x_bad + 0.25 * $span && $near < $x_good - 0.1 * $tolerance && $run < 3} {
                set x $near
            } elseif {$run >= 3} {
                set x [expr {$x_good - 0.5 * $span}]
            }
            set x [expr {$x + 0.5 * $tolerance}]
        }
        # inside the bracket, and half the tolerance from its ends
        set margin [expr {min(0.5 * $tolerance, 0.25 * $span)}]
        return [expr {min(max($x, [lindex $bad 0] + $margin), [lindex $good 0] - $margin)}]
    }
    # one side only: step out from it, so that the next probe is likely
    # past the limit, but no further than the scan's probe on the other side
    set end [expr {$good ne "" ? $good : $bad}]
    set sign [expr {$good ne "" ? -1 : 1}]
    set near [nearest $points]
    set cap [expr {$step * 2 ** ($count - 1)}]
    # a secant only where the figure already moves with the offset
    if {[llength $near] == 2 && [set x [secant {*}$near]] ne "" && $sign * ($x - [lindex $end 0]) > 0
            && abs(([lindex $near 0 1] - [lindex $near 1 1]) / ([lindex $near 0 0] - [lindex $near 1 0])) >= 0.2} {
        set reach [expr {1.5 * $sign * ($x - [lindex $end 0])}]
    } elseif {[lindex $end 1] ne "fail"} {
        set reach [expr {min(1.5 * abs([lindex $end 1]), $cap)}]
    } else {
        set reach $cap
    }
    set x [expr {[lindex $end 0] + $sign * max($reach, $tolerance)}]
    set hints [dict get $state hints]
    set other [expr {$good ne "" ? "bad" : "good"}]
    if {[dict exists $hints $other] && $sign * ([dict get $hints $other] - [lindex $end 0]) > $tolerance} {
        set x [expr {$sign > 0 ? min($x, [dict get $hints $other]) : max($x, [dict get $hints $other])}]
    }
    return $x
}

# The state after a probe at offset x gave figure f, a number (above zero
# is bad) or "fail". Two probes a few ps apart may disagree with their
# order, as the figure crosses zero in the solver's noise; the search then
# closes on the later offset of the two.
proc setup_hold::take {state x f} {
    variable noise
    variable placement
    dict set state started 1
    if {[dict get $state place] && [dict get $state placed] eq ""} {
        set liberty [dict get $state liberty]
        if {$f ne "fail" && $x <= $liberty + $placement} {
            dict set state placed kept
        } elseif {$f eq "fail" && $x >= $liberty - $placement} {
            dict set state placed lost
        }
        # a probe after the close serves the Liberty hold alone
        if {[closed $state]} {
            dict incr state placing
            return $state
        }
    }
    lassign [ends [dict get $state points]] good bad
    set bad_side [expr {$f eq "fail" || $f > 0}]
    if {$bad_side && $good ne "" && $x >= [lindex $good 0] || !$bad_side && $bad ne "" && $x <= [lindex $bad 0]} {
        set other [lindex [expr {$bad_side ? $good : $bad}] 0]
        if {abs($x - $other) > $noise} {
            error [format "%s at %.4f ns, but %s at %.4f ns" [expr {$bad_side ? "bad" : "good"}] $x \
                [expr {$bad_side ? "good" : "bad"}] $other]
        }
        dict lappend state points [list $x $f]
        dict set state settled 1
        dict set state closing [list [expr {min($x, $other)}] [expr {max($x, $other)}]]
        return $state
    }
    dict lappend state points [list $x $f]
    return $state
}

# The needed offset: on the line between the ends of the bracket where both
# have a figure, else its good end; the later of two probes that disagreed
proc setup_hold::needed {state} {
    if {[dict get $state settled]} {
        return [lindex [dict get $state closing] 1]
    }
    lassign [ends [dict get $state points]] good bad
    if {$bad eq "" || [lindex $bad 1] eq "fail"} {
        return [lindex $good 0]
    }
    lassign $good x_good f_good
    lassign $bad x_bad f_bad
    return [expr {$x_good - $f_good * ($x_bad - $x_good) / ($f_bad - $f_good)}]
}

# Whether the flop lost the value it held with D at the Liberty hold
proc setup_hold::lost_at_liberty {state} {
    return [expr {[dict get $state placed] eq "lost"}]
}

# The probe runs: every search in step. D is placed by its delay from the
# source in the reference run, and then by how much later it landed at the
# pin in the runs before. trace gets a line for every probe. Returns each
# search's state and the number of runs.
proc setup_hold::searches {session vdd timing a_delay driver_delay references starts trace} {
    variable flops
    variable probes
    variable run_limit
    set tested [tested_edges]
    set expected [lmap edge $tested {expr {[lindex $edge 0] + $a_delay + $driver_delay}}]
    set states {}
    foreach i [range $flops] {
        foreach name [dict keys $probes] {
            dict set late $i $name 0.0
        }
    }
    for {set count 1} {1} {incr count} {
        set asked {}
        set open 0
        foreach i [range $flops] {
            foreach name [dict keys $probes] {
                if {$count == 1} {
                    dict set asked $i $name [lindex [scan_offsets [dict get $starts $name]] $i]
                    incr open
                    continue
                }
                set state [dict get $states $i $name]
                if {[catch {next_offset $state} offset]} {
                    error "flop $i $name: $offset"
                }
                if {$offset eq ""} {
                    # a closed search keeps its flop busy at its limit
                    set offset [needed $state]
                } else {
                    incr open
                }
                dict set asked $i $name $offset
            }
        }
        if {$open == 0} {
            break
        }
        if {$count > $run_limit} {
            error "the searches did not close within $run_limit runs"
        }
        # each move earlier by what it was late before
        set moves [dict map {i offsets} $asked {
            lmap move [data_moves $offsets $expected] {
                lassign $move at value name
                list [expr {$name eq "" ? $at : $at - [dict get $late $i $name]}] $value $name
            }
        }]
        lassign [probe_run $session $vdd $moves $timing $driver_delay] wave arrivals
        set delays [outcomes $wave $arrivals $a_delay $vdd "run $count"]
        set scanned {}
        foreach i [range $flops] {
            foreach {name probe} $probes edge $tested arrival $arrivals expect $expected {
                set hold [expr {[dict get $probe kind] eq "hold"}]
                set sense [expr {([dict get $probe value] ^ $hold) ? "rise" : "fall"}]
                set at [measure::crossing $wave v(d$i) [expr {$vdd / 2.0}] $sense [expr {[lindex $edge 0] - 4.0}]]
                set offset [expr {$hold ? $at - $arrival : $arrival - $at}]
                set asked_offset [dict get $asked $i $name]
                dict set late $i $name [expr {[dict get $late $i $name] + ($hold ? $offset - $asked_offset : $asked_offset - $offset)}]
                set f [figure [dict get $delays $i $name] [dict get $references $i $name]]
                if {$count == 1} {
                    dict lappend scanned $name [list $offset $f]
                } else {
                    set state [dict get $states $i $name]
                    if {[next_offset $state] eq ""} {
                        continue
                    }
                    if {[catch {take $state $offset $f} state]} {
                        error "flop $i $name: $state (run $count)"
                    }
                    dict set states $i $name $state
                }
                puts $trace [format "%d %d %s %.4f %.4f %s" $count $i $name $asked_offset $offset [expr {$f eq "fail" ? $f : [format %.4f $f]}]]
            }
        }
        # each search starts where the scan puts the last limit, with its
        # own probe of the scan
        if {$count == 1} {
            dict for {name probe} $probes {
                lassign [scan_start [dict get $scanned $name]] start hints
                set offsets [lsort -real [lmap point [dict get $scanned $name] {lindex $point 0}]]
                foreach i [range $flops] point [dict get $scanned $name] {
                    set state [search_start [dict get $starts $name] [expr {[dict get $probe kind] eq "hold"}] {} $hints]
                    set state [take $state {*}$point]
                    # a scan all on one side steps on by its width
                    if {[dict size $hints] == 0} {
                        dict set state step [expr {[lindex $offsets end] - [lindex $offsets 0]}]
                    }
                    dict set states $i $name [dict replace $state start $start started 0]
                }
            }
        }
    }
    return [list $states [expr {$count - 1}] $late]
}

# Every flop's setup probes in one run at the same offset, each probe's
# given by setups, with the hold probes settled, so that every flop decides
# at once. Each D is placed by how late it landed before, in the searches
# and then in these runs, until every one lands within the placement.
# Returns each flop's CLK to Q of each probe, where each setup probe's D
# landed, and the number of runs.
proc setup_hold::together {session vdd timing a_delay driver_delay setups late} {
    variable flops
    variable probes
    variable settled
    variable together_placement
    variable together_limit
    set tested [tested_edges]
    set expected [lmap edge $tested {expr {[lindex $edge 0] + $a_delay + $driver_delay}}]
    set offsets [dict map {name probe} $probes {
        expr {[dict get $probe kind] eq "setup" ? [dict get $setups $name] : [dict get $settled hold]}
    }]
    for {set count 1} {1} {incr count} {
        set moves [dict map {i corrections} $late {
            lmap move [data_moves $offsets $expected] {
                lassign $move at value name
                list [expr {$name eq "" ? $at : $at - [dict get $corrections $name]}] $value $name
            }
        }]
        lassign [probe_run $session $vdd $moves $timing $driver_delay] wave arrivals
        set delays [outcomes $wave $arrivals $a_delay $vdd "together, run $count"]
        set worst 0.0
        set landed {}
        foreach i [range $flops] {
            foreach {name probe} $probes edge $tested arrival $arrivals {
                if {[dict get $probe kind] ne "setup"} {
                    continue
                }
                set sense [expr {[dict get $probe value] ? "rise" : "fall"}]
                set at [measure::crossing $wave v(d$i) [expr {$vdd / 2.0}] $sense [expr {[lindex $edge 0] - 4.0}]]
                set lead [expr {$arrival - $at}]
                set short [expr {[dict get $offsets $name] - $lead}]
                dict set late $i $name [expr {[dict get $late $i $name] + $short}]
                dict set landed $i $name $lead
                set worst [expr {max($worst, abs($short))}]
            }
        }
        if {$worst <= $together_placement} {
            return [list $delays $landed $count]
        }
        if {$count >= $together_limit} {
            error [format "with every D together, a D still landed %.1f ps from its offset after %d runs" \
                [expr {1e3 * $worst}] $count]
        }
    }
}

# Flops that did not take the new value in a setup probe of a run
proc setup_hold::missed {delays} {
    variable probes
    set count 0
    dict for {i values} $delays {
        foreach {name probe} $probes {
            if {[dict get $probe kind] eq "setup" && [dict get $values $name] eq "fail"} {
                incr count
                break
            }
        }
    }
    return $count
}

# The largest push-out of CLK to Q over its reference, in percent, over
# flops and setup probes. A flop that did not take the value counts with Q
# at the end of the high phase, so its push-out is at least that.
proc setup_hold::push_out_pct {delays references driver_delay} {
    variable probes
    variable test_high
    set worst ""
    dict for {i values} $delays {
        foreach {name probe} $probes {
            if {[dict get $probe kind] ne "setup"} {
                continue
            }
            set delay [dict get $values $name]
            if {$delay eq "fail"} {
                set delay [expr {$test_high - $driver_delay - 0.1}]
            }
            set pct [expr {100.0 * ($delay / [dict get $references $i $name] - 1.0)}]
            if {$worst eq "" || $pct > $worst} {
                set worst $pct
            }
        }
    }
    return $worst
}

# Figures

# How far the needed value lies past the Liberty value, in percent of the
# larger of the Liberty value and 40 ps; 5 % of 40 ps is 2 ps
proc setup_hold::error_pct {needed stated} {
    return [expr {100.0 * ($needed - $stated) / max(abs($stated), 0.04)}]
}

# The largest needed value of a probe over the flops, and its flop
proc setup_hold::worst {states name} {
    set worst ""
    dict for {i probes} $states {
        set value [needed [dict get $probes $name]]
        if {$worst eq "" || $value > [lindex $worst 0]} {
            set worst [list $value $i]
        }
    }
    return $worst
}

# Flops that lost the held value with D at the Liberty value in any of the
# named probes
proc setup_hold::lost {states names} {
    set count 0
    dict for {i probes} $states {
        foreach name $names {
            if {[lost_at_liberty [dict get $probes $name]]} {
                incr count
                break
            }
        }
    }
    return $count
}

# The whole measurement in an open session: the reference run, the Liberty
# figures, and the searches. Returns the reference figures, the Liberty
# figures, the D slews, the searches and the number of probe runs.
proc setup_hold::measure {session vdd library dir} {
    variable flops
    variable probes
    lassign [reference $session $vdd] measured wave rises
    foreach sense {rise fall} {
        dict set d_slews $sense [mean [lmap i [range $flops] {dict get $measured flop $i slew $sense}]]
    }
    set stated [liberty $library [dict get $measured a_slew] [dict get $d_slews rise] [dict get $d_slews fall]]
    set driver_delay [dict get $stated driver_delay]
    set references [references $wave $rises [dict get $measured a_delay] $driver_delay $vdd]
    set timing [dict map {i entry} [dict get $measured flop] {dict get $entry timing}]
    set starts [dict map {name probe} $probes {dict get $stated $name}]
    set trace [open [file join $dir setup_hold_probes.txt] w]
    puts $trace "run flop probe asked offset figure (ns from the clock arrival, to where D crosses half VDD at\
        the flop's pin; the figure is CLK to Q less 1.1 times the settled one, or fail)"
    try {
        lassign [searches $session $vdd $timing [dict get $measured a_delay] $driver_delay $references $starts $trace] \
            states runs late
    } finally {
        close $trace
    }

    # every D together at the Liberty setup, and with the margin
    variable margin
    set together {}
    foreach {kind share} [list at 0.0 margin $margin] {
        set setups [dict map {name value} [dict filter $starts key setup_*] {
            expr {$value + max($share * abs($value), $share > 0 ? 0.002 : 0.0)}
        }]
        dict set together $kind [together $session $vdd $timing [dict get $measured a_delay] $driver_delay $setups $late]
    }
    return [list $measured $stated $d_slews $states $runs $references $together]
}

proc setup_hold::main {} {
    variable root
    variable probes
    set corner [environment SIGNOFF_CORNER]
    set dir [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set vdd [environment SIGNOFF_VDD]
    set library [file join $root lib hapuf__$corner.lib]

    set session [spice::open_session [file join $dir runs] [deck_file $dir $header $netlist $vdd]]
    try {
        lassign [measure $session $vdd $library $dir] measured stated d_slews states runs references together
    } on error {message options} {
        catch {spice::close_session $session}
        return -options $options $message
    }
    spice::close_session $session

    set out [open [file join $dir setup_hold.txt] w]
    puts $out "flop [join [dict keys $probes]] (ps from the clock arrival; setup is D before it)"
    dict for {i values} $states {
        puts $out "$i [join [lmap name [dict keys $probes] {format %.1f [expr {1e3 * [needed [dict get $values $name]]}]}]]"
    }
    close $out

    puts [format "a_slew_ps = %.2f" [expr {1e3 * [dict get $measured a_slew]}]]
    puts [format "d_rise_slew_ps = %.2f" [expr {1e3 * [dict get $d_slews rise]}]]
    puts [format "d_fall_slew_ps = %.2f" [expr {1e3 * [dict get $d_slews fall]}]]
    puts [format "driver_delay_ps = %.2f" [expr {1e3 * [dict get $stated driver_delay]}]]
    puts [format "clock_slew_ps = %.2f" [expr {1e3 * [dict get $stated clock_slew]}]]
    puts "runs = $runs"
    set errors {hold {} setup {}}
    foreach name [dict keys $probes] {
        lassign [worst $states $name] needed flop
        set liberty [dict get $stated $name]
        puts [format "%s_ps = %.1f" $name [expr {1e3 * $needed}]]
        puts [format "liberty_%s_ps = %.1f" $name [expr {1e3 * $liberty}]]
        puts "worst_$name: flop $flop"
        dict lappend errors [dict get $probes $name kind] [error_pct $needed $liberty]
    }
    puts [format "hold_error_pct = %.2f" [tcl::mathfunc::max {*}[dict get $errors hold]]]
    puts [format "setup_error_pct = %.2f" [tcl::mathfunc::max {*}[dict get $errors setup]]]
    foreach name {hold_rise hold_fall} {
        puts "lost_$name = [lost $states $name]"
    }
    puts "lost = [lost $states {hold_rise hold_fall}]"

    # every D together
    lassign [dict get $together at] delays landed at_runs
    lassign [dict get $together margin] margin_delays margin_landed margin_runs
    set out [open [file join $dir setup_hold_together.txt] w]
    puts $out "flop run probe lead clock_to_q (ps from the clock arrival, every D together; fail: the flop missed D)"
    foreach {kind run_delays run_landed} [list at $delays $landed margin $margin_delays $margin_landed] {
        dict for {i leads} $run_landed {
            dict for {name lead} $leads {
                set delay [dict get $run_delays $i $name]
                puts $out [format "%d %s %s %.1f %s" $i $kind $name [expr {1e3 * $lead}] \
                    [expr {$delay eq "fail" ? $delay : [format %.1f [expr {1e3 * $delay}]]}]]
            }
        }
    }
    close $out
    puts "together_runs = [expr {$at_runs + $margin_runs}]"
    foreach name {setup_rise setup_fall} {
        puts [format "together_margin_%s_ps = %.1f" $name [expr {1e3 * [dict get $margin_landed 0 $name]}]]
    }
    puts "setup_lost = [missed $delays]"
    puts [format "together_push_out_pct = %.2f" \
        [push_out_pct $margin_delays $references [dict get $stated driver_delay]]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {setup_hold::main} message]} {
        puts stderr "setup_hold: $message"
        exit 1
    }
}
