# A made-up flop for benches/table_points.tcl's measurement, in place of
# ngspice. Each copy takes D settled with clock-to-Q reference. D that moves
# x after the tested edge (hold) or x before it (setup) pushes Q out by 10 %
# exactly at x = limit, by 1 ps more for each ps closer to the edge, and
# the flop takes the wrong value 100 ps before the limit. A falling D's
# hold has a plateau pushed out by 13 % for 300 ps before its limit, with
# 30 ps of slope down to 10 %. Each limit grows by the D slew.

namespace eval fake {
    variable reference 1.0
    variable limit {hold_rise 0.4 hold_fall 0.9 setup_rise -0.35 setup_fall -0.3}
    variable ramp 0.1
    variable step 0.005
    variable vdd 1.6
    variable liberty {
        clock_slew 0.2 waveform_slew 0.2 waveform {0 0.2 0.5 0.8 1} waveform_times {0 0.1 0.15 0.3 1.0}
    }
    foreach slew $::table_points::data_slews {
        foreach {name value} {hold_rise 0.38 hold_fall 0.6 setup_rise -0.33 setup_fall -0.32} {
            dict set liberty $name@[format %g $slew] $value
        }
    }
}

proc spice::pwl {session source points} {
    set ::fake::source($source) [lmap {t v} $points {list [string trimright $t n] $v}]
}

# Clock-to-Q of a probe at offset x, or fail
proc fake::delay {name slew x} {
    variable reference
    set limit [expr {[dict get $fake::limit $name] + $slew}]
    if {$x < $limit - 0.1} {
        return fail
    }
    if {$x >= $limit} {
        return [expr {max($reference, $reference * 1.1 - ($x - $limit))}]
    }
    if {$name eq "hold_fall" && $x < $limit - 0.03} {
        if {$x >= $limit - 0.3} {
            return [expr {1.13 * $reference}]
        }
        return fail
    }
    if {$name eq "hold_fall"} {
        return [expr {$reference * (1.1 + ($limit - $x))}]
    }
    return [expr {$reference * 1.1 + ($limit - $x)}]
}

proc fake::at {points t} {
    set previous [lindex $points 0]
    foreach point [lrange $points 1 end] {
        lassign $previous t0 v0
        lassign $point t1 v1
        if {$t <= $t1} {
            if {$t <= $t0} {
                return $v0
            }
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
        set previous $point
    }
    return [lindex $points end 1]
}

# The probe that a copy's D makes: hold when D moves twice, setup when
# once; its sense from D's last move, and its slew from that move's ramp
proc fake::probe {points} {
    set moves {}
    set previous [lindex $points 0]
    foreach point [lrange $points 1 end] {
        lassign $previous t0 v0
        lassign $point t1 v1
        if {$v0 != $v1} {
            lappend moves [list [expr {0.5 * ($t0 + $t1)}] [expr {$v1 > $v0}] [expr {0.6 * ($t1 - $t0)}]]
        }
        set previous $point
    }
    lassign [lindex $moves end] at rises slew
    set kind [expr {[llength $moves] == 2 ? "hold" : "setup"}]
    set name [string cat $kind _ [expr {$rises ? "rise" : "fall"}]]
    set edge $::table_points::tested_edge
    return [list $name [expr {round($slew * 1e4) / 1e4}] [expr {$kind eq "hold" ? $at - $edge : $edge - $at}]]
}

proc spice::transient {session stop step vectors} {
    set stop [expr {$stop * 1e9}]
    set grid {}
    for {set k 0} {$k * $::fake::step <= $stop} {incr k} {
        lappend grid [expr {$k * $::fake::step}]
    }
    set wave [dict create time [lmap t $grid {expr {$t * 1e-9}}]]
    for {set copy 0} {$copy <= $::table_points::copies} {incr copy} {
        set d $::fake::source(vd$copy)
        set before [expr {[fake::at $d $::table_points::set_edge] > $::fake::vdd / 2.0}]
        lassign [fake::probe $d] name slew x
        set delay [fake::delay $name $slew $x]
        set q [list [list 0 [expr {$before * $::fake::vdd}]]]
        if {$delay ne "fail"} {
            set at [expr {$::table_points::tested_edge + $delay - $::fake::ramp / 2.0}]
            lappend q [list $at [expr {$before * $::fake::vdd}]] \
                [list [expr {$at + $::fake::ramp}] [expr {(1 - $before) * $::fake::vdd}]]
        }
        dict set wave v(q$copy) [lmap t $grid {fake::at $q $t}]
    }
    return $wave
}
