# A made-up row for benches/setup_hold.tcl's measurement, in place of
# ngspice. The clock buffer delays the source by a_delay; flop i's CLK
# comes clock_delay after A's 50 % point and skew times i later; D reaches
# the pin d_delay after its source, and land later still when it moves in
# the nanosecond after the flop's clock. A flop takes D settled with
# clock-to-Q reference; D that moves x after its clock (hold) or x before it
# (setup) pushes Q out by 10 % exactly at x = limit, and more toward the
# middle of the window between the two limits, where the flop's choice
# between the old and the new D changes and Q settles late.

namespace eval fake {
    variable a_delay 0.1
    variable a_ramp 0.05
    variable clock_delay 0.4
    variable skew 0.001
    variable d_delay {rise 0.2 fall 0.25}
    variable d_ramp 0.06
    variable kick 0.015
    variable reference {rise 0.5 fall 0.6}
    variable limit {hold_rise 0.3 hold_fall 0.4 setup_rise -0.1 setup_fall -0.05}
    variable step 0.02
    variable stated {driver_delay 0.4 clock_slew 0.2 hold_rise 0.21 hold_fall 0.5 setup_rise -0.08 setup_fall 0.0}
    variable runs 0
    variable vdd 1.8
}

proc spice::pwl {session source points} {
    set ::fake::source($source) [lmap {t v} $points {list [string trimright $t n] $v}]
}

proc setup_hold::liberty {path a_slew d_rise d_fall} {
    return $::fake::stated
}

# The source's level at a time, linear between points
proc fake::at {points t} {
    set previous [lindex $points 0]
    foreach point [lrange $points 1 end] {
        lassign $previous t0 v0
        lassign $point t1 v1
        if {$t <= $t1} {
            if {$t <= $t0 || $t1 == $t0} {
                return [expr {$t <= $t0 ? $v0 : $v1}]
            }
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
        set previous $point
    }
    return [lindex $points end 1]
}

# The 50 % points of a source's moves, each with its new level
proc fake::moves {points} {
    set result {}
    set previous [lindex $points 0]
    foreach point [lrange $points 1 end] {
        lassign $previous t0 v0
        lassign $point t1 v1
        if {$v0 != $v1} {
            lappend result [list [expr {0.5 * ($t0 + $t1)}] [expr {$v1 > $v0}]]
        }
        set previous $point
    }
    return $result
}

proc fake::ramp {moves start ramp vdd} {
    set points [list [list -1.0 [expr {$start * $vdd}]]]
    foreach move $moves {
        lassign $move t value
        lappend points [list [expr {$t - $ramp / 2.0}] [expr {(1 - $value) * $vdd}]] [list [expr {$t + $ramp / 2.0}] [expr {$value * $vdd}]]
    }
    return $points
}

proc spice::transient {session stop step vectors} {
    set flops $::setup_hold::flops
    set vdd $::fake::vdd
    incr ::fake::runs
    set stop [expr {$stop * 1e9}]
    set a_moves [lmap move [fake::moves $::fake::source(vin)] {list [expr {[lindex $move 0] + $::fake::a_delay}] [lindex $move 1]}]
    set rises [lmap move $a_moves {expr {[lindex $move 1] ? [lindex $move 0] : [continue]}}]
    set wave [dict create]
    set grid {}
    for {set t 0.0} {$t <= $stop} {set t [expr {$t + $::fake::step}]} {
        lappend grid $t
    }
    dict set wave time $grid
    set a [fake::ramp $a_moves 0 $::fake::a_ramp $vdd]
    dict set wave v(a) [lmap t $grid {fake::at $a $t}]
    for {set i 0} {$i < $flops} {incr i} {
        set source $::fake::source(vd$i)
        set start [expr {[lindex $source 0 1] > $vdd / 2.0}]
        set tc_list [lmap rise $rises {expr {$rise + $::fake::clock_delay + $i * $::fake::skew}}]
        set pin {}
        foreach move [fake::moves $source] {
            lassign $move t value
            set t [expr {$t + [dict get $::fake::d_delay [expr {$value ? "rise" : "fall"}]]}]
            foreach tc $tc_list {
                if {$t > $tc && $t < $tc + 1.0} {
                    set t [expr {$t + $::fake::kick}]
                }
            }
            lappend pin [list $t $value]
        }
        set d [fake::ramp $pin $start $::fake::d_ramp $vdd]
        dict set wave v(d$i) [lmap t $grid {fake::at $d $t}]
        set q [fake::q $pin $start $tc_list $vdd]
        dict set wave v(q$i) [lmap t $grid {fake::at $q $t}]
    }
    dict set wave time [lmap t $grid {expr {$t * 1e-9}}]
    return $wave
}

# Q of one flop: the points of its piecewise-linear wave. A move of D
# tau after the flop's clock is taken if tau lies before the middle of the
# window from minus its setup to its hold, and not taken after it; either
# way Q is pushed out by 10 % at the window's edge, and more toward the
# middle.
proc fake::q {pin start clocks vdd} {
    variable reference
    variable limit
    set value $start
    set moves {}
    foreach tc $clocks {
        set d $start
        set move ""
        foreach candidate $pin {
            lassign $candidate t v
            if {$t <= $tc - 2.0} {
                set d $v
            } elseif {$t < $tc + 2.0 && $move eq ""} {
                set move $candidate
            }
        }
        set new $d
        set delay [dict get $reference [expr {$d ? "rise" : "fall"}]]
        if {$move ne ""} {
            lassign $move t v
            set sense [expr {$v ? "rise" : "fall"}]
            set setup [expr {-[dict get $limit setup_$sense]}]
            set hold [dict get $limit hold_$sense]
            set middle [expr {0.5 * ($setup + $hold)}]
            set tau [expr {$t - $tc}]
            if {$tau < $middle} {
                set new $v
                set push [expr {0.1 * ($middle - $setup) / max($middle - $tau, 1e-6)}]
            } else {
                set push [expr {0.1 * ($hold - $middle) / max($tau - $middle, 1e-6)}]
            }
            # next to the middle Q settles only after the high phase
            set delay [expr {[dict get $reference [expr {$new ? "rise" : "fall"}]] * (1 + min($push, 8.0))}]
        }
        if {$new != $value} {
            lappend moves [list [expr {$tc + $delay}] $new]
            set value $new
        }
    }
    return [ramp $moves $start 0.05 $vdd]
}
