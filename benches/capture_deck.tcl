#!/usr/bin/env tclsh
# Writes the capture deck: tclsh benches/capture_deck.tcl [INSTANCES] > benches/capture.sp

namespace eval capture {
    variable period 10.0
    variable first_edge 2.0
    variable edge 0.1
    variable setup 1.0
    variable high 4.9
    variable step_ps 50
    # CLK level of each pulse, and D at its edge. Pulse 0 only sets the
    # slave from its unknown power-up state; pulses 1 and 2 time both
    # values at vchar, pulses 3 and 4 capture both values 40 mV lower.
    variable pulses {
        {vchar 0}
        {vchar 1}
        {vchar 0}
        {vlow 1}
        {vlow 0}
    }
}

proc capture::ns {value} {
    return [format %gn $value]
}

proc capture::clock_source {pulses} {
    variable period
    variable first_edge
    variable edge
    variable high
    set points [list 0 0]
    set index 0
    foreach pulse $pulses {
        set level "{[lindex $pulse 0]}"
        set start [expr {$first_edge + $index * $period}]
        lappend points [ns $start] 0 [ns [expr {$start + $edge}]] $level \
            [ns [expr {$start + $high}]] $level [ns [expr {$start + $high + $edge}]] 0
        incr index
    }
    return "VCLK clk 0 pwl([join $points])"
}

proc capture::data_source {pulses} {
    variable period
    variable first_edge
    variable edge
    variable setup
    set points [list 0 [value_of [lindex $pulses 0 1]]]
    set previous [lindex $pulses 0 1]
    set index 0
    foreach pulse $pulses {
        set value [lindex $pulse 1]
        if {$index > 0 && $value != $previous} {
            set change [expr {$first_edge + $index * $period - $setup}]
            lappend points [ns $change] [value_of $previous] \
                [ns [expr {$change + $edge}]] [value_of $value]
        }
        set previous $value
        incr index
    }
    return "VD d 0 pwl([join $points])"
}

proc capture::value_of {bit} {
    return [expr {$bit ? "{vdd}" : 0}]
}

proc capture::stop_time {pulses} {
    variable period
    variable first_edge
    return [expr {$first_edge + [llength $pulses] * $period - 1.0}]
}

# Deck text below the title line, for the bench's pulses or others of the
# same form. The caller's netlist must define rcsff_1.
proc capture::body {instances {pulses ""}} {
    variable step_ps
    if {$pulses eq ""} {
        set pulses $::capture::pulses
    }
    set lines {}
    # KLU solves this deck in two thirds of the time of the default solver,
    # with the same delays to six digits.
    lappend lines \
        ".option klu" \
        ".param vlow = {vchar - 0.04}" \
        "VDD vdd 0 {vdd}" \
        [clock_source $pulses] \
        [data_source $pulses] \
        "" \
        ".subckt capture_flop clk d vdd q" \
        "X1 clk d 0 0 vdd vdd q qn rcsff_1" \
        "CQ q 0 5f" \
        "CQN qn 0 5f" \
        ".ends capture_flop" \
        ""
    set vectors {v(clk) v(d)}
    for {set i 0} {$i < $instances} {incr i} {
        lappend lines "XF$i clk d vdd q$i capture_flop"
        lappend vectors v(q$i)
    }
    lappend lines \
        "" \
        ".control" \
        "save [join $vectors]" \
        "tran ${step_ps}p [ns [stop_time $pulses]]" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata capture.txt [join $vectors]" \
        ".endc" \
        ".end"
    return [join $lines \n]
}

proc capture::deck {instances} {
    set title "* rcsff_1 capture under mismatch: $instances instances, ideal CLK edges to vchar and vchar - 40 mV"
    return "$title\n* Written by benches/capture_deck.tcl.\n[body $instances]\n"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set instances [expr {[llength $argv] ? [lindex $argv 0] : 64}]
    if {![string is integer -strict $instances] || $instances < 2} {
        puts stderr "capture_deck: INSTANCES must be a whole number of at least 2, not '$instances'"
        exit 1
    }
    puts -nonewline [capture::deck $instances]
}
