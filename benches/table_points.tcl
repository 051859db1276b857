#!/usr/bin/env tclsh
# rcsff_1's setup and hold at the readout block's operating points, between
# the tables' index points, against the tables as OpenSTA reads them

set table_points_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $table_points_root char spice.tcl]

namespace eval table_points {
    variable root $::table_points_root
    # A's slew from the block's clock buffer; X's transition into the row
    # moves by under 0.5 ps between 0.015 and 0.04 ns of it
    variable a_slew 0.03
    # D slews of the block's mux2_1 into one D pin
    variable data_slews {0.04 0.06 0.08}
    # Q and Q_N load, as in the constraint tables
    variable load 0.5f
    variable push_out 0.10
    variable rail_share 0.1
    variable max_step 0.02
    # Each copy of the flop takes a set edge, which captures the other value
    # with D settled, and then the tested edge. Times are CLK 50 % points.
    variable set_edge 0.5
    variable tested_edge 9.5
    variable high 4.0
    # A hold probe's D takes the value to be held this long after the set
    # edge's fall
    variable held_after 0.5
    # the reference copy has D this far from the tested edge, plus its ramp
    variable settled 4.0
    # Every search places this many copies in each run. The first run scans
    # half a scale about the Liberty value, the scale being the Liberty
    # value and at least 100 ps, and a hold scan reaches three quarters of
    # one and 0.2 ns past it. Each later run fills the bracket about the
    # last limit, until it is within the tolerance with figures at both
    # ends, which the needed value is read between, or a fifth of it.
    variable copies 12
    variable run_limit 4
    variable tolerance 0.01
    variable probes {
        hold_rise  {kind hold  value 1}
        hold_fall  {kind hold  value 0}
        setup_rise {kind setup value 1}
        setup_fall {kind setup value 0}
    }
}

proc table_points::environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set; table_points runs as signoff's command bench"
    }
    return $env($name)
}

proc table_points::range {count} {
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result $i
    }
    return $result
}

# Full ramp of an edge whose 20-80 % slew is given
proc table_points::ramp {slew} {
    return [expr {$slew / 0.6}]
}

# Liberty figures through benches/table_points_liberty.py
proc table_points::liberty {path} {
    variable root
    variable a_slew
    variable data_slews
    variable probes
    set script [file join $root benches table_points_liberty.py]
    if {[catch {exec python3 $script $path --a-slew $a_slew --d-slews {*}$data_slews 2>@1} text]} {
        error "Liberty figures of $path: $text"
    }
    set figures {}
    foreach line [split [string trim $text] \n] {
        if {![regexp {^(\S+) = (.+)$} $line -> name value]} {
            error "Liberty figures of $path: cannot read '$line'"
        }
        foreach item $value {
            if {![string is double -strict $item]} {
                error "Liberty figures of $path: cannot read '$line'"
            }
        }
        dict set figures $name $value
    }
    set names {clock_slew waveform_slew waveform waveform_times}
    foreach name [dict keys $probes] {
        foreach slew $data_slews {
            lappend names $name@[format %g $slew]
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "Liberty figures of $path: no $name"
        }
    }
    if {[llength [dict get $figures waveform]] != [llength [dict get $figures waveform_times]]} {
        error "Liberty figures of $path: the waveform's shares and times differ in count"
    }
    return $figures
}

# The searches, in a fixed order
proc table_points::searches {} {
    variable probes
    variable data_slews
    set result {}
    foreach name [dict keys $probes] {
        foreach slew $data_slews {
            lappend result [list $name $slew]
        }
    }
    return $result
}

proc table_points::deck {header netlist vdd} {
    variable copies
    variable load
    set lines [list \
        "* rcsff_1 setup and hold between the tables' index points" \
        ".include $header" \
        ".include $netlist" \
        ".option klu" \
        "VDD vdd 0 $vdd" \
        "VCLK clk 0 pwl(0 0 1 0)"]
    set count [expr {$copies + 1}]
    foreach i [range $count] {
        lappend lines \
            "VD$i d$i 0 pwl(0 0 1 0)" \
            "XF$i clk d$i 0 0 vdd vdd q$i qn$i rcsff_1" \
            "CQ$i q$i 0 $load" \
            "CQN$i qn$i 0 $load"
    }
    # only the outputs are read
    lappend lines ".save [join [lmap i [range $count] {string cat v(q$i)}]]" .end
    return [join $lines \n]
}

