#!/usr/bin/env tclsh
# Vth' of the type-A clock driver's series nfets, and the vclk level of each corner.
#
# Every series device of rcdrv_a1_4 and rcdrv_a2_4 is diode-connected at the
# bleeder current, so its Vgs depends only on its own source voltage. Each
# device sits alone in a testbench with its source on a voltage source, and
# Tcl walks every source to its fixed point through one ngspice process per
# corner in pipe mode. A batch .op of the real series stack checks the result.

set vth_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $vth_root gen sizes.tcl]
source [file join $vth_root char corners.tcl]
source [file join $vth_root studies results.tcl]
source [file join $vth_root char spice.tcl]
package require json::write

namespace eval vth {
    variable root $::vth_root
    variable marker $::results::marker
    variable tolerance 1e-4
    # currents print with fewer digits than voltages unless told
    variable digits "set numdgt=8"
    variable stack_limit 2e-3
    # series device model for every driver; empty takes gen/sizes.tcl's
    variable model ""

    # Hand values at 25 C from toxe and ndep of the kit's nfet_01v8 bins,
    # used only for the check in the report
    variable gamma 0.2853
    variable two_phi_f 0.8364
    variable drivers {
        a1 {cell rcdrv_a1_4 chain {follower}}
        a2 {cell rcdrv_a2_4 chain {follower drop}}
    }
    variable usage "usage: tclsh studies/vth.tcl \[-corner NAME\]... \[-model NAME\] \[-out DIR\] \[-rst FILE\] \[-maxiter N\] \[-jobs N\]"
}

# Device list

# Returns the series devices in chain order, each a dict with its driver,
# name, node prefix, kit model, size and bleeder current.
proc vth::devices {} {
    variable drivers
    variable model
    set result {}
    dict for {driver spec} $drivers {
        set cell [dict get $spec cell]
        set bleed [dict get [sizes::cell $cell] bleed_ua]
        set index 0
        foreach name [dict get $spec chain] {
            set size [sizes::device $cell $name]
            if {$model ne ""} {
                dict set size model $model
            }
            lappend result [dict create \
                key $driver.$name driver $driver name $name index $index \
                prefix ${driver}_$name bleed_ua $bleed \
                model sky130_fd_pr__[dict get $size model] \
                w [dict get $size w] l [dict get $size l] nf [dict get $size nf]]
            incr index
        }
    }
    return $result
}

# The drawn bleeder of a driver, top device first, or nothing where the
# cell has only a nominal bleed_ua
proc vth::bleeder {driver} {
    variable drivers
    set sizes [sizes::cell [dict get $drivers $driver cell]]
    set stack {}
    foreach key {bleeder_top bleeder_bottom} {
        if {[dict exists $sizes $key]} {
            lappend stack [dict get $sizes $key]
        }
    }
    return $stack
}

# The bleeder as drawn: devices in series from top to VGND, every gate on top
proc vth::bleeder_lines {driver top} {
    set lines {}
    set stack [bleeder $driver]
    set drain $top
    set index 0
    foreach size $stack {
        incr index
        set source [expr {$index == [llength $stack] ? 0 : "${driver}_b$index"}]
        lappend lines "xb${index}_$driver $drain $top $source 0 sky130_fd_pr__[dict get $size model] w=[dict get $size w] l=[dict get $size l] nf=[dict get $size nf]"
        set drain $source
    }
    return $lines
}

proc vth::instance {device drain source} {
    dict with device {
        return "x$prefix $drain $drain $source 0 $model w=$w l=$l nf=$nf"
    }
}

# Decks

proc vth::deck_header {title corner} {
    set setup [corners::get $corner]
    return [join [list \
        "* $title, $corner" \
        ".lib [corners::model_lib] [dict get $setup process]" \
        ".temp [dict get $setup temp]"] \n]
}

