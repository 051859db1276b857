# Slow-corner study of rcsff_1: floorplan estimate, limits and ranking

namespace eval study {
    # choice limits
    variable delay_limit_ns 2.5
    variable hold_limit_pct 10.0
    variable svt_ratio_limit 3.0
    variable max_sites 16
}

# Floorplan estimate

# Width in sites that the n row needs for a point, from the pitches that
# gen/rcsff.tcl draws with. A strip of k gates is k - 1 pitches long plus a
# contact and a strip end at each end, strips keep the strip space between
# them and the edge space to the cell edges, and every node of odd degree
# ends a strip. N1 fingers taller than the row need the tall side to their
# neighbours. P1 and P2 share N1's poly, sit p12_shift outside their fingers
# and need L + p12_gap between them, and the corner of their poly then needs
# pad_corner + pad_reach + p12_shift + L/2 to the N5 and N6 gates beside N1,
# as rcsff::columns draws it. A finger taller than 0.96 um comes within
# 0.74 um of the hvt pull-ups above it (lvtn.9), so P1 and P2 then move off
# N1 and the estimate says so.
proc study::floorplan {point} {
    set pitch $rcsff::pitch
    set nf1 [dict get $point n1 nf]
    set n2 [dict get $point n2]
    set nf2 [expr {$n2 eq "none" ? 0 : [dict get $n2 nf]}]
    set degree [dict create DB 1 P 1 PB 1 Q 1 QN 1 QA 2 QB 2 \
        G [expr {$nf1 + 3}] S [expr {$nf1 + 2}] X [expr {$nf2 + 2}] Y [expr {$nf2 + 2}]]
    set odd 0
    dict for {node count} $degree {
        incr odd [expr {$count % 2}]
    }
    set strips [expr {$odd / 2}]
    set gates [expr {9 + $nf1 + $nf2}]
    set strip_ends [expr {2 * ($dev::contact_gate + $dev::strip_end) - $pitch}]
    set length [expr {$pitch * $gates + $strip_ends * $strips \
        + $dev::strip_space * ($strips - 1) + 2 * $dev::edge_space}]
    if {$nf2 > 0} {
        set length [expr {$length + $nf2 * ([dict get $n2 l] - 0.15)}]
    }
    set finger [expr {[dict get $point n1 w] / $nf1}]
    set tall [expr {$dev::n_bottom + $finger > $dev::n_top + 1e-9}]
    set note ""
    if {$finger > 0.96 + 1e-9} {
        set note "P1/P2 off N1"
    } elseif {$nf1 == 2} {
        set p12 [dict get $point p12 l]
        set n1_pitch [expr {max($pitch, $p12 + $rcsff::p12_gap - 2 * $rcsff::p12_shift)}]
        set corner [expr {$rcsff::pad_corner + $rcsff::pad_reach + $rcsff::p12_shift + $p12 / 2.0}]
        set side [expr {max($tall ? $rcsff::tall_side : $pitch, $corner)}]
        set length [expr {$length + ($n1_pitch - $pitch) + 2 * ($side - $pitch)}]
    } elseif {$tall} {
        set length [expr {$length + 2 * ($rcsff::tall_side - $pitch)}]
    }
    set sites [expr {int(ceil($length / $cell::site_width - 1e-6))}]
    return [dict create length $length strips $strips sites $sites note $note]
}

# Clock energy per cycle at tt: the flop's own supply energy with D held,
# plus the CLK charge drawn from VDD by the driver.
proc study::energy {figures} {
    set nominal [dict get $figures nominal tt_025C_1v80]
    set vdd [dict get [corners::get tt_025C_1v80] vdd]
    return [expr {[dict get $nominal e_supply_fj] + [dict get $nominal q_clk_fc] * $vdd}]
}

# What keeps a point from being chosen, as a list of reasons.
proc study::misses {point figures} {
    variable delay_limit_ns
    variable hold_limit_pct
    variable svt_ratio_limit
    variable max_sites
    set reasons {}
    dict for {corner seeds} [dict get $figures capture] {
        dict for {seed result} $seeds {
            if {[dict get $result failures] > 0} {
                lappend reasons "[dict get $result failures] fail at $corner seed $seed"
            }
            if {$corner eq "ss_n40C_1v60" && [dict get $result q_delay_ns] > $delay_limit_ns} {
                lappend reasons [format "%.2f ns at %s seed %s" [dict get $result q_delay_ns] $corner $seed]
            }
        }
    }
    set caught 0
    foreach corner {tt_025C_1v80 ss_100C_1v60} {
        if {[dict get $figures nominal $corner hold_bare_pct] > $hold_limit_pct} {
            set caught 1
        }
    }
    if {!$caught} {
        lappend reasons "no N2 holds for 20 us"
    }
    set tt [dict get $figures nominal tt_025C_1v80]
    if {[dict get $tt i_high_svt_na] < $svt_ratio_limit * [dict get $tt i_high_na]} {
        lappend reasons [format "pfet_01v8 P1/P2 only %.1f times the CLK-high current" \
            [expr {[dict get $tt i_high_svt_na] / [dict get $tt i_high_na]}]]
    }
    set plan [floorplan $point]
    if {[dict get $plan sites] > $max_sites} {
        lappend reasons "[dict get $plan sites] sites"
    }
    if {[dict get $plan note] ne ""} {
        lappend reasons "[dict get $plan note], a new p row"
    }
    return $reasons
}

# Failures over every run, and the worst capture_low at ss_n40C_1v60.
proc study::shortfall {figures} {
    set failures 0
    set delay 0.0
    dict for {corner seeds} [dict get $figures capture] {
        dict for {seed result} $seeds {
            incr failures [dict get $result failures]
            if {$corner eq "ss_n40C_1v60"} {
                set delay [expr {max($delay, [dict get $result q_delay_ns])}]
            }
        }
    }
    return [list $failures $delay]
}

# Points that meet everything come first, by clock energy; the rest follow,
# those that fit the row before those that do not, then by failures and by
# capture_low.
proc study::ranked {rows} {
    variable max_sites
    set keyed {}
    foreach row $rows {
        lassign $row point figures
        lassign [shortfall $figures] failures delay
        set plan [floorplan $point]
        set fits [expr {[dict get $plan sites] <= $max_sites && [dict get $plan note] eq ""}]
        if {[llength [misses $point $figures]] == 0} {
            lappend keyed [list 0 0 0 [energy $figures] $row]
        } else {
            lappend keyed [list 1 [expr {!$fits}] $failures $delay $row]
        }
    }
    # lsort is a merge sort and keeps the order of equal keys
    set sorted [lsort -real -index 3 $keyed]
    foreach index {2 1 0} {
        set sorted [lsort -integer -index $index $sorted]
    }
    return [lmap item $sorted {lindex $item 4}]
}

proc study::best {rows keep} {
    return [lmap row [lrange $rows 0 [expr {$keep - 1}]] {lindex $row 0}]
}
