# RCSFF family: current-latch sense amplifier, data inverter and NAND RS
# slave in one n row and one p row.
#
# The n row holds four strips: the data inverter, the sense amplifier
# P |N3| X |N5| S |N1a| VGND |N1b| S |N6| Y |N2| X, the strip Y |N4| PB,
# and the slave Q |NA1| . |NA2| VGND |NB2| . |NB1| QN. N2 is one finger,
# so X and Y each have an odd number of device ends and the sense
# amplifier cannot be one diffusion. The p row is one strip; P1 and P2 sit
# over N1's fingers, each 0.1 um outside its finger.

namespace eval rcsff {
    # two gates either side of one contact
    variable pitch 0.43
    # P1 and P2 each sit outside their N1 finger, and their polys keep the
    # VPWR contact between them with 0.055 um to each (licon.11)
    variable p12_shift 0.1
    variable p12_gap   0.28
    # The corner of the P1 (P2) poly needs pad_corner across to the lowered
    # N5 (N6) pad, which reaches pad_reach past its gate's centre (half its
    # 0.27 um poly less its 0.01 um step away from N1).
    variable pad_corner 0.08
    variable pad_reach  0.125
    # N5 and N6 gates beside tall N1 fingers
    variable tall_side 0.48
}

# Top of N1's fingers, which may rise above the n row.
proc rcsff::n1_top {sizes} {
    set n1 [dict get $sizes n1]
    return [expr {$dev::n_bottom + [dict get $n1 w] / [dict get $n1 nf]}]
}

proc rcsff::n1_tall {sizes} {
    return [expr {[n1_top $sizes] > $dev::n_top + 1e-9}]
}

# Gate and contact x positions, left to right.
proc rcsff::columns {sizes} {
    variable pitch
    variable p12_shift
    variable p12_gap
    variable pad_corner
    variable pad_reach
    variable tall_side
    set lp [dict get $sizes p1 l]
    # P1 and P2 are long, so their pair needs more than one pitch. Each
    # sits p12_shift outside its N1 finger, as far as the lowered pads of
    # N5 and N6 allow.
    set p_pitch [expr {max($pitch, $lp + $p12_gap)}]
    set n1_pitch [expr {max($pitch, $p_pitch - 2 * $p12_shift)}]
    # The corner of the P1 (P2) poly then keeps 0.21 um diagonally to the
    # lowered N5 (N6) pad (poly.2). Tall N1 fingers also step the diffusion
    # up between N5 and N1a and between N1b and N6; the step keeps 0.075 um
    # from the neighbour's poly and 0.25 um of diffusion beyond N1's gate
    # (poly.4, poly.7), which takes tall_side.
    set side [expr {max($pitch, $pad_corner + $pad_reach + $p12_shift + $lp / 2.0)}]
    if {[n1_tall $sizes]} {
        set side [expr {max($side, $tall_side)}]
    }
    set side [expr {ceil($side * 200.0 - 1e-6) / 200.0}]
    set x(g0) 0.48
    set x(g1) 1.43
    set x(g2) [expr {$x(g1) + $pitch}]
    set x(g3) [expr {$x(g2) + $side}]
    set x(g4) [expr {$x(g3) + $n1_pitch}]
    set x(p1) [expr {$x(g3) - ($p_pitch - $n1_pitch) / 2.0}]
    set x(p2) [expr {$x(g4) + ($p_pitch - $n1_pitch) / 2.0}]
    set x(g5) [expr {$x(g4) + $side}]
    set x(g6) [expr {$x(g5) + $pitch}]
    # the sense strip ends at X; Y |N4| PB starts one diffusion space on
    set x(c6) [expr {$x(g6) + $dev::contact_gate}]
    set x(c7) [expr {$x(c6) + $dev::strip_end + $dev::strip_space + $dev::strip_end}]
    set x(g8) [expr {$x(c7) + $dev::contact_gate}]
    set x(g9) [expr {$x(g8) + 0.95}]
    set x(g10) [expr {$x(g9) + $pitch}]
    set x(g11) [expr {$x(g10) + $pitch}]
    set x(g12) [expr {$x(g11) + $pitch}]
    foreach {name left right} {
        c0 - g1  c1 g1 g2  c2 g2 g3  c4 g4 g5  c5 g5 g6
        d1 g9 g10  d2 g10 g11  d3 g11 g12
    } {
        if {$left eq "-"} {
            set x($name) [expr {$x($right) - $dev::contact_gate}]
        } else {
            set x($name) [expr {($x($left) + $x($right)) / 2.0}]
        }
    }
    set x(c3) [expr {($x(g3) + $x(g4)) / 2.0}]
    set x(c8) [expr {$x(g8) + $dev::contact_gate}]
    set x(d0) [expr {$x(g9) - $dev::contact_gate}]
    set x(d4) [expr {$x(g12) + $dev::contact_gate}]
    set x(inv_db) 0.265
    set x(inv_vgnd) 0.695
    set x(p_vdd_left) [expr {($x(g0) + $x(g1)) / 2.0}]
    set x(p_vdd_right) [expr {($x(g8) + $x(g9)) / 2.0}]
    # N2's pad sits right of its gate, clear of Y's raised strap
    set x(n2_pad) [expr {$x(g6) + 0.125}]
    # DB's drop to met1 and P's via to met2 sit either side of the met2
    # column over CLK, 0.14 um clear of a via landing on the CLK pad.
    set x(db_drop) [expr {$x(c3) - 0.13 - 0.14 - 0.16 - 0.03}]
    set x(p_up) [expr {$x(c3) + 0.13 + 0.14 + 0.16 + 0.03}]
    set x(db_land) [expr {$x(p_up) + 0.16 + 0.14 + 0.115}]
    return [array get x]
}

