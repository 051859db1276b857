#!/usr/bin/env tclsh
# Settled high level of the extracted rcdrv_a1_4 against VDD - Vth' of its follower

set swing_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $swing_root studies vth.tcl]

namespace eval swing {
    variable maxiter 50
}

# Formula levels

# Returns the formula levels of one driver at one corner from the state that
# vth::fixed_points gives. Every device of the driver must have settled.
proc swing::formula {state corner driver vdd} {
    variable ::vth::tolerance
    if {![dict exists $state $corner]} {
        error "the fixed point holds no corner $corner (only [join [dict keys $state] {, }])"
    }
    set chain {}
    foreach device [vth::devices] {
        if {[dict get $device driver] eq $driver} {
            lappend chain [dict get $device key]
        }
    }
    if {[llength $chain] == 0} {
        error "no series devices for driver $driver"
    }
    set sum 0.0
    foreach key $chain {
        if {![dict exists $state $corner $key]} {
            error "$corner: the fixed point holds no device $key"
        }
        set record [dict get $state $corner $key]
        foreach name {vth vsb move} {
            if {![dict exists $record $name] || ![string is double -strict [dict get $record $name]]} {
                error "$corner $key: the fixed point gives no $name"
            }
        }
        if {[dict get $record move] >= $tolerance} {
            error [format "%s %s: the fixed point did not converge (last move %.4f mV, tolerance %.4f mV)" \
                $corner $key [expr {1e3 * [dict get $record move]}] [expr {1e3 * $tolerance}]]
        }
        set sum [expr {$sum + [dict get $record vth]}]
    }
    set follower [dict get $state $corner $driver.follower]
    return [dict create \
        formula [expr {$vdd - $sum}] \
        single [expr {$vdd - [llength $chain] * [dict get $follower vth]}] \
        vth [dict get $follower vth] \
        vsb [dict get $follower vsb]]
}

# Settled level less the formula, in mV
proc swing::error_mv {level levels} {
    foreach value [list $level [dict get $levels formula]] {
        if {![string is double -strict $value]} {
            error "'$value' is not a level in V"
        }
    }
    return [expr {1e3 * ($level - [dict get $levels formula])}]
}

# Settled level

proc swing::settle_deck {path header netlist cell} {
    vth::write_text $path [join [list \
        "* $cell settled high level under its own bleeder" \
        ".include $header" \
        ".include $netlist" \
        "VDD vdd 0 {vdd}" \
        "VA a 0 {vdd}" \
        "XDRV a 0 0 vdd vdd x $cell" \
        ".control" $vth::digits op "let supply = -i(vdd)" "print v(x) supply" "echo $vth::marker" ".endc" .end] \n]
}

proc swing::settled {dir header netlist cell} {
    pool::prepare $dir
    settle_deck [file join $dir settle.cir] $header $netlist $cell
    set status [pool::run [list [list $dir settle.cir]] 1]
    set values [results::parse_file [file join $dir ngspice.log] {v(x) supply}]
    if {$status ne "0"} {
        error "ngspice exited with $status in $dir"
    }
    return $values
}

# Command

proc swing::environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set; swing runs as signoff's command bench"
    }
    return $env($name)
}

proc swing::main {} {
    variable maxiter
    set corner [environment SIGNOFF_CORNER]
    set dir [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set vdd [environment SIGNOFF_VDD]
    set vclk [environment SIGNOFF_VCLK]
    set expected [dict get [corners::get $corner] vdd]
    if {![string is double -strict $vdd] || abs($vdd - $expected) > 1e-9} {
        error "SIGNOFF_VDD is '$vdd', but char/corners.tcl gives $corner $expected V"
    }

    set state [vth::fixed_points [list $corner] $maxiter [file join $dir vth]]
    set levels [formula $state $corner a1 $vdd]
    set values [settled [file join $dir settle] $header $netlist rcdrv_a1_4]
    set level [dict get $values v(x)]

    puts [format "a1_vth_v = %.5f" [dict get $levels vth]]
    puts [format "a1_vsb_v = %.5f" [dict get $levels vsb]]
    puts [format "a1_formula_v = %.5f" [dict get $levels formula]]
    puts [format "a1_single_v = %.5f" [dict get $levels single]]
    puts [format "a1_settled_v = %.5f" $level]
    puts [format "a1_supply_na = %.4f" [expr {1e9 * [dict get $values supply]}]]
    puts [format "a1_vclk_gap_mv = %.2f" [expr {1e3 * ($level - $vclk)}]]
    puts [format "a1_error_mv = %.2f" [error_mv $level $levels]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {swing::main} message]} {
        puts stderr "swing: $message"
        exit 1
    }
}
