# Slow-corner study of rcsff_1: floorplan estimate, limits and ranking

namespace eval study {
    # choice limits
    variable delay_limit_ns 2.5
    variable hold_limit_pct 10.0
    variable svt_ratio_limit 3.0
    variable max_sites 16
}

# Floorplan estimate

# Width in sites that the n row needs for a point, by the pitches of
# gen/rcsff.tcl: 0.43 um a gate, 0.25 um of contact at each end of a strip,
# 0.27 um between strips and 0.14 um to each cell edge. Every node of odd
# degree ends a strip. N1 fingers taller than the row need 0.48 um to their
# neighbours, so that the step in the diffusion keeps 0.075 um from the
# neighbour's poly and 0.25 um of diffusion beyond N1's gate (poly.4,
# poly.7). P1 and P2 share N1's poly, sit 0.1 um outside their fingers and
# need L + 0.28 um between them; the corner of their poly then needs 0.205
# um plus half its length to the N5 and N6 gates beside N1, whose pads
# drop to keep 0.21 um from it. A finger taller than 0.96 um comes within
# 0.74 um of the hvt pull-ups above it (lvtn.9), so P1 and P2 then move off
# N1 and the estimate says so.
proc study::floorplan {point} {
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
    set length [expr {0.43 * $gates + 0.25 * $strips + 0.27 * ($strips - 1) + 0.28}]
    if {$nf2 > 0} {
        set length [expr {$length + $nf2 * ([dict get $n2 l] - 0.15)}]
    }
    set finger [expr {[dict get $point n1 w] / $nf1}]
    set tall [expr {$finger > 0.42 + 1e-9}]
    set note ""
    if {$finger > 0.96 + 1e-9} {
        set note "P1/P2 off N1"
    } elseif {$nf1 == 2} {
        set p12 [dict get $point p12 l]
        set n1_pitch [expr {max(0.43, $p12 + 0.28 - 2 * 0.1)}]
        set side [expr {max($tall ? 0.48 : 0.43, 0.205 + 0.1 + $p12 / 2.0)}]
        set length [expr {$length + ($n1_pitch - 0.43) + 2 * ($side - 0.43)}]
    } elseif {$tall} {
        set length [expr {$length + 2 * 0.05}]
    }
    set sites [expr {int(ceil($length / 0.46 - 1e-6))}]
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
