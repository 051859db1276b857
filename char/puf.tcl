#!/usr/bin/env tclsh
# One table of a PUF bit at one corner:
#   tclsh char/puf.tcl CELL CORNER TABLE OUTDIR NETLIST

set here [file dirname [file normalize [info script]]]
source [file join $here flop.tcl]
source [file join $here buffer.tcl]

namespace eval puf {
    # An instance answers from its own mismatch, so for characterisation
    # we force the answer with a capacitance on the side that must lose:
    # on PB while d is high, so that P falls first and Q takes 1, and on P
    # while d is low. A smaller offset makes the latch slower, so the force
    # starts small. 30 aF is about 10 mV at the input pair (at tt an offset
    # of 8 to 12 mV on N6's gate balanced it on the schematic), and with it
    # the schematic's CLK to Q at the middle slew and load is slower than
    # about 9 in 10 instances under tt_mm (128 instances, seeds 31 to 34,
    # each on its own answer after the opposite preset).
    #
    # The cell's own imbalance and the pull of the slave's old state can
    # outweigh 30 aF, and an instance with less offset than that keeps its
    # old value, so the arc belongs to instances with more. Each point
    # therefore takes the least force of the ladder at which both edges
    # follow it, the same force for both, and keeps it in its table dict.
    variable ladder {0.00003 0.00006 0.0001 0.0002 0.0003 0.0006 0.001 0.002 0.003}
    # CLK slews of the pulse-width table
    variable constraint_slews {0.01 0.5 1.5}
    variable force [lindex $ladder 0]
    # P and PB carry the force; X, Y and S hint the operating point
    variable inner {p pb x y s}
}

proc puf::fail {message} {
    puts stderr "puf: $message"
    exit 1
}

# Every node that a device line of the subcircuit names, in lower case
proc puf::nodes {netlist cell} {
    set text [measure::read_file $netlist "no extracted netlist $netlist (run make extract)"]
    set lines [split $text \n]
    set start [lsearch -regexp -nocase $lines "^\\.subckt\\s+${cell}(\\s|\$)"]
    if {$start < 0} {
        error "$netlist has no subcircuit $cell"
    }
    set body ""
    foreach line [lrange $lines $start+1 end] {
        if {[regexp -nocase {^\.ends} $line]} {
            break
        }
        append body $line \n
    }
    set nodes {}
    foreach word [regexp -all -inline {\S+} [string tolower $body]] {
        if {![string match *=* $word] && $word ni $nodes} {
            lappend nodes $word
        }
    }
    return $nodes
}

# ngspice takes a node name it does not know as a new node, so a force on
# a node that the netlist calls otherwise would hang in the air.
proc puf::check_inner {netlist cell} {
    variable inner
    set nodes [nodes $netlist $cell]
    foreach node $inner {
        if {$node ni $nodes} {
            error "$netlist: $cell has no inner node $node"
        }
    }
}

proc puf::header {cell setup netlist title} {
    return [list \
        "* $cell $title at [dict get $setup name]" \
        ".lib [corners::model_lib] [dict get $setup process]" \
        ".include $netlist" \
        ".temp [dict get $setup temp]" \
        ".option klu"]
}

# The nodes and sources of flop::deck, so that flop.tcl's runs and tables
# work unchanged, with d as the forced answer. A switch in series with each
# forcing capacitor moves the force from side to side while CLK is low and
# P and PB sit at VPWR, so one transient holds the preset and the measured
# edge: the edges of flop::output_table first answer 0, then 1 (Q rises),
# 0 (Q falls) and 0 again (CLK alone).
proc puf::deck {cell setup netlist} {
    variable force
    check_inner $netlist $cell
    set vdd [dict get $setup vdd]
    set lines [header $cell $setup $netlist characterisation]
    lappend lines \
        "VPWR vpwr 0 $vdd" \
        "VPB vpb 0 $vdd" \
        "VCLK clk 0 pwl(0 0 1 0)" \
        "VD d 0 pwl(0 0 1 0)" \
        [buffer::instance X1 $cell $netlist {CLK clk VGND 0 VNB 0 VPB vpb VPWR vpwr Q q Q_N qn}] \
        "CQ q 0 1f" \
        "CQN qn 0 1f" \
        "CFORCEP x1.p forcep ${force}p" \
        "CFORCEPB x1.pb forcepb ${force}p" \
        "SFORCEP forcep 0 vpwr d force" \
        "SFORCEPB forcepb 0 d 0 force" \
        ".model force sw vt=[expr {$vdd / 2.0}] vh=[expr {$vdd / 10.0}] ron=1k roff=1e12" \
        ".save v(clk) v(d) v(q) v(qn) i(vpwr) i(vpb) i(vclk) i(vd)" \
        ".end"
    return [join $lines \n]
}

