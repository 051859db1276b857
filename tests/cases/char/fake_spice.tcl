# Ideal flop and clock driver in place of an ngspice session for char/flop.tcl and char/buffer.tcl

namespace eval fake {
    variable vdd 1.8
    # CLK or A 50 % to the output's 50 %, and the output's full ramp, in ns
    variable delay 0.2
    variable ramp 0.05
    # flop: Q's levels over VDD, the shortest CLK high and low pulses,
    # 50 % to 50 %, that let an edge capture, and the edges (from 0) on
    # which Q flips whatever D holds
    variable high 1.0
    variable low 0.0
    variable shortest_high 0.0
    variable shortest_low 0.0
    variable stray {}
    # driver: X's DC level in V, and the levels it falls to and rises to
    # over that
    variable top 1.1
    variable floor 0.0
    variable settle 1.0
    # every CLK pulse a run asked for, as {kind width ramp}
    variable pulses {}
    variable sources
}

proc spice::alter {session device value} {}

proc spice::pwl {session source points} {
    set fake::sources($source) [lmap value $points {string trimright $value n}]
}

proc spice::transient {session stop step vectors} {
    set stop [expr {$stop * 1e9}]
    set step [expr {$step * 1e9}]
    set times {}
    for {set i 0} {$i * $step <= $stop} {incr i} {
        lappend times [expr {$i * $step}]
    }
    if {[info exists fake::sources(vclk)]} {
        set wave [fake::flop $times]
    } else {
        set wave [fake::driver $times]
    }
    dict set wave time [lmap t $times {expr {$t * 1e-9}}]
    return $wave
}

# Values of a pwl list at ascending times, held flat past either end
proc fake::sample {points times} {
    set result {}
    set index 0
    set count [expr {[llength $points] / 2}]
    foreach t $times {
        while {$index < $count - 1 && [lindex $points [expr {2 * $index + 2}]] < $t} {
            incr index
        }
        lassign [lrange $points [expr {2 * $index}] [expr {2 * $index + 3}]] t0 v0 t1 v1
        if {$t1 eq "" || $t <= $t0} {
            lappend result $v0
        } elseif {$t >= $t1} {
            lappend result $v1
        } else {
            lappend result [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    return $result
}

# Crossings of half the highest value, as {direction time ramp}
proc fake::crossings {points} {
    set level [expr {[tcl::mathfunc::max {*}[lmap {t v} $points {set v}]] / 2.0}]
    set result {}
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$v0 < $level && $v1 >= $level} {
            lappend result [list rise [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}] [expr {$t1 - $t0}]]
        } elseif {$v0 > $level && $v1 <= $level} {
            lappend result [list fall [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}] [expr {$t1 - $t0}]]
        }
    }
    return $result
}

# An output that moves from one level to another, centred delay after each
# change time
proc fake::output {start changes} {
    variable delay
    variable ramp
    set points [list 0 $start]
    set level $start
    foreach {at next} $changes {
        set middle [expr {$at + $delay}]
        lappend points [expr {$middle - $ramp / 2.0}] $level [expr {$middle + $ramp / 2.0}] $next
        set level $next
    }
    return $points
}

proc fake::flop {times} {
    variable sources
    variable vdd
    variable high
    variable low
    variable shortest_high
    variable shortest_low
    variable stray
    variable pulses
    set edges [crossings $sources(vclk)]
    set state 0
    set changes {}
    set previous_fall ""
    set edge 0
    foreach crossing $edges next [lrange $edges 1 end] {
        lassign $crossing direction at ramp
        if {$direction eq "fall"} {
            set previous_fall $at
            continue
        }
        set wide 1
        if {$next ne ""} {
            set width [expr {[lindex $next 1] - $at}]
            lappend pulses [list high $width $ramp]
            set wide [expr {$width >= $shortest_high}]
        }
        if {$previous_fall ne ""} {
            set width [expr {$at - $previous_fall}]
            lappend pulses [list low $width $ramp]
            set wide [expr {$wide && $width >= $shortest_low}]
        }
        set value [expr {[lindex [sample $sources(vd) [list $at]] 0] > $vdd / 2.0}]
        if {$edge in $stray} {
            set value [expr {!$state}]
        } elseif {!$wide} {
            set value $state
        }
        if {$value != $state} {
            lappend changes $at [expr {$value ? $high * $vdd : $low * $vdd}]
            set state $value
        }
        incr edge
    }
    set q [sample [output [expr {$low * $vdd}] $changes] $times]
    set count [llength $times]
    return [dict create \
        v(clk) [sample $sources(vclk) $times] \
        v(d) [sample $sources(vd) $times] \
        v(q) $q \
        v(qn) [lmap value $q {expr {($high + $low) * $vdd - $value}}] \
        i(vpwr) [lrepeat $count -1e-6] \
        i(vpb) [lrepeat $count 0.0] \
        i(vclk) [lrepeat $count 0.0] \
        i(vd) [lrepeat $count 0.0]]
}

proc fake::driver {times} {
    variable sources
    variable top
    variable floor
    variable settle
    set changes {}
    foreach crossing [crossings $sources(va)] {
        lassign $crossing direction at
        lappend changes $at [expr {$direction eq "rise" ? $settle * $top : $floor * $top}]
    }
    set count [llength $times]
    return [dict create \
        v(a) [sample $sources(va) $times] \
        v(x) [sample [output $top $changes] $times] \
        i(vpwr) [lrepeat $count -1e-6] \
        i(vpb) [lrepeat $count 0.0] \
        i(va) [lrepeat $count 0.0]]
}