# Sources

# CLK: the Liberty waveform stretched so that its 20 % to 80 % takes the
# clock slew, to vedge, with its 50 % point on each edge; the fall is a
# straight ramp of the same slew
proc table_points::clock_points {liberty vedge} {
    variable set_edge
    variable tested_edge
    variable high
    set slew [dict get $liberty clock_slew]
    set scale [expr {$slew / [dict get $liberty waveform_slew]}]
    set shares [dict get $liberty waveform]
    set times [lmap t [dict get $liberty waveform_times] {expr {$t * $scale}}]
    set middle [measure::interpolate $shares $times 0.5]
    set ramp [ramp $slew]
    set points {0 0}
    foreach edge [list $set_edge $tested_edge] {
        foreach share $shares t $times {
            lappend points [expr {$edge + $t - $middle}] [expr {$share * $vedge}]
        }
        set fall [expr {$edge + $high - $ramp / 2.0}]
        if {$fall <= [lindex $points end-1]} {
            error "CLK falls before its rise has reached vedge"
        }
        lappend points $fall $vedge [expr {$fall + $ramp}] 0
    }
    return [format_points $points]
}


proc table_points::format_points {points} {
    return [concat {*}[lmap {t v} $points {list [format %.5fn $t] [format %.6g $v]}]]
}

# D of one copy: the moves are a list of {time value}, each the 50 % point
# of an ideal ramp of the slew
proc table_points::data_points {start moves slew vdd} {
    set ramp [ramp $slew]
    set points [list 0 [expr {$start * $vdd}]]
    foreach move $moves {
        lassign $move at value
        set begin [expr {$at - $ramp / 2.0}]
        if {$begin <= [lindex $points end-1]} {
            error "D moves at $at ns, too close to its move before"
        }
        lappend points $begin [lindex $points end] [expr {$begin + $ramp}] [expr {$value * $vdd}]
    }
    return [format_points $points]
}

# The D of a probe at offset x (hold: D after the tested edge, setup: D
# before it) and the value that the tested edge must capture
proc table_points::probe_data {name x slew vdd} {
    variable probes
    variable set_edge
    variable tested_edge
    variable high
    variable held_after
    set value [dict get $probes $name value]
    if {[dict get $probes $name kind] eq "hold"} {
        # the set edge takes the new value, the tested edge holds the other
        set moves [list [list [expr {$set_edge + $high + $held_after}] [expr {!$value}]] \
            [list [expr {$tested_edge + $x}] $value]]
        return [list [data_points $value $moves $slew $vdd] [expr {!$value}]]
    }
    set moves [list [list [expr {$tested_edge - $x}] $value]]
    return [list [data_points [expr {!$value}] $moves $slew $vdd] $value]
}

# Readings

# CLK to Q of one copy on the tested edge: from the CLK 50 % point to Q's
# last crossing of half VDD toward value in the high phase, or "fail" where
# Q is not then at value's rail. Q must hold the other value before the edge.
proc table_points::clock_to_q {wave copy value vdd} {
    variable tested_edge
    variable high
    variable rail_share
    set before [measure::value_at $wave v(q$copy) [expr {$tested_edge - 1.0}]]
    if {abs($before - (!$value) * $vdd) > $rail_share * $vdd} {
        error "copy $copy did not take [expr {!$value}] on the set edge"
    }
    set end [expr {$tested_edge + $high - 0.2}]
    if {abs([measure::value_at $wave v(q$copy) $end] - $value * $vdd) > $rail_share * $vdd} {
        return fail
    }
    set direction [expr {$value ? "rise" : "fall"}]
    set found ""
    for {set count 1} {![catch {measure::crossing $wave v(q$copy) [expr {$vdd / 2.0}] $direction $tested_edge $count} at]
            && $at <= $end} {incr count} {
        set found $at
    }
    if {$found eq ""} {
        return fail
    }
    return [expr {$found - $tested_edge}]
}