proc vth::write_diode_deck {corner path} {
    set lines [list [deck_header "rcdrv series nfets as diodes at the bleeder current" $corner]]
    foreach device [devices] {
        set prefix [dict get $device prefix]
        lappend lines \
            "vs_$prefix ${prefix}_s 0 dc 0" \
            "ib_$prefix 0 ${prefix}_d dc [dict get $device bleed_ua]u" \
            [instance $device ${prefix}_d ${prefix}_s]
    }
    variable drivers
    foreach driver [dict keys $drivers] {
        if {[llength [bleeder $driver]]} {
            lappend lines "vb_$driver ${driver}_b0 0 dc 0" {*}[bleeder_lines $driver ${driver}_b0]
        }
    }
    lappend lines .end
    write_text $path [join $lines \n]
}

proc vth::write_stack_deck {corner path} {
    variable marker
    set vdd [dict get [corners::get $corner] vdd]
    set lines [list [deck_header "rcdrv series stacks with the bleeder as a sink" $corner]]
    lappend lines "vdd vdd 0 dc $vdd"
    set prints {}
    foreach device [devices] {
        set prefix [dict get $device prefix]
        if {[dict get $device index] == 0} {
            set drain vdd
        }
        lappend lines [instance $device $drain ${prefix}_s]
        lappend prints "v(${prefix}_s)"
        set drain ${prefix}_s
        set last([dict get $device driver]) [list $prefix [dict get $device bleed_ua]]
    }
    foreach driver [lsort [array names last]] {
        lassign $last($driver) prefix bleed
        if {[llength [bleeder $driver]]} {
            lappend lines {*}[bleeder_lines $driver ${prefix}_s]
        } else {
            lappend lines "ib_$driver ${prefix}_s 0 dc ${bleed}u"
        }
    }
    lappend lines .control $vth::digits op "print [join $prints]" "echo $marker" .endc .end
    write_text $path [join $lines \n]
}

proc vth::write_text {path text} {
    set out [open $path w]
    puts $out $text
    close $out
}

# ngspice processes

proc vth::receive {session marker names} {
    set text [spice::answer $session $marker]
    if {[catch {results::parse_answer $text $names} message]} {
        error "[file join [dict get $session dir] session.log]: $message"
    }
    return $message
}

proc vth::source_commands {device volts} {
    set prefix [dict get $device prefix]
    return [list "alter vs_$prefix dc = [format %.9f $volts]"]
}

proc vth::testbench_names {device} {
    set prefix [dict get $device prefix]
    return [list v(${prefix}_d) v(${prefix}_s)]
}

# Reads one device's Vgs from an answer and checks that its source was
# really at the voltage that was asked for.
proc vth::vgs {values device volts} {
    lassign [testbench_names $device] drain source
    set held [dict get $values $source]
    if {abs($held - $volts) > 1e-5} {
        error "[dict get $device key]: source at $held V, not at the $volts V that was set"
    }
    return [expr {[dict get $values $drain] - $volts}]
}

# Fixed points