proc rcsff::check_rows {sizes} {
    foreach {row devices} {
        n {n2 n3 n4 n5 n6 ninv na1 na2 nb1 nb2}
        p {p1 p2 p3 p4 pinv pa1 pa2 pb1 pb2}
    } {
        set widths {}
        foreach device $devices {
            set d [dict get $sizes $device]
            lappend widths [format %.3f [expr {[dict get $d w] / [dict get $d nf]}]]
        }
        if {[llength [lsort -unique $widths]] != 1} {
            error "rcsff: the $row row is drawn at one finger width, sizes give $widths"
        }
        set width($row) [lindex $widths 0]
    }
    if {$width(n) != 0.420 || $width(p) != 0.550} {
        error "rcsff: rows are drawn for n 0.42 and p 0.55, sizes give $width(n) and $width(p)"
    }
    # The CLK bar over tall fingers needs 0.41 um above them and 0.21 um
    # below the P1/P2 poly, which ends 0.13 um under the p row.
    set n1 [dict get $sizes n1]
    set top [n1_top $sizes]
    set highest [expr {$dev::p_bottom - 0.13 - 0.21 - 0.41}]
    if {[dict get $n1 nf] != 2 || $top < $dev::n_top - 1e-9 || $top > $highest + 1e-9} {
        error "rcsff: N1 is drawn as two fingers from 0.42 to [format %.2f [expr {$highest - $dev::n_bottom}]] um, sizes give [dict get $n1 w] in [dict get $n1 nf]"
    }
    set models {}
    foreach device {n1 n2 n3 n4 n5 n6 ninv na1 na2 nb1 nb2} {
        lappend models [dict get $sizes $device model]
    }
    if {[llength [lsort -unique $models]] != 1} {
        error "rcsff: every nfet of the row shares one threshold implant, sizes give [lsort -unique $models]"
    }
}

# Magic's channel type for the nfets.
proc rcsff::ntype {sizes} {
    switch -- [dict get $sizes n1 model] {
        nfet_01v8     { return scnmos }
        nfet_01v8_lvt { return nfetlvt }
        default       { error "rcsff: no channel type for N1's model [dict get $sizes n1 model]" }
    }
}

