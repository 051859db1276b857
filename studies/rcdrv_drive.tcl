#!/usr/bin/env tclsh
# Quick drive check of the extracted rcdrv_a1_4 on 16 rcsff_1 CLK pins plus wire.

set drive_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $drive_root gen sizes.tcl]
source [file join $drive_root char corners.tcl]
source [file join $drive_root char pool.tcl]

namespace eval drive {
    variable root $::drive_root
    variable pins 16
    variable pin_ff 6.1
    variable wire_ff 20.0
    variable period_ns 10.0
    variable measures {rise_ns fall_ns level_pct high_v bleed_ua}
    variable usage "usage: tclsh studies/rcdrv_drive.tcl \[-netlist FILE\] \[-out DIR\] \[-jobs N\]"
}

proc drive::load_ff {} {
    variable pins
    variable pin_ff
    variable wire_ff
    return [expr {$pins * $pin_ff + $wire_ff}]
}

# Rise: A at half VDD to X at 90 % of vclk; fall: to 10 % of vclk. Both on
# the second cycle. level_pct is X a quarter period after A rises, high_v
# the level at the end of the high half, and bleed_ua the bleeder alone
# held at vclk.
proc drive::deck {corner netlist} {
    variable period_ns
    set setup [corners::get $corner]
    set vdd [dict get $setup vdd]
    set vclk [dict get [corners::params $corner] vclk]
    set sizes [sizes::cell rcdrv_a1_4]
    set half [expr {$period_ns / 2.0}]
    set rise_at [expr {$period_ns + 1.0}]
    set lines [list \
        "* rcdrv_a1_4 drive, $corner" \
        ".lib [corners::model_lib] [dict get $setup process]" \
        ".temp [dict get $setup temp]" \
        ".include $netlist" \
        "vpwr vpwr 0 $vdd" \
        "vgnd vgnd 0 0" \
        "va a 0 pulse(0 $vdd 1n 100p 100p [expr {$half - 0.1}]n ${period_ns}n)" \
        "xdut a vgnd vgnd vpwr vpwr x rcdrv_a1_4" \
        "cload x 0 [load_ff]f"]
    set top [dict get $sizes bleeder_top]
    set bottom [dict get $sizes bleeder_bottom]
    lappend lines \
        "vbleed b 0 $vclk" \
        "xbt b b m 0 sky130_fd_pr__[dict get $top model] w=[dict get $top w] l=[dict get $top l]" \
        "xbb m b 0 0 sky130_fd_pr__[dict get $bottom model] w=[dict get $bottom w] l=[dict get $bottom l]" \
        ".tran 5p [expr {3 * $period_ns}]n" \
        ".control" "run" \
        "meas tran rise_s trig v(a) val=[expr {$vdd / 2}] rise=2 targ v(x) val=[expr {0.9 * $vclk}] rise=2" \
        "meas tran fall_s trig v(a) val=[expr {$vdd / 2}] fall=2 targ v(x) val=[expr {0.1 * $vclk}] fall=2" \
        "meas tran level find v(x) at=[expr {$rise_at + $period_ns / 4.0}]n" \
        "meas tran high_at find v(x) at=[expr {$rise_at + $half - 0.1}]n" \
        "let rise_ns = rise_s * 1e9" "let fall_ns = fall_s * 1e9" \
        "let level_pct = 100 * level / $vclk" "let high_v = high_at" \
        "print rise_ns fall_ns level_pct high_v" \
        "op" "let bleed_ua = -1e6 * i(vbleed)" "print bleed_ua" \
        ".endc" ".end"
    return [join $lines \n]
}

# Every figure must come exactly once as a number, and no error line may
# appear, so a cut or failed run never reads as a result.
proc drive::parse {text} {
    variable measures
    foreach line [split $text \n] {
        if {[regexp -nocase {error|fatal|failed|out of interval|aborted|singular} $line]} {
            error "ngspice reported: [string trim $line]"
        }
    }
    set values {}
    foreach name $measures {
        set found [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)\\s*$" $text]
        if {[llength $found] == 0} {
            error "no value for $name"
        }
        if {[llength $found] > 2} {
            error "$name given [expr {[llength $found] / 2}] times"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value]} {
            error "$name is '$value', not a number"
        }
        dict set values $name $value
    }
    return $values
}

proc drive::main {argv} {
    variable root
    variable usage
    set netlist [file join $root build extracted rcdrv_a1_4.spice]
    set out [file join $root build rcdrv_drive]
    set jobs 3
    while {[llength $argv]} {
        set argv [lassign $argv option]
        if {$option ni {-netlist -out -jobs} || ![llength $argv]} {
            error $usage
        }
        set argv [lassign $argv value]
        switch -- $option {
            -netlist { set netlist [file normalize $value] }
            -out     { set out [file normalize $value] }
            -jobs    { set jobs $value }
        }
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "-jobs must be a whole number of at least 1, not '$jobs'"
    }
    if {![file readable $netlist]} {
        error "cannot read netlist $netlist"
    }
    set runs {}
    foreach corner [corners::names] {
        set dir [file join $out $corner]
        pool::prepare $dir
        set channel [open [file join $dir drive.sp] w]
        puts $channel [deck $corner $netlist]
        close $channel
        lappend runs [list $dir drive.sp]
    }
    set statuses [pool::run $runs $jobs]
    puts [format "%-14s %9s %9s %14s %9s %9s" corner rise_ns fall_ns level_pct high_v bleed_ua]
    foreach corner [corners::names] run $runs status $statuses {
        set channel [open [file join [lindex $run 0] ngspice.log]]
        set text [read $channel]
        close $channel
        if {$status ne "0"} {
            error "$corner: ngspice exited with $status (see [lindex $run 0]/ngspice.log)"
        }
        if {[catch {parse $text} values]} {
            error "$corner: $values (see [lindex $run 0]/ngspice.log)"
        }
        dict with values {
            puts [format "%-14s %9.3f %9.3f %14.1f %9.3f %9.2f" $corner $rise_ns $fall_ns $level_pct $high_v $bleed_ua]
        }
    }
    puts "drive: load [load_ff] fF on X, 100 MHz"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {drive::main $argv} message]} {
        puts stderr "drive: $message"
        exit 1
    }
}