# CLK to Q less the push-out limit over the reference, above zero where it
# is pushed out further, or "fail"
proc table_points::figure {delay reference} {
    variable push_out
    if {$delay eq "fail"} {
        return fail
    }
    return [expr {$delay - (1.0 + $push_out) * $reference}]
}

proc table_points::bad {f} {
    return [expr {$f eq "fail" || $f > 0}]
}

# Search

# Offsets of the first run about the Liberty value. A falling D at
# ss_n40C_1v60 pushes Q out by 12 to 14 % for several hundred ps after the
# edge, so a hold scan reaches well past it.
proc table_points::scan {kind liberty} {
    set scale [expr {max(abs($liberty), 0.1)}]
    set low [expr {$liberty - 0.5 * $scale}]
    if {$kind eq "hold"} {
        set high [expr {$liberty + 0.75 * $scale + 0.2}]
    } else {
        set high [expr {$liberty + 0.5 * $scale}]
    }
    return [spread $low $high 1]
}

# count offsets evenly from low to high, with the ends (inside 1) or
# between them (inside 0)
proc table_points::spread {low high ends} {
    variable copies
    if {$ends} {
        set step [expr {($high - $low) / ($copies - 1)}]
        return [lmap i [range $copies] {expr {$low + $i * $step}}]
    }
    set step [expr {($high - $low) / ($copies + 1)}]
    return [lmap i [range $copies] {expr {$low + ($i + 1) * $step}}]
}

# The last limit among the probes, a list of {offset figure}: the greatest
# bad offset and the least good one after it. Either is "" where the
# probes are all on one side.
proc table_points::bracket {points} {
    set bad ""
    foreach point $points {
        if {[bad [lindex $point 1]] && ($bad eq "" || [lindex $point 0] > [lindex $bad 0])} {
            set bad $point
        }
    }
    set good ""
    foreach point $points {
        if {![bad [lindex $point 1]] && ($bad eq "" || [lindex $point 0] > [lindex $bad 0])
                && ($good eq "" || [lindex $point 0] < [lindex $good 0])} {
            set good $point
        }
    }
    return [list $bad $good]
}

# The offsets to ask for next, or "" once the bracket is within the
# tolerance. A scan all on one side moves on by its width.
proc table_points::next_offsets {points} {
    variable tolerance
    lassign [bracket $points] bad good
    set offsets [lsort -real [lmap point $points {lindex $point 0}]]
    set width [expr {[lindex $offsets end] - [lindex $offsets 0]}]
    if {$bad eq ""} {
        return [spread [expr {[lindex $offsets 0] - $width}] [lindex $offsets 0] 0]
    }
    if {$good eq ""} {
        return [spread [lindex $offsets end] [expr {[lindex $offsets end] + $width}] 0]
    }
    set width [expr {[lindex $good 0] - [lindex $bad 0]}]
    if {$width <= 0.2 * $tolerance || $width <= $tolerance && [lindex $bad 1] ne "fail"} {
        return ""
    }
    return [spread [lindex $bad 0] [lindex $good 0] 0]
}

# The needed offset: on the line between the bracket's ends where both
# have a figure, else its good end
proc table_points::needed {points} {
    lassign [bracket $points] bad good
    if {$bad eq "" || $good eq ""} {
        error "the probes do not bracket a limit"
    }
    lassign $good x_good f_good
    lassign $bad x_bad f_bad
    if {$f_bad eq "fail"} {
        return $x_good
    }
    return [expr {$x_good - $f_good * ($x_bad - $x_good) / ($f_bad - $f_good)}]
}

# How far the needed value lies past the Liberty value, in percent of the
# larger of the Liberty value and 40 ps; 5 % of 40 ps is 2 ps
proc table_points::error_pct {needed stated} {
    return [expr {100.0 * ($needed - $stated) / max(abs($stated), 0.04)}]
}

# Runs