proc rcsff::draw {name sites} {
    set sizes [sizes::cell $name]
    rcsff::check_rows $sizes
    array set x [rcsff::columns $sizes]
    cell::begin $name $sites

    rcsff::place_devices $sizes x
    rcsff::shape_wells $sizes x
    rcsff::route_supplies $sizes x
    rcsff::route_sense_nodes x
    rcsff::route_inputs x
    rcsff::route_latch_nodes x
    rcsff::route_slave x
    cell::finish [rcsff::ports x] [rcsff::hints $sizes x]
}

proc rcsff::place_devices {sizes xname} {
    upvar $xname x
    set lp [dict get $sizes p1 l]
    set strip [list ntype [ntype $sizes]]
    set n1_top [n1_top $sizes]

    # diffusion
    set end $dev::strip_end
    dev::n_strip $dev::edge_space [expr {$x(inv_vgnd) + $end}]
    dev::n_strip [expr {$x(c0) - $end}] [expr {$x(c6) + $end}]
    dev::n_strip [expr {$x(c7) - $end}] [expr {$x(c8) + $end}]
    dev::n_strip [expr {$x(d0) - $end}] [expr {$x(d4) + $end}]
    dev::p_strip $dev::edge_space [expr {$x(d4) + $end}]
    if {[n1_tall $sizes]} {
        cell::rect ndiff [expr {$x(g2) + 0.15}] $dev::n_top [expr {$x(g5) - 0.15}] $n1_top
    }

    # gates
    foreach g {g0 g1 g8 g9 g10 g11 g12} {
        dev::gate $x($g) full 0.15 0.15 0 0 $strip
    }
    dev::gate $x(g3) full 0.15 $lp 0 0 [dict merge $strip [list ntop $n1_top pshift [expr {$x(p1) - $x(g3)}]]]
    dev::gate $x(g4) full 0.15 $lp 0 0 [dict merge $strip [list ntop $n1_top pshift [expr {$x(p2) - $x(g4)}]]]
    foreach g {g2 g5} {
        dev::gate $x($g) n 0.15 0.15 [expr {[dev::level_y b_low] + 0.165}] 0 $strip
    }
    dev::gate $x(g6) n 0.15 0.15 [expr {[dev::level_y a] + 0.165}] 0 $strip

    # gate pads
    set a [dev::level_y a]
    set b [dev::level_y b]
    dev::pad $x(g1) a
    # g2 and g5 pads step away from the wide P1/P2 poly above them
    dev::pad $x(g2) b_low -0.01
    dev::pad $x(g5) b_low 0.01
    dev::pad $x(g6) a [expr {$x(n2_pad) - $x(g6)}]
    dev::pad $x(g8) b
    dev::pad $x(g9) b
    dev::pad $x(g10) a
    dev::pad $x(g11) b
    dev::pad $x(g12) a

    # D pad jogs right of the inverter, clear of the DB strap
    set dx [expr {$x(g0) + 0.32}]
    cell::rect poly [expr {$x(g0) - 0.075}] [expr {$b - 0.165}] [expr {$dx + 0.135}] [expr {$b + 0.165}]
    dev::pad $dx b

    # CLK bar joins N1a/P1 and N1b/P2. Over tall fingers it is a low bar
    # whose contact keeps 0.19 um from the fingers (licon.14), with its li
    # pad lying flat.
    if {[n1_tall $sizes]} {
        set y [expr {$n1_top + 0.19 + 0.085}]
        cell::rect poly [expr {$x(g3) - 0.075}] [expr {$y - 0.135}] [expr {$x(g4) + 0.075}] [expr {$y + 0.135}]
        cell::cut pc $x(c3) $y
        cell::rect locali [expr {$x(c3) - 0.165}] [expr {$y - 0.085}] [expr {$x(c3) + 0.165}] [expr {$y + 0.085}]
        set x(clk_bottom) [expr {$y - 0.085}]
    } else {
        cell::rect poly [expr {$x(g3) - 0.075}] [expr {$a - 0.165}] [expr {$x(g4) + 0.075}] [expr {$a + 0.165}]
        dev::pad $x(c3) a
        set x(clk_bottom) [expr {$a - 0.165}]
    }
}