proc vth::fixed_points {names maxiter out} {
    variable tolerance
    set devices [devices]
    set names_wanted {}
    foreach device $devices {
        lappend names_wanted {*}[testbench_names $device]
    }

    # Drivers with a drawn bleeder carry its current at the level found so
    # far, read from the bleeder held at that level, instead of bleed_ua.
    variable drivers
    set bleeding {}
    foreach driver [dict keys $drivers] {
        if {[llength [bleeder $driver]]} {
            lappend bleeding $driver
            lappend names_wanted i(vb_$driver)
        }
    }

    set sessions {}
    try {
        foreach corner $names {
            set dir [file join $out $corner fixed]
            file mkdir $dir
            write_diode_deck $corner [file join $dir diodes.cir]
            dict set sessions $corner [spice::open_session $dir diodes.cir]
            spice::ask [dict get $sessions $corner] $vth::digits
            foreach device $devices {
                dict set state $corner [dict get $device key] [dict create vs 0.0 bleed_ua [dict get $device bleed_ua]]
            }
            foreach driver $bleeding {
                dict set bleeds $corner $driver [dict create \
                    x [expr {[dict get [corners::get $corner] vdd] - 0.6}] \
                    ua [dict get [sizes::cell [dict get $drivers $driver cell]] bleed_ua]]
            }
        }

        set active $names
        for {set iteration 1} {[llength $active] > 0} {incr iteration} {
            if {$iteration > $maxiter} {
                set reports {}
                foreach corner $active {
                    dict for {key record} [dict get $state $corner] {
                        if {[dict get $record move] >= $tolerance} {
                            lappend reports [format "%s %s still moved %.4f mV" \
                                $corner $key [expr {1e3 * [dict get $record move]}]]
                        }
                    }
                }
                error "no fixed point within $maxiter iterations (-maxiter), tolerance [expr {1e3 * $tolerance}] mV: [join $reports {; }]"
            }

            foreach corner $active {
                set commands {}
                foreach device $devices {
                    set vs [dict get $state $corner [dict get $device key] vs]
                    lappend commands {*}[source_commands $device $vs]
                }
                foreach driver $bleeding {
                    set current [format %.6e [expr {1e-6 * [dict get $bleeds $corner $driver ua]}]]
                    lappend commands "alter vb_$driver dc = [format %.9f [dict get $bleeds $corner $driver x]]"
                    foreach device $devices {
                        if {[dict get $device driver] eq $driver} {
                            lappend commands "alter ib_[dict get $device prefix] dc = $current"
                        }
                    }
                }
                lappend commands op "print [join $names_wanted]"
                dict set markers $corner [spice::send [dict get $sessions $corner] $commands]
            }

            set unsettled {}
            foreach corner $active {
                set values [receive [dict get $sessions $corner] [dict get $markers $corner] $names_wanted]
                set vdd [dict get [corners::get $corner] vdd]
                set settled 1
                foreach device $devices {
                    set key [dict get $device key]
                    set record [dict get $state $corner $key]
                    set vs [dict get $record vs]
                    set vgs [vgs $values $device $vs]
                    if {[dict get $device index] == 0} {
                        set top $vdd
                    }
                    set node [expr {$top - $vgs}]
                    set move [expr {abs($node - $vs)}]
                    if {$iteration == 1} {
                        dict set record vth0 $vgs
                    }
                    dict set record vth $vgs
                    dict set record vsb $vs
                    dict set record node $node
                    dict set record move $move
                    dict set record vs $node
                    set driver [dict get $device driver]
                    if {$driver in $bleeding} {
                        dict set record bleed_ua [dict get $bleeds $corner $driver ua]
                    }
                    set level($driver) $node
                    if {$move >= $tolerance} {
                        set settled 0
                        dict set record iterations [expr {$iteration + 1}]
                    } elseif {$iteration == 1} {
                        dict set record iterations 1
                    }
                    dict set state $corner $key $record
                    set top $node
                }
                foreach driver $bleeding {
                    set drawn [expr {-1e6 * [dict get $values i(vb_$driver)]}]
                    if {$drawn <= 0} {
                        error "$corner: the bleeder of $driver draws [format %.4g $drawn] uA at [dict get $bleeds $corner $driver x] V"
                    }
                    set old_ua [dict get $bleeds $corner $driver ua]
                    if {abs($drawn - $old_ua) > 1e-3 * $drawn} {
                        set settled 0
                    }
                    dict set bleeds $corner $driver [dict create x $level($driver) ua $drawn]
                }
                if {!$settled} {
                    lappend unsettled $corner
                }
            }
            set active $unsettled
        }

        # Vth' at Vsb = 0 once more at the bleeder's settled current, so
        # that the body shift of a device is taken at one current
        foreach corner $names {
            if {![llength $bleeding]} {
                break
            }
            set commands {}
            foreach device $devices {
                lappend commands {*}[source_commands $device 0.0]
            }
            lappend commands op "print [join $names_wanted]"
            set session [dict get $sessions $corner]
            set values [receive $session [spice::send $session $commands] $names_wanted]
            foreach device $devices {
                if {[dict get $device driver] in $bleeding} {
                    dict set state $corner [dict get $device key] vth0 [vgs $values $device 0.0]
                }
            }
        }

        dict for {corner session} $sessions {
            dict unset sessions $corner
            spice::close_session $session
        }
    } on error {message options} {
        foreach session [dict values $sessions] {
            catch {spice::close_session $session}
        }
        return -options $options $message
    }
    return $state
}