proc puf::set_force {session force} {
    spice::alter $session cforcep ${force}p
    spice::alter $session cforcepb ${force}p
}

# Runs command with the least force of the ladder at which it raises no
# error, and returns that rung's index and the command's result, with the
# force left at that rung. The search starts at rung start, the one a
# neighbouring point needed, and walks down while the rung below works or
# up while the rung fails.
proc puf::least_force {session command start} {
    variable ladder
    set index $start
    set tried {}
    set found ""
    while {$index >= 0 && $index < [llength $ladder]} {
        set force [lindex $ladder $index]
        set_force $session $force
        if {[catch {{*}$command} result]} {
            lappend tried "[format %g [expr {$force * 1e6}]] aF: $result"
            if {$found ne ""} {
                break
            }
            incr index
        } else {
            set found [list $index $result]
            if {[llength $tried] > 0} {
                break
            }
            incr index -1
        }
    }
    if {$found eq ""} {
        error [join $tried {; }]
    }
    set_force $session [lindex $ladder [lindex $found 0]]
    return $found
}

# flop::output_table one slew and load at a time, each at its least force.
# flop.tcl reads its index from its namespace, so the index is narrowed to
# the point for each run and put back afterwards.
proc puf::output_table {session setup output} {
    variable ladder
    set slews $flop::slews
    set loads $flop::loads
    set keys {cell_rise cell_fall rise_transition fall_transition}
    foreach key [list {*}$keys power_rise power_fall clock_rise clock_fall force] {
        set table($key) {}
    }
    set rung 0
    try {
        foreach slew $slews {
            foreach key [list {*}$keys power_rise power_fall force] {
                set row($key) {}
            }
            foreach load $loads {
                set flop::slews [list $slew]
                set flop::loads [list $load]
                set command [list flop::output_table $session $setup $output]
                if {[catch {least_force $session $command $rung} found]} {
                    error "slew $slew, load $load: $found"
                }
                lassign $found rung point
                foreach key $keys {
                    lappend row($key) [lindex [dict get $point $key] 0 0]
                }
                foreach edge {rise fall} {
                    lappend row(power_$edge) [lindex [dict get $point power $edge] 0 0]
                }
                lappend row(force) [lindex $ladder $rung]
                if {$load == [lindex $loads 0]} {
                    lappend table(clock_rise) [lindex [dict get $point clock_power rise] 0]
                    lappend table(clock_fall) [lindex [dict get $point clock_power fall] 0]
                }
            }
            foreach key [list {*}$keys power_rise power_fall force] {
                lappend table($key) $row($key)
            }
        }
    } finally {
        set flop::slews $slews
        set flop::loads $loads
    }
    set result [dict create]
    foreach key $keys {
        dict set result $key $table($key)
    }
    dict set result power [dict create rise $table(power_rise) fall $table(power_fall)]
    dict set result clock_power [dict create rise $table(clock_rise) fall $table(clock_fall)]
    dict set result force $table(force)
    return $result
}

# Each answer after the other at one CLK slew, judged as the pulse-width
# search judges its long pulses: the check that sets the force of that search
proc puf::both_answers {session setup slew} {
    set vchar [dict get $setup vchar]
    foreach value {1 0} {
        set edges [list [dict create clk $vchar d [expr {!$value}]] [dict create clk $vchar d $value]]
        if {[flop::push_out $session $setup $edges $slew 0.01 ""] eq "fail"} {
            error "Q did not take $value after [expr {!$value}] within the high phase"
        }
    }
}

# flop::width_table one CLK slew at a time, each at the least force that
# gives both answers
proc puf::width_table {session setup} {
    variable ladder
    variable constraint_slews
    set saved $flop::constraint_slews
    set result [dict create high {} low {} force {}]
    spice::alter $session cq 0.0005p
    spice::alter $session cqn 0.0005p
    set rung 0
    try {
        foreach slew $constraint_slews {
            set command [list puf::both_answers $session $setup $slew]
            if {[catch {least_force $session $command $rung} found]} {
                error "CLK slew $slew: $found"
            }
            set rung [lindex $found 0]
            set flop::constraint_slews [list $slew]
            set table [flop::width_table $session $setup]
            foreach level {high low} {
                dict lappend result $level [lindex [dict get $table $level] 0]
            }
            dict lappend result force [lindex $ladder $rung]
        }
    } finally {
        set flop::constraint_slews $saved
    }
    return $result
}

