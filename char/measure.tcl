# Waveform measurements for characterisation: crossings, slews, charge and
# the constraint search. Waveforms are dicts of equal-length lists keyed by
# vector name, with the time axis under "time".

namespace eval measure {}

# wrdata writes, for every vector, a time column and a value column. All
# vectors of one analysis share the time axis, so the first column serves.
proc measure::read_file {path missing} {
    if {![file readable $path]} {
        error $missing
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc measure::read_wrdata {path names} {
    set text [read_file $path "measure: no waveform file $path"]
    # ngspice ends every line, as benches/wrdata.py expects too, so a last
    # line without its end was cut off, perhaps inside a number
    if {$text ne "" && [string index $text end] ne "\n"} {
        error "measure: $path ends inside a line, so the file was cut off"
    }
    set columns [expr {2 * [llength $names]}]
    set time {}
    foreach name $names {
        set values($name) {}
    }
    set row 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            error "measure: $path line $row has [llength $fields] fields, expected $columns"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field] || [string match -nocase *inf* $field]} {
                error "measure: $path line $row holds '$field', not a number"
            }
        }
        # Time must rise on every line, as in benches/wrdata.py. A whole
        # `make char` run wrote no repeated point, so a repeat means a
        # damaged or joined file.
        set t [lindex $fields 0]
        if {[llength $time] > 0 && $t < [lindex $time end]} {
            error "measure: $path line $row goes back in time"
        }
        if {[llength $time] > 0 && $t == [lindex $time end]} {
            error "measure: $path line $row repeats the time of the line before"
        }
        lappend time $t
        set index 1
        foreach name $names {
            lappend values($name) [lindex $fields $index]
            incr index 2
        }
    }
    if {[llength $time] < 2} {
        error "measure: $path holds fewer than two points"
    }
    set wave [dict create time $time]
    foreach name $names {
        dict set wave $name $values($name)
    }
    return $wave
}