# Stack check

proc vth::stack_ops {names out} {
    set devices [devices]
    set wanted {}
    foreach device $devices {
        lappend wanted "v([dict get $device prefix]_s)"
    }

    set jobs {}
    foreach corner $names {
        set dir [file join $out $corner stack]
        pool::prepare $dir
        write_stack_deck $corner [file join $dir stack.cir]
        lappend jobs [list $dir stack.cir]
    }
    set result {}
    foreach corner $names job $jobs status [pool::run $jobs [llength $jobs]] {
        set dir [lindex $job 0]
        set values [results::parse_file [file join $dir ngspice.log] $wanted]
        if {$status ne "0"} {
            error "ngspice exited with $status in $dir"
        }
        foreach device $devices {
            dict set result $corner [dict get $device key] \
                [dict get $values "v([dict get $device prefix]_s)"]
        }
    }
    return $result
}

# Returns fixed minus stack in mV, or fails when they are more than 2 mV apart.
proc vth::agreement {label fixed stack} {
    variable stack_limit
    set difference [expr {$fixed - $stack}]
    if {abs($difference) > $stack_limit} {
        error [format "%s: fixed point %.4f V and stack .op %.4f V differ by %.2f mV, over %.1f mV" \
            $label $fixed $stack [expr {1e3 * $difference}] [expr {1e3 * $stack_limit}]]
    }
    return [expr {1e3 * $difference}]
}

# A small margin keeps an exact multiple of 10 mV from dropping a step
# through binary rounding.
proc vth::round_down_10mv {volts} {
    return [format %.2f [expr {floor($volts * 100.0 + 1e-9) / 100.0}]]
}

# Results

proc vth::summarise {corner fixed stack} {
    set setup [corners::get $corner]
    set vdd [dict get $setup vdd]
    set swing(a1) $vdd
    set swing(a2) $vdd
    set devices {}
    foreach device [devices] {
        set key [dict get $device key]
        set record [dict get $fixed $key]
        set swing([dict get $device driver]) \
            [expr {$swing([dict get $device driver]) - [dict get $record vth]}]
        dict set devices $key [dict filter $record key vth vsb vth0 iterations]
    }
    set single [expr {$vdd - 2.0 * [dict get $fixed a1.follower vth]}]
    set iterations [tcl::mathfunc::max {*}[lmap record [dict values $fixed] {dict get $record iterations}]]

    set bleed {}
    foreach device [devices] {
        dict set bleed [dict get $device driver] [dict get $fixed [dict get $device key] bleed_ua]
    }

    set stack_diff {}
    dict for {key record} $fixed {
        dict set stack_diff $key \
            [agreement "$corner $key" [dict get $record node] [dict get $stack $key]]
    }

    return [dict create \
        process [dict get $setup process] temp [dict get $setup temp] vdd $vdd \
        iterations $iterations devices $devices \
        swing_a1 $swing(a1) swing_a2 $swing(a2) \
        swing_a2_single $single \
        single_diff_mv [expr {1e3 * ($swing(a2) - $single)}] \
        stack $stack stack_diff_mv $stack_diff bleed_ua $bleed \
        vclk [round_down_10mv $swing(a1)]]
}

proc vth::print_table {results} {
    puts [format "%-13s %-12s %8s %8s %10s %5s" corner device "Vth' V" "Vsb V" "Vth'(0) V" iter]
    dict for {corner result} $results {
        dict for {key record} [dict get $result devices] {
            puts [format "%-13s %-12s %8.4f %8.4f %10.4f %5d" $corner $key \
                [dict get $record vth] [dict get $record vsb] \
                [dict get $record vth0] [dict get $record iterations]]
        }
    }
    puts ""
    puts [format "%-13s %5s %8s %8s %9s %7s %8s %8s %8s %5s" \
        corner VDD "A1 V" "A2 V" "A2 1Vth'" "diff mV" "stack A1" "stack A2" "A1 uA" vclk]
    dict for {corner result} $results {
        dict with result {
            puts [format "%-13s %5.2f %8.4f %8.4f %9.4f %7.1f %8.4f %8.4f %8.3f %5s" \
                $corner $vdd $swing_a1 $swing_a2 $swing_a2_single $single_diff_mv \
                [dict get $stack a1.follower] [dict get $stack a2.drop] [dict get $bleed_ua a1] $vclk]
        }
    }
}

