#!/usr/bin/env tclsh
# Writes the PUF deck: tclsh benches/puf_deck.tcl [INSTANCES] > benches/puf.sp

namespace eval pufbench {
    # name in the output files, temperature in C
    variable temperatures {
        27  27
        m40 -40
        125 125
    }
    variable period 10.0
    variable first_edge 4.0
    variable edge 0.1
    variable high 4.9
    variable step_ps 50
    # Each preset is forced while CLK is low and released this long before
    # the edge, so the slave holds it on its own when the latch decides.
    variable preset_start 0.5
    variable preset_length 2.0
    # Q and Q_N are forced to these levels, one pulse each
    variable presets {0 1}
    # Instances whose tie current the post prints on its own
    variable marked {0}
    # P and PB are held together near the precharge level, where the latch
    # decides. At their own trip level P3 and P4 are on and outweigh the
    # input pair, and for one mismatch draw of the schematic that operating
    # point settled at VPWR.
    variable hold_below_vdd 0.3
}

proc pufbench::ns {value} {
    return [format %gn $value]
}

proc pufbench::edge_time {index} {
    variable period
    variable first_edge
    return [expr {$first_edge + $index * $period}]
}

proc pufbench::stop_time {} {
    variable presets
    variable high
    variable edge
    return [expr {[edge_time [expr {[llength $presets] - 1}]] + $high + $edge + 0.5}]
}

# op takes the dc level and tran the pwl, so the operating point sees CLK
# high without an alter of the clock.
proc pufbench::clock_source {} {
    variable presets
    variable edge
    variable high
    set points [list 0 0]
    for {set i 0} {$i < [llength $presets]} {incr i} {
        set start [edge_time $i]
        lappend points [ns $start] 0 [ns [expr {$start + $edge}]] "{vchar}" \
            [ns [expr {$start + $high}]] "{vchar}" [ns [expr {$start + $high + $edge}]] 0
    }
    return "VCLK clk 0 dc {vchar} pwl([join $points])"
}

proc pufbench::preset_sources {} {
    variable presets
    variable preset_start
    variable preset_length
    variable edge
    set control [list 0 0]
    set first [lindex $presets 0]
    set force [list 0 [level $first]]
    set forcen [list 0 [level [expr {!$first}]]]
    set previous $first
    for {set i 0} {$i < [llength $presets]} {incr i} {
        set on [expr {[edge_time $i] - [edge_time 0] + $preset_start}]
        set off [expr {$on + $preset_length}]
        lappend control [ns $on] 0 [ns [expr {$on + $edge}]] 1 [ns $off] 1 [ns [expr {$off + $edge}]] 0
        set value [lindex $presets $i]
        if {$value != $previous} {
            # levels move while the switches are open
            set change [expr {$on - $preset_start / 2}]
            lappend force [ns $change] [level $previous] [ns [expr {$change + $edge}]] [level $value]
            lappend forcen [ns $change] [level [expr {!$previous}]] [ns [expr {$change + $edge}]] [level [expr {!$value}]]
        }
        set previous $value
    }
    return [list \
        "VPRESET preset 0 dc 1 pwl([join $control])" \
        "VFORCE force 0 pwl([join $force])" \
        "VFORCEN forcen 0 pwl([join $forcen])"]
}

proc pufbench::level {bit} {
    return [expr {$bit ? "{vdd}" : 0}]
}