# Time at which a vector crosses level in the given direction (rise or
# fall), the count-th time after from. Linear between points.
proc measure::crossing {wave name level direction {from 0.0} {count 1}} {
    if {$direction ni {rise fall}} {
        error "measure: direction must be rise or fall, not '$direction'"
    }
    set time [dict get $wave time]
    set values [dict get $wave $name]
    set seen 0
    for {set i 1} {$i < [llength $time]} {incr i} {
        set t1 [lindex $time $i]
        if {$t1 <= $from} {
            continue
        }
        set t0 [lindex $time $i-1]
        set v0 [lindex $values $i-1]
        set v1 [lindex $values $i]
        if {$direction eq "rise"} {
            set crosses [expr {$v0 < $level && $v1 >= $level}]
        } else {
            set crosses [expr {$v0 > $level && $v1 <= $level}]
        }
        if {!$crosses} {
            continue
        }
        set t [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        if {$t < $from} {
            continue
        }
        if {[incr seen] == $count} {
            return $t
        }
    }
    error "measure: $name does not $direction through $level after $from"
}

# 20 % to 80 % of a swing from low to high, in the edge's direction, for
# the first edge after from
proc measure::slew {wave name low high direction {from 0.0}} {
    set lower [expr {$low + 0.2 * ($high - $low)}]
    set upper [expr {$low + 0.8 * ($high - $low)}]
    if {$direction eq "rise"} {
        set start [crossing $wave $name $lower rise $from]
        set end [crossing $wave $name $upper rise $start]
    } else {
        set start [crossing $wave $name $upper fall $from]
        set end [crossing $wave $name $lower fall $start]
    }
    return [expr {$end - $start}]
}

# Linear between points of a curve, held at its ends
proc measure::interpolate {xs ys x} {
    if {$x <= [lindex $xs 0]} {
        return [lindex $ys 0]
    }
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set x1 [lindex $xs $i]
        if {$x <= $x1} {
            set x0 [lindex $xs $i-1]
            set y0 [lindex $ys $i-1]
            return [expr {$y0 + ([lindex $ys $i] - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    return [lindex $ys end]
}

# Value of a vector at a time, linear between points
proc measure::value_at {wave name at} {
    set time [dict get $wave time]
    set values [dict get $wave $name]
    if {$at < [lindex $time 0] || $at > [lindex $time end]} {
        error "measure: $at is outside the record of $name"
    }
    for {set i 1} {$i < [llength $time]} {incr i} {
        set t1 [lindex $time $i]
        if {$t1 >= $at} {
            set t0 [lindex $time $i-1]
            set v0 [lindex $values $i-1]
            set v1 [lindex $values $i]
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
        }
    }
}

# Trapezoidal integral of a vector from start to end
proc measure::integral {wave name start end} {
    if {$end <= $start} {
        error "measure: empty window $start to $end"
    }
    set time [dict get $wave time]
    if {$start < [lindex $time 0] || $end > [lindex $time end]} {
        error "measure: window $start to $end is outside the record of $name"
    }
    set values [dict get $wave $name]
    set sum 0.0
    set previous_t $start
    set previous_v [value_at $wave $name $start]
    for {set i 0} {$i < [llength $time]} {incr i} {
        set t [lindex $time $i]
        if {$t <= $start} {
            continue
        }
        if {$t >= $end} {
            break
        }
        set v [lindex $values $i]
        set sum [expr {$sum + 0.5 * ($v + $previous_v) * ($t - $previous_t)}]
        set previous_t $t
        set previous_v $v
    }
    set v [value_at $wave $name $end]
    return [expr {$sum + 0.5 * ($v + $previous_v) * ($end - $previous_t)}]
}

# Bracketed secant search for the root of a monotonic figure. evaluate is
# a command that takes x and returns a figure whose sign tells on which side
# of the root x lies, or the word "fail" when the cell did not work there,
# which counts as the side of bad. good and bad are x values known to lie
# on either side. Regula falsi with the Illinois step keeps the bracket;
# a failed point halves it. Stops when the bracket is narrower than
# tolerance or a good point's figure is within close of zero, or after
# limit evaluations, which is an error.
# The figures at the two starts may be passed in when they are known.
proc measure::search {evaluate good bad tolerance limit {close 0.0} {f_good ""} {f_bad ""}} {
    set count 0
    if {$f_good eq ""} {
        set f_good [{*}$evaluate $good]
        incr count
    }
    if {$f_good eq "fail" || $f_good > 0} {
        error "measure: search start $good is not on the good side ($f_good)"
    }
    if {$f_bad eq ""} {
        set f_bad [{*}$evaluate $bad]
        incr count
    }
    if {$f_bad ne "fail" && $f_bad <= 0} {
        error "measure: search start $bad is not on the bad side ($f_bad)"
    }
    set side ""
    while {abs($good - $bad) > $tolerance && $f_good < -$close} {
        if {[incr count] > $limit} {
            error "measure: search did not close within $limit evaluations (bracket $good to $bad)"
        }
        if {$f_bad eq "fail"} {
            set x [expr {0.5 * ($good + $bad)}]
        } else {
            set x [expr {$good - $f_good * ($bad - $good) / ($f_bad - $f_good)}]
            # keep the step inside the bracket, away from its ends
            set span [expr {$bad - $good}]
            set share [expr {($x - $good) / $span}]
            if {$share < 0.05 || $share > 0.95} {
                set x [expr {$good + ($share < 0.05 ? 0.05 : 0.95) * $span}]
            }
        }
        set f [{*}$evaluate $x]
        if {$f eq "fail" || $f > 0} {
            set bad $x
            set f_bad $f
            if {$side eq "bad" && $f_good ne "fail"} {
                set f_good [expr {0.5 * $f_good}]
            }
            set side bad
        } else {
            set good $x
            set f_good $f
            if {$side eq "good" && $f_bad ne "fail"} {
                set f_bad [expr {0.5 * $f_bad}]
            }
            set side good
        }
    }
    return $good
}

# Widens a guessed bracket until good lies on the good side and bad on the
# bad one. A start found on the wrong side becomes the other end, and the
# step doubles each time. Returns good, its figure, bad and its figure;
# more than limit evaluations is an error.
proc measure::bracket {evaluate good bad limit} {
    set step [expr {$good - $bad}]
    if {$step == 0} {
        error "measure: bracket of zero width at $good"
    }
    set count 0
    set f_good [{*}$evaluate $good]
    while {$f_good eq "fail" || $f_good > 0} {
        if {[incr count] >= $limit} {
            error "measure: no good side found within $limit evaluations (last $good)"
        }
        set bad $good
        set f_bad $f_good
        set step [expr {2.0 * $step}]
        set good [expr {$good + $step}]
        set f_good [{*}$evaluate $good]
    }
    if {![info exists f_bad]} {
        set f_bad [{*}$evaluate $bad]
        incr count
    }
    set step [expr {$bad - $good}]
    while {$f_bad ne "fail" && $f_bad <= 0} {
        if {[incr count] >= $limit} {
            error "measure: no bad side found within $limit evaluations (last $bad)"
        }
        set good $bad
        set f_good $f_bad
        set step [expr {2.0 * $step}]
        set bad [expr {$bad + $step}]
        set f_bad [{*}$evaluate $bad]
    }
    return [list $good $f_good $bad $f_bad]
}