proc vth::json_number {value {digits 6}} {
    return [format %.${digits}f $value]
}

proc vth::write_json {path results} {
    set corners {}
    dict for {corner result} $results {
        set devices {}
        dict for {key record} [dict get $result devices] {
            lappend devices $key [json::write object \
                vth [json_number [dict get $record vth]] \
                vsb [json_number [dict get $record vsb]] \
                vth0 [json_number [dict get $record vth0]] \
                iterations [dict get $record iterations]]
        }
        set stack {}
        set stack_diff {}
        dict for {key value} [dict get $result stack] {
            lappend stack $key [json_number $value]
            lappend stack_diff $key [json_number [dict get $result stack_diff_mv $key] 3]
        }
        lappend corners $corner [json::write object \
            process [json::write string [dict get $result process]] \
            temp [dict get $result temp] \
            vdd [dict get $result vdd] \
            iterations [dict get $result iterations] \
            devices [json::write object {*}$devices] \
            swing_a1 [json_number [dict get $result swing_a1]] \
            swing_a2 [json_number [dict get $result swing_a2]] \
            swing_a2_single [json_number [dict get $result swing_a2_single]] \
            single_diff_mv [json_number [dict get $result single_diff_mv] 3] \
            stack [json::write object {*}$stack] \
            stack_diff_mv [json::write object {*}$stack_diff] \
            bleed_ua [json::write object {*}[dict map {driver value} [dict get $result bleed_ua] {json_number $value 4}]] \
            vclk [dict get $result vclk]]
    }
    variable tolerance
    variable stack_limit
    write_text $path [json::write object \
        generator [json::write string "studies/vth.tcl"] \
        model [json::write string [dict get [lindex [devices] 0] model]] \
        tolerance_mv [expr {1e3 * $tolerance}] \
        stack_limit_mv [expr {1e3 * $stack_limit}] \
        corners [json::write object {*}$corners]]
}

proc vth::body_formula {vth0 vsb {gamma_used ""}} {
    variable gamma
    variable two_phi_f
    if {$gamma_used eq ""} {
        set gamma_used $gamma
    }
    return [expr {$vth0 + $gamma_used * (sqrt($two_phi_f + $vsb) - sqrt($two_phi_f))}]
}

# gamma that puts a device's own shift at its own Vsb on the formula
proc vth::fitted_gamma {record} {
    variable two_phi_f
    dict with record {
        return [expr {($vth - $vth0) / (sqrt($two_phi_f + $vsb) - sqrt($two_phi_f))}]
    }
}