# flop::pins_table times D as well, which here drives only the switches
proc puf::pins_table {session setup} {
    return [dict create CLK [dict get [flop::pins_table $session $setup] CLK]]
}

# Leakage

proc puf::leakage_states {} {
    return {{0 0} {0 1} {1 0} {1 1}}
}

# One copy for each CLK level and stored value, each held by nodesets as
# in flop::leakage_deck
proc puf::leakage_deck {cell setup netlist} {
    check_inner $netlist $cell
    set vdd [dict get $setup vdd]
    set vchar [dict get $setup vchar]
    set lines [header $cell $setup $netlist leakage]
    set index 0
    foreach state [leakage_states] {
        lassign $state clock stored
        set q [expr {$stored ? $vdd : 0}]
        set qn [expr {$stored ? 0 : $vdd}]
        set p [expr {$clock && $stored ? 0 : $vdd}]
        set pb [expr {$clock && !$stored ? 0 : $vdd}]
        set sense [expr {$clock ? 0 : 0.8 * $vdd}]
        set nodes [dict create CLK clk$index VGND 0 VNB 0 VPB vpb$index VPWR vpwr$index Q q$index Q_N qn$index]
        lappend lines \
            "VPWR$index vpwr$index 0 $vdd" \
            "VPB$index vpb$index 0 $vdd" \
            "VCLK$index clk$index 0 [expr {$clock ? $vchar : 0}]" \
            [buffer::instance X$index $cell $netlist $nodes] \
            ".nodeset v(q$index)=$q v(qn$index)=$qn v(x$index.p)=$p v(x$index.pb)=$pb" \
            ".nodeset v(x$index.x)=$sense v(x$index.y)=$sense v(x$index.s)=$sense"
        incr index
    }
    lappend lines ".end"
    return [join $lines \n]
}

# Power from every source of each copy, in nW
proc puf::leakage_table {session setup} {
    set vdd [dict get $setup vdd]
    set vchar [dict get $setup vchar]
    flop::operating_point $session
    set result {}
    set index 0
    foreach state [leakage_states] {
        lassign $state clock stored
        set level [expr {$clock ? $vchar : 0}]
        set expression "-($vdd * i(vpwr$index) + $vdd * i(vpb$index) + $level * i(vclk$index))"
        set power [flop::held_power $session $index $expression $vdd $stored $state]
        lappend result [join [list [expr {$clock ? "CLK" : "!CLK"}] [expr {$stored ? "Q" : "!Q"}]] &] \
            [expr {$power * 1e9}]
        incr index
    }
    return [dict create leakage $result]
}

# Main
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 5} {
        puf::fail "usage: tclsh char/puf.tcl CELL CORNER TABLE OUTDIR NETLIST"
    }
    lassign $argv cell corner table outdir netlist
    if {$table ni {Q Q_N pins width leakage}} {
        puf::fail "unknown table '$table' (Q, Q_N, pins, width, leakage)"
    }
    if {[catch {
        set setup [dict merge [dict create name $corner] [corners::get $corner] [corners::params $corner]]
        dict set setup clock [dict get $setup vchar]
    } message]} {
        puf::fail $message
    }
    if {[catch {expr {$table eq "leakage" ? [puf::leakage_deck $cell $setup $netlist] : [puf::deck $cell $setup $netlist]}} deck]} {
        puf::fail $deck
    }
    if {$table eq "width"} {
        set flop::phase $flop::short_phase
    }
    set command [list apply {{table setup session} {
        switch -- $table {
            Q - Q_N { puf::output_table $session $setup $table }
            pins { puf::pins_table $session $setup }
            width { puf::width_table $session $setup }
            leakage { puf::leakage_table $session $setup }
        }
    }} $table $setup]
    if {[catch {spice::run_table $outdir puf.sp $deck $table $command} seconds]} {
        puf::fail "$cell $corner $table: $seconds"
    }
    puts "puf: $cell $corner $table in $seconds s"
}