# Deck text below the title line. The caller's netlist must define sapuf_1.
proc pufbench::body {instances} {
    variable temperatures
    variable step_ps
    variable marked
    variable hold_below_vdd
    set lines {}
    lappend lines \
        ".option klu" \
        ".param vhold = {vdd - $hold_below_vdd}" \
        "VDD vdd 0 {vdd}" \
        [clock_source] \
        {*}[preset_sources] \
        "VHOLD hold 0 0" \
        "VLEVEL level 0 {vhold}" \
        "" \
        "* The preset switches pull Q and Q_N to the forced levels through 100 ohm." \
        "* The hold switches tie P and PB to vhold through a 0 V source each for" \
        "* the operating point, and leave 1 Tohm to it in the transient." \
        ".model presetsw sw vt=0.5 vh=0 ron=100 roff=1e12" \
        ".model holdsw sw vt=0.5 vh=0 ron=1 roff=1e12" \
        ""
    set tran {v(clk) v(force)}
    set complement {}
    set split {}
    set op {i(vref)}
    set numbers {}
    for {set i 0} {$i < $instances} {incr i} {
        lappend lines \
            "XI$i clk 0 0 vdd vdd q$i qn$i sapuf_1" \
            "CQ$i q$i 0 5f" \
            "CQN$i qn$i 0 5f" \
            "SQ$i q$i force preset 0 presetsw" \
            "SQN$i qn$i forcen preset 0 presetsw" \
            "SP$i xi$i.p hp$i hold 0 holdsw" \
            "VP$i hp$i level 0" \
            "SPB$i xi$i.pb hpb$i hold 0 holdsw" \
            "VPB$i hpb$i level 0"
        lappend tran v(q$i)
        lappend complement v(qn$i)
        lappend split v(xi$i.p) v(xi$i.pb)
        lappend op v(xi$i.p) v(xi$i.pb) i(vp$i) i(vpb$i)
        lappend numbers $i
    }

    # An nfet in weak inversion, whose current shows that each temperature
    # took effect. Its gate sits well under threshold, and its width keeps the
    # current above what gmin passes at -40 C. It comes after the instances,
    # because the kit draws mismatch in netlist order.
    lappend lines \
        "" \
        "VREF vdd refd 0" \
        "VREFG refg 0 0.25" \
        "XREF refd refg 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15" \
        "" \
        ".control" \
        "save [join [concat $tran $complement $split $op]]" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "echo \"instances $instances\" > puf.txt"
    foreach i $marked {
        if {$i < $instances} {
            lappend lines "echo \"marked $i\" >> puf.txt"
        }
    }
    # The temperature moves by option alone. A reset here would put it back
    # to 27 C and keep the mismatch draws. tie_na is the current that would
    # flow from P to PB if they were joined at vhold.
    foreach {name celsius} $temperatures {
        lappend lines \
            "" \
            "option temp = $celsius" \
            "alter vhold dc = 1" \
            "op" \
            "let latch_ua = 0" \
            "foreach i $numbers" \
            {let p = v(xi{$i}.p)} \
            {let pb = v(xi{$i}.pb)} \
            {let tie_na = (i(vp{$i}) - i(vpb{$i})) * 1e9 / 2} \
            {let sink_ua = -(i(vp{$i}) + i(vpb{$i})) * 1e6} \
            "let latch_ua = latch_ua + sink_ua / $instances" \
            "echo \"op $celsius \$i \$&p \$&pb \$&tie_na \$&sink_ua\" >> puf.txt" \
            "end" \
            "echo \"latch_${name}_ua = \$&latch_ua\"" \
            "let reference_na = i(vref) * 1e9" \
            "echo \"reference $celsius \$&reference_na\" >> puf.txt" \
            "echo \"reference_${name}_na = \$&reference_na\"" \
            "alter vhold dc = 0" \
            "tran ${step_ps}p [ns [stop_time]]" \
            "wrdata puf_$name.txt [join [concat $tran $complement $split]]"
    }
    lappend lines \
        ".endc" \
        ".end"
    return [join $lines \n]
}

proc pufbench::deck {instances} {
    set title "* sapuf_1 answers under mismatch: $instances instances at 27, -40 and 125 C, the slave preset to 0 and to 1"
    return "$title\n* Written by benches/puf_deck.tcl.\n[body $instances]\n"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set instances [expr {[llength $argv] ? [lindex $argv 0] : 64}]
    if {![string is integer -strict $instances] || $instances < 2} {
        puts stderr "puf_deck: INSTANCES must be a whole number of at least 2, not '$instances'"
        exit 1
    }
    puts -nonewline [pufbench::deck $instances]
}
