#!/usr/bin/env tclsh
# One table of a reduced-swing clock driver at one corner:
#   tclsh char/buffer.tcl CELL CORNER TABLE OUTDIR
# TABLE is X, pins or leakage. The result is a dict in OUTDIR/TABLE.dict.

set here [file dirname [file normalize [info script]]]
source [file join $here corners.tcl]
source [file join $here spice.tcl]

namespace eval buffer {
    variable root [file dirname $here]
    variable slews {0.01 0.035 0.12 0.43 1.5}
    variable loads {0.0005 0.004 0.02 0.08 0.3}
    # X creeps over its last tens of mV for several ns under its bleeder,
    # so each phase is long enough for the level and the load's charge.
    variable phase 20.0
    # a 20 ps step reads a 44 ps fall as 47 ps
    variable max_step 0.005
    variable reach 5.4
}

proc buffer::fail {message} {
    puts stderr "buffer: $message"
    exit 1
}

proc buffer::ramp {slew} {
    return [expr {$slew / 0.6}]
}

# Port order of the extracted subcircuit, so that the instance line
# follows whatever order the schematic gives
proc buffer::ports {netlist cell} {
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> ports]} {
        error "$netlist has no subcircuit $cell"
    }
    return [regexp -all -inline {\S+} $ports]
}

proc buffer::netlist {cell} {
    variable root
    set netlist [file join $root build extracted $cell.spice]
    if {![file readable $netlist]} {
        error "no extracted netlist $netlist (run make extract)"
    }
    return $netlist
}

proc buffer::instance {name cell netlist nodes} {
    set line [list $name]
    foreach port [ports $netlist $cell] {
        if {![dict exists $nodes $port]} {
            error "$cell has port $port, which the bench does not drive"
        }
        lappend line [dict get $nodes $port]
    }
    return [join [concat $line $cell]]
}

proc buffer::deck {cell setup} {
    set netlist [netlist $cell]
    set vdd [dict get $setup vdd]
    return [join [list \
        "* $cell characterisation at [dict get $setup name]" \
        ".lib [corners::model_lib] [dict get $setup process]" \
        ".include $netlist" \
        ".temp [dict get $setup temp]" \
        ".option klu" \
        "VPWR vpwr 0 $vdd" \
        "VPB vpb 0 $vdd" \
        "VA a 0 pwl(0 0 1 0)" \
        [instance X1 $cell $netlist {A a X x VGND 0 VNB 0 VPB vpb VPWR vpwr}] \
        "CX x 0 1f" \
        ".save v(a) v(x) i(vpwr) i(vpb) i(va)" \
        ".end"] \n]
}

# A starts high, so that X starts at its DC level under the bleeder, then
# falls and rises again once X has settled low. Returns the wave and the
# 50 % times of A's fall and rise.
proc buffer::run {session setup slew} {
    variable phase
    variable max_step
    set vdd [dict get $setup vdd]
    set full [ramp $slew]
    set points [list 0 $vdd]
    set middles {}
    set level $vdd
    foreach edge {1 2} {
        set middle [expr {$edge * $phase}]
        lappend middles $middle
        set start [expr {$middle - $full / 2.0}]
        set next [expr {$level ? 0 : $vdd}]
        lappend points [format %.6gn $start] $level [format %.6gn [expr {$start + $full}]] $next
        set level $next
    }
    lappend points [format %.6gn [expr {10.0 * $phase}]] $level
    spice::pwl $session va $points
    set stop [expr {3.0 * $phase}]
    set wave [spice::transient $session [expr {$stop * 1e-9}] [expr {$max_step * 1e-9}] {v(a) v(x) i(vpwr) i(vpb) i(va)}]
    dict set wave time [lmap t [dict get $wave time] {expr {$t * 1e9}}]
    dict set wave supply [lmap a [dict get $wave i(vpwr)] b [dict get $wave i(vpb)] {expr {-($a + $b)}}]
    return [list $wave $middles]
}

# Supply energy in pJ over a window, less the current at its end, which
# is the bleeder's while X is high
proc buffer::energy {wave vdd start end} {
    set quiet [expr {[measure::integral $wave supply [expr {$end - 0.5}] $end] / 0.5}]
    set charge [measure::integral $wave supply $start $end]
    return [expr {$vdd * ($charge - $quiet * ($end - $start)) * 1e3}]
}

# X has no sharp top: under its bleeder it creeps over its last tens of mV
# for several ns. A rise is therefore measured on the level that X holds a
# settling time after A's 50 % point, taken as reach times the delay plus
# the transition, which the loop finds together. A fall starts from the DC
# level. The loop starts from the record's last level.
proc buffer::rise_on_own_level {wave input_mid {name v(x)}} {
    variable reach
    set level [lindex [dict get $wave $name] end]
    for {set pass 0} {$pass < 4} {incr pass} {
        set output_mid [measure::crossing $wave $name [expr {$level / 2.0}] rise $input_mid]
        set delay [expr {$output_mid - $input_mid}]
        set transition [measure::slew $wave $name 0 $level rise $input_mid]
        set level [measure::value_at $wave $name [expr {$input_mid + $reach * ($delay + $transition)}]]
    }
    return [list $delay $transition $level]
}