# Wells
# Over tall N1 fingers the nwell steps up, so that it keeps 0.34 um from the
# n diffusion (diff/tap.9), and the pwell follows it.
proc rcsff::shape_wells {sizes xname} {
    upvar $xname x
    if {![n1_tall $sizes]} {
        return
    }
    set left [expr {$x(g2) + 0.15 - 0.34}]
    set right [expr {$x(g5) - 0.15 + 0.34}]
    set bottom [expr {[n1_top $sizes] + 0.34}]
    box values ${left}um 1.305um ${right}um ${bottom}um
    erase nwell
    cell::rect pwell $left 1.005 $right $bottom
}

# Mask hints
# Over tall N1 fingers the poly-contact cut starts 0.09 um above them, clear
# of the diffusion contacts (licon.4) and 0.1 um below the CLK contact, and
# hvtp starts 0.38 um above the lvtn that Magic grows 0.18 um around the
# fingers (lvtn.9).
proc rcsff::hints {sizes xname} {
    upvar $xname x
    set hints {}
    # lvtn around the row's gates would come within the 0.38 um of lvtn.2
    # of the mirrored row below, wherever the two rows are offset. It runs
    # instead from the bottom edge across the whole width, less two corner
    # cuts (cell::lvtn_band), so that it merges with its neighbours' and its
    # mirror image's, and every nfet of the row is lvt.
    if {[ntype $sizes] eq "nfetlvt"} {
        set top [expr {$dev::n_top + 0.18}]
        set rects [cell::lvtn_band $top]
        if {[n1_tall $sizes]} {
            lappend rects [expr {$x(g3) - 0.075 - 0.18}] $top \
                [expr {$x(g4) + 0.075 + 0.18}] [expr {[n1_top $sizes] + 0.18}]
        }
        dict set hints LVTN $rects
    }
    if {![n1_tall $sizes]} {
        return $hints
    }
    set width $cell::width
    set top [n1_top $sizes]
    # The lowered N5 and N6 pads need 0.1 um of cut below their contacts,
    # which reaches 25 nm over the step of the tall diffusion.
    set cut_left [expr {$x(g2) - 0.01 + 0.085 + 0.1}]
    set cut_right [expr {$x(g5) + 0.01 - 0.085 - 0.1}]
    set low $cell::npc_bottom
    set high $cell::npc_top
    return [dict merge $hints [dict create \
        NPC [list 0 $low $cut_left $high \
                  $cut_left [expr {$top + 0.09}] $cut_right $high \
                  $cut_right $low $width $high] \
        HVTP [list 0 [expr {$top + 0.18 + 0.38}] $width $cell::height]]]
}

proc rcsff::route_supplies {sizes xname} {
    upvar $xname x
    set top 2.72

    # VGND straps to the rail
    foreach c {inv_vgnd c3 d2} {
        dev::n_contact $x($c) -0.085
    }
    # a second VGND contact halfway up N1's tall fingers
    if {[n1_tall $sizes]} {
        set y [expr {($dev::n_top + [n1_top $sizes]) / 2.0}]
        cell::cut ndc $x(c3) $y
        cell::rect locali [expr {$x(c3) - 0.085}] 0.0 [expr {$x(c3) + 0.085}] [expr {$y + 0.165}]
    }

    # VPWR straps to the rail
    foreach c {p_vdd_left c3 p_vdd_right d2 d4} {
        dev::p_contact $x($c) {} $top
    }

    # N2 gate pad fed from the top rail over the PB diffusion
    cell::rect locali [expr {$x(n2_pad) - 0.085}] [dev::level_y a] [expr {$x(n2_pad) + 0.085}] $top
}

# X on met1 track t0; S and Y on t1, their straps raised to reach it.
proc rcsff::route_sense_nodes {xname} {
    upvar $xname x
    set t0 [dev::track t0]
    set t1 [dev::track t1]
    set raised [expr {$t1 + 0.085}]

    dev::n_contact $x(c1)
    dev::n_contact $x(c6)
    dev::mcon $x(c1) $t0
    dev::mcon $x(c6) $t0
    dev::hwire metal1 $t0 $x(c1) $x(c6) 0.23

    foreach {net a b} {S c2 c4 Y c5 c7} {
        dev::n_contact $x($a) {} $raised
        dev::n_contact $x($b) {} $raised
        dev::mcon $x($a) $t1
        dev::mcon $x($b) $t1
        dev::hwire metal1 $t1 $x($a) $x($b) 0.23
    }
}