proc vth::write_rst {path results} {
    variable gamma
    variable two_phi_f
    set bleed [dict get [sizes::cell rcdrv_a1_4] bleed_ua]
    set follower [sizes::device rcdrv_a1_4 follower]
    set model [expr {$vth::model ne "" ? $vth::model : [dict get $follower model]}]

    set device_rows {}
    set level_rows {}
    dict for {corner result} $results {
        dict for {key record} [dict get $result devices] {
            lappend device_rows [list $corner $key \
                [format %.4f [dict get $record vsb]] \
                [format %.4f [dict get $record vth]] \
                [format %.4f [dict get $record vth0]] \
                [dict get $record iterations]]
        }
        dict with result {
            lappend level_rows [list $corner [format %.2f $vdd] \
                [format %.3f [dict get $bleed_ua a1]] \
                [format %.4f $swing_a1] [format %.4f $swing_a2] \
                [format %.4f $swing_a2_single] [format %.1f $single_diff_mv] \
                [format %.4f [dict get $stack a1.follower]] \
                [format %.4f [dict get $stack a2.drop]] $vclk]
        }
    }

    set typical [dict get $results tt_025C_1v80 devices a1.follower]
    set vth0 [dict get $typical vth0]
    set vsb [dict get $typical vsb]
    set simulated [dict get $typical vth]
    set formula [body_formula $vth0 $vsb]
    set drop [dict get $results tt_025C_1v80 devices a2.drop]
    set fitted [fitted_gamma $drop]
    set refit [body_formula $vth0 $vsb $fitted]

    set text [string map [list \
        @BLEED@ $bleed @MODEL@ $model \
        @W@ [dict get $follower w] @L@ [dict get $follower l] @NF@ [dict get $follower nf] \
        @DEVICES@ [results::rst_table {corner device "Vsb (V)" "Vth' (V)" "Vth' at Vsb = 0 (V)" iterations} $device_rows] \
        @LEVELS@ [results::rst_table {corner "VDD (V)" "A1 bleeder (uA)" "A1 level (V)" "A2 level (V)" "A2 by single Vth' (V)" "difference (mV)" "stack .op A1 (V)" "stack .op A2 (V)" "vclk (V)"} $level_rows] \
        @GAMMA@ $gamma @PHI@ $two_phi_f \
        @VTH0@ [format %.4f $vth0] @VSB@ [format %.4f $vsb] \
        @FORMULA@ [format %.4f $formula] @SIMULATED@ [format %.4f $simulated] \
        @GAP@ [format %.1f [expr {1e3 * ($simulated - $formula)}]] \
        @DROPVSB@ [format %.4f [dict get $drop vsb]] @DROPVTH@ [format %.4f [dict get $drop vth]] \
        @FITTED@ [format %.4f $fitted] @REFIT@ [format %.4f $refit] \
        @REGAP@ [format %.1f [expr {1e3 * ($simulated - $refit)}]] \
        ] {.. Generated by studies/vth.tcl, which ``make char`` runs; ``make views`` copies it here. Do not edit by hand.

Vth' of the type-A clock driver
===============================

The type-A clock driver pulls X up through an @MODEL@ source follower whose gate and drain are both at VPWR. Under the bleeder current the follower works as a diode, so X settles at VDD - Vth', where Vth' is the follower's gate-source voltage at that current with its source above the grounded body. rcdrv_a1_4's bleeder is drawn (two nfets in series from X to VGND, both gates on X), so its current depends on the level and the corner, and the study finds both together. rcdrv_a2_4 is not drawn yet and takes a nominal @BLEED@ uA. In rcdrv_a2_4 a second diode-connected @MODEL@ (the drop device) sits between the follower's source M and X. Then M = VDD - Vth1' and X = M - Vth2', and each device has its own source-to-body bias. Every series device is @W@ um wide in @NF@ fingers at L = @L@ um.

How the levels are found
------------------------

Each device is simulated alone at every corner. The bleeder current flows into its drain and gate, its source is held by a voltage source and its body is at 0 V. Starting from Vsb = 0, the script moves each source to the level that its last Vgs gives, and stops once every source moves by less than 0.1 mV in one iteration. A drawn bleeder sits in the same deck with its top held at the level of the last iteration, and its current feeds the next one, which must also have settled to 0.1 %. Vth' at Vsb = 0 is then taken again at the settled current. A run that has not settled after 50 iterations fails. An operating point of the real series stacks, with the drawn bleeder (or a current sink) at X, must then agree with the fixed point within 2 mV at every node, or the run fails.

The kit's models are loaded in ngspice's HSPICE mode, as the kit's own spinit does. In that mode a device with fingers is binned by its finger width, which matches the 1 um fingers that are drawn. Without it ngspice bins by the total width, which gives a different model bin and a different Vth'.

The tables below were made by ``make char``, which runs ``tclsh studies/vth.tcl -out build/vth -rst build/doc/vth.rst``. The same run writes build/vth/vth.json, and it keeps every deck and ngspice log under build/vth/. signoff's rebuilt check compares this page with the one each build writes.

Series devices
--------------

The iterations column counts the iterations until the device's source moved by less than 0.1 mV.

@DEVICES@

Levels and vclk
---------------

The A2 level is VDD - Vth1' - Vth2'. The single-Vth' column is VDD - 2 Vth' with the Vth' of the A1 follower, and the difference column is the A2 level minus it. The drop device sits at a smaller source-to-body bias than the follower, so it has the smaller Vth', and the single-Vth' formula undershoots the A2 level.

vclk is the A1 level rounded down to 10 mV, the corner parameter of signoff/hapuf.limits.toml. Signoff and characterisation drive CLK between 0 and vclk at each corner. Note that it is a DC level at the bleeder current. The level a quarter period after a clock edge into a real load is set by the driver's transient and can differ from it.

@LEVELS@

Body-effect formula
-------------------

As a check at one point we take the A1 follower at tt_025C_1v80. Its Vth' at Vsb = 0 is @VTH0@ V. The textbook formula Vth0 + gamma (sqrt(2 phiF + Vsb) - sqrt(2 phiF)) with gamma = @GAMMA@ V^0.5 and 2 phiF = @PHI@ V gives @FORMULA@ V at the fixed point's Vsb of @VSB@ V, against @SIMULATED@ V simulated (@GAP@ mV). Both constants come from the oxide thickness (toxe = 4.148 nm) and channel doping (ndep = 1.7e17 cm^-3) that every bin of sky130_fd_pr__@MODEL@ in the kit's combined models gives, at 25 C.

The formula describes the threshold and not Vgs at a fixed current. At 1 to 3 uA the series devices are below threshold, where the slope factor falls as Vsb rises, so Vgs moves by less than the threshold. The lvt bins also set K1 and K2 themselves. For nfet_01v8 the textbook constants land within a few mV, for nfet_01v8_lvt they overstate the shift by about half. We therefore also take gamma from the drop device of rcdrv_a2_4, the same device at its own bias (Vth' = @DROPVTH@ V at Vsb = @DROPVSB@ V), which gives gamma = @FITTED@ V^0.5. The formula with it predicts @REFIT@ V for the follower, @REGAP@ mV from the simulation. The study's tests work both by hand, the textbook one for nfet_01v8 within 10 mV and the fitted one for nfet_01v8_lvt within 20 mV, a fifth of the body shift, so a doubled or reversed shift fails either.
}]
    write_text $path [string trimright $text]
}

# Command line

proc vth::main {argv} {
    variable root
    variable usage
    set given [results::options $argv {-corner -model -out -rst -maxiter -jobs} {-corner} $usage]
    set names [results::option $given -corner {}]
    set vth::model [results::option $given -model $vth::model]
    set out [results::option $given -out [file join $root build vth]]
    set rst [results::option $given -rst ""]
    set maxiter [results::option $given -maxiter 50]
    set jobs [results::option $given -jobs [pool::cores]]
    results::whole_numbers [list -maxiter $maxiter -jobs $jobs]
    if {[llength $names] == 0} {
        set names [corners::names]
    }
    foreach name $names {
        corners::get $name
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "a corner is named twice: $names"
    }
    if {$rst ne "" && [lsort $names] ne [lsort [corners::names]]} {
        error "-rst needs every corner ([join [corners::names] {, }]), not only $names"
    }
    set out [file normalize $out]
    file mkdir $out
    file delete [file join $out vth.json]

    set results {}
    for {set first 0} {$first < [llength $names]} {incr first $jobs} {
        set group [lrange $names $first [expr {$first + $jobs - 1}]]
        set fixed [fixed_points $group $maxiter $out]
        set stack [stack_ops $group $out]
        foreach corner $group {
            dict set results $corner \
                [summarise $corner [dict get $fixed $corner] [dict get $stack $corner]]
        }
    }
    foreach name $names {
        if {![dict exists $results $name]} {
            error "no result for corner $name"
        }
    }

    print_table $results
    write_json [file join $out vth.json] $results
    if {$rst ne ""} {
        write_rst $rst $results
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    results::run vth vth::main $argv
}