# Delay and transition of X on its own swing, and X's energy, over slew
# and load. The load that X charges draws C VDD times its level from the
# supply.
proc buffer::output_table {session setup} {
    variable slews
    variable loads
    variable phase
    set vdd [dict get $setup vdd]
    foreach key {cell_rise cell_fall rise_transition fall_transition power_rise power_fall} {
        set table($key) {}
    }
    foreach slew $slews {
        foreach key {cell_rise cell_fall rise_transition fall_transition power_rise power_fall} {
            set row($key) {}
        }
        foreach load $loads {
            spice::alter $session cx ${load}p
            lassign [run $session $setup $slew] wave middles
            lassign $middles fall_mid rise_mid

            # fall from the DC level
            set top [lindex [dict get $wave v(x)] 0]
            set input_mid [measure::crossing $wave v(a) [expr {$vdd / 2.0}] fall [expr {$fall_mid - [ramp $slew]}]]
            set output_mid [measure::crossing $wave v(x) [expr {$top / 2.0}] fall $input_mid]
            lappend row(cell_fall) [expr {$output_mid - $input_mid}]
            lappend row(fall_transition) [measure::slew $wave v(x) 0 $top fall $input_mid]
            set end [expr {$rise_mid - [ramp $slew]}]
            if {[measure::value_at $wave v(x) $end] > 0.02 * $top} {
                error "X has not fallen below 2 % of its level by the next edge"
            }
            lappend row(power_fall) [energy $wave $vdd [expr {$fall_mid - [ramp $slew]}] $end]

            # rise on the level X reaches
            set input_mid [measure::crossing $wave v(a) [expr {$vdd / 2.0}] rise [expr {$rise_mid - [ramp $slew]}]]
            lassign [rise_on_own_level $wave $input_mid] delay transition level
            lappend row(cell_rise) $delay
            lappend row(rise_transition) $transition
            set end [expr {$rise_mid + $phase - 0.1}]
            set settled [measure::value_at $wave v(x) $end]
            if {$settled < 0.98 * $top} {
                error "X at [format %.3f $settled] V is not within 2 % of its DC level $top V $phase ns after the rise"
            }
            set energy [energy $wave $vdd [expr {$rise_mid - [ramp $slew]}] $end]
            lappend row(power_rise) [expr {$energy - $load * $vdd * $settled}]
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
    return $result
}

# A's capacitance by charge over swing at the middle slew and smallest load
proc buffer::pins_table {session setup} {
    variable slews
    variable loads
    set vdd [dict get $setup vdd]
    spice::alter $session cx [lindex $loads 0]p
    set slew [lindex $slews 2]
    lassign [run $session $setup $slew] wave middles
    set result [dict create]
    foreach edge {1 0} name {rise_capacitance fall_capacitance} {
        set start [expr {[lindex $middles $edge] - [ramp $slew]}]
        set charge [measure::integral $wave i(va) $start [expr {$start + 3.0}]]
        dict set result A $name [expr {abs($charge) / $vdd * 1e3}]
    }
    return $result
}

# Leakage of both states from an operating point of two copies
proc buffer::leakage_deck {cell setup} {
    set netlist [netlist $cell]
    set vdd [dict get $setup vdd]
    set lines [list \
        "* $cell leakage at [dict get $setup name]" \
        ".lib [corners::model_lib] [dict get $setup process]" \
        ".include $netlist" \
        ".temp [dict get $setup temp]" \
        ".option klu"]
    foreach index {0 1} {
        lappend lines \
            "VPWR$index vpwr$index 0 $vdd" \
            "VPB$index vpb$index 0 $vdd" \
            "VA$index a$index 0 [expr {$index ? $vdd : 0}]" \
            [instance X$index $cell $netlist [dict create A a$index X x$index VGND 0 VNB 0 VPB vpb$index VPWR vpwr$index]]
    }
    lappend lines ".end"
    return [join $lines \n]
}

proc buffer::leakage_table {session setup} {
    set vdd [dict get $setup vdd]
    set answer [spice::ask $session op]
    set fault [spice::fault_in $answer]
    if {$fault ne ""} {
        error "operating point failed: $fault"
    }
    set result {}
    foreach index {0 1} when {!A A} {
        set level [expr {$index ? $vdd : 0}]
        set answer [spice::ask $session "print -($vdd * i(vpwr$index) + $vdd * i(vpb$index) + $level * i(va$index)) v(x$index)"]
        set figures [lmap {whole value} [regexp -all -inline -line {^\S.*\s=\s+([-+0-9.eE]+)$} $answer] {set value}]
        set numbers [lmap figure $figures {string is double -strict $figure}]
        if {[spice::fault_in $answer] ne "" || [llength $figures] != 2 || 0 in $numbers} {
            error "no leakage figure for A = $index: [string trim $answer]"
        }
        lassign $figures power x
        if {($x > 0.25 * $vdd) != $index} {
            error "X at $x V with A = $index at the operating point"
        }
        lappend result $when [expr {$power * 1e9}]
    }
    return [dict create leakage $result]
}

# Main
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        buffer::fail "usage: tclsh char/buffer.tcl CELL CORNER TABLE OUTDIR"
    }
    lassign $argv cell corner table outdir
    if {$table ni {X pins leakage}} {
        buffer::fail "unknown table '$table' (X, pins, leakage)"
    }
    if {[catch {
        set setup [dict merge [dict create name $corner] [corners::get $corner] [corners::params $corner]]
        set deck [expr {$table eq "leakage" ? [buffer::leakage_deck $cell $setup] : [buffer::deck $cell $setup]}]
    } message]} {
        buffer::fail $message
    }
    set command [dict get {X buffer::output_table pins buffer::pins_table leakage buffer::leakage_table} $table]
    if {[catch {spice::run_table $outdir buffer.sp $deck $table [list apply {{command setup session} {
        $command $session $setup
    }} $command $setup]} seconds]} {
        buffer::fail "$cell $corner $table: $seconds"
    }
    puts "buffer: $cell $corner $table in $seconds s"
}