# D on an li bar at level b, CLK pin raised for access. DB crosses P's
# strap on met2 and the CLK column on met1 at the top, so that the met2
# column over CLK stays open for the router.
proc rcsff::route_inputs {xname} {
    upvar $xname x
    set a [dev::level_y a]
    set b [dev::level_y b]

    # D bar from the inverter's pad to N5
    set dx [expr {$x(g0) + 0.32}]
    cell::rect locali [expr {$dx - 0.085}] [expr {$b - 0.165}] [expr {$x(g2) + 0.085}] [expr {$b + 0.165}]

    # CLK pin
    cell::rect locali [expr {$x(c3) - 0.085}] $x(clk_bottom) [expr {$x(c3) + 0.085}] 1.90

    # DB: inverter drains joined by one strap
    dev::n_contact $x(inv_db)
    dev::p_contact $x(inv_db)
    cell::rect locali [expr {$x(inv_db) - 0.085}] 0.255 [expr {$x(inv_db) + 0.085}] 2.465
    set y 2.19
    dev::mcon $x(inv_db) $y v
    dev::via1 $x(inv_db) $y h

    # met2 over P's strap, down to met1 left of the CLK column
    set y_db [dev::track tdb]
    set drop $x(db_drop)
    dev::hwire metal2 [expr {($y + $y_db) / 2.0}] $x(inv_db) $drop
    dev::via1 $drop $y_db h
    dev::hwire metal1 $y_db $drop $x(db_land)

    # N6's pad reaches right to a landing clear of P's via
    cell::rect locali [expr {$x(g5) - 0.075}] [expr {$b - 0.165}] [expr {$x(db_land) + 0.085}] [expr {$b + 0.165}]
    dev::mcon $x(db_land) $b v
    dev::vwire metal1 $x(db_land) $b [expr {$y_db + 0.07}]
}

# P and PB: each node's n and p contacts are joined on met1 at its own end
# of the sense amplifier. PB crosses to the far gates on met2, P on met1 and then met2.
proc rcsff::route_latch_nodes {xname} {
    upvar $xname x
    set t0 [dev::track t0]
    set t1 [dev::track t1]
    set tb [dev::track tb]
    set tp [dev::track tp]
    set b [dev::level_y b]

    # P end: n contact strap runs left to a met1 riser
    set rise [expr {$x(c0) - 0.17}]
    dev::n_contact $x(c0)
    cell::rect locali [expr {$rise - 0.085}] 0.255 [expr {$x(c0) + 0.085}] 0.585
    dev::mcon $rise $t0
    dev::vwire metal1 $rise [expr {$t0 - 0.115}] [expr {$tp + 0.115}]
    dev::p_contact $x(c1)
    dev::mcon $x(c1) $tp
    dev::hwire metal1 $tp $rise $x(c1) 0.23

    # P runs over D and CLK on met1, then over DB's landing on met2 to N4
    set t2 [dev::track t2]
    set tbh [dev::track tb_high]
    dev::hwire metal1 $t2 $rise $x(p_up)
    dev::via1 $x(p_up) $t2 h
    dev::hwire metal2 $t2 $x(p_up) $x(g8)
    set y_p 1.78
    dev::via1 $x(g8) $y_p v
    dev::vwire metal1 $x(g8) $tbh $y_p 0.26
    dev::mcon $x(g8) $tbh v

    # P also drives NA1/PA1 through an li bar at level b
    cell::rect locali [expr {$x(g8) - 0.085}] [expr {$b - 0.165}] [expr {$x(g9) + 0.085}] [expr {$b + 0.165}]

    # PB end: n contact strap runs right to a met1 riser
    set rise [expr {$x(c8) + 0.135}]
    dev::n_contact $x(c8)
    cell::rect locali [expr {$x(c8) - 0.085}] 0.255 [expr {$rise + 0.085}] 0.585
    dev::mcon $rise $t0
    dev::vwire metal1 $rise [expr {$t0 - 0.115}] [expr {$tp + 0.115}]
    dev::p_contact $x(c7)
    dev::mcon $x(c7) $tp
    dev::hwire metal1 $tp $x(c7) $rise 0.23
    set y_pb 1.10
    dev::via1 $rise $y_pb
    dev::hwire metal2 $y_pb $x(g1) $x(d3)
    dev::via1 $x(g1) $y_pb
    dev::mcon $x(g1) $t1
    cell::rect metal1 [expr {$x(g1) - 0.145}] [expr {$t1 - 0.115}] [expr {$x(g1) + 0.145}] $y_pb

    # PB to NB1/PB1: its pad's li reaches left to d3 for a met1 landing
    set a [dev::level_y a]
    cell::rect locali [expr {$x(d3) - 0.085}] [expr {$a - 0.165}] [expr {$x(g12) + 0.085}] [expr {$a + 0.165}]
    dev::mcon $x(d3) $t1
    dev::via1 $x(d3) $y_pb
    cell::rect metal1 [expr {$x(d3) - 0.145}] [expr {$t1 - 0.115}] [expr {$x(d3) + 0.145}] $y_pb
}