# One run of a search: the reference copy and one copy at each offset.
# Returns the reference CLK to Q and a list of {offset figure}.
proc table_points::run {session vdd clock search offsets} {
    variable settled
    variable tested_edge
    variable high
    variable max_step
    lassign $search name slew
    spice::pwl $session vclk $clock
    set values {}
    set copy 0
    foreach x [concat [list [expr {$settled + [ramp $slew]}]] $offsets] {
        lassign [probe_data $name $x $slew $vdd] points value
        spice::pwl $session vd$copy $points
        lappend values $value
        incr copy
    }
    set stop [expr {$tested_edge + $high + 1.0}]
    set vectors [lmap i [range $copy] {string cat v(q$i)}]
    set wave [spice::transient $session [expr {$stop * 1e-9}] [expr {$max_step * 1e-9}] $vectors]
    dict set wave time [lmap t [dict get $wave time] {expr {$t * 1e9}}]

    set reference [clock_to_q $wave 0 [lindex $values 0] $vdd]
    if {$reference eq "fail"} {
        error "[join $search " at D slew "]: no capture with D settled"
    }
    set points {}
    foreach x $offsets copy [range [llength $offsets]] {
        incr copy
        lappend points [list $x [figure [clock_to_q $wave $copy [lindex $values $copy] $vdd] $reference]]
    }
    return [list $reference $points]
}

# Each search in turn, run after run until it has closed. Returns each
# search's probes and the number of runs.
proc table_points::measure {session vdd vedge liberty trace} {
    variable probes
    variable run_limit
    set clock [clock_points $liberty $vedge]
    set found {}
    set total 0
    foreach search [searches] {
        lassign $search name slew
        set offsets [scan [dict get $probes $name kind] [dict get $liberty $name@[format %g $slew]]]
        set points {}
        for {set count 1} {1} {incr count} {
            lassign [run $session $vdd $clock $search $offsets] reference probed
            foreach point $probed {
                lassign $point x f
                puts $trace [format "%d %s %g %.5f %s %.1f" $count {*}$search $x \
                    [expr {$f eq "fail" ? $f : [format %.5f $f]}] [expr {1e3 * $reference}]]
            }
            set points [concat $points $probed]
            set offsets [next_offsets $points]
            if {$offsets eq ""} {
                break
            }
            if {$count >= $run_limit} {
                error "[join $search " at D slew "]: no close within $run_limit runs"
            }
        }
        dict set found $search $points
        incr total $count
    }
    return [list $found $total]
}

proc table_points::main {} {
    variable root
    variable probes
    variable data_slews
    set corner [environment SIGNOFF_CORNER]
    set dir [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set vdd [environment SIGNOFF_VDD]
    set vedge [environment SIGNOFF_VEDGE]
    set liberty [liberty [file join $root lib hapuf__$corner.lib]]

    file mkdir [file join $dir runs]
    set out [open [file join $dir runs table_points.sp] w]
    puts $out [deck $header $netlist $vdd]
    close $out
    set session [spice::open_session [file join $dir runs] table_points.sp]
    set trace [open [file join $dir table_points_probes.txt] w]
    puts $trace "run probe d_slew offset figure reference (ns from the CLK 50 % point, setup is D before it;\
        the figure is CLK to Q less 1.1 times the reference in ns, or fail; the reference in ps)"
    try {
        lassign [measure $session $vdd $vedge $liberty $trace] found runs
    } on error {message options} {
        catch {spice::close_session $session}
        close $trace
        return -options $options $message
    }
    spice::close_session $session
    close $trace

    puts [format "clock_slew_ps = %.2f" [expr {1e3 * [dict get $liberty clock_slew]}]]
    puts "runs = $runs"
    set errors {hold {} setup {}}
    foreach search [searches] {
        lassign $search name slew
        set key [format "%s_%03.0f" $name [expr {1e3 * $slew}]]
        set needed [needed [dict get $found $search]]
        set stated [dict get $liberty $name@[format %g $slew]]
        puts [format "%s_ps = %.1f" $key [expr {1e3 * $needed}]]
        puts [format "liberty_%s_ps = %.1f" $key [expr {1e3 * $stated}]]
        dict lappend errors [dict get $probes $name kind] [error_pct $needed $stated]
    }
    puts [format "hold_error_pct = %.2f" [tcl::mathfunc::max {*}[dict get $errors hold]]]
    puts [format "setup_error_pct = %.2f" [tcl::mathfunc::max {*}[dict get $errors setup]]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {table_points::main} message]} {
        puts stderr "table_points: $message"
        exit 1
    }
}