# Q and QN: output straps up on met1, cross-coupled gates over t3 and met2.
proc rcsff::route_slave {xname} {
    upvar $xname x
    set t0 [dev::track t0]
    set t1 [dev::track t1]
    set t3 [dev::track t3]
    set tp [dev::track tp]
    set tbh [dev::track tb_high]

    # Q: d0 strap raised to t1, riser to tp, p contact, then NB2/PB2 over t3
    dev::n_contact $x(d0) {} [expr {$t1 + 0.085}]
    dev::mcon $x(d0) $t1 v
    dev::vwire metal1 $x(d0) [expr {$t1 - 0.115}] [expr {$tp + 0.115}]
    dev::p_contact $x(d1)
    dev::mcon $x(d1) $tp
    dev::hwire metal1 $tp $x(d0) $x(d1) 0.23
    dev::hwire metal1 $t3 $x(d0) [expr {$x(g11) + 0.115}] 0.23
    dev::vwire metal1 $x(g11) [expr {$tbh - 0.145}] [expr {$t3 + 0.115}] 0.23
    dev::mcon $x(g11) $tbh v

    # QN: d4 strap stays low, riser to tp, p contact, then NA2/PA2 over met2
    dev::n_contact $x(d4)
    dev::mcon $x(d4) $t0
    dev::vwire metal1 $x(d4) [expr {$t0 - 0.115}] [expr {$tp + 0.115}]
    dev::p_contact $x(d3)
    dev::mcon $x(d3) $tp
    dev::hwire metal1 $tp $x(d3) $x(d4) 0.23
    set y_qn 0.51
    dev::via1 $x(d4) $y_qn h
    dev::hwire metal2 $y_qn $x(g10) $x(d4)
    dev::via1 $x(g10) $y_qn h
    dev::mcon $x(g10) $t1
    cell::rect metal1 [expr {$x(g10) - 0.145}] [expr {$y_qn - 0.13}] [expr {$x(g10) + 0.145}] [expr {$t1 + 0.115}]
}

proc rcsff::ports {xname} {
    upvar $xname x
    set a [dev::level_y a]
    set b [dev::level_y b]
    set dx [expr {$x(g0) + 0.32}]
    return [concat [list \
        CLK locali [expr {$x(c3) - 0.085}] 1.5 [expr {$x(c3) + 0.085}] 1.67 input clock \
        D locali [expr {$dx - 0.085}] [expr {$b - 0.085}] [expr {$dx + 0.085}] [expr {$b + 0.085}] input signal \
    ] [cell::supply_ports] [list \
        Q locali [expr {$x(d1) - 0.085}] 2.215 [expr {$x(d1) + 0.085}] 2.385 output signal \
        Q_N locali [expr {$x(d3) - 0.085}] 2.215 [expr {$x(d3) + 0.085}] 2.385 output signal \
    ]]
}
